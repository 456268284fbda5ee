#!/usr/bin/env python3
"""Behavioural model bench"""

import argparse
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from angcsa.measure import WaveformError, find_peak  # noqa: E402
from angcsa.model import (FitError, StackFit, code_scale, code_steps_pct, csa_response, fit_code_steps, fit_csa,  # noqa: E402
                          fit_floor, fit_level_scale, fit_swing,
                          fit_noise, fit_poles, fit_stack, fit_transimpedance, stack_conductance,
                          stack_current, thermal_voltage)
from angcsa.noise import NoiseError, integrate_psd  # noqa: E402
from angcsa.spice import (BOLTZMANN, CHARGE, KELVIN, LOCAL_CORNERS, ChannelBench, RawFileError,  # noqa: E402
                          SpiceError, control_block, corner_from_environment, deck_head, find_plot,
                          parent_netlists, progress, read_raw, run_ngspice)

MID_CODE = 3
STRIPS = (2e-12, 5e-12, 10e-12)
NOISE_STRIPS = (5e-12, 10e-12)
LOADS = (200e-15, 1.2e-12)
PZ_COPIES = 8
REFERENCE = 10e-6
OSDI = ROOT / "build" / "model" / "angcsa.osdi"
NOISE_SWEEP = "dec 10 1k 300meg"
SHAPER_AC = "dec 20 10k 300meg"
CSA_AC = "dec 20 100k 300meg"

# Shaper passband, for the fit of the first stage behind the CSA
PASSBAND = (0.5e6, 10e6)

# Band of the noise fits, in output power
NOISE_BAND = (1e3, 300e6)

# Mf stack swept by the voltage across it, centred on the CSA's input and output levels
STACK_SWEEP = (-0.3, 0.9, 0.01)

# Input currents for the operating points that find the CSA's input level limit, and the
# split between the input and csa_p that marks the broken loop
INPUT_CURRENTS = tuple(k * 10e-9 for k in range(1, 10)) + tuple(k * 20e-9 for k in range(5, 16))
INPUT_SPLIT = 20e-3

# Hits from the linear range well into the CSA's output limit, and the time kept after each.
# The hits of 20 to 50 fC resolve the knee of csan's floor.
SWING_CHARGES = (10e-15, 20e-15, 30e-15, 40e-15, 50e-15, 60e-15, 90e-15, 110e-15, 130e-15, 150e-15, 170e-15,
                 200e-15, 250e-15)
SWING_RECORD = 0.3e-6
SWING_NODES = ("v(xdut.csa_p)", "v(xdut.csa_n)", "v(in)", "v(xdut.csa_ref)")

# csan's floor: read late after each hit, where the loop has settled, on the hits that leave csap
# well below its own limit; then placed in the model's csan levels about the channel's peak
FLOOR_SPAN = (200e-9, 300e-9)
PEAK_SPAN = (50e-9, 150e-9)
SPAN_POINTS = 11
FLOOR_CHARGE_SHARE = 0.8

# A rise of the loop error below this is taken as no floor
FLOOR_DETECT = 50e-6

# The model without a floor
NO_FLOOR = dict(vn_floor=-10.0, vn_knee=0.02, vn_error=0.0)

FAILURES = (SpiceError, RawFileError, WaveformError, FitError, NoiseError, OSError, ValueError, KeyError)


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--local", action="store_true", help="run outside signoff on the kit's models")
    parser.add_argument("--corner", default="tt", choices=sorted(LOCAL_CORNERS), help="local corner")
    parser.add_argument("--workdir", type=Path, help="local run folder")
    return parser.parse_args(argv)


def spice_value(value):
    return f"{value:.6g}"


def output_noise(folder):
    """Output noise power of a noise run's onoise spectrum."""
    plot = find_plot(read_raw(folder / "noise.raw"), "Noise Spectral Density Curves")
    return integrate_psd(np.real(plot["frequency"]), np.real(plot["onoise_spectrum"]) ** 2)


def read_op(path, names):
    """Node voltages of an operating point that a deck wrote to an ASCII raw file."""
    plot = find_plot(read_raw(path), "Operating Point")
    values = []
    for name in names:
        vector = np.real(plot[name])
        if vector.size != 1 or not np.isfinite(vector[0]):
            raise SpiceError(f"{path}: {name} is not one finite value")
        values.append(float(vector[0]))
    return values


class ModelBench:
    """Block runs of the transistor channel, the fit, and the model against the transistors."""

    def __init__(self, corner):
        self.corner = corner
        self.channel = ChannelBench(corner, parent_netlists(ROOT, None), ROOT / "benches" / "fixture.sp")
        self.ut = thermal_voltage(corner.temp)
        self.parameters = {}
        self.figures = {}

    def folder(self, name):
        path = self.corner.workdir / name
        path.mkdir(parents=True, exist_ok=True)
        return path

    def channel_run(self, name, control, strip=5e-12, code=MID_CODE):
        folder = self.folder(name)
        bench = self.channel.with_strip(strip)
        deck = folder / f"{name}.sp"
        deck.write_text(bench.deck(code, f"angcsa model bench, {name}", control))
        log = run_ngspice(deck)
        return folder, log

    # CSA runs

    def csa_ac(self):
        progress("CSA ac response at strips of " + ", ".join(f"{s * 1e12:g} pF" for s in STRIPS))
        runs = {}
        for strip in STRIPS:
            name = f"csa_ac_{strip * 1e12:g}p"
            folder, log = self.channel_run(name, [
                "op", "write op.raw v(in) v(xdut.csa_ref) v(xdut.csa_p) v(xdut.csa_n) v(xdut.vcm) v(xdut.vgf)",
                f"ac {CSA_AC}",
                "write csa_ac.raw v(in) v(xdut.csa_ref) v(xdut.csa_p) v(xdut.csa_n) "
                "v(xdut.xshaper.o1p) v(xdut.xshaper.o1n)"], strip=strip)
            plot = find_plot(read_raw(folder / "csa_ac.raw"), "AC Analysis")
            frequency = np.real(plot["frequency"])
            runs[strip] = {"in": plot["v(in)"], "ref": plot["v(xdut.csa_ref)"],
                           "p": plot["v(xdut.csa_p)"], "n": plot["v(xdut.csa_n)"],
                           "o1": plot["v(xdut.xshaper.o1p)"] - plot["v(xdut.xshaper.o1n)"]}
            if strip == 5e-12:
                levels = read_op(folder / "op.raw", ("v(in)", "v(xdut.csa_ref)", "v(xdut.csa_p)",
                                                     "v(xdut.csa_n)", "v(xdut.vcm)", "v(xdut.vgf)"))
                self.dc = dict(zip(("in", "ref", "p", "n", "vcm", "vgf"), levels))
        self.csa_runs, self.csa_frequency = runs, frequency
        progress("CSA at 1 nA: in {in:.4f} V, dummy {ref:.4f} V, csap {p:.4f} V, csan {n:.4f} V".format(**self.dc))

    def stack_sweep(self):
        progress("Mf stack swept about the CSA's input level, on the bias block's VGF")
        folder = self.folder("stack_dc")
        deck = folder / "stack_dc.sp"
        level = (self.dc["in"] + self.dc["n"]) / 2
        start, stop, step = STACK_SWEEP
        deck.write_text(self.block_deck("angcsa model bench, Mf stack", [
            f"Vmid mid vss {spice_value(level)}",
            "Vx x 0 0",
            "Ed drive mid x 0 0.5",
            "Es source mid x 0 -0.5",
            "Vm drive drain 0",
            "Xmf drain source vgf vss reset_stack",
        ], [f"dc Vx {start:g} {stop:g} {step:g}", "write stack.raw v(drain) v(source) i(vm)"]))
        run_ngspice(deck)
        plot = find_plot(read_raw(folder / "stack.raw"), "DC transfer characteristic")
        drain, source = np.real(plot["v(drain)"]), np.real(plot["v(source)"])
        current = np.real(plot["i(vm)"])
        fit = fit_stack(current, drain, source, self.ut)
        if fit.rms_error > 0.02:
            raise FitError(f"stack law misses the sweep by {fit.rms_error:.1%} of full scale")
        conductance = stack_conductance(fit, self.dc["in"], self.dc["n"], self.ut)
        isat = float(stack_current(10.0, self.dc["n"], fit.specific, fit.pinch, self.ut))
        self.mf_conductance = conductance
        progress(f"Mf: {1e-6 / conductance:.2f} Mohm at 1 nA, saturates at {isat * 1e9:.1f} nA "
                 f"with its source at the CSA output's level")
        self.parameters.update(mf_is=fit.specific, mf_vp=fit.pinch, vcm_o=(self.dc["p"] + self.dc["n"]) / 2)
        self.figures.update(mf_rf_mohm=1e-6 / conductance, mf_isat_na=isat * 1e9,
                            mf_fit_error_pct=100 * fit.rms_error)

    def csa_swing(self):
        progress("CSA swing sweep: hits of " + ", ".join(f"{q * 1e15:g}" for q in SWING_CHARGES) + " fC")
        bench = replace(self.channel, record_after_hit=SWING_RECORD)
        folder = self.folder("csa_swing")
        deck = folder / "csa_swing.sp"
        stop = bench.hit_time + bench.record_after_hit
        control = []
        for charge in SWING_CHARGES:
            control += [f"alterparam qfc = {charge * 1e15:g}", "reset",
                        f"tran 0.1n {stop:g} 0 {bench.max_step:g}",
                        f"write swing_{charge * 1e15:g}fc.raw " + " ".join(SWING_NODES)]
        deck.write_text(bench.deck(MID_CODE, "angcsa model bench, CSA swing sweep", control))
        run_ngspice(deck)
        peaks, self.swing = [], {}
        for charge in SWING_CHARGES:
            plot = find_plot(read_raw(folder / f"swing_{charge * 1e15:g}fc.raw"), "Transient Analysis")
            time = np.real(plot["time"])
            csap, csan, node, ref = (np.real(plot[name]) for name in SWING_NODES)
            peak = find_peak(time, csap - csan, bench.charge_time, polarity=1, baseline_span=1.5e-6)
            peaks.append(peak.value)
            base = peak.baseline
            self.swing[charge] = dict(time=time, output=csap - csan, csan=csan, error=node - ref)
        swing = fit_swing(np.array(SWING_CHARGES), np.array(peaks), base)
        if swing.rms_error > 0.02:
            raise FitError(f"the swing law misses the sweep by {swing.rms_error:.1%} of its largest step")
        self.swing_bench, self.compression_charge = bench, swing.compression_charge
        self.parameters.update(vd_max=swing.limit, vd_knee=swing.knee)
        self.figures.update(csa_swing_mv=(swing.limit - base) * 1e3, csa_knee_mv=swing.knee * 1e3,
                            csa_compression_fc=swing.compression_charge * 1e15)
        progress(f"CSA output limit {swing.limit * 1e3:.0f} mV differential with a {swing.knee * 1e3:.0f} mV knee; "
                 f"a hit falls 3 % short of linear at {swing.compression_charge * 1e15:.0f} fC")

    def csa_floor(self):
        """Floor of csan from the loop error of the swing sweep, placed in the model's csan levels.

        The transistors' loop error (in less csa_ref) rises once csan is pressed onto its floor.
        Its rise above that of the 10 fC hit at the same output is fitted against csan. The model
        without a floor then runs the same hits, and the ratio of its csan steps to the
        transistors' at the channel's peak moves the floor into the model's own levels.
        """
        progress("CSA floor: the transistors' loop error against csan, then the model's swing sweep")
        bench = self.swing_bench
        late = bench.charge_time + np.linspace(*FLOOR_SPAN, SPAN_POINTS)
        peak = bench.charge_time + np.linspace(*PEAK_SPAN, SPAN_POINTS)
        charges = [q for q in SWING_CHARGES if q <= FLOOR_CHARGE_SHARE * self.compression_charge]

        def rest(time, value):
            return float(np.mean(value[time < bench.hit_time][-20:]))

        def step(time, value, times):
            return np.interp(times, time, value) - rest(time, value)

        # Take the loop error above the 10 fC hit's, scaled to each hit's output
        first = self.swing[charges[0]]
        per_volt = step(first["time"], first["error"], late) / step(first["time"], first["output"], late)
        levels, excess = [], []
        for charge in charges:
            run = self.swing[charge]
            rise = step(run["time"], run["error"], late) - per_volt * step(run["time"], run["output"], late)
            levels.append(np.interp(late, run["time"], run["csan"]))
            excess.append(rise)
            progress(f"{charge * 1e15:g} fC: csan {levels[-1].min():.3f} V, loop error up {1e6 * rise.mean():.0f} uV")
        levels, excess = np.concatenate(levels), np.concatenate(excess)
        np.savetxt(self.folder("csa_floor") / "floor_points.txt", np.column_stack([levels, excess]),
                   header="transistor csan (V), loop error above the linear hit's (V)")
        top = float(np.max(excess))
        if top < FLOOR_DETECT:
            self.parameters.update(NO_FLOOR)
            self.figures.update(csa_floor_found=0)
            progress(f"no floor: the loop error rises by at most {1e6 * top:.0f} uV in hits up to "
                     f"{charges[-1] * 1e15:g} fC, so the model carries none")
            return
        fit = fit_floor(levels, excess)
        if fit.rms_error > 0.15:
            raise FitError(f"the floor law misses the loop error by {fit.rms_error:.0%} of its largest rise")

        # Run the model without a floor on the same hits
        stop = bench.hit_time + bench.record_after_hit
        control = []
        for charge in charges:
            control += [f"alterparam qfc = {charge * 1e15:g}", "reset",
                        f"tran 0.1n {stop:g} 0 {bench.max_step:g}",
                        f"write swing_{charge * 1e15:g}fc.raw v(xdut.csan)"]
        folder, _ = self.model_run("model_swing", control, **NO_FLOOR)

        # Compare the csan steps on the hits that stay clear of the floor
        model_steps, transistor_steps, model_rest = [], [], []
        for charge in charges:
            run = self.swing[charge]
            if np.interp(peak, run["time"], run["csan"]).min() < fit.floor + 3 * fit.knee:
                continue
            plot = find_plot(read_raw(folder / f"swing_{charge * 1e15:g}fc.raw"), "Transient Analysis")
            time, csan = np.real(plot["time"]), np.real(plot["v(xdut.csan)"])
            model_steps.append(step(time, csan, peak))
            transistor_steps.append(step(run["time"], run["csan"], peak))
            model_rest.append(rest(time, csan))
        if len(model_steps) < 2:
            raise FitError("fewer than two hits stay clear of csan's floor")
        scale, error = fit_level_scale(np.concatenate(model_steps), np.concatenate(transistor_steps))
        if error > 0.1:
            raise FitError(f"the model's csan steps miss a fixed ratio to the transistors' by {error:.0%}")
        # Move the floor about csan's level at rest
        floor = float(np.mean(model_rest)) + scale * (fit.floor - rest(first["time"], first["csan"]))
        self.parameters.update(vn_floor=floor, vn_knee=scale * fit.knee, vn_error=fit.error)
        self.figures.update(csa_floor_found=1, csa_floor_v=fit.floor, csa_floor_knee_mv=fit.knee * 1e3,
                            csa_floor_error_uv=fit.error * 1e6, csa_floor_fit_pct=100 * fit.rms_error,
                            csa_floor_scale=scale, csa_model_floor_v=floor)
        progress(f"csan floor {fit.floor:.3f} V with a {fit.knee * 1e3:.1f} mV knee, where the loop error rises by "
                 f"{fit.error * 1e6:.0f} uV (fit within {100 * fit.rms_error:.0f} % of it)")
        progress(f"the model's csan steps are {scale:.3f} of the transistors' at the channel's peak, "
                 f"so the model's floor sits at {floor:.3f} V")

    def csa_input_limit(self):
        """DC input current at which the CSA loop breaks, a figure that the model does not carry.

        At DC the dummy input follows csa_p through its stack, and the input pair stops
        working once that level passes its common-mode limit.
        """
        progress("CSA input level limit: operating points at rising input current")
        control = []
        for index, current in enumerate(INPUT_CURRENTS):
            control += [f"alter Ileak dc = {current:g}", "op",
                        f"write op_{index}.raw v(in) v(xdut.csa_p) v(xdut.csa_n)"]
        folder, _ = self.channel_run("csa_input_limit", control)
        points = {current: read_op(folder / f"op_{index}.raw", ("v(in)", "v(xdut.csa_p)", "v(xdut.csa_n)"))
                  for index, current in enumerate(INPUT_CURRENTS)}
        currents = sorted(points)

        # The loop holds while the input follows the dummy input, which sits at csa_p at DC
        broken = [k for k, current in enumerate(currents)
                  if abs(points[current][0] - points[current][1]) > INPUT_SPLIT]
        if not broken or broken[0] == 0:
            raise FitError("the CSA input limit lies outside the operating points "
                           f"({currents[0] * 1e9:.0f} to {currents[-1] * 1e9:.0f} nA)")
        last = broken[0] - 1
        vin_max = points[currents[last]][0]
        self.figures.update(csa_input_limit_v=vin_max, csa_hold_na=currents[last] * 1e9,
                            csa_break_na=currents[broken[0]] * 1e9)
        progress(f"the loop holds to {currents[last] * 1e9:.0f} nA with the input at {vin_max:.3f} V "
                 f"and breaks by {currents[broken[0]] * 1e9:.0f} nA")

    def fit_csa_ac(self):
        fit = fit_csa(self.csa_frequency, self.csa_runs, self.mf_conductance)
        if fit.rms_error > 0.1:
            raise FitError(f"CSA model misses the ac runs by {fit.rms_error:.2f} in log ratio")
        progress(f"CSA: cf {fit.cf * 1e15:.1f} fF, input {fit.cin * 1e12:.3f} pF, "
                 f"dummy {fit.cdum * 1e12:.3f} pF, bandwidth {fit.wu / 2 / math.pi * 1e-6:.1f} MHz")

        # Closed-loop time constant at each strip, for the record
        for strip, nodes in self.csa_runs.items():
            ceq, tau = fit_transimpedance(self.csa_frequency, nodes["p"] - nodes["n"])
            self.figures[f"csa_tau_{strip * 1e12:g}p_ns"] = tau * 1e9
            progress(f"strip {strip * 1e12:g} pF: {1e3 / ceq * 1e-15:.2f} mV/fC, tau {tau * 1e9:.2f} ns")
        self.parameters.update(cf=fit.cf, cin=fit.cin, cdum=fit.cdum, wu=fit.wu)
        self.figures.update(csa_cf_ff=fit.cf * 1e15, csa_cin_pf=fit.cin * 1e12, csa_cdum_pf=fit.cdum * 1e12,
                            csa_bandwidth_mhz=fit.wu / 2 / math.pi * 1e-6, csa_fit_error=fit.rms_error,
                            mf_tau_f_us=fit.cf / self.mf_conductance * 1e6)

    # Shaper runs

    def block_deck(self, title, body, control, quiet_bias=False):
        """Deck of the bias block and the given elements, at the corner.

        With quiet_bias, noiseless sources at the bias block's levels stand in
        for it, so that a noise run leaves out the bias noise that the CSA's
        own noise run already carries.
        """
        corner = self.corner
        lines = deck_head(corner, title, [ROOT / "netlist" / "shaper.sp"])
        lines += [
            f".param vdd={corner.vdd:g}",
            f".param code={MID_CODE}",
            f".param cload={LOADS[0]:g}",
            "",
            "Vdd vdd 0 {vdd}",
            "Vss vss 0 0",
            *(self.quiet_bias() if quiet_bias else [
                "* bias block, with the CSA's bias outputs loaded",
                f"Iref vdd ibias {REFERENCE:g}",
                "Xbias ibias ib_csa ib_cmfb ib_sh1 ib_sh2 vcm vgf vdd vss bias",
                "Rib_csa vdd ib_csa 20k",
                "Rib_cmfb vdd ib_cmfb 20k"]),
            *body,
            "",
            *control_block(control),
        ]
        return "\n".join(lines) + "\n"

    def quiet_bias(self):
        return [
            "* noiseless stand-ins for the bias block at its levels",
            f"Vvcm vcm vss {spice_value(self.dc['vcm'])}",
            f"Vvgf vgf vss {spice_value(self.dc['vgf'])}",
            f"Ish1 ib_sh1 vss {REFERENCE:g}",
            f"Ish2 ib_sh2 vss {REFERENCE:g}"]

    def shaper_deck(self, title, control, quiet_bias=False):
        dc = self.dc
        return self.block_deck(title, [
            "",
            "* CSA outputs at their DC levels, 1 V differential ac through 100 ohm",
            "* The drive and its resistors are noiseless, so .noise refers the shaper's own noise to its input.",
            "Vdiff drive 0 dc 0 ac 1",
            f"Vcmp cmp vss {spice_value(dc['p'])}",
            f"Vcmn cmn vss {spice_value(dc['n'])}",
            "Ep inpx cmp drive 0 0.5",
            "En innx cmn drive 0 -0.5",
            "Rsp inpx inp 100 noisy=0",
            "Rsn innx inn 100 noisy=0",
            f"Vref vcm1 vss {spice_value(dc['ref'])}",
            "",
            "Xsh inp inn outp outn trim0 trim1 trim2 vcm1 vcm vgf ib_sh1 ib_sh2 vdd vss shaper",
            "",
            "* trim code through 10 kohm",
            "Vt0 t0x vss {vdd*floor(code-2*floor(code/2))}",
            "Vt1 t1x vss {vdd*floor(floor(code/2)-2*floor(code/4))}",
            "Vt2 t2x vss {vdd*floor(code/4)}",
            "Rt0 t0x trim0 10k",
            "Rt1 t1x trim1 10k",
            "Rt2 t2x trim2 10k",
            "Cloadp outp vss {cload}",
            "Cloadn outn vss {cload}",
        ], control, quiet_bias)

    def shaper_ac(self):
        progress("shaper ac response at every code and two loads")
        folder = self.folder("shaper_ac")
        control = []
        for load in LOADS:
            for code in range(8):
                control += [f"alterparam code = {code}", f"alterparam cload = {load:g}", "reset",
                            f"ac {SHAPER_AC}",
                            f"write ac_{code}_{load * 1e15:.0f}f.raw v(inp) v(inn) v(xsh.o1p) v(xsh.o1n) "
                            "v(xsh.l2p) v(xsh.l2n) v(xsh.o2p) v(xsh.o2n) v(outp) v(outn)"]
        deck = folder / "shaper_ac.sp"
        deck.write_text(self.shaper_deck("angcsa model bench, shaper ac", control))
        run_ngspice(deck)

        stages = {}
        for load in LOADS:
            for code in range(8):
                plot = find_plot(read_raw(folder / f"ac_{code}_{load * 1e15:.0f}f.raw"), "AC Analysis")
                frequency = np.real(plot["frequency"])

                def pair(name):
                    return plot[f"v({name}p)"] - plot[f"v({name}n)"]
                stages[code, load] = {"in": plot["v(inp)"] - plot["v(inn)"], "o1": pair("xsh.o1"),
                                      "l2": pair("xsh.l2"), "o2": pair("xsh.o2"), "out": pair("out")}

        # Pole-zero network as designed: copies of Mf and as many times Cf, so its zero is Mf's cf/gf
        gpz = PZ_COPIES * stack_conductance(self.stack_fit(), self.dc["p"], self.dc["ref"], self.ut)
        cpz = PZ_COPIES * self.parameters["cf"]
        tau_z = cpz / gpz

        # Fit each stage at each code above the pole-zero corner
        tau1, tau2, tau3, r3, first_gain, ta1, a2, g2, ta2, c3 = ({} for _ in range(10))
        errors = {"first": 0.0, "ladder": 0.0, "gain": 0.0, "output": 0.0}
        for code in range(8):
            nodes = stages[code, LOADS[0]]
            gain, _, poles, error = fit_poles(frequency, nodes["o1"] / nodes["in"], poles=2, band=(1e6, 20e6),
                                              guess=[math.log(0.1), math.log(40e-9), math.log(2e-9)],
                                              fixed_zeros=(tau_z,))
            tau1[code], ta1[code] = max(poles), min(poles)
            first_gain[code] = gain
            errors["first"] = max(errors["first"], error)
            gain2, _, poles2, error = fit_poles(frequency, nodes["l2"] / nodes["o1"], poles=1)
            a2[code], tau2[code] = gain2, poles2[0]
            errors["ladder"] = max(errors["ladder"], error)
            gain3, _, poles3, error = fit_poles(frequency, nodes["o2"] / nodes["l2"], poles=1,
                                                guess=[math.log(4.0), math.log(2e-9)])
            g2[code], ta2[code] = -gain3, poles3[0]
            errors["gain"] = max(errors["gain"], error)
            taus = []
            for load in LOADS:
                ratio = stages[code, load]["out"] / stages[code, load]["o2"]
                _, _, poles4, error = fit_poles(frequency, ratio, poles=1)
                taus.append(poles4[0])
                errors["output"] = max(errors["output"], error)
            tau3[code] = taus[0]
            r3[code] = (taus[1] - taus[0]) / (LOADS[1] - LOADS[0])
            c3[code] = taus[0] / r3[code] - LOADS[0]
            progress(f"code {code}: tau1 {tau1[code] * 1e9:.2f} ns, tau2 {tau2[code] * 1e9:.2f} ns, "
                     f"tau3 {taus[0] * 1e9:.2f} ns (r3 {r3[code] * 1e-3:.2f} kohm), "
                     f"amplifier poles {ta1[code] * 1e9:.2f} and {ta2[code] * 1e9:.2f} ns")
        progress("stage fit errors (log ratio): " + ", ".join(f"{key} {value:.3f}" for key, value in errors.items()))
        worst = max(errors.values())
        if worst > 0.1:
            raise FitError(f"a shaper stage misses its pole fit by {worst:.2f} in log ratio")

        # Steps of each time constant from one code to the next, tau3 with the first load
        largest = (0.0, "", 0)
        for name, series in (("tau1", tau1), ("tau2", tau2), ("tau3", tau3)):
            stage_steps = [100 * (series[code + 1] / series[code] - 1) for code in range(7)]
            progress(f"{name} steps (%): " + ", ".join(f"{value:.2f}" for value in stage_steps))
            top = max(range(7), key=lambda code: stage_steps[code])
            largest = max(largest, (stage_steps[top], name, top))
        progress(f"largest time-constant step {largest[0]:.2f} % ({largest[1]}, code {largest[2]} to {largest[2] + 1})")

        # Common code steps of the three scaled time constants
        codes = fit_code_steps([tau1, tau2, r3])
        steps = code_steps_pct(codes.steps)
        progress("code steps (%): " + ", ".join(f"{value:.2f}" for value in steps))

        # First stage again behind the model's CSA, at mid code and 5 pF, where the pole-zero
        # network cancels the stacks' channel capacitance and the shared gate line as it does in
        # the channel. The fit spans the shaper's passband, where the 10 fC pulse has its energy.
        params = self.parameters
        csa = csa_response(self.csa_frequency, 5e-12, params["cf"], params["cin"], params["cdum"], params["wu"],
                           self.mf_conductance)
        drive = (csa["p"] - csa["n"]) * (cpz * 2j * np.pi * self.csa_frequency + gpz)
        gain, _, poles, error = fit_poles(self.csa_frequency, self.csa_runs[5e-12]["o1"] / drive, poles=2,
                                          band=PASSBAND,
                                          guess=[math.log(2e5), math.log(40e-9), math.log(2e-9)])
        errors["first_in_channel"] = error
        progress(f"first stage behind the CSA: tau1 {max(poles) * 1e9:.2f} ns, amplifier pole "
                 f"{min(poles) * 1e9:.2f} ns, fit error {error:.3f}")
        if error > 0.1:
            raise FitError(f"the first stage behind the CSA misses its fit by {error:.2f} in log ratio")
        correction = max(poles) / tau1[MID_CODE]
        tau1 = {code: value * correction for code, value in tau1.items()}
        ta1 = {code: min(poles) for code in range(8)}
        r1_mid = -gain
        if r1_mid <= 0:
            raise FitError("the first stage behind the CSA does not invert")
        c1 = max(poles) / r1_mid
        self.parameters.update(
            cpz=cpz, npz=PZ_COPIES, c1=c1, r1=r1_mid / code_scale(MID_CODE, codes.steps), tau2=codes.base[1], r3=codes.base[2],
            c3=float(np.mean(list(c3.values()))), a2=float(np.mean(list(a2.values()))),
            g2=float(np.mean(list(g2.values()))), ta1=float(np.mean(list(ta1.values()))),
            ta2=float(np.mean(list(ta2.values()))),
            step0=codes.steps[0], step1=codes.steps[1], step2=codes.steps[2])
        self.figures.update(
            tau1_ns=tau1[MID_CODE] * 1e9, tau2_ns=tau2[MID_CODE] * 1e9,
            tau3_ns=r3[MID_CODE] * (c3[MID_CODE] + LOADS[0]) * 1e9,
            unscaled_pole1_ns=self.parameters["ta1"] * 1e9, unscaled_pole2_ns=self.parameters["ta2"] * 1e9,
            tau_pz_us=tau_z * 1e6, cpz_ff=cpz * 1e15,
            code_step_max_pct=max(steps), code_step_min_pct=min(steps), tau_step_max_pct=largest[0],
            code_fit_error_pct=100 * codes.rms_error, stage_fit_error=worst)

    def stack_fit(self):
        return StackFit(self.parameters["mf_is"], self.parameters["mf_vp"], 0.0)

    def shaper_noise(self):
        progress("shaper noise referred to its input")
        folder = self.folder("shaper_noise")
        deck = folder / "shaper_noise.sp"
        deck.write_text(self.shaper_deck("angcsa model bench, shaper noise", [
            f"noise v(outp,outn) Vdiff {NOISE_SWEEP} 1", "setplot noise1",
            "write noise.raw frequency inoise_spectrum onoise_spectrum"], quiet_bias=True))
        log = run_ngspice(deck)
        if "Using SPARSE" not in log:
            raise SpiceError(f"{deck} did not run on the SPARSE solver")
        plot = find_plot(read_raw(folder / "noise.raw"), "Noise Spectral Density Curves")
        frequency = np.real(plot["frequency"])
        density = np.real(plot["inoise_spectrum"]) ** 2
        transfer = (np.real(plot["onoise_spectrum"]) / np.real(plot["inoise_spectrum"])) ** 2

        # One white source at the input with the shaper's own output noise power. The shaper's
        # noise does not depend on the strip, so its total at the output is what the ENC needs.
        power = integrate_psd(frequency, density * transfer)
        white = math.sqrt(power / integrate_psd(frequency, transfer))
        self.parameters.update(esh_white=white)
        self.figures.update(shaper_noise_nv=1e9 * white)
        progress(f"shaper: {1e9 * white:.2f} nV/rtHz white at its input gives its output noise")

    def csa_noise(self):
        progress("CSA noise at strips of " + ", ".join(f"{s * 1e12:g} pF" for s in NOISE_STRIPS))
        spectra = {}
        for strip in NOISE_STRIPS:
            name = f"csa_noise_{strip * 1e12:g}p"
            folder, log = self.channel_run(name, [
                f"noise v(xdut.csa_p,xdut.csa_n) Ihit {NOISE_SWEEP} 1", "setplot noise1",
                "write noise.raw frequency inoise_spectrum",
                f"ac {NOISE_SWEEP}", "write transfer.raw v(outp) v(outn)"], strip=strip)
            if "Using SPARSE" not in log:
                raise SpiceError(f"{name} did not run on the SPARSE solver")
            plot = find_plot(read_raw(folder / "noise.raw"), "Noise Spectral Density Curves")
            frequency = np.real(plot["frequency"])
            transfer = find_plot(read_raw(folder / "transfer.raw"), "AC Analysis")
            ac_frequency = np.real(transfer["frequency"])
            if ac_frequency[0] > frequency[0] * 1.001 or ac_frequency[-1] < frequency[-1] * 0.999:
                raise FitError(f"{name}: the ac run does not span the noise run")
            gain = np.exp(np.interp(np.log(frequency), np.log(ac_frequency),
                                    np.log(np.abs(transfer["v(outp)"] - transfer["v(outn)"]) ** 2)))

            # The CSA's noise as the transistor channel carries it to the output
            spectra[strip] = (frequency, np.real(plot["inoise_spectrum"]) ** 2 * gain)
        return spectra

    # Model runs

    def model_netlist(self, path, **overrides):
        values = dict(self.parameters, **overrides)
        csa_keys = ("cf", "cin", "cdum", "wu", "vcm_o", "vd_max", "vd_knee", "vn_floor", "vn_knee", "vn_error",
                    "mf_is", "mf_vp", "en_white", "en_flicker", "in_white")
        shaper_keys = ("cpz", "npz", "mf_is", "mf_vp", "c1", "r1", "tau2", "a2", "g2", "r3", "c3", "ta1", "ta2",
                       "step0", "step1", "step2", "vcm_out", "vofs", "esh_white")
        missing = [key for key in csa_keys + shaper_keys if key not in values]
        if missing:
            raise FitError(f"model parameters missing: {', '.join(missing)}")
        lines = [
            f"* angcsa model parameters, written by benches/model.py at {self.corner.name}",
            ".model angcsa_csa_fit angcsa_csa " + " ".join(f"{key}={spice_value(values[key])}" for key in csa_keys),
            ".model angcsa_shaper_fit angcsa_shaper " + " ".join(
                f"{key}={spice_value(values[key])}" for key in shaper_keys),
            "",
            "* the model in the macro's pins; the reference input sinks its 10 uA at about 0.6 V",
            ".subckt angcsa in tp ibias trim0 trim1 trim2 outp outn vdd vss",
            "Ncsa in cmref csap csan vss angcsa_csa_fit",
            "Nshaper csap csan cmref outp outn trim0 trim1 trim2 vdd vss angcsa_shaper_fit",
            "Rbias ibias vss 60k",
            ".ends",
        ]
        Path(path).write_text("\n".join(lines) + "\n")
        return Path(path)

    def model_bench(self, netlist, strip=5e-12):
        corner = replace(self.corner, netlist=netlist)
        return ChannelBench(corner, [], ROOT / "benches" / "fixture.sp").with_strip(strip)

    def model_run(self, name, control, strip=5e-12, code=MID_CODE, **overrides):
        folder = self.folder(name)
        netlist = self.model_netlist(folder / "angcsa_model.spice", **overrides)
        bench = self.model_bench(netlist, strip)
        deck = folder / f"{name}.sp"
        deck.write_text(bench.deck(code, f"angcsa model, {name}", [f"pre_osdi {OSDI}", *control]))
        log = run_ngspice(deck)
        return folder, log

    def fit_csa_noise(self, spectra):
        progress("fitting en on the model's own output noise against the CSA's, at the channel output")
        targets, bases, offsets, frequencies = [], [[], [], []], [], []
        sources = ({}, {"en_white": 1.0}, {"en_flicker": 1.0}, {"in_white": 1.0})
        for strip, (frequency, density) in spectra.items():
            runs = []
            for index, source in enumerate(sources):
                values = dict(en_white=0.0, en_flicker=0.0, in_white=0.0, esh_white=0.0)
                values.update(source)
                folder, _ = self.model_run(f"model_noise_{strip * 1e12:g}p_{index}", [
                    f"noise v(outp,outn) Ihit {NOISE_SWEEP} 1", "setplot noise1",
                    "write noise.raw frequency inoise_spectrum onoise_spectrum"], strip=strip, **values)
                plot = find_plot(read_raw(folder / "noise.raw"), "Noise Spectral Density Curves")
                model_frequency = np.real(plot["frequency"])
                if model_frequency.shape != frequency.shape or not np.allclose(model_frequency, frequency):
                    raise FitError("model and transistor noise runs use different frequencies")
                runs.append(np.real(plot["onoise_spectrum"]) ** 2)
            offsets.append(runs[0])
            for k in range(3):
                bases[k].append(runs[k + 1] - runs[0])
            targets.append(density)
            frequencies.append(frequency)
        # The input's current noise is the thermal noise of the two Mf stacks, from the swing sweep's Rf.
        # Fitted freely, the output power cannot tell it from the series noise's flicker part.
        in_white = math.sqrt(2 * 4 * BOLTZMANN * (self.corner.temp + KELVIN) * self.mf_conductance)
        offset = np.concatenate(offsets) + in_white ** 2 * np.concatenate(bases[2])
        frequency = np.concatenate(frequencies)
        weights, error = fit_noise(np.concatenate(targets), [np.concatenate(b) for b in bases[:2]],
                                   frequency, band=NOISE_BAND, offset=offset, weight=frequency)
        en_white, en_flicker = (math.sqrt(w) for w in weights)
        self.parameters.update(en_white=en_white, en_flicker=en_flicker, in_white=in_white)
        self.figures.update(en_nv=en_white * 1e9, en_flicker_nv_at_1khz=en_flicker * 1e9 / math.sqrt(1e3),
                            in_fa=in_white * 1e15, csa_noise_fit_pct=100 * error)
        progress(f"en {en_white * 1e9:.2f} nV/rtHz, in {in_white * 1e15:.1f} fA/rtHz, output power within {100 * error:.1f} %")

    def compare(self):
        progress("10 fC at mid code, transistors")
        folder = self.channel.run(MID_CODE, "channel")
        time, differential = self.channel.transient(folder)
        channel = find_peak(time, differential, self.channel.charge_time, baseline_span=1.5e-6)

        progress("10 fC at mid code, model")
        netlist = self.model_netlist(self.folder("model_pulse") / "angcsa_model.spice")
        bench = self.model_bench(netlist)
        folder = bench.corner.workdir / "model_pulse"
        deck = folder / "model_pulse.sp"
        deck.write_text(bench.deck(MID_CODE, "angcsa model, 10 fC",
                                   [f"pre_osdi {OSDI}", *bench.transient_control()]))
        run_ngspice(deck)
        time, differential = bench.transient(folder)
        model = find_peak(time, differential, bench.charge_time, baseline_span=1.5e-6)
        if channel.value <= 0 or model.value <= 0:
            raise WaveformError("a 10 fC pulse peaks with the wrong sign")
        error = 100 * abs(model.value / channel.value - 1)
        progress(f"peak: model {model.value * 1e3:.2f} mV, transistors {channel.value * 1e3:.2f} mV")
        self.figures.update(peak_error_pct=error, model_peak_mv=model.value * 1e3,
                            channel_peak_mv=channel.value * 1e3, model_tpeak_ns=model.peaking_time * 1e9,
                            channel_tpeak_ns=channel.peaking_time * 1e9,
                            tpeak_error_ns=(model.peaking_time - channel.peaking_time) * 1e9)
        self.gain_v_per_c = model.value / self.channel.charge
        self.channel_gain_v_per_c = channel.value / self.channel.charge

    def enc(self):
        progress("ENC at 5 pF and mid code, model and transistors")
        control = [f"noise v(outp,outn) Ihit {NOISE_SWEEP} 1", "setplot noise1",
                   "write noise.raw frequency onoise_spectrum"]
        folder, _ = self.model_run("model_enc", control)
        model = math.sqrt(output_noise(folder)) / self.gain_v_per_c / CHARGE
        folder, log = self.channel_run("channel_enc", control)
        if "Using SPARSE" not in log:
            raise SpiceError(f"{folder} did not run on the SPARSE solver")
        channel = math.sqrt(output_noise(folder)) / self.channel_gain_v_per_c / CHARGE
        progress(f"ENC: model {model:.0f} e, transistors {channel:.0f} e")
        self.figures.update(enc_e=model, channel_enc_e=channel, enc_error_pct=100 * (model / channel - 1))

    def output_levels(self):
        progress("shaper output levels")
        folder = self.folder("shaper_op")
        deck = folder / "shaper_op.sp"
        deck.write_text(self.shaper_deck("angcsa model bench, shaper output levels", [
            "op", "write op.raw v(outp) v(outn)"]))
        run_ngspice(deck)
        outp, outn = read_op(folder / "op.raw", ("v(outp)", "v(outn)"))
        self.parameters.update(vcm_out=(outp + outn) / 2, vofs=outp - outn)

    def write_parameters(self):
        path = self.model_netlist(self.corner.workdir / "model_parameters.spice")
        progress(f"model parameters in {path}")


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        if not OSDI.is_file():
            raise SpiceError(f"{OSDI} is missing; build it with make model")
        corner = corner_from_environment(ROOT, os.environ, arguments.local, None, arguments.corner,
                                         arguments.workdir)
        progress(f"corner {corner.name}: vdd {corner.vdd:g} V, {corner.temp:g} C, work in {corner.workdir}")
        bench = ModelBench(corner)
        bench.csa_ac()
        bench.stack_sweep()
        bench.fit_csa_ac()
        bench.csa_swing()
        bench.csa_input_limit()
        bench.shaper_ac()
        bench.output_levels()
        bench.shaper_noise()
        spectra = bench.csa_noise()
        bench.parameters.update(en_white=0.0, en_flicker=0.0, in_white=0.0, **NO_FLOOR)
        bench.fit_csa_noise(spectra)
        bench.csa_floor()
        bench.write_parameters()
        bench.compare()
        bench.enc()
    except FAILURES as error:
        progress(f"model bench failed: {error}")
        return 1

    for name, value in bench.figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""ENC bench at the trimmed code"""

import math
import sys
from dataclasses import dataclass, field, fields
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim as trim_bench  # noqa: E402
from angcsa.groups import classify, noise_owners, noise_patterns, only  # noqa: E402
from angcsa.netlist import NetlistError, read_deck  # noqa: E402
from angcsa.noise import enc_breakdown, enc_electrons, integrate_psd, part_enc, read_noise  # noqa: E402
from angcsa.spice import ChannelBench, SpiceError, progress  # noqa: E402
from angcsa.working import (EncWorking, coupling_capacitance, expand_op, op_control, op_requests,  # noqa: E402
                            read_op, replica_entries, replica_noise, side_noise, side_values)

# Transient peaking time of the noise run against the trim run at the same code
MAX_TPEAK_MISMATCH = 0.01

# Groups that the ENC formula models: the input pair and the input's parallel noise
FORMULA_GROUPS = ("pair", "reset")

BIAS = "bias"
LISTED_DEVICES = 12


@dataclass
class WorkingBench(ChannelBench):
    """Channel bench whose noise run also echoes the operating point the ENC working reads."""

    op_lines: list = field(default_factory=list)

    def noise_control(self):
        return super().noise_control() + self.op_lines


def find_roles(bench):
    """Classify the devices of the deck that the bench writes, without the model header."""
    corner = bench.corner
    deck = corner.workdir / "flatten.sp"
    text = bench.deck(trim_bench.MID_CODE, "angcsa netlist for the noise groups", [])
    flat = read_deck(text, deck, skip=[corner.header])
    roles = classify(flat)
    for group, devices in roles.groups().items():
        progress(f"group {group}: {len(devices)} devices, first {devices[0].path}")
    return flat, roles


def main(argv=None):
    arguments = trim_bench.parse_arguments(argv)
    if arguments.stub:
        progress("noise bench failed: the ENC working needs the transistor channel, not a stand-in")
        return 1
    try:
        plain = trim_bench.make_bench(arguments)
        flat, roles = find_roles(plain)
        requests = op_requests(roles)
        progress(f"reading {len(requests)} operating-point values in the noise run")
        bench = WorkingBench(**{item.name: getattr(plain, item.name) for item in fields(plain)},
                             op_lines=op_control(requests))

        run = trim_bench.TrimRun(bench)
        result = run.trim()
        if not result.in_window:
            progress(f"code {result.code} leaves the peaking time at {result.tpeak_ns:.3f} ns, outside the window")

        # Take the gain, the spectrum and the operating point at the chosen code
        peak, folder = trim_bench.measure_pulse(bench, result.code, kind="noise", noise=True)
        mismatch = abs(peak.peaking_time * 1e9 - result.tpeak_ns) / result.tpeak_ns
        if mismatch > MAX_TPEAK_MISMATCH:
            raise SpiceError(f"noise run peaks {mismatch:.1%} away from the trim run at code {result.code}")
        gain = peak.value / bench.charge
        progress(f"charge gain {gain * 1e-12:.3f} mV/fC at code {result.code}")
        values = expand_op(read_op((folder / "noise.log").read_text(errors="replace"), requests), roles)

        # Integrate by device group
        spectrum = read_noise(folder / "noise.raw")
        progress(f"read {len(spectrum.devices)} device spectra, "
                 f"{spectrum.frequency[0]:g} to {spectrum.frequency[-1]:g} Hz")
        noise_owners(flat, spectrum.devices)
        groups = roles.groups()
        enc, members = enc_breakdown(spectrum, gain, noise_patterns(groups))
        empty = [group for group in groups if not members[group]]
        if empty:
            raise SpiceError(f"no noise vector falls in group {', '.join(empty)}")
        silent = [group for group in groups if enc[group] <= 0]
        if silent:
            raise SpiceError(f"group {', '.join(silent)} makes no noise in .noise")
        for group, names in members.items():
            progress(f"{group}: {len(names)} noise vectors, {enc[group]:.1f} e")
        pair_vectors = members["pair"]
        pair_thermal = part_enc(spectrum, gain, pair_vectors, "id")
        pair_flicker = part_enc(spectrum, gain, pair_vectors, "1overf")

        # Work the formula from the operating point and the pair's own noise model
        corner = bench.corner
        sides = {side: side_values(roles, values, side) for side in ("detector", "dummy")}
        density = replica_noise(folder / "replica", corner.header, corner.temp, corner.set_temp,
                                replica_entries(roles, values), values)
        peaking_time = result.tpeak_ns * 1e-9
        series, reset, reset_dc = {}, {}, {}
        for side, side_value in sides.items():
            series[side], reset_dc[side], reset[side] = side_noise(roles, values, density, side, side_value,
                                                                  peaking_time)
        working = EncWorking(sides["detector"], sides["dummy"], series, reset, reset_dc,
                             bench.leakage, corner.temp, peaking_time, coupling_capacitance(roles, values))
        modelled = math.sqrt(sum(enc[group] ** 2 for group in FORMULA_GROUPS))
        progress(f"formula {working.enc:.1f} e (series {working.series_enc:.1f}, parallel "
                 f"{working.parallel_enc:.1f}) against {modelled:.1f} e of pair and reset in ngspice")

        # List the largest devices outside the modelled groups
        device_enc = {name: enc_electrons(integrate_psd(spectrum.frequency, part ** 2), gain)
                      for name, part in spectrum.devices.items()}
        modelled_vectors = {name for group in FORMULA_GROUPS for name in members[group]}
        others = sorted((name for name in device_enc if name not in modelled_vectors), key=device_enc.get, reverse=True)
        for name in others[:LISTED_DEVICES]:
            progress(f"  {device_enc[name]:6.1f} e  {name}")
        bias = only(flat.cells(BIAS), f"instance of {BIAS}")
        bias_vectors = [name for name in device_enc if name.startswith(bias.path + ".")]
        if not bias_vectors:
            raise SpiceError(f"no noise vector lies in {bias.path}")
        bias_enc = math.sqrt(sum(device_enc[name] ** 2 for name in bias_vectors))

        # Collect the figures, every one finite
        figures = {"enc_e": enc["total"], **{f"enc_{group}_e": enc[group] for group in [*groups, "rest"]},
                   "enc_pair_thermal_e": pair_thermal, "enc_pair_flicker_e": pair_flicker,
                   "enc_bias_e": bias_enc, "code": result.code, "gain_mv_fc": gain * 1e-12,
                   **working.figures(), "enc_formula_modelled_e": modelled,
                   # The formula models the pair and the input's parallel noise (reset stacks and
                   # leakage shot noise), so it is compared with those groups of the same run.
                   "enc_formula_ratio": working.enc / modelled,
                   "enc_formula_total_ratio": working.enc / enc["total"]}
        broken = [name for name, value in figures.items() if not math.isfinite(value)]
        if broken:
            raise SpiceError(f"figures {', '.join(broken)} are not finite")
    except (*trim_bench.FAILURES, NetlistError) as error:
        progress(f"noise bench failed: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

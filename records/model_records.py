#!/usr/bin/env python3
"""Records made with the behavioural model"""

import argparse
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from angcsa.measure import WaveformError, find_peak  # noqa: E402
from angcsa.noise import NoiseError, integrate_psd  # noqa: E402
from angcsa.spice import (CHARGE, ChannelBench, Corner, RawFileError, SpiceError, find_plot,  # noqa: E402
                          progress, read_raw, run_ngspice)

OSDI = ROOT / "build" / "model" / "angcsa.osdi"
RUNS = ROOT / "build" / "signoff" / "angcsa.sim.model" / "spec" / "model"
CORNERS = ("tt", "ss_cold", "ff_hot")
MID_CODE = 3
STRIPS_PF = (1, 2, 3, 5, 7, 10, 15, 20)
RATES_KHZ = (50, 100, 200, 500, 1000, 1500, 2000, 3000, 4000, 5000)
PILEUP_CHARGE = 20e-15
SETTLE = 200e-6
LAST_HITS = 5
NOISE_SWEEP = "dec 10 1k 300meg"
FAILURES = (SpiceError, RawFileError, WaveformError, NoiseError, OSError, ValueError, KeyError)

# Deviation of a hit's peak from an isolated one that counts as pile-up
PILEUP_LIMIT = 0.03

# Two hits 300 ns apart, for the transistor two-pulse run, and the small pair that is taken as linear
PAIR_SPACING = 300e-9
PAIR_CHARGES = (20e-15, 40e-15, 60e-15)
PAIR_REFERENCE = 5e-15


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the model bench runs")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "records" / "model", help="run folder")
    return parser.parse_args(argv)


def model_corner(name, workdir):
    """Corner of one model bench run: its header and the parameters it wrote."""
    folder = RUNS / name
    header, parameters = folder / "header.spice", folder / "model_parameters.spice"
    for path in (header, parameters):
        if not path.is_file():
            raise SpiceError(f"{path} is missing; run signoff sim signoff/angcsa.toml model --corner {name}")
    text = header.read_text()
    vdd = re.search(r"^\.param vdd=([0-9.]+)", text, re.MULTILINE)
    temp = re.search(r"^\.temp (-?[0-9.]+)", text, re.MULTILINE)
    if not (vdd and temp):
        raise SpiceError(f"{header} names no supply or temperature")
    workdir.mkdir(parents=True, exist_ok=True)
    return Corner(name, header, parameters, workdir, float(vdd.group(1)), float(temp.group(1)))


def model_parameter(corner, name):
    match = re.search(rf"\b{name}=([-+0-9.e]+)", corner.netlist.read_text())
    if not match:
        raise SpiceError(f"{name} missing from {corner.netlist}")
    return float(match.group(1))


def run(bench, name, control, code=MID_CODE, extra=()):
    folder = bench.corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    text = bench.deck(code, f"angcsa model record, {name}", [f"pre_osdi {OSDI}", *control])
    if extra:
        text = text.replace(".control\n", "\n".join(extra) + "\n\n.control\n", 1)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run_ngspice(deck)
    return folder


def strip_record(corner):
    """ENC, gain and peaking time at mid code for each strip capacitance."""
    rows = []
    for strip_pf in STRIPS_PF:
        bench = ChannelBench(corner, [], ROOT / "benches" / "fixture.sp").with_strip(strip_pf * 1e-12)
        folder = run(bench, f"strip_{strip_pf}p", [*bench.transient_control(),
                                                   f"noise v(outp,outn) Ihit {NOISE_SWEEP} 1", "setplot noise1",
                                                   "write noise.raw frequency onoise_spectrum"])
        time, differential = bench.transient(folder)
        peak = find_peak(time, differential, bench.charge_time, polarity=1, baseline_span=1.5e-6)
        plot = find_plot(read_raw(folder / "noise.raw"), "Noise Spectral Density Curves")
        power = integrate_psd(np.real(plot["frequency"]), np.real(plot["onoise_spectrum"]) ** 2)
        gain = peak.value / bench.charge
        enc = math.sqrt(power) / gain / CHARGE
        rows.append((strip_pf, enc, gain * 1e-12, peak.peaking_time * 1e9))
        progress(f"{corner.name} {strip_pf} pF: ENC {enc:.0f} e, {gain * 1e-12:.2f} mV/fC, "
                 f"peaking {peak.peaking_time * 1e9:.1f} ns")
    return rows


def hit_train(times, charge, edge=1e-9, flat=1e-9):
    """PWL points of trapezoid current hits of the given charge."""
    amplitude = charge / (edge + flat)
    points = [(0.0, 0.0)]
    for start in times:
        points += [(start, 0.0), (start + edge, amplitude), (start + edge + flat, amplitude),
                   (start + 2 * edge + flat, 0.0)]
    return " ".join(f"{t:.12g} {i:.6g}" for t, i in points)


def read_channel(path):
    """Time, differential output and differential CSA output of a model transient."""
    plot = find_plot(read_raw(path), "Transient Analysis")
    output = np.real(plot["v(outp)"]) - np.real(plot["v(outn)"])
    csa = np.real(plot["v(xdut.csap)"]) - np.real(plot["v(xdut.csan)"])
    return np.real(plot["time"]), output, csa


def pileup_record(corner, isolated):
    """Steady peak of periodic 20 fC hits and the CSA's level against rate."""
    limit = model_parameter(corner, "vd_max")
    rows = []
    for rate_khz in RATES_KHZ:
        period = 1e-6 / (rate_khz * 1e-3)
        count = int(math.ceil(SETTLE / period)) + LAST_HITS
        start = 2e-6
        times = [start + k * period for k in range(count)]
        stop = times[-1] + period
        bench = ChannelBench(corner, [], ROOT / "benches" / "fixture.sp")
        folder = run(bench, f"pileup_{rate_khz}k", [
            f"tran 1n {stop:g} 0 2n",
            "write pileup.raw v(outp) v(outn) v(xdut.csap) v(xdut.csan)"],
            extra=["* periodic hits", f"Itrain vss in pwl({hit_train(times, PILEUP_CHARGE)})"])
        time, output, csa = read_channel(folder / "pileup.raw")
        quiet = time < start
        baseline = float(np.mean(output[quiet]))

        # Peaks of the last hits, above the quiet baseline
        peaks = []
        for k in range(count - LAST_HITS, count):
            window = (time >= times[k]) & (time < times[k] + period)
            peaks.append(float(np.max(output[window])) - baseline)
        late = time >= times[count - LAST_HITS]
        ratio = float(np.mean(peaks)) / isolated
        csa_top = float(np.max(csa[late]))
        rows.append((rate_khz, ratio, csa_top, csa_top / limit))
        progress(f"{corner.name} {rate_khz} kHz: peak {100 * (ratio - 1):+.1f} %, CSA at {csa_top * 1e3:.0f} mV "
                 f"of its {limit * 1e3:.0f} mV limit")
    return rows


def pair_record(corner):
    """Two hits 300 ns apart: the channel's peaks, the second against linear, and the CSA's top."""
    rows = []
    for charge in (PAIR_REFERENCE, *PAIR_CHARGES):
        bench = replace(ChannelBench(corner, [], ROOT / "benches" / "fixture.sp"), charge=charge)
        second = bench.hit_time + PAIR_SPACING
        stop = second + bench.record_after_hit
        folder = run(bench, f"pair_{charge * 1e15:g}fc", [
            f"tran 0.1n {stop:g} 0 {bench.max_step:g}",
            "write pair.raw v(outp) v(outn) v(xdut.csap) v(xdut.csan) v(tempprobe)"],
            extra=["* second hit", f"Isecond vss in pwl({hit_train([second], charge)})"])
        time, output, csa = read_channel(folder / "pair.raw")
        first = find_peak(time, output, bench.charge_time, polarity=1, baseline_span=1.5e-6, end=second)
        later = find_peak(time, output, second + bench.charge_time - bench.hit_time, polarity=1,
                          baseline_span=1.5e-6)
        second_peak = (later.value + later.baseline - first.baseline) * 1e3
        if charge == PAIR_REFERENCE:
            linear = second_peak / charge
            progress(f"{corner.name} two {charge * 1e15:g} fC hits: second peak {second_peak:.2f} mV, taken as linear")
            continue
        short = 100 * (1 - second_peak / (linear * charge))
        csa_top = float(np.max(csa[time > second]))
        rows.append((charge * 1e15, first.value * 1e3, second_peak, short, csa_top * 1e3))
        progress(f"{corner.name} two {charge * 1e15:g} fC hits: {first.value * 1e3:.1f} mV, then "
                 f"{second_peak:.1f} mV above the first baseline, {short:+.1f} % short of linear, "
                 f"CSA top {csa_top * 1e3:.0f} mV")
    return rows


def write_table(path, header, rows, note):
    def cell(value):
        return value if isinstance(value, str) else f"{value:.4g}"
    lines = [f"# {note}", ",".join(header)]
    lines += [",".join(cell(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    progress(f"wrote {path}")


def main(argv=None):
    arguments = parse_arguments(argv)
    doc = ROOT / "doc"
    strips, pileups, pairs, bench_figures = {}, {}, {}, {}
    try:
        if not OSDI.is_file():
            raise SpiceError(f"{OSDI} is missing; build it with make model")
        for name in arguments.corners.split(","):
            corner = model_corner(name, arguments.out / name)
            strips[name] = strip_record(corner)
            isolated = next(row for row in strips[name] if row[0] == 5)[2] * 1e12 * PILEUP_CHARGE
            progress(f"{name}: an isolated 20 fC hit at 5 pF peaks at {isolated * 1e3:.1f} mV")
            pileups[name] = pileup_record(corner, isolated)
            pairs[name] = pair_record(corner)
            bench_figures[name] = read_bench_figures(name)
    except FAILURES as error:
        progress(f"model records failed: {error}")
        return 1

    note = ("generated by records/model_records.py from the behavioural model, parameters of "
            "signoff sim signoff/angcsa.toml model at each corner")
    write_table(doc / "model_strip.csv", ("corner", "strip_pf", "enc_e", "gain_mv_fc", "tpeak_ns"),
                [(name, *row) for name in strips for row in strips[name]], note)
    write_table(doc / "model_pileup.csv", ("corner", "rate_khz", "peak_ratio", "csa_top_v", "csa_top_of_limit"),
                [(name, *row) for name in pileups for row in pileups[name]], note)
    write_table(doc / "model_two_pulse.csv",
                ("corner", "charge_fc", "first_peak_mv", "second_peak_mv", "second_short_pct", "csa_top_mv"),
                [(name, *row) for name in pairs for row in pairs[name]], note)

    # Rates at which each effect sets in, for 20 fC hits on 1 nA of leakage
    rows = []
    for name, pileup in pileups.items():
        figures = bench_figures[name]
        over = [row[0] for row in pileup if abs(row[1] - 1) > PILEUP_LIMIT]
        pileup_khz = interpolate_rate(pileup) if over else float("nan")
        mf_khz = (figures["mf_isat_na"] - 1) * 1e-9 / PILEUP_CHARGE * 1e-3
        input_khz = (figures["csa_hold_na"] - 1) * 1e-9 / PILEUP_CHARGE * 1e-3
        rows.append((name, pileup_khz, mf_khz, input_khz))
        print(f"{name}: pileup_3pct_khz = {pileup_khz:.0f}, mf_isat_khz = {mf_khz:.0f}, "
              f"input_limit_khz = {input_khz:.0f}")
    write_table(doc / "model_rates.csv", ("corner", "pileup_3pct_khz", "mf_isat_khz", "input_limit_khz"), rows, note)
    return 0


def interpolate_rate(rows):
    """Rate where the periodic peak first moves by 3 %, on a log scale between the sweep's points."""
    for (rate_a, ratio_a, *_), (rate_b, ratio_b, *_) in zip(rows, rows[1:]):
        error_a, error_b = abs(ratio_a - 1), abs(ratio_b - 1)
        if error_a <= PILEUP_LIMIT < error_b:
            share = (PILEUP_LIMIT - error_a) / (error_b - error_a)
            return float(math.exp(math.log(rate_a) + share * (math.log(rate_b) - math.log(rate_a))))
    raise SpiceError("the periodic peak moves by 3 % already at the lowest rate")


def read_bench_figures(name):
    """Figures that the model bench printed at a corner, as name = value."""
    log = RUNS / name / "command.log"
    if not log.is_file():
        raise SpiceError(f"{log} is missing")
    figures = {}
    for line in log.read_text().splitlines():
        key, separator, value = line.partition(" = ")
        if separator and re.fullmatch(r"[a-z0-9_]+", key):
            figures[key] = float(value)
    for needed in ("mf_isat_na", "csa_hold_na"):
        if needed not in figures:
            raise SpiceError(f"{needed} missing from {log}")
    return figures


if __name__ == "__main__":
    sys.exit(main())

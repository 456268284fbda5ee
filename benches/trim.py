#!/usr/bin/env python3
"""Peaking-time trim bench"""

import argparse
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from angcsa.measure import WaveformError, find_peak  # noqa: E402
from angcsa.noise import NoiseError  # noqa: E402
from angcsa.spice import (FIXTURE_PARAMETERS, LOCAL_CORNERS, ChannelBench, RawFileError,  # noqa: E402
                          SpiceError, corner_from_environment, fixture_parameters, parent_netlists,
                          progress)
from angcsa.trim import CODES, TrimError, check_sweep, choose_code, trim_procedure  # noqa: E402

TARGET_NS = 100.0
WINDOW_NS = (95.0, 105.0)

# Each code adds 5.0 % of code 0, and every trim_res leaf is nominal at code 3
MID_CODE = 3
CODE_SCALE = [1 + 0.050 * code for code in range(8)]

# Peaking time of the CSA pole and the shaper stages' bandwidth, which no code scales
UNSCALED_NS = 20.0

# A positive hit (charge into in) must give outp above outn
POLARITY = 1
BASELINE_SPAN = 1.5e-6
ROOM_TEMP = 27.0
MAX_DRIFT = 0.01

# Exit codes
EXIT_TRIMMED = 0
EXIT_FAILED = 1
EXIT_MISSED = 3

FAILURES = (SpiceError, RawFileError, WaveformError, TrimError, NoiseError, OSError, ValueError)


def parse_arguments(argv=None, sweep=False):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--local", action="store_true",
                        help="run outside signoff on the fast model headers")
    parser.add_argument("--corner", default="tt", choices=sorted(LOCAL_CORNERS),
                        help="local corner")
    parser.add_argument("--stub", type=Path, help="netlist holding a stand-in angcsa, such as tests/cases/stub_angcsa.sp (with --local)")
    parser.add_argument("--workdir", type=Path, help="local run folder")
    if sweep:
        parser.add_argument("--sweep", action="store_true",
                            help="simulate every code once and print the whole sweep")
    arguments = parser.parse_args(argv)
    if (arguments.stub or arguments.workdir) and not arguments.local:
        parser.error("--stub and --workdir need --local")
    return arguments


def make_bench(arguments):
    corner = corner_from_environment(ROOT, os.environ, arguments.local, arguments.stub,
                                     arguments.corner, arguments.workdir)
    parameters = dict(FIXTURE_PARAMETERS) if arguments.local else fixture_parameters(os.environ)
    progress(f"corner {corner.name}: vdd {corner.vdd:g} V, {corner.temp:g} C, "
             + ", ".join(f"{name} {value}" for name, value in parameters.items())
             + f", work in {corner.workdir}")
    return ChannelBench(corner, parent_netlists(ROOT, arguments.stub), ROOT / "benches" / "fixture.sp",
                        parameters=parameters)


def measure_pulse(bench, code, kind="trim", noise=False):
    """Run one code and return its differential peak and the run folder."""
    temp = bench.corner.temp
    progress(f"simulating code {code} at {temp:g} C ({kind})")
    start = time.monotonic()
    folder = bench.run(code, kind, noise)
    time_axis, differential = bench.transient(folder)
    try:
        peak = find_peak(time_axis, differential, bench.charge_time, baseline_span=BASELINE_SPAN)
    except WaveformError as error:
        raise WaveformError(f"code {code} at {temp:g} C: {error} ({folder})") from None
    if not (math.isfinite(peak.value) and math.isfinite(peak.peaking_time)):
        raise SpiceError(f"code {code} at {temp:g} C: the peak is not a finite number ({folder})")
    if peak.value * POLARITY <= 0:
        raise SpiceError(f"code {code} at {temp:g} C: the pulse peaks at {peak.value * 1e3:.2f} mV, "
                         f"with the wrong sign ({folder})")
    if abs(peak.baseline_drift) > MAX_DRIFT * abs(peak.value):
        raise SpiceError(f"code {code} at {temp:g} C: baseline drifts "
                         f"{peak.baseline_drift * 1e3:.3f} mV before the hit ({folder})")
    progress(f"code {code} at {temp:g} C: peak {peak.value * 1e3:.2f} mV at "
             f"{peak.peaking_time * 1e9:.3f} ns ({time.monotonic() - start:.0f} s)")
    return peak, folder


class TrimRun:
    """Trim procedure on the bench, each code simulated once."""

    def __init__(self, bench):
        self.bench = bench
        self.peaks = {}

    def measure(self, code):
        if code not in self.peaks:
            self.peaks[code], _ = measure_pulse(self.bench, code)
        return self.peaks[code]

    def tpeak_ns(self, code):
        return self.measure(code).peaking_time * 1e9

    def trim(self):
        return trim_procedure(self.tpeak_ns, CODE_SCALE, MID_CODE, TARGET_NS, WINDOW_NS,
                              UNSCALED_NS, increasing=True, report=progress)

    def sweep(self):
        return {code: self.peaks[code].peaking_time * 1e9 for code in sorted(self.peaks)}


def trim_channel(bench, full_sweep=False):
    """Trim one channel and return the run, its result and the result of a 27 C trim."""
    run = TrimRun(bench)
    if full_sweep:
        progress("step: simulate every code")
        for code in CODES:
            run.measure(code)

    progress(f"step: trim from mid code {MID_CODE}")
    result = run.trim()

    progress("step: measure codes 0 and 7 for the spread")
    for code in (0, 7):
        run.measure(code)

    # Trim at 27 C with the corner's process and supply, then apply that code here
    room_result = result
    if bench.corner.temp != ROOM_TEMP:
        progress(f"step: trim at {ROOM_TEMP:g} C for the drift")
        room = TrimRun(bench.at_temperature(ROOM_TEMP, bench.corner.workdir / "room"))
        room_result = room.trim()
        progress(f"step: apply the {ROOM_TEMP:g} C code {room_result.code} at {bench.corner.temp:g} C")
        run.measure(room_result.code)

    progress("step: check the procedure against every measured code")
    sweep = check_sweep(run.sweep().items(), codes=sorted(run.peaks))
    check = choose_code(sweep.items(), TARGET_NS, WINDOW_NS, codes=sorted(sweep))
    if check.code != result.code:
        raise TrimError(f"procedure chose code {result.code} but the measured codes give {check.code}")
    progress(f"the procedure agrees with codes {sorted(sweep)}")
    return run, result, room_result


def largest_step_pct(sweep):
    return max(100 * (sweep[code + 1] / sweep[code] - 1) for code in range(len(CODES) - 1))


def verdict(result):
    low, high = WINDOW_NS
    if result.in_window:
        return f"TRIMMED: code {result.code} gives {result.tpeak_ns:.3f} ns, inside {low:g} to {high:g} ns"
    return (f"WINDOW MISSED: the best code {result.code} gives {result.tpeak_ns:.3f} ns, "
            f"outside {low:g} to {high:g} ns")


def main(argv=None):
    arguments = parse_arguments(argv, sweep=True)
    started = time.monotonic()
    try:
        bench = make_bench(arguments)
        run, result, room = trim_channel(bench, arguments.sweep)
    except FAILURES as error:
        message = " ".join(str(error).split())
        progress(f"trim FAILED: {message}")
        return EXIT_FAILED

    sweep = run.sweep()
    print(f"tpeak_ns = {result.tpeak_ns:.4f}")
    print(f"tpeak_mid_ns = {result.tpeak_mid_ns:.4f}")
    print(f"code = {result.code}")
    print(f"in_window = {int(result.in_window)}")
    for code in (CODES if arguments.sweep else (0, 7)):
        print(f"tpeak_code{code}_ns = {sweep[code]:.4f}")
    print(f"code_27c = {room.code}")
    print(f"tpeak_27c_ns = {room.tpeak_ns:.4f}")
    print(f"tpeak_27c_code_ns = {sweep[room.code]:.4f}")
    print(f"drift_27c_ns = {sweep[room.code] - room.tpeak_ns:.4f}")
    if arguments.sweep:
        for code in CODES:
            print(f"peak_code{code}_mv = {run.peaks[code].value * 1e3:.3f}")
        print(f"step_max_pct = {largest_step_pct(sweep):.3f}")
    progress(f"{verdict(result)} ({time.monotonic() - started:.0f} s in all)")

    # Under signoff the row judges the printed figure, so a miss is no failure of the bench
    if not result.in_window and arguments.local:
        return EXIT_MISSED
    return EXIT_TRIMMED


if __name__ == "__main__":
    sys.exit(main())

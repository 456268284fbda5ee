#!/usr/bin/env python3
"""Peaking-time trim bench"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from angcsa.measure import WaveformError, find_peak  # noqa: E402
from angcsa.noise import NoiseError  # noqa: E402
from angcsa.spice import (FIXTURE_PARAMETERS, LOCAL_CORNERS, ChannelBench, RawFileError,  # noqa: E402
                          SpiceError, corner_from_environment, fixture_parameters, parent_netlists,
                          progress)
from angcsa.trim import TrimError, choose_code, trim_procedure  # noqa: E402

TARGET_NS = 100.0
WINDOW_NS = (95.0, 105.0)

# Each code adds 5.96 % of the code-0 legs, and trim_res is nominal at code 3
MID_CODE = 3
CODE_SCALE = [1 + 0.0596 * code for code in range(8)]

# Peaking time of the CSA pole and the shaper stages' bandwidth, which no code scales
UNSCALED_NS = 20.0

# A positive hit (charge into in) must give outp above outn
POLARITY = 1
BASELINE_SPAN = 1.5e-6
ROOM_TEMP = 27.0
MAX_DRIFT = 0.01

FAILURES = (SpiceError, RawFileError, WaveformError, TrimError, NoiseError, OSError, ValueError)


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--local", action="store_true",
                        help="run outside signoff on the fast model headers")
    parser.add_argument("--corner", default="tt", choices=sorted(LOCAL_CORNERS),
                        help="local corner")
    parser.add_argument("--stub", type=Path, help="netlist holding a stand-in angcsa, such as tests/cases/stub_angcsa.sp (with --local)")
    parser.add_argument("--workdir", type=Path, help="local run folder")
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
    progress(f"simulating code {code} ({kind})")
    folder = bench.run(code, kind, noise)
    time, differential = bench.transient(folder)
    peak = find_peak(time, differential, bench.charge_time, baseline_span=BASELINE_SPAN)
    if peak.value * POLARITY <= 0:
        raise SpiceError(f"code {code}: the pulse peaks at {peak.value * 1e3:.2f} mV, with the wrong sign")
    if abs(peak.baseline_drift) > MAX_DRIFT * abs(peak.value):
        raise SpiceError(f"code {code}: baseline drifts {peak.baseline_drift * 1e3:.3f} mV before the hit")
    progress(f"code {code}: peak {peak.value * 1e3:.2f} mV at {peak.peaking_time * 1e9:.3f} ns")
    return peak, folder


class TrimRun:
    """Trim procedure on the bench, each code simulated once."""

    def __init__(self, bench):
        self.bench = bench
        self.peaks = {}

    def tpeak_ns(self, code):
        if code not in self.peaks:
            self.peaks[code], _ = measure_pulse(self.bench, code)
        return self.peaks[code].peaking_time * 1e9

    def trim(self):
        return trim_procedure(self.tpeak_ns, CODE_SCALE, MID_CODE, TARGET_NS, WINDOW_NS,
                              UNSCALED_NS, increasing=True, report=progress)

    def sweep(self):
        return {code: self.peaks[code].peaking_time * 1e9 for code in sorted(self.peaks)}


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        run = TrimRun(make_bench(arguments))
        result = run.trim()

        # Measure the ends for the spread
        for code in (0, 7):
            run.tpeak_ns(code)

        # Keep the code of a 27 C trim at this temperature for the drift
        room_code = result.code
        if run.bench.corner.temp != ROOM_TEMP:
            progress(f"trimming at {ROOM_TEMP:g} C for the drift")
            room = TrimRun(run.bench.at_temperature(ROOM_TEMP, run.bench.corner.workdir / "room"))
            room_code = room.trim().code
            run.tpeak_ns(room_code)

        # Check the whole measured sweep agrees with the procedure
        sweep = run.sweep()
        check = choose_code(sweep.items(), TARGET_NS, WINDOW_NS, codes=sorted(sweep))
        if check.code != result.code:
            raise TrimError(f"procedure chose code {result.code} but the sweep gives {check.code}")
    except FAILURES as error:
        progress(f"trim bench failed: {error}")
        return 1

    if not result.in_window:
        progress(f"code {result.code} leaves the peaking time at {result.tpeak_ns:.3f} ns, outside the window")
    print(f"tpeak_ns = {result.tpeak_ns:.4f}")
    print(f"tpeak_mid_ns = {result.tpeak_mid_ns:.4f}")
    print(f"code = {result.code}")
    print(f"tpeak_code0_ns = {sweep[0]:.4f}")
    print(f"tpeak_code7_ns = {sweep[7]:.4f}")
    print(f"code_27c = {room_code}")
    print(f"tpeak_27c_code_ns = {sweep[room_code]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Output-load record tables"""

import argparse
import sys

from runs import (RunError, interpolated_peak, progress, read_figures, rst_table, run_folder,
                  spice_value)

CORNERS = ("tt", "ss_cold", "ff_hot")
PULSE = ("peak_mv", "tpeak_ns")
TRIM = ("tpeak_ns", "code", "tpeak_mid_ns", "tpeak_code0_ns", "tpeak_code7_ns")
WINDOW_NS = (95.0, 105.0)


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pulse_out", help="signoff sim --out of the pulse bench over cload")
    parser.add_argument("--loads", required=True,
                        help="comma-separated cload values of the pulse run, as given to --at")
    parser.add_argument("--trim", action="append", required=True, metavar="OUT=LOADS",
                        help="signoff sim --out of a trim run and its cload values")
    return parser.parse_args(argv)


def values(text):
    return [value.strip() for value in text.split(",") if value.strip()]


def pulse_table(out, loads):
    rows = []
    for load in loads:
        row = [load]
        for corner in CORNERS:
            progress(f"reading pulse at {corner}, cload = {load}")
            folder = run_folder(out, "pulse", corner, "cload", load)
            figures = read_figures(folder, PULSE)
            row.append(f"{interpolated_peak(folder):.1f} / {figures['peak_mv']:.1f}")
        rows.append(row)
    header = ["Load"] + [f"{corner}: tpeak (ns) / peak (mV)" for corner in CORNERS]
    return rst_table(header, rows)


def trim_table(runs):
    rows = []
    fitting = []
    for out, load in runs:
        row = [load]
        inside = True
        chosen = {}
        for corner in CORNERS:
            progress(f"reading trim at {corner}, cload = {load}")
            figures = read_figures(run_folder(out, "trim", corner, "cload", load), TRIM, log="command.log")
            chosen[corner] = (int(figures["code"]), figures["tpeak_ns"])
            lands = WINDOW_NS[0] <= figures["tpeak_ns"] <= WINDOW_NS[1]
            inside = inside and lands
            row.append(f"{int(figures['code'])}, {figures['tpeak_ns']:.1f}"
                       f" ({figures['tpeak_code0_ns']:.1f} to {figures['tpeak_code7_ns']:.1f})"
                       + ("" if lands else " out"))
        row.append("yes" if inside else "no")
        rows.append(row)
        fitting.append((spice_value(load), load, inside, chosen))
    header = ["Load"] + [f"{corner}: code, tpeak (code 0 to 7) (ns)" for corner in CORNERS] + ["In window"]
    return rst_table(header, rows), fitting


def main(argv=None):
    arguments = parse_arguments(argv)
    loads = values(arguments.loads)
    try:
        trim_runs = []
        for item in arguments.trim:
            out, separator, trim_loads = item.partition("=")
            if not separator or not values(trim_loads):
                raise RunError(f"--trim {item} is not OUT=LOADS")
            trim_runs += [(out, load) for load in values(trim_loads)]
        trim_runs.sort(key=lambda run: spice_value(run[1]))
        pulse = pulse_table(arguments.pulse_out, loads)
        trim, fitting = trim_table(trim_runs)
    except RunError as error:
        progress(f"load record failed: {error}")
        return 1
    print("Peaking time and peak at mid code, 10 fC\n")
    print(pulse)
    print(f"Trim, window {WINDOW_NS[0]:g} to {WINDOW_NS[1]:g} ns\n")
    print(trim)

    # Largest load below which every run lands in the window
    fitting.sort(key=lambda run: run[0])
    last = None
    for index, (_, load, inside, _) in enumerate(fitting):
        if not inside:
            break
        last = index
    if last is None:
        print("the trim misses the window at the smallest load run")
        return 1
    if last == len(fitting) - 1:
        print(f"the trim lands in the window at every corner up to {fitting[last][1]}, the largest load run")
        return 0
    print(f"the trim lands in the window at every corner up to {fitting[last][1]}, "
          f"and misses it at {fitting[last + 1][1]}")

    # Where the missing corner leaves the window, if it kept its code between the two loads
    (low_load, _, _, low), (high_load, _, _, high) = fitting[last], fitting[last + 1]
    for corner in CORNERS:
        code, tpeak = high[corner]
        if WINDOW_NS[0] <= tpeak <= WINDOW_NS[1]:
            continue
        if low[corner][0] != code:
            print(f"{corner} changes code between the two loads, so the edge is not interpolated")
            continue
        bound = WINDOW_NS[1] if tpeak > WINDOW_NS[1] else WINDOW_NS[0]
        edge = low_load + (high_load - low_load) * (bound - low[corner][1]) / (tpeak - low[corner][1])
        print(f"{corner} at code {code} leaves the window at about {edge * 1e12:.2f} pF (linear interpolation)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

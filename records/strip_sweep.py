#!/usr/bin/env python3
"""Tail against strip capacitance"""

import argparse
import sys

from runs import RunError, progress, read_figures, rst_table, run_folder, spice_value

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = ("tail_pct", "tail_worst_code")
LIMIT_PCT = 1.0
NOMINAL = 5e-12


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", action="append", required=True, metavar="OUT=STRIPS",
                        help="signoff sim --out of a tail run over cstrip and its values, as given to --at")
    return parser.parse_args(argv)


def edge(inside, outside):
    """Strip capacitance where the worst tail crosses the limit, by linear interpolation."""
    (inside_strip, inside_pct), (outside_strip, outside_pct) = inside, outside
    return inside_strip + (outside_strip - inside_strip) * (LIMIT_PCT - inside_pct) / (outside_pct - inside_pct)


def main(argv=None):
    arguments = parse_arguments(argv)
    rows = []
    worst = []
    try:
        runs = []
        for item in arguments.runs:
            out, separator, strips = item.partition("=")
            values = [value.strip() for value in strips.split(",") if value.strip()]
            if not separator or not values:
                raise RunError(f"--runs {item} is not OUT=STRIPS")
            runs += [(out, value) for value in values]
        for out, strip in sorted(runs, key=lambda run: spice_value(run[1])):
            row = [strip]
            highest = -1.0
            for corner in CORNERS:
                progress(f"reading tail at {corner}, cstrip = {strip}")
                figures = read_figures(run_folder(out, "tail", corner, "cstrip", strip), FIGURES)
                highest = max(highest, figures["tail_pct"])
                row.append(f"{figures['tail_pct']:.2f} ({int(figures['tail_worst_code'])})")
            row.append("yes" if highest <= LIMIT_PCT else "no")
            rows.append(row)
            worst.append((spice_value(strip), highest))
    except RunError as error:
        progress(f"strip record failed: {error}")
        return 1
    print(f"Tail 1 us after 20 fC, % of peak, worst of codes 0, 3 and 7 (worst code), limit {LIMIT_PCT:g} %\n")
    print(rst_table(["Strip"] + list(CORNERS) + ["Held at every corner"], rows))

    # Walk out from the nominal strip to the first run over the limit on each side
    nominal = [index for index, (strip, _) in enumerate(worst) if abs(strip - NOMINAL) < 1e-15]
    if not nominal or worst[nominal[0]][1] > LIMIT_PCT:
        print("the tail misses the limit at 5 pF or 5 pF was not run")
        return 1
    bounds = []
    for step, side in ((-1, "low"), (1, "high")):
        index = nominal[0]
        while 0 <= index + step < len(worst) and worst[index + step][1] <= LIMIT_PCT:
            index += step
        if 0 <= index + step < len(worst):
            strip = edge(worst[index], worst[index + step])
            bounds.append(f"{strip * 1e12:.2f} pF")
            print(f"{side} edge between {worst[index][0] * 1e12:g} and {worst[index + step][0] * 1e12:g} pF, "
                  f"about {strip * 1e12:.2f} pF")
        else:
            bounds.append(f"beyond {worst[index][0] * 1e12:g} pF")
            print(f"{side} edge not reached, the tail holds at {worst[index][0] * 1e12:g} pF")
    print(f"the tail holds at every corner from {bounds[0]} to {bounds[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

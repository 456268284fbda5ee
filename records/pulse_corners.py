#!/usr/bin/env python3
"""Pulse record table at the three corners"""

import sys

from runs import RunError, interpolated_peak, progress, read_figures, rst_table, run_folder

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = ("peak_mv", "tpeak_ns", "csa_rise_ns", "tp_peak_mv")


def main(argv):
    if len(argv) != 1:
        progress("usage: pulse_corners.py OUT")
        return 1
    rows = []
    try:
        for corner in CORNERS:
            progress(f"reading pulse at {corner}")
            folder = run_folder(argv[0], "pulse", corner)
            figures = read_figures(folder, FIGURES)
            figures["tpeak_ns"] = interpolated_peak(folder)
            rows.append([corner] + [f"{figures[name]:.1f}" for name in FIGURES])
    except RunError as error:
        progress(f"pulse record failed: {error}")
        return 1
    print("10 fC at mid code\n")
    print(rst_table(["Corner", "Peak (mV)", "Peaking time (ns)", "CSA rise (ns)", "Test charge peak (mV)"],
                    rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

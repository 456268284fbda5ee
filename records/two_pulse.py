#!/usr/bin/env python3
"""Two-pulse record tables"""

import argparse
import sys

from runs import RunError, progress, read_figures, rst_table, run_folder, spice_value

CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS = ("csa_p_base", "csa_n_base", "csa_p_hit1", "csa_n_hit1", "csa_p_hit2", "csa_n_hit2",
          "vds_n_idle", "vds_n_min", "vsd_p_idle", "vsd_p_min")
STEPS = ("csa_step1_mv", "csa_step2_mv", "csa_step_ratio", "peak1_mv", "peak2_mv", "peak_ratio")
SHORTFALL_PCT = 3.0


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners_out", help="signoff sim --out of the three-corner run")
    parser.add_argument("--corner-charges", required=True,
                        help="the small and the recorded qfc of the three-corner run, as given to --at")
    parser.add_argument("charge_out", help="signoff sim --out of the tt run over qfc")
    parser.add_argument("--charges", required=True,
                        help="comma-separated qfc values of the charge run, smallest first, as given to --at")
    return parser.parse_args(argv)


def crossing(charges, shortfalls, level):
    """Charge where the shortfall first reaches level, by linear interpolation."""
    points = list(zip(charges, shortfalls))
    for (low_charge, low), (high_charge, high) in zip(points, points[1:]):
        if low < level <= high:
            return low_charge + (high_charge - low_charge) * (level - low) / (high - low)
    return None


def corner_table(out, small, large):
    rows = []
    for corner in CORNERS:
        progress(f"reading two_pulse at {corner}, qfc = {small} and {large}")
        reference = read_figures(run_folder(out, "two_pulse", corner, "qfc", small), STEPS)
        figures = read_figures(run_folder(out, "two_pulse", corner, "qfc", large), LEVELS + STEPS)
        linear_peak2 = reference["peak2_mv"] * spice_value(large) / spice_value(small)
        rows.append([corner,
                     f"{figures['csa_p_base']:.3f} / {figures['csa_n_base']:.3f}",
                     f"{figures['csa_p_hit1']:.3f} / {figures['csa_n_hit1']:.3f}",
                     f"{figures['csa_p_hit2']:.3f} / {figures['csa_n_hit2']:.3f}",
                     f"{figures['vsd_p_idle']:.3f} / {figures['vsd_p_min']:.3f}",
                     f"{figures['vds_n_idle']:.3f} / {figures['vds_n_min']:.3f}",
                     f"{figures['csa_step1_mv']:.1f} / {figures['csa_step2_mv']:.1f}",
                     f"{figures['csa_step_ratio']:.3f} ({reference['csa_step_ratio']:.3f})",
                     f"{figures['peak1_mv']:.1f} / {figures['peak2_mv']:.1f}",
                     f"{figures['peak_ratio']:.4f} ({reference['peak_ratio']:.4f})",
                     f"{(1 - figures['peak2_mv'] / linear_peak2) * 100:+.1f}"])
    header = ["Corner", "csa_p / csa_n idle (V)", "after hit 1 (V)", "after hit 2 (V)",
              "csa_p cascode VSD idle / least (V)", "csa_n cascode VDS idle / least (V)", "CSA step 1 / 2 (mV)", f"Step 2 / step 1 ({small} fC)", "Peak 1 / 2 (mV)",
              f"Peak 2 / peak 1 ({small} fC)", "Peak 2 short of linear (%)"]
    return rst_table(header, rows)


def charge_table(out, charge_values):
    rows = []
    figures = []
    for value in charge_values:
        progress(f"reading two_pulse at tt, qfc = {value}")
        figures.append(read_figures(run_folder(out, "two_pulse", "tt", "qfc", value), LEVELS + STEPS))
    charges = [float(value) for value in charge_values]

    # Scale the smallest charge's run for the linear reference
    reference = figures[0]
    second_short = []
    ratio_short = []
    for charge, run in zip(charges, figures):
        linear_peak2 = reference["peak2_mv"] * charge / charges[0]
        second_short.append((1 - run["peak2_mv"] / linear_peak2) * 100)
        ratio_short.append((1 - run["peak_ratio"] / reference["peak_ratio"]) * 100)
        rows.append([f"{charge:g}",
                     f"{run['csa_p_hit2']:.3f} / {run['csa_n_hit2']:.3f}",
                     f"{run['vsd_p_min']:.3f} / {run['vds_n_min']:.3f}",
                     f"{run['csa_step_ratio']:.3f}",
                     f"{run['peak1_mv']:.0f} / {run['peak2_mv']:.0f}",
                     f"{run['peak_ratio']:.4f}",
                     f"{second_short[-1]:+.1f}",
                     f"{ratio_short[-1]:+.1f}"])
    header = ["Hit (fC)", "csa_p / csa_n after hit 2 (V)", "Least cascode VSD p / VDS n (V)", "CSA step 2 / step 1",
              "Peak 1 / 2 (mV)", "Peak 2 / peak 1", "Peak 2 short of linear (%)",
              "Ratio short of linear (%)"]
    table = rst_table(header, rows)

    # Charges where each shortfall reaches the mark
    notes = []
    failed = False
    for label, shortfalls in (("second peak", second_short), ("peak ratio", ratio_short)):
        charge = crossing(charges, shortfalls, SHORTFALL_PCT)
        if charge is None:
            notes.append(f"{label}: {SHORTFALL_PCT:g} % short of linear not reached between "
                         f"{charges[0]:g} and {charges[-1]:g} fC")
            failed = True
        else:
            notes.append(f"{label} {SHORTFALL_PCT:g} % short of linear at {charge:.1f} fC")
    return table, notes, failed


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        charges = [value.strip() for value in arguments.charges.split(",") if value.strip()]
        if len(charges) < 2 or len(arguments.corner_charges.split(",")) != 2:
            raise RunError("the charge run needs at least two charges")
        small, large = [value.strip() for value in arguments.corner_charges.split(",")]
        corners = corner_table(arguments.corners_out, small, large)
        charge, notes, failed = charge_table(arguments.charge_out, charges)
    except RunError as error:
        progress(f"two_pulse record failed: {error}")
        return 1
    print(f"Two {large} fC hits 300 ns apart, mid code, linear reference {small} fC in parentheses\n")
    print(corners)
    print(f"tt, two hits 300 ns apart, linear reference {charges[0]} fC\n")
    print(charge)
    for note in notes:
        print(note)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

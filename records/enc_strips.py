#!/usr/bin/env python3
"""ENC by noise group against the strip, beside the behavioural model"""

import argparse
import csv
import sys
from pathlib import Path

from runs import RunError, progress, read_figures, rst_table, run_folder, spice_value

CORNERS = ("tt", "ss_cold", "ff_hot")
GROUPS = ("pair", "sinks", "reset", "r1", "shaper", "rest", "bias")
ROOT = Path(__file__).resolve().parents[1]


def model_enc(path):
    """ENC of the model record by corner and strip in pF."""
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            values[(row["corner"], float(row["strip_pf"]))] = float(row["enc_e"])
    return values


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="signoff sim folder of the noise runs")
    parser.add_argument("--strips", required=True, help="strip capacitances of the runs, comma separated")
    parser.add_argument("--model", default=str(ROOT / "doc" / "model_strip.csv"))
    arguments = parser.parse_args(argv)

    names = ["enc_e", "code"] + [f"enc_{group}_e" for group in GROUPS]
    rows = []
    try:
        model = model_enc(arguments.model)
        for corner in CORNERS:
            for strip in arguments.strips.split(","):
                progress(f"reading noise at {corner}, {strip}")
                figures = read_figures(run_folder(arguments.out, "noise", corner, "cstrip", strip), names,
                                       log="command.log")
                strip_pf = spice_value(strip) * 1e12
                key = (corner, strip_pf)
                if key not in model:
                    raise RunError(f"the model record has no ENC for {corner} at {strip_pf:g} pF")
                rows.append([corner, f"{strip_pf:g}", f"{figures['code']:.0f}", f"{figures['enc_e']:.0f}",
                             f"{model[key]:.0f}"] + [f"{figures[f'enc_{group}_e']:.0f}" for group in GROUPS])
    except (RunError, OSError, KeyError, ValueError) as error:
        progress(f"ENC record failed: {error}")
        return 1
    print("ENC by noise group (e rms), transistor channel at the trimmed code against the model\n")
    print(rst_table(["Corner", "Strip (pF)", "Code", "ENC", "Model ENC"] + [group.capitalize() for group in GROUPS],
                    rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

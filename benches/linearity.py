#!/usr/bin/env python3
"""Linearity post script: integral nonlinearity from the deck's peaks."""

import os
import sys

sys.path.insert(0, os.getcwd())
from angcsa.linearity import inl_pct, read_points  # noqa: E402

CHARGES_FC = [0.5, 1, 2, 5, 10, 15, 20]


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    print(f"linearity: reading {log}", file=sys.stderr)
    with open(log) as handle:
        charges, peaks = read_points(handle, CHARGES_FC)
    for charge, peak in zip(charges, peaks):
        print(f"linearity: {charge:5.1f} fC gives {peak:8.3f} mV", file=sys.stderr)
    print(f"inl_pct = {inl_pct(charges, peaks):.4f}")


if __name__ == "__main__":
    main()

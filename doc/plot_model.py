#!/usr/bin/env python3
"""Plot the model records"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def read_table(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise SystemExit(f"plot_model: {path} holds no rows")
    return rows


def by_corner(rows, column):
    series = {}
    for row in rows:
        series.setdefault(row["corner"], []).append(float(row[column]))
    return series


def plot_strip(table, png):
    rows = read_table(table)
    strip = by_corner(rows, "strip_pf")
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.0), dpi=100)
    for column, axis, label in (("enc_e", axes[0], "ENC (e rms)"), ("gain_mv_fc", axes[1], "gain (mV/fC)"),
                                ("tpeak_ns", axes[2], "peaking time (ns)")):
        values = by_corner(rows, column)
        for corner in CORNERS:
            if corner in values:
                axis.plot(strip[corner], values[corner], marker="o", markersize=3, label=corner)
        axis.set_xlabel("strip capacitance (pF)")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[0].axhline(750, color="gray", linestyle=":")
    axes[0].legend(fontsize=8)
    figure.suptitle("Model, mid code, 1 nA leakage", fontsize=10)
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot_model: wrote {png}")


def plot_pileup(table, png):
    rows = read_table(table)
    rate = by_corner(rows, "rate_khz")
    ratio = by_corner(rows, "peak_ratio")
    top = by_corner(rows, "csa_top_of_limit")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.0), dpi=100)
    for corner in CORNERS:
        if corner in rate:
            axes[0].semilogx(rate[corner], [100 * (value - 1) for value in ratio[corner]], marker="o",
                             markersize=3, label=corner)
            axes[1].semilogx(rate[corner], top[corner], marker="o", markersize=3, label=corner)
    axes[0].axhspan(-3, 3, color="gray", alpha=0.15)
    axes[0].set_ylabel("20 fC peak change (%)")
    axes[1].set_ylabel("CSA output over its limit")
    for axis in axes:
        axis.set_xlabel("rate of 20 fC hits (kHz)")
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle("Model, periodic 20 fC hits, mid code", fontsize=10)
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot_model: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: plot_model.py DOC_FOLDER")
    doc = Path(sys.argv[1])
    plot_strip(doc / "model_strip.csv", doc / "model_strip.png")
    plot_pileup(doc / "model_pileup.csv", doc / "model_pileup.png")

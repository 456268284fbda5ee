#!/usr/bin/env python3
"""Plot the 10 fC pulse at several corners"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HIT_S = 1e-6
STYLES = ("-", "--", ":")


def read_pulse(wave_path):
    # read wrdata columns: time, vout, time, vcsa
    data = np.loadtxt(wave_path)
    if data.ndim != 2 or data.shape[1] < 4 or data.shape[0] < 100:
        raise SystemExit(f"plot_pulse_corners: {wave_path} does not hold the pulse bench's four columns")
    time_ns = (data[:, 0] - HIT_S) * 1e9
    vout = data[:, 1] - np.mean(data[(time_ns > -150) & (time_ns < -10), 1])
    return time_ns, vout


def main(png_path, title, runs):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for index, run in enumerate(runs):
        corner, separator, wave_path = run.partition("=")
        if not separator:
            raise SystemExit(f"plot_pulse_corners: expected CORNER=WAVE, got {run}")
        time_ns, vout = read_pulse(wave_path)
        window = (time_ns > -100) & (time_ns < 500)
        axis.plot(time_ns[window], vout[window] * 1e3, label=corner, linestyle=STYLES[index % len(STYLES)])
        print(f"plot_pulse_corners: {corner} peaks at {np.max(vout[window]) * 1e3:.1f} mV")

    # label and save
    axis.set_xlabel("time after hit (ns)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_title(title, fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"plot_pulse_corners: wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit("usage: plot_pulse_corners.py PNG TITLE CORNER=WAVE ...")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])

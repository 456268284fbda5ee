#!/usr/bin/env python3
"""Plot the 10 fC pulse written by the pulse bench."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HIT_S = 1e-6


def main(wave_path, png_path):
    # read wrdata columns: time, vout, time, vcsa
    data = np.loadtxt(wave_path)
    if data.ndim != 2 or data.shape[1] < 4 or data.shape[0] < 100:
        raise SystemExit(f"plot_pulse: {wave_path} does not hold the pulse bench's four columns")
    time_ns = (data[:, 0] - HIT_S) * 1e9
    window = (time_ns > -100) & (time_ns < 500)
    vout = data[:, 1] - np.mean(data[(time_ns > -150) & (time_ns < -10), 1])
    vcsa = data[:, 3] - np.mean(data[(time_ns > -150) & (time_ns < -10), 3])

    # draw both stages
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(time_ns[window], vout[window] * 1e3, label="outp - outn")
    axis.plot(time_ns[window], vcsa[window] * 1e3, label="CSA output", linestyle="--")
    axis.set_xlabel("time after hit (ns)")
    axis.set_ylabel("differential voltage (mV)")
    axis.set_title("10 fC at tt, mid code (extracted CSA core)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"plot_pulse: wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_pulse.py WAVE PNG")
    main(sys.argv[1], sys.argv[2])

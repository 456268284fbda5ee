#!/usr/bin/env python3
"""Plot the two-pulse waveforms"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HIT_S = 1e-6
GAP_NS = 300


def main(wave_path, png_path, title):
    # read wrdata columns: time and value for vout, vcsa, csa_p and csa_n
    data = np.loadtxt(wave_path)
    if data.ndim != 2 or data.shape[1] != 8 or data.shape[0] < 100:
        raise SystemExit(f"plot_two_pulse: {wave_path} does not hold the two_pulse bench's eight columns")
    time_ns = (data[:, 0] - HIT_S) * 1e9
    window = (time_ns > -100) & (time_ns < 1000)
    idle = (time_ns > -150) & (time_ns < -10)
    vout = data[:, 1] - np.mean(data[idle, 1])
    vcsa = data[:, 3] - np.mean(data[idle, 3])

    # differential outputs above, single-ended CSA outputs below
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    upper.plot(time_ns[window], vout[window] * 1e3, label="outp - outn")
    upper.plot(time_ns[window], vcsa[window] * 1e3, label="CSA output", linestyle="--")
    upper.set_ylabel("differential (mV)")
    upper.legend(loc="upper right")
    lower.plot(time_ns[window], data[window, 5], label="csa_p")
    lower.plot(time_ns[window], data[window, 7], label="csa_n", linestyle="--")
    lower.set_ylabel("CSA output to vss (V)")
    lower.set_xlabel("time after the first hit (ns)")
    lower.legend(loc="right")
    for axis in (upper, lower):
        axis.axvline(0, color="grey", linewidth=0.5)
        axis.axvline(GAP_NS, color="grey", linewidth=0.5)
        axis.grid(True, alpha=0.3)
    upper.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"plot_two_pulse: wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_two_pulse.py WAVE PNG TITLE")
    main(*sys.argv[1:])

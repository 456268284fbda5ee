#!/usr/bin/env python3
"""ENC bench at the trimmed code"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim as trim_bench  # noqa: E402
from angcsa.noise import enc_breakdown, read_noise  # noqa: E402
from angcsa.spice import SpiceError, progress  # noqa: E402

# Device groups as fnmatch patterns on the flattened path, lower case. ngspice
# names each device's noise vector in the noise1 plot onoise.m.<path> (MOS) or
# onoise_r.<path> (resistor), for example onoise.m.xdut.xcsa.xa.xp1.msky130_fd_pr__pfet_01v8,
# and the reader strips that prefix. Devices that no group matches (the rest of the
# CSA and the bias) go to rest.
NOISE_GROUPS = {
    "pair": ["xdut.xcsa.xa.xp[12].*"],
    "sinks": ["xdut.xcsa.xa.xns[12].*", "xdut.xcsa.xa.xrs[12].*"],
    "reset": ["xdut.xcsa.xf[np].xr.*", "rshot"],
    "r1": ["xdut.xshaper.xr1[pn].*"],
    "shaper": ["xdut.xshaper.x[!r]*", "xdut.xshaper.xr[!1]*"],
}

# Stand-in names, used with --stub
STUB_GROUPS = {
    "pair": ["xdut.xcsa.xota.xmin*"],
    "sinks": ["xdut.xcsa.xota.xmsink*"],
    "reset": ["xdut.xcsa.xfb.*", "rshot"],
    "r1": ["xdut.xshaper.xr1.*"],
}

# Transient peaking time of the noise run against the trim run at the same code
MAX_TPEAK_MISMATCH = 0.01


def main(argv=None):
    arguments = trim_bench.parse_arguments(argv)
    groups = STUB_GROUPS if arguments.stub else NOISE_GROUPS
    try:
        run = trim_bench.TrimRun(trim_bench.make_bench(arguments))
        result = run.trim()
        if not result.in_window:
            progress(f"code {result.code} leaves the peaking time at {result.tpeak_ns:.3f} ns, outside the window")

        # Take the gain and the spectrum at the chosen code
        peak, folder = trim_bench.measure_pulse(run.bench, result.code, kind="noise", noise=True)
        mismatch = abs(peak.peaking_time * 1e9 - result.tpeak_ns) / result.tpeak_ns
        if mismatch > MAX_TPEAK_MISMATCH:
            raise SpiceError(f"noise run peaks {mismatch:.1%} away from the trim run at code {result.code}")
        gain = peak.value / run.bench.charge
        progress(f"charge gain {gain * 1e-12:.3f} mV/fC at code {result.code}")

        # Integrate by device group
        spectrum = read_noise(folder / "noise.raw")
        progress(f"read {len(spectrum.devices)} device spectra, "
                 f"{spectrum.frequency[0]:g} to {spectrum.frequency[-1]:g} Hz")
        enc, members = enc_breakdown(spectrum, gain, groups)
        empty = [group for group in groups if not members[group]]
        if empty:
            raise SpiceError(f"no device matches group {', '.join(empty)}")
        silent = [group for group in groups if enc[group] <= 0]
        if silent:
            raise SpiceError(f"group {', '.join(silent)} makes no noise in .noise")
        for group, names in members.items():
            progress(f"{group}: {len(names)} devices, {enc[group]:.1f} e")
    except trim_bench.FAILURES as error:
        progress(f"noise bench failed: {error}")
        return 1

    print(f"enc_e = {enc['total']:.2f}")
    for group in [*groups, "rest"]:
        print(f"enc_{group}_e = {enc[group]:.2f}")
    print(f"code = {result.code}")
    print(f"gain_mv_fc = {gain * 1e-12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

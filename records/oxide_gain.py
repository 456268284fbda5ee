#!/usr/bin/env python3
"""Charge gain with the oxide spread on the MOS capacitors"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from runs import RunError, progress, read_figures, rst_table, run_folder

ROOT = Path(__file__).resolve().parents[1]

# The kit declares the thin-oxide spread at ss and ff but no model applies it, so the
# gate capacitance per area of every MOS capacitor is scaled by hand: thicker oxide at
# ss lowers it, thinner oxide at ff raises it. Each direction raises the gain's distance
# to the limit it nears at that corner.
SPREADS = {"ss_cold": 1 / 1.037, "ff_hot": 1 / 0.964}

# MOS capacitors: pfet_01v8_lvt with drain, source and bulk on one net
MOS_CAPACITOR = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__pfet_01v8_lvt w=([0-9.]+) ")


def scale_capacitors(text, factor):
    """Scale the width of every MOS capacitor, which scales its gate capacitance."""
    lines = []
    count = 0
    for line in text.splitlines():
        match = MOS_CAPACITOR.match(line)
        if match and match.group(2) == match.group(4) == match.group(5):
            width = float(match.group(6))
            line = line.replace(f" w={match.group(6)} ", f" w={width * factor:.4f} ", 1)
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def write_copy(out, corner, factor):
    """Copy of the netlists and the pulse bench with the capacitors of one corner scaled."""
    copy = out / corner
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT / "netlist", copy / "netlist")
    shutil.copytree(ROOT / "benches", copy / "benches", ignore=shutil.ignore_patterns("__pycache__"))
    total = 0
    for name in ("shaper.sp", "ladder.sp"):
        path = copy / "netlist" / name
        text, count = scale_capacitors(path.read_text(), factor)
        path.write_text(text)
        total += count
    if total == 0:
        raise RunError("no MOS capacitor found in the shaper or the ladder")
    progress(f"{corner}: {total} MOS capacitors scaled by {factor:.4f}")

    config = (ROOT / "records" / "records.toml").read_text()
    config = config.replace('schematic = "netlist/{cell}.sp"', f'schematic = "{copy / "netlist"}/{{cell}}.sp"')
    config = config.replace('deck = "benches/pulse.sp"', f'deck = "{copy / "benches" / "pulse.sp"}"')
    if str(copy) not in config:
        raise RunError("records/records.toml no longer names the netlists or the pulse bench as expected")
    path = copy / "oxide.toml"
    path.write_text(config)
    return path


def main(argv):
    if len(argv) != 1:
        progress("usage: oxide_gain.py OUT")
        return 1
    out = Path(argv[0]).resolve()
    rows = []
    try:
        for corner, factor in SPREADS.items():
            config = write_copy(out, corner, factor)
            progress(f"{corner}: pulse with the oxide spread")
            runs = out / corner / "runs"
            result = subprocess.run(["signoff", "sim", str(config), "pulse", "--corner", corner,
                                     "--samples", "0", "--out", str(runs)], cwd=ROOT)
            if result.returncode != 0:
                raise RunError(f"signoff sim failed at {corner}")
            figures = read_figures(run_folder(runs, "pulse", corner), ("gain_mv_fc", "tpeak_ns"))
            rows.append([corner, f"{factor:.4f}", f"{figures['gain_mv_fc']:.2f}", f"{figures['tpeak_ns']:.1f}"])
    except (RunError, OSError) as error:
        progress(f"oxide record failed: {error}")
        return 1
    print("10 fC at mid code with the MOS capacitors scaled by the oxide spread\n")
    print(rst_table(["Corner", "MOS capacitance scale", "Charge gain (mV/fC)", "Peaking time (ns)"], rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

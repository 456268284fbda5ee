"""Figures of signoff sim run folders"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from angcsa.measure import WaveformError, find_peak  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")

class RunError(RuntimeError):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[kmunpf])?$", re.IGNORECASE)


def spice_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise RunError(f"{text} is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def run_folder(out, bench, corner, parameter=None, value=None):
    """Folder that signoff sim left for one corner and one --at value."""
    base = Path(out) / "spec" / bench
    if parameter is None:
        folder = base / corner
        if not folder.is_dir():
            raise RunError(f"{folder} is missing, so the run did not take place")
        return folder

    # signoff writes the value as it read it (20 as 20.0), so match folders by number
    prefix = f"{corner}_{parameter}_"
    wanted = spice_value(value)
    matches = [folder for folder in base.glob(prefix + "*")
               if folder.is_dir() and NUMBER.match(folder.name[len(prefix):])
               and abs(spice_value(folder.name[len(prefix):]) - wanted) <= 1e-9 * abs(wanted)]
    if len(matches) != 1:
        raise RunError(f"expected one run folder for {corner}, {parameter} = {value} under {base}, "
                       f"found {len(matches)}")
    return matches[0]


def read_figures(folder, names, log="run.log"):
    """Last value echoed under each name, refusing a missing or unreadable one."""
    path = Path(folder) / log
    if not path.is_file():
        raise RunError(f"{path} is missing")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"{path} lacks {', '.join(missing)}")
    figures = {}
    for name in names:
        try:
            figures[name] = float(values[name])
        except ValueError:
            raise RunError(f"{path}: {name} = {values[name]} is not a number") from None
    return figures


# Hit of the pulse bench: centre of the 1 ns rise at 1 us, and the window before its test charge
HIT_CENTRE = 1e-6 + 1.5e-9
PULSE_END = 1.5e-6
BASELINE_SPAN = 0.2e-6


def interpolated_peak(folder):
    """Peaking time between the simulator's time points, as the trim bench finds it."""
    try:
        data = np.loadtxt(folder / "pulse_wave.txt")
        if data.ndim != 2 or data.shape[1] < 2:
            raise RunError(f"{folder / 'pulse_wave.txt'} does not hold the pulse waveform")
        window = data[:, 0] < PULSE_END
        peak = find_peak(data[window, 0], data[window, 1], HIT_CENTRE, polarity=1,
                         baseline_span=BASELINE_SPAN)
    except (OSError, ValueError, WaveformError) as error:
        raise RunError(f"{folder}: {error}") from None
    return peak.peaking_time * 1e9


def rst_table(header, rows):
    """Simple reStructuredText table."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in cells[1:]:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"

"""Integral nonlinearity of the channel's peak against charge."""

import math

import numpy as np


def inl_pct(charges, peaks):
    """Largest deviation from the least-squares line, in percent of full scale.

    Full scale is the fitted output at the largest charge.
    """
    charge = np.asarray(charges, dtype=float)
    peak = np.asarray(peaks, dtype=float)
    if charge.ndim != 1 or charge.shape != peak.shape:
        raise ValueError("charges and peaks must be equal-length sequences")
    if charge.size < 3:
        raise ValueError("at least three points are needed for a line and a deviation")
    if not (np.all(np.isfinite(charge)) and np.all(np.isfinite(peak))):
        raise ValueError("a charge or a peak is not a finite number")
    if np.unique(charge).size != charge.size:
        raise ValueError("a charge appears twice")

    slope, offset = np.polyfit(charge, peak, 1)
    full_scale = slope * charge.max() + offset
    if full_scale == 0 or not math.isfinite(full_scale):
        raise ValueError("full scale is zero")
    deviation = peak - (slope * charge + offset)
    return float(np.max(np.abs(deviation)) / abs(full_scale) * 100.0)


def read_points(lines, expected):
    """Collect 'linearity_point CHARGE PEAK' lines and check that every expected charge is there once."""
    points = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != "linearity_point":
            continue
        if len(fields) != 3:
            raise ValueError(f"unparsed line: {line.strip()!r}")
        charge, peak = float(fields[1]), float(fields[2])
        if charge in points:
            raise ValueError(f"charge {charge} reported twice")
        points[charge] = peak
    missing = sorted(set(expected) - set(points))
    if missing:
        raise ValueError(f"no peak for charges {missing}")
    extra = sorted(set(points) - set(expected))
    if extra:
        raise ValueError(f"unexpected charges {extra}")
    charges = sorted(points)
    return charges, [points[q] for q in charges]

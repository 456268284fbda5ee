"""Output noise integration and ENC"""

import fnmatch
import re
from dataclasses import dataclass, field

import numpy as np

from angcsa.spice import CHARGE, RawFileError, find_plot, read_raw

SPECTRUM_PLOT = "Noise Spectral Density Curves"
TOTAL_VECTOR = "onoise_spectrum"
REST = "rest"

# ngspice names a MOS contribution "onoise.m.<path>" and a resistor "onoise_r.<path>",
# but a top-level element "onoise_<name>", so strip the type letter only before a dot.
DEVICE_VECTOR = re.compile(r"^onoise[._](?:([a-z])\.)?(.+)$", re.IGNORECASE)


class NoiseError(ValueError):
    pass


@dataclass
class NoiseSpectrum:
    frequency: np.ndarray
    total: np.ndarray
    devices: dict
    parts: dict = field(default_factory=dict)


def integrate_psd(frequency, psd):
    """Integral of a power spectral density over frequency.

    Each interval is taken as a power law between its end points, which is
    exact for the straight lines a log-log spectrum is made of. Intervals
    with a zero end fall back to the trapezoid.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise NoiseError("frequency and density need equal 1-D shapes of at least 2 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise NoiseError("spectrum holds NaN or infinite points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency must be positive and strictly increasing")
    if np.any(psd < 0):
        raise NoiseError("power spectral density is negative")

    f1, f2 = frequency[:-1], frequency[1:]
    s1, s2 = psd[:-1], psd[1:]
    trapezoid = 0.5 * (s1 + s2) * (f2 - f1)
    positive = (s1 > 0) & (s2 > 0)
    area = trapezoid.copy()
    if np.any(positive):
        f1p, f2p, s1p, s2p = f1[positive], f2[positive], s1[positive], s2[positive]
        ratio = np.log(f2p / f1p)
        exponent = np.log(s2p / s1p) / ratio + 1
        near = np.abs(exponent * ratio) < 1e-9
        safe = np.where(near, 1.0, exponent)
        power_law = s1p * f1p * np.expm1(safe * ratio) / safe
        area[positive] = np.where(near, s1p * f1p * ratio, power_law)
    return float(area.sum())


def enc_electrons(output_power, gain_v_per_c):
    """ENC in electrons from the integrated output noise (V^2) and the charge gain (V/C)."""
    if not np.isfinite(output_power) or output_power < 0:
        raise NoiseError(f"output noise power {output_power} is not a non-negative number")
    if not np.isfinite(gain_v_per_c) or gain_v_per_c == 0:
        raise NoiseError(f"charge gain {gain_v_per_c} is zero or not finite")
    return float(np.sqrt(output_power) / (abs(gain_v_per_c) * CHARGE))


def device_path(vector):
    match = DEVICE_VECTOR.match(vector)
    if not match:
        raise NoiseError(f"{vector} is not a device noise vector")
    return match.group(2).lower()


def read_noise(path):
    """Spectrum (V/sqrt(Hz)) and one total density a device from a noise1 raw file.

    A device's own vector (onoise.m.<path>, onoise_r.<path>) is its total.
    Vectors that extend another vector's name by one component (".id",
    ".1overf", "_thermal") are its parts and are skipped, and the totals
    must add in power to onoise_spectrum.
    """
    plot = find_plot(read_raw(path), SPECTRUM_PLOT)
    frequency = np.real(plot["frequency"])
    total = np.real(plot[TOTAL_VECTOR])
    names = [name for name in plot.vectors
             if name.lower().startswith("onoise") and name != TOTAL_VECTOR]
    if frequency.size < 2:
        raise RawFileError(f"{path}: noise spectrum has fewer than 2 points")

    # Keep device totals, and their parts apart
    name_set = set(names)
    devices, device_parts = {}, {}
    for name in names:
        parts = re.split(r"(?=[._])", name)
        parent = "".join(parts[:-1])
        if parent in name_set and re.fullmatch(r"[._][^._]+", parts[-1]):
            device_parts[(device_path(parent), parts[-1][1:].lower())] = np.real(plot[name])
            continue
        path_name = device_path(name)
        if path_name in devices:
            raise NoiseError(f"two noise vectors map to device {path_name}")
        devices[path_name] = np.real(plot[name])

    # Check the totals against ngspice's own sum
    for label, values in plot.vectors.items():
        if not np.all(np.isfinite(values)):
            raise NoiseError(f"{path}: {label} holds NaN or infinite points")
    if devices:
        summed = sum(density ** 2 for density in devices.values())
        reference = total ** 2
        worst = np.max(np.abs(summed - reference) / np.maximum(reference, 1e-300))
        if worst > 0.01:
            raise NoiseError(f"{path}: device contributions miss the total by {worst:.1%}")
    return NoiseSpectrum(frequency, total, devices, device_parts)


def group_devices(devices, groups):
    """Device names by group, every unmatched device in rest."""
    members = {group: [] for group in groups}
    members[REST] = []
    for device in devices:
        matches = [group for group, patterns in groups.items()
                   if any(fnmatch.fnmatchcase(device, pattern.lower()) for pattern in patterns)]
        if len(matches) > 1:
            raise NoiseError(f"device {device} matches groups {matches}")
        members[matches[0] if matches else REST].append(device)
    return members


def part_enc(spectrum, gain_v_per_c, names, part):
    """ENC in electrons of one named part (id, 1overf, thermal) of the given devices."""
    found = [key for key in spectrum.parts if key[1] == part and key[0] in names]
    if len(found) != len(names):
        raise NoiseError(f"part {part} found for {len(found)} of {len(names)} devices")
    power = sum(integrate_psd(spectrum.frequency, spectrum.parts[key] ** 2) for key in found)
    return enc_electrons(power, gain_v_per_c)


def enc_breakdown(spectrum, gain_v_per_c, groups):
    """Total ENC and ENC by device group, in electrons."""
    if REST in groups:
        raise NoiseError(f"group name '{REST}' is reserved for unmatched devices")
    result = {"total": enc_electrons(integrate_psd(spectrum.frequency, spectrum.total ** 2),
                                     gain_v_per_c)}
    members = group_devices(spectrum.devices, groups)
    for group, names in members.items():
        power = sum((integrate_psd(spectrum.frequency, spectrum.devices[name] ** 2)
                     for name in names), 0.0)
        result[group] = enc_electrons(power, gain_v_per_c)
    return result, members

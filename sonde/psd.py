"""Noise spectrum integration."""

import numpy as np

BAND_LOW_HZ = 1.0
BAND_HIGH_HZ = 100e9

# Relative slack on the band edges, because a swept grid can end one rounding step short.
EDGE_TOLERANCE = 1e-6


def _segment_integrals(frequency, psd):
    # Integrate each segment as a power law, exact for the slopes of a .noise spectrum on a
    # log grid. Segments that touch zero fall back to the trapezoid.
    f1, f2 = frequency[:-1], frequency[1:]
    s1, s2 = psd[:-1], psd[1:]
    trapezoid = 0.5 * (s1 + s2) * (f2 - f1)
    positive = (s1 > 0) & (s2 > 0)
    result = trapezoid.copy()
    if not np.any(positive):
        return result

    f1p, f2p, s1p, s2p = f1[positive], f2[positive], s1[positive], s2[positive]
    ratio = f2p / f1p
    slope = np.log(s2p / s1p) / np.log(ratio)
    exponent = slope + 1.0
    near_inverse = np.abs(exponent) < 1e-9
    safe_exponent = np.where(near_inverse, 1.0, exponent)
    power_law = s1p * f1p * np.expm1(safe_exponent * np.log(ratio)) / safe_exponent
    inverse = s1p * f1p * np.log(ratio)
    result[positive] = np.where(near_inverse, inverse, power_law)
    return result


def _log_interpolate(frequency, psd, target):
    index = np.searchsorted(frequency, target) - 1
    index = min(max(index, 0), len(frequency) - 2)
    f1, f2 = frequency[index], frequency[index + 1]
    s1, s2 = psd[index], psd[index + 1]
    if s1 > 0 and s2 > 0:
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        return s1 * (target / f1) ** slope
    return s1 + (s2 - s1) * (target - f1) / (f2 - f1)


def check_spectrum(frequency, psd, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Return the spectrum as float arrays, or raise ValueError if it cannot be integrated."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or psd.shape != frequency.shape:
        raise ValueError("frequency and PSD must be 1-D arrays of the same length")
    if frequency.size < 2:
        raise ValueError(f"spectrum has {frequency.size} points, at least 2 are needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise ValueError("spectrum holds a non-finite value")
    if np.any(frequency <= 0):
        raise ValueError("frequency grid holds a value at or below 0 Hz")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency grid is not strictly increasing")
    if np.any(psd < 0):
        raise ValueError("PSD holds a negative value")
    if not low < high:
        raise ValueError(f"band {low} to {high} Hz is empty")
    if frequency[0] > low * (1 + EDGE_TOLERANCE):
        raise ValueError(f"spectrum starts at {frequency[0]:.6g} Hz, above the band edge {low:.6g} Hz")
    if frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise ValueError(f"spectrum ends at {frequency[-1]:.6g} Hz, below the band edge {high:.6g} Hz")
    return frequency, psd


def integrate_psd(frequency, psd, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Integrate a PSD in V^2/Hz over the band and return the mean square in V^2."""
    frequency, psd = check_spectrum(frequency, psd, low, high)

    # clip the grid to the band
    inside = (frequency > low) & (frequency < high)
    band_frequency = np.concatenate(([low], frequency[inside], [high]))
    band_psd = np.concatenate((
        [_log_interpolate(frequency, psd, low)],
        psd[inside],
        [_log_interpolate(frequency, psd, high)],
    ))

    return float(np.sum(_segment_integrals(band_frequency, band_psd)))


def rms_voltage(frequency, psd, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Integrate a PSD in V^2/Hz over the band and return the RMS voltage in V."""
    return float(np.sqrt(integrate_psd(frequency, psd, low, high)))


def read_spectrum(path):
    """Read a two-column spectrum (frequency, PSD) as ngspice's wrdata writes it."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {text!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1]

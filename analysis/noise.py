"""Integration of ngspice .noise spectra into rms voltages, and their power sum."""

import math
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

BOLTZMANN = 1.380649e-23


class SpectrumError(ValueError):
    pass


def read_spectrum(path):
    """Frequency and noise density (V/sqrt(Hz)) from a file that wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such spectrum file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise SpectrumError(f"{path}:{number}: expected frequency and density, got {line!r}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a number in {line!r}") from None
    if len(rows) < 2:
        raise SpectrumError(f"{path}: fewer than two points")
    frequency, density = np.array(rows).T
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise SpectrumError(f"{path}: values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SpectrumError(f"{path}: frequency must be positive and increasing")
    if np.any(density < 0):
        raise SpectrumError(f"{path}: negative noise density")
    return frequency, density


def integrate_rms(frequency, density, low=None, high=None):
    """Rms of a noise density over [low, high], trapezoid in log frequency.

    The power density is integrated as S(f) f over ln f. On the log-spaced
    grid of a .noise run this follows power-law slopes much more closely than a
    linear trapezoid in f.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    keep = np.ones(frequency.shape, dtype=bool)
    if low is not None:
        keep &= frequency >= low
    if high is not None:
        keep &= frequency <= high
    if keep.sum() < 2:
        raise SpectrumError(f"fewer than two points between {low} and {high} Hz")
    f = frequency[keep]
    power = density[keep] ** 2
    return math.sqrt(trapezoid(power * f, np.log(f)))


def spectrum_rms(path, low=None, high=None):
    return integrate_rms(*read_spectrum(path), low=low, high=high)


def power_sum(terms):
    """Root of the sum of squares of uncorrelated rms terms."""
    values = list(terms)
    if not values:
        raise ValueError("no terms to sum")
    for value in values:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise ValueError(f"a noise term must be a finite rms, not {value!r}")
    return math.sqrt(sum(value * value for value in values))


def ktc_rms(capacitance, temperature):
    """Rms of kT/C noise, capacitance in F, temperature in K."""
    if capacitance <= 0 or temperature <= 0:
        raise ValueError("capacitance and temperature must be positive")
    return math.sqrt(BOLTZMANN * temperature / capacitance)

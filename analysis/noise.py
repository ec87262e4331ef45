"""Sampled noise of the Oshtrim core from ngspice .noise spectra."""

import math
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

BOLTZMANN = 1.380649e-23

# The reset sample and the held output are about 3 us apart, and correlated double
# sampling cancels noise slower than that, so the band starts at 1/(2 pi 3 us).
LOW_HZ = 5e4
HIGH_HZ = 1e10

# The quiet stand-ins match the real diode and pin only closely, so a quiet run may
# come out this fraction of power above the full one where their sources add nothing.
MISMATCH = 0.02

SPECTRA = ("reset_quiet", "reset_diode", "reset_vcm", "hold_quiet", "hold_diode", "hold_vcm")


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
    if low is not None and high is not None and low >= high:
        raise SpectrumError(f"empty band from {low} to {high} Hz")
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


def excess_density(total, quiet):
    """Density of the sources that a quiet run leaves out: sqrt(S_total - S_quiet).

    Both arguments are (frequency, density) pairs on the same grid. The sources
    are independent, so their powers subtract. A quiet run with more noise than
    the full one means the two runs differ in more than the quiet sources.
    """
    f_total, d_total = total
    f_quiet, d_quiet = quiet
    if f_total.shape != f_quiet.shape or not np.allclose(f_total, f_quiet, rtol=1e-9, atol=0):
        raise SpectrumError("the two spectra are not on the same frequency grid")
    difference = d_total**2 - d_quiet**2
    floor = -MISMATCH * np.maximum(d_total**2, d_quiet**2)
    if np.any(difference < floor):
        worst = float(f_total[np.argmin(difference - floor)])
        raise SpectrumError(f"the quiet run is noisier than the full one near {worst:.3g} Hz")
    return np.sqrt(np.clip(difference, 0, None))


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


def sampled_terms(folder, low=LOW_HZ, high=HIGH_HZ):
    """Rms terms at VOUT, in V, from the spectra that benches/noise.spice writes.

    reset: op-amp and switch noise left on the X island at the end of reset
    diode: diode and mirror noise at eight units in reset and at one unit in hold
    vcm: the VCM pin's noise, sampled in reset and live in hold
    hold: op-amp noise at VOUT while it is held
    """
    folder = Path(folder)
    spectra = {name: read_spectrum(folder / f"{name}.txt") for name in SPECTRA}

    def rms(density):
        return integrate_rms(spectra["reset_quiet"][0], density, low, high)

    reset = rms(spectra["reset_quiet"][1])
    hold = rms(spectra["hold_quiet"][1])
    diode = power_sum([rms(excess_density(spectra["reset_diode"], spectra["reset_quiet"])),
                       rms(excess_density(spectra["hold_diode"], spectra["hold_quiet"]))])
    vcm = power_sum([rms(excess_density(spectra["reset_vcm"], spectra["reset_quiet"])),
                     rms(excess_density(spectra["hold_vcm"], spectra["hold_quiet"]))])
    terms = {"reset": reset, "diode": diode, "vcm": vcm, "hold": hold}
    terms["sampled"] = power_sum([reset, diode, vcm, hold])
    return terms


def read_gains(path):
    """Noise gain (X to VOUT) and signal gain (D to VOUT) that the bench measured."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such gain file")
    fields = path.read_text().split()
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise SpectrumError(f"{path}: not a number in {fields!r}") from None
    if len(values) != 2 or not all(math.isfinite(value) and value > 0 for value in values):
        raise SpectrumError(f"{path}: expected two positive gains, got {fields!r}")
    return values[0], values[1]

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from analysis import noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


def rc_density(frequency, resistance, capacitance, kelvin):
    return np.sqrt(4 * BOLTZMANN * kelvin * resistance / (1 + (2 * math.pi * frequency * resistance * capacitance) ** 2))


def write_spectrum(path, frequency, density):
    path.write_text("".join(f" {f:.10e}  {d:.10e} \n" for f, d in zip(frequency, density)))


def test_rc_spectrum_integrates_to_ktc():
    frequency = np.logspace(0, 13, 261)
    density = rc_density(frequency, 3.3e3, 4e-12, 303.15)
    rms = noise.integrate_rms(frequency, density)
    # kT/C at 303.15 K and 4 pF, independent of R
    assert rms == pytest.approx(32.34e-6, rel=0.01)
    assert rms == pytest.approx(noise.ktc_rms(4e-12, 303.15), rel=0.01)


def test_rc_case_file():
    rms = noise.spectrum_rms(CASES / "noise_rc_10k_1p.txt")
    assert rms == pytest.approx(64.36e-6, rel=0.01)


def test_factor_of_two_in_capacitance_shows():
    frequency = np.logspace(0, 13, 261)
    one = noise.integrate_rms(frequency, rc_density(frequency, 1e4, 1e-12, 300.0))
    two = noise.integrate_rms(frequency, rc_density(frequency, 1e4, 2e-12, 300.0))
    assert one / two == pytest.approx(math.sqrt(2), rel=0.01)
    assert two != pytest.approx(noise.ktc_rms(1e-12, 300.0), rel=0.1)


def test_band_limits():
    frequency = np.logspace(3, 9, 301)
    density = np.full(frequency.shape, 10e-9)
    rms = noise.integrate_rms(frequency, density, low=1e5, high=1e8)
    assert rms == pytest.approx(10e-9 * math.sqrt(1e8 - 1e5), rel=0.01)
    with pytest.raises(noise.SpectrumError):
        noise.integrate_rms(frequency, density, low=1e8, high=1e5)
    with pytest.raises(noise.SpectrumError):
        noise.integrate_rms(frequency, density, low=2e9)


def test_excess_recovers_the_extra_source_and_is_ordered():
    frequency = np.logspace(3, 9, 61)
    quiet = np.full(frequency.shape, 30e-9)
    extra = np.full(frequency.shape, 40e-9)
    total = np.sqrt(quiet**2 + extra**2)
    found = noise.excess_density((frequency, total), (frequency, quiet))
    assert found == pytest.approx(extra, rel=1e-9)
    with pytest.raises(noise.SpectrumError, match="noisier"):
        noise.excess_density((frequency, quiet), (frequency, total))


def test_excess_needs_one_grid():
    frequency = np.logspace(3, 9, 61)
    density = np.full(frequency.shape, 1e-8)
    with pytest.raises(noise.SpectrumError, match="grid"):
        noise.excess_density((frequency, density), (frequency * 1.1, density))


def test_power_sum_both_orders():
    assert noise.power_sum([3.0, 4.0]) == pytest.approx(5.0)
    assert noise.power_sum([4.0, 3.0]) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        noise.power_sum([])
    with pytest.raises(ValueError):
        noise.power_sum([1.0, float("nan")])
    with pytest.raises(ValueError):
        noise.power_sum([1.0, -2.0])


def flat_folder(folder, levels, frequency):
    for name, level in levels.items():
        write_spectrum(folder / f"{name}.txt", frequency, np.full(frequency.shape, level))


def test_sampled_terms_from_flat_spectra(tmp_path):
    frequency = np.logspace(3, 10, 281)
    quiet_reset, quiet_hold = 40e-9, 20e-9
    diode_reset, diode_hold = 30e-9, 10e-9
    vcm_reset, vcm_hold = 6e-9, 8e-9
    flat_folder(tmp_path, {
        "reset_quiet": quiet_reset,
        "reset_diode": math.hypot(quiet_reset, diode_reset),
        "reset_vcm": math.hypot(quiet_reset, vcm_reset),
        "hold_quiet": quiet_hold,
        "hold_diode": math.hypot(quiet_hold, diode_hold),
        "hold_vcm": math.hypot(quiet_hold, vcm_hold),
    }, frequency)
    band = math.sqrt(noise.HIGH_HZ - noise.LOW_HZ)
    terms = noise.sampled_terms(tmp_path)
    assert terms["reset"] == pytest.approx(quiet_reset * band, rel=0.01)
    assert terms["hold"] == pytest.approx(quiet_hold * band, rel=0.01)
    assert terms["diode"] == pytest.approx(math.hypot(diode_reset, diode_hold) * band, rel=0.01)
    assert terms["vcm"] == pytest.approx(math.hypot(vcm_reset, vcm_hold) * band, rel=0.01)
    total = math.sqrt(quiet_reset**2 + quiet_hold**2 + diode_reset**2 + diode_hold**2 + vcm_reset**2 + vcm_hold**2)
    assert terms["sampled"] == pytest.approx(total * band, rel=0.01)


def test_sampled_terms_catch_swapped_runs(tmp_path):
    frequency = np.logspace(3, 10, 141)
    flat_folder(tmp_path, {
        "reset_quiet": 50e-9, "reset_diode": 40e-9, "reset_vcm": 51e-9,
        "hold_quiet": 20e-9, "hold_diode": 22e-9, "hold_vcm": 21e-9,
    }, frequency)
    with pytest.raises(noise.SpectrumError, match="noisier"):
        noise.sampled_terms(tmp_path)


def test_missing_spectrum_fails(tmp_path):
    frequency = np.logspace(3, 10, 141)
    flat_folder(tmp_path, {name: 1e-8 for name in noise.SPECTRA if name != "hold_vcm"}, frequency)
    with pytest.raises(noise.SpectrumError, match="no such"):
        noise.sampled_terms(tmp_path)


def test_garbled_case_file_fails():
    with pytest.raises(noise.SpectrumError, match="not a number"):
        noise.read_spectrum(CASES / "noise_garbled.txt")


@pytest.mark.parametrize("text, message", [
    ("1e3 1e-8 1e-8\n1e4 1e-8 1e-8\n", "expected"),
    ("1e4 1e-8\n1e3 1e-8\n", "increasing"),
    ("1e3 1e-8\n1e4 -1e-8\n", "negative"),
    ("\n", "fewer"),
])
def test_garbled_spectra_fail(tmp_path, text, message):
    spectrum = tmp_path / "spectrum.txt"
    spectrum.write_text(text)
    with pytest.raises(noise.SpectrumError, match=message):
        noise.read_spectrum(spectrum)


def test_gains(tmp_path):
    good = tmp_path / "gains.txt"
    good.write_text("8.9592 7.47633\n")
    assert noise.read_gains(good) == (pytest.approx(8.9592), pytest.approx(7.47633))
    bad = tmp_path / "bad.txt"
    bad.write_text("8.9592\n")
    with pytest.raises(noise.SpectrumError):
        noise.read_gains(bad)
    bad.write_text("8.9 x\n")
    with pytest.raises(noise.SpectrumError):
        noise.read_gains(bad)
    with pytest.raises(noise.SpectrumError):
        noise.read_gains(tmp_path / "none.txt")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="30")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise_post.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def post_folder(folder, rppd_farad):
    frequency = np.logspace(3, 10, 141)
    flat_folder(folder, {
        "reset_quiet": 3e-9, "reset_diode": 5e-9, "reset_vcm": 3e-9,
        "hold_quiet": 2e-9, "hold_diode": 2e-9, "hold_vcm": 2e-9,
    }, frequency)
    wide = np.logspace(0, 13, 261)
    write_spectrum(folder / "rppd.txt", wide, rc_density(wide, 5e3, rppd_farad, 303.15))
    (folder / "gains.txt").write_text("8.96 7.48\n")


def test_post_prints_terms_in_millivolts(tmp_path):
    post_folder(tmp_path, 0.5e-12)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    band = math.sqrt(noise.HIGH_HZ - noise.LOW_HZ)
    assert float(figures["reset_mv"]) == pytest.approx(3e-9 * band * 1e3, rel=0.01)
    assert float(figures["diode_mv"]) == pytest.approx(4e-9 * band * 1e3, rel=0.01)
    assert float(figures["vcm_mv"]) == pytest.approx(0.0, abs=1e-4)
    assert float(figures["sampled_mv"]) == pytest.approx(math.sqrt(29) * 1e-9 * band * 1e3, rel=0.01)
    assert float(figures["rppd_ktc"]) == pytest.approx(1.0, rel=0.01)


def test_post_stops_on_a_silent_resistor(tmp_path):
    # four times the capacitance halves the resistor's noise
    post_folder(tmp_path, 2e-12)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_prints_nothing_without_a_spectrum(tmp_path):
    post_folder(tmp_path, 0.5e-12)
    (tmp_path / "reset_diode.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""

import math

import pytest

from analysis import trim


def test_ideal_output_at_30c():
    # 8 (kT/q) ln 8 at 303.15 K
    assert trim.ideal_mv(30.0) == pytest.approx(434.577, abs=0.01)
    assert trim.slope_mv_per_k() == pytest.approx(1.43354, abs=1e-4)


def test_code_cancels_the_error():
    ideal = trim.ideal_mv(30.0)
    assert trim.code_from_reading(ideal) == 0
    assert trim.code_from_reading(ideal + 4.0) == -10
    assert trim.code_from_reading(ideal - 4.0) == 10
    assert trim.code_from_reading(ideal + 0.5) == -1


def test_code_sign_and_step_size():
    ideal = trim.ideal_mv(30.0)
    # a step half the size doubles the code, so a factor of 2 in the step shows
    assert trim.code_from_reading(ideal + 2.0, step_mv=0.2) == -10
    assert trim.code_from_reading(ideal + 2.0) == -5


def test_code_uses_the_reading_temperature():
    reading = trim.ideal_mv(-20.0) + 1.2
    assert trim.code_from_reading(reading, temp_c=-20.0) == -3
    with pytest.raises(trim.TrimError):
        trim.code_from_reading(reading, temp_c=30.0)


def test_range_ends():
    ideal = trim.ideal_mv(30.0)
    assert trim.code_from_reading(ideal + 12.8) == -32
    assert trim.code_from_reading(ideal - 12.4) == 31
    with pytest.raises(trim.TrimError, match="outside"):
        trim.code_from_reading(ideal + 13.1)
    with pytest.raises(trim.TrimError, match="outside"):
        trim.code_from_reading(ideal - 12.7)


def test_error_in_kelvin():
    reading = trim.ideal_mv(110.0) + 2 * trim.slope_mv_per_k()
    assert trim.error_c(reading, 110.0) == pytest.approx(2.0, abs=1e-9)
    assert trim.error_c(trim.ideal_mv(-20.0) - 1.43354, -20.0) == pytest.approx(-1.0, abs=1e-3)


def test_bits_two_complement_msb_first():
    assert trim.code_bits(0) == [0, 0, 0, 0, 0, 0]
    assert trim.code_bits(1) == [0, 0, 0, 0, 0, 1]
    assert trim.code_bits(-1) == [1, 1, 1, 1, 1, 1]
    assert trim.code_bits(-32) == [1, 0, 0, 0, 0, 0]
    assert trim.code_bits(31) == [0, 1, 1, 1, 1, 1]
    assert trim.code_bits(6) == [0, 0, 0, 1, 1, 0]
    for bad in (32, -33, 1.0, "3", True):
        with pytest.raises(trim.TrimError):
            trim.code_bits(bad)


@pytest.mark.parametrize("bad", [None, "", "abc", "nan", float("inf"), [434.0]])
def test_garbled_reading_fails(bad):
    with pytest.raises(trim.TrimError):
        trim.code_from_reading(bad)


def test_read_figure():
    text = "noise\nheld_mv = 436.25\nerror_mv = 1.6\n"
    assert trim.read_figure(text, "held_mv") == pytest.approx(436.25)
    assert trim.read_figure(text, "error_mv") == pytest.approx(1.6)


@pytest.mark.parametrize("text", [
    "",
    "error_mv = 1.6\n",
    "held_mv = \n",
    "held_mv = 4x6\n",
    "held_mv = 1\nheld_mv = 2\n",
    None,
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(trim.TrimError):
        trim.read_figure(text, "held_mv")

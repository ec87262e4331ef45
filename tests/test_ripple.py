import math

import pytest

from analysis import ripple


def test_reads_one_figure():
    log = "Circuit: ripple\n  held_mv = 434.4168\nNote: done\n"
    assert ripple.read_figure(log, "held_mv") == pytest.approx(434.4168)


def test_figure_missing_or_repeated():
    with pytest.raises(ripple.RippleError, match="found 0"):
        ripple.read_figure("held = 1.0\n", "held_mv")
    with pytest.raises(ripple.RippleError, match="found 2"):
        ripple.read_figure("held_mv = 1.0\nheld_mv = 2.0\n", "held_mv")


def test_figure_not_a_number():
    with pytest.raises(ripple.RippleError, match="not a number"):
        ripple.read_figure("held_mv = nan(0x1)\n", "held_mv")
    with pytest.raises(ripple.RippleError, match="not finite"):
        ripple.read_figure("held_mv = inf\n", "held_mv")


def test_name_is_matched_whole():
    # a longer name that ends in the same word is not the figure
    log = "quiet_held_mv = 1.0\nheld_mv = 2.5\n"
    assert ripple.read_figure(log, "held_mv") == 2.5


def test_moves_against_the_quiet_supply():
    moves = ripple.moves(434.5, {"100k": 433.9, "1m": 434.8})
    assert moves["100k"] == pytest.approx(-0.6)
    assert moves["1m"] == pytest.approx(0.3)


def test_moves_refuse_bad_values():
    with pytest.raises(ripple.RippleError, match="no rippled"):
        ripple.moves(434.5, {})
    for bad in (math.nan, math.inf, None, "434", True):
        with pytest.raises(ripple.RippleError):
            ripple.moves(434.5, {"1m": bad})
        with pytest.raises(ripple.RippleError):
            ripple.moves(bad, {"1m": 434.5})


def test_worst_takes_either_sign():
    assert ripple.worst({"100k": -0.6, "1m": 0.3}) == ("100k", pytest.approx(0.6))
    assert ripple.worst({"3m": 0.05}) == ("3m", pytest.approx(0.05))
    with pytest.raises(ripple.RippleError):
        ripple.worst({})

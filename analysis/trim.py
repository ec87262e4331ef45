"""Trim code from the tester's 30 C reading of the held output."""

import math
import re

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
GAIN = 8.0
RATIO = 8.0
STEP_MV = 0.4
CODE_MIN = -32
CODE_MAX = 31


class TrimError(ValueError):
    """A reading that cannot be trimmed."""


def ideal_mv(temp_c):
    """Held output above VCM that reads exactly temp_c."""
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise TrimError(f"temperature {temp_c} C is below absolute zero")
    return 1000.0 * GAIN * BOLTZMANN_OVER_Q * kelvin * math.log(RATIO)


def slope_mv_per_k():
    return 1000.0 * GAIN * BOLTZMANN_OVER_Q * math.log(RATIO)


def error_c(held_mv, temp_c):
    """Temperature error of a held output read at temp_c."""
    return (_number(held_mv, "held output") - ideal_mv(temp_c)) / slope_mv_per_k()


def code_from_reading(held_mv, temp_c=30.0, step_mv=STEP_MV):
    """Signed code that moves the reading nearest its ideal value.

    Each code step adds step_mv to the output, so the code is minus the
    error in steps, rounded. A reading whose code falls outside -32..31 is
    beyond the trim's reach and is refused rather than clipped.
    """
    held_mv = _number(held_mv, "held output")
    step_mv = _number(step_mv, "trim step")
    if step_mv <= 0:
        raise TrimError(f"trim step {step_mv} mV must be positive")
    error_mv = held_mv - ideal_mv(_number(temp_c, "temperature"))
    code = int(round(-error_mv / step_mv))
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(
            f"reading {held_mv:.3f} mV at {temp_c} C is {error_mv:+.3f} mV off, "
            f"code {code} is outside {CODE_MIN}..{CODE_MAX}")
    return code


def code_bits(code):
    """Pin levels T5..T0 of a code, two's complement."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TrimError(f"code {code!r} is not an integer")
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"code {code} is outside {CODE_MIN}..{CODE_MAX}")
    word = code & 0x3F
    return [(word >> bit) & 1 for bit in range(5, -1, -1)]


def read_figure(text, name):
    """Value of one 'name = number' line; exactly one must be present."""
    if not isinstance(text, str):
        raise TrimError(f"no text to read {name} from")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise TrimError(f"no '{name} = number' line")
    if len(found) > 1:
        raise TrimError(f"{len(found)} '{name}' lines, expected one")
    return _number(found[0], name)


def _number(value, what):
    if isinstance(value, bool):
        raise TrimError(f"{what} {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise TrimError(f"{what} {value!r} is not finite")
    return number

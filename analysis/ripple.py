"""Held-output moves under supply ripple, from the logs of the ripple bench's runs."""

import math
import re


class RippleError(ValueError):
    pass


def read_figure(log, name):
    """The one value that a run printed as `name = number`."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise RippleError(f"expected one {name} in the log, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise RippleError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise RippleError(f"{name} is not finite: {found[0]!r}")
    return value


def moves(quiet_mv, rippled_mv):
    """Each case's held output minus the quiet supply's, in mV."""
    if not rippled_mv:
        raise RippleError("no rippled cases")
    for name, value in [("quiet", quiet_mv), *rippled_mv.items()]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RippleError(f"held output of {name} is not a number: {value!r}")
    return {name: value - quiet_mv for name, value in rippled_mv.items()}


def worst(case_moves):
    """Name and size of the largest move, either sign."""
    if not case_moves:
        raise RippleError("no moves to compare")
    name = max(case_moves, key=lambda case: abs(case_moves[case]))
    return name, abs(case_moves[name])

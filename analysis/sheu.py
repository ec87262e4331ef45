"""Charge injection of an NMOS switch turning off (Shieh, Patil and Sheu, Section II)."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import quad, solve_ivp, trapezoid
from scipy.special import erf


def _number(value):
    return (isinstance(value, (int, float, np.floating)) and not isinstance(value, bool)
            and not math.isnan(value))


def _positive(**values):
    for name, value in values.items():
        if not (_number(value) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")


def _not_negative(**values):
    for name, value in values.items():
        if not (_number(value) and math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be zero or a positive number, not {value!r}")


@dataclass(frozen=True)
class Switch:
    beta: float                 # mu Cox W/L, A/V^2
    gate_capacitance: float     # C_G, channel and both overlaps, F
    overlap: float = 0.0        # gate to holding node below threshold, F

    def __post_init__(self):
        _positive(beta=self.beta, gate_capacitance=self.gate_capacitance)
        _not_negative(overlap=self.overlap)


@dataclass(frozen=True)
class Branch:
    """A capacitor reached from the holding node through a resistor."""
    capacitance: float
    resistance: float

    def __post_init__(self):
        _positive(capacitance=self.capacitance)
        _not_negative(resistance=self.resistance)


# Closed forms

def stiff_source(switch, overdrive, fall_rate, load):
    """Error on the holding node with a voltage source on the other side (equation 10)."""
    _positive(overdrive=overdrive, fall_rate=fall_rate, load=load)
    scale = math.sqrt(math.pi * fall_rate * load / (2 * switch.beta))
    argument = math.sqrt(switch.beta / (2 * fall_rate * load)) * overdrive
    return float(-scale * switch.gate_capacitance / (2 * load) * erf(argument))


def charge_sharing(switch, overdrive, fall_rate, load, source):
    """(v_load, v_source) with no source resistance (equation 17).

    Equation 17 gives the difference. The sum follows because the gate gives
    up C_G V_HT in all and, with no resistor, only the two capacitors take it.
    """
    _positive(overdrive=overdrive, fall_rate=fall_rate, load=load, source=source)
    ratio = load / source
    scale = math.sqrt(math.pi * fall_rate * load / (2 * switch.beta * (1 + ratio)))
    argument = math.sqrt(switch.beta * (1 + ratio) / (2 * fall_rate * load)) * overdrive
    difference = -scale * switch.gate_capacitance * (1 - ratio) / (2 * load) * erf(argument)
    total = -switch.gate_capacitance * overdrive
    v_load = float((total + source * difference) / (load + source))
    return v_load, v_load - float(difference)


def no_source_capacitance(switch, overdrive, fall_rate, load, resistance):
    """Holding-node error with only a resistor on the other side (equation 13).

    With y = beta R_S U (t_end - xi), the two exponentials of equation 13 merge
    into exp(-(y - ln(1 + y)) / (C_L beta R_S^2 U)). Each on its own overflows for
    any useful R_S, and their logarithms cancel to roundoff, so the merged form is
    integrated over s = t_end - xi instead.
    """
    _positive(overdrive=overdrive, fall_rate=fall_rate, load=load, resistance=resistance)
    end = overdrive / fall_rate
    power = 1.0 / (load * switch.beta * resistance ** 2 * fall_rate)
    slope = switch.beta * resistance * fall_rate

    def integrand(s):
        y = slope * s
        if y < 1e-3:
            excess = y * y * (0.5 - y / 3 + y * y / 4)
        else:
            excess = y - math.log1p(y)
        return math.exp(-power * excess) * (2.0 - 1.0 / (1.0 + y))

    # the integrand sits within a few C_L R_S or a few sqrt(C_L / beta U) of s = 0
    scales = (load * resistance, math.sqrt(load / (switch.beta * fall_rate)))
    edges = sorted({0.0, end} | {min(end, m * scale) for scale in scales for m in (1, 5, 50)})
    floor = 1e-12 * min(end, *scales)
    total = sum(quad(integrand, a, b, limit=200, epsabs=floor, epsrel=1e-10)[0]
                for a, b in zip(edges, edges[1:]) if b > a)
    return -fall_rate * switch.gate_capacitance / (2 * load) * total


def load_fraction(switch, overdrive, v_load, load):
    """Share of the channel charge C_G V_HT that ended on the holding node."""
    _positive(overdrive=overdrive, load=load)
    return load * v_load / (-switch.gate_capacitance * overdrive)


# General case

def general(switch, overdrive, fall_rate, load, source, resistance, branch=None):
    """(v_load, v_source) when the channel vanishes, from equations 7 and 8.

    `source` may be zero (Fig. 2(b)) and `resistance` may be math.inf (Fig. 2(c)).
    Equation 8 is used with the coupling term -C_G U / 2, the sign that
    equation 3 gives and that equation 16 is derived with.

    `branch` hangs a series RC on the holding node, which the paper does not
    have. We need it because Cin reaches the diode through a few kilohms, which
    is not short next to the fastest fall. v_load is then the level the holding
    node settles to once the branch carries no more current.
    """
    _positive(overdrive=overdrive, fall_rate=fall_rate, load=load)
    _not_negative(source=source)
    if not (_number(resistance) and resistance > 0):
        raise ValueError(f"resistance must be positive or math.inf, not {resistance!r}")
    if source == 0 and math.isinf(resistance):
        raise ValueError("a source with neither capacitance nor resistance takes no charge")
    if branch is not None and not isinstance(branch, Branch):
        raise ValueError(f"branch must be a Branch, not {branch!r}")
    if branch is not None and branch.resistance == 0:
        load, branch = load + branch.capacitance, None

    end = overdrive / fall_rate
    coupling = switch.gate_capacitance * fall_rate / 2
    leak = 0.0 if math.isinf(resistance) else 1.0 / resistance

    def conductance(time):
        return switch.beta * max(overdrive - fall_rate * time, 0.0)

    # state: holding node, source node, branch capacitor
    def slope(time, state):
        v_load, v_source, v_branch = state
        g = conductance(time)
        if source == 0:
            v_source = (g * v_load - coupling) / (leak + g)
        current = g * (v_load - v_source)
        into_branch = 0.0 if branch is None else (v_load - v_branch) / branch.resistance
        return [(-current - coupling - into_branch) / load,
                0.0 if source == 0 else (current - coupling - leak * v_source) / source,
                0.0 if branch is None else into_branch / branch.capacitance]

    solution = solve_ivp(slope, (0.0, end), [0.0, 0.0, 0.0], method="Radau", rtol=1e-9, atol=1e-13)
    if not solution.success:
        raise RuntimeError(f"integration failed: {solution.message}")
    v_load, v_source, v_branch = solution.y[:, -1]
    if branch is not None:
        v_load = (load * v_load + branch.capacitance * v_branch) / (load + branch.capacitance)
    if source == 0:
        v_source = -coupling / leak
    return float(v_load), float(v_source)


def pedestal(switch, high, source_level, threshold, low, fall_rate, load, source, resistance,
             branch=None):
    """Held error on the holding node after the gate has fallen from `high` to `low`.

    The first phase follows `general`. Below threshold only the overlap couples
    the rest of the swing onto the holding node. The paper leaves that part out,
    and we add it so that the result can be held against a simulation of the
    whole fall.
    """
    for name, value in (("high", high), ("source_level", source_level),
                        ("threshold", threshold), ("low", low)):
        if not (_number(value) and math.isfinite(value)):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    overdrive = high - source_level - threshold
    v_load, _ = general(switch, overdrive, fall_rate, load, source, resistance, branch)
    held = load + (0.0 if branch is None else branch.capacitance)
    remaining = max(source_level + threshold - low, 0.0)
    return v_load - switch.overlap * remaining / (held + switch.overlap)


# Parameters from simulation

@dataclass(frozen=True)
class Device:
    switch: Switch
    threshold: float            # V_TE above the source, body effect included


def _crossing(time, wave, level):
    """First time a falling wave passes level, linearly interpolated."""
    below = np.nonzero(wave <= level)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError(f"the wave never falls through {level!r}")
    k = below[0]
    return time[k - 1] + (wave[k - 1] - level) * (time[k] - time[k - 1]) / (wave[k - 1] - wave[k])


def fall_rate(time, gate, turn_off, high):
    """Mean fall rate U (V/s) of the gate from 90% of its overdrive down to turn_off."""
    time = np.asarray(time, dtype=float)
    gate = np.asarray(gate, dtype=float)
    if (time.shape != gate.shape or time.ndim != 1 or len(time) < 3
            or not np.all(np.isfinite(time)) or not np.all(np.isfinite(gate))):
        raise ValueError("fall_rate needs two equal, finite, one-dimensional arrays")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    if not (_number(high) and _number(turn_off) and high > turn_off):
        raise ValueError(f"gate high {high!r} is not above turn-off {turn_off!r}")
    upper = turn_off + 0.9 * (high - turn_off)
    start = _crossing(time, gate, upper)
    end = _crossing(time, gate, turn_off)
    return (upper - turn_off) / (end - start)


def extract(vgs, conductance, cap_vgs, cgd, cgs, on):
    """Switch parameters from a conductance sweep and a gate capacitance sweep.

    beta and V_TE come from a straight line through the conductance over the
    upper half of its on value, where equation 5 holds. C_G is the charge that
    the drain and source give up between `on` and V_TE, divided by the
    overdrive, so the model loses the same channel charge as the device. The
    overlap is the mean gate-drain capacitance below V_TE.
    """
    arrays = [np.asarray(a, dtype=float) for a in (vgs, conductance, cap_vgs, cgd, cgs)]
    vgs, conductance, cap_vgs, cgd, cgs = arrays
    if vgs.shape != conductance.shape or not (cap_vgs.shape == cgd.shape == cgs.shape):
        raise ValueError("sweep arrays differ in length")
    for array in arrays:
        if array.ndim != 1 or len(array) < 4 or not np.all(np.isfinite(array)):
            raise ValueError("sweeps must be finite, one-dimensional, of four points or more")
    if np.any(np.diff(vgs) <= 0) or np.any(np.diff(cap_vgs) <= 0):
        raise ValueError("gate voltages must rise strictly")
    if not (_number(on) and vgs[0] < on <= vgs[-1] + 1e-9 and cap_vgs[0] < on <= cap_vgs[-1] + 1e-9):
        raise ValueError(f"on voltage {on!r} is outside the sweeps")
    g_on = float(np.interp(on, vgs, conductance))
    if not g_on > 0:
        raise ValueError("the switch does not conduct at its on voltage")
    band = (conductance >= 0.5 * g_on) & (vgs <= on + 1e-9)
    if band.sum() < 3:
        raise ValueError("too few strong-inversion points to fit")
    slope, intercept = np.polyfit(vgs[band], conductance[band], 1)
    if not slope > 0:
        raise ValueError("conductance does not rise with the gate")
    threshold = -intercept / slope
    if not 0 < threshold < on:
        raise ValueError(f"threshold {threshold!r} outside 0 to {on!r}")
    fine = np.linspace(threshold, on, 200)
    channel = float(trapezoid(np.interp(fine, cap_vgs, cgd + cgs), fine)) / (on - threshold)
    below = np.linspace(min(cap_vgs[0], threshold), threshold, 200)
    overlap = float(np.mean(np.interp(below, cap_vgs, cgd)))
    if not (channel > 0 and overlap >= 0):
        raise ValueError("gate capacitances must be positive")
    return Device(Switch(beta=float(slope), gate_capacitance=channel, overlap=overlap), float(threshold))


def percent_error(computed, simulated):
    """100 (computed - simulated) / simulated; a zero or non-finite simulation is an error."""
    if not (_number(computed) and _number(simulated) and math.isfinite(computed)
            and math.isfinite(simulated)) or simulated == 0:
        raise ValueError(f"cannot compare {computed!r} with {simulated!r}")
    return 100.0 * (computed - simulated) / simulated

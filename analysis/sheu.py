"""Charge injection of a MOS switch turning off, after Shieh, Patil and Sheu,
"Measurement and Analysis of Charge Injection in MOS Analog Switches", Section II.

Voltages are the error voltages of the paper: v_load on the holding node, v_source
on the signal-source node, both zero before the gate starts to fall. The gate falls
linearly at rate `fall_rate` (V/s) from its on value, and `overdrive` is V_HT, the
gate's height above the source level plus the effective threshold. Charges are for
an n-channel switch, so injected charge makes both nodes go negative.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp, trapezoid
from scipy.special import erf


@dataclass(frozen=True)
class Switch:
    beta: float           # mu Cox W/L, A/V^2
    gate_capacitance: float   # C_G: channel plus both overlaps, F
    overlap: float = 0.0      # overlap capacitance to the holding node, F (second phase only)

    def __post_init__(self):
        for name in ("beta", "gate_capacitance"):
            value = getattr(self, name)
            if not (_number(value) and math.isfinite(value) and value > 0):
                raise ValueError(f"switch {name} must be positive, not {value!r}")
        if not (_number(self.overlap) and math.isfinite(self.overlap) and self.overlap >= 0):
            raise ValueError(f"switch overlap must not be negative, not {self.overlap!r}")


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and not math.isnan(value)


def _positive(**values):
    for name, value in values.items():
        if not (_number(value) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")


def stiff_source(switch, overdrive, fall_rate, load):
    """Holding-node error with an ideal voltage source on the other side (equation 10)."""
    _positive(overdrive=overdrive, fall_rate=fall_rate, load=load)
    scale = math.sqrt(math.pi * fall_rate * load / (2 * switch.beta))
    argument = math.sqrt(switch.beta / (2 * fall_rate * load)) * overdrive
    return -scale * switch.gate_capacitance / (2 * load) * erf(argument)


def charge_sharing(switch, overdrive, fall_rate, load, source):
    """(v_load, v_source) with no source resistance, the charge shared by C_L and C_S.

    Equation 17 gives the difference of the two; the sum follows because the
    whole channel charge C_G V_HT leaves through the two capacitors.
    """
    _positive(overdrive=overdrive, fall_rate=fall_rate, load=load, source=source)
    ratio = load / source
    scale = math.sqrt(math.pi * fall_rate * load / (2 * switch.beta * (1 + ratio)))
    argument = math.sqrt(switch.beta * (1 + ratio) / (2 * fall_rate * load)) * overdrive
    difference = -scale * switch.gate_capacitance * (1 - ratio) / (2 * load) * erf(argument)
    total = -switch.gate_capacitance * overdrive
    v_load = (total + source * difference) / (load + source)
    return v_load, v_load - difference


def load_fraction(switch, overdrive, v_load, load):
    """Share of the channel charge C_G V_HT that ended on the holding node."""
    return load * v_load / (-switch.gate_capacitance * overdrive)


def general(switch, overdrive, fall_rate, load, source, resistance, load_resistance=0.0, points=2001):
    """(v_load, v_source) at the end of the first phase, from equations 7 and 8.

    `source` may be zero (Fig. 2(b)) and `resistance` may be math.inf (Fig. 2(c)).
    In equation 8 the gate-coupling term carries the same sign as in equation 7;
    the paper's equation 16 is derived with that sign.

    `load_resistance` puts a resistor in series with C_L, which the paper does not
    have. We need it because Cin reaches the diode through a few kilohms, which is
    not small next to the fastest fall. v_load is then the voltage on C_L, the
    value the node settles to once the resistor carries no current.
    """
    _positive(overdrive=overdrive, fall_rate=fall_rate, load=load)
    if not (_number(resistance) and resistance > 0):
        raise ValueError(f"resistance must be positive or math.inf, not {resistance!r}")
    if not (_number(source) and math.isfinite(source) and source >= 0):
        raise ValueError(f"source must be a capacitance of zero or more, not {source!r}")
    if not (_number(load_resistance) and math.isfinite(load_resistance) and load_resistance >= 0):
        raise ValueError(f"load_resistance must be zero or more, not {load_resistance!r}")
    if source == 0 and math.isinf(resistance):
        raise ValueError("a source with neither capacitance nor resistance takes no charge")
    end = overdrive / fall_rate
    coupling = switch.gate_capacitance * fall_rate / 2
    leak = 0.0 if math.isinf(resistance) else 1.0 / resistance
    series = load_resistance

    def conductance(time):
        return switch.beta * max(overdrive - fall_rate * time, 0.0)

    if source == 0:
        def slope(time, state):
            g = conductance(time)
            share = g / (leak + g)
            v_load = (state[0] - series * (g * coupling / (leak + g) + coupling)) / (1 + series * g * (1 - share))
            v_source = share * v_load - coupling / (leak + g)
            return [(-g * (v_load - v_source) - coupling) / load]
    else:
        def slope(time, state):
            g = conductance(time)
            v_load = (state[0] + series * (g * state[1] - coupling)) / (1 + series * g)
            current = g * (v_load - state[1])
            return [(-current - coupling) / load, (current - coupling - leak * state[1]) / source]

    start = [0.0] if source == 0 else [0.0, 0.0]
    solution = solve_ivp(slope, (0.0, end), start, method="Radau", rtol=1e-9, atol=1e-12,
                         t_eval=np.linspace(0.0, end, points))
    if not solution.success:
        raise RuntimeError(f"integration failed: {solution.message}")
    v_load = float(solution.y[0, -1])
    if source == 0:
        v_source = -coupling / leak
    else:
        v_source = float(solution.y[1, -1])
    return v_load, v_source


def pedestal(switch, high, source_level, threshold, low, fall_rate, load, source, resistance,
             load_resistance=0.0):
    """Held error on the load after the gate has fallen from `high` to `low`.

    The first phase (gate above source_level + threshold) follows `general`. Below
    threshold only the overlap couples the rest of the gate swing onto the load,
    which the paper leaves out; it is added here so that the result can be held
    against a simulation of the whole fall.
    """
    overdrive = high - source_level - threshold
    v_load, _ = general(switch, overdrive, fall_rate, load, source, resistance, load_resistance)
    remaining = max(source_level + threshold - low, 0.0)
    return v_load - switch.overlap * remaining / (load + switch.overlap)


@dataclass(frozen=True)
class Device:
    switch: Switch
    threshold: float      # V_TE above the source, body effect included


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
    if time.shape != gate.shape or time.ndim != 1 or len(time) < 3 or not np.all(np.isfinite(gate)):
        raise ValueError("fall_rate needs two equal, finite, one-dimensional arrays")
    if not high > turn_off:
        raise ValueError(f"gate high {high!r} is not above turn-off {turn_off!r}")
    upper = turn_off + 0.9 * (high - turn_off)
    start = _crossing(time, gate, upper)
    end = _crossing(time, gate, turn_off)
    return (upper - turn_off) / (end - start)


def extract(vgs, conductance, cap_vgs, cgd, cgs, on):
    """Switch parameters from a triode conductance sweep and a gate capacitance sweep.

    beta and V_TE come from a straight line through the conductance over the upper
    half of its on value (strong inversion, where equation 5 holds). C_G is the
    channel and overlap charge given up between on and V_TE, divided by the
    overdrive, and the overlap is the mean drain capacitance below V_TE, so the
    model loses the same charge as the device over the whole fall.
    """
    vgs, conductance, cap_vgs, cgd, cgs = (np.asarray(a, dtype=float)
                                           for a in (vgs, conductance, cap_vgs, cgd, cgs))
    if vgs.shape != conductance.shape or not (cap_vgs.shape == cgd.shape == cgs.shape):
        raise ValueError("sweep arrays differ in length")
    for array in (vgs, conductance, cap_vgs, cgd, cgs):
        if array.ndim != 1 or len(array) < 4 or not np.all(np.isfinite(array)):
            raise ValueError("sweeps must be finite, one-dimensional, of four points or more")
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
    total = np.interp(fine, cap_vgs, cgd + cgs)
    channel = float(trapezoid(total, fine)) / (on - threshold)
    below = np.linspace(min(cap_vgs[0], threshold), threshold, 200)
    overlap = float(np.mean(np.interp(below, cap_vgs, cgd)))
    return Device(Switch(beta=float(slope), gate_capacitance=channel, overlap=overlap), float(threshold))


def percent_error(computed, simulated):
    """(computed - simulated) / simulated in percent; a zero or non-finite simulation is an error."""
    if not (math.isfinite(computed) and math.isfinite(simulated)) or simulated == 0:
        raise ValueError(f"cannot compare {computed!r} with {simulated!r}")
    return 100.0 * (computed - simulated) / simulated

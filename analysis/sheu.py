"""Charge injection of an NMOS switch turning off (Shieh, Patil and Sheu, Section II)."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import quad, solve_ivp, trapezoid
from scipy.optimize import least_squares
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


# The whole fall, through threshold

def _softplus(x):
    return max(x, 0.0) + math.log1p(math.exp(-abs(x)))


def _sigmoid(x):
    return 0.5 * (1.0 + math.tanh(0.5 * x))


def full_fall(switch, high, low, level, threshold, slope, thermal, fall_rate, load, source, resistance,
              branches=(), loop=0.0):
    """Held error on the holding node once the gate has fallen from `high` to `low`.

    Above threshold this is the general case of equations 7 and 8. Near and below
    V_TE the switch does not stop at once: it conducts in weak inversion with the
    slope factor `slope`, while the overlap keeps coupling the gate onto both
    nodes. The conductance and the gate coupling follow the EKV interpolation,
    which gives beta (V_GS - V_TE) and C_G / 2 a side well above threshold, so a
    steep slope (`thermal` near zero) returns `pedestal`.

    The source node reaches AC ground through `resistance`, or, with `loop` (rad/s)
    above zero, reaches the output of an inverting integrator of that unity-gain
    frequency whose input is the holding node: the op-amp in unity feedback through
    the switch. Each of `branches` is a series RC on the holding node, and the
    result is the level the holding node settles to once they carry no current.
    """
    for name, value in (("high", high), ("low", low), ("level", level), ("threshold", threshold)):
        if not (_number(value) and math.isfinite(value)):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    _positive(slope=slope, thermal=thermal, fall_rate=fall_rate, load=load, source=source,
              resistance=resistance)
    _not_negative(loop=loop)
    if not high > low:
        raise ValueError(f"gate high {high!r} is not above low {low!r}")
    branches = list(branches)
    if not all(isinstance(branch, Branch) and branch.resistance > 0 for branch in branches):
        raise ValueError("branches must be Branch values with a resistance")

    start = high - level - threshold
    scale = slope * thermal
    channel = max(switch.gate_capacitance / 2 - switch.overlap, 0.0)
    end = (high - low) / fall_rate

    def slope_of(time, state):
        v_load, v_source, v_drive = state[:3]
        x = (start - fall_rate * time) / scale
        g = 2 * slope * switch.beta * thermal * _softplus(x / 2) * _sigmoid(x / 2)
        coupling = (switch.overlap + channel * _sigmoid(x / 2)) * fall_rate
        current = g * (v_load - v_source)
        into = [(v_load - v) / b.resistance for v, b in zip(state[3:], branches)]
        return [(-current - coupling - sum(into)) / load,
                (current - coupling - (v_source - v_drive) / resistance) / source,
                -loop * v_load] + [i / b.capacitance for i, b in zip(into, branches)]

    solution = solve_ivp(slope_of, (0.0, end), [0.0] * (3 + len(branches)), method="Radau",
                         rtol=1e-9, atol=1e-14, max_step=end / 100)
    if not solution.success:
        raise RuntimeError(f"integration failed: {solution.message}")
    final = solution.y[:, -1]
    charge = load * final[0] + sum(b.capacitance * v for v, b in zip(final[3:], branches))
    return float(charge / (load + sum(b.capacitance for b in branches)))


def slope_factor(vgs, conductance, threshold, thermal):
    """Weak-inversion slope factor n of a conductance sweep, fitted 0.25 to 0.1 V below V_TE."""
    vgs = np.asarray(vgs, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if vgs.shape != conductance.shape or vgs.ndim != 1 or not np.all(np.isfinite(vgs)):
        raise ValueError("slope_factor needs two equal, finite, one-dimensional arrays")
    _positive(thermal=thermal)
    band = (vgs > threshold - 0.25) & (vgs < threshold - 0.1)
    if band.sum() < 5 or not np.all(conductance[band] > 0):
        raise ValueError("too few positive points below threshold to fit")
    rise = np.polyfit(vgs[band], np.log(conductance[band]), 1)[0]
    if not rise > 0:
        raise ValueError("conductance does not rise with the gate below threshold")
    factor = 1.0 / (rise * thermal)
    if not 1.0 <= factor <= 3.0:
        raise ValueError(f"slope factor {factor!r} outside 1 to 3")
    return float(factor)


# Environment from an AC run

def two_port(at_load, at_source):
    """Admittance of what surrounds the switch, one 2 x 2 matrix a frequency.

    Each argument is (v_load, v_source, i_switch), complex arrays over frequency,
    for 1 A injected into the holding node (at_load) or the source node
    (at_source), with i_switch the current through the switch from the holding
    node to the source node. Rows and columns are (holding node, source node).
    """
    parts = [np.asarray(a, dtype=complex) for a in (*at_load, *at_source)]
    if len(parts) != 6 or any(p.ndim != 1 or p.shape != parts[0].shape for p in parts):
        raise ValueError("two_port needs six equal one-dimensional arrays")
    if not all(np.all(np.isfinite(p)) for p in parts):
        raise ValueError("two_port needs finite values")
    v_load_a, v_source_a, switch_a, v_load_b, v_source_b, switch_b = parts
    voltages = np.stack([np.stack([v_load_a, v_load_b], -1), np.stack([v_source_a, v_source_b], -1)], -2)
    currents = np.stack([np.stack([1 - switch_a, -switch_b], -1), np.stack([switch_a, 1 + switch_b], -1)], -2)
    if np.any(np.abs(np.linalg.det(voltages)) < 1e-300):
        raise ValueError("the two injections do not tell the nodes apart")
    return currents @ np.linalg.inv(voltages)


def _at(frequency, values, where):
    if not frequency[0] <= where <= frequency[-1]:
        raise ValueError(f"{where!r} Hz is outside the sweep")
    if np.any(values == 0):
        raise ValueError("an admittance of zero cannot be read on a log scale")
    log = np.log(frequency)
    size = np.interp(np.log(where), log, np.log(np.abs(values)))
    angle = np.interp(np.log(where), log, np.unwrap(np.angle(values)))
    return complex(np.exp(size + 1j * angle))


def _sweep(frequency, *arrays):
    frequency = np.asarray(frequency, dtype=float)
    arrays = [np.asarray(a, dtype=complex) for a in arrays]
    if frequency.ndim != 1 or len(frequency) < 8 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the frequencies must rise strictly from above zero, eight or more")
    for a in arrays:
        if a.shape != frequency.shape or not np.all(np.isfinite(a)):
            raise ValueError("admittances must be finite and match the frequencies")
    return frequency, arrays


def fit_load(frequency, admittance, count=2, tolerance=0.2):
    """Direct capacitance and `count` series-RC branches that fit the holding node's admittance.

    The fit is a least-squares one on the relative error over the whole sweep, and
    one that misses any point by more than `tolerance` raises, so a network that
    the model cannot describe never passes as one that it can. Branches come back
    largest capacitance first.
    """
    frequency, (admittance,) = _sweep(frequency, admittance)
    omega = 2 * np.pi * frequency
    total = admittance[0].imag / omega[0]
    direct = admittance[-1].imag / omega[-1]
    if not (total > 0 and 0 < direct < total):
        raise ValueError("the admittance is not that of capacitors behind resistors")

    def model(p):
        values = np.exp(p)
        y = 1j * omega * values[0]
        for c, r in zip(values[1::2], values[2::2]):
            y = y + 1j * omega * c / (1 + 1j * omega * c * r)
        return y

    def residual(p):
        error = (model(p) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    share = (total - direct) / sum(2.0 ** -k for k in range(count))
    guess = [direct]
    for k in range(count):
        guess += [share * 2.0 ** -k, 1.0 / (2 * np.pi * np.sqrt(frequency[0] * frequency[-1]) * share * 2.0 ** -k)]
    result = least_squares(residual, np.log(guess), max_nfev=2000)
    worst = float(np.max(np.abs(residual(result.x))))
    if not result.success or worst > tolerance:
        raise ValueError(f"the load model misses the admittance by {worst:.3g}")
    values = np.exp(result.x)
    branches = sorted((Branch(float(c), float(r)) for c, r in zip(values[1::2], values[2::2])),
                      key=lambda b: -b.capacitance)
    return float(values[0]), branches


def fit_source(frequency, admittance, transfer, at, loop_at):
    """Output resistance and capacitance at `at` Hz, and the loop's unity-gain frequency (rad/s).

    `admittance` is the source node's own admittance and `transfer` the current
    that the holding node's voltage drives into the source node. The amplifier is
    read as an integrator behind its output resistance, so the unity-gain angular
    frequency is |transfer| omega R at `loop_at`, well below the amplifier's second pole.
    """
    frequency, (admittance, transfer) = _sweep(frequency, admittance, transfer)
    own = _at(frequency, admittance, at)
    if not (own.real > 0 and own.imag > 0):
        raise ValueError("the source node does not look like a resistor and a capacitor")
    resistance = 1.0 / own.real
    capacitance = own.imag / (2 * np.pi * at)
    loop = abs(_at(frequency, transfer, loop_at)) * 2 * np.pi * loop_at * resistance
    return float(resistance), float(capacitance), float(loop)

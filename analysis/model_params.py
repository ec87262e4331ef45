"""Parameters of the real-number model from block simulations."""

import math
import re

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
TRIM_ORIGIN = 32  # at code 0 the sign bit's 32 units step with Cfix

NAMES = (
    "vdd", "vcm", "nf", "tnf", "tnom_c", "ratio", "ratio_tc",
    "cin_ff", "cf_ff", "cg_ff", "cpar_ff", "cfix_ff",
    "fixed_mv", "step_mv", "pedestal_mv", "offset_mv", "reset_offset_mv",
    "tau_ns", "slew_v_us", "drift_mv_us",
)


class ModelError(ValueError):
    """A block result that cannot give a model parameter."""


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{what} is {value}")
    return value


# Diode

def kit_emission(model_text, model="npn13G2_NX_vbic"):
    """NF, TNF and TNOM of the first .model card of that name in the kit's HBT library."""
    start = re.search(rf"(?im)^\.model\s+{model}\s", model_text)
    if not start:
        raise ModelError(f"no .model {model} in the HBT library")
    card = []
    for line in model_text[start.end():].splitlines()[1:]:
        if not line.startswith("+"):
            break
        card.append(line[1:])
    values = {}
    for name in ("nf", "tnf", "tnom"):
        found = re.search(rf"(?im)^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", "\n".join(card))
        if not found:
            raise ModelError(f"{model} has no plain {name}")
        values[name] = _finite(found.group(1), name)
    return values["nf"], values["tnf"], values["tnom"]


def emission(temp_c, nf, tnf, tnom_c):
    return nf * (1.0 + tnf * (temp_c - tnom_c))


def thermal_voltage(temp_c):
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise ModelError(f"temperature {temp_c} C is below absolute zero")
    return BOLTZMANN_OVER_Q * kelvin


def mirror_ratio(dvbe_by_temp, nf, tnf, tnom_c):
    """Ratio at 30 C and its relative slope from the diode difference at several temperatures.

    dvbe = NF(T) (kT/q) ln(8 ratio(T)), with ratio(T) = ratio (1 + ratio_tc (T - 30)),
    fitted as a straight line through the ratios that each temperature gives.
    """
    if len(dvbe_by_temp) < 2:
        raise ModelError("the mirror ratio needs the diode difference at two temperatures at least")
    temps, ratios = [], []
    for temp_c, dvbe in sorted(dvbe_by_temp.items()):
        dvbe = _finite(dvbe, f"diode difference at {temp_c} C")
        if not 0.02 < dvbe < 0.12:
            raise ModelError(f"diode difference {dvbe * 1000:.2f} mV at {temp_c} C is not a PTAT step")
        temps.append(float(temp_c))
        ratios.append(math.exp(dvbe / (emission(temp_c, nf, tnf, tnom_c) * thermal_voltage(temp_c))) / 8.0)
    slope, at_30 = np.polyfit(np.array(temps) - 30.0, np.array(ratios), 1)
    return float(at_30), float(slope / at_30)


def diode_difference(temp_c, nf, tnf, tnom_c, ratio, ratio_tc):
    share = ratio * (1.0 + ratio_tc * (temp_c - 30.0))
    return emission(temp_c, nf, tnf, tnom_c) * thermal_voltage(temp_c) * math.log(8.0 * share)


# Capacitors of the extracted core

def subcircuit(netlist, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", netlist)
    if not found:
        raise ModelError(f"the netlist has no subcircuit {name}")
    return found.group(0)


def mim_devices(body, node_a, node_b):
    """Sizes (w, l in um) of every cap_cmim between two nets, either way round."""
    sizes = []
    pair = {node_a.lower(), node_b.lower()}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("x") or fields[3].lower() != "cap_cmim":
            continue
        if {fields[1].lower(), fields[2].lower()} != pair:
            continue
        size = dict(re.findall(r"(?i)\b([wl])=([0-9.]+)u\b", line))
        if set(size) != {"w", "l"}:
            raise ModelError(f"cap_cmim without a size in um: {line.strip()}")
        sizes.append((float(size["w"]), float(size["l"])))
    return sizes


def wire_capacitance(body, node_a, node_b):
    """Sum of the extracted capacitors (C lines) between two nets, in farads."""
    total = 0.0
    pair = {node_a.lower(), node_b.lower()}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][:1].upper() == "C" and {fields[1].lower(), fields[2].lower()} == pair:
            total += _finite(fields[3], f"capacitor {fields[0]}")
    return total


# Core transfer

def transfer(steps_mv):
    """Gain and zero-input held output from the held output at several input steps.

    steps_mv maps the diode step (mV) to the held output above VCM (mV). The gain is
    the least-squares slope, and the zero-input held output is the line's intercept.
    """
    if len(steps_mv) < 2:
        raise ModelError("the gain needs two input steps at least")
    steps = np.array(sorted(steps_mv), dtype=float)
    held = np.array([_finite(steps_mv[s], f"held output at {s} mV") for s in sorted(steps_mv)])
    if np.ptp(steps) <= 0:
        raise ModelError("the input steps are equal")
    gain, intercept = np.polyfit(steps, held, 1)
    if not 1.0 < gain < 20.0:
        raise ModelError(f"gain {gain:.3f} is not the amplifier's")
    return float(gain), float(intercept)


def trim_step(held_by_code):
    """Least-squares step per code through the held outputs at several codes."""
    if len(held_by_code) < 2:
        raise ModelError("the trim step needs two codes at least")
    codes = np.array(sorted(held_by_code), dtype=float)
    held = np.array([_finite(held_by_code[c], f"held output at code {c}") for c in sorted(held_by_code)])
    step = float(np.polyfit(codes, held, 1)[0])
    if not 0.1 < step < 1.0:
        raise ModelError(f"trim step {step:.4f} mV is not the trim's")
    return step


def settling(times_s, vout, edge_s, final_s, end_s, band=0.25e-3):
    """Slew rate (V/us), time constant (ns), settling time (us) and hold drift (mV/us) of one
    amplify edge.

    The slew rate is the steepest move over 20 ns after the edge. The settling time runs from
    the edge to the last time the output is more than band from its value at final_s. The
    time constant is the one with which a move that slews at that rate and then settles
    exponentially takes the same time to come within band. The drift is the straight move
    from final_s to end_s.
    """
    times = np.asarray(times_s, dtype=float)
    values = np.asarray(vout, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 50:
        raise ModelError("the output waveform is missing or garbled")
    if not np.all(np.isfinite(values)) or np.any(np.diff(times) <= 0):
        raise ModelError("the output waveform is not a clean time series")
    if not times[0] <= edge_s < final_s < end_s <= times[-1]:
        raise ModelError("the waveform does not span the amplify edge and the hold period")

    grid = np.arange(edge_s, end_s, 2e-9)
    wave = np.interp(grid, times, values)
    final = float(np.interp(final_s, times, values))
    end = float(np.interp(end_s, times, values))

    lag = 10
    rate = np.abs(wave[lag:] - wave[:-lag]) / (grid[lag:] - grid[:-lag])
    slew = float(rate[grid[lag:] < final_s].max())
    if slew <= 0:
        raise ModelError("the output does not move after the edge")

    outside = (np.abs(wave - final) > band) & (grid < final_s)
    if not outside.any():
        raise ModelError("the output never leaves the settling band")
    settle = float(grid[np.nonzero(outside)[0][-1]] - edge_s)
    step = abs(final - wave[0])
    if step <= band:
        raise ModelError("the step is inside the settling band")

    def time_to_band(tau):
        if step > slew * tau:
            return (step - slew * tau) / slew + tau * math.log(slew * tau / band)
        return tau * math.log(step / band)

    low, high = 1e-12, settle
    if time_to_band(high) < settle:
        raise ModelError("no time constant gives the measured settling time")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if time_to_band(middle) < settle:
            low = middle
        else:
            high = middle
    tau_ns = 0.5 * (low + high) * 1e9

    drift = (end - final) * 1e3 / ((end_s - final_s) * 1e6)
    return slew * 1e-6, float(tau_ns), settle * 1e6, float(drift)


# Parameter file

def write_parameters(values, corner, sources):
    """Text of the parameter file. sources maps each name to a short comment."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    lines = [f"# Oshtrim model parameters, corner {corner}, written by benches/model.py"]
    for name in NAMES:
        value = _finite(values[name], name)
        note = sources.get(name, "")
        lines.append(f"{name} {value:.9g}" + (f"  # {note}" if note else ""))
    return "\n".join(lines) + "\n"


def read_parameters(text):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in NAMES:
            raise ModelError(f"line {number} of the parameter file is not a model parameter")
        if fields[0] in values:
            raise ModelError(f"{fields[0]} appears twice in the parameter file")
        values[fields[0]] = _finite(fields[1], fields[0])
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"the parameter file has no {', '.join(missing)}")
    return values


def held_mv(values, temp_c, code):
    """Held output above VCM, in mV, as the model computes it."""
    dvbe = diode_difference(temp_c, values["nf"], values["tnf"], values["tnom_c"],
                            values["ratio"], values["ratio_tc"])
    gain = values["cin_ff"] / (values["cf_ff"] + values["cg_ff"] + values["cpar_ff"])
    return (1000.0 * gain * dvbe + values["fixed_mv"] + values["step_mv"] * (code + TRIM_ORIGIN)
            + values["pedestal_mv"] + values["offset_mv"])

#!/usr/bin/env python3
"""Model bench: block simulations at this corner give the model's parameters, then the model
and the transistor chain are read at 30 C and compared."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import model_params as mp  # noqa: E402
from analysis import trim  # noqa: E402
from spice_run import (ERROR, READ_TIME_US, SOURCES, at_temperature, bench_body,  # noqa: E402
                       chain_deck, code_pins, environment, run_deck)

TEMP_C = 30.0
DIODE_STEPS_MV = (0.0, 45.0, 75.0)
GAIN_STEP_MV = 75.0
TRIM_CODES = (-32, 31)
AMPLIFY_EDGE_US = 18.0
FINAL_US = 19.5
RESET_READ_US = 17.98

# The core's diode node is driven from a source through 27 kOhm, the diode's resistance at
# one unit, and steps after HI falls, as the front end's does. The diode settles through that
# resistance in amplify, where the settling is read. The bias carries its own front end,
# whose diode is left unconnected.
TRANSFER = """\
{code_pins}

* VCM decoupling as in the macro, 6 x 5 pF
XCdec1 vcm 0 cap_cmim w=57.7u l=57.7u
XCdec2 vcm 0 cap_cmim w=57.7u l=57.7u
XCdec3 vcm 0 cap_cmim w=57.7u l=57.7u
XCdec4 vcm 0 cap_cmim w=57.7u l=57.7u
XCdec5 vcm 0 cap_cmim w=57.7u l=57.7u
XCdec6 vcm 0 cap_cmim w=57.7u l=57.7u

Xbias vdd 0 en pb nb bias
Cwpb pb 0 50f
Cwnb nb 0 20f
Xfe vdd 0 pb hif dbias frontend

Vdiode ds 0 PULSE({high} {low} 2.1u 40n 40n 5.86u 8u)
Rdiode ds d 27k
Cwd d 0 50f

Xcore vdd 0 vcm d vout pb nb rstl azl hil fbl hif grst grst t5 t4 t3 t2 t1 t0 core
Xload vout 0 cap_cmim w=31.6u l=31.6u
Cwo vout 0 30f

.control
set num_threads=1
save v(vout) v(vcm)
tran 2n {stop}u 0 5n
let vo = -1
let vc = -1
let vr = -1
meas tran vo find v(vout) at={read}u
meas tran vc find v(vcm) at={read}u
meas tran vr find v(vout) at={reset}u
if (vo > 0) & (vr > 0)
  let held = (vo - vc) * 1000
  let reset = (vr - vc) * 1000
  echo "held_mv = $&held"
  echo "reset_mv = $&reset"
  {wave}
end
.endc
.end
"""

# One cap_cmim of each size, measured at this corner's capacitor models
CAPACITORS = """\
{devices}
.control
set num_threads=1
ac lin 1 1meg 1meg
{prints}
.endc
.end
"""


def run_clean(workdir, name, text):
    """run_deck, failing on any ngspice error in the log as well."""
    log = run_deck(workdir, name, text)
    if ERROR.search(log):
        raise RuntimeError(f"ngspice reported an error in {name}.log")
    return log


def figure(log, name):
    return trim.read_figure(log, name)


def figures(log, name):
    """Every value printed under name, in order."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise RuntimeError(f"no {name} in the log")
    return [float(value) for value in found]


def diode(workdir, header, netlist):
    """Diode difference at -20, 30 and 110 C and the 8x diode voltage at 30 C."""
    log = run_clean(workdir, "diode",
                   "Oshtrim model: diode difference\n" + header + netlist + bench_body("diode.spice"))
    dvbe = {temp: figure(log, f"dvbe_{label}_mv") / 1000.0
            for temp, label in ((-20.0, "m20"), (30.0, "30"), (110.0, "110"))}
    return dvbe, figures(log, "vd8")[1]


def capacitors(workdir, header, netlist):
    """Cin, Cf, Cg and Cfix of the extracted core, in fF, with their wire capacitance to X."""
    core = mp.subcircuit(netlist, "core")
    groups = {"cin": mp.mim_devices(core, "x", "d"), "feedback": mp.mim_devices(core, "x", "y"),
              "cfix": mp.mim_devices(core, "x", "bfix")}
    if len(groups["cin"]) != 8 or len(groups["feedback"]) != 2 or len(groups["cfix"]) != 1:
        raise RuntimeError("the extracted core does not have eight Cin units, Cf with Cg, and Cfix")
    sizes = sorted({size for group in groups.values() for size in group})
    devices = "\n".join(f"Vc{n} n{n} 0 DC 0 AC 1\nXc{n} n{n} 0 cap_cmim w={w}u l={l}u"
                        for n, (w, l) in enumerate(sizes))
    prints = "\n".join(f"let c{n} = mag(i(vc{n})) / (2 * pi * 1e6) * 1e15\necho \"c_{n} = $&c{n}\""
                       for n in range(len(sizes)))
    log = run_clean(workdir, "capacitors", "Oshtrim model: capacitor values\n" + header
                   + CAPACITORS.format(devices=devices, prints=prints))
    value = {size: figure(log, f"c_{n}") for n, size in enumerate(sizes)}

    feedback = sorted(groups["feedback"], key=lambda size: size[0] * size[1], reverse=True)
    return {
        "cin_ff": sum(value[s] for s in groups["cin"]) + 1e15 * mp.wire_capacitance(core, "x", "d"),
        "cf_ff": value[feedback[0]],
        "cg_ff": value[feedback[1]],
        "cfix_ff": value[groups["cfix"][0]] + 1e15 * mp.wire_capacitance(core, "x", "bfix"),
    }


def transfer_run(workdir, header, netlist, name, high, step_mv, code, wave=False):
    record = f"wrdata {name}.wave v(vout)" if wave else ""
    body = TRANSFER.format(code_pins=code_pins(code), high=f"{high:.6f}",
                           low=f"{high - step_mv / 1000.0:.6f}", stop=READ_TIME_US + 0.1,
                           read=READ_TIME_US, reset=RESET_READ_US, wave=record)
    phases = (ROOT / "benches" / "phases.spice").read_text()
    log = run_clean(workdir, name, f"Oshtrim model: core transfer, step {step_mv:g} mV, code {code}\n"
                    + header + netlist + phases + SOURCES + body)
    return figure(log, "held_mv"), figure(log, "reset_mv")


def read_wave(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as failure:
        raise RuntimeError(f"{path.name}: {failure}") from None
    if data.ndim != 2 or data.shape[1] < 2:
        raise RuntimeError(f"{path.name} is not a two-column waveform")
    return data[:, 0], data[:, 1]


def pedestal(workdir, header, netlist):
    log = run_clean(workdir, "pedestal",
                   "Oshtrim model: pedestal\n" + header + netlist + bench_body("pedestal.spice"))
    return figure(log, "pedestal_mv")


def model_held(workdir, parameters, code):
    """Held output above VCM that the SystemVerilog model gives at 30 C."""
    vvp = workdir / "model_sweep.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(vvp), "-s", "model_sweep", str(ROOT / "tb" / "model_sweep.sv"),
         str(ROOT / "rtl" / "oshtrim_model.sv"), str(ROOT / "rtl" / "phasegen.sv")],
        capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed on the model: {build.stderr.strip()}")
    values = mp.read_parameters(parameters.read_text())
    run = subprocess.run(
        ["vvp", "-n", str(vvp), f"+params={parameters}", f"+vdd={values['vdd']}",
         f"+vcm={values['vcm']}", f"+code={code}", f"+tmin={TEMP_C}", f"+tmax={TEMP_C}"],
        cwd=workdir, capture_output=True, text=True)
    (workdir / "model.log").write_text(run.stdout + run.stderr)
    held = re.findall(r"(?m)^held\s+([-0-9.]+)\s+([-+0-9.eE]+)\s*$", run.stdout)
    if run.returncode != 0 or len(held) != 1 or "FATAL" in run.stdout.upper():
        raise RuntimeError("the model run failed (see model.log)")
    return float(held[0][1])


def main():
    header, netlist, workdir = environment("model")
    header = at_temperature(header, TEMP_C)
    vdd = float(re.search(r"(?m)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header).group(1))
    vcm = float(re.search(r"(?m)^\.param\s+vcm\s*=\s*([-+0-9.eE]+)", header).group(1))
    hbt_library = re.search(r"(?m)^\.lib\s+(\S+)/cornerHBT\.lib\s", header)
    if not hbt_library:
        raise RuntimeError("corner header has no HBT library")
    nf, tnf, tnom = mp.kit_emission(Path(hbt_library.group(1), "sg13g2_hbt_mod.lib").read_text(encoding="latin-1"))

    # Front end
    dvbe, high = diode(workdir, header, netlist)
    ratio, ratio_tc = mp.mirror_ratio(dvbe, nf, tnf, tnom)

    # Core transfer and trim
    caps = capacitors(workdir, header, netlist)
    held = {}
    reset = []
    for step in DIODE_STEPS_MV:
        name = f"transfer_{step:g}"
        held[step], reset_mv = transfer_run(workdir, header, netlist, name, high, step, 0,
                                            wave=step == GAIN_STEP_MV)
        reset.append(reset_mv)
    gain, zero_input = mp.transfer(held)
    by_code = {0: held[GAIN_STEP_MV]}
    for code in TRIM_CODES:
        by_code[code], _ = transfer_run(workdir, header, netlist, f"trim_{code}", high,
                                        GAIN_STEP_MV, code)
    step_mv = mp.trim_step(by_code)

    times, vout = read_wave(workdir / f"transfer_{GAIN_STEP_MV:g}.wave")
    slew, tau_ns, settle_us, drift = mp.settling(times, vout, AMPLIFY_EDGE_US * 1e-6, FINAL_US * 1e-6,
                                                 READ_TIME_US * 1e-6)

    # Pedestal, then what the zero-input conversion holds beyond the designed steps
    pedestal_mv = pedestal(workdir, header, netlist)
    cpar = caps["cin_ff"] / gain - caps["cf_ff"] - caps["cg_ff"]
    fixed_mv = 1000.0 * vcm * caps["cfix_ff"] / (caps["cf_ff"] + caps["cg_ff"] + cpar)
    offset_mv = zero_input - fixed_mv - mp.TRIM_ORIGIN * step_mv - pedestal_mv

    values = dict(vdd=vdd, vcm=vcm, nf=nf, tnf=tnf, tnom_c=tnom, ratio=ratio, ratio_tc=ratio_tc,
                  cpar_ff=cpar, fixed_mv=fixed_mv, step_mv=step_mv, pedestal_mv=pedestal_mv,
                  offset_mv=offset_mv, reset_offset_mv=float(np.mean(reset)), tau_ns=tau_ns,
                  slew_v_us=slew, drift_mv_us=drift, **caps)
    sources = {
        "nf": "kit's npn13G2 card", "tnf": "kit's npn13G2 card", "tnom_c": "kit's npn13G2 card",
        "ratio": "diode bench at -20, 30 and 110 C", "ratio_tc": "diode bench",
        "cin_ff": "extracted core, eight units and their wire to D",
        "cf_ff": "extracted core", "cg_ff": "extracted core",
        "cpar_ff": f"from the core's measured gain {gain:.5f}",
        "cfix_ff": "extracted core, with its wire to X", "fixed_mv": "Cfix times VCM",
        "step_mv": "core at codes -32, 0 and +31", "pedestal_mv": "pedestal bench",
        "offset_mv": f"zero-input core {zero_input:.4f} mV less the steps and the pedestal",
        "reset_offset_mv": "core, end of reset",
        "tau_ns": f"core, 75 mV step, settles to 0.25 mV in {settle_us:.3f} us",
        "slew_v_us": "core, 75 mV step", "drift_mv_us": "core, 19.5 to 21.98 us",
    }
    corner = re.sub(r"[^A-Za-z0-9_.-]", "_", os.environ.get("SIGNOFF_CORNER", "unknown"))
    parameters = workdir / "model_params.txt"
    parameters.write_text(mp.write_parameters(values, corner, sources))

    # Model and transistors at 30 C, code 0
    modelled = model_held(workdir, parameters, 0)
    chain = figure(run_clean(workdir, "chain_30c", chain_deck(header, netlist, TEMP_C, 0)), "held_mv")
    linear = held[45.0] - (zero_input + gain * 45.0)

    print(f"gain = {gain:.5f}")
    print(f"linearity_mv = {linear:.4f}")
    print(f"step_mv = {step_mv:.5f}")
    print(f"tau_ns = {tau_ns:.2f}")
    print(f"slew_v_us = {slew:.3f}")
    print(f"settle_us = {settle_us:.3f}")
    print(f"model_held_mv = {modelled:.4f}")
    print(f"chain_held_mv = {chain:.4f}")
    print(f"error_mv = {modelled - chain:.4f}")
    if not math.isfinite(modelled - chain):
        raise RuntimeError("the model's error is not a number")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, AttributeError) as failure:
        sys.exit(f"model bench: {failure}")

"""S_rst charge injection in the core's reset configuration: ngspice against the Sheu analysis."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from analysis import sheu  # noqa: E402

CORE = ROOT / "spice" / "core.spice"

# The configuration supplies the core drawn and extracted; the copy here is the schematic,
# with the op-amp, trim and drivers from their own files
SUBCELLS = "\n".join(f".include {ROOT / 'spice' / name}"
                      for name in ("opamp.spice", "trim.spice", "driver.spice"))

# S_rst as drawn in the core, for the device sweeps
SWITCH = "w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u"

# Driver fall parameter and largest time step for each rate
RATES = {"slow": 0.25, "mid": 2, "fast": 32}
STEPS = {"slow": 1e-9, "mid": 0.5e-9, "fast": 0.2e-9}

# RST falls at EDGE. X's leakage drift is read from SETTLED after the gate is low
# until STOP, and taken back to the moment the gate got there.
EDGE = 0.5e-6
STOP = 2.1e-6
SETTLED = 0.2e-6

# The environment is read at 10 MHz, within the fall times, and the loop at 300 kHz,
# where the op-amp in reset is still an integrator.
OUTPUT_AT = 10e6
LOOP_AT = 0.3e6

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19

# A thermal voltage this small makes the switch stop at V_TE, as the paper's model does
STEEP = 1e-5


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcm = float(os.environ.get("SIGNOFF_VCM", "0.3"))
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError(f"unreadable supply, VCM or temperature: {error}") from None
    if not (0.5 < vdd < 2 and 0 < vcm < vdd and -60 < temp < 200):
        raise BenchError(f"supply {vdd}, VCM {vcm} or temperature {temp} out of range")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"]), vdd, vcm, temp


def core_copy(fall, path=CORE):
    """The core subcircuit as core_sheu, with X as a port, S_rst's driver at `fall`
    and a 0 V source between S_rst and VOUT that reads the switch current."""
    if not path.is_file():
        raise BenchError(f"missing {path}")
    found = re.search(r"^\.subckt core .*?^\.ends core\b", path.read_text(), re.S | re.M)
    if not found:
        raise BenchError(f"{path.name} has no core subcircuit")
    text = found.group(0)
    switch = re.findall(r"^Xsrst X GRST VOUT VSS sg13_lv_nmos (.*)$", text, re.M)
    driver = re.findall(r"^Xdrst .* fall=\S+", text, re.M)
    if len(switch) != 1 or len(driver) != 1:
        raise BenchError(f"{path.name}: S_rst or its driver not found once")
    if switch[0].split() != SWITCH.split():
        raise BenchError(f"{path.name}: S_rst is {switch[0]}, the device sweep uses {SWITCH}")
    text = re.sub(r"^\.subckt core (.*)$", r".subckt core_sheu \1 X", text, count=1, flags=re.M)
    text = re.sub(r"^(Xdrst .* fall=)\S+", rf"\g<1>{fall}", text, flags=re.M)
    text = re.sub(r"^Xsrst X GRST VOUT (.*)$", r"Xsrst X GRST SRSTO \1\nVsrst SRSTO VOUT 0", text,
                  flags=re.M)
    return re.sub(r"^\.ends core\b", ".ends core_sheu", text, flags=re.M)


def reset_circuit(vdd, vcm, rst):
    """Bias, front end at eight units and the core in reset, as the macro wires them.

    AZ and HI stay high and FB low, so only S_rst moves. `rst` is the source
    behind RST's buffer.
    """
    return f"""
* Supply, enable and VCM through their source resistances, macro decoupling
VSUP SUP 0 {vdd}
RSUP SUP VDD 10
VEN ENS 0 {vdd}
REN ENS EN 1k
VREF REF 0 {vcm}
RREF REF VCM 10k
XCD VCM 0 cap_cmim w=141.4u l=141.4u

XB VDD 0 EN PB NB bias
XF VDD 0 PB HIF D frontend
CWPB PB 0 50f
CWNB NB 0 20f

* Phases through kit buffers
VRST RSTS 0 {rst}
RRST RSTS RSTI 1k
XBR RSTL RSTI VDD 0 sg13g2_buf_1
VHI HIS 0 {vdd}
RHI HIS HII 1k
XBA AZL HII VDD 0 sg13g2_buf_1
XBH HIL HII VDD 0 sg13g2_buf_1
VFB FBS 0 0
RFB FBS FBI 1k
XBF FBL FBI VDD 0 sg13g2_buf_1

* Core at code 0, S_az waiting for S_rst as in the macro, and the ADC load
XC VDD 0 VCM D VOUT PB NB RSTL AZL HIL FBL HIF GRST GRST 0 0 0 0 0 0 X core_sheu
XL VOUT 0 cap_cmim w=31.6u l=31.6u
"""


def run(deck, folder):
    """Run one deck and return its output; a failed run raises."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode})")
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE) or "timestep too small" in line:
            raise BenchError(f"{deck.name}: {line.strip()}")
    return text


def ac_deck(header, netlist, vdd, vcm):
    return f"""S_rst environment in reset, AC
.include {header}
.include {netlist}
{SUBCELLS}
{core_copy(1)}
{reset_circuit(vdd, vcm, vdd)}
IX 0 X DC 0 AC 1
IO 0 VOUT DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
op
let level = v(X)
echo "level $&level"
ac dec 20 10k 1g
wrdata at_load.txt v(X) v(VOUT) i(v.xc.vsrst)
alter IX acmag=0
alter IO acmag=1
ac dec 20 10k 1g
wrdata at_source.txt v(X) v(VOUT) i(v.xc.vsrst)
.endc
.end
"""


def read_ac(path):
    """Frequency, X, VOUT and the switch current from one AC run."""
    if not path.is_file():
        raise BenchError(f"no AC data {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise BenchError(f"{path.name} is unreadable") from None
    if data.shape[1] != 7 or len(data) < 100 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} is incomplete")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4], data[:, 5] + 1j * data[:, 6]


def surroundings(folder):
    """X's direct capacitance and branches, and the op-amp output as the analysis sees it."""
    frequency, *at_load = read_ac(folder / "at_load.txt")
    other, *at_source = read_ac(folder / "at_source.txt")
    if not np.array_equal(frequency, other):
        raise BenchError("the two AC runs differ in frequency")
    matrix = sheu.two_port(at_load, at_source)
    load, branches = sheu.fit_load(frequency, matrix[:, 0, 0])
    output = sheu.fit_source(frequency, matrix[:, 1, 1], matrix[:, 1, 0], OUTPUT_AT, LOOP_AT)
    return load, branches, output


def device_deck(header, vdd, level, levels):
    gates = " ".join(f"{v:.4f}" for v in levels)
    return f"""S_rst device parameters
.include {header}
VG G 0 {vdd} AC 1
VD D 0 {level + 1e-3}
VS S 0 {level}
XS D G S 0 sg13_lv_nmos {SWITCH}
.control
set num_threads=1
set wr_singlescale
dc VG 0 {vdd} 5m
wrdata conductance.txt -i(VD)
alter VD dc={level}
foreach vg {gates}
  alter VG dc=$vg
  ac lin 1 1meg 1meg
  let cd = imag(i(VD))/(2*pi*1e6)
  let cs = imag(i(VS))/(2*pi*1e6)
  echo "cap $vg $&cd $&cs"
end
.endc
.end
"""


def parameters(header, folder, vdd, level, thermal):
    """S_rst's beta, V_TE, C_G, overlap and slope factor with both sides at `level`.

    A DC sweep of the gate with 1 mV across the channel gives its conductance, and
    a 1 MHz AC run at each of 49 gate levels gives the drain and source
    capacitance to the gate.
    """
    levels = np.linspace(0, vdd, 49)
    deck = folder / "sheu_device.spice"
    deck.write_text(device_deck(header, vdd, level, levels))
    (folder / "conductance.txt").unlink(missing_ok=True)
    log = run(deck, folder)
    rows = [line.split()[1:4] for line in log.splitlines() if line.startswith("cap ")]
    if not (folder / "conductance.txt").is_file():
        raise BenchError("no conductance sweep")
    data = np.loadtxt(folder / "conductance.txt", ndmin=2)
    if data.shape[1] != 2 or len(data) < 20 or len(rows) != len(levels):
        raise BenchError("device sweep incomplete")
    capacitance = np.array(rows, dtype=float)
    device = sheu.extract(data[:, 0] - level, data[:, 1] / 1e-3, capacitance[:, 0] - level,
                          capacitance[:, 1], capacitance[:, 2], vdd - level)
    slope = sheu.slope_factor(data[:, 0] - level, data[:, 1] / 1e-3, device.threshold, thermal)
    return device, slope


def transient_deck(header, netlist, vdd, vcm, fall, wave, step):
    edge = f"PWL(0 {vdd} {EDGE} {vdd} {EDGE + 0.1e-9} 0)"
    return f"""S_rst pedestal in reset, driver fall={fall}
.include {header}
.include {netlist}
{SUBCELLS}
{core_copy(fall)}
{reset_circuit(vdd, vcm, edge)}
.control
set num_threads=1
set wr_singlescale
save v(GRST) v(X)
tran {step} {STOP}
wrdata {wave} v(GRST) v(X)
.endc
.end
"""


def waves(path):
    """Time, gate and X from a transient that reached its stop time."""
    if not path.is_file():
        raise BenchError(f"no waveform {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise BenchError(f"{path.name} is unreadable") from None
    if data.shape[1] != 3 or len(data) < 100 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} is incomplete")
    if data[-1, 0] < 0.999 * STOP:
        raise BenchError(f"{path.name} stops at {data[-1, 0]:.3g} s")
    return data[:, 0], data[:, 1], data[:, 2]


def held_step(time, gate, hold, vdd):
    """X's step from before the edge to the moment the gate is low, leakage drift removed.

    Once S_rst is off, gate tunnelling and junction leakage move X at a steady rate.
    That rate is read from SETTLED after the gate reaches 10 mV until STOP and taken
    back to the moment it got there.
    """
    if abs(float(np.interp(EDGE - 20e-9, time, gate)) - vdd) > 0.01:
        raise BenchError("the gate was not at the supply before the edge")
    low = np.nonzero((time > EDGE) & (gate < 0.01))[0]
    if len(low) == 0:
        raise BenchError("the gate did not fall to 10 mV")
    reached = float(time[low[0]])
    start = reached + SETTLED
    if STOP - 20e-9 - start < 0.2e-6:
        raise BenchError("too little time after the gate fell to read the drift")
    window = (time >= start) & (time <= STOP - 20e-9)
    drift, _ = np.polyfit(time[window], hold[window], 1)
    after = float(np.interp(start, time, hold)) - drift * SETTLED
    return after - float(np.interp(EDGE - 20e-9, time, hold)), float(drift)


def main():
    try:
        header, netlist, folder, vdd, vcm, temp = environment()
        folder.mkdir(parents=True, exist_ok=True)
        thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
        deck = folder / "sheu_ac.spice"
        deck.write_text(ac_deck(header, netlist, vdd, vcm))
        found = re.search(r"^level (\S+)$", run(deck, folder), re.M)
        if not found:
            raise BenchError("the AC run printed no operating point")
        level = float(found.group(1))
        if not abs(level - vcm) < 0.1:
            raise BenchError(f"X sits at {level} V in reset")
        load, branches, (resistance, output, loop) = surroundings(folder)
        device, slope = parameters(header, folder, vdd, level, thermal)
    except (BenchError, ValueError, RuntimeError) as error:
        print(f"sheu: {error}", file=sys.stderr)
        return 1
    print(f"level_mv = {level * 1e3:.3f}")
    print(f"beta_ua_v2 = {device.switch.beta * 1e6:.2f}")
    print(f"vte_v = {device.threshold:.4f}")
    print(f"cg_ff = {device.switch.gate_capacitance * 1e15:.4f}")
    print(f"cov_ff = {device.switch.overlap * 1e15:.4f}")
    print(f"slope_n = {slope:.3f}")
    print(f"load_pf = {load * 1e12:.4f}")
    for k, branch in enumerate(branches, 1):
        print(f"branch{k}_pf = {branch.capacitance * 1e12:.4f}")
        print(f"branch{k}_kohm = {branch.resistance * 1e-3:.3f}")
    print(f"rout_kohm = {resistance * 1e-3:.3f}")
    print(f"cout_pf = {output * 1e12:.4f}")
    print(f"loop_mhz = {loop / (2 * math.pi) * 1e-6:.4f}")

    failed = []
    for name, fall in RATES.items():
        try:
            deck = folder / f"sheu_{name}.spice"
            wave = folder / f"wave_{name}.txt"
            deck.write_text(transient_deck(header, netlist, vdd, vcm, fall, wave.name, STEPS[name]))
            wave.unlink(missing_ok=True)
            run(deck, folder)
            time, gate, hold = waves(wave)
            simulated, drift = held_step(time, gate, hold, vdd)
            rate = sheu.fall_rate(time, gate, level + device.threshold, vdd)
            low = float(gate[-1])
            computed = sheu.full_fall(device.switch, vdd, low, level, device.threshold, slope, thermal,
                                      rate, load, output, resistance, branches, loop)
            strong = sheu.full_fall(device.switch, vdd, low, level, device.threshold, slope, STEEP,
                                    rate, load, output, resistance, branches, loop)
            error = sheu.percent_error(computed, simulated)
        except (BenchError, ValueError, RuntimeError) as problem:
            print(f"sheu: {name}: {problem}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"rate_{name}_v_us = {rate * 1e-6:.3f}")
        print(f"drift_{name}_uv_us = {drift:.3f}")
        print(f"simulated_{name}_uv = {simulated * 1e6:.3f}")
        print(f"computed_{name}_uv = {computed * 1e6:.3f}")
        print(f"strong_{name}_uv = {strong * 1e6:.3f}")
        print(f"error_{name}_pct = {error:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""S_rst charge injection: ngspice against the Sheu analysis at three driver fall rates."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from analysis import sheu  # noqa: E402

# S_rst as drawn in the core
SWITCH = "w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u"

# X side at the end of reset: Cf' straight to VCM, Cin to the diode, whose
# small-signal resistance at 8 units is about 3 kOhm.
FEEDBACK = 0.543e-12
INPUT = 4e-12
DIODE = 3e3

# VOUT side: the op-amp's output as 1/gm2 of its second stage (3.8 kOhm from an
# operating point of spice/opamp.spice as a follower at tt) and its 1.5 pF load. The reset
# loop, narrowed by its extra Miller capacitor, is slow next to the fall, so the
# output is a plain RC here.
OUTPUT_RESISTANCE = 3.8e3
OUTPUT_LOAD = 1.5e-12

# Driver fall parameter for each rate
RATES = {"slow": 0.25, "mid": 2, "fast": 32}

EDGE = 1e-6
STOP = 3e-6
STEP = 0.2e-9


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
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
    except ValueError as error:
        raise BenchError(f"unreadable supply or VCM: {error}") from None
    if not (0.5 < vdd < 2 and 0 < vcm < vdd):
        raise BenchError(f"supply {vdd} or VCM {vcm} out of range")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"]), vdd, vcm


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


def device_deck(header, vdd, vcm, levels):
    gates = " ".join(f"{v:.4f}" for v in levels)
    return f"""S_rst device parameters
.include {header}
VG G 0 {vdd} AC 1
VD D 0 {vcm + 1e-3}
VS S 0 {vcm}
XS D G S 0 sg13_lv_nmos {SWITCH}
.control
set num_threads=1
set wr_singlescale
dc VG 0 {vdd} 5m
wrdata conductance.txt -i(VD)
alter VD dc={vcm}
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


def transient_deck(header, netlist, vdd, vcm, fall, wave):
    return f"""S_rst pedestal, driver fall={fall}
.include {header}
.include {netlist}
VDD VDD 0 {vdd}
VCM CM 0 {vcm}

* NB as the bias block gives it
IB VDD NB 1u
XNB NB NB 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RST from a buffer
VIN INS 0 PWL(0 {vdd} {EDGE} {vdd} {EDGE + 0.1e-9} 0)
RIN INS IN 1k
CIN IN 0 5f
XD VDD 0 NB IN 0 G GB driver fall={fall}

* S_rst between X and the op-amp output
XS X G VO 0 sg13_lv_nmos {SWITCH}
CF X CM {FEEDBACK}
CI X D {INPUT}
RD D CM {DIODE}
CS VO 0 {OUTPUT_LOAD}
RS VO CM {OUTPUT_RESISTANCE}

.control
set num_threads=1
set wr_singlescale
save v(G) v(X)
tran {STEP} {STOP}
wrdata {wave} v(G) v(X)
.endc
.end
"""


def parameters(header, folder, vdd, vcm):
    """beta, V_TE, C_G and the overlap of S_rst at the bench's source level.

    The same instance is biased at VCM on both sides. A DC sweep of the gate with
    1 mV across the channel gives its conductance, and a 1 MHz AC run at each of
    49 gate levels gives the drain and source capacitance to the gate.
    """
    levels = np.linspace(0, vdd, 49)
    deck = folder / "sheu_device.spice"
    deck.write_text(device_deck(header, vdd, vcm, levels))
    (folder / "conductance.txt").unlink(missing_ok=True)
    log = run(deck, folder)
    rows = [line.split()[1:4] for line in log.splitlines() if line.startswith("cap ")]
    if not (folder / "conductance.txt").is_file():
        raise BenchError("no conductance sweep")
    data = np.loadtxt(folder / "conductance.txt", ndmin=2)
    if data.shape[1] != 2 or len(data) < 20 or len(rows) != len(levels):
        raise BenchError("device sweep incomplete")
    capacitance = np.array(rows, dtype=float)
    return sheu.extract(data[:, 0] - vcm, data[:, 1] / 1e-3, capacitance[:, 0] - vcm,
                        capacitance[:, 1], capacitance[:, 2], vdd - vcm)


def compare(device, time, gate, hold, vdd, vcm):
    """Fall rate, ngspice pedestal, computed pedestal and its channel part."""
    rate = sheu.fall_rate(time, gate, vcm + device.threshold, vdd)
    before = float(np.interp(EDGE - 20e-9, time, hold))
    after = float(np.interp(STOP - 20e-9, time, hold))
    low = float(np.interp(STOP - 20e-9, time, gate))
    if abs(float(np.interp(EDGE - 20e-9, time, gate)) - vdd) > 0.01 or low > 0.05:
        raise BenchError("the gate did not swing rail to rail")
    branch = sheu.Branch(INPUT, DIODE)
    computed = sheu.pedestal(device.switch, vdd, vcm, device.threshold, low, rate, FEEDBACK,
                             OUTPUT_LOAD, OUTPUT_RESISTANCE, branch)
    channel, _ = sheu.general(device.switch, vdd - vcm - device.threshold, rate, FEEDBACK,
                              OUTPUT_LOAD, OUTPUT_RESISTANCE, branch)
    return rate, after - before, computed, channel


def main():
    try:
        header, netlist, folder, vdd, vcm = environment()
        folder.mkdir(parents=True, exist_ok=True)
        device = parameters(header, folder, vdd, vcm)
    except (BenchError, ValueError, RuntimeError) as error:
        print(f"sheu: {error}", file=sys.stderr)
        return 1
    print(f"beta_ua_v2 = {device.switch.beta * 1e6:.2f}")
    print(f"vte_v = {device.threshold:.4f}")
    print(f"cg_ff = {device.switch.gate_capacitance * 1e15:.4f}")
    print(f"cov_ff = {device.switch.overlap * 1e15:.4f}")

    failed = []
    for name, fall in RATES.items():
        try:
            deck = folder / f"sheu_{name}.spice"
            wave = folder / f"wave_{name}.txt"
            deck.write_text(transient_deck(header, netlist, vdd, vcm, fall, wave.name))
            wave.unlink(missing_ok=True)
            run(deck, folder)
            rate, simulated, computed, channel = compare(device, *waves(wave), vdd, vcm)
            error = sheu.percent_error(computed, simulated)
        except (BenchError, ValueError, RuntimeError) as problem:
            print(f"sheu: {name}: {problem}", file=sys.stderr)
            failed.append(name)
            continue
        overdrive = vdd - vcm - device.threshold
        print(f"rate_{name}_v_us = {rate * 1e-6:.3f}")
        print(f"drive_{name} = {overdrive * math.sqrt(device.switch.beta / (rate * (FEEDBACK + INPUT))):.3f}")
        print(f"simulated_{name}_uv = {simulated * 1e6:.3f}")
        print(f"computed_{name}_uv = {computed * 1e6:.3f}")
        print(f"channel_{name}_uv = {channel * 1e6:.3f}")
        print(f"error_{name}_pct = {error:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

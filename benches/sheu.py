"""Charge injection of S_rst: ngspice against the Sheu analysis at three driver fall rates."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from analysis import sheu  # noqa: E402

# S_rst and its surroundings at the end of reset
SWITCH = "w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u"
HOLD_CAPACITANCE = 4.5e-12      # Cin + Cf' on X
DIODE_RESISTANCE = 3e3          # diode at 8 units, in series with Cin
SOURCE_CAPACITANCE = 1.5e-12    # VOUT load
SOURCE_RESISTANCE = 10e3        # op-amp output
RATES = {"slow": 0.25, "mid": 1, "fast": 4}     # driver fall parameter
EDGE = 1e-6                     # IN falls here
STOP = 3e-6


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"sheu: {', '.join(missing)} not set")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
            float(os.environ.get("SIGNOFF_VCM", "0.3")))


def run(deck, folder):
    """Run one deck, return its log; a failed run or an error line stops the bench."""
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"sheu: ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "error =" not in line.lower():
            raise SystemExit(f"sheu: {deck.name}: {line.strip()}")
    return result.stdout


def waves(path):
    """Time, gate and X from a transient that must have reached its stop time."""
    if not path.is_file():
        raise SystemExit(f"sheu: no waveform {path.name}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3 or data[-1, 0] < 0.999 * STOP or not np.all(np.isfinite(data)):
        raise SystemExit(f"sheu: {path.name} is incomplete")
    return data[:, 0], data[:, 1], data[:, 2]


def device_deck(header, vdd, vcm):
    levels = " ".join(f"{v:.4f}" for v in np.linspace(0, vdd, 49))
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
foreach vg {levels}
  alter VG dc=$vg
  ac lin 1 1meg 1meg
  let cd = imag(i(VD))/(2*pi*1e6)
  let cs = imag(i(VS))/(2*pi*1e6)
  echo "cap $vg $&cd $&cs"
end
.endc
.end
"""


def transient_deck(header, netlist, vdd, vcm, fall):
    return f"""S_rst pedestal, driver fall={fall}
.include {header}
.include {netlist}
VDD VDD 0 {vdd}
VCM CM 0 {vcm}

* NB as the bias block gives it
IB VDD NB 1u
XNB NB NB 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* phase input from a buffer
VIN INS 0 PWL(0 {vdd} {EDGE} {vdd} {EDGE + 2e-9} 0)
RIN INS IN 1k
XD VDD 0 NB IN 0 G GB driver fall={fall}

* S_rst between X and the op-amp output
XS X G VO 0 sg13_lv_nmos {SWITCH}
CL X XD {HOLD_CAPACITANCE}
RD XD CM {DIODE_RESISTANCE}
CS VO 0 {SOURCE_CAPACITANCE}
RS VO CM {SOURCE_RESISTANCE}

.control
set num_threads=1
set wr_singlescale
tran 0.2n {STOP}
wrdata wave_{fall}.txt v(G) v(X)
.endc
.end
"""


def main():
    header, netlist, folder, vdd, vcm = environment()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"sheu: missing {path}")

    # Device parameters at this corner
    deck = folder / "sheu_device.spice"
    deck.write_text(device_deck(header, vdd, vcm))
    (folder / "conductance.txt").unlink(missing_ok=True)
    log = run(deck, folder)
    rows = [[float(x) for x in line.split()[1:4]] for line in log.splitlines() if line.startswith("cap ")]
    data = np.loadtxt(folder / "conductance.txt")
    if data.ndim != 2 or len(data) < 20 or len(rows) < 10:
        raise SystemExit("sheu: device sweep incomplete")
    gate, current = data[:, 0], data[:, 1]
    capacitance = np.array(rows)
    device = sheu.extract(gate - vcm, current / 1e-3, capacitance[:, 0] - vcm,
                          capacitance[:, 1], capacitance[:, 2], vdd - vcm)
    print(f"beta_ma_v2 = {device.switch.beta * 1e3:.4f}")
    print(f"vth_v = {device.threshold:.4f}")
    print(f"cg_ff = {device.switch.gate_capacitance * 1e15:.4f}")
    print(f"cov_ff = {device.switch.overlap * 1e15:.4f}")

    # Pedestal at three fall rates
    for name, fall in RATES.items():
        deck = folder / f"sheu_{name}.spice"
        deck.write_text(transient_deck(header, netlist, vdd, vcm, fall))
        (folder / f"wave_{fall}.txt").unlink(missing_ok=True)
        run(deck, folder)
        time, gate, hold = waves(folder / f"wave_{fall}.txt")
        rate = sheu.fall_rate(time, gate, vcm + device.threshold, vdd)
        simulated = np.interp(0.99 * STOP, time, hold) - np.interp(0.98 * EDGE, time, hold)
        computed = sheu.pedestal(device.switch, vdd, vcm, device.threshold, np.interp(0.99 * STOP, time, gate),
                                 rate, HOLD_CAPACITANCE, SOURCE_CAPACITANCE, SOURCE_RESISTANCE,
                                 DIODE_RESISTANCE)
        print(f"rate_{name}_v_us = {rate * 1e-6:.4f}")
        print(f"simulated_{name}_uv = {simulated * 1e6:.3f}")
        print(f"computed_{name}_uv = {computed * 1e6:.3f}")
        print(f"error_{name}_pct = {sheu.percent_error(computed, simulated):.2f}")


if __name__ == "__main__":
    main()

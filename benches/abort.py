#!/usr/bin/env python3
"""Abort bench: RST_N or EN falls 1 us into HOLD; the held output must stay put for 100 ns."""

import re
import subprocess
import sys
from pathlib import Path

from spice_run import environment, run_deck

ROOT = Path(__file__).resolve().parent.parent
VVP_PATH = "$ROOT/build/rtl/phasegen.vvp"

# The logic is compiled with one blanked conversion instead of four, which halves the run
# and leaves the order of HOLD and the switches alone. HOLD then rises 17 us into the run.
BLANK = 1
ABORT_US = 18.0
STOP_US = 18.4

CIRCUIT = """\
* Supply ramp through the package resistance
Vsup sup 0 PWL(0 0 1u {{vdd}})
Rsup sup vdd 10

* 500 kHz clock, 5 ns edges
Vclk clksrc 0 PULSE(0 {{vdd}} 1u 5n 5n 995n 2u)
Rclk clksrc clk 200

* Reset released at 2.5 us, between clock edges, EN with the supply, then {pin}
* falling 1 us into HOLD
Vrst rstsrc 0 PWL(0 0 2.5u 0 2.505u {{vdd}}{rst_abort})
Rrst rstsrc rstn 1k
Ven ensrc 0 PWL(0 0 1u {{vdd}}{en_abort})
Ren ensrc en 1k

* Trim code 0
Rt5 t5 0 1k
Rt4 t4 0 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

* VCM reference through 10 kOhm
Vref ref 0 {{vcm}}
Rref ref vcm 10k

Xdut vdd 0 vcm vout clk rstn en t5 t4 t3 t2 t1 t0 hold oshtrim
Xload vout 0 cap_cmim w=31.6u l=31.6u

.control
set num_threads=1
save v(vdd) v(vout) v(hold) v(xdut.rstl) v(xdut.enl)
tran 5n {stop}u uic
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
let tend = time[length(time) - 1]

let rise = -1
let fall = -1
let tswitch = -1
let tbias = -1
meas tran rise when v(hold)=$&half rise=1 td=10u
meas tran fall when v(hold)=$&half fall=1 td=10u
meas tran tswitch when v(xdut.rstl)=$&half rise=1 td={abort}u
meas tran tbias when v(xdut.enl)=$&half fall=1 td={abort}u

* HOLD must have been high for most of a period when the pin fell
let held = -1
if (rise > 0) & (fall > rise + 0.9u) & (fall < {abort_check}u) & (tend > {stop_check}u)
  let tread = fall - 20n
  let tafter = fall + 100n
  meas tran held find v(vout) at=$&tread
  meas tran high max v(vout) from=$&fall to=$&tafter
  meas tran low min v(vout) from=$&fall to=$&tafter
end
if held > 0
  let move = 1000 * (high - held)
  if held - low > high - held
    let move = 1000 * (held - low)
  end
  echo "abort_{name}_mv = $&move"
  if tswitch > fall
    let lead = (tswitch - fall) * 1e9
    echo "abort_switch_ns = $&lead"
  end
  if tbias > fall
    let lead = (tbias - fall) * 1e9
    echo "abort_bias_ns = $&lead"
  end
end
.endc
.end
"""

FIGURE = re.compile(r"^(abort_[a-z]+_(?:mv|ns)) = (\S+)\s*$", re.MULTILINE)


def build_logic(workdir):
    """Compiles the phase logic with one blanked conversion into the run folder."""
    vvp = workdir / f"phasegen_blank{BLANK}.vvp"
    command = ["iverilog", "-g2012", f"-Pphasegen_cosim.BLANK={BLANK}", "-o", str(vvp),
               "-s", "phasegen_cosim", str(ROOT / "rtl" / "phasegen_cosim.sv"),
               str(ROOT / "rtl" / "phasegen.sv")]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"iverilog failed: {run.stderr.strip()}")
    return vvp


def top_level(vvp):
    """The macro's top level, with the shorter blanking compiled in."""
    text = (ROOT / "spice" / "oshtrim.spice").read_text()
    if text.count(VVP_PATH) != 1:
        raise RuntimeError(f"spice/oshtrim.spice names {VVP_PATH} {text.count(VVP_PATH)} times, not once")
    return text.replace(VVP_PATH, str(vvp))


def deck(header, netlist, vvp, name):
    """One run, with RST_N (name "rst") or EN (name "en") falling 1 us into HOLD."""
    fall = f" {ABORT_US}u {{vdd}} {ABORT_US + 0.005}u 0"
    includes = f".include {ROOT / 'spice' / 'macro.spice'}"
    body = CIRCUIT.format(pin={"rst": "RST_N", "en": "EN"}[name], name=name,
                          rst_abort=fall if name == "rst" else "",
                          en_abort=fall if name == "en" else "",
                          abort=ABORT_US, stop=STOP_US,
                          abort_check=ABORT_US + 0.05, stop_check=STOP_US - 0.05)
    return "\n".join([f"Oshtrim abort bench, {name}", header, netlist, includes,
                      top_level(vvp), body])


def run(workdir, text, name):
    return FIGURE.findall(run_deck(workdir, f"abort_{name}", text))


def main():
    header, netlist, workdir = environment("abort")

    vvp = build_logic(workdir)

    # Icarus runs one co-simulation a process, so each pin gets its own run.
    needed = {"rst": ["abort_rst_mv", "abort_switch_ns"],
              "en": ["abort_en_mv", "abort_switch_ns", "abort_bias_ns"]}
    for name, figures in needed.items():
        found = run(workdir, deck(header, netlist, vvp, name), name)
        missing = [figure for figure in figures if figure not in {key for key, _ in found}]
        if missing:
            raise RuntimeError(f"the {name} run printed no {', '.join(missing)}")
        for key, value in found:
            print(f"{key} = {float(value):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError) as failure:
        sys.exit(f"abort bench: {failure}")

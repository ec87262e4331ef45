#!/usr/bin/env python3
"""Trim bench: read the macro at 30 C with code 0, set the code, then read at -20, 30 and 110 C."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import trim  # noqa: E402
from spice_run import environment, run_deck  # noqa: E402

READ_TIME_US = 21.98
TEMPERATURES = {"m20": -20.0, "30": 30.0, "110": 110.0}

CIRCUIT = """\
* Supply and VCM through their source resistances
Vsup sup 0 {{vdd}}
Rsup sup vdd 10
Vref ref 0 {{vcm}}
Rref ref vcm 10k
Ven ensrc 0 {{vdd}}
Ren ensrc en 1k

* Trim code pins
{code_pins}

Xdut vdd 0 vcm vout en rstl azl hil fbl t5 t4 t3 t2 t1 t0 macro
Xload vout 0 cap_cmim w=31.6u l=31.6u

.control
set num_threads=1
save v(vout) v(vcm)
tran 5n {stop}u
let vo = -1
let vc = -1
meas tran vo find v(vout) at={read}u
meas tran vc find v(vcm) at={read}u
if vo > 0
  let held = (vo - vc) * 1000
  echo "held_mv = $&held"
end
.endc
.end
"""


def deck(header, netlist, temp_c, code):
    header = re.sub(r"(?im)^\.temp\s+\S+", f".temp {temp_c:g}", header)
    if f".temp {temp_c:g}" not in header:
        raise RuntimeError("corner header has no .temp line")
    levels = trim.code_bits(code)
    pins = "\n".join(
        f"Vcode{bit} code{bit} 0 {{{'vdd' if level else '0'}}}\nRcode{bit} code{bit} t{bit} 1k"
        for bit, level in zip(range(5, -1, -1), levels))
    includes = f".include {ROOT / 'spice' / 'macro.spice'}"
    phases = (ROOT / "benches" / "phases.spice").read_text()
    body = CIRCUIT.format(code_pins=pins, stop=READ_TIME_US + 0.1, read=READ_TIME_US)
    return "\n".join([f"Oshtrim trim bench at {temp_c:g} C, code {code}", header, netlist,
                      includes, phases, body])


def held_mv(workdir, header, netlist, name, temp_c, code):
    log = run_deck(workdir, name, deck(header, netlist, temp_c, code))
    return trim.read_figure(log, "held_mv")


def main():
    header, netlist, workdir = environment("trim")

    reading = held_mv(workdir, header, netlist, "read_30c", 30.0, 0)
    code = trim.code_from_reading(reading, 30.0)
    print(f"reading_30c_mv = {reading:.4f}")
    print(f"code = {code}")

    for label, temp_c in TEMPERATURES.items():
        held = held_mv(workdir, header, netlist, f"trimmed_{label}", temp_c, code)
        print(f"error_{label}_c = {trim.error_c(held, temp_c):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, trim.TrimError, OSError) as failure:
        sys.exit(f"trim bench: {failure}")

#!/usr/bin/env python3
"""Ripple bench: held output with a 20 mV sine on the supply against a quiet supply."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import ripple  # noqa: E402
from spice_run import environment, run_deck  # noqa: E402

READ_TIME_US = 21.98
PEAK_V = 0.02

# Case name, frequency in Hz, phase in degrees against the phase clock's edges
CASES = [
    ("100k", 0.1e6, 0),
    ("300k", 0.3e6, 0),
    ("1m", 1e6, 0),
    ("1m90", 1e6, 90),
    ("3m", 3e6, 0),
    ("10m", 10e6, 0),
]

CIRCUIT = """\
* Supply through the package resistance
Vsup sup 0 {supply}
Rsup sup vdd 10

* VCM and EN through their source resistances
Vref ref 0 {{vcm}}
Rref ref vcm 10k
Ven ensrc 0 {{vdd}}
Ren ensrc en 1k

* Trim code 0
Rt5 t5 0 1k
Rt4 t4 0 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

Xdut vdd 0 vcm vout en rstl azl hil fbl t5 t4 t3 t2 t1 t0 macro
Xload vout 0 cap_cmim w=31.6u l=31.6u

.control
set num_threads=1
save v(vout) v(vcm)
tran 2n {stop}u 0 5n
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


def deck(header, netlist, title, supply):
    # The core, bias and front end come in the netlist, the core as extracted
    includes = f".include {ROOT / 'spice' / 'macro.spice'}"
    phases = (ROOT / "benches" / "phases.spice").read_text()
    body = CIRCUIT.format(supply=supply, stop=READ_TIME_US + 0.1, read=READ_TIME_US)
    return "\n".join([title, header, netlist, includes, phases, body])


def held_mv(workdir, header, netlist, name, title, supply):
    log = run_deck(workdir, name, deck(header, netlist, title, supply))
    return ripple.read_figure(log, "held_mv")


def main():
    header, netlist, workdir = environment("ripple")

    quiet = held_mv(workdir, header, netlist, "quiet", "Oshtrim ripple bench, quiet supply", "{vdd}")
    print(f"quiet_mv = {quiet:.4f}")

    held = {}
    for name, frequency, phase in CASES:
        supply = f"SIN({{vdd}} {PEAK_V:g} {frequency:g} 0 0 {phase:g})"
        title = f"Oshtrim ripple bench, {PEAK_V * 1e3:g} mV at {frequency / 1e6:g} MHz, {phase:g} degrees"
        held[name] = held_mv(workdir, header, netlist, f"ripple_{name}", title, supply)

    case_moves = ripple.moves(quiet, held)
    for name, move in case_moves.items():
        print(f"move_{name}_mv = {move:.4f}")
    _, size = ripple.worst(case_moves)
    print(f"worst_mv = {size:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ripple.RippleError, OSError) as failure:
        sys.exit(f"ripple bench: {failure}")

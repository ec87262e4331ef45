"""What the command benches share: the sign-off run's environment, one batch ngspice run and
the macro on the bench phase drive."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import trim  # noqa: E402

READ_TIME_US = 21.98
CELL_INCLUDE = re.compile(r"(?im)^\.include\s+spice/(bias|frontend|core)\.spice\s*$")

SOURCES = """\
* Supply, VCM and EN through their source resistances
Vsup sup 0 {vdd}
Rsup sup vdd 10
Vref ref 0 {vcm}
Rref ref vcm 10k
Ven ensrc 0 {vdd}
Ren ensrc en 1k
"""

CHAIN = """\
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


def environment(bench):
    """The header, netlist and run folder that signoff hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"{bench} bench: {missing} is not set")
    return header, netlist, workdir


ERROR = re.compile(r"(?m)^\s*(Error|ERROR)\b(?!: measure)|Timestep too small|interrupted due to error")


def run_deck(workdir, name, text):
    """Writes NAME.sp in the run folder, runs ngspice on it there, keeps NAME.log and returns the
    log. A run that exits non-zero raises."""
    path = workdir / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path.name} (exit {result.returncode})")
    return log


def at_temperature(header, temp_c):
    """The corner header with its .temp line set to temp_c."""
    header, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp_c:g}", header)
    if count != 1:
        raise RuntimeError(f"corner header has {count} .temp lines, not one")
    return header


def code_pins(code):
    """Trim pins T5..T0 driven through 1 kOhm."""
    levels = trim.code_bits(code)
    return "\n".join(
        f"Vcode{bit} code{bit} 0 {{{'vdd' if level else '0'}}}\nRcode{bit} code{bit} t{bit} 1k"
        for bit, level in zip(range(5, -1, -1), levels))


def bench_body(name):
    """A bench deck of benches/ without its title line and the listed cells' includes, with its
    other includes made absolute, for a command bench that supplies the cells itself."""
    lines = (ROOT / "benches" / name).read_text().splitlines()[1:]
    body = []
    for line in lines:
        if CELL_INCLUDE.match(line):
            continue
        include = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if include and not Path(include.group(1)).is_absolute():
            line = f".include {ROOT / include.group(1)}"
        body.append(line)
    return "\n".join(body) + "\n"


def chain_deck(header, netlist, temp_c, code):
    """The macro on the bench phase drive at one temperature and trim code, read in the
    third hold period."""
    includes = f".include {ROOT / 'spice' / 'macro.spice'}"
    phases = (ROOT / "benches" / "phases.spice").read_text()
    body = CHAIN.format(code_pins=code_pins(code), stop=READ_TIME_US + 0.1, read=READ_TIME_US)
    return "\n".join([f"Oshtrim chain at {temp_c:g} C, code {code}",
                      at_temperature(header, temp_c), netlist, includes, phases, SOURCES, body])

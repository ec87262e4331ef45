"""What the command benches share: the sign-off run's environment and one batch ngspice run."""

import os
import subprocess
import sys
from pathlib import Path


def environment(bench):
    """The header, netlist and run folder that signoff hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"{bench} bench: {missing} is not set")
    return header, netlist, workdir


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

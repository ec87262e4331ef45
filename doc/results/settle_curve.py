"""Settling curve at slow from the settle bench's VOUT record (make settle-curve)."""

import re
import sys
from pathlib import Path

import numpy as np

COMMAND = "signoff sim signoff/oshtrim.toml settle --corner slow -j 1 --out build/settle-curve"
EDGE_US = 18.0
READ_US = 21.98
STEP_US = 0.025


class CurveError(Exception):
    pass


def only_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise CurveError(f"{len(found)} {what} lines, expected one")
    return found[0]


def read_record(path):
    """Time (s) and VOUT (V) columns that the bench's wrdata wrote."""
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CurveError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 100:
        raise CurveError(f"{path} has {data.shape} values, expected two columns of 100 rows or more")
    time, vout = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) <= 0):
        raise CurveError(f"{path} is not a finite record in rising time")
    if time[0] > EDGE_US * 1e-6 + 1e-12 or time[-1] < READ_US * 1e-6:
        raise CurveError(f"{path} covers {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, "
                         f"not {EDGE_US} to {READ_US} us")
    return time, vout


def curve(time, vout):
    """VOUT minus its value at the reading (mV) on a 25 ns grid from the amplify edge."""
    final = np.interp(READ_US * 1e-6, time, vout)
    grid_us = np.arange(0.0, (time[-1] * 1e6 - EDGE_US) + 1e-9, STEP_US)
    shifted = np.interp(EDGE_US * 1e-6 + grid_us * 1e-6, time, vout)
    return final, grid_us, (shifted - final) * 1e3


def main(argv):
    if len(argv) != 4:
        print("usage: settle_curve.py RUN_LOG OUT_FOLDER OUTPUT_CSV", file=sys.stderr)
        return 2
    log, folder, output = Path(argv[1]), Path(argv[2]), Path(argv[3])

    try:
        if not log.is_file():
            raise CurveError(f"{log} is missing")
        commit = only_match(r"^commit (\w+)$", log.read_text(), f"commit in {log}")

        # Code 0 at slow; the code runs sit in folders of their own
        runs = sorted(folder.glob("**/settle/slow/run.log"))
        if len(runs) != 1:
            raise CurveError(f"{len(runs)} settle runs at slow under {folder}, expected one")
        text = runs[0].read_text(errors="replace")
        settle_us = float(only_match(r"^settle_us = (\S+)\s*$", text, "settle_us"))
        bench_final = float(only_match(r"^final\s+=\s+(\S+)", text, "final"))

        time, vout = read_record(runs[0].parent / "settle_vout.txt")
        final, grid_us, error_mv = curve(time, vout)

        # The record must agree with the bench's own reading
        if abs(final - bench_final) > 20e-6:
            raise CurveError(f"record reads {final:.6f} V at {READ_US} us, "
                             f"the bench {bench_final:.6f} V")
    except (CurveError, ValueError) as error:
        print(f"settle_curve: {error}", file=sys.stderr)
        return 1

    lines = [f"# {COMMAND}, commit {commit} (make settle-curve), code 0, extracted core",
             f"# VOUT {final * 1e3:.3f} mV at {READ_US} us, settle_us = {settle_us:.4f}",
             "time_us,vout_minus_final_mv"]
    lines += [f"{t:.3f},{e:.4f}" for t, e in zip(grid_us, error_mv)]
    output.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

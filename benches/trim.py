#!/usr/bin/env python3
"""Trim bench: read the macro at 30 C with code 0, set the code, then read at -20, 30 and 110 C."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import trim  # noqa: E402
from spice_run import chain_deck, environment, run_deck  # noqa: E402

TEMPERATURES = {"m20": -20.0, "30": 30.0, "110": 110.0}


def held_mv(workdir, header, netlist, name, temp_c, code):
    log = run_deck(workdir, name, chain_deck(header, netlist, temp_c, code))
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

#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing, measured on a GDS file."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Layers (GDS layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

TIE_REACH_UM = 20.0


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float  # a line wider than this
    run_um: float  # over a parallel run longer than this
    space_um: float


WIDE_RULES = [
    WideRule("metal1_wide", "metal1", 0.3, 1.0, 0.22),
    WideRule("metal1_10um", "metal1", 10.0, 10.0, 0.6),
    *[WideRule(f"{name}_wide", name, 0.39, 1.0, 0.24) for name in ("metal2", "metal3", "metal4", "metal5")],
    *[WideRule(f"{name}_10um", name, 10.0, 10.0, 0.6) for name in ("metal2", "metal3", "metal4", "metal5")],
    WideRule("topmetal2_wide", "topmetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    """A layout that can't be measured."""


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} is unreadable: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, expected one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius_dbu, sides=64):
    """Polygon inscribed in a circle, so the reach it gives is never overstated."""
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / sides)),
                       round(radius_dbu * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def tie_violations(layout, cell):
    """Parts of N+ outside a well farther than 20 um from every substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return db.Region()
    if ties.is_empty():
        return nplus
    reach = ties.minkowski_sum(disc(TIE_REACH_UM / layout.dbu)).merged()
    return (nplus - reach).merged()


def wide_violations(layout, cell, rule):
    """Edge pairs closer than the rule's space beside a line wider than its width."""
    metal = region(layout, cell, METALS[rule.layer])
    half = round(rule.width_um / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.EdgePairs()
    space = round(rule.space_um / layout.dbu)
    run = round(rule.run_um / layout.dbu) + 1
    return metal.separation_check(wide, space, False, db.Region.Euclidian, None, run, None)


def measure(layout, cell):
    """Violations of every rule, by name, with the places of the first few."""
    found = {"lu_b": [polygon.bbox() for polygon in tie_violations(layout, cell).each()]}
    for rule in WIDE_RULES:
        found[rule.name] = [pair.bbox() for pair in wide_violations(layout, cell, rule).each()]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
        found = measure(layout, cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    total = 0
    for name, places in found.items():
        total += len(places)
        print(f"{name}_violations = {len(places)}")
        for box in places[:5]:
            print(f"  {name} at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) to "
                  f"({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um")
    print(f"violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())

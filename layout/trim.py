"""Trim: 63 capacitor units on T with a dummy ring and the bridge Cb to X, and a row of bit cells."""

from layout.kit import Sheet
from layout.rows import Channel, Row, via

UNIT = 1.77  # about 5 fF
PITCH = 3.6
BRIDGE = 6.0

# Columns of each bit in the rows of the 8 x 8 block, bottom row first
ROWS = [
    [5] * 8, [5] * 8, [5] * 8, [5] * 8,
    [4] * 8, [4] * 8,
    [3] * 8,
    [2, 2, 2, 2, 1, 1, 0, None],
]


def capacitors(layout):
    sheet = Sheet(layout, "trim_array")
    unit = sheet.pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    at = lambda k: k * PITCH  # noqa: E731
    ports = {}

    # Units, dummies one pitch outside
    places = {}
    for row, bits in enumerate(ROWS):
        for column, bit in enumerate(bits):
            if bit is not None:
                sheet.place(unit, at(column), at(row))
                places[(column, row)] = bit
    ring = [(c, r) for c in range(-1, 9) for r in range(-1, 9) if not (0 <= c < 8 and 0 <= r < 8)]
    for column, row in ring:
        sheet.place(unit, at(column), at(row))

    # T on one TopMetal1 sheet over the 63 units
    sheet.box("TopMetal1", -0.02, -0.02, at(7) + UNIT + 0.02, at(7) + UNIT + 0.02)

    # Bottom plates joined along each run of one bit
    for (column, row), bit in places.items():
        if places.get((column + 1, row)) == bit:
            sheet.box("Metal5", at(column) + UNIT, at(row) - 0.6, at(column + 1), at(row) + UNIT + 0.6)

    # Bit lines out on Metal4 under the dummies: west from each row's first unit, north for
    # the two short runs of the top row
    drop = sheet.pcell("via_stack", b_layer="Metal4", t_layer="Metal5", vn_columns=1, vn_rows=1)
    west = at(-1) - 3.0
    lines = {}
    for row, bits in enumerate(ROWS):
        sheet.place(drop, at(0) + UNIT / 2, at(row) + UNIT / 2)
        sheet.box("Metal4", west, at(row) + UNIT / 2 - 0.15, at(0) + UNIT / 2 + 0.145, at(row) + UNIT / 2 + 0.15)
        lines.setdefault(bits[0], []).append(at(row) + UNIT / 2)
    north = at(9) + 3.0
    for column in (4, 6):
        bit = ROWS[7][column]
        sheet.place(drop, at(column) + UNIT / 2, at(7) + UNIT / 2)
        sheet.box("Metal4", at(column) + UNIT / 2 - 0.15, at(7) + UNIT / 2 - 0.145, at(column) + UNIT / 2 + 0.15, north)
        ports[f"B{bit}"] = ("Metal4", at(column) + UNIT / 2 - 0.15, north - 0.5, at(column) + UNIT / 2 + 0.15, north)

    # Rows of one bit joined west of the ring and brought out at the top, next to the bit
    # cells. The lowest bit runs nearest the ring, so no line crosses another bit's rows.
    for bit, heights in lines.items():
        low = min(heights)
        x = west - 1.0 - 0.8 * (bit - 2)
        for y in heights:
            sheet.box("Metal4", x - 0.15, y - 0.15, west, y + 0.15)
        sheet.box("Metal4", x - 0.15, low - 0.15, x + 0.15, north)
        ports[f"B{bit}"] = ("Metal4", x - 0.15, north - 0.5, x + 0.15, north)

    # T out through the empty place at the top right, down to Metal4 and east
    tap = sheet.pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vt1_columns=1, vt1_rows=1)
    t_at = (at(7) + UNIT / 2, at(7) + UNIT / 2)
    sheet.place(tap, *t_at)
    sheet.place(drop, *t_at)
    east = at(9) + 3.0
    sheet.box("Metal4", t_at[0] - 0.145, t_at[1] - 0.15, east, t_at[1] + 0.15)

    # Bridge to X: T on its bottom plate, X on its top plate
    bridge = sheet.pcell("cmim", w=f"{BRIDGE}u", l=f"{BRIDGE}u")
    bx, by = at(9) + 2.6 + 0.82 + 1.8, t_at[1] - BRIDGE / 2
    sheet.place(bridge, bx, by)
    sheet.place(drop, bx - 0.3, t_at[1])
    sheet.box("Metal4", east - 0.5, t_at[1] - 0.15, bx - 0.3, t_at[1] + 0.15)
    ports["T"] = ("Metal4", east - 0.5, t_at[1] - 0.15, east, t_at[1] + 0.15)
    ports["X"] = ("TopMetal1", bx + 1.0, by + 1.0, bx + BRIDGE - 1.0, by + BRIDGE - 1.0)

    # Dummies to VSS: each top plate grown to the TopMetal1 width and strapped out to a ring
    # of TopMetal1, each bottom plate strapped to a ring of Metal5
    inner, outer = at(-1) - 2.6, at(9) + 2.6
    for column, row in ring:
        x, y = at(column), at(row)
        sheet.box("TopMetal1", x + UNIT / 2 - 0.82, y + UNIT / 2 - 0.82, x + UNIT / 2 + 0.82, y + UNIT / 2 + 0.82)
        if column in (-1, 8):
            edge = inner if column == -1 else outer
            sheet.box("TopMetal1", edge, y + UNIT / 2 - 0.82, x + UNIT / 2, y + UNIT / 2 + 0.82)
            sheet.box("Metal5", edge, y + UNIT / 2 - 0.5, x + UNIT / 2, y + UNIT / 2 + 0.5)
        else:
            edge = inner if row == -1 else outer
            sheet.box("TopMetal1", x + UNIT / 2 - 0.82, edge, x + UNIT / 2 + 0.82, y + UNIT / 2)
            sheet.box("Metal5", x + UNIT / 2 - 0.5, edge, x + UNIT / 2 + 0.5, y + UNIT / 2)
    for layer, half in (("TopMetal1", 0.82), ("Metal5", 0.5)):
        sheet.box(layer, inner - half, inner - half, outer + half, inner + half)
        sheet.box(layer, inner - half, outer - half, outer + half, outer + half)
        sheet.box(layer, inner - half, inner - half, inner + half, outer + half)
        sheet.box(layer, outer - half, inner - half, outer + half, outer + half)
    for x, y in ((inner, inner), (outer, outer)):
        sheet.place(tap, x, y)
    ports["VSS"] = ("Metal5", inner - 0.5, inner - 0.5, inner + 0.5, inner + 0.5)
    return sheet, ports


# Bit cells north of the array: VSS rail, NMOS row, channel, PMOS row, VDD rail
BASE = 39.6
NROW = BASE + 1.4
FIRST = NROW + 1.3
PROW = FIRST + 5.1
VDD_RAIL = (PROW + 1.0, PROW + 2.2)
TOP = VDD_RAIL[1] + 0.3
BIT_TRACKS = ["STEP", "STEPB", "T", "N", "SB", "S", "B", "Y", "VCM"]
RESET_TRACKS = ["STEP", "STEPB", "TRST", "TOP", "TA", "TB", None, "Y", "VCM"]
THROUGH = ("STEP", "STEPB", "Y", "VCM")


def bit(layout, sign):
    """One bit: its select gate, an inverter, and the plate switches H (to Y) and L (to VSS).

    A low bit selects with the NAND of STEPB and Tk, the sign bit with the NOR of STEP and
    T5, since its plate steps when T5 is clear. Returns the cell, its width, and where Tk
    leaves and the bit line lands."""
    sheet = Sheet(layout, "trim_sign" if sign else "trim_bit")
    channel = Channel(sheet, FIRST, BIT_TRACKS)
    nmos = Row(sheet, "nmos", NROW, BASE + 0.8, "VSS")
    pmos = Row(sheet, "pmos", PROW, VDD_RAIL[0], "VDD")
    if sign:
        nmos.add(0.3, 0.13, ["VSS", "S"], "T")
        nmos.add(0.3, 0.13, ["S", "VSS"], "STEP")
        nmos.add(0.3, 0.13, ["VSS", "SB"], "S")
        pmos.add(0.5, 0.13, ["VDD", "N"], "STEP")
        pmos.add(0.5, 0.13, ["N", "S"], "T")
        pmos.add(0.5, 0.13, ["VDD", "SB"], "S")
    else:
        nmos.add(0.3, 0.13, ["VSS", "N"], "T")
        nmos.add(0.3, 0.13, ["N", "SB"], "STEPB")
        nmos.add(0.3, 0.13, ["VSS", "S"], "SB")
        pmos.add(0.5, 0.13, ["VDD", "SB"], "STEPB")
        pmos.add(0.5, 0.13, ["SB", "VDD"], "T")
        pmos.add(0.5, 0.13, ["VDD", "S"], "SB")
    nmos.add(0.3, 0.13, ["VSS", "B"], "SB")
    nmos.add(0.3, 0.13, ["B", "Y"], "S")
    channel.take(nmos)
    channel.take(pmos)

    # Tk up to the top edge on Metal3, the bit line up to its track on Metal4, both clear of
    # the PMOS leads
    tx, bx = pmos.end + 1.0, pmos.end + 2.2
    via(sheet, "Metal2", "Metal3", tx, channel.track["T"])
    sheet.box("Metal3", tx - 0.1, channel.track["T"], tx + 0.1, TOP)
    channel.extend("T", tx)
    land(sheet, bx, channel.track["B"])
    channel.extend("B", bx)
    width = max(nmos.end, bx + 0.3) + 0.5
    for net in THROUGH:
        channel.extend(net, 0.145)
        channel.extend(net, width - 0.145)
    channel.draw()
    return sheet, width, tx, (bx, channel.track["B"])


def land(sheet, x, y):
    """A Metal4 line onto a Metal2 track, the Metal3 between lengthened for M3.d."""
    via(sheet, "Metal2", "Metal4", x, y)
    sheet.box("Metal3", x - 0.145, y - 0.28, x + 0.145, y + 0.28)


def draw(layout):
    sheet = Sheet(layout, "trim")
    array, inner = capacitors(layout)
    sheet.place(array.cell, 0, 0)
    ports = {"X": inner["X"]}
    north = inner["B5"][4]
    lines = {k: (inner[f"B{k}"][1] + inner[f"B{k}"][3]) / 2 for k in range(6)}

    # Bit cells from bit 5 at the west, bit 5 straight above its line and the others east of
    # theirs. Bit lines jog east on Metal4 between the ring and the row, bit 0 lowest, so no
    # jog crosses another bit's line.
    plain, width, tx, (bx, by) = bit(layout, False)
    sign, *_ = bit(layout, True)
    start = round(lines[5] - bx, 2)
    for k in range(6):
        x = start + (5 - k) * width
        sheet.place(sign.cell if k == 5 else plain.cell, x, 0)
        level = north + 1.2 + 0.6 * k if k < 5 else by
        sheet.box("Metal4", lines[k] - 0.15, north - 0.5, lines[k] + 0.15, level + 0.15)
        sheet.box("Metal4", lines[k] - 0.15, level - 0.15, x + bx + 0.15, level + 0.15)
        sheet.box("Metal4", x + bx - 0.15, level - 0.15, x + bx + 0.15, by)
        ports[f"T{k}"] = ("Metal3", x + tx - 0.1, TOP - 0.5, x + tx + 0.1, TOP)

    # T reset switches, three in series, east of bit 0. T rises between the ring and the bridge and runs east well
    # below bit 0's jog, since every fF between T and a bit line adds to that bit's weight.
    x = start + 6 * width
    channel = Channel(sheet, FIRST, RESET_TRACKS)
    nmos = Row(sheet, "nmos", NROW, BASE + 0.8, "VSS", x=x)
    nmos.add(0.3, 0.13, ["VCM", "TB"], "TRST")
    nmos.add(0.3, 0.13, ["TB", "TA"], "TRST")
    nmos.add(0.3, 0.13, ["TA", "TOP"], "TRST")
    channel.take(nmos)
    tx, ty = nmos.end + 1.0, channel.track["TOP"]
    land(sheet, tx, ty)
    channel.extend("TOP", tx)
    east = tx + 1.0
    for net in THROUGH:
        channel.extend(net, x + 0.145)
    channel.extend("VCM", east - 0.145)
    channel.extend("TRST", east - 0.145)
    channel.draw()
    t_line = inner["T"]
    rise, level = t_line[3] + 0.9, north - 3.4
    sheet.box("Metal4", rise - 0.15, t_line[2], rise + 0.15, level + 0.15)
    sheet.box("Metal4", rise - 0.15, level - 0.15, tx + 0.15, level + 0.15)
    sheet.box("Metal4", tx - 0.15, level - 0.15, tx + 0.15, ty)
    ports["TRST"] = ("Metal2", east - 0.5, channel.track["TRST"] - 0.1, east, channel.track["TRST"] + 0.1)

    # Rails and ties along the whole row
    west = start
    sheet.box("Metal1", west, BASE, east, BASE + 0.8)
    sheet.place(sheet.pcell("ptap1", w=f"{east - west - 0.4:.2f}u", l="0.6u"), west + 0.2, BASE + 0.1)
    sheet.box("Metal1", west, VDD_RAIL[0], east, VDD_RAIL[1])
    sheet.place(sheet.pcell("ntap1", w=f"{east - west - 0.4:.2f}u", l="1u"), west + 0.2, VDD_RAIL[0] + 0.1)
    sheet.box("NWell", west, PROW - 0.75, east, TOP)
    ports["VSS"] = ("Metal1", west, BASE, west + 0.5, BASE + 0.8)
    ports["VDD"] = ("Metal1", west, VDD_RAIL[0], west + 0.5, VDD_RAIL[1])
    for net in THROUGH:
        y = channel.track[net]
        ports[net] = ("Metal2", west, y - 0.1, west + 0.5, y + 0.1)

    # Dummy ring up to the row's VSS rail on Metal5, west of bit 3's landing
    strap = start + 2 * width + 1.0
    sheet.box("Metal5", strap - 0.5, north - 0.9, strap + 0.5, BASE + 0.4)
    sheet.place(sheet.pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2),
                strap, BASE + 0.4)
    return sheet, ports

"""Trim capacitors: 63 units on T in rows by bit, a dummy ring, and the bridge Cb to X."""

from layout.kit import Sheet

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


def draw(layout):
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

    # Rows of one bit joined west of the ring, and brought out at the bottom
    for bit, heights in lines.items():
        low, high = min(heights), max(heights)
        x = west - 1.0 - 0.8 * (5 - bit)
        sheet.box("Metal4", x - 0.15, low - 0.15, west, low + 0.15)
        for y in heights:
            sheet.box("Metal4", x - 0.15, y - 0.15, west, y + 0.15)
        sheet.box("Metal4", x - 0.15, at(-2), x + 0.15, high + 0.15)
        ports[f"B{bit}"] = ("Metal4", x - 0.15, at(-2), x + 0.15, at(-2) + 0.5)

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

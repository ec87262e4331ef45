"""Capacitor array: Cin and Cf in a common centroid, Cg and Cfix beside it, dummy ring."""

from layout.kit import Sheet

UNIT = 18.2  # Cu, 0.5 pF
PITCH = 24.0
GAP = PITCH - UNIT
MARGIN = 0.6  # Metal5 bottom plate beyond the MIM
CG = 5.1
CFIX = 3.45


def draw(layout):
    """Returns the array cell and the places of its ports."""
    sheet = Sheet(layout, "array")
    unit = sheet.pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    up = lambda j: j * PITCH  # noqa: E731

    # 5 x 5 units, the middle 3 x 3 active with Cf in the centre
    for i in range(5):
        for j in range(5):
            sheet.place(unit, up(i), up(j))
    active = [(i, j) for i in (1, 2, 3) for j in (1, 2, 3)]
    centre = (2, 2)

    # X on TopMetal1 straps across every gap between active units, in the upper part of the gap
    for i, j in active:
        if (i + 1, j) in active:
            sheet.box("TopMetal1", up(i) + UNIT - 0.5, up(j) + 10.5, up(i + 1) + 0.5, up(j) + 16.5)
        if (i, j + 1) in active:
            sheet.box("TopMetal1", up(i) + 10.5, up(j) + UNIT - 0.5, up(i) + 16.5, up(j + 1) + 0.5)

    # D on Metal5 straps between the eight Cin units, in the lower part of each gap
    cin = [cell for cell in active if cell != centre]
    for i, j in cin:
        if (i + 1, j) in cin:
            sheet.box("Metal5", up(i) + UNIT, up(j) + 1.7, up(i + 1), up(j) + 7.7)
        if (i, j + 1) in cin:
            sheet.box("Metal5", up(i) + 1.7, up(j) + UNIT, up(i) + 7.7, up(j + 1))

    # Y from the centre's bottom plate down to Metal4 and out to the east, under the lower
    # part of Cin (3, 2) and its dummy, well away from X
    y_via = sheet.pcell("via_stack", b_layer="Metal4", t_layer="Metal5", vn_columns=2, vn_rows=4)
    y_at = (up(2) + UNIT - 1.0, up(2) + 3.0)
    sheet.place(y_via, *y_at)
    east = up(5) + 8.0
    sheet.box("Metal4", y_at[0] - 0.35, y_at[1] - 0.6, east, y_at[1] + 0.6)
    ports = {"Y": ("Metal4", east - 1.0, y_at[1] - 0.6, east, y_at[1] + 0.6)}

    # X out to the east on Metal3, under the upper part of the dummy beside unit (3, 2)
    x_via = sheet.pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1")
    x_at = (up(3) + UNIT + GAP / 2, up(2) + 13.5)
    sheet.place(x_via, *x_at)
    sheet.box("TopMetal1", up(3) + UNIT - 0.5, up(2) + 10.5, x_at[0] + 0.82, up(2) + 16.5)
    sheet.box("Metal3", x_at[0] - 0.35, x_at[1] - 0.6, east, x_at[1] + 0.6)
    ports["X"] = ("Metal3", east - 1.0, x_at[1] - 0.6, east, x_at[1] + 0.6)

    # D out to the west on Metal4, under the dummy beside unit (1, 2)
    d_via = sheet.pcell("via_stack", b_layer="Metal4", t_layer="Metal5", vn_columns=2, vn_rows=4)
    d_at = (up(1) - GAP / 2, up(2) + 4.7)
    sheet.box("Metal5", up(1) - GAP / 2 - 0.5, up(2) + 1.7, up(1), up(2) + 7.7)
    sheet.place(d_via, *d_at)
    west = -8.0
    sheet.box("Metal4", west, d_at[1] - 0.6, d_at[0] + 0.35, d_at[1] + 0.6)
    ports["D"] = ("Metal4", west, d_at[1] - 0.6, west + 1.0, d_at[1] + 0.6)

    # Dummies tied to VSS: each plate reaches out to a top-via stack on a Metal5 ring
    ring = [(i, j) for i in range(5) for j in range(5) if (i, j) not in active]
    tie = sheet.pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vt1_columns=2, vt1_rows=2)
    for i, j in ring:
        for di, dj in ((-1, 0), (1, 0), (0, -1), (0, 1)):
            if (i + di, j + dj) in [(a, b) for a in range(5) for b in range(5)]:
                continue
            cx = up(i) + UNIT / 2 + di * (UNIT / 2 + 3.6)
            cy = up(j) + UNIT / 2 + dj * (UNIT / 2 + 3.6)
            sheet.place(tie, cx, cy)
            if di:
                edge = up(i) + (UNIT if di > 0 else 0)
                sheet.box("TopMetal1", edge - di * 0.5, cy - 1.05, cx, cy + 1.05)
                sheet.box("Metal5", edge, cy - 1.05, cx, cy + 1.05)
            else:
                edge = up(j) + (UNIT if dj > 0 else 0)
                sheet.box("TopMetal1", cx - 1.05, edge - dj * 0.5, cx + 1.05, cy)
                sheet.box("Metal5", cx - 1.05, edge, cx + 1.05, cy)
    low, high = -4.6, up(4) + UNIT + 4.6
    for x1, y1, x2, y2 in ((low - 1.4, low - 1.4, high + 1.4, low + 1.4), (low - 1.4, high - 1.4, high + 1.4, high + 1.4),
                           (low - 1.4, low - 1.4, low + 1.4, high + 1.4), (high - 1.4, low - 1.4, high + 1.4, high + 1.4)):
        sheet.box("Metal5", x1, y1, x2, y2)
    ports["VSS"] = ("Metal5", low - 1.4, low - 1.4, low + 1.4, low + 1.4)
    return sheet, ports

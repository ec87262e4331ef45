"""Switch drivers of the core and its gates: S_rst's, S_az's and S_fb's drivers, one row of kit cells."""

import math

from layout.kit import Sheet
from layout.rows import Channel, Row, lift, via

# Driver rows and tracks
RAIL = 0.8
NROW = 1.4
# N1 and OUT reach their capacitors through top-metal stacks, which need a free track either side
TRACKS = ["N1", None, "OUT", None, "NB", "NC", "NW", "SO", "NS", "VSS", "IN", "WAIT", "OUTB", "S", "SB",
          "PS", "NP", "VDD"]
FIRST = 4.4
PROW = 14.0
VDD_RAIL = (15.6, 16.8)
HEIGHT = 17.2


def side(capacitance):
    """cmim side for a capacitance in F, on the 5 nm grid."""
    return round(math.sqrt(capacitance / 1.5e-3) * 1e6 / 0.005) * 0.005


def driver(layout, name, fall, delay):
    """One current-starved driver. fall sets the starved output NMOS, delay the capacitor on N1."""
    sheet = Sheet(layout, name)
    channel = Channel(sheet, FIRST, TRACKS)

    # NMOS row
    nmos = Row(sheet, "nmos", NROW, RAIL, "VSS", x=0.8)
    nmos.add(2.0, 8.0, ["VSS", "NC"], "NB")
    nmos.add(0.5, 0.13, ["NC", "N1"], "IN")
    nmos.add(0.5, 0.13, ["N1", "NW"], "WAIT")
    nmos.add(0.5, 0.13, ["NW", "VSS"], "OUT")
    nmos.add(0.3, 0.5, ["VSS", "NS"], "N1")
    nmos.add(0.3, 0.5, ["NS", "S"], "N1")
    nmos.add(0.3, 0.13, ["NS", "VDD"], "S")
    nmos.add(0.74, 0.13, ["VSS", "SB"], "S")
    nmos.add(0.74, 0.13, ["OUTB", "VSS"], "S")
    nmos.add(0.5, 0.13, ["OUT", "SO"], "SB")
    # XNS, 2 um fingers
    nmos.add(2.0 * fall, 2.0, ["VSS" if k % 2 else "SO" for k in range(fall + 1)], "NB", ng=fall)

    # PMOS row
    pmos = Row(sheet, "pmos", PROW, VDD_RAIL[0], "VDD", x=0.8)
    pmos.add(0.5, 0.13, ["VDD", "NP"], "IN")
    pmos.add(0.3, 1.0, ["NP", "N1"], "WAIT")
    pmos.add(0.3, 0.13, ["N1", "NP"], "OUT")
    pmos.add(0.5, 0.5, ["VDD", "PS"], "N1")
    pmos.add(0.5, 0.5, ["PS", "S"], "N1")
    pmos.add(0.3, 0.13, ["PS", "VSS"], "S")
    pmos.add(1.12, 0.13, ["VDD", "SB"], "S")
    pmos.add(1.12, 0.13, ["OUTB", "VDD"], "S")
    pmos.add(0.5, 0.13, ["VDD", "OUT"], "SB")
    channel.take(nmos)
    channel.take(pmos)

    # Rails reach their tracks at the left end
    channel.join("VSS", 0.4, RAIL / 2, "Metal1")
    lift(sheet, 0.4, sum(VDD_RAIL) / 2)
    channel.join("VDD", 0.4, sum(VDD_RAIL) / 2, "Metal3")

    # Load and delay capacitors over the right part of the NMOS row, bottom plates on VSS
    load, hold = side(100e-15), side(delay)
    out_y, n1_y = channel.track["OUT"], channel.track["N1"]
    cx = pmos.end + 3.2
    dx = cx + load + 2.0
    cy, dy = max(1.0, round(out_y - load / 2, 2)), max(1.0, round(n1_y - hold / 2, 2))
    sheet.place(sheet.pcell("cmim", w=f"{load:.3f}u", l=f"{load:.3f}u"), cx, cy)
    sheet.place(sheet.pcell("cmim", w=f"{hold:.3f}u", l=f"{hold:.3f}u"), dx, dy)
    sheet.box("Metal5", cx - 0.6, 0.3, dx + hold + 0.6, max(cy + load, dy + hold) + 0.6)
    top = sheet.pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vt1_columns=1, vt1_rows=1)
    sheet.place(top, cx - 2.0, out_y)
    sheet.box("TopMetal1", cx - 2.0, out_y - 0.82, cx + load / 2, out_y + 0.82)
    channel.extend("OUT", cx - 2.0)
    end = dx + hold + 2.0
    sheet.place(top, end, n1_y)
    sheet.box("TopMetal1", dx + hold / 2, n1_y - 0.82, end, n1_y + 0.82)
    channel.extend("N1", end)
    plate = sheet.pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    for x in (cx + 1.0, dx + hold - 0.5):
        sheet.place(plate, x, RAIL / 2)
    width = max(nmos.end, end + 0.82) + 0.6

    # Inputs and outputs at the left edge
    for net in ("IN", "WAIT", "OUT", "OUTB", "NB"):
        channel.extend(net, 0.145)
    channel.draw()

    # Rails with their ties
    sheet.box("Metal1", 0, 0, width, RAIL)
    sheet.place(sheet.pcell("ptap1", w=f"{width - 0.4:.3f}u", l="0.6u"), 0.2, 0.1)
    sheet.box("Metal1", 0, VDD_RAIL[0], width, VDD_RAIL[1])
    sheet.place(sheet.pcell("ntap1", w=f"{pmos.end:.3f}u", l="1u"), 0.6, VDD_RAIL[0] + 0.1)
    sheet.box("NWell", 0, PROW - 0.75, pmos.end + 1.0, VDD_RAIL[1] + 0.3)

    ports = {net: ("Metal2", 0, channel.track[net] - 0.1, 0.5, channel.track[net] + 0.1)
             for net in ("IN", "WAIT", "OUT", "OUTB", "NB")}
    ports["VSS"] = ("Metal1", 0, 0, 0.5, RAIL)
    ports["VDD"] = ("Metal1", 0, VDD_RAIL[0], 0.5, VDD_RAIL[1])
    sheet.width = width
    return sheet, ports

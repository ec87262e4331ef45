"""Switch drivers of the core and its gates: S_rst's, S_az's and S_fb's drivers, one row of kit cells."""

import math

from layout.kit import Sheet
from layout.rows import Channel, Row, lift, via

# Driver rows and tracks
RAIL = 0.8
NROW = 1.4
# N1 and OUT reach their capacitors through top-metal stacks, which need a free track beside them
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

    # Delay capacitor over the channel amid N1's own leads, to keep N1's wiring short. Its
    # top-metal stack may stand anywhere on N1's track, since no other PMOS lead comes down
    # that far.
    top = sheet.pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vt1_columns=1, vt1_rows=1)
    plate = sheet.pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    hold, n1_y = side(delay), channel.track["N1"]
    leads = [x for net, x, _ in nmos.leads + pmos.leads if net == "N1"]
    vx = round((min(leads) + max(leads)) / 2, 2)
    hx, hy = round(vx - hold / 2, 2), 5.6
    sheet.place(sheet.pcell("cmim", w=f"{hold:.3f}u", l=f"{hold:.3f}u"), hx, hy)
    sheet.place(top, vx, n1_y)
    sheet.box("TopMetal1", vx - 0.82, n1_y - 0.82, vx + 0.82, hy + min(hold, 2.0))
    sheet.box("Metal5", hx + hold - 0.4, 0.3, hx + hold + 0.6, hy)
    sheet.place(plate, hx + hold + 0.1, RAIL / 2)

    # Load capacitor over the right part of the NMOS row
    load, out_y = side(100e-15), channel.track["OUT"]
    cx = pmos.end + 3.2
    cy = max(1.0, round(out_y - load / 2, 2))
    sheet.place(sheet.pcell("cmim", w=f"{load:.3f}u", l=f"{load:.3f}u"), cx, cy)
    sheet.box("Metal5", cx - 0.6, 0.3, cx + load + 0.6, cy)
    sheet.place(top, cx - 2.0, out_y)
    sheet.box("TopMetal1", cx - 2.0, out_y - 0.82, cx + load / 2, out_y + 0.82)
    channel.extend("OUT", cx - 2.0)
    sheet.place(plate, cx + 1.0, RAIL / 2)
    width = max(nmos.end, cx + load + 0.6) + 0.6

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
    return sheet, ports


# Block: kit cells in a row at the bottom, the drivers stacked above, trunks on the left
GATES = [("Xfbgob", "sg13g2_o21ai_1", {"Y": "FBGOB", "A1": "RST", "A2": "STEP", "B1": "FB"}),
         ("Xfbgo", "sg13g2_inv_1", {"Y": "FBGO", "A": "FBGOB"}),
         ("Xstepb", "sg13g2_or3_1", {"X": "STEPB", "A": "RST", "B": "GAZ", "C": "GRST"}),
         ("Xstep", "sg13g2_inv_1", {"Y": "STEP", "A": "STEPB"}),
         ("Xhi", "sg13g2_or2_1", {"X": "HIF", "A": "HI", "B": "GAZ"})]
DRIVERS = [("Xdrst", 1, 80e-15, {"IN": "RST", "WAIT": "VSS", "OUT": "GRST", "NB": "NB"}),
           ("Xdaz", 8, 10e-15, {"IN": "AZ", "WAIT": "AZWAIT", "OUT": "GAZ", "NB": "NB"}),
           ("Xdfb", 8, 10e-15, {"IN": "FBGO", "WAIT": "VSS", "OUT": "GFB", "OUTB": "GFBB", "NB": "NB"})]
GATE_TRACKS = ["HIF", "HI", "FB", "STEPB", "STEP", "FBGO", "GAZ", "GRST", "RST", "FBGOB"]
TRUNKS = ["NB", "RST", "GRST", "AZ", "AZWAIT", "GAZ", "FBGO", "GFB", "GFBB", "STEP", "STEPB", "FB", "HI", "HIF"]
PORTS = ["VDD", "VSS", "NB", "RST", "AZ", "FB", "HI", "HIF", "GRST", "GAZ", "GFB", "GFBB", "STEP", "STEPB", "AZWAIT"]
SUPPLY = {"VSS": -1.5, "VDD": -3.5}
GATE_ROW = 6.5


def pins(cell):
    """Pin boxes of a kit cell by label, in um."""
    layout = cell.layout()
    boxes = [s.box for s in cell.shapes(layout.layer(8, 2)).each()]
    found = {}
    for text in cell.shapes(layout.layer(8, 25)).each():
        point = text.text.trans.disp
        for box in boxes:
            if box.contains(point):
                found[text.text.string] = (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
    return found


def draw(layout):
    sheet = Sheet(layout, "drivers")
    trunk = dict(SUPPLY)
    trunk.update({net: -5.0 - 0.8 * k for k, net in enumerate(TRUNKS)})
    reach = {net: 0.0 for net in trunk}

    def tap(net, x, y, layer):
        """From a Metal2 or Metal3 wire end at (x, y) west to the net's trunk."""
        tx = trunk[net]
        sheet.box(layer, tx - 0.145, y - 0.1, x, y + 0.1)
        if layer == "Metal2":
            via(sheet, "Metal2", "Metal4", tx, y)
            sheet.box("Metal3", tx - 0.145, y - 0.28, tx + 0.145, y + 0.28)
        else:
            via(sheet, "Metal3", "Metal4", tx, y)
        reach[net] = max(reach[net], y + 0.3)

    def supply(net, x, y1, y2):
        """A Metal1 rail from x west to its supply trunk."""
        tx = trunk[net]
        sheet.box("Metal1", tx - 0.75, y1, x, y2)
        sheet.place(sheet.pcell("via_stack", b_layer="Metal1", t_layer="Metal4", vn_columns=2, vn_rows=2),
                    tx, (y1 + y2) / 2)
        reach[net] = max(reach[net], y2)

    # Kit cells abutted on shared rails, pins down to Metal3 tracks below the row
    tracks = {net: 1.0 + 0.5 * k for k, net in enumerate(GATE_TRACKS)}
    span = {}
    x = 0.0
    for _, name, nets in GATES:
        cell = sheet.stdcell(name)
        sheet.place(cell, x, GATE_ROW)
        found = pins(cell)
        for pin, net in nets.items():
            x1, y1, x2, y2 = found[pin]
            px, py = round(x + (x1 + x2) / 2, 2), round(GATE_ROW + (y1 + y2) / 2, 2)
            sheet.box("Via1", px - 0.095, py - 0.095, px + 0.095, py + 0.095)
            sheet.box("Metal2", px - 0.1, py - 0.145, px + 0.1, py + 0.145)
            if name == "sg13g2_or2_1" and pin == "B":
                # B sits straight above A, so its lead steps aside first
                sheet.box("Metal2", px - 0.1, py - 0.1, px + 0.6, py + 0.1)
                px += 0.5
            sheet.box("Metal2", px - 0.1, tracks[net], px + 0.1, py + 0.1)
            via(sheet, "Metal2", "Metal3", px, tracks[net])
            low, high = span.get(net, (px, px))
            span[net] = (min(low, px), max(high, px))
        x += cell.bbox_per_layer(layout.layer(189, 4)).width() / 1000
    for net, (low, high) in span.items():
        if net in trunk:
            tap(net, high + 0.145, tracks[net], "Metal3")
        else:
            sheet.box("Metal3", low - 0.145, tracks[net] - 0.1, high + 0.145, tracks[net] + 0.1)
    supply("VSS", x, GATE_ROW - 0.22, GATE_ROW + 0.22)
    supply("VDD", x, GATE_ROW + 3.56, GATE_ROW + 4.0)

    # Drivers stacked above, inputs and outputs west to the trunks
    cells = {}
    y = GATE_ROW + 5.2
    for _, fall, delay, nets in DRIVERS:
        if (fall, delay) not in cells:
            cells[(fall, delay)] = driver(layout, f"driver_{fall}_{round(delay * 1e15)}", fall, delay)
        cell, ports = cells[(fall, delay)]
        sheet.place(cell.cell, 0, y)
        for pin, net in nets.items():
            layer, x1, y1, x2, y2 = ports[pin]
            tap(net, x1 + 0.2, y + (y1 + y2) / 2, layer)
        for net in ("VSS", "VDD"):
            layer, x1, y1, x2, y2 = ports[net]
            supply(net, x1 + 0.2, y + y1, y + y2)
        y += HEIGHT + 0.6

    # Trunks down to the ports on the bottom edge
    ports = {}
    for net, tx in trunk.items():
        half = 0.75 if net in SUPPLY else 0.15
        sheet.box("Metal4", tx - half, 0, tx + half, reach[net])
        if net in PORTS:
            ports[net] = ("Metal4", tx - half, 0, tx + half, 0.5)
    return sheet, ports

"""Op-amp: transistor rows along the bottom, capacitors above, rails on the top and bottom edges."""

from layout.kit import LAYERS, UM, Sheet

# Heights of the two device lines and of the routing channels, um
NMOS_Y = 4.0
PMOS_Y = 19.0
RAIL = 2.0
TOP = 186.0
EAST = 302.0

# Horizontal Metal4 tracks: channel A between the device lines, channel B above the PMOS line
TRACK = 0.5
VC_TRACK = 11.5
RSTC_TRACK = 12.7
SHIELD_TRACK = 13.9
PBS_TRACK = 15.1
PB_TRACK = 16.3
MX_TRACK = 27.6
M_TRACK = 28.8
OUT_TRACK = 30.0
DROP = 31.8  # via stacks up to the capacitors' top plates

# Metal2 buses inside the rows
BUS = 0.5
TAIL_BUS = 20.5
VC_BUS = 22.5
N1_BUS = 24.0
O1_BUS = 26.0
OUT_BUS = 21.0
LOW_BUS = 5.0     # N1 in the loads, OC in the second stage
MID_BUS = 6.8     # OUT in the cascode
O1_LINE = 8.5

CAP_Y = 35.0
CAP_PITCH = 75.0
CX = 71.55
CPBS = 55.86


def hline(sheet, layer, x1, x2, y, width):
    sheet.box(layer, x1, y - width / 2, x2, y + width / 2)


def vline(sheet, layer, x, y1, y2, width):
    sheet.box(layer, x - width / 2, y1, x + width / 2, y2)


def via(sheet, bottom, top, x, y, columns=1, rows=1):
    """A kit via stack centred at (x, y), with pads that meet the minimum areas of Metal2 to Metal4."""
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
    if top == "TopMetal1":
        params.update(vt1_columns=1, vt1_rows=1)
    sheet.place(sheet.pcell("via_stack", **params), x, y)
    layers = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    for layer in layers[layers.index(bottom):layers.index(top) + 1]:
        if layer in ("Metal2", "Metal3", "Metal4"):
            sheet.box(layer, x - 0.24, y - 0.24, x + 0.24, y + 0.24)
    if top == "TopMetal1":
        sheet.box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def well_tie(sheet, x1, y1, x2, y2):
    """An N+ tie drawn plainly: the kit's ntap1 adds an nBuLay that Magic extracts as a
    well of its own, apart from the transistors' NWell around it."""
    sheet.box("Activ", x1, y1, x2, y2)
    sheet.box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
    columns = max(1, int((x2 - x1 - 0.14 + 0.18) // 0.34))
    rows = max(1, int((y2 - y1 - 0.14 + 0.18) // 0.34))
    left = (x1 + x2) / 2 - (columns * 0.34 - 0.18) / 2
    bottom = (y1 + y2) / 2 - (rows * 0.34 - 0.18) / 2
    for i in range(columns):
        for j in range(rows):
            sheet.box("Cont", left + i * 0.34, bottom + j * 0.34, left + i * 0.34 + 0.16, bottom + j * 0.34 + 0.16)


def gate_contact(sheet, x, y):
    """A poly contact with a Metal1 pad wide enough for M1.d."""
    sheet.place(sheet.pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1), x, y)
    sheet.box("Metal1", x - 0.3, y - 0.08, x + 0.3, y + 0.08)


class Row:
    """One kit transistor of several fingers, whose strips and gates are wired one by one.

    strips names the net of each diffusion strip from the left, so a row of n fingers has
    n + 1 of them. Places are in um.
    """

    def __init__(self, sheet, kind, finger, length, strips, x, y):
        fingers = len(strips) - 1
        self.cell = sheet.pcell(kind, w=f"{finger * fingers:.3f}u", l=f"{length:.3f}u", ng=fingers)
        sheet.place(self.cell, x, y)
        self.sheet, self.nets, self.bottom, self.top = sheet, strips, y, y + finger
        metal = sorted({(s.box.left, s.box.right) for s in self.cell.each_shape(sheet.layout.layer(*LAYERS["Metal1"]))})
        self.x = [x + (left + right) / 2 / UM for left, right in metal]
        poly = sorted({(s.box.left, s.box.right) for s in self.cell.each_shape(sheet.layout.layer(*LAYERS["GatPoly"]))})
        self.poly = [(x + left / UM, x + right / UM) for left, right in poly]
        assert len(self.x) == len(strips) and len(self.poly) == fingers

    def centre(self, finger):
        return sum(self.poly[finger]) / 2

    def bar(self, fingers, side, gap=0.0, reach=(0.0, 0.0)):
        """Joins the gates of some fingers with a poly bar above or below the channel.
        gap lifts the bar off the fingers' ends; reach extends it west and east."""
        if side == "top":
            y1 = self.top + 0.18 + gap
            for finger in fingers:
                self.sheet.box("GatPoly", self.poly[finger][0], self.top, self.poly[finger][1], y1 + 0.3)
        else:
            y1 = self.bottom - 0.48 - gap
            for finger in fingers:
                self.sheet.box("GatPoly", self.poly[finger][0], y1, self.poly[finger][1], self.bottom)
        x1 = min(self.poly[f][0] for f in fingers) - reach[0]
        x2 = max(self.poly[f][1] for f in fingers) + reach[1]
        self.sheet.box("GatPoly", x1, y1, x2, y1 + 0.3)
        return y1 + 0.15

    def dummy(self, finger, side, strip):
        """Ties a dummy finger's gate to one of its own strips, so it is shorted whole."""
        if side == "top":
            y = self.top + 0.33
            self.sheet.box("GatPoly", self.poly[finger][0], self.top, self.poly[finger][1], y + 0.15)
        else:
            y = self.bottom - 0.33
            self.sheet.box("GatPoly", self.poly[finger][0], y - 0.15, self.poly[finger][1], self.bottom)
        x = self.centre(finger)
        gate_contact(self.sheet, x, y)
        self.sheet.box("Metal1", min(x, self.x[strip]) - 0.08, y - 0.08, max(x, self.x[strip]) + 0.08, y + 0.08)
        self.extend(strip, y)

    def extend(self, strip, y):
        """Runs a strip's Metal1 up or down to height y."""
        x = self.x[strip]
        self.sheet.box("Metal1", x - 0.08, min(y, self.bottom), x + 0.08, max(y, self.top))

    def tap(self, net, y):
        """Vias from every strip on net to the Metal2 bus at height y."""
        for strip, name in enumerate(self.nets):
            if name == net:
                via(self.sheet, "Metal1", "Metal2", self.x[strip], y)

    def strips(self, net):
        return [strip for strip, name in enumerate(self.nets) if name == net]


def draw(layout):
    """Returns the op-amp cell and the places of its ports."""
    sheet = Sheet(layout, "opamp")
    ports = {}

    # Input pair, both halves in one row on a well of its own (TAIL)
    # Pairs of fingers share a drain, so the halves go A B B A A B by pairs (A on INN).
    pair = Row(sheet, "pmos", 10.0, 0.4,
               ["TAIL", "TAIL", "N1", "TAIL", "O1", "TAIL", "O1", "TAIL", "N1", "TAIL", "N1", "TAIL", "O1", "TAIL", "TAIL"],
               4.0, PMOS_Y)
    inn = [1, 2, 7, 8, 9, 10]
    inp = [3, 4, 5, 6, 11, 12]
    inn_y = pair.bar(inn, "top", gap=0.32)
    inp_y = pair.bar(inp, "bottom", gap=0.32)
    pair.dummy(0, "top", 0)
    pair.dummy(13, "top", 14)
    inn_x = pair.centre(1) + 0.1
    gate_contact(sheet, inn_x, inn_y)
    via(sheet, "Metal1", "Metal2", inn_x, inn_y)
    hline(sheet, "Metal2", 0.0, inn_x + 0.15, inn_y, 0.3)
    ports["INN"] = ("Metal2", 0.0, inn_y - 0.15, 0.6, inn_y + 0.15)
    inp_x = pair.centre(3)
    gate_contact(sheet, inp_x, inp_y)
    via(sheet, "Metal1", "Metal2", inp_x, inp_y)
    hline(sheet, "Metal2", 0.0, inp_x + 0.15, inp_y, 0.3)
    ports["INP"] = ("Metal2", 0.0, inp_y - 0.15, 0.6, inp_y + 0.15)
    pair.tap("TAIL", TAIL_BUS)
    pair.tap("N1", N1_BUS)
    pair.tap("O1", O1_BUS)
    hline(sheet, "Metal2", pair.x[0] - 0.2, pair.x[-1] + 0.2, N1_BUS, BUS)
    hline(sheet, "Metal2", pair.x[0] - 0.2, pair.x[-1] + 0.2, O1_BUS, BUS)

    # Its well and tie on TAIL
    well_tie(sheet, 16.0, PMOS_Y, 17.0, PMOS_Y + 10.0)
    via(sheet, "Metal1", "Metal2", 16.5, TAIL_BUS)
    sheet.box("NWell", 3.69, PMOS_Y - 0.31, 17.3, PMOS_Y + 10.31)

    # Tail row: dummy, the cascode bias unit XMbp, 21 tail units, dummy, all on PB
    tail_nets = ["VC", "VC", "VDD"] + ["TAIL", "VDD"] * 10 + ["TAIL", "TAIL"]
    tail = Row(sheet, "pmos", 5.0, 5.0, tail_nets, 21.5, PMOS_Y)
    pb_y = tail.bar(range(1, 23), "bottom")
    tail.dummy(0, "top", 0)
    tail.dummy(23, "top", 24)
    for strip in tail.strips("VDD"):
        tail.extend(strip, PMOS_Y + 6.1)
    tail.tap("TAIL", TAIL_BUS)
    tail.tap("VC", VC_BUS)
    hline(sheet, "Metal2", pair.x[0] - 0.2, tail.x[-1] + 0.2, TAIL_BUS, BUS)
    hline(sheet, "Metal2", tail.x[0] - 0.2, tail.x[1] + 0.2, VC_BUS, BUS)

    # Park switch XMpk between the rows, gate below
    park = Row(sheet, "pmos", 0.5, 0.13, ["MX", "OUT"], 152.2, PMOS_Y)
    rstc_y = park.bar([0], "bottom", reach=(0.5, 0.0))
    park_gate = park.poly[0][0] - 0.35
    gate_contact(sheet, park_gate, rstc_y)
    park.extend(0, PMOS_Y + 3.5)
    park.extend(1, OUT_BUS)
    via(sheet, "Metal1", "Metal2", park.x[1], OUT_BUS)

    # Source row: dummy, 14 second-stage units, the diode XMd, dummy, all on PBS
    source_nets = ["VDD", "VDD"] + ["OUT", "VDD"] * 7 + ["PBS", "PBS"]
    source = Row(sheet, "pmos", 5.0, 5.0, source_nets, 155.0, PMOS_Y)
    pbs_y = source.bar(range(1, 17), "bottom", reach=(0.0, 0.5))
    source.dummy(0, "top", 0)
    for strip in source.strips("VDD"):
        source.extend(strip, PMOS_Y + 6.1)
    for strip in source.strips("PBS"):
        gate_contact(sheet, source.x[strip], pbs_y)
        source.extend(strip, pbs_y)
    source.tap("OUT", OUT_BUS)
    hline(sheet, "Metal2", park.x[1] - 0.2, source.x[-3] + 0.2, OUT_BUS, BUS)

    # VDD well, its tie along the top of both rows, and the VDD bus over it
    well_tie(sheet, 21.5, PMOS_Y + 6.0, 246.8, PMOS_Y + 7.0)
    sheet.box("NWell", 20.9, PMOS_Y - 0.31, 247.4, PMOS_Y + 7.5)
    hline(sheet, "Metal2", 20.0, EAST, PMOS_Y + 6.5, 1.0)
    for k in range(45):
        via(sheet, "Metal1", "Metal2", 22.0 + 5.0 * k, PMOS_Y + 6.5)

    # Mirror loads: M3 outside, M4 inside, four 5 um fingers each
    loads = Row(sheet, "nmos", 5.0, 4.0,
                ["VSS", "VSS", "N1", "VSS", "O1", "VSS", "O1", "VSS", "N1", "VSS", "VSS"], 2.0, NMOS_Y)
    n1_y = loads.bar(range(1, 9), "top")
    for strip in loads.strips("N1"):
        gate_contact(sheet, loads.x[strip], n1_y)
        loads.extend(strip, n1_y)
    loads.dummy(0, "bottom", 0)
    loads.dummy(9, "bottom", 10)
    loads.tap("N1", LOW_BUS)
    loads.tap("O1", O1_LINE)
    hline(sheet, "Metal2", loads.x[0], loads.x[-1], LOW_BUS, BUS)

    # Second stage
    stage = Row(sheet, "nmos", 6.0, 2.0, ["VSS", "VSS", "OC", "VSS", "OC", "VSS", "VSS"], 49.0, NMOS_Y)
    o1_y = stage.bar(range(1, 5), "top")
    stage.dummy(0, "bottom", 0)
    stage.dummy(5, "bottom", 6)
    o1_x = stage.centre(2)
    gate_contact(sheet, o1_x, o1_y)
    via(sheet, "Metal1", "Metal2", o1_x, o1_y)
    vline(sheet, "Metal2", o1_x, O1_LINE, o1_y, 0.3)
    stage.tap("OC", LOW_BUS)

    # Output cascode, four 5 um fingers, gate below
    cascode = Row(sheet, "nmos", 5.0, 0.5, ["OC", "OUT", "OC", "OUT", "OC"], 66.0, NMOS_Y)
    vc_y = cascode.bar(range(4), "bottom")
    cascode_gate = 68.8
    gate_contact(sheet, cascode_gate, vc_y)
    cascode.tap("OC", LOW_BUS)
    cascode.tap("OUT", MID_BUS)
    hline(sheet, "Metal2", stage.x[2] - 0.2, cascode.x[-1] + 0.2, LOW_BUS, BUS)
    hline(sheet, "Metal2", cascode.x[1] - 0.2, cascode.x[3] + 0.2, MID_BUS, BUS)

    # Zero resistor, lying along the line with O1 at its west end and M at its east end
    sheet.place(sheet.pcell("rppd", w="1u", l="22u"), 95.0, 6.0, rotation=1)
    via(sheet, "Metal1", "Metal2", 72.72, 6.5)
    vline(sheet, "Metal2", 72.72, 6.5, O1_LINE, 0.3)
    hline(sheet, "Metal2", loads.x[0], 72.87, O1_LINE, BUS)

    # Reset switch XMr
    reset = Row(sheet, "nmos", 4.0, 0.13, ["M", "MX"], 98.0, NMOS_Y)
    reset_y = reset.bar([0], "top", reach=(0.15, 0.15))
    reset_gate = reset.centre(0)
    gate_contact(sheet, reset_gate, reset_y)
    sheet.box("Metal1", 95.13, 6.42, reset.x[0] + 0.08, 6.58)
    sheet.box("Metal1", reset.x[1] - 0.08, 4.92, 100.0, 5.08)

    # Cascode bias stack and its replica for the local gate, both on VC
    low = Row(sheet, "nmos", 1.0, 6.0, ["VSS", "S1"], 103.0, NMOS_Y)
    high = Row(sheet, "nmos", 1.0, 0.5, ["S1", "VC"], low.x[1] - 0.15, NMOS_Y)
    bias_y = low.bar([0], "top", reach=(0.0, high.poly[0][1] - low.poly[0][1] + 0.5))
    high.bar([0], "top")
    gate_contact(sheet, high.x[1], bias_y)
    high.extend(1, bias_y)
    low2 = Row(sheet, "nmos", 1.0, 6.5, ["VSS", "S2"], 113.0, NMOS_Y)
    high2 = Row(sheet, "nmos", 1.0, 0.5, ["S2", "PBS"], low2.x[1] - 0.15, NMOS_Y)
    low2.bar([0], "top", reach=(0.0, high2.poly[0][1] - low2.poly[0][1]))
    high2.bar([0], "top")
    replica_gate = low2.centre(0)
    gate_contact(sheet, replica_gate, bias_y)
    sheet.box("Metal1", high2.x[1] - 0.08, 4.42, 121.6, 4.58)

    # Sources on VSS run down to the rail
    for row in (loads, stage, low, low2):
        for strip in row.strips("VSS"):
            row.extend(strip, RAIL - 0.1)
    for row in (loads, stage):
        for finger in (0, len(row.poly) - 1):
            sheet.box("Metal1", row.centre(finger) - 0.3, RAIL - 0.1, row.centre(finger) + 0.3, row.bottom - 0.33)

    # Rails and substrate ties
    hline(sheet, "Metal1", 0.0, EAST, RAIL / 2, RAIL)
    hline(sheet, "Metal2", 0.0, EAST, RAIL / 2, RAIL)
    tie = sheet.pcell("ptap1", w="20u", l="0.78u")
    for k in range(6):
        sheet.place(tie, 1.0 + 21.0 * k, 0.61)
    hline(sheet, "Metal1", 0.0, EAST, TOP - 1.5, 3.0)
    hline(sheet, "Metal2", 0.0, EAST, TOP - 1.5, 3.0)
    for k in range(60):
        via(sheet, "Metal1", "Metal2", 3.0 + 5.0 * k, RAIL / 2, columns=2, rows=2)
        via(sheet, "Metal1", "Metal2", 3.0 + 5.0 * k, TOP - 1.5, columns=2, rows=2)
    vline(sheet, "Metal2", EAST - 1.5, PMOS_Y + 6.0, TOP, 2.0)
    ports["VSS"] = ("Metal2", 0.0, 0.0, 2.0, RAIL)
    ports["VDD"] = ("Metal2", 0.0, TOP - 3.0, 2.0, TOP)

    # Channel A: VC, RSTC, a VSS shield, PBS and PB
    # RSTC swings the full supply at every amplify edge. Right beside PB and PBS it put
    # about 1 fC on PB and 2.6 fC on PBS, and the bias took microseconds to recover, so
    # a VSS track runs between RSTC and both of them.
    hline(sheet, "Metal4", 22.5, replica_gate, VC_TRACK, TRACK)
    hline(sheet, "Metal4", 0.0, park_gate, RSTC_TRACK, TRACK)
    hline(sheet, "Metal4", 1.5, source.centre(1) + 0.5, SHIELD_TRACK, TRACK)
    hline(sheet, "Metal4", 120.9, source.centre(1), PBS_TRACK, TRACK)
    pb_x = tail.centre(2)
    hline(sheet, "Metal4", 0.0, pb_x, PB_TRACK, TRACK)
    ports["RSTC"] = ("Metal4", 0.0, RSTC_TRACK - TRACK / 2, 0.6, RSTC_TRACK + TRACK / 2)
    ports["PB"] = ("Metal4", 0.0, PB_TRACK - TRACK / 2, 0.6, PB_TRACK + TRACK / 2)

    # Channel B: MX, M and OUT
    hline(sheet, "Metal4", 100.0, park.x[0], MX_TRACK, TRACK)
    hline(sheet, "Metal4", 70.0, 97.0, M_TRACK, TRACK)
    out_x = source.x[8] + 2.7
    hline(sheet, "Metal4", 67.5, out_x, OUT_TRACK, TRACK)

    # Verticals on Metal3, each with its vias
    def riser(x, y1, y2, stops):
        vline(sheet, "Metal3", x, y1, y2, 0.4)
        for y, layer in stops:
            if layer == "Metal4":
                via(sheet, "Metal3", "Metal4", x, y)
            else:
                via(sheet, layer, "Metal3", x, y)

    riser(9.0, LOW_BUS, N1_BUS, [(LOW_BUS, "Metal2"), (N1_BUS, "Metal2")])
    riser(12.0, O1_LINE, O1_BUS, [(O1_LINE, "Metal2"), (O1_BUS, "Metal2")])
    riser(22.5, VC_TRACK, DROP, [(VC_TRACK, "Metal4"), (VC_BUS, "Metal2")])
    riser(pb_x, PB_TRACK, pb_y, [(PB_TRACK, "Metal4"), (pb_y, "Metal1")])
    gate_contact(sheet, pb_x, pb_y)
    riser(67.5, MID_BUS, OUT_TRACK, [(MID_BUS, "Metal2"), (OUT_TRACK, "Metal4")])
    riser(cascode_gate, vc_y, VC_TRACK, [(vc_y, "Metal1"), (VC_TRACK, "Metal4")])
    riser(97.0, 6.5, M_TRACK, [(6.5, "Metal1"), (M_TRACK, "Metal4")])
    riser(reset_gate, reset_y, RSTC_TRACK, [(reset_y, "Metal1"), (RSTC_TRACK, "Metal4")])
    riser(100.0, 5.0, DROP, [(5.0, "Metal1"), (MX_TRACK, "Metal4")])
    riser(high.x[1], bias_y, VC_TRACK, [(bias_y, "Metal1"), (VC_TRACK, "Metal4")])
    riser(replica_gate, bias_y, VC_TRACK, [(bias_y, "Metal1"), (VC_TRACK, "Metal4")])
    riser(121.5, 4.5, PBS_TRACK, [(4.5, "Metal1"), (PBS_TRACK, "Metal4")])
    riser(park_gate, RSTC_TRACK, rstc_y, [(RSTC_TRACK, "Metal4"), (rstc_y, "Metal1")])
    riser(park.x[0], PMOS_Y + 3.5, MX_TRACK, [(PMOS_Y + 3.5, "Metal1"), (MX_TRACK, "Metal4")])
    riser(source.centre(1), PBS_TRACK, DROP, [(PBS_TRACK, "Metal4"), (pbs_y, "Metal1")])
    gate_contact(sheet, source.centre(1), pbs_y)
    riser(out_x, OUT_BUS, OUT_TRACK, [(OUT_BUS, "Metal2"), (OUT_TRACK, "Metal4")])
    riser(1.5, RAIL / 2, 33.5, [(RAIL / 2, "Metal2"), (SHIELD_TRACK, "Metal4")])
    riser(70.0, M_TRACK, DROP, [(M_TRACK, "Metal4")])
    riser(140.0, OUT_TRACK, 33.0, [(OUT_TRACK, "Metal4")])

    # Capacitors: Cvc and Cc, then the five parts of Cx, then the two of Cpbs
    def cap(size, x, y):
        sheet.place(sheet.pcell("cmim", w=f"{size}u", l=f"{size}u"), x, y)
        return (x, y, x + size, y + size)

    cvc = cap(20.0, 4.0, CAP_Y)
    cc = cap(29.0, 43.0, CAP_Y)
    cx = [cap(CX, 2.0 + CAP_PITCH * k, CAP_Y + CAP_PITCH) for k in range(4)]
    cx.append(cap(CX, 77.0, CAP_Y))
    cpbs = [cap(CPBS, 152.0 + CAP_PITCH * k, CAP_Y) for k in range(2)]

    # Top plates down to Metal3 below the bottom plates
    def drop(x, plate):
        via(sheet, "Metal3", "TopMetal1", x, DROP)
        sheet.box("TopMetal1", x - 0.82, DROP, x + 0.82, plate[1] + 1.5)

    drop(22.5, cvc)
    drop(70.0, cc)
    drop(100.0, cx[4])
    drop(source.centre(1), cpbs[0])

    # Bottom plates: OUT from Cx5, VDD from Cpbs2, VSS from Cvc
    sheet.box("Metal5", 139.0, 32.4, 141.0, CAP_Y)
    via(sheet, "Metal3", "Metal5", 140.0, 33.0)
    sheet.box("Metal5", 239.0, 32.4, 241.0, CAP_Y)
    via(sheet, "Metal2", "Metal5", 240.0, 33.0)
    vline(sheet, "Metal2", 240.0, PMOS_Y + 6.5, 33.0, 0.6)
    via(sheet, "Metal3", "Metal5", 1.5, 33.5)
    sheet.box("Metal5", 1.0, 33.0, cvc[0], 37.0)

    # Cx top plates joined on TopMetal1, bottom plates on Metal5, Cc's bottom plate with them
    for left, right in zip(cx[:3], cx[1:4]):
        sheet.box("TopMetal1", left[2] - 1.0, left[1] + 30.0, right[0] + 1.0, left[1] + 40.0)
        sheet.box("Metal5", left[2], left[1] + 10.0, right[0], left[1] + 20.0)
    sheet.box("TopMetal1", cx[4][0] + 28.0, cx[4][3] - 1.0, cx[4][0] + 38.0, cx[1][1] + 1.0)
    sheet.box("Metal5", cx[4][0] + 8.0, cx[4][3], cx[4][0] + 18.0, cx[1][1])
    sheet.box("Metal5", cc[2], cc[1] + 5.0, cx[4][0], cc[1] + 15.0)

    # Cpbs plates joined
    sheet.box("TopMetal1", cpbs[0][2] - 1.0, cpbs[0][1] + 20.0, cpbs[1][0] + 1.0, cpbs[0][1] + 30.0)
    sheet.box("Metal5", cpbs[0][2], cpbs[0][1] + 5.0, cpbs[1][0], cpbs[0][1] + 15.0)

    # OUT to the west edge on Metal5, above Cvc
    sheet.box("Metal5", 0.0, cvc[3] + 3.0, cc[0], cvc[3] + 5.0)
    ports["OUT"] = ("Metal5", 0.0, cvc[3] + 3.0, 1.0, cvc[3] + 5.0)
    return sheet, ports

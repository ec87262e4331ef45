"""Switches on X and Y, Cfix's plate switches, Cg and Cfix."""

from layout.kit import Mos, Sheet, hline, via, vline, well_tie

TRACK = 0.3
CG = 5.1
CFIX = 3.45
GATE_LINE = 0.2
WEST, EAST = -2.5, 22.0

# Channel-side tracks above the devices, gate tracks below; X sits on its own at the top,
# with VSS between it and VOUT
TRACKS = {"VDD": 4.0, "BFIX": 4.8, "VCM": 5.6, "Y": 6.4, "VOUT": 7.2, "VSS": 8.0, "X": 8.8}
# STEP takes the gate track nearer the X exit and STEPB the outer one. STEPB alone drops to
# the op-amp's RSTC and runs nearer X in the trim, so this way the two opposite edges couple
# to X about equally and their charge cancels.
GATES = {"GRST": -1.5, "GAZ": -2.3, "GFB": -3.1, "GFBB": -3.9, "STEP": -4.7, "STEPB": -5.5}


def draw(layout):
    sheet = Sheet(layout, "switches")
    west, east = WEST, EAST

    # Devices, one row, strips named from the left
    rows = [
        ("nmos", 0.5, 1, 0.0, ["X", "VOUT"], "GRST"),           # S_rst
        ("nmos", 0.5, 1, 2.5, ["VCM", "Y"], "GAZ"),             # S_az
        ("nmos", 6.0, 2, 5.0, ["Y", "VOUT", "Y"], "GFB"),       # S_fb, NMOS half
        ("nmos", 0.3, 1, 8.0, ["BFIX", "Y"], "STEPB"),          # Cfix to Y
        ("nmos", 0.3, 1, 10.5, ["VSS", "BFIX"], "STEP"),        # Cfix to VSS
        ("pmos", 12.0, 4, 14.5, ["Y", "VOUT", "Y", "VOUT", "Y"], "GFBB"),  # S_fb, PMOS half
    ]
    for kind, w, fingers, x, strips, gate in rows:
        mos = Mos(sheet, kind, w, 0.13, x, 0.0, ng=fingers, bar="bottom")
        for (x1, y1, x2, y2), net in zip(sorted(mos.source + mos.drain), strips):
            centre = (x1 + x2) / 2
            sheet.box("Metal1", x1, y2, x2, TRACKS[net])
            via(sheet, "Metal1", "Metal2", centre, TRACKS[net])
        vline(sheet, "Metal1", mos.gate_x, GATES[gate], mos.gate[1], GATE_LINE)
        via(sheet, "Metal1", "Metal2", mos.gate_x, GATES[gate])

    # S_fb's PMOS well, tied to VDD on its east side
    well_tie(sheet, 17.8, 0.0, 18.8, 3.0)
    sheet.box("NWell", 14.0, -0.6, 19.2, 3.4)
    vline(sheet, "Metal1", 18.3, 2.9, TRACKS["VDD"], 0.6)
    via(sheet, "Metal1", "Metal2", 18.3, TRACKS["VDD"])

    # Substrate ties under the gate tracks, to VSS up the west edge
    ptap = sheet.pcell("ptap1")
    for k in range(7):
        sheet.place(ptap, -1.6 + 2.0 * k, -7.2)
    sheet.box("Metal1", -1.6, -7.1, 11.0, -6.5)
    vline(sheet, "Metal1", -1.3, -7.1, TRACKS["VSS"], 0.4)
    via(sheet, "Metal1", "Metal2", -1.3, TRACKS["VSS"])

    # Tracks
    for net, y in {**TRACKS, **GATES}.items():
        hline(sheet, "Metal2", west, east, y, TRACK)

    # Cg (X to Y) and Cfix (X to BFIX) above the tracks
    cg = sheet.pcell("cmim", w=f"{CG}u", l=f"{CG}u")
    cfix = sheet.pcell("cmim", w=f"{CFIX}u", l=f"{CFIX}u")
    base = 11.6
    sheet.place(cg, 0.0, base)
    sheet.place(cfix, 9.0, base)
    vline(sheet, "Metal5", 2.6, TRACKS["Y"], base, 1.0)
    via(sheet, "Metal2", "Metal5", 2.6, TRACKS["Y"], columns=2)
    vline(sheet, "Metal5", 11.6, TRACKS["BFIX"], base, 1.0)
    via(sheet, "Metal2", "Metal5", 11.6, TRACKS["BFIX"], columns=2)
    via(sheet, "Metal2", "TopMetal1", 6.8, TRACKS["X"])
    sheet.box("TopMetal1", 5.98, TRACKS["X"] - 0.82, 7.62, base + 0.2)
    sheet.box("TopMetal1", 0.0, base, 9.0 + CFIX, base + CFIX)

    ports = {net: ("Metal2", west, y - TRACK / 2, west + 0.6, y + TRACK / 2)
             for net, y in {**TRACKS, **GATES}.items()}
    return sheet, ports

"""Amplifier core: capacitor array, switches, trim, drivers and op-amp, wired on the metals above."""

import sys

from layout import array, drivers, switches, trim

try:
    from layout import opamp
except ImportError:
    opamp = None
from layout.kit import Sheet, hline, new_layout, via, vline

# Block origins in the core, um. The switches are mirrored so that their gate tracks face
# the drivers above and their channel tracks face the array's X and Y exits.
SWITCHES = (150.0, 60.0)
DRIVERS = (162.0, 75.0)
TRIM = (150.0, -15.0)
OPAMP = (222.0, 21.55)  # INN level with the X track

# Strap and riser lines between the array and the trim
VSS_STRAP = (119.8, 122.6)
VDD_STRAP = (123.6, 126.0)
STEPB_RISE = 128.4
STEP_RISE = 129.0
Y_TAP = 129.7  # the trim's plates return to Y, taken up to the array's Y exit on Metal4
VCM_RISE = 130.4
X_DROP = 145.0
Y_RISE = 143.0
GRST_DROP = 210.0  # east of the trim's reset devices


def moved(ports, x, y, mirror=False):
    """Ports of a block placed at (x, y), optionally mirrored about its x axis."""
    out = {}
    for net, (layer, x1, y1, x2, y2) in ports.items():
        if mirror:
            y1, y2 = -y2, -y1
        out[net] = (layer, x1 + x, y1 + y, x2 + x, y2 + y)
    return out


def centre(port):
    _, x1, y1, x2, y2 = port
    return (x1 + x2) / 2, (y1 + y2) / 2


def draw(layout):
    top = Sheet(layout, "core")
    labels = {}

    # Blocks
    sheet, ports = array.draw(layout)
    top.place(sheet.cell, 0, 0)
    cap = ports
    sheet, ports = switches.draw(layout)
    top.place(sheet.cell, *SWITCHES, mirror=True)
    sw = moved(ports, *SWITCHES, mirror=True)
    sheet, ports = drivers.draw(layout)
    top.place(sheet.cell, *DRIVERS)
    drv = moved(ports, *DRIVERS)
    sheet, ports = trim.draw(layout)
    top.place(sheet.cell, *TRIM)
    tr = moved(ports, *TRIM)
    amp = None
    if opamp:
        sheet, ports = opamp.draw(layout)
        top.place(sheet.cell, *OPAMP)
        amp = moved(ports, *OPAMP)

    track = {net: centre(port)[1] for net, port in sw.items()}
    west_end = sw["X"][1]
    east_end = SWITCHES[0] + switches.EAST

    # X: array exit east on Metal3, down to its track; X stays on its own track with VSS
    # between it and VOUT
    x_exit = centre(cap["X"])[1]
    hline(top, "Metal3", cap["X"][1], X_DROP + 0.3, x_exit, 1.2)
    vline(top, "Metal3", X_DROP, track["X"], x_exit + 0.6, 0.6)
    via(top, "Metal2", "Metal3", X_DROP, track["X"])
    hline(top, "Metal2", X_DROP - 0.3, west_end, track["X"], 0.3)

    # Y: array exit east on Metal4, up to its track
    y_exit = centre(cap["Y"])[1]
    hline(top, "Metal4", cap["Y"][1], Y_RISE + 0.3, y_exit, 1.2)
    vline(top, "Metal4", Y_RISE, y_exit - 0.6, track["Y"], 0.6)
    via(top, "Metal2", "Metal4", Y_RISE, track["Y"])
    hline(top, "Metal2", Y_RISE - 0.3, west_end, track["Y"], 0.3)

    # Supplies: Metal5 straps east of the array, the VSS one on the array's dummy ring
    # The VSS track steps down on Metal3 across Y's exit to the end of its strap.
    bottom = TRIM[1] - 8.0
    ends = {"VSS": y_exit - 2.0, "VDD": track["VDD"] + 1.0}
    for net, strap in (("VSS", VSS_STRAP), ("VDD", VDD_STRAP)):
        middle = (strap[0] + strap[1]) / 2
        top.box("Metal5", strap[0], bottom, strap[1], ends[net])
        hline(top, "Metal2", middle, west_end, track[net], 0.3)
        if net == "VSS":
            via(top, "Metal2", "Metal3", middle, track[net])
            vline(top, "Metal3", middle, ends[net] - 0.6, track[net], 0.3)
            via(top, "Metal3", "Metal5", middle, ends[net] - 0.6)
        else:
            via(top, "Metal2", "Metal5", middle, track[net])
        _, x1, y1, x2, y2 = tr[net]
        top.box("Metal1", middle, y1, x2, y2)
        via(top, "Metal1", "Metal5", middle, (y1 + y2) / 2)
        labels[net] = ("Metal5", strap[0], bottom, strap[1], bottom + 2.0)

    # Trim's STEP, STEPB, Y and VCM up the risers to their tracks; STEP and STEPB cross the
    # X exit on Metal4, STEPB one column west of STEP
    for net, x in (("STEP", STEP_RISE), ("STEPB", STEPB_RISE)):
        gate_riser(top, tr[net], x, track["Y"] + 2.0, track[net], west_end)
    # Y up on Metal3 to the array's Y exit
    _, x1, y1, x2, y2 = tr["Y"]
    top.box("Metal2", Y_TAP - 0.15, y1, x2, y2)
    via(top, "Metal2", "Metal3", Y_TAP, (y1 + y2) / 2)
    vline(top, "Metal3", Y_TAP, (y1 + y2) / 2, y_exit, 0.3)
    via(top, "Metal3", "Metal4", Y_TAP, y_exit)
    _, x1, y1, x2, y2 = tr["VCM"]
    top.box("Metal2", VCM_RISE - 0.15, y1, x2, y2)
    via(top, "Metal2", "Metal3", VCM_RISE, (y1 + y2) / 2)
    vline(top, "Metal3", VCM_RISE, (y1 + y2) / 2, track["VCM"], 0.3)
    via(top, "Metal2", "Metal3", VCM_RISE, track["VCM"])
    hline(top, "Metal2", VCM_RISE - 0.15, west_end, track["VCM"], 0.3)

    # Drivers' trunks down to the gate tracks, supplies to the switches' tie row and VDD track
    for net in ("GRST", "GAZ", "GFB", "GFBB", "STEP", "STEPB"):
        x, y = centre(drv[net])
        vline(top, "Metal4", x, track[net], drv[net][2], 0.3)
        via(top, "Metal2", "Metal4", x, track[net])
    x, _ = centre(drv["VDD"])
    vline(top, "Metal4", x, track["VDD"], drv["VDD"][2], 1.0)
    via(top, "Metal2", "Metal4", x, track["VDD"], columns=2)
    x, _ = centre(drv["VSS"])
    tie_row = SWITCHES[1] + 6.8
    vline(top, "Metal4", x, tie_row, drv["VSS"][2], 1.0)
    via(top, "Metal1", "Metal4", x, tie_row, columns=2)

    # T's reset with S_rst's gate, round the east of the trim
    x_grst = GRST_DROP
    hline(top, "Metal2", east_end - 0.6, x_grst + 0.3, track["GRST"], 0.3)
    via(top, "Metal2", "Metal4", x_grst, track["GRST"])
    _, x1, y1, x2, y2 = tr["TRST"]
    vline(top, "Metal4", x_grst, (y1 + y2) / 2, track["GRST"], 0.3)
    top.box("Metal2", x1, y1, x_grst + 0.3, y2)
    via(top, "Metal2", "Metal4", x_grst, (y1 + y2) / 2)

    # X from the trim's bridge up on TopMetal1 to the X track
    x, y = centre(tr["X"])
    vline(top, "TopMetal1", x, y, track["X"] + 0.82, 1.64)
    via(top, "Metal2", "TopMetal1", x, track["X"])
    hline(top, "Metal2", east_end - 0.6, x + 0.35, track["X"], 0.3)

    # Op-amp
    labels.update({"D": cap["D"], "VCM": sw["VCM"], "VOUT": sw["VOUT"]})
    if amp:
        wire_opamp(top, amp, east_end, track)
        labels["PB"] = amp["PB"]

    # Ports
    for net in ("NB", "RST", "AZ", "HI", "FB", "HIF", "GRST", "AZWAIT"):
        labels[net] = drv[net]
    for k in range(6):
        labels[f"T{k}"] = tr[f"T{k}"]
    for net, (layer, x1, y1, x2, y2) in labels.items():
        top.pin(layer, net, x1, y1, x2, y2)
    return top


def gate_riser(top, port, x, turn, level, west_end):
    """A trim gate pin up to its track: Metal2 stub west to column x, Metal3 up to turn, Metal4
    on to the track at level, and the track west to the switch block's end on Metal2."""
    _, x1, y1, x2, y2 = port
    y = (y1 + y2) / 2
    top.box("Metal2", x - 0.15, y1, x2, y2)
    via(top, "Metal2", "Metal3", x, y)
    vline(top, "Metal3", x, y, turn, 0.3)
    via(top, "Metal3", "Metal4", x, turn)
    vline(top, "Metal4", x, turn, level, 0.3)
    via(top, "Metal2", "Metal4", x, level)
    hline(top, "Metal2", x - 0.15, west_end, level, 0.3)


def wire_opamp(top, amp, east, track):
    """Op-amp to the switches' tracks, which run east to it.

    X runs straight into INN. The other nets turn in a channel west of the op-amp, on
    columns of their own, the static ones and STEPB crossing X once on a metal above it.
    """
    hline(top, "Metal2", east - 0.6, amp["INN"][3], track["X"], 0.3)

    # VSS shield on Metal3 over X where GRST and STEPB cross it on Metal4. Both fall after
    # X is released, and each crossing coupled about 0.02 fF to X.
    top.box("Metal3", GRST_DROP - 5.0, track["X"] - 0.6, 217.9, track["VSS"] + 0.25)
    for x in (GRST_DROP - 4.0, GRST_DROP + 2.0, 217.5):
        via(top, "Metal2", "Metal3", x, track["VSS"])

    # VSS and VCM down to the rail and INP on Metal3
    for net, pin, column in (("VSS", "VSS", 220.0), ("VCM", "INP", 218.5)):
        _, x1, y1, x2, y2 = amp[pin]
        y = (y1 + y2) / 2
        hline(top, "Metal2", east - 0.6, column + 0.15, track[net], 0.3)
        via(top, "Metal2", "Metal3", column, track[net])
        vline(top, "Metal3", column, y, track[net], 0.3)
        via(top, "Metal2", "Metal3", column, y)
        hline(top, "Metal2", column, x2, y, 0.3)

    # STEPB down to RSTC on Metal4
    _, x1, y1, x2, y2 = amp["RSTC"]
    y = (y1 + y2) / 2
    column = 217.0
    hline(top, "Metal2", east - 0.6, column + 0.15, track["STEPB"], 0.3)
    via(top, "Metal2", "Metal4", column, track["STEPB"])
    vline(top, "Metal4", column, y - 0.25, track["STEPB"], 0.5)
    hline(top, "Metal4", column, x2, y, 0.5)

    # VOUT up to OUT on Metal5, VDD up to the top rail
    _, x1, y1, x2, y2 = amp["OUT"]
    y = (y1 + y2) / 2
    column = 221.0
    hline(top, "Metal2", east - 0.6, column + 0.15, track["VOUT"], 0.3)
    via(top, "Metal2", "Metal3", column, track["VOUT"])
    vline(top, "Metal3", column, track["VOUT"], y, 0.3)
    via(top, "Metal3", "Metal5", column, y)
    top.box("Metal5", column - 0.5, y1, x2, y2)
    _, x1, y1, x2, y2 = amp["VDD"]
    y = (y1 + y2) / 2
    column = 219.6
    hline(top, "Metal2", east - 0.6, column + 0.15, track["VDD"], 0.3)
    via(top, "Metal2", "Metal3", column, track["VDD"])
    vline(top, "Metal3", column, track["VDD"], y, 0.6)
    via(top, "Metal2", "Metal3", column, y)
    top.box("Metal2", column - 0.3, y1, x2, y2)


def main(path):
    layout = new_layout()
    draw(layout)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m layout.core CORE.gds")
    main(sys.argv[1])

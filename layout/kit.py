"""Kit PCells and drawing layers of IHP SG13G2 for the layout scripts."""

import os
import sys

_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(_KLAYOUT, "python"),
             os.path.join(_KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

UM = 1000  # database units per um

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
}
PIN_TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
            "Metal5": (67, 25), "TopMetal1": (126, 25)}
PIN_SHAPE = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
             "Metal5": (67, 2), "TopMetal1": (126, 2)}
STDCELL_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                           "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def new_layout():
    layout = db.Layout()
    layout.dbu = 1.0 / UM
    layout.technology_name = "sg13g2"
    return layout


def um(value):
    return int(round(value * UM))


class Sheet:
    """One cell being drawn: PCells, boxes and labels, all in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._pcells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            cell = self.layout.create_cell(name, "SG13_dev", dict(params))
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} was not created")
            self._pcells[key] = cell
        return self._pcells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = db.Trans(rotation, mirror, um(x), um(y))
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell.bbox().transformed(trans)

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)
        return shape

    def pin(self, layer, name, x1, y1, x2, y2):
        """A port: metal, its pin shape and its label, in this cell."""
        self.box(layer, x1, y1, x2, y2)
        shape = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*PIN_SHAPE[layer])).insert(shape)
        self.cell.shapes(self.layout.layer(*PIN_TEXT[layer])).insert(
            db.Text(name, db.Trans(shape.center().x, shape.center().y)))

    def stdcell(self, name):
        """A kit standard cell, copied from the kit's GDS."""
        if name not in self._pcells:
            library = db.Layout()
            library.read(STDCELL_GDS)
            source = library.cell(name)
            target = self.layout.create_cell(name)
            target.copy_tree(source)
            self._pcells[name] = target
        return self._pcells[name]


class Mos:
    """A kit transistor with its gate fingers joined by a poly bar and contacted.

    Places are in um. source and drain are the Metal1 strips of the PCell, alternating
    from the left (source first), and gate is the Metal1 pad on the bar above the channel.
    """

    def __init__(self, sheet, kind, w, l, x, y, ng=1, bar="top"):
        finger = w / ng
        self.cell = sheet.pcell(kind, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=ng)
        sheet.place(self.cell, x, y)
        self.sheet = sheet
        strips = []
        for shape in self.cell.each_shape(sheet.layout.layer(*LAYERS["Metal1"])):
            box = shape.box
            strips.append((box.left / UM + x, box.bottom / UM + y, box.right / UM + x, box.top / UM + y))
        strips = sorted(set(strips))
        self.source = strips[0::2]
        self.drain = strips[1::2]
        polys = sorted({(s.box.left / UM + x, s.box.right / UM + x)
                        for s in self.cell.each_shape(sheet.layout.layer(*LAYERS["GatPoly"]))})
        low, high = polys[0][0], polys[-1][1]
        if bar == "top":
            y1, y2 = y + finger + 0.18, y + finger + 0.48
        else:
            y1, y2 = y - 0.48, y - 0.18
        sheet.box("GatPoly", low, y1, max(high, low + 0.3), y2)
        pad_x = (low + max(high, low + 0.3)) / 2
        contact = sheet.pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
        sheet.place(contact, pad_x, (y1 + y2) / 2)
        # A full-height pad at least 0.4 um wide keeps Metal1 above its minimum area (M1.d)
        pad = (min(low, pad_x - 0.2), y1, max(high, low + 0.3, pad_x + 0.2), y2)
        sheet.box("Metal1", *pad)
        self.gate = pad
        self.gate_x = pad_x
        self.width = finger


def via(sheet, bottom, top, x, y, columns=1, rows=1):
    """A kit via stack from one metal to another, centred at (x, y)."""
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
    if top == "TopMetal1":
        params.update(vt1_columns=1, vt1_rows=1)
    sheet.place(sheet.pcell("via_stack", **params), x, y)
    # The stack's own pads on the metals in between are under their minimum area
    layers = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    for layer in layers[layers.index(bottom) + 1:layers.index(top)]:
        if layer != "Metal5":
            sheet.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def hline(sheet, layer, x1, x2, y, width):
    sheet.box(layer, x1, y - width / 2, x2, y + width / 2)


def vline(sheet, layer, x, y1, y2, width):
    sheet.box(layer, x - width / 2, y1, x + width / 2, y2)


def well_tie(sheet, x1, y1, x2, y2):
    """An N+ tie in NWell, drawn as Activ, contacts and Metal1 without the kit's ntap1,
    so that its size is free of ntap1's own width rule (NBL.a)."""
    sheet.box("Activ", x1, y1, x2, y2)
    sheet.box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
    columns = max(1, int((x2 - x1 - 0.14 + 0.18) // 0.34))
    rows = max(1, int((y2 - y1 - 0.14 + 0.18) // 0.34))
    left = (x1 + x2) / 2 - (columns * 0.34 - 0.18) / 2
    bottom = (y1 + y2) / 2 - (rows * 0.34 - 0.18) / 2
    for i in range(columns):
        for j in range(rows):
            sheet.box("Cont", left + i * 0.34, bottom + j * 0.34, left + i * 0.34 + 0.16, bottom + j * 0.34 + 0.16)

"""Transistor rows on either side of a channel of Metal2 tracks, for small logic."""

PAD = 0.41  # gate contact centre, left of the device's Activ
GAP = 1.05  # Activ to Activ, room for the next gate contact
PITCH = 0.5  # Metal2 tracks


def contact(sheet, x, y):
    """Poly contact with enough Metal1 for M1.d on its own."""
    sheet.place(sheet.pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1), x, y)
    sheet.box("Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)


def via(sheet, bottom, top, x, y):
    sheet.place(sheet.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)


def lift(sheet, x, y):
    """Metal1 up to Metal3, its Metal1 and Metal2 lengthened to their minimum areas (M1.d, M2.d)."""
    via(sheet, "Metal1", "Metal3", x, y)
    sheet.box("Metal1", x - 0.145, y - 0.17, x + 0.145, y + 0.17)
    sheet.box("Metal2", x - 0.145, y - 0.28, x + 0.145, y + 0.28)


class Row:
    """Kit transistors side by side, bulk on the rail, every other terminal led to the channel.

    An NMOS row lies below its channel and a PMOS row above it. Gates are joined by a poly
    bar on the channel side and contacted left of the device. NMOS leads climb to their
    tracks on Metal1, PMOS leads come down on Metal3, so the two rows never cross.
    """

    def __init__(self, sheet, kind, y, rail, rail_net, x=0.0):
        self.sheet, self.kind, self.y = sheet, kind, y
        self.rail, self.rail_net = rail, rail_net
        self.x = x + PAD + 0.15
        self.leads = []
        self.reach = y

    def add(self, w, l, nets, gate, ng=1):
        sheet, x, y = self.sheet, self.x, self.y
        finger = w / ng
        cell = sheet.pcell(self.kind, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=ng)
        sheet.place(cell, x, y)
        right = x + cell.bbox_per_layer(sheet.layout.layer(1, 0)).right / 1000
        strips = sorted({(s.box.left + s.box.right) / 2000 + x
                         for s in cell.each_shape(sheet.layout.layer(8, 0))})
        polys = sorted(s.box.right / 1000 + x for s in cell.each_shape(sheet.layout.layer(5, 0)))
        assert len(strips) == len(nets) == ng + 1

        # Poly bar on the channel side, contact at its left end
        up = self.kind == "nmos"
        y1, y2 = (y + finger + 0.18, y + finger + 0.48) if up else (y - 0.48, y - 0.18)
        sheet.box("GatPoly", x - PAD - 0.15, y1, polys[-1], y2)
        contact(sheet, x - PAD, (y1 + y2) / 2)
        self.lead(gate, x - PAD, (y1 + y2) / 2)

        # Strips to the rail or the channel
        for net, sx in zip(nets, strips):
            if net == self.rail_net:
                sheet.box("Metal1", sx - 0.08, self.rail, sx + 0.08, y + finger / 2)
            elif up:
                self.lead(net, sx, y + finger)
            else:
                self.lead(net, sx, y + finger / 2)
        self.reach = max(self.reach, y2 + 0.01) if up else max(self.reach, y + finger)
        self.x = right + GAP + PAD + 0.15
        return strips

    def lead(self, net, x, y):
        if self.kind == "pmos":
            lift(self.sheet, x, y)
        self.leads.append((net, x, y))

    @property
    def end(self):
        return self.x - PAD - 0.15 - GAP


class Channel:
    """Metal2 tracks, one a net, from bottom to top. None leaves a track empty."""

    def __init__(self, sheet, y, nets):
        self.sheet = sheet
        self.track = {net: y + k * PITCH for k, net in enumerate(nets) if net}
        self.span = {}
        self.top = y + (len(nets) - 1) * PITCH

    def take(self, row):
        for net, x, y in row.leads:
            self.join(net, x, y, "Metal1" if row.kind == "nmos" else "Metal3")

    def join(self, net, x, y, layer):
        """A lead on Metal1 (from below) or Metal3 (from above) down or up to its track."""
        ty = self.track[net]
        if layer == "Metal1":
            self.sheet.box("Metal1", x - 0.08, min(y, ty), x + 0.08, max(y, ty))
            via(self.sheet, "Metal1", "Metal2", x, ty)
        else:
            self.sheet.box("Metal3", x - 0.1, min(y, ty), x + 0.1, max(y, ty))
            via(self.sheet, "Metal2", "Metal3", x, ty)
        self.extend(net, x)

    def extend(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.span.items():
            y = self.track[net]
            self.sheet.box("Metal2", low - 0.145, y - 0.1, max(high, low + 0.5) + 0.145, y + 0.1)

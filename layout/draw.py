# Drawing helpers for the core layout

import os

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# minimum widths and spacings of the metals, um
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}

VIA = 0.19
# via landing pad: 0.05 of end cap on every side, and the 0.144 um2 of
# minimum area that Metal2 to Metal5 need
PAD = 0.38

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def um(value):
    return int(round(value * 1000))


class Sheet:
    """One cell being drawn, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer(layer)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def wire(self, layer, points, width=None):
        """A Manhattan path with square ends half its width beyond each point."""
        width = width or WIDTH[layer]
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            assert xa == xb or ya == yb, f"{self.name}: {layer} segment not Manhattan"
            half = width / 2
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half,
                     max(xa, xb) + half, max(ya, yb) + half)

    def via(self, x, y, bottom, top, pad=PAD):
        """A via stack centred on (x, y) from one metal to another, with pads."""
        low, high = METALS.index(bottom), METALS.index(top)
        for index in range(low, high + 1):
            metal = METALS[index]
            size = 0.29 if metal == "Metal1" else pad
            self.box(metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            if index < high:
                cut = VIAS[metal]
                self.box(cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def top_via(self, x, y):
        """TopMetal1 down to Metal5, centred on (x, y)."""
        self.box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        self.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)

    def label(self, metal, text, x, y):
        """A port label with its pin shape on the metal below it."""
        self.cell.shapes(self.layer(metal + ".text")).insert(
            db.Text(text, db.Trans(um(x), um(y))))

    def pin(self, metal, text, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        self.box(metal + ".pin", x1, y1, x2, y2)
        self.label(metal, text, (x1 + x2) / 2, (y1 + y2) / 2)

    def place(self, child, x, y, rotation=0, mirror=False):
        trans = db.Trans(rotation, mirror, um(x), um(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))
        return trans

    def pcell(self, device, x=0.0, y=0.0, rotation=0, mirror=False, **params):
        """Place one of the kit's PCells, parameters given as strings such as '2u'."""
        child = self.layout.create_cell(device, "SG13_dev",
                                        {k: str(v) for k, v in params.items()})
        if child is None:
            raise RuntimeError(f"{self.name}: no PCell {device} with {params}")
        self.place(child, x, y, rotation, mirror)
        return child


def pin_ports(sheet, ports, metal="Metal3"):
    """Pin and label the first pad of each port."""
    for name, places in ports.items():
        x, y = places[0]
        sheet.pin(metal, name, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def kit_cell(layout, name):
    """Copy one standard cell of the kit into the layout, once."""
    existing = layout.cell(name)
    if existing is not None:
        return existing
    library = db.Layout()
    library.read(KIT_GDS)
    source = library.cell(name)
    if source is None:
        raise RuntimeError(f"no kit cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(source)
    return target


class Mos:
    """A kit MOS PCell with its gates joined above and its sources joined below.

    The drains are joined on Metal2 across the middle of the active area, so
    each terminal leaves the device on its own layer: gate on the Metal1 bar
    above, source on the Metal1 bar below and drain on the Metal2 strap.
    Single-finger devices have the source on the left strip.
    """

    GATE_GAP = 0.18      # poly beyond the active area before the bar
    BAR = 0.30           # poly bar, encloses its contacts by 0.07
    SOURCE_GAP = 0.20    # drain strip ends to the source bar

    def __init__(self, sheet, kind, w, l, ng=1, x=0.0, y=0.0, flip=False,
                 gate=True, source=True, drain=True):
        self.sheet = sheet
        self.kind = kind
        child = sheet.layout.create_cell(kind, "SG13_dev", {
            "w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        if child is None:
            raise RuntimeError(f"no {kind} PCell for w={w} l={l} ng={ng}")
        sheet.place(child, x, y)
        dbu = sheet.layout.dbu
        metal = sheet.layout.layer(*LAYERS["Metal1"])
        poly = sheet.layout.layer(*LAYERS["GatPoly"])
        activ = sheet.layout.layer(*LAYERS["Activ"])
        strips = sorted((b.left * dbu, b.right * dbu) for b in
                        db.Region(child.begin_shapes_rec(metal)).merged().each()
                        for b in [b.bbox()])
        gates = sorted((b.left * dbu, b.right * dbu) for b in
                       db.Region(child.begin_shapes_rec(poly)).merged().each()
                       for b in [b.bbox()])
        box = child.bbox_per_layer(activ)
        self.left, self.right = x + box.left * dbu, x + box.right * dbu
        self.bottom, self.top = y + box.bottom * dbu, y + box.top * dbu
        self.strips = [x + (a + b) / 2 for a, b in strips]
        self.gates = [x + (a + b) / 2 for a, b in gates]
        self.l = l
        self.sources = self.strips[0::2]
        self.drains = self.strips[1::2]
        self.flip = flip
        if flip:
            self.gate_y = self.bottom - self.GATE_GAP - self.BAR / 2
            self.source_y = self.top + self.SOURCE_GAP + 0.08
        else:
            self.gate_y = self.top + self.GATE_GAP + self.BAR / 2
            self.source_y = self.bottom - self.SOURCE_GAP - 0.08
        self.drain_y = (self.bottom + self.top) / 2
        if gate:
            self._gate_bar()
        if source:
            self._source_bar()
        if drain:
            self._drain_strap()

    def _gate_bar(self):
        s = self.sheet
        edge = self.bottom if self.flip else self.top
        x1 = min(self.gates[0] - self.l / 2, self.gates[0] - 0.15)
        x2 = max(self.gates[-1] + self.l / 2, self.gates[-1] + 0.15)
        s.box("GatPoly", x1, self.gate_y - self.BAR / 2, x2, self.gate_y + self.BAR / 2)
        for xg in self.gates:
            s.box("GatPoly", xg - self.l / 2, edge, xg + self.l / 2, self.gate_y)
            s.box("Cont", xg - 0.08, self.gate_y - 0.08, xg + 0.08, self.gate_y + 0.08)
        s.box("Metal1", x1, self.gate_y - 0.13, x2, self.gate_y + 0.13)
        self.gate_left, self.gate_right = x1, x2

    def _source_bar(self):
        s = self.sheet
        edge = self.top - 0.1 if self.flip else self.bottom + 0.1
        for xs in self.sources:
            s.box("Metal1", xs - 0.08, self.source_y, xs + 0.08, edge)
        s.box("Metal1", self.sources[0] - 0.08, self.source_y - 0.08,
              self.sources[-1] + 0.08, self.source_y + 0.08)

    def _drain_strap(self):
        s = self.sheet
        for xd in self.drains:
            s.box("Metal1", xd - 0.16, self.drain_y - 0.145, xd + 0.16, self.drain_y + 0.145)
            s.box("Via1", xd - VIA / 2, self.drain_y - VIA / 2, xd + VIA / 2, self.drain_y + VIA / 2)
            s.box("Metal2", xd - 0.19, self.drain_y - 0.19, xd + 0.19, self.drain_y + 0.19)
        s.box("Metal2", self.drains[0] - 0.19, self.drain_y - 0.1,
              self.drains[-1] + 0.19, self.drain_y + 0.1)


def contacts(sheet, x1, y1, x2, y2, cut="Cont", size=0.16, space=0.18, margin=0.07):
    """Fill a box with a centred array of cuts."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin + space) // pitch))
    ny = max(1, int((y2 - y1 - 2 * margin + space) // pitch))
    xs = (x1 + x2) / 2 - (nx * pitch - space) / 2
    ys = (y1 + y2) / 2 - (ny * pitch - space) / 2
    for i in range(nx):
        for j in range(ny):
            sheet.box(cut, xs + i * pitch, ys + j * pitch, xs + i * pitch + size, ys + j * pitch + size)


def tap(sheet, kind, x1, y1, x2, y2):
    """A substrate (ptap) or well (ntap) tie strip with Metal1 over it."""
    sheet.box("Activ", x1, y1, x2, y2)
    if kind == "ptap":
        sheet.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts(sheet, x1, y1, x2, y2)
    sheet.box("Metal1", x1, y1, x2, y2)

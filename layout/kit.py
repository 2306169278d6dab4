# ============================================================================
# kit.py                kit PCells, straps, vias and labels for the layouts
# ============================================================================
import os
import shutil
import sys
import tempfile

import gdstk

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as kdb  # noqa: E402

# The kit's PCell library writes its preprocessed modules under fixed names
# in the temporary folder and deletes them while it loads, so two scripts
# that load it at once fail. Each load gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="maira_pycells_")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = None

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
PSD       = (14, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25),
        METAL5: (67, 25), TOPMETAL1: (126, 25)}

# Metal stack from Metal1 up, with the via above each layer
STACK = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4}


class Drawing:
    """One layout cell of kit PCells and drawn shapes, written with gdstk."""

    def __init__(self, name):
        self.name = name
        self.kit_layout = kdb.Layout()
        self.kit_layout.dbu = 0.001
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.made = {}
        self.marks = {}

    # ------------------------------------------------------------------------
    # Kit PCells
    # ------------------------------------------------------------------------
    # Texts of the PCells are left out, so that only the port labels name nets.
    def kit_cell(self, name, **params):
        key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        key = key.replace(".", "p")
        if key in self.made:
            return self.made[key]
        pcell = self.kit_layout.create_cell(name, "SG13_dev", params)
        cell = self.library.new_cell(key)
        for index in self.kit_layout.layer_indexes():
            info = self.kit_layout.get_info(index)
            shapes = pcell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if not shape.is_text():
                    polygon = shape.polygon.transformed(shapes.trans())
                    points = [(p.x * 0.001, p.y * 0.001) for p in polygon.each_point_hull()]
                    cell.add(gdstk.Polygon(points, info.layer, info.datatype))
                shapes.next()
        self.made[key] = cell
        return cell

    def place(self, name, x, y, rotation=0.0, x_reflection=False, **params):
        cell = self.kit_cell(name, **params)
        self.top.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=x_reflection))
        return cell

    def tools(self):
        """The drawing calls that every block script uses, bound to this cell."""
        return self.rect, self.hwire, self.vwire, self.via1, self.via2, self.label, self.mos, self.tap

    def tap(self, kind, x, y, w, l):
        self.place(kind, x, y, w=f"{w}u", l=f"{l}u")

    def mos(self, kind, x, y, w, l, ng=1, gate="top"):
        return Mos(self, kind, x, y, w, l, ng, gate)

    # ------------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------------
    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def hwire(self, layer, x0, x1, y, width=0.30):
        self.rect(layer, min(x0, x1) - 0.15, y - width / 2, max(x0, x1) + 0.15, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=0.30):
        self.rect(layer, x - width / 2, min(y0, y1) - 0.15, x + width / 2, max(y0, y1) + 0.15)

    def via(self, lower, x, y):
        """One 0.19 um via from lower to the next metal, with its landings."""
        upper = STACK[STACK.index(lower) + 1]
        self.rect(VIAS[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(lower, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.rect(upper, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via1(self, x, y):
        self.via(METAL1, x, y)

    def via2(self, x, y):
        self.via(METAL2, x, y)

    # Landings between the two ends are 0.4 um square, because a lone 0.29 um
    # landing breaks the minimum area of Metal2 to Metal4.
    def stack(self, lower, upper, x, y):
        """Vias from lower up to upper at one place."""
        for layer in STACK[STACK.index(lower):STACK.index(upper)]:
            self.via(layer, x, y)
            if layer != lower:
                self.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # TopVia1 is 0.42 um square, enclosed by 0.1 um of Metal5 and 0.42 um of
    # TopMetal1.
    def top_via(self, x, y):
        self.rect(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.rect(METAL5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        self.rect(TOPMETAL1, x - 0.63, y - 0.63, x + 0.63, y + 0.63)

    # ------------------------------------------------------------------------
    # Single-finger devices
    # ------------------------------------------------------------------------
    # The PCells start the gate 0.37 um in on a finger under 0.3 um and 0.34 um
    # in otherwise. switch places a device by the centre of its gate and draws
    # the contact beyond the gate end on the side named by gate, with a strap
    # widened to 0.3 um where l is short and held to 1 um where l is long. It
    # returns both strip centres and the contact.
    def switch(self, kind, centre, y, w, l, gate):
        x = centre - l / 2 - (0.37 if w < 0.3 else 0.34)
        self.place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=1)
        head = max(min(l, 1.0), 0.30) / 2
        neck = min(l / 2, head)
        edge, sign = (y + max(w, 0.3), 1) if gate == "top" else (y, -1)
        self.rect(GATPOLY, centre - neck, edge, centre + neck, edge + sign * 0.55)
        self.rect(GATPOLY, centre - head, edge + sign * 0.52, centre + head, edge + sign * 0.90)
        contact = edge + sign * 0.71
        self.rect(CONT, centre - 0.08, contact - 0.08, centre + 0.08, contact + 0.08)
        self.rect(METAL1, centre - head, contact - 0.18, centre + head, contact + 0.18)
        return x + 0.15, x + l + (0.59 if w < 0.3 else 0.53), contact

    def strip_to(self, strip, y, w, target):
        """Metal1 from a strip of a device at y to a rail or track."""
        if target < y:
            self.rect(METAL1, strip - 0.08, target, strip + 0.08, y + 0.1)
        else:
            self.rect(METAL1, strip - 0.08, y + max(w, 0.3) - 0.1, strip + 0.08, target)

    # A strip of 0.3 um or less under a via stays below the 0.09 um2 of M1.d, so
    # it gets a pad that reaches away from the gate.
    def drain_stack(self, strip, y, w, gate):
        """Via stack from the middle of a strip up to Metal3."""
        if w <= 0.3:
            bottom = y - 0.06 if gate == "top" else y
            self.rect(METAL1, strip - 0.145, bottom, strip + 0.145, bottom + 0.36)
        middle = y + 0.15 if w <= 0.3 else y + w / 2
        self.stack(METAL1, METAL3, strip, middle)
        return middle

    def label(self, layer, x, y, text):
        self.top.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.library.write_gds(path)

    # ------------------------------------------------------------------------
    # Matched groups
    # ------------------------------------------------------------------------
    # Each gate area of a matched device is marked where it is placed, so
    # that the script reports the centroids that it drew.
    def mark(self, device, x0, y0, x1, y1):
        area = abs((x1 - x0) * (y1 - y0))
        self.marks.setdefault(device, []).append((area, (x0 + x1) / 2, (y0 + y1) / 2))

    def centroid(self, device):
        parts = self.marks[device]
        total = sum(area for area, _, _ in parts)
        return (sum(area * x for area, x, _ in parts) / total,
                sum(area * y for area, _, y in parts) / total)

    def centroids(self, groups):
        """Prints the distance between the centroids of each matched pair."""
        for title, first, second in groups:
            (x0, y0), (x1, y1) = self.centroid(first), self.centroid(second)
            distance = ((x1 - x0) ** 2 + (y1 - y0) ** 2) ** 0.5
            print(f"{self.name}: {title}: {first} ({x0:.2f}, {y0:.2f}), "
                  f"{second} ({x1:.2f}, {y1:.2f}), centroids {distance:.2f} um apart")


# The MOS PCells end each gate 0.18 um past Activ and draw no contact. Mos
# places one with its Activ corner at (x, y) and draws the strap itself, in
# GatPoly on the side named by gate, with one Cont per finger and a Metal1 bar.
class Mos:
    def __init__(self, drawing, kind, x, y, w, l, ng=1, gate="top"):
        self.drawing = drawing
        self.x, self.y = x, y
        self.finger = w / ng
        self.strips = [x + 0.15 + k * (l + 0.38) for k in range(ng + 1)]
        drawing.place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)

        left = x + 0.34
        right = x + 0.34 + (ng - 1) * (l + 0.38) + l
        if gate == "top":
            edge, sign = y + self.finger, 1
        else:
            edge, sign = y, -1
        drawing.rect(GATPOLY, left, edge + sign * 0.10, right, edge + sign * 0.48)
        self.bar = edge + sign * 0.33
        for k in range(ng):
            centre = x + 0.34 + k * (l + 0.38) + l / 2
            drawing.rect(CONT, centre - 0.08, self.bar - 0.08, centre + 0.08, self.bar + 0.08)
        drawing.rect(METAL1, left, self.bar - 0.13, right, self.bar + 0.13)

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    def to_rail(self, rail_y, strips=None):
        for sx in self.sources if strips is None else strips:
            self.drawing.rect(METAL1, sx - 0.08, rail_y, sx + 0.08,
                              self.y if rail_y < self.y else self.y + self.finger)

    def gate_to(self, x, y):
        self.drawing.rect(METAL1, x - 0.13, self.bar, x + 0.13, y)
        self.drawing.via1(x, y)

    def tie(self):
        self.drawing.rect(METAL1, self.strips[0] - 0.08, self.bar - 0.13,
                          self.strips[-1] + 0.08, self.bar + 0.13)
        for sx in self.strips:
            self.drawing.rect(METAL1, sx - 0.08, self.y, sx + 0.08, self.bar)

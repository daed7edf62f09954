import math
import os
import sys

import pya

# DEVICE SIZES
# name: (kind, "drain gate source", w um, l um, ng); every w is the total over the fingers
DEVICES = {
    # squarer
    "XMSI1": ("pmos", "SETTLEB SETTLE VDD", 0.3, 0.13, 1),
    "XMSI2": ("nmos", "SETTLEB SETTLE VSS", 0.15, 0.13, 1),
    "XMP1N": ("nmos", "VGN PDB B1", 0.3, 0.13, 1),
    "XMS1": ("nmos", "VGN SETTLE G1", 1.2, 0.13, 1),
    "XMD1": ("nmos", "G1 PD VSS", 0.15, 0.13, 1),
    "XMP2P": ("pmos", "VGP PD B2", 0.6, 0.13, 1),
    "XMS2": ("pmos", "VGP SETTLEB G2", 3.0, 0.13, 2),
    "XMD2": ("pmos", "G2 PDB VDD", 0.3, 0.13, 1),
    "XT1": ("nmos", "D1 G1 VSS", 0.9, 1.0, 6),
    "XT2": ("pmos", "D2 G2 VDD", 3.12, 1.0, 6),
    "XMH": ("pmos", "VDDM PD VDD", 4.0, 0.13, 2),
    "XMN2": ("nmos", "D2 D2 VSS", 1.2, 4.0, 1),
    "XMN2O": ("nmos", "D1 D2 VSS", 1.2, 4.0, 1),
    "XMP1": ("pmos", "D1 D1 VDDM", 5.0, 0.5, 2),
    "XMP1O": ("pmos", "INT D1 VDDM", 5.0, 0.5, 2),
    "XMRS1": ("nmos", "VGN PDB GR1", 0.3, 0.13, 1),
    "XMRD1": ("nmos", "GR1 PD VSS", 0.15, 0.13, 1),
    "XMRS2": ("pmos", "VGP PD GR2", 0.6, 0.13, 1),
    "XMRD2": ("pmos", "GR2 PDB VDD", 0.3, 0.13, 1),
    "XT1R": ("nmos", "D1R GR1 VSS", 0.9, 1.0, 6),
    "XT2R": ("pmos", "D2R GR2 VDD", 3.12, 1.0, 6),
    "XMN2R": ("nmos", "D2R D2R VSS", 1.2, 4.0, 1),
    "XMN2RO": ("nmos", "D1R D2R VSS", 1.2, 4.0, 1),
    "XMP1R": ("pmos", "D1R D1R VDDM", 5.0, 0.5, 2),
    "XMP1RO": ("pmos", "D3R D1R VDDM", 5.0, 0.5, 2),
    "XMN3R": ("nmos", "D3R D3R VSS", 0.6, 16.0, 1),
    "XMN3RO": ("nmos", "INT D3R VSS", 0.6, 16.0, 1),
    # integrator
    "XMRN": ("nmos", "INT RST VR", 32.0, 0.13, 4),
    "XMRP": ("pmos", "INT RSTB VR", 16.0, 0.13, 8),
    "XMVR1": ("pmos", "VR VBP VDD", 8.0, 2.0, 1),
    "XMVR2": ("pmos", "VR VBP VDD", 8.0, 2.0, 1),
    **{f"XMVR{n}": ("pmos", "VR VBP VDD", 8.0, 2.0, 1) for n in range(15, 21)},
    "XMVRD": ("nmos", "VR VR VSS", 16.0, 1.0, 4),
    **{f"XMVR{n}": ("pmos", "VRFAST VBP VDD", 8.0, 2.0, 1) for n in range(3, 15)},
    "XMVRS": ("nmos", "VRFAST SETTLE VR", 4.0, 0.13, 2),
    "XMVRDC": ("nmos", "VRDC VRDC VSS", 24.0, 1.0, 4),
    "XMVRDS": ("nmos", "VR SETTLE VRDC", 4.0, 0.13, 2),
    "XMSN": ("nmos", "INT SAMPLE HOLD", 32.0, 0.13, 4),
    "XMSP": ("pmos", "INT SAMPLEB HOLD", 8.0, 0.13, 4),
    "XMDN": ("nmos", "HOLD SAMPLEB HOLD", 16.0, 0.13, 2),
    "XMDP": ("pmos", "HOLD SAMPLE HOLD", 4.0, 0.13, 2),
    # latch
    "XMT": ("pmos", "TAIL STROBEB VDD", 4.0, 0.13, 2),
    "XM1": ("pmos", "X1 INT TAIL", 32.0, 1.0, 16),
    "XM2": ("pmos", "X2 HOLD TAIL", 32.0, 1.0, 16),
    "XM3": ("pmos", "OUTA OUTB X1", 8.0, 0.5, 4),
    "XM4": ("pmos", "OUTB OUTA X2", 8.0, 0.5, 4),
    "XM5": ("nmos", "OUTA OUTB VSS", 4.0, 1.0, 2),
    "XM6": ("nmos", "OUTB OUTA VSS", 4.0, 1.0, 2),
    "XM7": ("nmos", "OUTA STROBEB VSS", 0.5, 0.13, 1),
    "XM8": ("nmos", "OUTB STROBEB VSS", 0.5, 0.13, 1),
    "XM9": ("nmos", "X1 STROBEB VSS", 0.5, 0.13, 1),
    "XM10": ("nmos", "X2 STROBEB VSS", 0.5, 0.13, 1),
}

# name: ("end end", w um, l um); drawn as straight series segments, the first end on the left
RESISTORS = {
    "XR1": ("G1 B1", 0.5, 390.0),
    "XR2": ("G2 B2", 0.5, 270.0),
}
SEGMENT_LENGTH = 15.0  # both resistors split into an even number of segments, so both ends face the channel
SEGMENT_PITCH = 1.4
RESISTOR_MARGIN = 1.5
RESISTOR_Y = 2.0
ROW0_RESISTORS = ["XR2", "XR1"]

# name: ("top bottom", side um); a side over the kit's 75 um area limit is split into a square bank
CAPACITORS = {
    "XC1": ("G1 VG", 18.5),
    "XC2": ("G2 VG", 21.2),
    "XCH": ("HOLD VSS", 63.2),
    "XCINT": ("INT VSS", 63.2),
    "XCVR": ("VR VSS", 115.5),
}
MIM_MAX_AREA = 5625.0
SIDE_CAPS = [("XC1", 1), ("XC2", 2)]  # left of the rows, beside the channel of each gate
CAP_ROW = ["XCINT", "XCH"]            # above the rows, left to right

# name: (kit cell, pin nets)
STANDARD_CELLS = {
    "XINVA": ("sg13g2_inv_1", {"Y": "OUTAN", "A": "OUTA"}),
    "XINVB": ("sg13g2_inv_1", {"Y": "OUTBN", "A": "OUTB"}),
    "XNANDA": ("sg13g2_nand2_1", {"Y": "DEC", "A": "DECB", "B": "OUTBN"}),
    "XNANDB": ("sg13g2_nand2_1", {"Y": "DECB", "A": "DEC", "B": "OUTAN"}),
}

# LATCH
# The latch is drawn as its left half and the mirror image of that half, so that both sides of
# the StrongARM see the same parasitics. The mirror swaps these nets and devices.
LATCH_SWAP = {a: b for pair in [("X1", "X2"), ("OUTA", "OUTB"), ("OUTAN", "OUTBN"), ("DEC", "DECB"), ("INT", "HOLD"),
                                ("XM1", "XM2"), ("XM3", "XM4"), ("XM5", "XM6"), ("XM7", "XM8"), ("XM9", "XM10"),
                                ("XMT", "XMT"), ("XINVA", "XINVB"), ("XNANDB", "XNANDA")]
              for a, b in (pair, pair[::-1])}
# Rows of the left half from the bottom, each island from the outer edge in. Every row ends at
# the same distance from the axis, so the regeneration pairs are cross-quads across it, and the
# input pair reads B B A A A A B B | A A B B B B A A in pairs of fingers.
LATCH_ROWS = [
    ("cells", ["XINVA", "XNANDB"]),
    ("nmos", [("X1", ["XM9"]), ("OUTA", ["XM7"]), ("OUTA", ["dummy", "XM5", "dummy"])]),
    ("nmos", [("OUTB", ["dummy", "XM6", "dummy"])]),
    ("pmos", [("X2", ["XM4"]), ("X1", ["XM3", "XM3"]), ("X2", ["XM4"]), ("VDD", ["XMT"])]),
    ("pmos", [("TAIL", ["dummy"] + ["XM2"] * 4 + ["XM1"] * 8 + ["XM2"] * 4 + ["dummy"])]),
]
# pair: the channel where it crosses the axis, each net changing tracks with the other
LATCH_CROSSINGS = {("DECB", "DEC"): 0, ("OUTA", "OUTB"): 1, ("X1", "X2"): 4, ("HOLD", "INT"): 4}
LATCH_THROUGH = ["TAIL", "STROBEB", "VSS", "VDD"]  # continue across the axis in every channel
LATCH_TRACKS = ["OUTAN", "OUTA", "OUTB", "X1", "X2", "TAIL", "DECB", "DEC", "HOLD", "INT", "STROBEB", "VSS", "VDD"]
AXIS_CLEAR = 2.5   # no terminal this close to the axis, where the crossings run
CROSS_REACH = 2.0
CROSS_STEP = 0.8
CELL_Y = 0.5

PORTS = "VDD VSS VBN VBP PD PDB SETTLE RST RSTB SAMPLE SAMPLEB STROBEB VG VGN VGP INT DEC".split()
PROBED = ["HOLD", "VR"]
WIDE = {"INT": 0.8, "HOLD": 0.8, "VR": 0.8, "VSS": 0.6, "VDD": 0.6}

# PLACEMENT
# Each island is one PCell: its first strip's net and its fingers from left to right. A dummy
# finger takes the net of the strips beside it on all three terminals, so LVS drops it.
NMOS_ROW = [
    ("G1", ["XMD1", "XMRD1"]),
    ("VGN", ["XMS1"]),
    ("VSS", ["dummy"] + ["XT1"] * 2 + ["XT1R"] * 4 + ["XT1"] * 4 + ["XT1R"] * 2 + ["dummy"]),
    ("B1", ["XMP1N", "XMRS1"]),
    ("SETTLEB", ["XMSI2"]),
    ("D2", ["dummy", "XMN2", "XMN2O", "dummy"]),
    ("D1R", ["dummy", "XMN2RO", "XMN2R", "dummy"]),
    ("D3R", ["XMN3R", "XMN3RO"]),
    ("VR", ["XMRN"] * 4),
    ("HOLD", ["XMDN", "XMSN", "XMSN", "XMSN", "XMSN", "XMDN"]),
    ("VR", ["XMVRS"] * 2 + ["XMVRDS"] * 2),
    ("VSS", ["XMVRD"] * 4),
    ("VSS", ["XMVRDC"] * 4),
]
PMOS_ROW = [
    ("G2", ["XMD2", "XMRD2"]),
    ("VGP", ["XMS2"] * 2),
    ("VDD", ["dummy"] + ["XT2"] * 2 + ["XT2R"] * 4 + ["XT2"] * 4 + ["XT2R"] * 2 + ["dummy"]),
    ("B2", ["XMP2P", "XMRS2"]),
    ("SETTLEB", ["XMSI1"]),
    ("VDD", ["XMH"] * 2),
    ("INT", ["dummy", "XMP1O", "XMP1", "XMP1", "XMP1O", "dummy"]),
    ("D3R", ["dummy", "XMP1RO", "XMP1R", "XMP1R", "XMP1RO", "dummy"]),
    ("VR", ["XMRP"] * 8),
    ("HOLD", ["XMDP", "XMSP", "XMSP", "XMSP", "XMSP", "XMDP"]),
    ("VDD", ["XMVR1", "XMVR2"] + [f"XMVR{n}" for n in range(15, 21)] + [f"XMVR{n}" for n in range(3, 15)]),
]

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT_PURPOSE = 25
METAL_ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIA_BETWEEN = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# RULES USED BY THE DRAWING
GRID = 0.005
VIA = 0.19
VIA_SPACE = 0.22
STUB = 0.2
TRACK = 0.3
TRACK_GAP = 0.3
VERTICAL_GAP = 0.5
ISLAND_GAP = 1.0
BAR = 0.36
BAR_OFFSET = 0.5
CONTACT = 0.16
LONG_PITCH = 0.8
TAP_HEIGHT = 1.0
DIFFUSION_Y = 2.4
CHANNEL_MARGIN = 0.8
CAP_GAP = 3.0

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OUTPUT = os.path.join(ROOT, "build", "layout", "alkid_core.gds")


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("alkid_core")
        self.library = pya.Library.library_by_name("SG13_dev")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.texts = {name: self.layout.layer(spec[0], TEXT_PURPOSE) for name, spec in LAYERS.items()}
        self.dry = False
        self.flip = None  # x of the axis while a half is drawn mirrored
        self.variants = {}

    def box(self, layer, x0, y0, x1, y1):
        if self.flip is not None:
            x0, x1 = 2 * self.flip - x0, 2 * self.flip - x1
        if not self.dry:
            self.top.shapes(self.layers[layer]).insert(
                pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, net, x, y):
        if self.flip is not None:
            x = 2 * self.flip - x
        self.top.shapes(self.texts[layer]).insert(pya.DText(net, snap(x), snap(y)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(name)
            values = {p.name: p.default for p in declaration.get_parameters()}
            values.update(params)
            self.variants[key] = self.layout.cell(self.layout.add_pcell_variant(self.library, declaration.id(), values))
        return self.variants[key]

    def place(self, cell, x, y, rotation=0):
        transform = pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        if self.flip is not None:
            transform = pya.DCplxTrans(1.0, 180, True, 2 * self.flip, 0) * transform
        if not self.dry:
            self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return transform

    def shapes_of(self, cell, layer, datatype=0):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return []
        boxes = {(round(s.dbbox().left, 3), round(s.dbbox().bottom, 3), round(s.dbbox().right, 3), round(s.dbbox().top, 3))
                 for s in cell.each_shape(index) if not s.is_text()}
        return sorted(pya.DBox(*b) for b in boxes)

    def via(self, lower, x, y, columns=1, rows=1, pad=(0.21, 0.29), pad_upper=None):
        """Vias from lower to the metal above it, with a pad on each."""
        upper = METAL_ORDER[METAL_ORDER.index(lower) + 1]
        x, y = snap(x), snap(y)
        pitch = VIA + VIA_SPACE
        width = (columns - 1) * pitch + VIA
        height = (rows - 1) * pitch + VIA
        for column in range(columns):
            for row in range(rows):
                self.square(VIA_BETWEEN[lower], x - width / 2 + VIA / 2 + column * pitch,
                            y - height / 2 + VIA / 2 + row * pitch, VIA)
        for metal, (size_x, size_y) in ((lower, pad), (upper, pad_upper or pad)):
            half_x = max(size_x, width + 0.02) / 2
            half_y = max(size_y, height + 0.1) / 2
            self.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def stack(self, lower, upper, x, y):
        for metal in METAL_ORDER[METAL_ORDER.index(lower):METAL_ORDER.index(upper)]:
            self.via(metal, x, y, pad=(0.38, 0.38))


# NETLIST VIEW
def terminals(name):
    drain, gate, source = DEVICES[name][1].split()
    return drain, gate, source


def finger_width(name):
    kind, _, w, l, ng = DEVICES[name]
    return w / ng


# ISLANDS
class Island:
    """One MOS PCell whose fingers are wired one by one."""

    def __init__(self, drawing, kind, first, fingers):
        self.kind = kind
        real = [f for f in fingers if f != "dummy"]
        widths = {round(finger_width(f), 4) for f in real}
        lengths = {DEVICES[f][3] for f in real}
        if len(widths) != 1 or len(lengths) != 1 or any(DEVICES[f][0] != kind for f in real):
            raise SystemExit(f"island {real}: fingers differ in kind, width or length")
        self.width = widths.pop()
        self.length = lengths.pop()
        self.fingers = fingers
        self.strips = [first]
        self.gates = []
        for finger in fingers:
            if finger == "dummy":
                self.strips.append(self.strips[-1])
                self.gates.append(None)
                continue
            drain, gate, source = terminals(finger)
            if self.strips[-1] == drain:
                self.strips.append(source)
            elif self.strips[-1] == source:
                self.strips.append(drain)
            else:
                raise SystemExit(f"{finger} does not touch strip {self.strips[-1]}")
            self.gates.append(gate)
        order = []
        for gate in self.gates:
            if gate and gate not in order:
                order.append(gate)
        if len(order) > 2:
            raise SystemExit(f"island {real}: more than two gate nets")
        self.side = {net: ("top" if index == 0 else "bottom") for index, net in enumerate(order)}
        self.cell = drawing.pcell(kind, {"w": f"{self.width * len(fingers):.4g}u", "l": f"{self.length:.4g}u",
                                         "ng": str(len(fingers))})
        self.metal = [b for b in drawing.shapes_of(self.cell, 8) if b.height() > 0]
        self.strip_x = sorted({round(b.center().x, 3) for b in self.metal})
        self.poly = sorted(drawing.shapes_of(self.cell, 5), key=lambda b: b.left)
        activ = drawing.shapes_of(self.cell, 1)
        self.diffusion_top = max(b.top for b in activ)
        if len(self.strip_x) != len(fingers) + 1 or len(self.poly) != len(fingers):
            raise SystemExit(f"island {real}: the PCell drew {len(self.strip_x)} strips and {len(self.poly)} gates")
        self.pitch = self.strip_x[1] - self.strip_x[0]
        self.long = self.pitch >= LONG_PITCH
        if "dummy" in fingers and not self.long:
            raise SystemExit(f"island {real}: dummies need the long-channel finger pitch")
        box = self.cell.dbbox()
        self.left = box.left - (0.8 if "bottom" in self.side.values() and not self.long else 0)
        self.right = box.right + (0.8 if not self.long else 0)

    def draw(self, drawing, x, y):
        """Places the island with its diffusion bottom at y; returns its terminals as (net, x, y)."""
        self.x = x - self.left
        drawing.place(self.cell, self.x, y)
        found = []

        # SOURCE AND DRAIN STRIPS
        for index, strip in enumerate(self.strip_x):
            metal = min(self.metal, key=lambda b: abs(b.center().x - strip))
            cx, cy = snap(self.x + strip), snap(y + metal.center().y)
            # The kit's narrow strips fall short of the Metal1 area rule, so the via pad is tall.
            drawing.via("Metal1", cx, cy, pad=(0.21, 0.45))
            found.append((self.strips[index], cx, cy))

        # GATE BARS
        top_bar = y + self.diffusion_top + BAR_OFFSET
        bottom_bar = y - BAR_OFFSET - BAR
        for net, side in self.side.items():
            indices = [i for i, gate in enumerate(self.gates) if gate == net]
            bar_y = top_bar if side == "top" else bottom_bar
            polys = [self.poly[i] for i in indices]
            for poly in polys:
                if side == "top":
                    drawing.box("GatPoly", self.x + poly.left, y + poly.top - 0.01, self.x + poly.right, bar_y + 0.01)
                else:
                    drawing.box("GatPoly", self.x + poly.left, bar_y + BAR - 0.01, self.x + poly.right, y + poly.bottom + 0.01)
            contacts = [self.x + p.center().x for p in polys]
            if self.long:
                via_x = contacts[len(contacts) // 2]
                left, right = min(contacts), max(contacts)
            elif side == "top":
                via_x = self.x + self.strip_x[-1] + 0.55
                left, right = min(contacts), via_x
                contacts.append(via_x)
            else:
                via_x = self.x + self.strip_x[0] - 0.55
                left, right = via_x, max(contacts)
                contacts.insert(0, via_x)
            half = max(CONTACT / 2 + 0.07, self.length / 2)
            drawing.box("GatPoly", left - half, bar_y, right + half, bar_y + BAR)
            cy = bar_y + BAR / 2
            last = None
            for cx in contacts:
                if last is not None and cx - last < CONTACT + 0.2:
                    continue
                drawing.square("Cont", cx, cy, CONTACT)
                last = cx
            # A gate of one finger gets a longer bar, since one contact's pad falls short of the Metal1 area rule.
            reach = max(0.13, (0.34 - (right - left)) / 2)
            drawing.box("Metal1", left - reach, cy - 0.145, right + reach, cy + 0.145)
            drawing.via("Metal1", via_x, cy)
            found.append((net, snap(via_x), snap(cy)))

        # DUMMY GATES
        for index, finger in enumerate(self.fingers):
            if finger != "dummy":
                continue
            poly = self.poly[index]
            outer = self.strip_x[index] if index == 0 else self.strip_x[index + 1]
            drawing.box("GatPoly", self.x + poly.left, y + poly.top - 0.01, self.x + poly.right, top_bar + BAR)
            cx, cy = self.x + poly.center().x, top_bar + BAR / 2
            drawing.square("Cont", cx, cy, CONTACT)
            drawing.box("Metal1", min(cx, self.x + outer) - 0.13, cy - 0.145, max(cx, self.x + outer) + 0.13, cy + 0.145)
            metal = min(self.metal, key=lambda b: abs(b.center().x - outer))
            drawing.box("Metal1", self.x + outer - 0.08, y + metal.center().y, self.x + outer + 0.08, cy)
        self.top = top_bar + BAR
        return found



class ResistorIsland:
    """A resistor folded into straight series segments, both free heads up."""

    kind = "rppd"

    def __init__(self, drawing, name):
        ends, width, length = RESISTORS[name]
        segments = int(round(length / SEGMENT_LENGTH))
        if segments % 2 or abs(segments * SEGMENT_LENGTH - length) > 1e-6:
            raise SystemExit(f"{name}: {length} um is no even number of {SEGMENT_LENGTH} um segments")
        self.ends = ends.split()
        self.cell = drawing.pcell("rppd", {"w": f"{width}u", "l": f"{SEGMENT_LENGTH}u", "b": "0",
                                           "NumberOfSegments": segments, "SegmentConnection": "Serial",
                                           "SegmentSpacing": f"{SEGMENT_PITCH}u"})
        self.heads = drawing.shapes_of(self.cell, 8, 2)
        box = self.cell.dbbox()
        self.left = -RESISTOR_MARGIN
        self.right = box.width() + RESISTOR_MARGIN
        self.diffusion_top = 0.0

    def draw(self, drawing, x, y):
        box = self.cell.dbbox()
        # Turned over, so that the free heads (PLUS of the first and last segments) face the channel.
        transform = drawing.place(self.cell, x - self.left + box.right, y - DIFFUSION_Y + RESISTOR_Y + box.height() + box.bottom, 180)
        heads = [transform * b for b in self.heads]
        head_top = max(b.top for b in heads)
        free = sorted((b for b in heads if abs(b.top - head_top) < 1e-3), key=lambda b: b.left)
        found = []
        for net, head in zip(self.ends, (free[0], free[-1])):
            drawing.via("Metal1", head.center().x, head.center().y)
            found.append((net, snap(head.center().x), snap(head.center().y)))
        self.x = x
        self.top = head_top + 0.3
        return found


# ROUTING
class Router:
    """Metal2 stubs up to Metal3 tracks in the channel above each row, Metal4 verticals across channels."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.stubs = {}      # channel: [(net, x, y)]
        self.pieces = []     # (channel, net, x): track only, for a label
        self.verticals = []  # {net, x, channels, points}
        self.columns = []    # (x, width)

    def column(self, net, lo, hi, preferred, width):
        """A free Metal4 x in [lo, hi], nearest to preferred."""
        steps = int(round((hi - lo) / 0.05))
        candidates = sorted((snap(lo + i * 0.05) for i in range(steps + 1)), key=lambda x: abs(x - preferred))
        for x in candidates:
            if all(abs(x - other) >= (width + other_width) / 2 + VERTICAL_GAP for other, other_width in self.columns):
                self.columns.append((x, width))
                return x
        raise SystemExit(f"no Metal4 column for {net} in [{lo:.2f}, {hi:.2f}]")

    def vertical(self, net, x, channels, points=()):
        self.verticals.append({"net": net, "x": x, "channels": set(channels), "points": list(points)})

    def channels_of(self, net):
        found = {c for c, stubs in self.stubs.items() for n, _, _ in stubs if n == net}
        found |= {c for c, n, _ in self.pieces if n == net}
        for vertical in self.verticals:
            if vertical["net"] == net:
                found |= vertical["channels"]
        return found

    def route(self, channel_bottoms):
        """Assigns and draws the tracks from each channel's bottom; returns each channel's height."""
        intervals = {}
        for channel, stubs in self.stubs.items():
            for net, x, _ in stubs:
                intervals.setdefault((channel, net), []).append(x)
        for channel, net, x in self.pieces:
            intervals.setdefault((channel, net), []).append(x)
        for vertical in self.verticals:
            for channel in vertical["channels"]:
                intervals.setdefault((channel, vertical["net"]), []).append(vertical["x"])
        self.tracks = {}
        heights = {}
        for channel in sorted({c for c, _ in intervals}):
            spans = sorted((min(xs) - 0.5, max(xs) + 0.5, net) for (c, net), xs in intervals.items() if c == channel)
            rows = []
            for left, right, net in spans:
                row = next((r for r in rows if r["right"] + TRACK_GAP + 0.6 < left), None)
                if row is None:
                    row = {"right": -1e9, "nets": []}
                    rows.append(row)
                row["right"] = right
                row["nets"].append((net, left, right))
            y = channel_bottoms[channel]
            for row in rows:
                width = max(WIDE.get(net, TRACK) for net, _, _ in row["nets"])
                y += width / 2
                for net, left, right in row["nets"]:
                    half = WIDE.get(net, TRACK) / 2
                    self.drawing.box("Metal3", left, y - half, right, y + half)
                    self.tracks[(channel, net)] = (y, left, right)
                y += width / 2 + TRACK_GAP
            heights[channel] = y - channel_bottoms[channel] + CHANNEL_MARGIN
        return heights

    def draw(self):
        drawing = self.drawing
        for channel, stubs in self.stubs.items():
            for net, x, y in stubs:
                track_y = self.tracks[(channel, net)][0]
                drawing.box("Metal2", x - STUB / 2, y - 0.145, x + STUB / 2, track_y + 0.145)
                drawing.via("Metal2", x, track_y)
        for vertical in self.verticals:
            net, x = vertical["net"], vertical["x"]
            width = WIDE.get(net, TRACK)
            ys = [self.tracks[(c, net)][0] for c in vertical["channels"]] + vertical["points"]
            drawing.box("Metal4", x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)
            for channel in vertical["channels"]:
                drawing.via("Metal3", x, self.tracks[(channel, net)][0], columns=2 if width >= 0.6 else 1,
                            pad=(width + 0.1, 0.29))


def median(values):
    values = sorted(values)
    return values[len(values) // 2]


def lay_row(drawing, islands, bottom):
    """Islands from left to right; returns terminals, right edge, height and the x spans of MOS islands."""
    x = 0.0
    found = []
    spans = []
    for island in islands:
        found.extend(island.draw(drawing, x, bottom + DIFFUSION_Y))
        width = island.right - island.left
        if island.kind != "rppd":
            if spans and abs(spans[-1][1] + ISLAND_GAP - x) < 1e-6:
                spans[-1][1] = x + width
            else:
                spans.append([x, x + width])
        x += width + ISLAND_GAP
    return found, x - ISLAND_GAP, max(island.top for island in islands) - bottom, spans


def kit_cells(drawing):
    """The latch's kit cells: copies in the layout, each with its pin spots and width."""
    kit = pya.Layout()
    kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    pin_layer, text_layer, boundary_layer = kit.find_layer(8, 2), kit.find_layer(8, 25), kit.find_layer(189, 4)
    cells = {}
    for kit_name in sorted({kit_name for kit_name, _ in STANDARD_CELLS.values()}):
        source = kit.cell(kit_name)
        copy = drawing.layout.create_cell(kit_name)
        copy.copy_tree(source)
        spots = {}
        for text in source.each_shape(text_layer):
            point = pya.DPoint(text.dtext.x, text.dtext.y)
            shape = next((s.dbbox() for s in source.each_shape(pin_layer) if s.dbbox().contains(point)), None)
            if shape is not None:
                spots[text.text.string] = (shape.center().x, shape.center().y if shape.height() < 0.6 else 1.68)
        cells[kit_name] = (copy, spots, next(source.each_shape(boundary_layer)).dbbox().width())
    return cells


def cross(drawing, axis, lower, upper):
    """Swaps two adjacent tracks at the axis: the lower one rises on Metal4, the upper one drops on Metal2."""
    half = TRACK / 2
    drawing.box("Metal3", axis - CROSS_REACH, lower - half, axis, lower + half)
    drawing.via("Metal3", axis, lower)
    drawing.box("Metal4", axis - half, lower, axis + half, upper)
    drawing.via("Metal3", axis, upper)
    drawing.box("Metal3", axis, upper - half, axis + CROSS_REACH, upper + half)
    drawing.box("Metal3", axis - CROSS_REACH, upper - half, axis - CROSS_STEP, upper + half)
    drawing.via("Metal2", axis - CROSS_STEP, upper)
    drawing.box("Metal2", axis - CROSS_STEP - half, lower - half, axis - CROSS_STEP + half, upper)
    drawing.box("Metal2", axis - CROSS_STEP, lower - half, axis + CROSS_STEP, lower + half)
    drawing.via("Metal2", axis + CROSS_STEP, lower)
    drawing.box("Metal3", axis + CROSS_STEP, lower - half, axis + CROSS_REACH, lower + half)


def draw_latch(drawing, left):
    """The latch from left with its bottom at y = 0; returns its ports as terminals, its top and right edge."""
    left = snap(left)
    inner = left + 2.0
    cells = kit_cells(drawing)

    # LEFT HALF, DRY
    # Terminals are found at a row bottom of 0 first; each row's own go to the channel above it.
    drawing.dry = True
    rows = []
    for kind, entries in LATCH_ROWS:
        row = {"kind": kind, "terminals": [], "islands": [], "cells": []}
        x = inner
        if kind == "cells":
            for name in entries:
                kit_name, pins = STANDARD_CELLS[name]
                copy, spots, width = cells[kit_name]
                row["cells"].append((copy, x))
                for pin, net in pins.items():
                    px, py = spots[pin]
                    row["terminals"].append((net, snap(x + px), snap(CELL_Y + py)))
                x += width
            row["height"] = CELL_Y + 4.0
        else:
            height = 0.0
            for first, fingers in entries:
                island = Island(drawing, kind, first, fingers)
                row["islands"].append((island, x))
                row["terminals"] += island.draw(drawing, x, DIFFUSION_Y)
                height = max(height, island.top)
                x += island.right - island.left + ISLAND_GAP
            x -= ISLAND_GAP
            row["height"] = height
        row["right"] = x
        rows.append(row)
    drawing.dry = False

    # Rows shorter than the widest are moved in to the axis.
    widest = max(row["right"] for row in rows)
    for row in rows:
        shift = snap(widest - row["right"])
        row["islands"] = [(island, x + shift) for island, x in row["islands"]]
        row["cells"] = [(copy, x + shift) for copy, x in row["cells"]]
        row["terminals"] = [(net, snap(x + shift), y) for net, x, y in row["terminals"]]
        row["left"] = inner + shift
        if row["kind"] == "cells":
            row["terminals"] += [("VSS", left + 0.6, CELL_Y), ("VDD", left + 1.2, CELL_Y + 3.78)]
        else:
            row["terminals"].append(("VSS" if row["kind"] == "nmos" else "VDD", left + 0.6, TAP_HEIGHT / 2))
    axis = snap(widest + AXIS_CLEAR)
    for row in rows:
        for net, x, _ in row["terminals"]:
            if x > axis - AXIS_CLEAR:
                raise SystemExit(f"latch: {net} at {x:.2f} is too near the axis at {axis:.2f}")

    # CHANNELS AND COLUMNS
    top_channel = len(rows) - 1
    channels = {}
    for index, row in enumerate(rows):
        for net, x, _ in row["terminals"]:
            channels.setdefault(net, set()).add(index)
    exports = {"STROBEB": axis, "VSS": axis - 1.2, "VDD": axis + 1.2}
    for net in list(exports) + ["DEC"]:
        channels[net].add(top_channel)
    # Columns stand just outside the shorter rows, over the input pair.
    columns = {}
    edge = min(row["left"] for row in rows if row["right"] < widest) - 1.0
    for net in reversed(LATCH_TRACKS):
        if len(channels.get(net, ())) > 1:
            columns[net] = snap(edge - 0.9 * len(columns))
    if min(columns.values()) < left + 0.6:
        raise SystemExit("latch: no room for the columns")
    hold_x = next(x for net, x, y in rows[top_channel]["terminals"] if net == "HOLD" and y > DIFFUSION_Y)
    exports["DEC"] = columns["DEC"] + 0.45
    rising = [x for net, x, y in rows[top_channel]["terminals"] if net in ("HOLD", "INT")]
    if any(abs(x - exports["DEC"]) < 0.6 for x in rising):
        raise SystemExit("latch: the DEC port meets an input's stub")
    exports["HOLD"] = hold_x
    crossing = {net: channel for pair, channel in LATCH_CROSSINGS.items() for net in pair}
    spans = {}
    for index, row in enumerate(rows):
        for net, x, _ in row["terminals"]:
            spans.setdefault((index, net), []).append(x)
    for net, x in columns.items():
        for channel in channels[net]:
            spans.setdefault((channel, net), []).append(x)
    for net in ("DEC", "HOLD"):
        spans[(top_channel, net)].append(exports[net])
    ends = {}
    for (channel, net), xs in spans.items():
        low, high = min(xs) - 0.5, max(xs) + 0.5
        if net in LATCH_THROUGH:
            high = axis
        elif crossing.get(net) == channel:
            if high > axis - CROSS_REACH:
                raise SystemExit(f"latch: {net} reaches into the crossing")
            high = axis - CROSS_REACH
        ends[(channel, net)] = (low, high)
    order = {channel: sorted({net for c, net in ends if c == channel}, key=LATCH_TRACKS.index) for channel in range(len(rows))}
    for pair, channel in LATCH_CROSSINGS.items():
        places = sorted(order[channel].index(net) for net in pair)
        if places[1] - places[0] != 1:
            raise SystemExit(f"latch: {pair} are not neighbours in channel {channel}")

    # HEIGHTS
    bottoms, tracks = [], {}
    y = 0.0
    for index, row in enumerate(rows):
        bottoms.append(y)
        y += row["height"] + CHANNEL_MARGIN + TRACK / 2
        for net in order[index]:
            tracks[(index, net)] = snap(y)
            y += TRACK + TRACK_GAP
        y += CHANNEL_MARGIN - TRACK_GAP - TRACK / 2
    top = y

    # BOTH HALVES
    for flip in (None, axis):
        drawing.flip = flip
        for index, row in enumerate(rows):
            bottom = bottoms[index]
            if row["kind"] == "cells":
                for copy, x in row["cells"]:
                    drawing.place(copy, x, bottom + CELL_Y)
                drawing.box("Metal1", left, bottom + CELL_Y - 0.22, axis, bottom + CELL_Y + 0.22)
                drawing.box("Metal1", left, bottom + CELL_Y + 3.56, axis, bottom + CELL_Y + 4.0)
                for net, x, y in row["terminals"]:
                    drawing.via("Metal1", x, bottom + y)
            else:
                for island, x in row["islands"]:
                    island.draw(drawing, x, bottom + DIFFUSION_Y)
                # The n-taps of both halves meet at the axis, since their buried layers may not stand 1.5 um apart.
                reach = axis - 0.5 if row["kind"] == "nmos" else axis - 0.24
                tap = drawing.pcell("ptap1" if row["kind"] == "nmos" else "ntap1",
                                    {"w": f"{snap(reach - left):.3f}u", "l": f"{TAP_HEIGHT}u"})
                drawing.place(tap, left, bottom)
                drawing.via("Metal1", left + 0.6, bottom + TAP_HEIGHT / 2)
            for net, x, y in row["terminals"]:
                track_y = tracks[(index, net)]
                drawing.box("Metal2", x - STUB / 2, bottom + y - 0.145, x + STUB / 2, track_y + 0.145)
                drawing.via("Metal2", x, track_y)
        pmos = [index for index, row in enumerate(rows) if row["kind"] == "pmos"]
        well_top = max(bottoms[i] + DIFFUSION_Y + max(island.diffusion_top for island, _ in rows[i]["islands"]) for i in pmos)
        drawing.box("NWell", left - 0.6, bottoms[pmos[0]] - 0.6, axis, well_top + 0.4)
        for (channel, net), (low, high) in ends.items():
            y = tracks[(channel, net)]
            drawing.box("Metal3", low, y - TRACK / 2, high, y + TRACK / 2)
        for net, x in columns.items():
            ys = [tracks[(channel, net)] for channel in channels[net]]
            drawing.box("Metal4", x - TRACK / 2, min(ys) - 0.3, x + TRACK / 2, max(ys) + 0.3)
            for y in ys:
                drawing.via("Metal3", x, y)
    drawing.flip = None

    # AXIS
    for pair, channel in LATCH_CROSSINGS.items():
        ys = sorted(tracks[(channel, net)] for net in pair)
        cross(drawing, axis, *ys)
    ports = []
    for net, x in exports.items():
        y = tracks[(top_channel, net)]
        if net != "HOLD":
            drawing.via("Metal2", x, y)
        ports.append((net, snap(x), y))
    ports.append(("INT", snap(2 * axis - hold_x), tracks[(top_channel, "HOLD")]))
    return ports, top, 2 * axis - left


def landing(drawing, x, y):
    """TopMetal1 down to Metal4 at (x, y), under a top plate's tab."""
    drawing.box("Metal5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)
    drawing.square("TopVia1", x, y, 0.42)
    drawing.via("Metal4", x, y, columns=2, rows=2, pad=(1.2, 1.2), pad_upper=(1.6, 1.6))


def main():
    drawing = Drawing()
    router = Router(drawing)
    placed = [f for row in (NMOS_ROW, PMOS_ROW) for first, fingers in row for f in fingers]
    half = [f for kind, entries in LATCH_ROWS if kind != "cells" for _, fingers in entries for f in fingers if f != "dummy"]
    placed += half + [LATCH_SWAP[f] for f in half]
    for device, (_, _, _, _, ng) in DEVICES.items():
        if placed.count(device) != ng:
            raise SystemExit(f"{device}: {placed.count(device)} fingers placed, ng={ng}")

    # ROWS 1 AND 2, FIRST PASS
    # Every x is known before any y: rows are laid dry from y = 0 to learn their terminals and heights.
    rows = [(kind, [Island(drawing, kind, *entry) for entry in spec]) for kind, spec in (("nmos", NMOS_ROW), ("pmos", PMOS_ROW))]
    drawing.dry = True
    heights_of_rows = [0.0]
    rights = []
    for channel, (kind, islands) in enumerate(rows, start=1):
        found, right, height, _ = lay_row(drawing, islands, 0.0)
        router.stubs[channel] = found
        heights_of_rows.append(height)
        rights.append(right)
    drawing.dry = False

    # ROW 0: RESISTORS AND THE LATCH
    resistors = [ResistorIsland(drawing, name) for name in ROW0_RESISTORS]
    found, resistors_right, resistors_top, _ = lay_row(drawing, resistors, 0.0)
    ports, latch_top, latch_right = draw_latch(drawing, resistors_right + 4.0)
    router.stubs[0] = found + ports
    heights_of_rows[0] = max(resistors_top, latch_top)
    band_right = max(rights + [latch_right])

    # CAPACITOR PLACES
    units = {}
    for name, (nets, side) in CAPACITORS.items():
        per_side = 1
        while (side / per_side) ** 2 > MIM_MAX_AREA:
            per_side += 1
        units[name] = (nets.split(), snap(side / per_side), per_side)
    cap_left = {}
    x = 0.0
    for name in CAP_ROW:
        cap_left[name] = x + 0.6
        x += units[name][1] + CAP_GAP + 1.2
    bank_x = max(band_right, x) + 8.0

    def stub_xs(net):
        return [px for stubs in router.stubs.values() for n, px, _ in stubs if n == net]

    # METAL4 COLUMNS
    # The gate couplings stand left of the rows, each beside the channel of its gate.
    side_columns = {}
    for offset, (name, channel) in enumerate(SIDE_CAPS):
        net = units[name][0][0]
        x = -1.2 - 1.2 * offset
        side_columns[name] = router.column(net, x, x, x, TRACK)
        router.vertical(net, side_columns[name], {channel}, [f"side {name}"])
    # Each plate of the capacitor row is carried down inside its own width.
    plate_columns = {}
    for name, left in cap_left.items():
        (top_net, bottom_net), unit, _ = units[name]
        xs = stub_xs(top_net)
        top_x = router.column(top_net, left + 2.0, left + unit - 2.0, median(xs) if xs else left + unit / 2,
                              WIDE.get(top_net, TRACK))
        lo, hi = left + 2.0, left + unit - 2.0
        plate_columns[name] = {"top": top_x,
                               "bottom": router.column(bottom_net, lo, hi, lo if top_x - lo > 4.0 else hi, WIDE.get(bottom_net, TRACK))}
        router.vertical(top_net, top_x, router.channels_of(top_net) or {2}, ["plate"])
        router.vertical(bottom_net, plate_columns[name]["bottom"], {2}, ["plate"])
    bank_top_x = router.column("VR", bank_x - 3.0, bank_x - 3.0, bank_x - 3.0, WIDE["VR"])
    bank_bottom_x = router.column("VSS", bank_x - 5.5, bank_x - 5.5, bank_x - 5.5, WIDE["VSS"])
    router.vertical("VR", bank_top_x, router.channels_of("VR"), ["bank top"])
    router.vertical("VSS", bank_bottom_x, {2}, ["bank bottom"])

    # Taps drop to the channel below their row.
    for channel, net in ((1, "VSS"), (2, "VDD")):
        xs = [px for n, px, _ in router.stubs[channel] if n == net]
        x = router.column(net, 0.5, rights[channel - 1] - 0.5, min(xs) if xs else 0.5, WIDE[net])
        router.vertical(net, x, {channel - 1}, [f"tap {channel}"])

    # Trunks for nets that reach more than one channel and are not yet joined by one vertical.
    for net in sorted({n for stubs in router.stubs.values() for n, _, _ in stubs} | {v["net"] for v in router.verticals}):
        channels = router.channels_of(net)
        if len(channels) < 2 or any(v["net"] == net and v["channels"] >= channels for v in router.verticals):
            continue
        xs = stub_xs(net)
        router.vertical(net, router.column(net, 0.5, band_right - 0.5, median(xs), WIDE.get(net, TRACK)), channels)

    # A port without devices still gets a track piece to carry its label.
    for net in PORTS:
        if net != "VG" and not router.channels_of(net):
            router.pieces.append((2, net, router.column(net, 0.5, band_right - 0.5, band_right / 2, TRACK)))

    # CHANNEL HEIGHTS
    drawing.dry = True
    heights = router.route({0: 0.0, 1: 0.0, 2: 0.0})
    drawing.dry = False
    row_bottoms = [0.0]
    channel_bottoms = {}
    for channel in range(3):
        channel_bottoms[channel] = row_bottoms[channel] + heights_of_rows[channel] + CHANNEL_MARGIN
        row_bottoms.append(channel_bottoms[channel] + heights[channel])

    # ROWS 1 AND 2
    for channel, (kind, islands) in enumerate(rows, start=1):
        bottom = row_bottoms[channel]
        found, right, _, _ = lay_row(drawing, islands, bottom)
        router.stubs[channel] = found
        tap = drawing.pcell("ptap1" if kind == "nmos" else "ntap1", {"w": f"{snap(right):.3f}u", "l": f"{TAP_HEIGHT}u"})
        drawing.place(tap, 0.0, bottom)
        if kind == "pmos":
            drawing.box("NWell", -0.6, bottom - 0.6, right + 0.6,
                        bottom + DIFFUSION_Y + max(island.diffusion_top for island in islands) + 0.4)
    router.route(channel_bottoms)
    band_top = channel_bottoms[2] + heights[2]

    # SIDE CAPACITORS
    # Stacked downward from the top channel, each plate's tab level with its gate's track.
    side_places = {}
    ceiling = band_top
    for name, channel in reversed(SIDE_CAPS):
        net = units[name][0][0]
        unit = units[name][1]
        track_y = router.tracks[(channel, net)][0]
        bottom = min(track_y - unit / 2, ceiling - unit - 1.2)
        side_places[name] = (bottom, min(max(track_y, bottom + 2.0), bottom + unit - 2.0))
        ceiling = bottom - CAP_GAP

    # VERTICAL ENDS
    cap_y = snap(band_top + 4.0)
    plate_landing = cap_y - 2.4
    bank_y = channel_bottoms[1]
    ends = {"plate": plate_landing, "bank top": bank_y + 2.0, "bank bottom": bank_y - 2.0,
            "tap 1": row_bottoms[1] + TAP_HEIGHT / 2, "tap 2": row_bottoms[2] + TAP_HEIGHT / 2}
    ends.update({f"side {name}": tab for name, (_, tab) in side_places.items()})
    stacks = [ends["tap 1"], ends["tap 2"]]
    for vertical in router.verticals:
        vertical["points"] = [ends.get(p, p) for p in vertical["points"]]
        for point in vertical["points"]:
            if point in stacks:
                drawing.stack("Metal1", "Metal4", vertical["x"], point)
    router.draw()

    for name, (bottom, tab) in side_places.items():
        unit = units[name][1]
        right = min(side_columns.values()) - 2.0
        drawing.place(drawing.pcell("cmim", {"w": f"{unit:.4g}u", "l": f"{unit:.4g}u"}), right - unit, bottom)
        x = side_columns[name]
        drawing.box("TopMetal1", right - 2.0, tab - 1.0, x + 1.0, tab + 1.0)
        landing(drawing, x, tab)
    # VG joins the bottom plates of the two gate couplings.
    (first, _), (second, _) = sorted(side_places.values())
    right = min(side_columns.values()) - 2.0
    first_unit = units[SIDE_CAPS[0][0]][1] if side_places[SIDE_CAPS[0][0]][0] == first else units[SIDE_CAPS[1][0]][1]
    strap_left = right - min(units[name][1] for name, _ in SIDE_CAPS)
    drawing.box("Metal5", strap_left + 2.0, first + first_unit, strap_left + 6.0, second)
    drawing.label("Metal5", "VG", strap_left + 4.0, (first + first_unit + second) / 2)

    # CAPACITOR ROW
    for name, left in cap_left.items():
        (top_net, bottom_net), unit, _ = units[name]
        drawing.place(drawing.pcell("cmim", {"w": f"{unit:.4g}u", "l": f"{unit:.4g}u"}), left, cap_y)
        x = plate_columns[name]["top"]
        drawing.box("TopMetal1", x - 1.0, plate_landing - 0.8, x + 1.0, cap_y + 2.0)
        landing(drawing, x, plate_landing)
        x = plate_columns[name]["bottom"]
        drawing.box("Metal5", x - 0.8, plate_landing - 0.8, x + 0.8, cap_y - 0.3)
        drawing.via("Metal4", x, plate_landing, columns=2, rows=2, pad=(1.2, 1.2), pad_upper=(1.6, 1.6))

    # VR BANK
    _, unit, per_side = units["XCVR"]
    cell = drawing.pcell("cmim", {"w": f"{unit:.4g}u", "l": f"{unit:.4g}u"})
    pitch = unit + CAP_GAP
    for column in range(per_side):
        for row in range(per_side):
            drawing.place(cell, bank_x + column * pitch, row * pitch)
    for gap in range(per_side - 1):
        middle = gap * pitch + unit + CAP_GAP / 2
        for other in range(per_side):
            for offset in (other * pitch + unit / 4, other * pitch + 3 * unit / 4):
                for metal, reach in (("TopMetal1", 2.0), ("Metal5", 0.3)):
                    drawing.box(metal, bank_x + middle - CAP_GAP / 2 - reach, offset - 1.5,
                                bank_x + middle + CAP_GAP / 2 + reach, offset + 1.5)
                    drawing.box(metal, bank_x + offset - 1.5, middle - CAP_GAP / 2 - reach,
                                bank_x + offset + 1.5, middle + CAP_GAP / 2 + reach)
    y = ends["bank top"]
    drawing.box("TopMetal1", bank_top_x - 1.0, y - 1.0, bank_x + 2.0, y + 1.0)
    landing(drawing, bank_top_x, y)
    y = ends["bank bottom"]
    drawing.box("Metal5", bank_bottom_x - 0.8, y - 0.8, bank_x - 0.3, y + 0.8)
    drawing.via("Metal4", bank_bottom_x, y, columns=2, rows=2, pad=(1.2, 1.2), pad_upper=(1.6, 1.6))

    # LABELS
    for net in PORTS + PROBED:
        if net == "VG":
            continue
        spots = sorted((c, y, left, right) for (c, n), (y, left, right) in router.tracks.items() if n == net)
        if not spots:
            raise SystemExit(f"{net}: no metal to label")
        _, y, left, right = spots[-1]
        drawing.label("Metal3", net, (left + right) / 2, y)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    box = drawing.top.dbbox()
    print(f"alkid_core: {box.width():.2f} x {box.height():.2f} um in {OUTPUT}")


# KLayout swallows SystemExit and returns 0, so a failed drawing must leave by os._exit.
try:
    main()
except SystemExit as problem:
    print(f"alkid_core: {problem}", file=sys.stderr)
    sys.stderr.flush()
    os._exit(1)

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "outskew_slice.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# DEVICE TABLE
# name, type, W per finger, L, fingers, nets (d g s b), diffusion rows, centre x from the
# comparator's centre line. A negative x is the vin side; its partner on the vref side sits at +x
# and is drawn with drain and source exchanged so that the pair mirrors. Drains face the centre
# line unless a last field "out" turns them away. A series stack lists its gates and lengths from
# drain to source and is drawn on one diffusion.
SENSE = [
    ("xnbn", "n", 0.5, 0.15, 1, "clkb clkc vss vss", 1, -12.3),
    ("xneutin", "nlvt", 2.0, 0.9, 1, "clkb vin clkb vss", 1, -10.4),
    ("xtail_a", "n", 2.0, 0.25, 2, "tail vbias vss vss", 1, -8.25),
    ("dum1", "nlvt", 1.35, 0.6, 2, "vss vss vss vss", 1, -5.8),
    ("xpairin_a", "nlvt", 1.35, 0.6, 2, "din vin tail vss", 1, -3.48),
    ("xpairref_a", "nlvt", 1.35, 0.6, 2, "dref tap_lo tail vss", 1, -1.16),
    ("xpairref_b", "nlvt", 1.35, 0.6, 2, "dref tap_lo tail vss", 1, 1.16, "out"),
    ("xpairin_b", "nlvt", 1.35, 0.6, 2, "din vin tail vss", 1, 3.48, "out"),
    ("dum2", "nlvt", 1.35, 0.6, 2, "vss vss vss vss", 1, 5.8),
    ("xtail_b", "n", 2.0, 0.25, 2, "tail vbias vss vss", 1, 8.25, "out"),
    ("xneutref", "nlvt", 2.0, 0.9, 1, "clkb tap_lo clkb vss", 1, 10.4),
    ("xpref", "n", 0.42, 2.0, 1, "pbias vbias vss vss", 1, 13.1),
]

# THRESHOLD INVERTERS
# The pull-up limit of each inverter is an array of 0.42/2 units side by side on one horizontal
# pbias line. A switched unit stacks its switch above it on the same diffusion, and the units of a
# leg share the node between them, so each leg matches the netlist's units and its one switch
# written with m. Legs run from the array's inner end outwards, the fixed units last.
INVERTER_PINS = {
    "t0": ("trim0", "trimb0"), "t1": ("trim1", "trimb1"), "t2": ("trim2", "trimb2"), "t3": ("trimb3", "trim3"),
    "starve": ("starvein", "starveref"),
}
LIMIT_LEGS = [("t0", 1), ("t1", 2), ("t2", 4), ("t3", 8), (None, 6)]     # switch pin, units
UNIT_W = 0.42
UNIT_L = 2.0
SWITCH_L = 0.15
ARRAY_INNER = 10.75     # pbias contact of both arrays, either side of the centre line
SWITCH_X = 4.685        # clkc switch and precharge device

# INVERTER ROWS
# The N row holds the clkc switches and the cascoded pull-downs, the P row the precharge devices,
# the inverters' input devices, the centre units and the limit arrays. The arbiter's input buffers
# sit between them and the centre line. pbias is mirrored from the sense row's reference by the
# diode, and its decoupling device takes the diode's place on the vin side.
INVERTER_N = [
    ("xnin", "nlvt", 2.0, 2.0, 1, "cascin sin vss vss", 1, -8.4),
    ("xncas", "n", 0.84, 0.15, 1, "ain vdd cascin vss", 1, -6.1),
    ("xswin", "n", 1.0, 0.15, 1, "sin clkc din vss", 1, -SWITCH_X, "out"),
    ("xbinn1", "n", 0.63, 0.15, 1, "ainb ain vss vss", 1, -3.25),
    ("xbinn2", "n", 1.26, 0.15, 1, "setin ainb vss vss", 1, -1.82),
    ("xbrefn2", "n", 1.26, 0.15, 1, "setref arefb vss vss", 1, 1.82),
    ("xbrefn1", "n", 0.63, 0.15, 1, "arefb aref vss vss", 1, 3.25),
    ("xswref", "n", 1.0, 0.15, 1, "sref clkc dref vss", 1, SWITCH_X, "out"),
    ("xncas", "n", 0.84, 0.15, 1, "aref vdd cascref vss", 1, 6.1),
    ("xnin", "nlvt", 2.0, 2.0, 1, "cascref sref vss vss", 1, 8.4),
]
INVERTER_P = [
    ("xpdec", "p", 1.0, 1.0, 1, "vdd pbias vdd vdd", 1, -29.5),
    ("array", 0),
    ("xpin", "p", 0.84, 0.15, 1, "ain sin starvein vdd", 1, -9.7),
    ("xceninp,xceninu", "p", 0.42, (0.15, 2.0), 1, "ain sin,pbias vdd vdd", 1, -7.2),
    ("xprein", "p", 0.84, 0.15, 1, "sin clkc vdd vdd", 1, -SWITCH_X, "out"),
    ("xbinp1", "p", 1.26, 0.15, 1, "ainb ain vdd vdd", 1, -3.25),
    ("xbinp2", "p", 1.26, 0.15, 2, "setin ainb vdd vdd", 1, -1.4),
    ("xbrefp2", "p", 1.26, 0.15, 2, "setref arefb vdd vdd", 1, 1.4, "out"),
    ("xbrefp1", "p", 1.26, 0.15, 1, "arefb aref vdd vdd", 1, 3.25),
    ("xpreref", "p", 0.84, 0.15, 1, "sref clkc vdd vdd", 1, SWITCH_X, "out"),
    ("xcenrefp,xcenrefu", "p", 0.42, (0.15, 2.0), 1, "aref sref,vdd vdd vdd", 1, 7.2),
    ("xpin", "p", 0.84, 0.15, 1, "aref sref starveref vdd", 1, 9.7),
    ("array", 1),
    ("xpdiode", "p", 0.42, 2.0, 1, "pbias pbias vdd vdd", 1, 29.5),
]

# ARBITER ROWS
# NAND arbiter at the centre line, then the isolation inverters, the hold latch and the output
# buffer outwards. The pull-down stacks of both latches are drawn on one diffusion.
ARBITER_P = [
    ("xtbp3", "p", 0.42, 0.15, 1, "trimb3 trim3 vdd vdd", 1, -15.0),
    ("xnbp", "p", 1.0, 0.15, 1, "clkb clkc vdd vdd", 1, -13.2),
    ("xobp", "p", 1.68, 0.15, 1, "dout holdb vdd vdd", 1, -10.6),
    ("xhlpa1", "p", 0.84, 0.15, 1, "hold holdin vdd vdd", 1, -9.1),
    ("xhlpb1", "p", 0.84, 0.15, 1, "hold holdb vdd vdd", 1, -7.6),
    ("xisinp2", "p", 0.84, 0.15, 1, "holdin qinb vdd vdd", 1, -6.1),
    ("xisinp1", "p", 0.84, 0.15, 1, "qinb qin vdd vdd", 1, -4.6),
    ("xarpb1", "p", 1.26, 0.15, 1, "qin qref vdd vdd", 1, -3.05),
    ("xarpa1", "p", 1.26, 0.15, 1, "qin setin vdd vdd", 1, -1.6),
    ("xarpa2", "p", 1.26, 0.15, 1, "qref setref vdd vdd", 1, 1.6),
    ("xarpb2", "p", 1.26, 0.15, 1, "qref qin vdd vdd", 1, 3.05),
    ("xisrefp1", "p", 0.84, 0.15, 1, "qrefb qref vdd vdd", 1, 4.6),
    ("xisrefp2", "p", 0.84, 0.15, 1, "holdref qrefb vdd vdd", 1, 6.1),
    ("xhlpb2", "p", 0.84, 0.15, 1, "holdb hold vdd vdd", 1, 7.6),
    ("xhlpa2", "p", 0.84, 0.15, 1, "holdb holdref vdd vdd", 1, 9.1),
    ("xtbp0", "p", 0.42, 0.15, 1, "trimb0 trim0 vdd vdd", 1, 12.0),
    ("xtbp1", "p", 0.42, 0.15, 1, "trimb1 trim1 vdd vdd", 1, 13.5),
    ("xtbp2", "p", 0.42, 0.15, 1, "trimb2 trim2 vdd vdd", 1, 15.0),
]
ARBITER_N = [
    ("xtbn3", "n", 0.42, 0.15, 1, "trimb3 trim3 vss vss", 1, -15.0),
    ("xobn", "n", 0.84, 0.15, 1, "dout holdb vss vss", 1, -10.6),
    ("xhlna1,xhlnb1", "n", 0.84, 0.15, 1, "hold holdb,holdin vss vss", 1, -7.87),
    ("xisinn2", "n", 0.42, 0.15, 1, "holdin qinb vss vss", 1, -6.1),
    ("xisinn1", "n", 0.42, 0.15, 1, "qinb qin vss vss", 1, -4.6),
    ("xarna1,xarnb1", "n", 1.26, 0.15, 1, "qin setin,qref vss vss", 1, -1.87),
    ("xarna2,xarnb2", "n", 1.26, 0.15, 1, "qref setref,qin vss vss", 1, 1.87),
    ("xisrefn1", "n", 0.42, 0.15, 1, "qrefb qref vss vss", 1, 4.6),
    ("xisrefn2", "n", 0.42, 0.15, 1, "holdref qrefb vss vss", 1, 6.1),
    ("xhlna2,xhlnb2", "n", 0.84, 0.15, 1, "holdb hold,holdref vss vss", 1, 7.87),
    ("xtbn0", "n", 0.42, 0.15, 1, "trimb0 trim0 vss vss", 1, 12.0),
    ("xtbn1", "n", 0.42, 0.15, 1, "trimb1 trim1 vss vss", 1, 13.5),
    ("xtbn2", "n", 0.42, 0.15, 1, "trimb2 trim2 vss vss", 1, 15.0),
]

# PLACEMENT
# Row pairs from the bottom of the comparator up: kind and devices of the lower row (gates face
# up), then of the upper row (gates face down), with the channel between them. The two inverter
# rows sit back to back, so that the sense nodes and the inverter outputs cross between their
# channels on short trunks beside the centre line.
COMPARATOR = [
    ("sense", ("n", SENSE), ("n", INVERTER_N)),
    ("inverter", ("p", INVERTER_P), None),
    ("arbiter", ("p", ARBITER_P), ("n", ARBITER_N)),
]

# The nine decoupling fingers are split over two rows, so that no diffusion lies more than 15 um
# from a tap (LU.2).
DECOUPLING = ("decoupling", ("n", [("xdec_a", "nlvt", 10.0, 3.0, 5, "vss tap_lo vss vss", 1, 0.0)]),
              ("n", [("xdec_b", "nlvt", 10.0, 3.0, 4, "vss tap_lo vss vss", 1, 0.0)]))

# SLICE FLOOR PLAN
LADDER_X = 0.0          # left edge of the ladder column
CENTRE_X = 72.5         # comparator centre line
ROW_HALF = 37.4         # comparator rows and rails run over centre +- this
DECOUPLING_X = 20.0     # centre of the decoupling row above the ladder segment
STRIPS = 4
STRIP_W = 5.73
STRIP_L = 1.0
STRIP_PITCH = STRIP_W + 1.0
TAP_RUN = (0.5, 4.5)    # x of the tap_lo and tap_hi runs that meet at the slice edges

# WIRES
# Port lines run the full slice height on met3 so that slices abut. Other ports and every net
# that spans channels get a met3 trunk at an explicit x (comparator coordinates).
PORT_LINES = {"vss": -38.2, "vbias": -37.4, "vin": -36.6, "clkc": 0.0, "vdd": 37.0}
TRUNKS = {
    "trim0": -35.0, "trim1": -34.2, "trim2": 34.2, "trim3": 35.0,
    "trimb0": 31.7, "trimb1": 32.5, "trimb2": 33.3, "trimb3": -32.5,
    "tap_lo": -35.7, "dout": -12.0, "clkb": -27.4,
    "ain": -4.2, "aref": 4.2, "ainb": -2.4, "arefb": 2.4, "setin": -1.0, "setref": 1.0,
    "sin": -5.6, "sref": 5.6, "pbias": 14.0,
}
TRACK_ORDER = {}        # channel name: nets from the bottom, where the default order collides
PORT_LABELS = ["vin", "tap_lo", "tap_hi", "clkc", "vbias", "trim0", "trim1", "trim2", "trim3", "dout", "vdd", "vss"]

# RULE VALUES (um)
GRID = 0.005
CONT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
DIFF_SPACE = 0.27
ENDCAP = 0.13
STUB = 0.26             # met1 stub width, wide enough for via1
TRACK = 0.30            # met2 track width, wide enough for via2
TRACK_PITCH = 0.50
TRACK_SPACE = 0.60      # end to end of two tracks on one level, pin to pin
TRUNK = 0.37            # met3 trunk width, with via2's wider enclosure on one side
STACK_GAP = 0.39        # poly to poly over an uncontacted stack node
PAD_GAP = 0.20          # diffusion top to gate contact pad
PAD = 0.33
OUTER = 1.10            # row edge to diffusion
PAIR_GAP = 0.60

# LIMIT UNITS (um)
LEG_END = 0.06          # diffusion end to contact
LEG_RAIL_GAP = 0.25     # rail contact to unit gate
LEG_GAP = 0.10          # gate to contact
LEG_FIRST = 0.45        # pbias contact to the first unit
LEG_PAD = 0.33          # last unit of a leg to its switch contact
LEG_SPACE = 0.85        # diffusion gap between legs


def snap(v):
    return round(v / GRID) * GRID


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {k: layout.layer(*v) for k, v in LAYERS.items()}
        self.regions = {}
        self.rails = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.regions.setdefault(layer, db.Region()).insert(
            db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, net, x0, y0, x1, y1):
        pin = self.layout.layer(*PINS[layer])
        text = self.layout.layer(*LABELS[layer])
        self.cell.shapes(pin).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
        self.cell.shapes(text).insert(db.DText(net, db.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))

    def close(self, layer, gap):
        # Implant, well and threshold layers of neighbouring devices merge instead of leaving
        # a gap under their minimum spacing.
        half = round(gap * 500)
        self.regions[layer] = self.regions[layer].sized(half).sized(-half)

    def write(self, path):
        for layer, region in self.regions.items():
            self.cell.shapes(self.index[layer]).insert(region.merged())
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


# DEVICES

class Row:
    """One row of devices with its tap rail; v runs from the outer edge's diffusion line inwards."""

    def __init__(self, canvas, kind, devices, x0, x1, y_origin, direction):
        self.c = canvas
        self.kind = kind
        self.devices = [LimitArray(d[1]) if d[0] == "array" else d for d in devices]
        self.x0, self.x1 = x0, x1
        self.origin = y_origin
        self.dir = direction
        self.height = max(d.height if isinstance(d, LimitArray) else diff_height(d) for d in self.devices)
        self.pad = self.height + PAD_GAP
        self.inner = self.pad + PAD + 0.10
        self.rail = "vdd" if kind == "p" else "vss"
        self.pins = []

    def y(self, v):
        return self.origin + self.dir * v

    def box(self, layer, x0, v0, x1, v1):
        self.c.box(layer, x0, self.y(v0), x1, self.y(v1))

    def draw(self, centre):
        self.draw_rail()
        for device in self.devices:
            if isinstance(device, LimitArray):
                device.draw(self, centre)
            else:
                self.draw_mos(device, centre)
        well = "nsdm" if self.kind == "n" else "psdm"
        self.box(well, self.x0, -0.125, self.x1, self.height + 0.125)
        if self.kind == "p":
            self.box("nwell", self.x0 - 0.3, -OUTER, self.x1 + 0.3, self.height + 0.30)

    def draw_rail(self):
        tap0, tap1 = -0.86, -0.45
        self.box("tap", self.x0, tap0, self.x1, tap1)
        self.box("psdm" if self.kind == "n" else "nsdm", self.x0 - 0.125, tap0 - 0.125, self.x1 + 0.125, tap1 + 0.125)
        self.box("li", self.x0, tap0, self.x1, tap1)
        self.box("met1", self.x0, tap0 - 0.04, self.x1, tap1 + 0.04)
        middle = (tap0 + tap1) / 2
        x = self.x0 + 0.2
        while x < self.x1 - 0.2:
            self.c.square("licon", x, self.y(middle), CONT)
            self.c.square("mcon", x, self.y(middle), CONT)
            x += 0.68
        self.rail_v = tap1

        # rail to its supply line, which may lie beyond the row's end
        line = trunk_x(self.rail)
        self.box("met1", min(self.x0, line - 0.3), tap0 - 0.04, max(self.x1, line + 0.3), tap1 + 0.04)
        self.c.square("via", line, self.y(middle), 0.15)
        self.c.square("met2", line, self.y(middle), 0.4)
        self.c.square("via2", line, self.y(middle), 0.2)
        self.c.rails.append(self.y(middle))

    def draw_mos(self, device, centre):
        name, kind, w = device[:3]
        x, diff_rows = device[7], device[6]
        drain, gate, source, body = device[5].split()
        if body != self.rail or kind[0] != self.kind:
            sys.exit(f"{name}: a {kind} device with body {body} cannot sit in a {self.kind} row")
        gates, gaps, width = columns(device)
        left = snap(centre + x - width / 2)
        height = diff_height(device)

        for r in range(diff_rows):
            v0 = r * (w + DIFF_SPACE)
            self.box("diff", left, v0, left + width, v0 + w)
        if kind.endswith("lvt"):
            self.box("lvtn", left - 0.18, -0.18, left + width + 0.18, height + 0.18)

        # gates and their contact pads
        # A long gate's pad sits off centre, to the left in a lower row and to the right in an
        # upper one, so that crossed devices of a quad do not bring their gates down one line.
        for offset, l, net in gates:
            gx = left + offset
            e = contact_distance(l)
            shift = -self.dir * min(0.5, l / 2 + e - 0.42) if l >= 1.0 else 0.0
            px = gx + shift
            self.box("poly", gx - l / 2, -ENDCAP, gx + l / 2, self.pad + PAD)
            pad = max(l, PAD) if shift == 0 else PAD
            self.box("poly", px - pad / 2, self.pad, px + pad / 2, self.pad + PAD)
            self.box("licon", px - CONT / 2, self.pad + 0.08, px + CONT / 2, self.pad + 0.25)
            self.box("npc", px - pad / 2 - 0.1, self.pad - 0.02, px + pad / 2 + 0.1, self.pad + 0.35)
            self.box("li", px - CONT / 2, self.pad, px + CONT / 2, self.pad + PAD)
            self.box("mcon", px - CONT / 2, self.pad + 0.08, px + CONT / 2, self.pad + 0.25)
            self.pins.append((net, px, self.pad + 0.02))

        # source and drain strips
        for offset, net in gaps:
            sx = left + offset
            contacts = []
            for r in range(diff_rows):
                v0 = r * (w + DIFF_SPACE)
                count = max(1, int((w - 0.12 - CONT) / LICON_PITCH) + 1)
                span = count * LICON_PITCH - (LICON_PITCH - CONT)
                for k in range(count):
                    contacts.append(v0 + (w - span) / 2 + k * LICON_PITCH)
            for v in contacts:
                self.box("licon", sx - CONT / 2, v, sx + CONT / 2, v + CONT)
            low, high = contacts[0] - 0.08, contacts[-1] + CONT + 0.08
            if net == self.rail:
                self.box("li", sx - CONT / 2, self.rail_v, sx + CONT / 2, high)
                continue
            self.box("li", sx - CONT / 2, low, sx + CONT / 2, high)
            v = low + 0.08
            while v + CONT <= high - 0.08 + 1e-6:
                self.box("mcon", sx - CONT / 2, v, sx + CONT / 2, v + CONT)
                v += MCON_PITCH
            self.pins.append((net, sx, low + 0.02))


class LimitArray:
    """One inverter's pull-up limit: units side by side, gates horizontal, starve on met2."""

    def __init__(self, side):
        sign = -1 if side == 0 else 1
        self.x_inner = sign * ARRAY_INNER
        self.outward = sign
        self.output = INVERTER_PINS["starve"][side]
        self.legs = [(INVERTER_PINS[pin][side] if pin else None, count) for pin, count in LIMIT_LEGS]

        # contacts and gates from the rail edge inwards
        self.rail_contact = LEG_END
        self.gate_unit = self.rail_contact + CONT + LEG_RAIL_GAP
        self.node = self.gate_unit + UNIT_L + LEG_GAP
        self.gate_switch = self.node + CONT + LEG_GAP
        self.out = self.gate_switch + SWITCH_L + LEG_GAP
        self.height = self.out + CONT + LEG_END

    def nets(self):
        return {"pbias", self.output} | {net for net, _ in self.legs if net}

    def offsets(self):
        """Unit centres of each leg from the inner contact outwards, and the gap after each leg."""
        legs, gaps = [], []
        edge = LEG_FIRST
        for net, count in self.legs:
            units = []
            for k in range(count):
                units.append(edge + UNIT_W / 2)
                edge += UNIT_W + (DIFF_SPACE if k < count - 1 else 0.0)
            legs.append(units)
            gaps.append(edge)
            edge += LEG_SPACE
        return legs, gaps

    def draw(self, row, centre):
        legs, gaps = self.offsets()
        half = UNIT_W / 2
        every = [u for units in legs for u in units]

        def x(offset):
            return centre + self.x_inner + self.outward * offset

        def box(layer, a, b, v0, v1):
            row.box(layer, min(x(a), x(b)), v0, max(x(a), x(b)), v1)

        # units
        # A switched unit stacks the unit, a node contact, its switch and the starve contact. A fixed
        # unit is the unit alone, its drain strapped up to the starve bar.
        for (net, count), units in zip(self.legs, legs):
            for u in units:
                box("diff", u - half, u + half, 0.0, self.height if net else self.node + CONT + LEG_END)
                box("licon", u - CONT / 2, u + CONT / 2, self.rail_contact, self.rail_contact + CONT)
                box("li", u - CONT / 2, u + CONT / 2, row.rail_v, self.rail_contact + CONT + 0.08)
                box("licon", u - CONT / 2, u + CONT / 2, self.node, self.node + CONT)
                box("li", u - CONT / 2, u + CONT / 2, self.node - 0.08, self.node + CONT + 0.08)
                if net:
                    box("licon", u - CONT / 2, u + CONT / 2, self.out, self.out + CONT)
                    box("li", u - CONT / 2, u + CONT / 2, self.out - 0.08, self.out + CONT + 0.08)
                    box("mcon", u - CONT / 2, u + CONT / 2, self.out, self.out + CONT)
                    box("met1", u - 0.145, u + 0.145, self.out - 0.075, self.out + CONT + 0.075)
                else:
                    box("mcon", u - CONT / 2, u + CONT / 2, self.node, self.node + CONT)
                    box("met1", u - 0.145, u + 0.145, self.node - 0.06, self.out + CONT + 0.075)
                box("via", u - 0.075, u + 0.075, self.out + 0.01, self.out + 0.16)
            if net:
                # node bar on li, shared by the units of one leg
                box("li", units[0] - CONT / 2, units[-1] + CONT / 2, self.node, self.node + CONT)

        # starve bar
        box("met2", every[0] - 0.2, every[-1] + 0.2, self.out - 0.075, self.out + CONT + 0.075)
        row.pins.append((self.output, x(every[0]), self.out - 0.075))

        # pbias line, contacted at the inner end
        middle = self.gate_unit + UNIT_L / 2
        box("poly", 0.0, every[-1] + half + ENDCAP, self.gate_unit, self.gate_unit + UNIT_L)
        self.contact(row, x(0.0), middle)
        row.pins.append(("pbias", x(0.0), middle - 0.145))

        # switch lines, one a leg, each contacted in the gap beyond it
        middle = self.gate_switch + SWITCH_L / 2
        for (net, count), units, gap in zip(self.legs, legs, gaps):
            if not net:
                continue
            box("poly", units[0] - half - ENDCAP, gap + LEG_PAD, self.gate_switch, self.gate_switch + SWITCH_L)
            self.contact(row, x(gap + LEG_PAD), middle)
            row.pins.append((net, x(gap + LEG_PAD), middle - 0.145))

    def contact(self, row, px, v):
        row.box("poly", px - PAD / 2, v - PAD / 2, px + PAD / 2, v + PAD / 2)
        row.box("npc", px - CONT / 2 - 0.1, v - CONT / 2 - 0.1, px + CONT / 2 + 0.1, v + CONT / 2 + 0.1)
        for layer in ("licon", "mcon"):
            row.box(layer, px - CONT / 2, v - CONT / 2, px + CONT / 2, v + CONT / 2)
        row.box("li", px - CONT / 2, v - CONT / 2 - 0.08, px + CONT / 2, v + CONT / 2 + 0.08)


def contact_distance(l):
    """Poly edge to contact centre, so that a gate pad's stub clears its neighbours' stubs."""
    return max(0.14, 0.42 - l / 2)


def columns(device):
    """Gate columns (offset, L, net) and contacted strips (offset, net) from the diffusion's left
    edge, and the width. Several gates in the gate field, listed from drain to source, make a
    series stack on one diffusion with its inner nodes uncontacted."""
    lengths, fingers, nets, diff_rows, x = device[3], device[4], device[5], device[6], device[7]
    outward = len(device) > 8 and device[8] == "out"
    mirrored = (x > 0) != outward
    drain, gate, source, _ = nets.split()
    names = gate.split(",")
    if not isinstance(lengths, tuple):
        lengths = (lengths,) * len(names)
    if len(names) > 1:
        stack = list(zip(names, lengths))
        if not mirrored:
            stack.reverse()
        ends = (drain, source) if mirrored else (source, drain)
        cols = [(net, l, i == len(stack) - 1) for i, (net, l) in enumerate(stack)]
        first = ends[0]
        last_nets = [ends[1]]
    else:
        count = fingers // diff_rows
        cols = [(names[0], lengths[0], True)] * count
        first = (source, drain)[mirrored]
        last_nets = [(source, drain)[(k + 1 + mirrored) % 2] for k in range(count)]

    gates, gaps = [], [(0.145, first)]
    x = 0.145
    previous = None
    for i, (net, l, contacted_after) in enumerate(cols):
        if previous is None or gaps[-1][0] == x:
            x += contact_distance(l)
        else:
            x += STACK_GAP
        gates.append((x + l / 2, l, net))
        x += l
        if contacted_after or len(names) == 1:
            x += contact_distance(l)
            gaps.append((x, last_nets[min(i, len(last_nets) - 1)] if len(names) == 1 else last_nets[0]))
        previous = l
    return gates, gaps, x + 0.145


def diff_height(device):
    w, diff_rows = device[2], device[6]
    return diff_rows * w + (diff_rows - 1) * DIFF_SPACE


def device_width(device):
    return columns(device)[2]


# ROUTING

def row_nets(kind, devices):
    rail = "vdd" if kind == "p" else "vss"
    nets = set()
    for device in devices:
        if device[0] == "array":
            nets.update(LimitArray(device[1]).nets())
            continue
        drain, gate, source, _ = device[5].split()
        nets.update(gate.split(","))
        nets.update(n for n in (drain, source) if n != rail)
    return nets


def track_order(name, low_nets, high_nets):
    if name in TRACK_ORDER:
        return TRACK_ORDER[name]

    # Nets of the lower row only take the lowest tracks and those of the upper row only the
    # highest, so that stubs from the two rows cross only for nets that both rows use.
    def rank(net):
        return (0 if net not in high_nets else 2 if net not in low_nets else 1, net)
    return sorted(low_nets | high_nets, key=rank)


def pack_tracks(order, spans, high_only):
    """Track levels from the bottom. Nets share a level where their spans leave room between
    them, and each net sits above every net before it in the order whose span it overlaps."""
    level = {}
    lower = 0
    for net in order:
        a, b = spans[net]
        overlaps = [level[n] for n in level if spans[n][0] < b + TRACK_SPACE and a < spans[n][1] + TRACK_SPACE]
        if net in high_only and not lower:
            lower = max(level.values(), default=0)
        floor = lower if net in high_only else 0
        level[net] = max([floor] + [k + 1 for k in overlaps])
    return level


def trunk_x(net):
    if net in PORT_LINES:
        return CENTRE_X + PORT_LINES[net]
    if net in TRUNKS:
        return CENTRE_X + TRUNKS[net]
    return None


def draw_channel(canvas, name, rows, levels, y0, trunk_spans):
    ys = {net: y0 + 0.30 + TRACK / 2 + k * TRACK_PITCH for net, k in levels.items()}
    stubs = []
    for row in rows:
        for net, x, v in row.pins:
            y_pin = row.y(v)
            y_end = ys[net] + row.dir * (TRACK / 2 + 0.01)
            canvas.box("met1", x - STUB / 2, y_pin, x + STUB / 2, y_end)
            stubs.append((net, x, min(y_pin, y_end), max(y_pin, y_end)))

    # Stubs of one net that land closer than a via pitch are bridged on met1 and share one via.
    for net, y in ys.items():
        xs = sorted(x for n, x, _, _ in stubs if n == net)
        groups = []
        for x in xs:
            if groups and x - groups[-1][-1] < STUB + 0.14:
                groups[-1].append(x)
            else:
                groups.append([x])
        for group in groups:
            canvas.box("met1", group[0] - STUB / 2, y - STUB / 2 - 0.01, group[-1] + STUB / 2, y + STUB / 2 + 0.01)
            canvas.square("via", (group[0] + group[-1]) / 2, y, 0.15)
    for i, (net_a, xa, a0, a1) in enumerate(stubs):
        for net_b, xb, b0, b1 in stubs[i + 1:]:
            if net_a != net_b and abs(xa - xb) < STUB + 0.14 and a0 < b1 + 0.14 and b0 < a1 + 0.14:
                sys.exit(f"channel {name}: stubs of {net_a} and {net_b} collide at x {xa:.3f}")

    for net, y in ys.items():
        xs = [x for row in rows for n, x, _ in row.pins if n == net]
        trunk = trunk_x(net)
        if trunk is not None:
            xs.append(trunk)
            canvas.square("via2", trunk, y, 0.2)
            trunk_spans.setdefault(net, []).append(y)
            if net in ("vss", "vdd"):
                canvas.rails.append(y)
        elif len(xs) < 2:
            sys.exit(f"channel {name}: {net} has one pin and no trunk")
        canvas.box("met2", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)


def net_spans(rows, nets):
    spans = {}
    for net in nets:
        xs = [x for row in rows for n, x, _ in row.pins if n == net]
        if trunk_x(net) is not None:
            xs.append(trunk_x(net))
        spans[net] = (min(xs), max(xs))
    return spans


def draw_pairs(canvas, pairs, x0, x1, centre, y, trunk_spans):
    for name, low_spec, high_spec in pairs:
        low = Row(canvas, low_spec[0], low_spec[1], x0, x1, y + OUTER, 1)
        low.draw(centre)
        channel_y0 = y + OUTER + low.inner
        low_nets = row_nets(*low_spec)
        high_nets = row_nets(*high_spec) if high_spec else set()
        rows = [low]
        if high_spec:
            # the upper row's pins, to size the channel before the row is placed
            trial = Row(Canvas(db.Layout(), None), high_spec[0], high_spec[1], x0, x1, 0.0, -1)
            trial.draw(centre)
            rows.append(trial)
        levels = pack_tracks(track_order(name, low_nets, high_nets), net_spans(rows, low_nets | high_nets),
                             high_nets - low_nets)
        channel = 0.30 + (max(levels.values()) + 1) * TRACK_PITCH + 0.10
        rows = [low]
        if high_spec:
            high = Row(canvas, high_spec[0], high_spec[1], x0, x1, 0.0, -1)
            high.origin = channel_y0 + channel + high.inner
            high.draw(centre)
            rows.append(high)
            y = high.origin + OUTER + PAIR_GAP
        else:
            y = channel_y0 + channel + PAIR_GAP
        draw_channel(canvas, name, rows, levels, channel_y0, trunk_spans)
        if "--tracks" in sys.argv:
            print(name, "; ".join(" ".join(sorted(n for n in levels if levels[n] == k)) for k in range(max(levels.values()) + 1)))
    return y


# LADDER SEGMENT

def draw_strip(canvas, cx, cy):
    """One res_high_po strip, current along y, with the kit generator's head geometry."""
    half = STRIP_W / 2
    body = STRIP_L / 2
    end = body + 2.08
    canvas.box("poly", cx - half, cy - end, cx + half, cy + end)
    canvas.box("polyres", cx - half, cy - body, cx + half, cy + body)
    slots = int((STRIP_W - 0.57 + 0.52) / 0.71 + 1e-6)
    for sign in (-1, 1):
        for k in range(slots):
            lx = cx - half + 0.285 + k * 0.71
            canvas.box("licon", lx, cy + sign * body, lx + 0.19, cy + sign * (end - 0.08))
        canvas.box("li", cx - half, cy + sign * (body - 0.08), cx + half, cy + sign * end)
        canvas.box("met1", cx - half + 0.02, cy + sign * (body - 0.025), cx + half - 0.02, cy + sign * (end - 0.06))
        columns = int((STRIP_W - 0.16 - CONT) / MCON_PITCH) + 1
        for i in range(columns):
            for j in range(6):
                mx = cx - half + 0.08 + i * MCON_PITCH
                my = cy + sign * (body + 0.01 + j * MCON_PITCH)
                canvas.box("mcon", mx, my, mx + CONT, my + sign * CONT)
    return cy - end, cy + end


def draw_ladder(canvas, height):
    x_first = LADDER_X + 7.0
    cy = 2.0 + 2.08 + STRIP_L / 2
    centres = [x_first + STRIP_W / 2 + k * STRIP_PITCH for k in range(STRIPS)]
    for cx in centres:
        bottom, top = draw_strip(canvas, cx, cy)
    x_left = centres[0] - STRIP_W / 2
    x_right = centres[-1] + STRIP_W / 2
    for layer, grow in (("psdm", 0.11), ("npc", 0.095), ("rpm", 0.20)):
        canvas.box(layer, x_left - grow, bottom - grow, x_right + grow, top + grow)

    # head bars, and the runs to the slice edges where tap_hi meets the next slice's tap_lo
    bars = {}
    heads = {"tap_lo": (bottom + 0.3, cy - STRIP_L / 2 - 0.3), "tap_hi": (cy + STRIP_L / 2 + 0.3, top - 0.3)}
    for net, edge in (("tap_lo", 0.0), ("tap_hi", height)):
        bar0, bar1 = heads[net]
        canvas.box("met1", LADDER_X + TAP_RUN[0], bar0, x_right - 0.02, bar1)
        vy = bar0 + 0.2
        while vy + 0.15 <= bar1 - 0.2:
            vx = LADDER_X + TAP_RUN[0] + 0.2
            while vx + 0.15 <= LADDER_X + TAP_RUN[1] - 0.2:
                canvas.box("via", vx, vy, vx + 0.15, vy + 0.15)
                vx += 0.4
            vy += 0.4
        canvas.box("met2", LADDER_X + TAP_RUN[0], min(edge, bar0), LADDER_X + TAP_RUN[1], max(edge, bar1))
        bars[net] = (bar0, bar1)
    return bars, top


# SLICE

def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("outskew_slice")
    canvas = Canvas(layout, cell)
    trunk_spans = {}

    x0, x1 = CENTRE_X - ROW_HALF, CENTRE_X + ROW_HALF
    height = snap(draw_pairs(canvas, COMPARATOR, x0, x1, CENTRE_X, 0.0, trunk_spans))
    width = snap(x1 + 1.0)

    bars, ladder_top = draw_ladder(canvas, height)
    # The decoupling rows reach the vss line from the left, so their rails must not meet the
    # comparator's rails or vss tracks there.
    trial = Canvas(db.Layout(), None)
    draw_pairs(trial, [DECOUPLING], LADDER_X + 6.0, x0 - 1.6, DECOUPLING_X, 0.0, {})
    base = ladder_top + 1.0
    while any(abs(base + own - other) < 1.2 for own in trial.rails for other in canvas.rails):
        base += 0.1
    draw_pairs(canvas, [DECOUPLING], LADDER_X + 6.0, x0 - 1.6, DECOUPLING_X, base, trunk_spans)

    # tap_lo trunk from the ladder's lower head bar
    tap_x = trunk_x("tap_lo")
    bar0 = bars["tap_lo"][0]
    canvas.box("met2", LADDER_X + TAP_RUN[0], bar0, tap_x + 0.2, bar0 + 0.6)
    canvas.square("via2", tap_x, bar0 + 0.3, 0.2)
    trunk_spans["tap_lo"].append(bar0 + 0.3)

    # trunks and port lines
    for net, ys in trunk_spans.items():
        x = trunk_x(net)
        y0, y1 = (0.0, height) if net in PORT_LINES else (min(ys) - 0.2, max(max(ys) + 0.2, min(ys) + 1.2))
        canvas.box("met3", x - TRUNK / 2, y0, x + TRUNK / 2, y1)
        if net in PORT_LABELS:
            canvas.label("met3", net, x - TRUNK / 2, y1 - 1.0, x + TRUNK / 2, y1 - 0.2)
    for net in ("tap_lo", "tap_hi"):
        bar0, bar1 = bars[net]
        canvas.label("met2", net, LADDER_X + TAP_RUN[0], bar0, LADDER_X + TAP_RUN[1], bar1)

    canvas.close("nwell", 1.3)
    for layer in ("nsdm", "psdm", "lvtn", "npc"):
        canvas.close(layer, 0.4)
    canvas.box("boundary", 0.0, 0.0, width, height)
    canvas.write(OUT)
    print(f"outskew_slice: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()

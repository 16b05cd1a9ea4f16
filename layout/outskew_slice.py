import os
import sys

import klayout.db as db

from rows import CONT, DIFF_SPACE, ENDCAP, PAD, Canvas, Wiring, draw_pairs, draw_strip, draw_trunks, finish, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "outskew_slice.gds")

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

# LIMIT UNITS (um)
LEG_END = 0.06          # diffusion end to contact
LEG_RAIL_GAP = 0.25     # rail contact to unit gate
LEG_GAP = 0.10          # gate to contact
LEG_FIRST = 0.45        # pbias contact to the first unit
LEG_PAD = 0.33          # last unit of a leg to its switch contact
LEG_SPACE = 0.85        # diffusion gap between legs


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
    LimitArray(0),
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
    LimitArray(1),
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
WIRING = Wiring(CENTRE_X, PORT_LINES, TRUNKS, TRACK_ORDER)
PORT_LABELS = ["vin", "tap_lo", "tap_hi", "clkc", "vbias", "trim0", "trim1", "trim2", "trim3", "dout", "vdd", "vss"]

# LADDER SEGMENT

def draw_ladder(canvas, height):
    x_first = LADDER_X + 7.0
    cy = 2.0 + 2.08 + STRIP_L / 2
    centres = [x_first + STRIP_W / 2 + k * STRIP_PITCH for k in range(STRIPS)]
    for cx in centres:
        bottom, top = draw_strip(canvas, cx, cy, STRIP_W, STRIP_L)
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
    canvas = Canvas(layout, cell, WIRING)
    trunk_spans = {}

    x0, x1 = CENTRE_X - ROW_HALF, CENTRE_X + ROW_HALF
    height = snap(draw_pairs(canvas, COMPARATOR, x0, x1, CENTRE_X, 0.0, trunk_spans))
    width = snap(x1 + 1.0)

    bars, ladder_top = draw_ladder(canvas, height)
    # The decoupling rows reach the vss line from the left, so their rails must not meet the
    # comparator's rails or vss tracks there.
    trial = Canvas(db.Layout(), None, WIRING)
    draw_pairs(trial, [DECOUPLING], LADDER_X + 6.0, x0 - 1.6, DECOUPLING_X, 0.0, {})
    base = ladder_top + 1.0
    while any(abs(base + own - other) < 1.2 for own in trial.rails for other in canvas.rails):
        base += 0.1
    draw_pairs(canvas, [DECOUPLING], LADDER_X + 6.0, x0 - 1.6, DECOUPLING_X, base, trunk_spans)

    # tap_lo trunk from the ladder's lower head bar
    tap_x = WIRING.trunk_x("tap_lo")
    bar0 = bars["tap_lo"][0]
    canvas.box("met2", LADDER_X + TAP_RUN[0], bar0, tap_x + 0.2, bar0 + 0.6)
    canvas.square("via2", tap_x, bar0 + 0.3, 0.2)
    trunk_spans["tap_lo"].append(bar0 + 0.3)

    # trunks and port lines
    draw_trunks(canvas, trunk_spans, height, PORT_LABELS)
    for net in ("tap_lo", "tap_hi"):
        bar0, bar1 = bars[net]
        canvas.label("met2", net, LADDER_X + TAP_RUN[0], bar0, LADDER_X + TAP_RUN[1], bar1)

    finish(canvas, width, height, OUT)
    print(f"outskew_slice: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()

import os

import klayout.db as db

from rows import Canvas, Wiring, device_width, draw_pairs, draw_strip, draw_trunks, finish, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "outskew_bias.gds")

# DEVICE TABLES
# name, type, W per finger, L, fingers, nets (d g s b), diffusion rows, as in the slice's tables.
# Positions are packed from the left by place() below. Units that the netlist writes as separate
# instances of one size and nets are drawn as fingers of one device.
REPLICA = [
    ("xrephi3", "nlvt", 4.3, 0.77, 4, "midhi ref_hi rtail vss", 1),
    ("xrephi1", "nlvt", 4.3, 0.77, 4, "dhi ref_hi midhi vss", 1),
    ("xreptail", "n", 4.0, 0.5, 16, "rtail sense vss vss", 1),
    ("xreplo1", "nlvt", 4.3, 0.77, 4, "dlo ref_lo midlo vss", 1),
    ("xreplo3", "nlvt", 4.3, 0.77, 4, "midlo ref_lo rtail vss", 1),
]
OUTPUT_N = [
    ("xnbias", "n", 1.0, 2.0, 3, "nbias nbias vss vss", 1),
    ("xsink", "n", 1.0, 2.0, 3, "vbias nbias vss vss", 1),
    ("xdetect", "nlvt", 4.0, 0.5, 1, "start nbias vss vss", 1),
    ("xinject", "n", 1.0, 0.5, 1, "vdd start vbias vss", 1),
    ("xcasdio1", "n", 4.0, 1.0, 1, "casdio casdio casmid vss", 1),
    ("xcasdio2", "n", 4.0, 1.0, 1, "casmid casmid vss vss", 1),
    ("xvmn1,xvmn2", "nlvt", 4.0, 0.5, 1, "vm vm,vm vss vss", 1),
    ("xdepthref", "n", 2.0, 0.5, 1, "deptha vbias vss vss", 1),
]
# The 5/1 units stand as two diffusion rows of 2.5 um, which keeps the row low. The twenty high-side
# units sit either side of the nine low-side diodes.
LOADS = [
    ("xdrive", "p", 2.5, 1.0, 6, "vbias dhi vdd vdd", 2),
    ("xloadhi_a", "p", 2.5, 1.0, 20, "dhi dlo vdd vdd", 2),
    ("xloadlo", "p", 2.5, 1.0, 18, "dlo dlo vdd vdd", 2),
    ("xloadhi_b", "p", 2.5, 1.0, 18, "dhi dlo vdd vdd", 2),
    ("xloadhi20", "p", 2.5, 1.0, 2, "dhi dhi vdd vdd", 2),
    ("xbranch", "p", 2.5, 1.0, 6, "nbias dlo vdd vdd", 2),
    ("xstartup", "p", 0.42, 20.0, 1, "start vss vdd vdd", 1),
    ("xvmp1,xvmp2", "plvt", 1.0, 1.0, 1, "vm vm,vm vmpu vdd", 1),
    ("xvme", "p", 2.52, 0.15, 1, "vmpu vss vdd vdd", 1),
    ("xdepthdio", "p", 1.0, 2.0, 1, "deptha deptha vdd vdd", 1),
    ("xdepthsrc", "p", 1.0, 2.0, 1, "vreset deptha vdd vdd", 1),
]
# 10/10 fingers, eight a row, so that no diffusion lies more than 15 um from a tap: 32 of lvt gate
# on vbias, 16 of regular gate on vcas, and vreset's two under the loads
DECOUPLING = [("xdecouple", "nlvt", 10.0, 10.0, 8, "vss vbias vss vss", 1)]
CASCODE = [("xcasdec", "n", 10.0, 10.0, 8, "vss vcas vss vss", 1)]
LEVELS = [("xresdec", "n", 10.0, 10.0, 2, "vss vreset vss vss", 1)]

# RESISTORS
# Upright 0.35 um strips left of the bus, each resistor a chain of equal strips joined head to head
# on met1, which LVS merges in series. name, strips, total length, first and last net.
RESISTORS = [
    ("xrvhi", 12, 1262.0, "vdd", "vreset"),
    ("xrvlo", 2, 110.0, "vreset", "vm"),
    ("xcasup", 2, 105.0, "vdd", "vcas"),
    ("xcasdn", 1, 45.0, "vcas", "casdio"),
    ("xrsense", 1, 10.0, "vbias", "sense"),
]
RESISTOR_W = 0.35
RESISTOR_X0 = 1.0       # centre of the first strip
RESISTOR_PITCH = 1.4
RESISTOR_BASE = 4.0     # poly bottom of every strip
# Ends at the bottom leave on met1 stubs to a met2 run of their net's own, below the strips.
TERMINAL_Y = {"vdd": 1.0, "vreset": 1.5, "vm": 2.0, "vcas": 2.5, "vbias": 3.0}

# FLOOR PLAN
# the bus's first line stands 2.4 um right of the last strip
BUS_SHIFT = snap(RESISTOR_X0 + RESISTOR_PITCH * (sum(r[1] for r in RESISTORS) - 1) + 2.4 - 4.0)
ROW_X0 = BUS_SHIFT + 16.4  # left end of the device rows
DEVICE_GAP = 0.9        # diffusion to diffusion between devices of one row

# WIRES
# Every net that leaves its channel climbs to a met3 line in the bus left of the rows. Ports run
# the block's full height.
PORT_LINES = {"vss": 15.2, "vdd": 14.4, "vbias": 13.6, "ref_lo": 12.8, "ref_hi": 12.0, "vcas": 7.2, "vreset": 6.4}
# nbias lies between ref_hi, which is held, and sense, which stays with vbias near ground while the
# supply ramps, away from the lines that rise with the supply (start, dlo)
TRUNKS = {"nbias": 11.2, "sense": 10.4, "dhi": 9.6, "dlo": 8.8, "start": 8.0, "vm": 5.6, "casdio": 4.8,
          "deptha": 4.0}
# In both channels that carry it, nbias runs between two vss tracks.
SHIELDS = {"replica": {"nbias": "vss"}, "loads": {"nbias": "vss"}}
WIRING = Wiring(BUS_SHIFT, PORT_LINES, TRUNKS, shields=SHIELDS)


def place(devices):
    """The row's devices with centre x packed from ROW_X0, and the row's right end."""
    placed = []
    x = ROW_X0
    for device in devices:
        width = device_width(device + (0.0,))
        placed.append(device + (snap(x + width / 2),))
        x += width + DEVICE_GAP
    return placed, x


def draw_resistors(canvas, trunk_spans):
    """Strip chains beside the bus, their ends on met2 runs across to the bus lines."""
    top_edge = 0.0
    half = RESISTOR_W / 2
    k = 0
    for name, strips, total, first, last in RESISTORS:
        length = snap(total / strips)
        cy = RESISTOR_BASE + 2.08 + length / 2
        xs = [RESISTOR_X0 + RESISTOR_PITCH * (k + i) for i in range(strips)]
        k += strips
        for x in xs:
            bottom, top = draw_strip(canvas, x, cy, RESISTOR_W, length)
            for layer, grow in (("psdm", 0.11), ("npc", 0.095)):
                canvas.box(layer, x - half - grow, bottom - grow, x + half + grow, top + grow)
            # rpm is at least 1.27 um wide (rpm.1a), and the strips' own pieces abut so that they merge
            canvas.box("rpm", x - 0.70, bottom - 0.20, x + 0.70, top + 0.20)
        top_edge = max(top_edge, top)

        # links, alternately at the top and bottom heads
        for i in range(strips - 1):
            y = top - 1.0 if i % 2 == 0 else bottom + 1.0
            canvas.box("met1", xs[i] - half + 0.02, y - 0.25, xs[i + 1] + half - 0.02, y + 0.25)

        # ends
        ends = [(first, xs[0], False), (last, xs[-1], strips % 2 == 1)]
        for net, x, upper in ends:
            if upper:
                y = top - 0.5
            else:
                y = TERMINAL_Y[net]
                canvas.box("met1", x - half + 0.02, y - 0.16, x + half - 0.02, bottom + 0.5)
            canvas.square("via", x, y, 0.15)
            canvas.box("met2", x - 0.16, y - 0.16, WIRING.trunk_x(net) + 0.2, y + 0.16)
            canvas.square("via2", WIRING.trunk_x(net), y, 0.2)
            trunk_spans.setdefault(net, []).append(y)
    return top_edge


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("outskew_bias")
    canvas = Canvas(layout, cell, WIRING)
    trunk_spans = {}

    rows = {}
    ends = []
    for name, devices in (("replica", REPLICA), ("output", OUTPUT_N), ("loads", LOADS), ("levels", LEVELS),
                          ("decoupling", DECOUPLING), ("cascode", CASCODE)):
        rows[name], end = place(devices)
        ends.append(end)
    x1 = snap(max(ends))
    pairs = [
        ("replica", ("n", rows["replica"]), ("n", rows["output"])),
        ("loads", ("p", rows["loads"]), ("n", rows["levels"])),
        ("decoupling_a", ("n", rows["decoupling"]), ("n", rows["decoupling"])),
        ("decoupling_b", ("n", rows["decoupling"]), ("n", rows["decoupling"])),
        ("cascode", ("n", rows["cascode"]), ("n", rows["cascode"])),
    ]
    height = snap(draw_pairs(canvas, pairs, ROW_X0 - 0.5, x1, 0.0, 0.0, trunk_spans))
    resistor_top = draw_resistors(canvas, trunk_spans)
    height = max(height, snap(resistor_top + 2.0))
    width = snap(x1 + 1.0)

    draw_trunks(canvas, trunk_spans, height, PORT_LINES)
    finish(canvas, width, height, OUT)
    print(f"outskew_bias: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()

import os

import klayout.db as db

from mim import MimArray
from rows import Canvas, Wiring, device_width, draw_pairs, draw_strip, draw_trunks, finish, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "outskew_slice.gds")

# DEVICE TABLES
# name, type, W per finger, L, fingers, nets (d g s b), diffusion rows, then an optional "out".
# CENTRE lists run left to right about the centre line. SIDE lists are the vin side's devices from
# the centre outwards; place() packs them and mirrors each onto the vref side with its nets renamed
# by MIRROR, or takes the partner that a REF table gives. A series stack lists its gates from
# drain to source and is drawn on one diffusion. Parallel halves of one netlist device are
# separate entries, which LVS merges.
MIRROR = {
    "vin": "tap_lo", "pin": "pref", "din": "dref", "sin": "sref", "ain": "aref", "xin": "xref", "puin": "puref",
    "thclkin": "thclkref", "trim0": "trimb0", "trim1": "trimb1", "trim2": "trimb2", "trimb3": "trim3",
}
for unit in ("t0", "t1", "t2", "t3", "cen"):
    for node in "fdb":
        MIRROR[unit + node + "in"] = unit + node + "ref"

# input pair as a common-centroid quad of half devices, dummies outside it
QUAD = [
    ("xpairin_a", "nlvt", 4.3, 0.77, 1, "pin vin tail vss", 1),
    ("xpairref_a", "nlvt", 4.3, 0.77, 1, "pref tap_lo tail vss", 1),
    ("xpairref_b", "nlvt", 4.3, 0.77, 1, "pref tap_lo tail vss", 1, "out"),
    ("xpairin_b", "nlvt", 4.3, 0.77, 1, "pin vin tail vss", 1, "out"),
]
SENSE_SIDE = [
    ("dummy", "nlvt", 4.3, 0.77, 1, "vss vss vss vss", 1),
    ("xtailsw", "n", 2.0, 0.15, 2, "tail en tailtop vss", 1),
    ("xtail", "n", 4.0, 0.5, 8, "tailtop vbias vss vss", 1),
]

# drain switches, cascodes and clamps over the pair, the equalisers, the stop inverter's NMOS and the
# enable NAND's stack at the centre, and the enable driver's NMOS split over both sides
STACK_CENTRE = [
    ("xstopbn", "n", 0.42, 0.15, 1, "stopb stop vss vss", 1),
    ("xdeqc", "n", 0.42, 0.15, 1, "din enb dref vss", 1),
    ("xdeq", "n", 0.42, 0.15, 1, "pref enb pin vss", 1),
    ("xenna,xennb", "n", 1.0, 0.15, 1, "enb clkc,stopb vss vss", 1),
]
STACK_SIDE = [
    ("xdsw", "n", 2.0, 0.15, 2, "din en pin vss", 1),
    ("xcas", "n", 2.0, 0.15, 2, "sin vcas din vss", 1),
    ("xclamp", "nlvt", 2.0, 0.15, 2, "vdd vcas sin vss", 1),
    ("xendrvn_a", "n", 1.25, 0.15, 1, "en enb vss vss", 1),
]
STACK_SIDE_REF = {"xendrvn_a": ("xendrvn_b", "n", 1.25, 0.15, 1, "en enb vss vss", 1)}

# precharge, the enable NAND's and stop inverter's PMOS and the precharge delay at the centre, the
# enable driver's PMOS split over both sides next to them. The delay's two PMOS sit side by side
# over their NMOS, so that end is a short node.
THRESHOLD_P_CENTRE = [
    ("xenpa", "p", 1.0, 0.15, 1, "enb clkc vdd vdd", 1),
    ("xpredp1", "p", 0.84, 1.0, 1, "end en vdd vdd", 1),
    ("xpredp2", "p", 1.68, 0.15, 1, "release end vdd vdd", 1),
    ("xstopbp", "p", 0.84, 0.15, 1, "stopb stop vdd vdd", 1),
    ("xenpb", "p", 1.0, 0.15, 1, "enb stopb vdd vdd", 1),
]
THRESHOLD_P_SIDE = [
    ("xendrvp_a", "p", 1.25, 0.15, 2, "en enb vdd vdd", 1),
    ("xpre", "p", 1.5, 0.15, 2, "sin release vdd vdd", 1),
]
THRESHOLD_P_REF = {"xendrvp_a": ("xendrvp_b", "p", 1.25, 0.15, 2, "en enb vdd vdd", 1)}

# precharge delay's pull-downs
THRESHOLD_N_CENTRE = [
    ("xpredn1", "n", 0.42, 1.0, 1, "end en vss vss", 1),
    ("xpredn2", "n", 0.84, 0.15, 1, "release end vss vss", 1),
]

# TRIM SWITCHES
# A row pair of their own, each PMOS under its NMOS, so that a far plate's drains meet on one
# straight stub. The switches of the far plates come first from the centre line in the order of
# their buses, so that their tracks end within a few microns of the buses, and the twins follow
# outside them.
TRIM_P_SIDE = [
    ("xt0p", "p", 0.42, 0.15, 1, "t0fin trim0 sin vdd", 1),
    ("xt1p", "p", 0.84, 0.15, 1, "t1fin trim1 sin vdd", 1),
    ("xt2p", "p", 1.68, 0.15, 1, "t2fin trim2 sin vdd", 1),
    ("xcenp", "p", 0.42, 0.15, 1, "cenfin vss sin vdd", 1),
    ("xt3p", "p", 1.68, 0.15, 2, "t3fin trimb3 sin vdd", 1),
    ("xt0dp", "p", 0.42, 0.15, 1, "t0din t0bin sin vdd", 1),
    ("xt1dp", "p", 0.84, 0.15, 1, "t1din t1bin sin vdd", 1),
    ("xt2dp", "p", 1.68, 0.15, 1, "t2din t2bin sin vdd", 1),
    ("xcendp", "p", 0.42, 0.15, 1, "cendin cenbin sin vdd", 1),
    ("xt3dp", "p", 1.68, 0.15, 2, "t3din t3bin sin vdd", 1),
]
TRIM_N_SIDE = [
    ("xt0n", "n", 0.42, 0.15, 1, "t0fin trim0 vss vss", 1),
    ("xt1n", "n", 0.84, 0.15, 1, "t1fin trim1 vss vss", 1),
    ("xt2n", "n", 1.68, 0.15, 1, "t2fin trim2 vss vss", 1),
    ("xcenn", "n", 0.42, 0.15, 1, "cenfin vss vss vss", 1),
    ("xt3n", "n", 1.68, 0.15, 2, "t3fin trimb3 vss vss", 1),
    ("xt0dn", "n", 0.42, 0.15, 1, "t0din t0bin vss vss", 1),
    ("xt1dn", "n", 0.84, 0.15, 1, "t1din t1bin vss vss", 1),
    ("xt2dn", "n", 1.68, 0.15, 1, "t2din t2bin vss vss", 1),
    ("xcendn", "n", 0.42, 0.15, 1, "cendin cenbin vss vss", 1),
    ("xt3dn", "n", 1.68, 0.15, 2, "t3din t3bin vss vss", 1),
]
# The vref side's centre pin is on vdd, so its centre unit couples with the opposite switch.
TRIM_P_REF = {"xcenp": ("xcenpref", "p", 0.42, 0.15, 1, "cenfref vdd sref vdd", 1)}
TRIM_N_REF = {"xcenn": ("xcennref", "n", 0.42, 0.15, 1, "cenfref vdd vss vss", 1)}

# ARBITER ROWS
# NAND arbiter at the centre line, then the isolation inverters, the hold latch and the output
# buffer outwards. The pull-down stacks of both latches are drawn on one diffusion.
ARBITER_P = [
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
    ("xbinp1", "p", 1.26, 0.15, 1, "ainb ain vdd vdd", 1, -15.2),
    ("xbinp2", "p", 1.26, 0.15, 2, "setin ainb vdd vdd", 1, -13.0),
    ("xbrefp2", "p", 1.26, 0.15, 2, "setref arefb vdd vdd", 1, 13.0, "out"),
    ("xbrefp1", "p", 1.26, 0.15, 1, "arefb aref vdd vdd", 1, 15.2),
]
ARBITER_N = [
    ("xobn", "n", 0.84, 0.15, 1, "dout holdb vss vss", 1, -10.6),
    ("xhlna1,xhlnb1", "n", 0.84, 0.15, 1, "hold holdb,holdin vss vss", 1, -7.87),
    ("xisinn2", "n", 0.42, 0.15, 1, "holdin qinb vss vss", 1, -6.1),
    ("xisinn1", "n", 0.42, 0.15, 1, "qinb qin vss vss", 1, -4.6),
    ("xarna1,xarnb1", "n", 1.26, 0.15, 1, "qin setin,qref vss vss", 1, -1.87),
    ("xarna2,xarnb2", "n", 1.26, 0.15, 1, "qref setref,qin vss vss", 1, 1.87),
    ("xisrefn1", "n", 0.42, 0.15, 1, "qrefb qref vss vss", 1, 4.6),
    ("xisrefn2", "n", 0.42, 0.15, 1, "holdref qrefb vss vss", 1, 6.1),
    ("xhlna2,xhlnb2", "n", 0.84, 0.15, 1, "holdb hold,holdref vss vss", 1, 7.87),
    ("xbinn1", "n", 0.63, 0.15, 1, "ainb ain vss vss", 1, -15.2),
    ("xbinn2", "n", 1.26, 0.15, 1, "setin ainb vss vss", 1, -13.5),
    ("xbrefn2", "n", 1.26, 0.15, 1, "setref arefb vss vss", 1, 13.5),
    ("xbrefn1", "n", 0.63, 0.15, 1, "arefb aref vss vss", 1, 15.2),
]
DEVICE_GAP = 0.9        # diffusion to diffusion in packed rows

# Trim inverters, (name, output, input) from the centre outwards on each side, drawn at the ends of
# the arbiter rows because the threshold rows are full. The comparator's four complements come
# first, then each threshold block's own pin complements, whose outputs climb on trunks to the
# twin switches.
TRIM_INVERTERS = {
    "in": [("xtb0", "trimb0", "trim0"), ("xtb1", "trimb1", "trim1"), ("xt0i", "t0bin", "trim0"),
           ("xt1i", "t1bin", "trim1"), ("xt2i", "t2bin", "trim2"), ("xt3i", "t3bin", "trimb3"),
           ("xceni", "cenbin", "vss")],
    "ref": [("xtb2", "trimb2", "trim2"), ("xtb3", "trimb3", "trim3"), ("xt0iref", "t0bref", "trimb0"),
            ("xt1iref", "t1bref", "trimb1"), ("xt2iref", "t2bref", "trimb2"), ("xt3iref", "t3bref", "trim3"),
            ("xceniref", "cenbref", "vdd")],
}
TRIM_INVERTER_START = 18.4
TRIM_INVERTER_PITCH = 2.05
for side, sign in (("in", -1), ("ref", 1)):
    for k, (name, out, gate) in enumerate(TRIM_INVERTERS[side]):
        x = sign * (TRIM_INVERTER_START + k * TRIM_INVERTER_PITCH)
        ARBITER_P.append((name + "p", "p", 0.42, 0.15, 1, f"{out} {gate} vdd vdd", 1, x))
        ARBITER_N.append((name + "n", "n", 0.42, 0.15, 1, f"{out} {gate} vss vss", 1, x))


def place(centre, side, ref=None, shift=0.0):
    """Devices with centre x: the centre list packed about the line, each side packed outwards."""
    ref = ref or {}
    widths = [device_width(d[:7] + (0.0,)) for d in centre]
    total = sum(widths) + DEVICE_GAP * (len(centre) - 1) if centre else 0.0
    placed = []
    x = -total / 2
    for device, width in zip(centre, widths):
        placed.append(device[:7] + (snap(x + width / 2),) + device[7:])
        x += width + DEVICE_GAP
    start = (total / 2 + DEVICE_GAP if centre else DEVICE_GAP / 2) + shift
    for device in side:
        width = device_width(device[:7] + (0.0,))
        x = snap(start + width / 2)
        placed.append(device[:7] + (-x,) + device[7:])
        partner = ref.get(device[0])
        if partner is None:
            d, g, s, b = device[5].split()
            rename = lambda nets: ",".join(MIRROR.get(n, n) for n in nets.split(","))
            partner = (device[0] + "ref", device[1], device[2], device[3], device[4],
                       " ".join(rename(n) for n in (d, g, s, b)), device[6])
        width = max(width, device_width(partner[:7] + (0.0,)))
        placed.append(partner[:7] + (x,) + device[7:])
        start += width + DEVICE_GAP
    return placed


SENSE = place(QUAD, SENSE_SIDE)
STACK = place(STACK_CENTRE, STACK_SIDE, STACK_SIDE_REF)
THRESHOLD_P = place(THRESHOLD_P_CENTRE, THRESHOLD_P_SIDE, THRESHOLD_P_REF)
THRESHOLD_N = place(THRESHOLD_N_CENTRE, [])
TRIM_P = place([], TRIM_P_SIDE, TRIM_P_REF)
TRIM_N = place([], TRIM_N_SIDE, TRIM_N_REF)

# X ROWS
# The reset gate, the clocked inverter and its clock complement take a row pair of their own just
# under the arrays, each side's devices beside its X bus, so that X's bus ends there and X's and
# the inverter output's tracks are a few microns long, apart from the trim and precharge nets.
X_P_SIDE = [
    ("xclkbp", "p", 0.84, 0.15, 1, "thclkin clkc vdd vdd", 1),
    ("xreset", "plvt", 1.0, 0.35, 4, "xin clkc vreset vdd", 1),
    ("xinvp", "plvt", 1.0, 1.0, 1, "ain xin puin vdd", 1),
    ("xinve", "p", 1.26, 0.15, 2, "puin thclkin vdd vdd", 1),
]
X_N_SIDE = [
    ("xclkbn", "n", 0.42, 0.15, 1, "thclkin clkc vss vss", 1),
    ("xinvn", "nlvt", 1.0, 0.5, 4, "ain xin vss vss", 1),
    ("xresetn", "nlvt", 1.0, 0.15, 1, "xin thclkin vreset vss", 1),
]
X_SHIFT = 12.35         # inner diffusion edge beside X's bus
X_P = place([], X_P_SIDE, shift=X_SHIFT)
X_N = place([], X_N_SIDE, shift=X_SHIFT + 0.9)
X_HALF = 25.0           # X rows run over centre +- this

# PLACEMENT
# Row pairs from the bottom up, each a lower row (gates up), an upper row (gates down) and the
# channel between them. The trim rows and the X rows sit under the capacitor arrays, whose buses
# come down to their channels; X's bus ends in the X rows' channel and passes no other row.
COMPARATOR = [
    ("arbiter", ("p", ARBITER_P), ("n", ARBITER_N)),
    ("sense", ("n", SENSE), ("n", STACK)),
    ("threshold", ("p", THRESHOLD_P), ("n", THRESHOLD_N)),
    ("trim", ("p", TRIM_P), ("n", TRIM_N)),
]
X_PAIR = ("xnode", ("p", X_P), ("n", X_N))

# The nine decoupling fingers are split over two rows, so that no diffusion lies more than 15 um
# from a tap (LU.2).
DECOUPLING = ("decoupling", ("n", [("xdec_a", "nlvt", 10.0, 3.0, 5, "vss tap_lo vss vss", 1, 0.0)]),
              ("n", [("xdec_b", "nlvt", 10.0, 3.0, 4, "vss tap_lo vss vss", 1, 0.0)]))

# THRESHOLD CAPACITORS
# One array a side, mirrored about the centre line with its buses towards it. A unit is two MIM
# cells in series, each given by its top plate and its bottom plate. The coupling unit's two cells
# share one bottom plate on cmid and sit in different rows, so that every coupling row carries one
# strapped net and neither the sense node nor X has a met3 plate. UNITS names each group of cells,
# and ARRAY_ROWS lists the groups each row carries, rows from the bottom. Every row starts and ends
# with dummies on vss, and a dummy row closes the array at each end. X's rows are one block next
# to the comparator: the trim units first, so that the far-plate buses are short, then the fixed
# load, then the coupling unit's X rows beside its sense rows, which close the array. The fixed
# and coupling rows start in one column, where the array joins their plates and straps down the
# rows, so that cmid and fmid need no bus and X and the sense node leave from their lowest row.
# cmid's plates fill the gaps between their rows as one sheet, which keeps the straps of X and
# the sense node off the substrate and adds almost nothing to cmid's capacitance to vss.
UNITS = {       # (top, bottom) of each cell
    "coupling_sense": (("sense", "cmid"),),
    "coupling_x": (("x", "cmid"),),
    "fixed": (("x", "fmid"), ("vss", "fmid")),
    "trim0": (("t0f", "t0m"), ("x", "t0m")),
    "trim1": (("x", "t1m"), ("t1f", "t1m")),
    "trim2": (("t2f", "t2m"), ("x", "t2m")),
    "trim3": (("t3f", "t3m"), ("x", "t3m")),
    "centre": (("x", "cenm"), ("cenf", "cenm")),
}
SENSE_ROWS = [[("coupling_sense", 16)]] * 2 + [[("coupling_sense", 15)]] * 2
COUPLING_X_ROWS = [[("coupling_x", 16)]] * 2 + [[("coupling_x", 15)]] * 2
FIXED_ROWS = [[("fixed", 9)]] * 4
TRIM_ROWS = [[("trim3", 8)], [("trim2", 4), ("trim1", 2)], [("trim0", 1), ("centre", 1)]]
ARRAY_ROWS = TRIM_ROWS + FIXED_ROWS + COUPLING_X_ROWS + SENSE_ROWS

# The kick neutralisers take the row next to the comparator, as plain cells (top, plate, count)
# on each side's input and, on the vin side only, on vbias. Their middle nodes stay inside the row.
NEUTRALISERS = {
    "in": [("vin", "neutin", 1), ("neutin", "enb", 1),
           ("vbias", "enb", 2), ("vbias", "neutbias", 1), ("neutbias", "enb", 1)],
    "ref": [("tap_lo", "neutref", 1), ("neutref", "enb", 1)],
}
ARRAY_COLUMNS = 23
ARRAY_EDGE = 14.0       # capm edge nearest the centre line
SIDE_NETS = {"in": {"sense": "sin", "x": "xin"}, "ref": {"sense": "sref", "x": "xref"}}


def array_rows(side):
    def net(name):
        if name == "vss":
            return name
        return SIDE_NETS[side].get(name, name + side)

    def close(segments):
        used = 1 + sum(count + 1 for _, _, count in segments)
        return [("vss", "vss", 1)] + segments + [("vss", "vss", ARRAY_COLUMNS - used - 1)]

    rows = [[("vss", "vss", ARRAY_COLUMNS)], close(NEUTRALISERS[side])]
    for plan in ARRAY_ROWS:
        segments = []
        for name, count in plan:
            segments += [(net(top), net(bottom), count) for top, bottom in UNITS[name]]
        rows.append(close(segments))
    rows.append([("vss", "vss", ARRAY_COLUMNS)])
    return rows


# SLICE FLOOR PLAN
LADDER_X = 0.0          # left edge of the ladder column
CENTRE_X = 97.0         # comparator centre line
ROW_HALF = 45.5         # comparator rows and rails run over centre +- this
DECOUPLING_X = 22.0     # centre of the decoupling rows above the ladder segment
DECOUPLING_END = 35.8   # right end of the decoupling rows, short of the vss line
STRIPS = 4
STRIP_W = 5.73
STRIP_L = 1.0
STRIP_PITCH = STRIP_W + 1.0
TAP_RUN = (0.5, 4.5)    # x of the tap_lo and tap_hi runs that meet at the slice edges

# WIRES
# Port lines run the full slice height on met3 so that slices abut. Other ports and every net
# that spans channels get a met3 trunk at an explicit x (comparator coordinates). The arrays'
# buses are trunks too, and the arrays take vss from a line of their own on the centre line.
# vreset runs between the threshold blocks' reset switches, and vcas apart from stop. In their
# channels each has a vss track either side, because clkc and stop would otherwise move them
# in every slice at once. ain and aref climb from the X rows to the arbiter on met4, which lies
# further than met3 from the tracks of the channels they cross.
PORT_LINES = {"vss": -60.4, "vcas": -59.6, "stop": -57.2, "vin": -10.8, "vbias": -9.2, "clkc": 0.0,
              "vreset": 9.2, "vdd": 58.4}
SHIELDS = {"xnode": {"vreset": "vss"}, "sense": {"vcas": "vss"}}
OUTER_VSS = 57.6        # vss line beyond the vref array, which its closing dummies reach
TRUNKS = {
    "tap_lo": 10.8, "dout": -20.0,
    "trim0": -24.0, "trim1": -24.8, "trim2": -25.6, "trim3": -26.4,
    "trimb0": 24.0, "trimb1": 24.8, "trimb2": 25.6, "trimb3": 26.4,
    "stopb": 1.6, "setin": -1.0, "setref": 1.0, "ainb": -2.4, "arefb": 2.4,
    "ain": -17.0, "aref": 17.0,     # beside the X rows' inverters and the arbiter's input inverters
    "t0bin": -28.0, "t1bin": -28.8, "t2bin": -29.6, "t3bin": -30.4, "cenbin": -31.2,
    "t0bref": 28.0, "t1bref": 28.8, "t2bref": 29.6, "t3bref": 30.4, "cenbref": 31.2,
    # en takes the line beside clkc and enb the one beyond it. clkc's rising edge then pulls en
    # the way it is going and no longer holds enb up, which brought en 30 ps earlier at slow_cold.
    "en": -0.8, "enb": -1.6,
}
# Buses of the arrays, distance from the centre line on each side. X sits nearest its array, so
# that its exits are short. The far plates follow the sense node, between it and the vbias line, and
# none of them lies between vbias and vin, where the centre unit's far plate had carried 8 fF to
# the two lines.
BUSES = {"sense": 4.0, "t0f": 4.8, "t1f": 5.6, "t2f": 6.4, "cenf": 7.2, "t3f": 8.0,
         "x": 12.4}
for side, sign in (("in", -1), ("ref", 1)):
    for name, offset in BUSES.items():
        TRUNKS[SIDE_NETS[side].get(name, name + side)] = sign * offset
# X's tracks keep two levels clear of the clock tracks in the X rows' channel.
APART = {"xin": ("clkc", "thclkin"), "xref": ("clkc", "thclkref"), "sin": ("stop", "stopb"), "sref": ("stop", "stopb")}
# The sense nodes take the top tracks of the sense channel, next to the cascodes and clamps that
# are their only pins there, and en lies away from the vss track.
SENSE_ORDER = ["tail", "tailtop", "tap_lo", "vbias", "vin", "vss", "pin", "pref", "en", "clkc", "din", "dref", "enb",
               "stop", "stopb", "vcas", "vdd", "sin", "sref"]
WIRING = Wiring(CENTRE_X, PORT_LINES, TRUNKS, track_order={"sense": SENSE_ORDER}, shields=SHIELDS,
                fitted={"threshold", "trim", "xnode"}, apart=APART, upper=("ain", "aref"))
DECOUPLING_WIRING = Wiring(CENTRE_X, PORT_LINES, dict(TRUNKS, tap_lo=-61.2))
PORT_LABELS = ["vin", "tap_lo", "clkc", "stop", "vbias", "vcas", "vreset", "trim0", "trim1", "trim2", "trim3",
               "dout", "vdd", "vss"]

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
    rows_top = draw_pairs(canvas, COMPARATOR, x0, x1, CENTRE_X, 0.0, trunk_spans)
    rows_top = draw_pairs(canvas, [X_PAIR], CENTRE_X - X_HALF, CENTRE_X + X_HALF, CENTRE_X, rows_top, trunk_spans)

    # capacitor arrays, and their own vss line joined to the port line below them
    base = snap(rows_top + 1.0)
    arrays = []
    for side, sign in (("in", -1), ("ref", 1)):
        outer = {"vss": CENTRE_X + (OUTER_VSS if sign > 0 else PORT_LINES["vss"])}
        array = MimArray(canvas, array_rows(side), CENTRE_X + sign * ARRAY_EDGE, base, sign, {}, outer, "vss", ["cmid" + side])
        array.draw(trunk_spans)
        arrays.append(array)
    height = snap(base + arrays[0].height + 1.0)
    # the join runs in the gap under the bottom dummy row, clear of every rail's via stack
    join = base + 0.4
    while any(abs(join - rail) < 0.8 for rail in canvas.rails):
        join += 0.05
    outer_x = CENTRE_X + OUTER_VSS
    canvas.box("met3", outer_x - 0.185, join - 0.3, outer_x + 0.185, base + arrays[0].height)
    canvas.box("met2", WIRING.trunk_x("vss") - 0.2, join - 0.15, outer_x + 0.2, join + 0.15)
    for x in (outer_x, WIRING.trunk_x("vss")):
        canvas.square("via2", x, join, 0.2)
    width = snap(CENTRE_X + PORT_LINES["vdd"] + 0.4)

    bars, ladder_top = draw_ladder(canvas, height)
    # The decoupling rows take tap_lo from a short line of their own beside the ladder, and reach
    # the vss line from the left, so their rails must not meet the comparator's rails or vss
    # tracks there.
    local = Canvas(layout, cell, DECOUPLING_WIRING)
    local.regions, local.rails = canvas.regions, canvas.rails
    trial = Canvas(db.Layout(), None, DECOUPLING_WIRING)
    draw_pairs(trial, [DECOUPLING], LADDER_X + 6.0, DECOUPLING_END, DECOUPLING_X, 0.0, {})
    base = ladder_top + 1.0
    while any(abs(base + own - other) < 1.2 for own in trial.rails for other in canvas.rails):
        base += 0.1
    local_spans = {}
    draw_pairs(local, [DECOUPLING], LADDER_X + 6.0, DECOUPLING_END, DECOUPLING_X, base, local_spans)

    # tap_lo from the ladder's lower head bar to both lines
    bar0 = bars["tap_lo"][0]
    tap_x = WIRING.trunk_x("tap_lo")
    canvas.box("met2", LADDER_X + TAP_RUN[0], bar0, tap_x + 0.2, bar0 + 0.6)
    for x, spans in ((tap_x, trunk_spans), (DECOUPLING_WIRING.trunk_x("tap_lo"), local_spans)):
        canvas.square("via2", x, bar0 + 0.3, 0.2)
        spans["tap_lo"].append(bar0 + 0.3)
    draw_trunks(local, {"tap_lo": local_spans["tap_lo"]}, height, [])

    # trunks and port lines
    draw_trunks(canvas, trunk_spans, height, PORT_LABELS)
    for net in ("tap_lo", "tap_hi"):
        bar0, bar1 = bars[net]
        canvas.label("met2", net, LADDER_X + TAP_RUN[0], bar0, LADDER_X + TAP_RUN[1], bar1)

    finish(canvas, width, height, OUT)
    print(f"outskew_slice: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()

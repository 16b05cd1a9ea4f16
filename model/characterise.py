import math
import os

import numpy as np

from ngspice_pipe import Ngspice
from trim import CODE_MAX, CODE_MIN, code_bits, trim_code

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

COMPARATORS = 15
LSB = 0.016
TAP_BOTTOM = 0.772
NOMINAL_TAPS = TAP_BOTTOM + LSB * np.arange(1, COMPARATORS + 1)

# CLOCK
# clk starts to fall at FIRST_FALL + n * PERIOD and is high again READ_AFTER later. Every dk is read
# then, and the next inputs are applied, 0.1 ns into the precharge as in the converter benches.
PERIOD = 10e-9
FIRST_FALL = 0.5e-9
READ_AFTER = 5.1e-9
RUN_LENGTH = 400 * PERIOD       # the transient is paused long before its end

# SEARCHES
# Trim codes found at tt left trip points more than 2 LSB from their taps at slow_cold, and end and
# sign-boundary steps reach 46 mV there, so both windows are wide. A search that still leaves one is
# an error, because its trip point is then not known.
SEARCH_HALF_WIDTH = 0.064       # trip point around its tap, at any corner and code
RESOLUTION = 0.00075            # every trip point ends between two decisions this close
MAX_PROBES = 14                 # conversions a search may take before it gives up
NOMINAL_STEP = 0.0022           # only picks the code at which the step is measured
STEP_LIMITS = (-0.001, 0.050)   # per code, every corner's step and a code boundary that barely moves
STEP_RESOLUTION = 0.00033       # a code, so a step is known to 0.16 mV as from six halvings of its limits
LEAD = 0.020                    # the cycle before a timed decision sits this far on the other side
OVERDRIVE = 0.001               # decision times at 1 mV beyond the trip point's bracket
WIDE_OVERDRIVE = 0.003          # and at 3 mV

# EDGE-TIME DIFFERENCE
# t(aref) - t(ain) rises by 1 to 24 ps a millivolt through the trip point and is straight within
# about 15 mV of it at tt. Its zero is not the trip point, because the arbiter and the two inverter
# edges have their own offsets, which put the decision up to 1.4 mV to either side of the zero at tt
# and up to 10.6 mV at slow_cold, and which change with the trim code. The zero therefore only
# places the probes, and only decisions bound a trip point.
NOMINAL_GAIN = 15e-9            # s/V, the first estimate of a search without an earlier one
LINEAR_RANGE = 0.012            # probes this close to the zero are fitted with a straight line
SPREAD = 0.0005                 # least spread of the fitted probes
GAIN_SPREAD = 0.003             # and of those that give the gain


# SIMULATOR
# Source stepping finds the operating point at once, where gmin stepping spends half a minute failing.
# At the default reltol of 1e-3 the time step through the arbiter's race moves a trip point by up to
# 5 mV from one bisection to the next; at 3e-4 repeated bisections agree to 0.06 mV. KLU halves the
# time of a conversion against the default sparse solver and gives the same decisions.
OPTIONS = "gminsteps=0 reltol=3e-4 klu"


class CharacterisationError(Exception):
    pass


def write_deck(folder, name, header, netlist):
    """Deck of the fifteen slices on their ladder, each with its own input and trim pins."""
    saves = " ".join(["v(clk)", "v(vdd)"] + [f"v(tap{k})" for k in range(1, COMPARATORS + 1)] +
                     [f"v(d{k})" for k in range(1, COMPARATORS + 1)] + edge_nodes("xslice{k}.xcomp"))
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as deck:
        deck.write(f"outskew fifteen comparators, {name}\n")
        deck.write(f".include {header}\n")
        deck.write(f".include {netlist}\n")
        deck.write(f".include {ROOT}/netlist/outskew_slice.spice\n")
        deck.write(f".include {ROOT}/model/comparators.inc\n")
        deck.write(f".options {OPTIONS}\n")
        deck.write(f".save {saves}\n")
        deck.write(".end\n")
    return path


def edge_nodes(pattern):
    return [f"v({pattern.format(k=k)}.{node})" for k in range(1, COMPARATORS + 1) for node in ("ain", "aref")]


def edge_skews(session, pattern, fall, vdd):
    """t(aref) - t(ain) of every comparator in the cycle from fall, through half the supply; nan without both edges."""
    skews = []
    for k in range(1, COMPARATORS + 1):
        times = []
        for node in ("ain", "aref"):
            times.append(session.measure(f"edge_{node}{k}", f"when v({pattern.format(k=k)}.{node})={vdd / 2:.6f} "
                                         f"rise=1 from={fall:.4e} to={fall + PERIOD / 2:.4e}"))
        skews.append(math.nan if None in times else times[1] - times[0])
    return np.array(skews)


class Array:
    """The fifteen comparators of one deck, converting once a clock period."""

    def __init__(self, session):
        self.session = session
        self.levels = np.full(COMPARATORS, np.nan)
        self.codes = np.full(COMPARATORS, 99)
        self.cycle = 0
        self.taps = None
        self.vdd = None
        self.skews = None           # edge-time differences of the last conversion

    def read_time(self, cycle):
        return FIRST_FALL + cycle * PERIOD + READ_AFTER

    def fall_time(self, cycle):
        return FIRST_FALL + cycle * PERIOD

    def apply(self, levels, codes):
        for k in range(COMPARATORS):
            if levels[k] != self.levels[k]:
                self.session.command(f"alter vlevel{k + 1} dc = {levels[k]:.9f}")
            if codes[k] != self.codes[k]:
                for bit, value in enumerate(code_bits(int(codes[k]))):
                    self.session.command(f"alter vtrim{k + 1}_{bit} dc = {value * self.vdd:.6f}")
        self.levels = np.array(levels, dtype=float)
        self.codes = np.array(codes, dtype=int)

    def convert(self, levels, codes):
        """Decisions of one conversion with these inputs and trim codes, True above the trip point."""
        codes = np.asarray(codes, dtype=int)
        if self.cycle == 0:
            # trim pins follow vdd, which is read from the deck before the first run
            self.vdd = self.session.values(["@vdd[dc]"])[0]
        self.apply(np.asarray(levels, dtype=float), codes)
        self.session.command(f"stop when time > {self.read_time(self.cycle):.4e}")
        if self.cycle == 0:
            self.session.command(f"tran 20p {RUN_LENGTH:.4e} 0 0.1n")
            self.taps = np.array(self.session.values(
                [f"v(tap{k})[0]" for k in range(1, COMPARATORS + 1)]))
        else:
            self.session.command("resume")
        self.session.command("delete all")
        outputs = np.array(self.session.values(
            [f"v(d{k})[length(time)-1]" for k in range(1, COMPARATORS + 1)]))
        self.skews = edge_skews(self.session, "xslice{k}.xcomp", self.fall_time(self.cycle), self.vdd)
        self.cycle += 1
        return outputs > self.vdd / 2

    def waveforms(self, path):
        names = ["v(clk)"] + [f"v(d{k})" for k in range(1, COMPARATORS + 1)]
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")
        self.session.command(f"wrdata {path} {' '.join(names)}")
        return read_table(path, names)


def read_table(path, names):
    if not os.path.isfile(path):
        raise CharacterisationError(f"no waveform table at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        missing = [name for name in ["time"] + names if name not in header]
        if missing:
            raise CharacterisationError(f"{path}: columns missing: {' '.join(missing)}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise CharacterisationError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise CharacterisationError(f"{path}:{number}: not a number in '{line.strip()}'")
    if len(rows) < 2:
        raise CharacterisationError(f"{path}: fewer than two rows")
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in ["time"] + names}


def edge_zero(points, gain):
    """Input at which the edge-time difference would be zero, the time gain, and whether a line was fitted.

    The two probes nearest the zero give a secant. The probes within LINEAR_RANGE of its zero are
    fitted with a straight line where there are two or more over SPREAD and the line rises. With a
    single probe, the line through it has the gain given.
    """
    finite = sorted(((level, skew) for level, skew in points if math.isfinite(skew)), key=lambda point: abs(point[1]))
    if not finite:
        return None, gain, False
    level, skew = finite[0]
    zero = level - skew / gain
    others = [point for point in finite[1:] if abs(point[0] - level) >= SPREAD]
    if not others:
        return zero, gain, False
    slope = (others[0][1] - skew) / (others[0][0] - level)
    if not slope > 0:
        return zero, gain, False
    zero, gain = level - skew / slope, slope
    near = np.array([point for point in finite if abs(point[0] - zero) <= LINEAR_RANGE])
    if len(near) >= 2 and np.ptp(near[:, 0]) >= SPREAD:
        slope, intercept = np.polyfit(near[:, 0], near[:, 1], 1)
        if slope > 0:
            # probes close together give the zero well and the gain poorly
            return -intercept / slope, slope if np.ptp(near[:, 0]) >= GAIN_SPREAD else gain, True
    return zero, gain, False


def next_probe(low, high, anchor, step):
    """Probe beyond the anchor, step from the end of the bracket that passed it, or the bracket's middle."""
    if anchor <= low:
        level = low + step
    elif anchor >= high:
        level = high - step
    else:
        return anchor
    return level if low < level < high else (low + high) / 2


def search(array, codes, low, high, start, what, gain=None, resolution=RESOLUTION):
    """Brackets of the trip points of all comparators at once, each no wider than its resolution.

    Every probe's decision narrows its comparator's bracket, so a search can never leave it. Once
    the zero of the edge-time difference is known, from a line fitted to the probes or from one
    probe and the gain of an earlier search, it becomes the comparator's anchor and is probed. The
    probes then step away from the anchor towards the trip point, twice the resolution first and
    twice as far each time, until the bracket is narrower than the step, which is then halved.
    Returns the brackets, the time gains and the offset of each trip point from its zero.
    """
    start_low, start_high = np.array(low, dtype=float), np.array(high, dtype=float)
    low, high = start_low.copy(), start_high.copy()
    known = gain is not None
    gain = np.full(COMPARATORS, NOMINAL_GAIN) if gain is None else np.array(gain, dtype=float)
    resolution = np.broadcast_to(np.asarray(resolution, dtype=float), (COMPARATORS,))
    points = [[] for _ in range(COMPARATORS)]
    anchors = np.full(COMPARATORS, math.nan)
    # trip points lay within 1.4 mV of their zeros at tt, so the first step covers twice the resolution
    steps = 2 * resolution * (1 - 1e-6)
    levels = np.clip(np.array(start, dtype=float), low, high)
    for _ in range(MAX_PROBES):
        open_ = np.where(high - low > resolution)[0]
        if not len(open_):
            break
        above = array.convert(levels, codes)
        for k in open_:
            if above[k]:
                high[k] = levels[k]
            else:
                low[k] = levels[k]
            points[k].append((levels[k], array.skews[k]))
            zero, gain[k], fitted = edge_zero(points[k], gain[k])
            if math.isnan(anchors[k]) and zero is not None and (known or fitted):
                # a probe already this close to the zero serves as the anchor
                nearest = min(points[k], key=lambda point: abs(point[0] - zero))[0]
                anchors[k] = nearest if abs(nearest - zero) <= SPREAD else zero
            if not math.isnan(anchors[k]):
                levels[k] = next_probe(low[k], high[k], anchors[k], steps[k])
                if not low[k] < anchors[k] < high[k]:
                    steps[k] *= 2
            elif zero is not None and len(points[k]) == 1 and low[k] < zero < high[k]:
                levels[k] = zero
            else:
                levels[k] = (low[k] + high[k]) / 2
    wide = np.where(high - low > resolution)[0] + 1
    if len(wide):
        raise CharacterisationError(f"{what}: comparators [{' '.join(map(str, wide))}] not bracketed "
                                    f"in {MAX_PROBES} conversions")
    never_above = np.where(high == start_high)[0] + 1
    never_below = np.where(low == start_low)[0] + 1
    if len(never_above) or len(never_below):
        raise CharacterisationError(
            f"{what}: trip point above the search range for comparators [{' '.join(map(str, never_above))}]"
            f" and below it for [{' '.join(map(str, never_below))}]")
    # an offset only from a fitted zero, and nan where there is none
    zeros = np.array([zero if fitted else math.nan
                      for zero, _, fitted in (edge_zero(points[k], gain[k]) for k in range(COMPARATORS))])
    return low, high, gain, (low + high) / 2 - zeros


def step_code(offset):
    """A code near the one that will be used, at least two from the centre, to measure the step at.

    Two codes at least, because a single step across the sign boundary can be far from the others.
    """
    code = trim_code(offset, NOMINAL_STEP)
    if abs(code) < 2:
        code = 2 if offset < 0 else -2
    return code


def step_resolution(code_from, code_to):
    return np.maximum(RESOLUTION, STEP_RESOLUTION * np.abs(np.asarray(code_to) - np.asarray(code_from)))


def step_window(trip, code_from, code_to):
    shift = np.array(code_to) - np.array(code_from)
    ends = [trip + shift * STEP_LIMITS[0], trip + shift * STEP_LIMITS[1]]
    return np.minimum(*ends), np.maximum(*ends)


def crossing(time, wave, level, rising, start, stop):
    """First time after start and before stop at which wave crosses level in one direction."""
    inside = (time >= start) & (time <= stop)
    index = np.where(inside)[0]
    if len(index) < 2:
        return None
    times, values = time[index], wave[index]
    above = values >= level
    if rising:
        edges = np.where(~above[:-1] & above[1:])[0]
    else:
        edges = np.where(above[:-1] & ~above[1:])[0]
    if not len(edges):
        return None
    edge = edges[0]
    fraction = (level - values[edge]) / (values[edge + 1] - values[edge])
    return times[edge] + fraction * (times[edge + 1] - times[edge])


def decision_times(table, vdd, fall, rising, outputs):
    """Time from clk falling through half the supply to each output crossing it, in seconds.

    fall is the nominal start of clk's falling edge, and the search ends one period later. An output
    that never crosses in the expected direction gives infinity.
    """
    if vdd is None or not vdd > 0:
        raise CharacterisationError("supply voltage unknown, so decision times cannot be read")
    clk_fall = crossing(table["time"], table["v(clk)"], vdd / 2, False, fall - 0.5e-9, fall + 1e-9)
    if clk_fall is None:
        raise CharacterisationError(f"clk does not fall through half the supply near {fall * 1e9:.2f} ns")
    times = []
    for name in outputs:
        edge = crossing(table["time"], table[name], vdd / 2, rising, clk_fall, fall + PERIOD)
        times.append(math.inf if edge is None else edge - clk_fall)
    return np.array(times)


def search_codes(array):
    """Offsets at the centre code, steps near the code needed, and the trim codes, at tt."""
    centre = np.zeros(COMPARATORS, dtype=int)
    low, high, gain, offset = search(array, centre, NOMINAL_TAPS - SEARCH_HALF_WIDTH, NOMINAL_TAPS + SEARCH_HALF_WIDTH,
                                     NOMINAL_TAPS, "tt trip point at the centre code")
    taps = array.taps
    trip = (low + high) / 2
    offsets = trip - taps
    measured = np.array([step_code(offset) for offset in offsets])
    low, high = step_window(trip, centre, measured)
    low, high, _, _ = search(array, measured, low, high, trip + measured * NOMINAL_STEP,
                             "tt trip point at the step code", gain, step_resolution(centre, measured))
    steps = ((low + high) / 2 - trip) / measured
    codes = np.array([trim_code(offset, step) for offset, step in zip(offsets, steps)])
    return {"taps": taps, "offsets": offsets, "steps": steps, "codes": codes, "gain": gain, "edge_offset": offset}


def characterise(array, codes, steps, folder, name, start=None, gain=None):
    """Trip point, offset and decision time of every comparator at the trim codes given.

    steps are those found at tt. The offsets at the centre code are referred back from the trimmed
    trip points with them, so the model's transitions at these codes are the trip points measured
    here whatever the step at this corner. start and gain come from an earlier search in the same
    run, where there is one.
    """
    codes = np.asarray(codes, dtype=int)
    if np.any(codes < CODE_MIN) or np.any(codes > CODE_MAX):
        raise CharacterisationError(f"trim codes outside {CODE_MIN} to {CODE_MAX}: {codes}")
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (COMPARATORS,) or not np.all(np.isfinite(steps)):
        raise CharacterisationError(f"{name}: one finite step a comparator is needed, not {steps}")
    start = NOMINAL_TAPS if start is None else start
    below, above, gain, offset = search(array, codes, NOMINAL_TAPS - SEARCH_HALF_WIDTH,
                                        NOMINAL_TAPS + SEARCH_HALF_WIDTH, start,
                                        f"{name} trip point at the trim codes", gain)
    taps = array.taps
    trimmed = (below + above) / 2

    # DECISION TIMES
    # A lead cycle on one side, then 1 mV beyond the bracket on the other side and 1 mV beyond it on
    # the first side, then the same at 3 mV. Odd comparators rise first and even ones fall first, which
    # keeps half of the fifteen on each side in every cycle as in a bisection. At slow_cold the other
    # comparators' decisions moved some trip points by 1 to 3 mV, so every edge of these four cycles
    # is timed, whichever way it goes, and the slowest is the decision time.
    odd = np.arange(COMPARATORS) % 2 == 0
    array.convert(np.where(odd, below - LEAD, above + LEAD), codes)
    timed = []
    for overdrive in (OVERDRIVE, WIDE_OVERDRIVE):
        for first_side in (True, False):
            rising = odd == first_side
            timed.append(array.cycle)
            array.convert(np.where(rising, above + overdrive, below - overdrive), codes)

    # OFFSET AT THE CENTRE CODE
    centre_trip = trimmed - codes * steps

    table = array.waveforms(os.path.join(folder, f"{name}_waveforms.txt"))
    outputs = [f"v(d{k})" for k in range(1, COMPARATORS + 1)]
    edges = np.array([decision_times(table, array.vdd, array.fall_time(cycle), direction, outputs)
                      for cycle in timed for direction in (True, False)])
    seen = np.where(np.isfinite(edges), edges, -math.inf).max(axis=0)
    decision = np.where(np.isfinite(seen), seen, math.inf)
    return {"taps": taps, "codes": codes, "trimmed": trimmed, "offsets": centre_trip - taps,
            "steps": steps, "decision": decision, "cycles": array.cycle, "gain": gain, "edge_offset": offset}


def open_array(folder, name, header, netlist):
    deck = write_deck(folder, name, header, netlist)
    session = Ngspice(deck, folder, os.path.join(folder, f"{name}.log"))
    return Array(session)


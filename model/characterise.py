import math
import os
import re
from collections import namedtuple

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
# A search that leaves its window is an error, because its trip point is then not known.
SEARCH_HALF_WIDTH = 0.064       # trip point around its tap, at any corner and code
RESOLUTION = 0.00075            # every trip point ends between two decisions this close
MAX_PROBES = 14                 # conversions a search may take before it gives up
HALVING_AFTER = 4               # probes placed from the edge times before the search falls back to halving
NOMINAL_STEP = 0.0023           # only picks the code at which the step is read
OVERDRIVE = 0.001               # decision times at 1 mV beyond the trip point's bracket

# EDGE-TIME DIFFERENCE
# t(aref) - t(ain) rises by about 20 ps a millivolt through the trip point at tt, and its zero lies
# within a few tenths of a millivolt of the decision, because the arbiter and its buffers add only
# picoseconds. The zero places the probes and reads the step, and only decisions bound a trip point.
NOMINAL_GAIN = 25e-9            # s/V, the first estimate of a search without an earlier one
LINEAR_RANGE = 0.012            # probes this close to the zero are fitted with a straight line
SPREAD = 0.0005                 # least spread of the fitted probes
GAIN_SPREAD = 0.003             # and of those that give the gain
MARGIN = 0.45 * RESOLUTION      # probes go this far to either side of the expected trip point


# SIMULATOR
# At the default reltol of 1e-3 the time step through the arbiter's race moves the edge-time
# difference by about 10 ps and flips decisions 2 mV from the trip point; at 3e-4 repeated
# conversions agree within 2 ps. KLU halves the time of a conversion against the default sparse
# solver and gives the same decisions. Direct iteration and source stepping fail on the fifteen
# slices before ngspice falls back to a transient operating point, which costs about 30 s at tt.
# Going to the transient operating point at once (optran 0 0 0) took 7 s at tt, but did not finish
# in 5 minutes at slow_cold on mismatch sample 1, so the decks keep direct iteration and source
# stepping and leave gmin stepping out, with the configuration's 100 ns steps if they fail.
OPTIONS = "gminsteps=0 reltol=3e-4 klu"
OPERATING_POINT = "optran 1 0 1 100n 10u 0"


class CharacterisationError(Exception):
    pass


def arbiter_inputs(netlist):
    """Path of the arbiter's inputs inside a slice, xcomp.ain in the schematic and xcomp_ain when extracted.

    The extracted slice is flat, and its inner nets keep their schematic path with the dots made
    underscores. A netlist without outskew_slice leaves the deck to include the schematic slice.
    """
    with open(netlist) as handle:
        text = handle.read()
    match = re.search(r"(?ims)^\s*\.subckt\s+outskew_slice\b(.*?)^\s*\.ends\b", text)
    if match is None:
        return "xcomp."
    body = match.group(1)
    if re.search(r"(?im)^\s*xcomp\s", body):
        return "xcomp."
    if re.search(r"(?i)\bxcomp_ain\b", body) and re.search(r"(?i)\bxcomp_aref\b", body):
        return "xcomp_"
    raise CharacterisationError("outskew_slice has neither an xcomp instance nor the nets xcomp_ain and xcomp_aref")


def write_deck(folder, name, header, netlist, inner):
    """Deck of the fifteen slices on their ladder, each with its own input and trim pins."""
    saves = " ".join(["v(clk)", "v(vdd)"] + [f"v(tap{k})" for k in range(1, COMPARATORS + 1)] +
                     [f"v(d{k})" for k in range(1, COMPARATORS + 1)] + edge_nodes("xslice{k}." + inner))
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
    return [f"v({pattern.format(k=k)}{node})" for k in range(1, COMPARATORS + 1) for node in ("ain", "aref")]


def edge_skews(session, pattern, fall, vdd):
    """t(aref) - t(ain) of every comparator in the cycle from fall, through half the supply; nan without both edges."""
    skews = []
    for k in range(1, COMPARATORS + 1):
        times = []
        for node in ("ain", "aref"):
            times.append(session.measure(f"edge_{node}{k}", f"when v({pattern.format(k=k)}{node})={vdd / 2:.6f} "
                                         f"rise=1 from={fall:.4e} to={fall + PERIOD / 2:.4e}"))
        skews.append(math.nan if None in times else times[1] - times[0])
    return np.array(skews)


class Array:
    """The fifteen comparators of one deck, converting once a clock period."""

    def __init__(self, session, inner="xcomp."):
        self.session = session
        self.inner = inner          # path of the arbiter's inputs inside a slice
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
        self.skews = edge_skews(self.session, "xslice{k}." + self.inner, self.fall_time(self.cycle), self.vdd)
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


Outcome = namedtuple("Outcome", "above skew cycle valid")


def run(array, procedures):
    """Convert until every comparator's procedure has finished, and return what each returned.

    A procedure is a generator that yields the level and code of its comparator's next conversion
    and is sent that comparator's Outcome. A comparator whose procedure has finished keeps its last
    level and code. The first conversion of a deck starts from the operating point, where the sense
    stage's floating nodes are not yet at their working levels, and the first conversion at a new
    code reads up to 3 mV off, so neither counts.
    """
    requests = [next(procedure) for procedure in procedures]
    levels = np.array([level for level, _ in requests], dtype=float)
    codes = np.array([code for _, code in requests], dtype=int)
    applied = np.asarray(array.codes) if array.cycle > 0 else np.full(COMPARATORS, CODE_MAX + 1)
    results = [None] * COMPARATORS
    active = list(range(COMPARATORS))
    while active:
        cycle = array.cycle
        valid = codes == applied
        applied = codes.copy()
        above = array.convert(levels, codes)
        for k in list(active):
            outcome = Outcome(bool(above[k]), array.skews[k], cycle, bool(valid[k]))
            try:
                levels[k], codes[k] = procedures[k].send(outcome)
            except StopIteration as finished:
                results[k] = finished.value
                active.remove(k)
    return results


def place(low, high, expected, resolution):
    """Next probe: MARGIN below the expected trip point, or MARGIN above it once a decision below is there.

    The expected trip point is first moved into the bracket, at least MARGIN from each end, so that a
    wrong estimate still moves the probes on by at least MARGIN a conversion.
    """
    if high - low <= 2 * MARGIN:
        return (low + high) / 2
    expected = min(max(expected, low + MARGIN), high - MARGIN)
    if expected - MARGIN > low + MARGIN / 2:
        level = expected - MARGIN
    else:
        level = min(expected + MARGIN, low + 0.95 * resolution)
    return level if low < level < high else (low + high) / 2


def search_trip(code, low, high, start, gain=None, edge_offset=0.0, resolution=RESOLUTION):
    """Procedure that brackets one trip point at one code between two decisions no wider than resolution.

    Every probe's decision narrows the bracket, so the search can never leave it. The zero of the
    edge-time difference, from the probes so far, plus edge_offset gives the expected trip point, and
    the probes go MARGIN below and then above it. Once a decision falls on the other side of a trip
    point expected from the edge times, or a probe has no pair of edges, or after HALVING_AFTER
    probes, the search steps out from the end that the last decision moved, twice as far each time,
    and then halves the bracket. A
    conversion that does not count is asked for again, and its edge times, which read up to twice
    the settled difference, are not used either.
    """
    start_low, start_high = low, high
    closed = resolution * (1 + 1e-9)
    gain = NOMINAL_GAIN if gain is None else gain
    expected = start
    points = []
    reach = None                # the step out, once the edge times have misled
    while high - low > closed and len(points) < MAX_PROBES:
        if reach is None and len(points) >= HALVING_AFTER:
            reach = 0.95 * resolution
        if reach is None:
            level = place(low, high, expected, resolution)
        elif high - low > reach:
            level = high - reach if outcome.above else low + reach
            reach *= 2
        else:
            level = (low + high) / 2
        outcome = yield level, code
        if not outcome.valid:
            continue
        if outcome.above:
            high = level
        else:
            low = level
        informed = any(math.isfinite(skew) for _, skew in points)
        misled = informed and outcome.above != (level > expected)
        if reach is None and (misled or not math.isfinite(outcome.skew)):
            reach = 0.95 * resolution
        points.append((level, outcome.skew))
        zero, gain, fitted = edge_zero(points, gain)
        if zero is not None:
            expected = zero + edge_offset
    zero, gain, fitted = edge_zero(points, gain)
    return {"low": low, "high": high, "gain": gain, "code": code, "probes": len(points),
            "edge_offset": (low + high) / 2 - zero if zero is not None else math.nan,
            "wide": high - low > closed, "never_above": high == start_high, "never_below": low == start_low,
            "last_above": outcome.above if points else False}


def step_code(offset):
    """A code near the one that will be used, at least two from the centre, to read the step at.

    Two codes at least, so that the shift is several times the edge times' scatter.
    """
    code = trim_code(offset, NOMINAL_STEP)
    if abs(code) < 2:
        code = 2 if offset < 0 else -2
    return code


def read_step(trip, tap, found):
    """Procedure that reads one comparator's step from its edge times at a second code.

    The probe sits where a nominal step would put the trip point at that code, so the edge-time
    difference is small and the time gain's error hardly reaches the step.
    """
    code = step_code(trip - tap)
    level = trip + code * NOMINAL_STEP
    outcome = yield level, code
    while not outcome.valid:
        outcome = yield level, code
    if not math.isfinite(outcome.skew):
        return math.nan
    offset = found["edge_offset"] if math.isfinite(found["edge_offset"]) else 0.0
    return (level - outcome.skew / found["gain"] + offset - trip) / code


def time_decisions(found):
    """Procedure of two conversions OVERDRIVE beyond the bracket, each on the side that flips the output.

    A conversion that does not count, the first at a new code, is repeated on the side that then
    flips the output.
    """
    timed = []
    last = found["last_above"]
    while len(timed) < 2:
        above = not last
        level = found["high"] + OVERDRIVE if above else found["low"] - OVERDRIVE
        outcome = yield level, found["code"]
        if outcome.valid:
            timed.append(outcome.cycle)
        last = outcome.above
    return timed


def check(searches, what):
    """Stop on a trip point that is not bracketed or that lies outside its search window."""
    wide = [k + 1 for k, found in enumerate(searches) if found["wide"]]
    if wide:
        raise CharacterisationError(f"{what}: comparators [{' '.join(map(str, wide))}] not bracketed "
                                    f"in {MAX_PROBES} conversions")
    never_above = [k + 1 for k, found in enumerate(searches) if found["never_above"]]
    never_below = [k + 1 for k, found in enumerate(searches) if found["never_below"]]
    if never_above or never_below:
        raise CharacterisationError(
            f"{what}: trip point above the search range for comparators [{' '.join(map(str, never_above))}]"
            f" and below it for [{' '.join(map(str, never_below))}]")


def search(array, codes, low, high, start, what, gain=None, resolution=RESOLUTION):
    """Brackets of the trip points of all comparators at once, each no wider than its resolution.

    Returns the brackets, the time gains and the offset of each trip point from its edge-time zero.
    """
    gain = [None] * COMPARATORS if gain is None else gain
    resolution = np.broadcast_to(np.asarray(resolution, dtype=float), (COMPARATORS,))
    procedures = [search_trip(int(codes[k]), low[k], high[k], start[k], gain[k], resolution=resolution[k])
                  for k in range(COMPARATORS)]
    searches = run(array, procedures)
    check(searches, what)
    return (np.array([found["low"] for found in searches]), np.array([found["high"] for found in searches]),
            np.array([found["gain"] for found in searches]), np.array([found["edge_offset"] for found in searches]))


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


def centre_and_step(tap, low, high):
    centre = yield from search_trip(0, low, high, tap)
    if centre["wide"] or centre["never_above"] or centre["never_below"]:
        return centre, math.nan
    step = yield from read_step((centre["low"] + centre["high"]) / 2, tap, centre)
    return centre, step


def trimmed_and_timed(code, low, high, start, gain=None, edge_offset=0.0):
    trimmed = yield from search_trip(code, low, high, start, gain, edge_offset)
    if trimmed["wide"] or trimmed["never_above"] or trimmed["never_below"]:
        return trimmed, []
    timed = yield from time_decisions(trimmed)
    return trimmed, timed


def typical_codes(centres, steps, taps):
    """Offsets at the centre code, steps and trim codes from the centre searches and the steps read."""
    check(centres, "tt trip point at the centre code")
    steps = np.array(steps, dtype=float)
    unread = [k + 1 for k in range(COMPARATORS) if not (math.isfinite(steps[k]) and steps[k] > 0)]
    if unread:
        raise CharacterisationError(f"no positive step read for comparators [{' '.join(map(str, unread))}]")
    offsets = np.array([(found["low"] + found["high"]) / 2 for found in centres]) - taps
    codes = np.array([trim_code(offset, step) for offset, step in zip(offsets, steps)])
    return {"taps": taps, "offsets": offsets, "steps": steps, "codes": codes,
            "gain": np.array([found["gain"] for found in centres]),
            "edge_offset": np.array([found["edge_offset"] for found in centres])}


def search_codes(array):
    """Offsets at the centre code, steps near the code needed, and the trim codes, at tt."""
    procedures = [centre_and_step(NOMINAL_TAPS[k], NOMINAL_TAPS[k] - SEARCH_HALF_WIDTH,
                                  NOMINAL_TAPS[k] + SEARCH_HALF_WIDTH) for k in range(COMPARATORS)]
    results = run(array, procedures)
    return typical_codes([centre for centre, _ in results], [step for _, step in results], array.taps)


def timed_results(array, codes, steps, searches, timed, folder, name):
    """Trimmed trip points, offsets referred back to the centre code, and decision times."""
    check(searches, f"{name} trip point at the trim codes")
    taps = array.taps
    trimmed = np.array([(found["low"] + found["high"]) / 2 for found in searches])

    # DECISION TIMES
    # Every edge of dk in a comparator's two timed conversions counts, whichever way it goes, and the
    # slowest is the decision time. A comparator with no edge in either has not decided in time.
    table = array.waveforms(os.path.join(folder, f"{name}_waveforms.txt"))
    outputs = [f"v(d{k})" for k in range(1, COMPARATORS + 1)]
    cycles = sorted({cycle for own in timed for cycle in own})
    edges = {cycle: np.array([decision_times(table, array.vdd, array.fall_time(cycle), direction, outputs)
                              for direction in (True, False)]) for cycle in cycles}
    decision = np.full(COMPARATORS, math.inf)
    for k in range(COMPARATORS):
        seen = [edge for cycle in timed[k] for edge in edges[cycle][:, k] if math.isfinite(edge)]
        if seen:
            decision[k] = max(seen)
    return {"taps": taps, "codes": codes, "trimmed": trimmed, "offsets": trimmed - codes * steps - taps,
            "steps": steps, "decision": decision, "cycles": array.cycle,
            "gain": np.array([found["gain"] for found in searches]),
            "edge_offset": np.array([found["edge_offset"] for found in searches])}


def characterise(array, codes, steps, folder, name, start=None, gain=None, edge_offset=None):
    """Trip point, offset and decision time of every comparator at the trim codes given.

    steps are those found at tt. The offsets at the centre code are referred back from the trimmed
    trip points with them, so the model's transitions at these codes are the trip points measured
    here whatever the step at this corner. start, gain and edge_offset come from an earlier search
    in the same run, where there is one.
    """
    codes = np.asarray(codes, dtype=int)
    if np.any(codes < CODE_MIN) or np.any(codes > CODE_MAX):
        raise CharacterisationError(f"trim codes outside {CODE_MIN} to {CODE_MAX}: {codes}")
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (COMPARATORS,) or not np.all(np.isfinite(steps)):
        raise CharacterisationError(f"{name}: one finite step a comparator is needed, not {steps}")
    start = NOMINAL_TAPS if start is None else start
    gain = [None] * COMPARATORS if gain is None else gain
    edge_offset = np.zeros(COMPARATORS) if edge_offset is None else np.nan_to_num(edge_offset)
    procedures = [trimmed_and_timed(int(codes[k]), NOMINAL_TAPS[k] - SEARCH_HALF_WIDTH,
                                    NOMINAL_TAPS[k] + SEARCH_HALF_WIDTH, start[k], gain[k], edge_offset[k])
                  for k in range(COMPARATORS)]
    results = run(array, procedures)
    return timed_results(array, codes, steps, [found for found, _ in results], [own for _, own in results],
                         folder, name)


def characterise_typical(array, folder, name):
    """Trim codes and the characterisation at those codes, in one run of a deck at tt.

    Each comparator goes on to its trimmed search as soon as its own step is read, so the
    comparators that close early fill the conversions that the slowest search takes.
    """
    def pipeline(k):
        low, high = NOMINAL_TAPS[k] - SEARCH_HALF_WIDTH, NOMINAL_TAPS[k] + SEARCH_HALF_WIDTH
        centre = yield from search_trip(0, low, high, NOMINAL_TAPS[k])
        if centre["wide"] or centre["never_above"] or centre["never_below"]:
            return centre, math.nan, centre, []

        # The decisions at the centre code are timed before the step is read, while the code has not
        # changed, so a comparator whose code comes out 0 needs no second search.
        timed = yield from time_decisions(centre)
        trip = (centre["low"] + centre["high"]) / 2
        step = yield from read_step(trip, NOMINAL_TAPS[k], centre)
        if not (math.isfinite(step) and step > 0):
            return centre, step, centre, timed
        code = trim_code(trip - NOMINAL_TAPS[k], step)
        if code == 0:
            return centre, step, centre, timed
        offset = centre["edge_offset"] if math.isfinite(centre["edge_offset"]) else 0.0
        trimmed, timed = yield from trimmed_and_timed(code, low, high, trip + code * step, centre["gain"], offset)
        return centre, step, trimmed, timed

    results = run(array, [pipeline(k) for k in range(COMPARATORS)])
    found = typical_codes([centre for centre, _, _, _ in results], [step for _, step, _, _ in results], array.taps)
    result = timed_results(array, found["codes"], found["steps"], [trimmed for _, _, trimmed, _ in results],
                           [timed for _, _, _, timed in results], folder, name)
    return found, result


def open_array(folder, name, header, netlist):
    inner = arbiter_inputs(netlist)
    deck = write_deck(folder, name, header, netlist, inner)
    session = Ngspice(deck, folder, os.path.join(folder, f"{name}.log"))
    session.command(OPERATING_POINT)
    return Array(session, inner)


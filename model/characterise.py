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
SEARCH_HALF_WIDTH = 0.032       # trip point around its tap, at any corner and code
TRIP_CYCLES = 6                 # 64 mV / 2^6, so each trip point is known to 0.5 mV
NOMINAL_STEP = 0.0022           # only picks the code at which the step is measured
STEP_LIMITS = (-0.001, 0.020)   # per code, every corner's step and a code boundary that barely moves
STEP_CYCLES = 6
LEAD = 0.020                    # the cycle before a timed decision sits this far on the other side
OVERDRIVE = 0.001               # decision times at 1 mV beyond the trip point's bracket
WIDE_OVERDRIVE = 0.003          # and at 3 mV


# SIMULATOR
# Source stepping finds the operating point at once, where gmin stepping spends half a minute failing.
# At the default reltol of 1e-3 the time step through the arbiter's race moves a trip point by up to
# 5 mV from one bisection to the next; at 3e-4 repeated bisections agree to 0.06 mV.
OPTIONS = "gminsteps=0 reltol=3e-4"


class CharacterisationError(Exception):
    pass


def write_deck(folder, name, header, netlist):
    """Deck of the fifteen slices on their ladder, each with its own input and trim pins."""
    saves = " ".join(["v(clk)", "v(vdd)"] + [f"v(tap{k})" for k in range(1, COMPARATORS + 1)] +
                     [f"v(d{k})" for k in range(1, COMPARATORS + 1)])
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


class Array:
    """The fifteen comparators of one deck, converting once a clock period."""

    def __init__(self, session):
        self.session = session
        self.levels = np.full(COMPARATORS, np.nan)
        self.codes = np.full(COMPARATORS, 99)
        self.cycle = 0
        self.taps = None
        self.vdd = None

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


def bisect(array, codes, low, high, cycles, what):
    """Brackets of the trip points of all comparators at once, each searched between its own low and high."""
    start_low, start_high = np.array(low, dtype=float), np.array(high, dtype=float)
    low, high = start_low.copy(), start_high.copy()
    for _ in range(cycles):
        middle = (low + high) / 2
        above = array.convert(middle, codes)
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    never_above = np.where(high == start_high)[0] + 1
    never_below = np.where(low == start_low)[0] + 1
    if len(never_above) or len(never_below):
        raise CharacterisationError(
            f"{what}: trip point above the search range for comparators [{' '.join(map(str, never_above))}]"
            f" and below it for [{' '.join(map(str, never_below))}]")
    return low, high


def step_code(offset):
    """A code near the one that will be used, at least two from the centre, to measure the step at.

    Two codes at least, because a single step across the sign boundary can be far from the others.
    """
    code = trim_code(offset, NOMINAL_STEP)
    if abs(code) < 2:
        code = 2 if offset < 0 else -2
    return code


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
    array.convert(NOMINAL_TAPS, centre)
    taps = array.taps
    trip = np.mean(bisect(array, centre, taps - SEARCH_HALF_WIDTH, taps + SEARCH_HALF_WIDTH, TRIP_CYCLES,
                          "tt trip point at the centre code"), axis=0)
    offsets = trip - taps
    measured = np.array([step_code(offset) for offset in offsets])
    low, high = step_window(trip, centre, measured)
    shifted = np.mean(bisect(array, measured, low, high, STEP_CYCLES, "tt trip point at the step code"), axis=0)
    steps = (shifted - trip) / measured
    codes = np.array([trim_code(offset, step) for offset, step in zip(offsets, steps)])
    return {"taps": taps, "offsets": offsets, "steps": steps, "codes": codes}


def characterise(array, codes, folder, name):
    """Trip point, offset, step and decision time of every comparator at the trim codes given."""
    codes = np.asarray(codes, dtype=int)
    if np.any(codes < CODE_MIN) or np.any(codes > CODE_MAX):
        raise CharacterisationError(f"trim codes outside {CODE_MIN} to {CODE_MAX}: {codes}")
    array.convert(NOMINAL_TAPS, codes)
    taps = array.taps
    below, above = bisect(array, codes, taps - SEARCH_HALF_WIDTH, taps + SEARCH_HALF_WIDTH, TRIP_CYCLES,
                          f"{name} trip point at the trim codes")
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

    # OFFSET AND STEP
    # The step comes from the trip point at a second code, the centre code where one is applied.
    other = np.array([0 if code != 0 else step_code(trip - tap)
                      for code, trip, tap in zip(codes, trimmed, taps)])
    low, high = step_window(trimmed, codes, other)
    shifted = np.mean(bisect(array, other, low, high, STEP_CYCLES, f"{name} trip point at the second code"), axis=0)
    steps = (trimmed - shifted) / (codes - other)
    centre_trip = np.where(codes != 0, shifted, trimmed)

    table = array.waveforms(os.path.join(folder, f"{name}_waveforms.txt"))
    outputs = [f"v(d{k})" for k in range(1, COMPARATORS + 1)]
    edges = np.array([decision_times(table, array.vdd, array.fall_time(cycle), direction, outputs)
                      for cycle in timed for direction in (True, False)])
    seen = np.where(np.isfinite(edges), edges, -math.inf).max(axis=0)
    decision = np.where(np.isfinite(seen), seen, math.inf)
    return {"taps": taps, "codes": codes, "trimmed": trimmed, "offsets": centre_trip - taps,
            "steps": steps, "decision": decision, "cycles": array.cycle}


def open_array(folder, name, header, netlist):
    deck = write_deck(folder, name, header, netlist)
    session = Ngspice(deck, folder, os.path.join(folder, f"{name}.log"))
    return Array(session)


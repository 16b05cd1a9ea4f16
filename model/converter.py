import math
import os

import numpy as np

from characterise import (COMPARATORS, FIRST_FALL, LINEAR_RANGE, LSB, OPERATING_POINT, OPTIONS, PERIOD,
                           READ_AFTER, CharacterisationError, arbiter_inputs, edge_nodes, edge_skews)
from ngspice_pipe import Ngspice
from trim import code_bits

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# SAMPLER
# Settled levels over the window, each after SETTLE_PERIODS periods with clk held high. The held
# node keeps 0.3 to 0.45 of its last value a track phase, and a held period tracks for two, so three
# leave about 1e-3 of a step.
SAMPLER_LEVELS = [0.780, 0.840, 0.900, 0.960, 1.020]
SETTLE_PERIODS = 3
HELD_FROM = 0.5e-9              # the held node is averaged from clk falling plus this

# SEARCH
# Each transition is first probed just below and just above its best estimate, which is the
# model's transition until a conversion has put that comparator's edge-time difference within
# LINEAR_RANGE of its zero. Probes that miss fall back to halving.
WINDOW = 0.008                  # halving starts within half an LSB of the estimate
RESOLUTION = 0.002              # each transition is bracketed to 2 mV, and judged at the far end
CLOSE = 0.4 * RESOLUTION        # first probes this far to either side of the estimate
MAX_CONVERSIONS = 80
INPUT_RANGE = (0.70, 1.10)


def write_deck(folder, name, header, netlist, inner):
    saves = " ".join(["v(clk)", "v(xadc.vhold)"] + [f"v(d{k})" for k in range(1, COMPARATORS + 1)] +
                     edge_nodes("xadc.xslice{k}." + inner))
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as deck:
        deck.write(f"outskew converter, {name}\n")
        deck.write(f".include {header}\n")
        deck.write(f".include {netlist}\n")
        deck.write(f".include {ROOT}/netlist/outskew_slice.spice\n")
        deck.write(f".include {ROOT}/netlist/outskew_adc.spice\n")
        deck.write(f".include {ROOT}/bench/agreement.inc\n")
        deck.write(f".include {ROOT}/bench/encoder_loads.inc\n")
        deck.write(f".options {OPTIONS}\n")
        deck.write(f".save {saves}\n")
        deck.write(".end\n")
    return path


class Converter:
    """The transistor converter, converting once a period, paused between conversions."""

    def __init__(self, session, codes, window, inner="xcomp."):
        self.session = session
        self.inner = inner          # path of the arbiter's inputs inside a slice
        self.codes = [int(code) for code in codes]
        self.window = window        # end of the held-node average, from clk falling
        self.period = None
        self.level = None
        self.vdd = None
        self.held = []              # average held node of every conversion
        self.counts = []            # ones among d1 to d15 of every conversion
        self.levels = []
        self.skews = []             # edge-time differences of every conversion

    def read_time(self, period):
        return FIRST_FALL + period * PERIOD + READ_AFTER

    def run_to(self, period):
        self.session.command(f"stop when time > {self.read_time(period):.4e}")
        self.session.command("resume")
        self.session.command("delete all")

    def convert(self, level, settle=0):
        if self.period is None:
            self.vdd = self.session.values(["@vdd[dc]"])[0]
            for k, code in enumerate(self.codes, start=1):
                for bit, value in enumerate(code_bits(code)):
                    self.session.command(f"alter vtrim{k}_{bit} dc = {value * self.vdd:.6f}")
            self.session.command(f"alter vlevel dc = {level:.9f}")
            self.period = 0
            self.session.command(f"stop when time > {self.read_time(0):.4e}")
            self.session.command(f"tran 20p {400 * PERIOD:.4e} 0 0.1n")
            self.session.command("delete all")
        else:
            self.session.command(f"alter vlevel dc = {level:.9f}")
            if settle:
                # clk is high here and the pulse too, so holding it high adds no edge
                self.session.command("alter vhold dc = 1")
                self.run_to(self.period + settle)
                self.session.command("alter vhold dc = 0")
                self.period += settle
            self.period += 1
            self.run_to(self.period)
        fall = FIRST_FALL + self.period * PERIOD
        self.session.command(f"meas tran held avg v(xadc.vhold) from={fall + HELD_FROM:.4e} "
                             f"to={fall + self.window:.4e}")
        values = self.session.values(["held"] + [f"v(d{k})[length(time)-1]" for k in range(1, COMPARATORS + 1)])
        self.held.append(values[0])
        self.counts.append(int(sum(value > self.vdd / 2 for value in values[1:])))
        self.levels.append(level)
        self.skews.append(edge_skews(self.session, "xadc.xslice{k}." + self.inner, fall, self.vdd))
        return values[0], self.counts[-1]


def sampler_fit(levels, held):
    """Gain, offset and largest residual of the straight line through settled held values."""
    if len(levels) != len(held) or len(levels) < 2:
        raise CharacterisationError("the sampler needs at least two settled levels")
    gain, offset = np.polyfit(levels, held, 1)
    residual = np.max(np.abs(np.polyval([gain, offset], levels) - np.array(held)))
    if not gain > 0:
        raise CharacterisationError(f"sampler gain {gain} is not positive")
    return gain, offset, residual


def memory_share(settled_from, settled_to, held_after):
    """Share of the last held value left after one track phase towards a new level."""
    if settled_from == settled_to:
        raise CharacterisationError("a memory step needs two different levels")
    return (held_after - settled_to) / (settled_from - settled_to)


def brackets(held, counts):
    """For each transition k, the highest held value read below it and the lowest read at or above it.

    A transition whose two bounds cross (the converter read both codes at one level) is returned
    with its bounds in order, and so counts as found to within the crossing.
    """
    held = np.asarray(held, dtype=float)
    counts = np.asarray(counts)
    result = []
    for k in range(1, COMPARATORS + 1):
        below = held[counts < k]
        above = held[counts >= k]
        low = below.max() if len(below) else None
        high = above.min() if len(above) else None
        if low is not None and high is not None and low > high:
            low, high = high, low
        result.append((low, high))
    return result


def estimates(held, skews, gain, edge_offset, predicted):
    """Held value of each transition from the nearest edge-time difference of its comparator, else predicted.

    A comparator's zero is held - skew / gain, and its trip point lies edge_offset above that zero,
    both from the characterisation at this corner. Only differences within LINEAR_RANGE of the zero
    are used. predicted, gain and edge_offset are in comparator order.
    """
    result = np.array(predicted, dtype=float)
    nearest = np.full(COMPARATORS, math.inf)
    for value, row in zip(held, skews):
        for k in range(COMPARATORS):
            if not (math.isfinite(row[k]) and math.isfinite(gain[k]) and gain[k] > 0):
                continue
            distance = abs(row[k] / gain[k])
            if distance <= LINEAR_RANGE and distance < nearest[k]:
                nearest[k] = distance
                result[k] = value - row[k] / gain[k] + (edge_offset[k] if math.isfinite(edge_offset[k]) else 0.0)
    # transition k is the k-th trip point from the bottom
    return np.sort(result)


def next_target(bounds, guesses, tried):
    """Held value to probe next for the lowest transition still wider than RESOLUTION, or None.

    tried maps each (transition, side) already probed close to its estimate to the estimate then,
    and is added to. A side is probed again once the estimate has moved by half of CLOSE.
    """
    for k, ((low, high), guess) in enumerate(zip(bounds, guesses)):
        if low is not None and high is not None and high - low <= RESOLUTION:
            continue
        floor = -math.inf if low is None else low
        ceiling = math.inf if high is None else high
        for side, target in ((-1, guess - CLOSE), (1, guess + CLOSE)):
            earlier = tried.get((k, side))
            if (earlier is None or abs(guess - earlier) > CLOSE / 2) and floor < target < ceiling:
                tried[(k, side)] = guess
                return target
        start, stop = max(floor, guess - WINDOW), min(ceiling, guess + WINDOW)
        if ceiling - floor > 2 * WINDOW and start < stop:
            return (start + stop) / 2
        if low is None:
            return ceiling - WINDOW
        if high is None:
            return floor + WINDOW
        return (low + high) / 2
    return None


def level_for(target, previous_held, memory, levels, settled):
    """Input that brings the held node to target, after a held value of previous_held."""
    level = input_level((target - memory * previous_held) / (1 - memory), levels, settled)
    return min(INPUT_RANGE[1], max(INPUT_RANGE[0], level))


def input_level(held, levels, settled):
    """Input whose settled held value is held, interpolated between the measured settled points."""
    order = np.argsort(levels)
    levels, settled = np.asarray(levels)[order], np.asarray(settled)[order]
    if np.any(np.diff(settled) <= 0):
        raise CharacterisationError("the settled held values do not rise with the input")
    if held <= settled[0]:
        index = 0
    elif held >= settled[-1]:
        index = len(levels) - 2
    else:
        index = int(np.searchsorted(settled, held)) - 1
    slope = (levels[index + 1] - levels[index]) / (settled[index + 1] - settled[index])
    return levels[index] + slope * (held - settled[index])


def measure(converter, predicted, time_gain, edge_offset):
    """Sampler figures and the fifteen transitions of the converter, each as an input bracket.

    predicted holds the model's trip points, and time_gain and edge_offset the time gains and the trip
    points less their edge-time zeros, all in comparator order.
    """
    # The first conversion starts from the operating point, where the sense stages' floating nodes
    # are not at their working levels and their kick leaves the held node 31 mV low at tt, so every
    # settled level, the first too, comes after SETTLE_PERIODS periods of tracking.
    converter.convert(SAMPLER_LEVELS[0])
    settled = []
    for level in SAMPLER_LEVELS:
        held, _ = converter.convert(level, settle=SETTLE_PERIODS)
        settled.append(held)
    gain, offset, residual = sampler_fit(SAMPLER_LEVELS, settled)
    held_after, _ = converter.convert(SAMPLER_LEVELS[0])
    memory = memory_share(settled[-1], settled[0], held_after)

    # The held value that each input gives can differ from the settled line and the memory, for
    # example by the comparators' kicks at that level, so each conversion aims off by what the
    # last one missed by.
    tried = {}
    miss = 0.0
    while len(converter.held) < MAX_CONVERSIONS:
        guesses = estimates(converter.held, converter.skews, time_gain, edge_offset, predicted)
        target = next_target(brackets(converter.held, converter.counts), guesses, tried)
        if target is None:
            break
        aim = target - miss
        held, _ = converter.convert(level_for(aim, converter.held[-1], memory, SAMPLER_LEVELS, settled))
        miss = held - aim

    transitions = []
    for k, (low, high) in enumerate(brackets(converter.held, converter.counts), start=1):
        if low is None or high is None:
            raise CharacterisationError(f"transition {k} not bracketed in {MAX_CONVERSIONS} conversions")
        transitions.append((input_level(low, SAMPLER_LEVELS, settled),
                            input_level(high, SAMPLER_LEVELS, settled)))
    return {"gain": gain, "offset": offset, "memory": memory, "fit_residual": residual,
            "settled": settled, "transitions": transitions, "conversions": len(converter.held),
            "widest": max(high - low for low, high in transitions)}


def largest_gap(transistor, model):
    """Largest distance in LSB from a model transition to either end of the transistor bracket."""
    if len(transistor) != COMPARATORS or len(model) != COMPARATORS:
        raise CharacterisationError("fifteen transitions are needed on both sides")
    gaps = [max(abs(low - level), abs(high - level)) for (low, high), level in zip(transistor, model)]
    return max(gaps) / LSB, gaps


def open_converter(folder, name, header, netlist, codes, window):
    inner = arbiter_inputs(netlist)
    deck = write_deck(folder, name, header, netlist, inner)
    session = Ngspice(deck, folder, os.path.join(folder, f"{name}.log"))
    session.command(OPERATING_POINT)
    return Converter(session, codes, window, inner)

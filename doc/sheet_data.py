import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import ramp_post  # noqa: E402

TRIM_TAPS = [1, 8, 15]
TRIM_CODES = list(range(-8, 8))
WINDOW = (0.772, 1.028)
STEP_MIN_V = 0.2               # the full-window step of the ramp's tail, 256 mV
LEVEL_MATCH_V = 1e-3           # sampled inputs this close count as one level


class SheetError(Exception):
    pass


# FIGURES PRINTED AS NAME = NUMBER

def read_figures(path, names):
    """Last value printed under each name; every name must be there and parse."""
    if not os.path.isfile(path):
        raise SheetError(f"no log at {path}")
    found = {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
            if not match or match.group(1) not in names:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise SheetError(f"{path}:{number}: {match.group(1)} is not a number: '{line.strip()}'")
            if not math.isfinite(value):
                raise SheetError(f"{path}:{number}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SheetError(f"{path}: not printed: {' '.join(missing)}")
    return found


# TRIP POINTS OF THE TRIM BENCH

def trip_table(path):
    """Trip points in mV from the trim bench's 'print trip1 trip8 trip15', by tap, codes -8 to 7."""
    if not os.path.isfile(path):
        raise SheetError(f"no log at {path}")
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    names = [f"trip{tap}" for tap in TRIM_TAPS]
    starts = [number for number, line in enumerate(lines)
              if line.split()[:1] == ["Index"] and all(name in line.split() for name in names)]
    if not starts:
        raise SheetError(f"{path}: no table headed 'Index' with columns {' '.join(names)}")
    header = lines[starts[-1]].split()
    columns = [header.index(name) for name in names]
    rows = {}
    for number in range(starts[-1] + 1, len(lines)):
        fields = lines[number].split()
        if not fields or set(lines[number].strip()) == {"-"}:
            continue
        if not fields[0].isdigit():
            break
        if len(fields) != len(header):
            raise SheetError(f"{path}:{number + 1}: {len(fields)} fields, the table has {len(header)}")
        try:
            rows[int(fields[0])] = [float(fields[column]) for column in columns]
        except ValueError:
            raise SheetError(f"{path}:{number + 1}: not a number in '{lines[number].strip()}'")
        if len(rows) == len(TRIM_CODES):
            break
    if sorted(rows) != list(range(len(TRIM_CODES))):
        raise SheetError(f"{path}: the trip table holds rows {sorted(rows)}, not 0 to {len(TRIM_CODES) - 1}")
    return {tap: [rows[index][column] for index in range(len(TRIM_CODES))]
            for column, tap in enumerate(TRIM_TAPS)}


# RAMP TRANSFER CURVE

def ramp_codes(path):
    """Codes of the ramp conversions from the ramp's post log."""
    if not os.path.isfile(path):
        raise SheetError(f"no post log at {path}")
    with open(path, errors="replace") as handle:
        lines = [line for line in handle if line.startswith("codes:")]
    if len(lines) != 1:
        raise SheetError(f"{path}: {len(lines)} 'codes:' lines, expected one")
    try:
        codes = [int(field) for field in lines[0].split()[1:]]
    except ValueError:
        raise SheetError(f"{path}: a code is not an integer")
    if not codes:
        raise SheetError(f"{path}: no codes")
    return codes


def sampling_instants(table):
    time = table["time"]
    half = 0.5 * float(np.median(table["v(vdd)"]))
    return (ramp_post.crossings(time, table["v(clksrc)"], half, rising=True),
            ramp_post.crossings(time, table["v(clksrc)"], half, rising=False))


def ramp_levels(table):
    """Sampled input of every ramp conversion that the post script reads, in its order."""
    time = table["time"]
    rises, falls = sampling_instants(table)
    levels = []
    for rise in rises:
        if rise + ramp_post.READ_MARGIN > time[-1]:
            continue
        if int(round(float(np.interp(rise, time, table["v(phase)"])))) != ramp_post.PHASE_RAMP:
            continue
        before = falls[falls < rise]
        if len(before) == 0:
            raise SheetError(f"ramp read at {rise * 1e9:.2f} ns has no sampling instant before it")
        levels.append(float(np.interp(before[-1], time, table["v(vsrc)"])))
    return np.array(levels)


def transfer_curve(table, codes):
    levels = ramp_levels(table)
    if len(levels) != len(codes):
        raise SheetError(f"{len(codes)} codes in the post log against {len(levels)} ramp conversions in the table")
    return levels, np.array(codes)


# SAMPLER MEMORY

def memory_coefficient(table):
    """a of held[n] = (1 - a) settled[n] + a held[n-1], from the first full-window step inside the window.

    The held node is read at the sampling instant before the step (h0) and at the first and third after
    it (h1, h3). For the first-order recursion (h1 - h3) / (h0 - h3) = a (1 + a) / (1 + a + a^2),
    whatever the sampler's gain and pedestal, and that is solved for a.
    """
    time = table["time"]
    _, falls = sampling_instants(table)
    inputs = np.interp(falls, time, table["v(vsrc)"])
    held = np.interp(falls, time, table["v(xadc.vhold)"])
    inside = (inputs >= WINDOW[0] - LEVEL_MATCH_V) & (inputs <= WINDOW[1] + LEVEL_MATCH_V)
    for n in range(1, len(falls) - 2):
        step = inputs[n] - inputs[n - 1]
        if not (inside[n - 1] and inside[n]) or abs(step) < STEP_MIN_V:
            continue
        if max(abs(inputs[n + 1] - inputs[n]), abs(inputs[n + 2] - inputs[n])) > LEVEL_MATCH_V:
            continue
        before, first, third = held[n - 1], held[n], held[n + 2]
        if abs(third - before) < 0.5 * abs(step):
            raise SheetError(f"held node moved {(third - before) * 1e3:.1f} mV for a {abs(step) * 1e3:.0f} mV "
                             f"step at {falls[n] * 1e9:.1f} ns")
        ratio = (first - third) / (before - third)
        if not 0 <= ratio < 2 / 3:
            raise SheetError(f"held node at {falls[n] * 1e9:.1f} ns is {ratio:.4f} of the step from its final "
                             "value, which no first-order memory gives")
        low, high = 0.0, 1.0
        for _ in range(60):
            middle = (low + high) / 2
            if middle * (1 + middle) / (1 + middle + middle ** 2) < ratio:
                low = middle
            else:
                high = middle
        return float((low + high) / 2), float(falls[n])
    raise SheetError("no full-window step held for three sampling instants inside the window")


def memory_response(coefficient, rate_hz, frequencies_hz):
    """Pole of held/settled as an equivalent continuous pole, and gain and phase at each frequency."""
    if not 0 < coefficient < 1:
        raise SheetError(f"memory coefficient {coefficient} is outside 0 to 1")
    pole_hz = -math.log(coefficient) * rate_hz / (2 * math.pi)
    points = []
    for frequency in frequencies_hz:
        z = np.exp(-2j * math.pi * frequency / rate_hz)
        response = (1 - coefficient) / (1 - coefficient * z)
        points.append((frequency, float(abs(response)), float(np.degrees(np.angle(response)))))
    return pole_hz, points


# ENCODER CLOCK TO CODE

def load_columns(path, names):
    try:
        return ramp_post.load_table(path, names)
    except ramp_post.RampError as error:
        raise SheetError(str(error))


def clock_to_code(table, bits=4):
    """Longest delay from a clk rise to a change of any code bit that follows it."""
    time = table["time"]
    half = 0.5 * float(np.max(table["v(clk)"]))
    rises = ramp_post.crossings(time, table["v(clk)"], half, rising=True)
    delays = []
    for bit in range(bits):
        wave = table[f"v(code{bit})"]
        for rising in (True, False):
            for change in ramp_post.crossings(time, wave, half, rising):
                before = rises[rises < change]
                if len(before):
                    delays.append(change - before[-1])
    if not delays:
        raise SheetError("no code bit changes after a clk rise")
    return float(max(delays)), len(delays)


# LINEARITY SAMPLES

def linearity_samples(folder, corner):
    """(dnl_lsb, inl_lsb) of every sample of the linearity bench at one corner, in sample order.

    signoff runs each sample in CORNER_sample_N under the bench's folder, and the command's output
    is its command.log.
    """
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)$")
    numbered = []
    for name in os.listdir(folder) if os.path.isdir(folder) else []:
        match = pattern.match(name)
        if match:
            numbered.append((int(match.group(1)), os.path.join(folder, name, "command.log")))
    paths = [path for _, path in sorted(numbered)]
    if not paths:
        raise SheetError(f"no {corner}_sample_N folder under {folder}")
    samples = []
    for path in paths:
        figures = read_figures(path, ["dnl_lsb", "inl_lsb"])
        samples.append((figures["dnl_lsb"], figures["inl_lsb"]))
    return samples

"""Synthetic waveform tables in the layout that bench/ramp.sp writes, for the ramp post script's tests."""

import bisect

import numpy as np

PERIOD = 10e-9
EDGE = 0.1e-9
DECISION = 3e-9
VDD = 1.8
RAMP_START, RAMP_STEP, RAMP_POINTS = 0.70, 0.002, 201

# conversion index: input level and the phase at its read instant, as in bench/ramp.sp
TAIL = {203: (0.0, 2), 204: (VDD, 2), 205: (0.772, 2), 206: (1.028, 4), 212: (0.70, 0),
        213: (1.028, 2), 214: (0.70, 0), 220: (0.908, 0), 221: (0.860, 2)}
STOP_HIGH = (2067.5e-9, 2121.5e-9)
STOP_LOW = (2142.5e-9, 2196.5e-9)
HOLD_WINDOWS = [(2068.5e-9, 2121.5e-9), (2147.5e-9, 2196.5e-9)]


def ideal_bits(vin, shift=0.0):
    taps = 0.772 + 0.016 * np.arange(1, 16)
    return vin - shift > taps


def schedule():
    """(sampling instant, input, phase at read) for every conversion that is clocked."""
    conversions = []
    for k in range(222):
        fall = 2e-9 + k * PERIOD
        if STOP_HIGH[0] < fall < STOP_HIGH[1]:
            continue
        if k < 2:
            level, phase = RAMP_START, 0
        elif k < 2 + RAMP_POINTS:
            level, phase = RAMP_START + RAMP_STEP * (k - 2), 1
        elif k in TAIL:
            level, phase = TAIL[k]
        else:
            continue
        conversions.append((fall, level, phase))
    return conversions


def make_table(path, converter=ideal_bits, settle_error=0.0, garble=False, drop_column=None):
    """Write a sparse piecewise-linear table; the post script interpolates between rows."""
    conversions = schedule()
    stop = 2218e-9
    times = {0.0, stop}
    for k in range(222):
        for edge in (2e-9 + k * PERIOD, 7e-9 + k * PERIOD):
            times.update({edge - EDGE / 2, edge + EDGE / 2})
    for fall, _, _ in conversions:
        times.update({fall + DECISION, fall + DECISION + EDGE, fall - 5e-9 + 0.1e-9, fall - 5e-9 + 0.2e-9})
    for start, end in HOLD_WINDOWS:
        times.update({start - 1e-12, start + 1e-12, end - 1e-12, end + 1e-12})
    times.update({22.5e-9 - 1e-12, 22.5e-9 + 1e-12, 2032.5e-9 - 1e-12, 2032.5e-9 + 1e-12})
    time = np.array(sorted(t for t in times if 0 <= t <= stop))

    def clock(t):
        if STOP_HIGH[0] <= t <= STOP_HIGH[1]:
            return VDD
        if STOP_LOW[0] <= t <= STOP_LOW[1]:
            return 0.0
        phase = (t - 2e-9) % PERIOD
        if phase < EDGE / 2 or phase > PERIOD - EDGE / 2:
            distance = phase if phase < EDGE / 2 else phase - PERIOD
            return VDD * (0.5 - distance / EDGE)
        if phase < 5e-9 - EDGE / 2:
            return 0.0
        if phase < 5e-9 + EDGE / 2:
            return VDD * (0.5 + (phase - 5e-9) / EDGE)
        return VDD

    applied = [fall - 4.9e-9 for fall, _, _ in conversions]
    decided = [fall + DECISION + EDGE for fall, _, _ in conversions]

    def input_level(t):
        index = bisect.bisect_right(applied, t) - 1
        level = conversions[index][1] if index >= 0 else RAMP_START
        if 2150e-9 <= t < 2197.1e-9:
            level = 1.028
        return level

    def phase_marker(t):
        marks = [(22.5, 1), (2032.5, 2), (2062.5, 4), (2068.5, 3), (2121.5, 0), (2132.5, 2), (2138.5, 0),
                 (2147.5, 3), (2196.5, 2), (2198.5, 0), (2212.5, 2)]
        value = 0
        for start, mark in marks:
            if t > start * 1e-9:
                value = mark
        return value

    def outputs(t):
        index = bisect.bisect_right(decided, t) - 1
        return converter(conversions[index][1]) if index >= 0 else np.zeros(15, dtype=bool)

    names = ["time", "v(clksrc)", "v(vsrc)", "v(phase)", "v(vdd)", "v(xadc.vhold)"] + \
        [f"v(d{k})" for k in range(1, 16)]
    if drop_column:
        names.remove(drop_column)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row, t in enumerate(time):
            vin = input_level(t)
            values = {"time": t, "v(clksrc)": clock(t), "v(vsrc)": vin, "v(phase)": phase_marker(t),
                      "v(vdd)": VDD, "v(xadc.vhold)": vin + settle_error}
            for k, bit in enumerate(outputs(t), start=1):
                values[f"v(d{k})"] = VDD if bit else 0.0
            fields = [f"{values[name]:.9e}" for name in names]
            if garble and row == len(time) // 2:
                fields[3] = "nan?"
            handle.write(" ".join(fields) + "\n")

import bisect

import numpy as np

PERIOD = 10e-9
EDGE = 0.1e-9
DECISION = 3e-9
CODE_DELAY = 0.6e-9   # code changes this long after the clk rise that follows the capture
VDD = 1.8
RAMP_START, RAMP_STEP, RAMP_POINTS = 0.748, 0.002, 153

# tail conversions relative to the first one after the ramp: input level and phase at the read, as in bench/ramp.sp
T0 = (RAMP_POINTS + 2) * PERIOD
TAIL = {0: (VDD, 0), 1: (VDD, 0), 2: (VDD, 2), 3: (0.0, 0), 4: (0.0, 0), 5: (0.0, 2),
        6: (0.772, 0), 7: (0.772, 0), 8: (0.772, 2), 9: (1.028, 4), 10: (1.028, 0), 11: (1.028, 5),
        17: (0.70, 0), 18: (0.70, 0), 19: (0.70, 0), 20: (0.70, 2), 21: (0.70, 2),
        27: (0.860, 0), 28: (0.860, 0), 29: (0.860, 2)}
STOP_HIGH = (T0 + 117.5e-9, T0 + 171.5e-9)
STOP_LOW = (T0 + 212.5e-9, T0 + 266.5e-9)
HOLD_WINDOWS = [(T0 + 118.5e-9, T0 + 171.5e-9), (T0 + 217.5e-9, T0 + 266.5e-9)]
MARKS = [(22.5e-9, 1)] + [(T0 + at * 1e-9, mark) for at, mark in
                          [(2.5, 0), (22.5, 2), (28.5, 0), (52.5, 2), (58.5, 0), (82.5, 2), (88.5, 4), (98.5, 0),
                           (112.5, 5), (118.5, 3), (171.5, 0), (202.5, 2), (208.5, 0), (217.5, 3), (266.5, 2),
                           (268.5, 0), (292.5, 2), (298.5, 0)]]
STOP = T0 + 310e-9


def ideal_bits(vin, shift=0.0):
    taps = 0.772 + 0.016 * np.arange(1, 16)
    return vin - shift > taps


def majority_encoder(bits):
    padded = np.concatenate([[True], bits, [False]]).astype(int)
    return int(np.sum(padded[:-2] + padded[1:-1] + padded[2:] >= 2))


def stopped(t):
    return STOP_HIGH[0] < t < STOP_HIGH[1] or STOP_LOW[0] < t < STOP_LOW[1]


def clock_rises():
    count = int((STOP - 7e-9) / PERIOD) + 1
    return [7e-9 + k * PERIOD for k in range(count) if not stopped(7e-9 + k * PERIOD)]


def schedule():
    """(sampling instant, input, phase at read) for every conversion that is clocked."""
    conversions = []
    for k in range(2 + RAMP_POINTS + 30):
        fall = 2e-9 + k * PERIOD
        if stopped(fall):
            continue
        if k < 2:
            level, phase = RAMP_START, 0
        elif k < 2 + RAMP_POINTS:
            level, phase = RAMP_START + RAMP_STEP * (k - 2), 1
        elif k - 2 - RAMP_POINTS in TAIL:
            level, phase = TAIL[k - 2 - RAMP_POINTS]
        else:
            continue
        conversions.append((fall, level, phase))
    return conversions


def make_table(path, converter=ideal_bits, encoder=majority_encoder, settle_error=0.0, garble=False,
               drop_column=None, forget_at=None, input_current=0.0, unknown_code_at=None, extra_latency=0):
    # settle_error: held minus input at every sampling instant
    # forget_at: time from which the outputs read zero until the next decision, as a lost hold would
    # encoder: the code that the encoder gives for the dk captured at a clk rise
    # unknown_code_at: time from which code[0] sits at half of vdd until the next code
    # extra_latency: clk rises that the code lags beyond the encoder's own one
    """Write a sparse piecewise-linear table; the post script interpolates between rows."""
    conversions = schedule()
    rises = clock_rises()
    stop = STOP
    times = {0.0, stop}
    for k in range(int((STOP - 2e-9) / PERIOD) + 1):
        for edge in (2e-9 + k * PERIOD, 7e-9 + k * PERIOD):
            times.update({edge - EDGE / 2, edge + EDGE / 2})
    for fall, _, _ in conversions:
        times.update({fall + DECISION, fall + DECISION + EDGE, fall - 5e-9 + 0.1e-9, fall - 5e-9 + 0.2e-9})
    coded = [rise + CODE_DELAY for rise in rises[1:]]
    for at in coded:
        times.update({at, at + EDGE})
    for at, _ in MARKS:
        times.update({at - 1e-12, at + 1e-12})
    times.update({T0 + 220e-9, T0 + 220.1e-9})
    if forget_at is not None:
        times.update({forget_at - 1e-12, forget_at})
    if unknown_code_at is not None:
        times.update({unknown_code_at - 1e-12, unknown_code_at})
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
        if T0 + 220e-9 <= t < T0 + 267.1e-9:
            level = 1.028
        return level

    def phase_marker(t):
        value = 0
        for start, mark in MARKS:
            if t > start:
                value = mark
        return value

    def outputs(t):
        index = bisect.bisect_right(decided, t) - 1
        if forget_at is not None and forget_at <= t and (index < 0 or decided[index] < forget_at):
            return np.zeros(15, dtype=bool)
        return converter(conversions[index][1]) if index >= 0 else np.zeros(15, dtype=bool)

    # code k comes from the dk captured at rise k and appears after rise k + 1
    codes = [encoder(outputs(rise)) for rise in rises[:-1]]
    codes = [0] * extra_latency + codes[:len(codes) - extra_latency]
    done = [at + EDGE for at in coded]

    def code_bits(t):
        index = bisect.bisect_right(done, t) - 1
        code = codes[index] if index >= 0 else 0
        levels = [VDD if code >> bit & 1 else 0.0 for bit in range(4)]
        if unknown_code_at is not None and unknown_code_at <= t and (index < 0 or done[index] < unknown_code_at):
            levels[0] = VDD / 2
        return levels

    names = ["time", "v(clksrc)", "v(vsrc)", "v(vin)", "v(phase)", "v(vdd)", "v(xadc.vhold)"] + \
        [f"v(d{k})" for k in range(1, 16)] + [f"v(code{bit})" for bit in range(4)]
    if drop_column:
        names.remove(drop_column)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row, t in enumerate(time):
            vin = input_level(t)
            values = {"time": t, "v(clksrc)": clock(t), "v(vsrc)": vin, "v(vin)": vin - 1e3 * input_current, "v(phase)": phase_marker(t),
                      "v(vdd)": VDD, "v(xadc.vhold)": vin + settle_error}
            for k, bit in enumerate(outputs(t), start=1):
                values[f"v(d{k})"] = VDD if bit else 0.0
            for bit, level in enumerate(code_bits(t)):
                values[f"v(code{bit})"] = level
            fields = [f"{values[name]:.9e}" for name in names]
            if garble and row == len(time) // 2:
                fields[3] = "nan?"
            handle.write(" ".join(fields) + "\n")

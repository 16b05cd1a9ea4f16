import numpy as np

PERIOD = 10e-9
VDD = 1.8
EDGE = 100e-12


def clock(time):
    """clk falls at 2 ns + k*10 ns and rises 5 ns later, 100 ps edges."""
    phase = (time - 2e-9) % PERIOD
    falling = np.clip(0.5 - phase / EDGE, 0, 1)
    rising = np.clip(0.5 + (phase - PERIOD / 2) / EDGE, 0, 1)
    next_fall = np.clip(0.5 + (PERIOD - phase) / EDGE, 0, 1)
    return VDD * np.select([phase < PERIOD / 4, phase < 3 * PERIOD / 4], [falling, rising], next_fall)


def sampler_table(levels, coefficient, offset=0.0, gain=1.0):
    """vsrc steps through levels, one a conversion; the held node follows the first-order recursion."""
    count = len(levels)
    time = np.arange(0, (count + 1) * PERIOD, 10e-12)
    held = []
    previous = gain * levels[0] + offset
    for level in levels:
        previous = (1 - coefficient) * (gain * level + offset) + coefficient * previous
        held.append(previous)
    # conversion k is sampled at 2 ns + k*10 ns; its level is applied at the rise before
    index = np.clip(np.floor((time + 3e-9) / PERIOD).astype(int), 0, count - 1)
    return {"time": time, "v(clksrc)": clock(time), "v(vsrc)": np.array(levels)[index],
            "v(xadc.vhold)": np.array(held)[index], "v(vdd)": np.full(time.shape, VDD),
            "v(phase)": np.zeros(time.shape)}


def code_table(changes, bits=4, length=100e-9):
    """clk as above and code bits that change at the given (bit, time) pairs, 100 ps edges."""
    time = np.arange(0, length, 10e-12)
    table = {"time": time, "v(clk)": clock(time)}
    for bit in range(bits):
        wave = np.zeros(time.shape)
        level = 0.0
        for changed_bit, at in sorted(changes, key=lambda change: change[1]):
            if changed_bit != bit:
                continue
            target = VDD - level
            edge = np.clip((time - at) / 100e-12 + 0.5, 0, 1)
            wave = np.where(time >= at - 50e-12, level + (target - level) * edge, wave)
            level = target
        table[f"v(code{bit})"] = wave
    return table


TRIP_LOG = """Circuit: outskew comparator trim code sweep on taps 1, 8 and 15

                                   outskew comparator trim code sweep
                                   Transient Analysis
--------------------------------------------------------------------------------
Index   trip1           trip8           trip15
--------------------------------------------------------------------------------
{rows}
span_negative_tap1_mv = 30.1
"""


def trip_log(trips):
    rows = "\n".join(f"{index}\t{trips[1][index]:.6e}\t{trips[8][index]:.6e}\t{trips[15][index]:.6e}"
                     for index in range(16))
    return TRIP_LOG.format(rows=rows)

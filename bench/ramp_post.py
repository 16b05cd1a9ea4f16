import os
import sys

import numpy as np

TAP_BOTTOM = 0.772
LSB = 0.016
TRANSITIONS = 15
SOURCE_OHM = 1e3               # vin is driven through this from vsrc
CODE_BITS = 4
READ_MARGIN = 0.25e-9          # d[15:1] read this long before and after clk rises
CODE_READ_DELAY = 2.5e-9       # code read this long after the rise that follows the capture
HOLD_SAMPLE_PERIOD = 5e-9      # outputs sampled this often during a clock stop
COLUMNS = ["v(clksrc)", "v(vsrc)", "v(vin)", "v(phase)", "v(vdd)", "v(xadc.vhold)"] + \
    [f"v(d{k})" for k in range(1, TRANSITIONS + 1)] + [f"v(code{bit})" for bit in range(CODE_BITS)]

# Lines that ngspice or Icarus print when the encoder's co-simulation did not start, after which
# code[3:0] would sit at zero without an error.
COSIM_FAILURES = ["Unable to open input file", "mismatched XSPICE/co-simulator", "d_cosim failed",
                  "Cannot open shared library", "Icarus shim failed"]

PHASE_IDLE, PHASE_RAMP, PHASE_RANGE, PHASE_HOLD, PHASE_STEP, PHASE_SETTLED = 0, 1, 2, 3, 4, 5


class RampError(Exception):
    pass


def ideal_code(vin):
    taps = TAP_BOTTOM + LSB * np.arange(1, TRANSITIONS + 1)
    return int(np.sum(vin > taps))


def load_table(path, columns=COLUMNS):
    """Columns of an ngspice wrdata table by name, with time, which must increase."""
    if not os.path.isfile(path):
        raise RampError(f"no waveform table at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if "time" not in header:
            raise RampError(f"{path}: first line is not a header with 'time'")
        missing = [name for name in columns if name not in header]
        if missing:
            raise RampError(f"{path}: columns missing: {' '.join(missing)}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise RampError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise RampError(f"{path}:{number}: not a number in '{line.strip()}'")
    if len(rows) < 2:
        raise RampError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RampError(f"{path}: a value is not finite")
    # ngspice can print a run of points at one time where it cuts its step to femtoseconds, and
    # wrdata's eleven digits make them equal, so only the first of each run is kept.
    steps = np.diff(data[:, header.index("time")])
    if np.any(steps < 0):
        raise RampError(f"{path}: time goes backwards")
    data = data[np.concatenate([[True], steps > 0])]
    if len(data) < 2:
        raise RampError(f"{path}: fewer than two distinct times")
    return {name: data[:, header.index(name)] for name in ["time"] + columns}


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, by linear interpolation."""
    above = wave >= level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_bits(table, when):
    """Comparator outputs at one instant; None where any bit sits between 10% and 90% of vdd."""
    vdd = np.interp(when, table["time"], table["v(vdd)"])
    levels = np.array([np.interp(when, table["time"], table[f"v(d{k})"])
                       for k in range(1, TRANSITIONS + 1)])
    if np.any((levels > 0.1 * vdd) & (levels < 0.9 * vdd)):
        return None
    return levels > 0.5 * vdd


def read_code(table, when):
    """Encoder output at one instant; None where any bit sits between 10% and 90% of vdd."""
    vdd = np.interp(when, table["time"], table["v(vdd)"])
    levels = np.array([np.interp(when, table["time"], table[f"v(code{bit})"]) for bit in range(CODE_BITS)])
    if np.any((levels > 0.1 * vdd) & (levels < 0.9 * vdd)):
        return None
    return int(sum(1 << bit for bit in range(CODE_BITS) if levels[bit] > 0.5 * vdd))


def corrected_count(bits):
    """Ones left after each bit takes the majority of itself and its neighbours, d0 high and d16 low."""
    padded = np.concatenate([[True], bits, [False]]).astype(int)
    return int(np.sum(padded[:-2] + padded[1:-1] + padded[2:] >= 2))


def check_log(path):
    if not os.path.isfile(path):
        raise RampError(f"no simulation log at {path}")
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            for failure in COSIM_FAILURES:
                if failure in line:
                    raise RampError(f"{path}:{number}: the encoder's co-simulation failed: {line.strip()}")


def is_thermometer(bits):
    ones = int(np.sum(bits))
    return bool(np.all(bits[:ones]) and not np.any(bits[ones:]))


def mean_input_current(table):
    """Time average of the current drawn from vsrc through the source resistor during the ramp."""
    time = table["time"]
    inside = np.round(table["v(phase)"]).astype(int) == PHASE_RAMP
    if np.count_nonzero(inside) < 2:
        raise RampError("the ramp phase holds fewer than two rows")
    first = np.argmax(inside)
    last = len(inside) - 1 - np.argmax(inside[::-1])
    span = slice(first, last + 1)
    current = (table["v(vsrc)"][span] - table["v(vin)"][span]) / SOURCE_OHM
    duration = time[last] - time[first]
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time[span]))
    return float(charge / duration)


def analyse(table):
    time = table["time"]
    clock = table["v(clksrc)"]
    half = 0.5 * float(np.median(table["v(vdd)"]))
    rises = crossings(time, clock, half, rising=True)
    falls = crossings(time, clock, half, rising=False)
    if len(rises) == 0 or len(falls) == 0:
        raise RampError("clk has no rising or no falling edge")

    def sampled_input(when):
        before = falls[falls < when]
        if len(before) == 0:
            return None, None
        instant = before[-1]
        return instant, float(np.interp(instant, time, table["v(vsrc)"]))

    ramp_levels, ramp_codes = [], []
    bubbles = capture_errors = range_errors = encoder_errors = unknown_codes = 0
    step_errors, settle_errors = [], []
    for index, rise in enumerate(rises):
        if rise + READ_MARGIN > time[-1]:
            continue
        phase = int(round(float(np.interp(rise, time, table["v(phase)"]))))
        if phase not in (PHASE_RAMP, PHASE_RANGE, PHASE_STEP, PHASE_SETTLED):
            continue
        instant, vin = sampled_input(rise)
        if instant is None:
            raise RampError(f"read at {rise * 1e9:.2f} ns has no sampling instant before it")
        held = float(np.interp(instant, time, table["v(xadc.vhold)"]))
        if phase == PHASE_STEP:
            step_errors.append(held - vin)
            continue
        if phase == PHASE_SETTLED:
            settle_errors.append(held - vin)
        early = read_bits(table, rise - READ_MARGIN)
        late = read_bits(table, rise + READ_MARGIN)
        captured = early is not None and late is not None and not np.any(early != late)
        if not captured:
            capture_errors += 1
        if early is not None and not is_thermometer(early):
            bubbles += 1

        # the encoder registers dk at this rise and gives the code after the next one
        if index + 1 >= len(rises) or rises[index + 1] + CODE_READ_DELAY > time[-1]:
            raise RampError(f"the code of the conversion read at {rise * 1e9:.2f} ns comes after the table ends")
        code = read_code(table, rises[index + 1] + CODE_READ_DELAY)
        if code is None:
            unknown_codes += 1
            code = -1
        if captured and code != corrected_count(early):
            encoder_errors += 1

        if phase == PHASE_RAMP:
            ramp_levels.append(vin)
            ramp_codes.append(code)
        elif code != ideal_code(vin):
            range_errors += 1

    # each clock-stop window must keep the outputs it starts with
    stop_errors = 0
    stop_samples = 0
    inside = np.round(table["v(phase)"]).astype(int) == PHASE_HOLD
    edges = np.flatnonzero(np.diff(inside.astype(int)))
    starts = [0] if inside[0] else []
    starts += [i + 1 for i in edges if inside[i + 1]]
    for start in starts:
        end = start
        while end + 1 < len(inside) and inside[end + 1]:
            end += 1
        first = None
        for when in np.arange(time[start], time[end], HOLD_SAMPLE_PERIOD):
            bits = read_bits(table, when)
            stop_samples += 1
            if first is None:
                first = bits
            if bits is None or first is None or np.any(bits != first):
                stop_errors += 1

    if len(ramp_codes) < 2 * (TRANSITIONS + 1):
        raise RampError(f"only {len(ramp_codes)} ramp conversions were read")
    if not step_errors or not settle_errors:
        raise RampError("the full-window step was not read both after one and after three conversions")
    if stop_samples == 0:
        raise RampError("no clock-stop window was sampled")

    levels = np.array(ramp_levels)
    codes = np.array(ramp_codes)
    step = float(np.median(np.diff(levels)))
    if step <= 0:
        raise RampError("the ramp does not rise")
    missing = sum(1 for code in range(TRANSITIONS + 1) if code not in set(codes.tolist()))
    reversals = int(np.sum(np.diff(codes) < 0))

    # transition j from the count of ramp conversions below code j
    measured = np.array([levels[0] + step * (np.sum(codes < j) - 0.5)
                         for j in range(1, TRANSITIONS + 1)])
    ideal = TAP_BOTTOM + LSB * np.arange(1, TRANSITIONS + 1)
    offsets = measured - ideal
    widths = np.diff(measured)
    dnl = widths / LSB - 1.0
    inl = offsets / LSB

    figures = {
        "code_errors": missing + reversals,
        "missing_codes": missing,
        "reversals": reversals,
        "bubbles": bubbles,
        "encoder_errors": encoder_errors,
        "unknown_codes": unknown_codes,
        "capture_errors": capture_errors,
        "range_errors": range_errors,
        "stop_errors": stop_errors,
        "step_error_mv": max(abs(error) for error in step_errors) * 1e3,
        "settle_error_mv": max(abs(error) for error in settle_errors) * 1e3,
        "conversions": len(codes),
        "input_current_ua": mean_input_current(table) * 1e6,
        "offset_t8_mv": offsets[7] * 1e3,
        "transition_offset_mv": float(np.max(np.abs(offsets))) * 1e3,
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
    }
    for j in range(1, TRANSITIONS + 1):
        figures[f"offset_t{j}_mv"] = offsets[j - 1] * 1e3
    return figures, codes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ramp_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        check_log(os.path.join(folder, "run.log"))
        figures, codes = analyse(load_table(os.path.join(folder, "ramp_data.txt")))
    except RampError as error:
        print(f"ramp_post: {error}", file=sys.stderr)
        return 1
    print("codes: " + " ".join(str(code) for code in codes))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

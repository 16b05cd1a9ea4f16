import math

CODE_MIN = -8
CODE_MAX = 7


class TrimError(Exception):
    pass


def trim_code(offset, step):
    """Code nearest to cancelling the offset, clamped to the four-bit range.

    Without the clamp an offset below -7.5 steps gives +8, which four bits read as -8.
    """
    if offset is None or step is None:
        raise TrimError("trim code needs an offset and a step")
    if not (math.isfinite(offset) and math.isfinite(step)):
        raise TrimError(f"offset {offset} or step {step} is not a finite number")
    if step <= 0:
        raise TrimError(f"trim step {step} is not positive; a positive code must raise the trip point")
    nearest = math.floor(-offset / step + 0.5)
    return max(CODE_MIN, min(CODE_MAX, nearest))


def code_bits(code):
    """Pins trim0 to trim3 of a code, two's complement with trim3 the sign."""
    if not isinstance(code, int) or isinstance(code, bool):
        raise TrimError(f"trim code {code!r} is not an integer")
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"trim code {code} is outside {CODE_MIN} to {CODE_MAX}")
    pattern = code & 0xF
    return [(pattern >> bit) & 1 for bit in range(4)]

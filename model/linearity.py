import math
import re

TRANSITIONS = 15


class LinearityError(Exception):
    pass


def read_transitions(text):
    """Transitions 1 to 15 from lines 'transition k = volts', each exactly once."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("transition"):
            continue
        match = re.fullmatch(r"transition (\d+) = (\S+)", line.strip())
        if not match:
            raise LinearityError(f"line {number}: cannot read '{line.strip()}'")
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise LinearityError(f"line {number}: '{match.group(2)}' is not a number")
        if not 1 <= index <= TRANSITIONS:
            raise LinearityError(f"line {number}: there is no transition {index}")
        if index in found:
            raise LinearityError(f"line {number}: transition {index} given twice")
        found[index] = value
    missing = [index for index in range(1, TRANSITIONS + 1) if index not in found]
    if missing:
        raise LinearityError(f"transitions missing: {' '.join(map(str, missing))}")
    return [found[index] for index in range(1, TRANSITIONS + 1)]


def end_point(transitions):
    """DNL and INL in LSB against the line through the first and last transition.

    Returns (dnl, inl, largest |dnl|, largest |inl|). dnl[i] belongs to code i + 1, the code
    between transitions i + 1 and i + 2; inl[i] to transition i + 1.
    """
    if len(transitions) != TRANSITIONS:
        raise LinearityError(f"{len(transitions)} transitions given, {TRANSITIONS} needed")
    levels = [float(level) for level in transitions]
    if not all(math.isfinite(level) for level in levels):
        raise LinearityError("a transition is not a finite number")
    lsb = (levels[-1] - levels[0]) / (TRANSITIONS - 1)
    if lsb <= 0:
        raise LinearityError("the last transition is not above the first, so there is no end-point line")
    dnl = [(levels[index + 1] - levels[index]) / lsb - 1 for index in range(TRANSITIONS - 1)]
    inl = [(levels[index] - levels[0]) / lsb - index for index in range(TRANSITIONS)]
    return dnl, inl, max(abs(value) for value in dnl), max(abs(value) for value in inl)


def within(dnl_worst, inl_worst, limit=0.5):
    return int(dnl_worst <= limit and inl_worst <= limit)

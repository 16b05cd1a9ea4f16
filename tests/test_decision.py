import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from characterise import CharacterisationError, decision_times, read_table  # noqa: E402

VDD = 1.62
FALL = 20.5e-9  # nominal start of the cycle's clk fall


def edge(time, start, rising, width=50e-12):
    """Logic edge through half the supply at start + width / 2."""
    ramp = np.clip((time - start) / width, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def table(delays, rising, clk_delay=50e-12):
    time = np.arange(0, 40e-9, 5e-12)
    columns = {"time": time, "v(clk)": edge(time, FALL + clk_delay - 25e-12, False)}
    for index, delay in enumerate(delays, start=1):
        if delay is None:
            columns[f"v(d{index})"] = np.full_like(time, 0.0 if rising else VDD)
        else:
            columns[f"v(d{index})"] = edge(time, FALL + clk_delay + delay - 25e-12, rising)
    return columns


def test_known_delays_rising_and_falling():
    outputs = ["v(d1)", "v(d2)"]
    for rising in (True, False):
        found = decision_times(table([1.5e-9, 2.75e-9], rising), VDD, FALL, rising, outputs)
        assert found == pytest.approx([1.5e-9, 2.75e-9], abs=2e-12)


def test_delay_counts_from_clk_not_from_the_nominal_fall():
    found = decision_times(table([2.0e-9], True, clk_delay=300e-12), VDD, FALL, True, ["v(d1)"])
    assert found[0] == pytest.approx(2.0e-9, abs=2e-12)


def test_missing_or_wrong_edge_gives_infinity():
    outputs = ["v(d1)", "v(d2)"]
    found = decision_times(table([None, 1.0e-9], True), VDD, FALL, True, outputs)
    assert math.isinf(found[0]) and found[1] == pytest.approx(1.0e-9, abs=2e-12)
    # a falling output in a cycle that should rise is not a decision either
    found = decision_times(table([1.0e-9], False), VDD, FALL, True, ["v(d1)"])
    assert math.isinf(found[0])


def test_edge_after_the_period_is_not_counted():
    found = decision_times(table([10.5e-9], True), VDD, FALL, True, ["v(d1)"])
    assert math.isinf(found[0])


def test_no_clock_edge_fails():
    columns = table([1e-9], True)
    columns["v(clk)"] = np.full_like(columns["time"], VDD)
    with pytest.raises(CharacterisationError, match="clk does not fall"):
        decision_times(columns, VDD, FALL, True, ["v(d1)"])


def test_unknown_supply_fails():
    with pytest.raises(CharacterisationError, match="supply"):
        decision_times(table([1e-9], True), None, FALL, True, ["v(d1)"])


def write(path, text):
    path.write_text(text)
    return str(path)


def test_table_reading(tmp_path):
    path = write(tmp_path / "w.txt", "time v(clk) v(d1)\n0 1.62 0\n1e-9 0 1.62\n")
    columns = read_table(path, ["v(clk)", "v(d1)"])
    assert list(columns["v(d1)"]) == [0, 1.62]


@pytest.mark.parametrize("text, message", [
    ("time v(clk)\n0 1\n1e-9 0\n", "columns missing: v\\(d1\\)"),
    ("time v(clk) v(d1)\n0 1 0\n1e-9 0\n", "2 fields"),
    ("time v(clk) v(d1)\n0 1 0\n1e-9 0 x\n", "not a number"),
    ("time v(clk) v(d1)\n0 1 0\n", "fewer than two rows"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(CharacterisationError, match=message):
        read_table(write(tmp_path / "w.txt", text), ["v(clk)", "v(d1)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="no waveform table"):
        read_table(str(tmp_path / "absent.txt"), ["v(clk)"])

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
from characterise import (FIRST_FALL, PERIOD, SEARCH_HALF_WIDTH, STEP_CYCLES, STEP_LIMITS, TRIP_CYCLES,  # noqa: E402
                          CharacterisationError, bisect, characterise as run_corner, search_codes, step_code,
                          step_window)

TAPS = 0.772 + 0.016 * np.arange(1, 16)
VDD = 1.62
TRIP_ERROR = SEARCH_HALF_WIDTH / 2 ** TRIP_CYCLES + 1e-9   # half a bracket


class FakeArray:
    """Fifteen comparators with trip = tap + offset + code * step, deciding delay after clk falls."""

    def __init__(self, offsets, steps, delays, hysteresis=None):
        self.offsets, self.steps, self.delays = np.array(offsets), np.array(steps), np.array(delays)
        self.hysteresis = np.zeros(15) if hysteresis is None else np.array(hysteresis)
        self.taps = None
        self.vdd = VDD
        self.cycle = 0
        self.history = []

    def fall_time(self, cycle):
        return FIRST_FALL + cycle * PERIOD

    def convert(self, levels, codes):
        self.taps = TAPS.copy()
        trips = TAPS + self.offsets + np.asarray(codes) * self.steps
        if self.history:
            # a trip point that moves away from the last decision
            trips = trips + np.where(self.history[-1], -1, 1) * self.hysteresis
        above = np.asarray(levels) > trips
        self.history.append(above)
        self.cycle += 1
        return above

    def waveforms(self, path):
        time = np.arange(0, (self.cycle + 1) * PERIOD, 10e-12)
        clk = np.full_like(time, VDD)
        outputs = {f"v(d{k})": np.zeros_like(time) for k in range(1, 16)}
        for cycle, above in enumerate(self.history):
            fall = self.fall_time(cycle)
            clk[(time >= fall) & (time < fall + 5e-9)] = 0.0
            for k in range(15):
                if not math.isfinite(self.delays[k]):
                    continue
                outputs[f"v(d{k + 1})"][time >= fall + self.delays[k]] = VDD if above[k] else 0.0
        return {"time": time, "v(clk)": clk, **outputs}


def test_step_code_is_at_least_two_from_the_centre():
    assert step_code(0.0) == -2
    assert step_code(-0.0001) == 2
    assert step_code(-0.0088) == 4
    assert step_code(0.0088) == -4
    assert step_code(-0.050) == 7


def test_step_window_in_both_directions():
    smallest, largest = STEP_LIMITS
    low, high = step_window(np.array([0.9, 0.9]), np.array([0, 0]), np.array([3, -2]))
    assert low[0] == pytest.approx(0.9 + 3 * smallest) and high[0] == pytest.approx(0.9 + 3 * largest)
    assert low[1] == pytest.approx(0.9 - 2 * largest) and high[1] == pytest.approx(0.9 - 2 * smallest)
    assert smallest < 0 < largest


def test_bisect_finds_known_trip_points():
    offsets = np.linspace(-0.010, 0.012, 15)
    array = FakeArray(offsets, [0.0025] * 15, [2e-9] * 15)
    low, high = bisect(array, np.zeros(15, dtype=int), TAPS - 0.024, TAPS + 0.024, 8, "test")
    assert np.all(low <= TAPS + offsets) and np.all(high >= TAPS + offsets)
    assert high - low == pytest.approx(np.full(15, 0.048 / 2 ** 8))


@pytest.mark.parametrize("offset, side", [(0.030, "above the search range for comparators \\[3\\] and below it for \\[\\]"),
                                          (-0.030, "above the search range for comparators \\[\\] and below it for \\[3\\]")])
def test_bisect_reports_trip_points_outside_the_range(offset, side):
    offsets = np.zeros(15)
    offsets[2] = offset
    array = FakeArray(offsets, [0.0025] * 15, [2e-9] * 15)
    with pytest.raises(CharacterisationError, match=side):
        bisect(array, np.zeros(15, dtype=int), TAPS - 0.024, TAPS + 0.024, 6, "test")


def test_search_codes_known_answer():
    offsets = np.zeros(15)
    offsets[0], offsets[5], offsets[9], offsets[14] = -0.0070, 0.0045, -0.022, 0.021
    steps = np.full(15, 0.0025)
    steps[5] = 0.0040
    array = FakeArray(offsets, steps, [2e-9] * 15)
    found = search_codes(array)
    assert found["offsets"] == pytest.approx(offsets, abs=TRIP_ERROR)
    # both brackets, over at least two codes
    step_error = (TRIP_ERROR + (STEP_LIMITS[1] - STEP_LIMITS[0]) / 2 ** STEP_CYCLES) / 2
    assert found["steps"] == pytest.approx(steps, abs=step_error)
    codes = np.zeros(15, dtype=int)
    codes[0], codes[5], codes[9], codes[14] = 3, -1, 7, -8
    assert list(found["codes"]) == list(codes)


def test_characterise_known_answer():
    offsets = np.linspace(-0.012, 0.012, 15)
    steps = np.linspace(0.002, 0.005, 15)
    codes = np.array([4, 3, 3, 2, 1, 1, 0, 0, 0, -1, -1, -2, -3, -3, -4])
    delays = np.linspace(1.5e-9, 3.0e-9, 15)
    delays[4] = math.inf
    array = FakeArray(offsets, steps, delays)
    result = run_corner(array, codes, "/nonexistent", "fake")
    assert result["trimmed"] == pytest.approx(TAPS + offsets + codes * steps, abs=TRIP_ERROR)
    # the model's trip point at the trim code is the measured one, whatever the split
    model_trip = TAPS + result["offsets"] + codes * result["steps"]
    assert model_trip == pytest.approx(result["trimmed"], abs=1e-12)
    assert result["offsets"] == pytest.approx(offsets, abs=0.0015)
    assert result["steps"] == pytest.approx(steps, abs=0.0015)
    assert result["decision"][[0, 7, 14]] == pytest.approx(delays[[0, 7, 14]], abs=20e-12)
    assert math.isinf(result["decision"][4])


def test_decision_time_taken_from_any_edge_of_the_timed_cycles():
    hysteresis = np.zeros(15)
    hysteresis[8] = 0.0016                # more than 1 mV beyond the bracket, less than 3 mV
    hysteresis[11] = 0.0026               # flips only at 3 mV
    array = FakeArray(np.zeros(15), [0.0025] * 15, [2e-9] * 15, hysteresis)
    result = run_corner(array, np.zeros(15, dtype=int), "/nonexistent", "fake")
    assert result["decision"] == pytest.approx(np.full(15, 2e-9), abs=20e-12)


def test_comparator_that_never_changes_is_undecided():
    delays = [2e-9] * 15
    delays[3] = math.inf                  # never reaches a rail within the cycle
    array = FakeArray(np.zeros(15), [0.0025] * 15, delays)
    result = run_corner(array, np.zeros(15, dtype=int), "/nonexistent", "fake")
    assert math.isinf(result["decision"][3])
    assert np.all(np.isfinite(np.delete(result["decision"], 3)))


def test_characterise_refuses_codes_outside_four_bits():
    array = FakeArray(np.zeros(15), [0.0025] * 15, [2e-9] * 15)
    with pytest.raises(CharacterisationError, match="trim codes outside"):
        run_corner(array, np.full(15, 8), "/nonexistent", "fake")

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import converter  # noqa: E402
from characterise import CharacterisationError  # noqa: E402
from converter import (brackets, estimates, input_level, largest_gap, level_for, measure,  # noqa: E402
                       memory_share, next_target, sampler_fit)

LSB = 0.016
TAPS = np.array([0.772 + LSB * k for k in range(1, 16)])
GAIN = np.full(15, 17e-9)               # s/V
EDGE_OFFSETS = 0.0012 * np.cos(np.arange(15))


class FakeConverter:
    """A converter whose held node is offset + gain * vin once settled, with a one-pole memory."""

    def __init__(self, thresholds, gain=0.98, offset=0.004, memory=0.4, bend=0.0, skew_gain=GAIN):
        self.thresholds = np.sort(thresholds)
        self.gain, self.offset, self.memory, self.bend = gain, offset, memory, bend
        self.skew_gain = np.asarray(skew_gain)
        self.held, self.counts, self.levels, self.skews = [], [], [], []

    def settled(self, level):
        return self.offset + self.gain * level + self.bend * (level - 0.9) ** 2

    def convert(self, level, settle=0):
        target = self.settled(level)
        if self.held:
            left = self.memory ** (1 + 2 * settle)
            value = target + left * (self.held[-1] - target)
        else:
            value = target
        self.held.append(value)
        self.skews.append(self.skew_gain * (value - self.thresholds + EDGE_OFFSETS))
        self.counts.append(int(np.sum(value > self.thresholds)))
        self.levels.append(level)
        return value, self.counts[-1]


def test_sampler_fit_known_line():
    gain, offset, residual = sampler_fit([0.8, 0.9, 1.0], [0.79, 0.88, 0.97])
    assert gain == pytest.approx(0.9) and offset == pytest.approx(0.07) and residual < 1e-12


def test_sampler_fit_refuses_falling_or_short_input():
    with pytest.raises(CharacterisationError, match="not positive"):
        sampler_fit([0.8, 0.9], [0.9, 0.8])
    with pytest.raises(CharacterisationError, match="at least two"):
        sampler_fit([0.8], [0.8])


def test_memory_share_known_answer_both_directions():
    assert memory_share(1.0, 0.8, 0.88) == pytest.approx(0.4)
    assert memory_share(0.8, 1.0, 0.92) == pytest.approx(0.4)
    with pytest.raises(CharacterisationError):
        memory_share(0.9, 0.9, 0.9)


def test_brackets_from_counts():
    held = [0.80, 0.85, 0.81, 0.83]
    counts = [1, 4, 1, 3]
    found = brackets(held, counts)
    assert found[0] == (None, 0.80)          # every probe read at least one
    assert found[1] == (0.81, 0.83)
    assert found[3] == (0.83, 0.85)
    assert found[4] == (0.85, None)


def test_crossed_bounds_are_put_in_order():
    # the converter read code 2 above a level where it read code 1... and then code 1 above it
    found = brackets([0.80, 0.81], [2, 1])
    assert found[1] == (0.80, 0.81)


def test_next_target_probes_either_side_of_the_estimate_then_halves():
    guesses = list(TAPS)
    tried = {}
    bounds = [(None, None)] * 15
    assert next_target(bounds, guesses, tried) == pytest.approx(TAPS[0] - converter.CLOSE)
    assert next_target(bounds, guesses, tried) == pytest.approx(TAPS[0] + converter.CLOSE)
    # both tried and still open: halving within the window
    bounds = [(TAPS[0] - 0.002, TAPS[0] + 0.004)] + [(None, None)] * 14
    assert next_target(bounds, guesses, tried) == pytest.approx(TAPS[0] + 0.001)
    # resolved ones are skipped in order
    bounds = [(TAPS[0], TAPS[0] + 0.0005)] + [(TAPS[1] - 0.002, None)] + [(None, None)] * 13
    assert next_target(bounds, guesses, tried) == pytest.approx(TAPS[1] - converter.CLOSE)
    assert next_target([(0.0, 0.0005)] * 15, guesses, tried) is None
    # an estimate that has moved is probed again
    guesses[0] += 0.003
    bounds = [(TAPS[0] - 0.002, TAPS[0] + 0.004)] + [(None, None)] * 14
    assert next_target(bounds, guesses, tried) == pytest.approx(guesses[0] - converter.CLOSE)


def test_estimates_take_the_nearest_edge_time_difference():
    predicted = TAPS + 0.003
    held = [TAPS[2] - 0.010, TAPS[2] + 0.002, TAPS[2] + 0.030]
    skews = [GAIN * (value - TAPS + EDGE_OFFSETS) for value in held]
    for order in (slice(None), slice(None, None, -1)):
        found = estimates(held[order], skews[order], GAIN, EDGE_OFFSETS, predicted)
        # comparators 2 and 3 lie within 12 mV of a probe, 4 lies 14 mV from one, and 1 and 7 further
        assert found[1:3] == pytest.approx(TAPS[1:3], abs=1e-9)
        assert found[[0, 3, 6]] == pytest.approx(predicted[[0, 3, 6]])


def test_estimates_are_put_in_transition_order():
    predicted = TAPS.copy()
    predicted[[3, 4]] = predicted[[4, 3]]
    found = estimates([], [], GAIN, EDGE_OFFSETS, predicted)
    assert list(found) == pytest.approx(list(TAPS))


def test_level_for_undoes_gain_offset_and_memory():
    gain, offset, memory = 0.95, 0.01, 0.4
    levels = [0.78, 0.90, 1.02]
    level = level_for(0.9, 0.85, memory, levels, [offset + gain * level for level in levels])
    settled = offset + gain * level
    assert settled + memory * (0.85 - settled) == pytest.approx(0.9)


def test_input_level_interpolates_and_extrapolates():
    levels, settled = [0.78, 0.90, 1.02], [0.80, 0.91, 1.03]
    assert input_level(0.855, levels, settled) == pytest.approx(0.78 + 0.12 * 0.055 / 0.11)
    assert input_level(0.79, levels, settled) == pytest.approx(0.78 - 0.12 * 0.01 / 0.11)
    assert input_level(1.04, levels, settled) == pytest.approx(1.02 + 0.12 * 0.01 / 0.12)
    with pytest.raises(CharacterisationError, match="do not rise"):
        input_level(0.9, levels, [0.80, 0.79, 1.03])


@pytest.mark.parametrize("memory", [0.0, 0.45])
def test_search_finds_the_transitions_of_a_known_converter(memory):
    thresholds = TAPS + np.linspace(-0.003, 0.005, 15)
    fake = FakeConverter(thresholds, memory=memory, bend=0.05)
    found = measure(fake, TAPS, GAIN, EDGE_OFFSETS)
    # seven sampler conversions, then two a transition and a few that miss
    assert found["conversions"] <= 7 + 2 * 15 + 9
    assert found["gain"] == pytest.approx(0.98, abs=0.01)
    assert found["memory"] == pytest.approx(memory, abs=0.01)
    for (low, high), threshold in zip(found["transitions"], np.sort(thresholds)):
        level = (low + high) / 2
        assert abs(fake.settled(level) - threshold) <= converter.RESOLUTION / 2 + 1e-5
        assert fake.settled(high) - fake.settled(low) <= converter.RESOLUTION + 1e-9


def test_search_follows_a_transition_far_from_its_prediction():
    thresholds = TAPS.copy()
    thresholds[6] += 0.013                  # 13 mV above the model's guess
    fake = FakeConverter(thresholds, memory=0.3)
    found = measure(fake, TAPS, GAIN, EDGE_OFFSETS)
    low, high = found["transitions"][6]
    assert fake.settled((low + high) / 2) == pytest.approx(thresholds[6], abs=converter.RESOLUTION / 2 + 1e-5)


@pytest.mark.parametrize("skew_gain", [-GAIN, np.full(15, math.nan)])
def test_search_without_useful_edge_times_still_brackets(skew_gain):
    thresholds = TAPS + np.linspace(-0.003, 0.005, 15)
    fake = FakeConverter(thresholds, memory=0.3, skew_gain=skew_gain)
    found = measure(fake, TAPS, GAIN, EDGE_OFFSETS)
    for (low, high), threshold in zip(found["transitions"], thresholds):
        assert fake.settled(low) <= threshold + 1e-9 and fake.settled(high) >= threshold - 1e-9


class ShiftedAfterSettling(FakeConverter):
    """A converter whose held values move 2.5 mV once the sampler's conversions are over."""

    def convert(self, level, settle=0):
        value, count = super().convert(level, settle)
        if len(self.held) > 12:
            value = self.held[-1] = value + 0.0025
            count = self.counts[-1] = int(np.sum(value > self.thresholds))
            self.skews[-1] = self.skew_gain * (value - self.thresholds + EDGE_OFFSETS)
        return value, count


def test_search_aims_off_by_the_last_miss():
    thresholds = TAPS + np.linspace(-0.003, 0.005, 15)
    fake = ShiftedAfterSettling(thresholds, memory=0.3)
    found = measure(fake, TAPS, GAIN, EDGE_OFFSETS)
    assert found["conversions"] <= 7 + 2 * 15 + 9
    for (low, high), threshold in zip(found["transitions"], np.sort(thresholds)):
        assert fake.settled(high) - fake.settled(low) <= converter.RESOLUTION + 1e-9


def test_first_conversion_is_left_out_of_the_sampler_fit():
    class OffAtFirst(FakeConverter):
        def convert(self, level, settle=0):
            value, count = super().convert(level, settle)
            if len(self.held) == 1:
                value = self.held[0] = value - 0.031
            return value, count

    found = measure(OffAtFirst(TAPS, memory=0.3), TAPS, GAIN, EDGE_OFFSETS)
    assert found["gain"] == pytest.approx(0.98, abs=0.005)
    assert found["offset"] == pytest.approx(0.004, abs=0.001)


def test_unbracketed_transition_fails(monkeypatch):
    monkeypatch.setattr(converter, "MAX_CONVERSIONS", 8)
    with pytest.raises(CharacterisationError, match="not bracketed"):
        measure(FakeConverter(TAPS), TAPS, GAIN, EDGE_OFFSETS)


def test_largest_gap_takes_the_far_end_of_each_bracket_in_both_orders():
    model = list(TAPS)
    transistor = [(level - 0.0002, level + 0.0003) for level in TAPS]
    transistor[2] = (TAPS[2] + 0.003, TAPS[2] + 0.004)
    transistor[11] = (TAPS[11] - 0.002, TAPS[11] - 0.001)
    error, gaps = largest_gap(transistor, model)
    assert error == pytest.approx(0.004 / LSB)
    assert gaps[11] == pytest.approx(0.002)
    transistor[11] = (TAPS[11] - 0.006, TAPS[11] - 0.005)
    error, _ = largest_gap(transistor, model)
    assert error == pytest.approx(0.006 / LSB)


def test_largest_gap_needs_fifteen_on_both_sides():
    with pytest.raises(CharacterisationError, match="fifteen"):
        largest_gap([(0.8, 0.8)] * 14, list(TAPS))

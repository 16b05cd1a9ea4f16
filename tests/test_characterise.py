import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
from characterise import (FIRST_FALL, MARGIN, MAX_PROBES, PERIOD, RESOLUTION,  # noqa: E402
                          CharacterisationError, arbiter_inputs, characterise as run_corner, characterise_typical,
                          edge_nodes, edge_zero, place, search, search_codes, step_code)

TAPS = 0.772 + 0.016 * np.arange(1, 16)
VDD = 1.62
TRIP_ERROR = RESOLUTION / 2 + 1e-9      # half a bracket
GAIN = 25e-9                            # s/V, 25 ps/mV as at tt
# trip point less the zero of the edge-time difference, of either sign as measured at tt
EDGE_OFFSETS = 0.0006 * np.sin(np.arange(15))


class FakeArray:
    """Fifteen comparators with trip = tap + offset + code * step, deciding delay after clk falls.

    The edge-time difference rises through zero EDGE_OFFSETS below the trip point, by gain a volt.
    """

    def __init__(self, offsets, steps, delays, hysteresis=None, gains=None, edge_offsets=None):
        self.offsets, self.steps, self.delays = np.array(offsets), np.array(steps), np.array(delays)
        self.hysteresis = np.zeros(15) if hysteresis is None else np.array(hysteresis)
        self.gains = np.full(15, GAIN) if gains is None else np.array(gains, dtype=float)
        self.edge_offsets = EDGE_OFFSETS if edge_offsets is None else np.array(edge_offsets, dtype=float)
        self.taps = None
        self.vdd = VDD
        self.cycle = 0
        self.history = []
        self.skews = None

    def fall_time(self, cycle):
        return FIRST_FALL + cycle * PERIOD

    def convert(self, levels, codes):
        self.taps = TAPS.copy()
        self.codes = np.array(codes, dtype=int)
        trips = TAPS + self.offsets + np.asarray(codes) * self.steps
        if self.history:
            # a trip point that moves away from the last decision
            trips = trips + np.where(self.history[-1], -1, 1) * self.hysteresis
        above = np.asarray(levels) > trips
        self.skews = self.gains * (np.asarray(levels) - trips + self.edge_offsets)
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


def test_edge_zero_of_a_known_line_in_either_order():
    points = [(0.890, GAIN * -0.010), (0.905, GAIN * 0.005), (0.8995, GAIN * -0.0005)]
    for order in (points, points[::-1]):
        zero, gain, fitted = edge_zero(order, 5e-9)
        assert zero == pytest.approx(0.900, abs=1e-7)
        assert gain == pytest.approx(GAIN, rel=1e-6)
        assert fitted


def test_edge_zero_of_one_probe_takes_the_gain_given():
    zero, gain, fitted = edge_zero([(0.910, GAIN * 0.010)], GAIN)
    assert zero == pytest.approx(0.900) and gain == GAIN and not fitted
    assert edge_zero([(0.910, math.nan)], GAIN) == (None, GAIN, False)


def test_edge_zero_ignores_a_falling_secant():
    # a swapped sign gives no line, only the last probe with the gain given
    zero, gain, fitted = edge_zero([(0.890, 0.17e-9), (0.910, -0.17e-9)], GAIN)
    assert not fitted and gain == GAIN


def test_place_goes_below_the_expected_trip_point_then_above():
    assert place(0.80, 1.00, 0.900, RESOLUTION) == pytest.approx(0.900 - MARGIN)
    # a decision below that close sends the next probe above, within one resolution of it
    low = 0.900 - MARGIN
    level = place(low, 1.00, 0.900, RESOLUTION)
    assert level == pytest.approx(0.900 + MARGIN) and level - low < RESOLUTION


def test_place_stays_inside_the_bracket_when_the_estimate_is_outside_it():
    # expected above the bracket: just under its high end
    level = place(0.890, 0.895, 0.920, RESOLUTION)
    assert 0.890 < level < 0.895 and 0.895 - level < RESOLUTION
    # expected below the bracket: just over its low end
    level = place(0.900, 0.910, 0.880, RESOLUTION)
    assert 0.900 < level < 0.910 and level - 0.900 < RESOLUTION
    # a bracket narrower than the margins is halved
    assert place(0.9000, 0.9002, 0.9001, RESOLUTION) == pytest.approx(0.9001)


def test_search_finds_known_trip_points_in_fewer_conversions_than_halving():
    offsets = np.linspace(-0.010, 0.012, 15)
    array = FakeArray(offsets, [0.0025] * 15, [2e-9] * 15)
    codes = np.zeros(15, dtype=int)
    low, high, gain, found = search(array, codes, TAPS - 0.032, TAPS + 0.032, TAPS, "test")
    assert np.all(low <= TAPS + offsets) and np.all(high >= TAPS + offsets)
    assert np.all(high - low <= RESOLUTION)
    # halving 64 mV to 0.75 mV takes seven conversions
    assert array.cycle <= 6
    assert gain == pytest.approx(np.full(15, GAIN), rel=0.01)
    assert found == pytest.approx(EDGE_OFFSETS, abs=RESOLUTION / 2 + 1e-6)

    # a second search with the gain of the first, as at a second code
    before = array.cycle
    codes = np.full(15, 3)
    low, high, _, _ = search(array, codes, TAPS - 0.032, TAPS + 0.032, TAPS + offsets, "second", gain)
    assert np.all(low <= TAPS + offsets + 0.0075) and np.all(high >= TAPS + offsets + 0.0075)
    assert array.cycle - before <= 5


def test_window_that_the_decisions_leave_is_widened_towards_them():
    # trip points 4 mV above and below their edge-time zeros
    offsets = np.linspace(-0.010, 0.012, 15)
    edge_offsets = np.where(np.arange(15) % 2, 0.004, -0.004)
    array = FakeArray(offsets, [0.0025] * 15, [2e-9] * 15, edge_offsets=edge_offsets)
    low, high, _, found = search(array, np.zeros(15, dtype=int), TAPS - 0.032, TAPS + 0.032, TAPS, "test")
    assert np.all(low <= TAPS + offsets) and np.all(high >= TAPS + offsets)
    assert found == pytest.approx(edge_offsets, abs=RESOLUTION / 2 + 1e-6)
    assert array.cycle <= 9


@pytest.mark.parametrize("gains", [np.full(15, -GAIN), np.full(15, math.nan), np.full(15, 40 * GAIN)])
def test_search_keeps_its_bracket_when_the_edge_times_mislead(gains):
    # a swapped sign, no edges at all, or a gain far from the first guess
    offsets = np.linspace(-0.020, 0.020, 15)
    array = FakeArray(offsets, [0.0025] * 15, [2e-9] * 15, gains=gains)
    low, high, _, _ = search(array, np.zeros(15, dtype=int), TAPS - 0.032, TAPS + 0.032, TAPS, "test")
    assert np.all(low <= TAPS + offsets) and np.all(high >= TAPS + offsets)
    assert np.all(high - low <= RESOLUTION)
    assert array.cycle <= MAX_PROBES


@pytest.mark.parametrize("offset, side", [(0.040, "above the search range for comparators \\[3\\] and below it for \\[\\]"),
                                          (-0.040, "above the search range for comparators \\[\\] and below it for \\[3\\]")])
def test_search_reports_trip_points_outside_the_range(offset, side):
    offsets = np.zeros(15)
    offsets[2] = offset
    array = FakeArray(offsets, [0.0025] * 15, [2e-9] * 15)
    with pytest.raises(CharacterisationError, match=side):
        search(array, np.zeros(15, dtype=int), TAPS - 0.032, TAPS + 0.032, TAPS, "test")


def test_search_codes_known_answer():
    offsets = np.zeros(15)
    offsets[0], offsets[5], offsets[9], offsets[14] = -0.0070, 0.0045, -0.022, 0.021
    steps = np.full(15, 0.0025)
    steps[5] = 0.0040
    array = FakeArray(offsets, steps, [2e-9] * 15)
    found = search_codes(array)
    assert found["offsets"] == pytest.approx(offsets, abs=TRIP_ERROR)
    # both brackets, over at least two codes
    assert found["steps"] == pytest.approx(steps, abs=TRIP_ERROR)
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
    result = run_corner(array, codes, steps, "/nonexistent", "fake")
    assert result["trimmed"] == pytest.approx(TAPS + offsets + codes * steps, abs=TRIP_ERROR)
    # the model's trip point at the trim code is the measured one
    model_trip = TAPS + result["offsets"] + codes * result["steps"]
    assert model_trip == pytest.approx(result["trimmed"], abs=1e-12)
    assert result["offsets"] == pytest.approx(offsets, abs=0.0015)
    assert result["steps"] == pytest.approx(steps, abs=0.0015)
    assert result["decision"][[0, 7, 14]] == pytest.approx(delays[[0, 7, 14]], abs=20e-12)
    assert math.isinf(result["decision"][4])


def test_decision_time_of_a_trip_point_that_follows_its_last_decision():
    hysteresis = np.zeros(15)
    hysteresis[8] = 0.0006                # less than the 1 mV beyond the bracket: both timed edges appear
    hysteresis[11] = 0.0020               # more: the output never flips, so the comparator is undecided
    array = FakeArray(np.zeros(15), [0.0025] * 15, [2e-9] * 15, hysteresis)
    result = run_corner(array, np.zeros(15, dtype=int), np.full(15, 0.0025), "/nonexistent", "fake")
    assert np.delete(result["decision"], 11) == pytest.approx(np.full(14, 2e-9), abs=20e-12)
    assert math.isinf(result["decision"][11])


def test_comparator_that_never_changes_is_undecided():
    delays = [2e-9] * 15
    delays[3] = math.inf                  # never reaches a rail within the cycle
    array = FakeArray(np.zeros(15), [0.0025] * 15, delays)
    result = run_corner(array, np.zeros(15, dtype=int), np.full(15, 0.0025), "/nonexistent", "fake")
    assert math.isinf(result["decision"][3])
    assert np.all(np.isfinite(np.delete(result["decision"], 3)))


def test_characterise_refuses_codes_outside_four_bits():
    array = FakeArray(np.zeros(15), [0.0025] * 15, [2e-9] * 15)
    with pytest.raises(CharacterisationError, match="trim codes outside"):
        run_corner(array, np.full(15, 8), np.full(15, 0.0025), "/nonexistent", "fake")


def test_characterise_refers_the_centre_offset_back_with_the_steps_given():
    offsets = np.linspace(-0.012, 0.012, 15)
    steps = np.linspace(0.002, 0.005, 15)
    codes = np.array([4, 3, 3, 2, 1, 1, 0, 0, 0, -1, -1, -2, -3, -3, -4])
    given = np.full(15, 0.0030)                          # not the comparators' own steps
    array = FakeArray(offsets, steps, [2e-9] * 15)
    result = run_corner(array, codes, given, "/nonexistent", "fake")
    assert result["trimmed"] == pytest.approx(TAPS + offsets + codes * steps, abs=TRIP_ERROR)
    assert result["steps"] == pytest.approx(given)
    assert TAPS + result["offsets"] + codes * result["steps"] == pytest.approx(result["trimmed"], abs=1e-12)
    # a comparator trimmed at a code other than the centre moves its centre offset with the step given
    assert result["offsets"][0] == pytest.approx(offsets[0] + 4 * (steps[0] - given[0]), abs=TRIP_ERROR)
    assert result["offsets"][14] == pytest.approx(offsets[14] - 4 * (steps[14] - given[14]), abs=TRIP_ERROR)


@pytest.mark.parametrize("steps", [np.full(14, 0.0025), np.append(np.full(14, 0.0025), math.nan)])
def test_characterise_refuses_steps_that_are_missing_or_not_numbers(steps):
    array = FakeArray(np.zeros(15), [0.0025] * 15, [2e-9] * 15)
    with pytest.raises(CharacterisationError, match="one finite step a comparator"):
        run_corner(array, np.zeros(15, dtype=int), steps, "/nonexistent", "fake")


class FirstConversionOff(FakeArray):
    """The first conversion of a deck decides and times its edges as if every trip point were 3 mV higher."""

    def convert(self, levels, codes):
        if self.cycle == 0:
            return super().convert(np.asarray(levels) - 0.003, codes)
        return super().convert(levels, codes)


def test_first_conversion_of_a_deck_bounds_nothing():
    offsets = np.linspace(-0.002, 0.002, 15)
    array = FirstConversionOff(offsets, [0.0025] * 15, [2e-9] * 15)
    # probes at the taps, where the shifted first conversion reads every comparator below
    low, high, _, _ = search(array, np.zeros(15, dtype=int), TAPS - 0.032, TAPS + 0.032, TAPS + 0.0015, "test")
    assert np.all(low <= TAPS + offsets) and np.all(high >= TAPS + offsets)


def test_typical_characterisation_known_answer():
    offsets = np.zeros(15)
    offsets[0], offsets[5], offsets[9], offsets[14] = -0.0070, 0.0045, -0.022, 0.021
    steps = np.full(15, 0.0023)
    steps[5] = 0.0021
    delays = np.linspace(1.5e-9, 3.0e-9, 15)
    array = FakeArray(offsets, steps, delays)
    found, result = characterise_typical(array, "/nonexistent", "fake")
    codes = np.zeros(15, dtype=int)
    codes[0], codes[5], codes[9], codes[14] = 3, -2, 8 - 1, -8
    assert list(found["codes"]) == list(codes) and list(result["codes"]) == list(codes)
    assert found["steps"] == pytest.approx(steps, abs=0.05e-3)
    assert result["trimmed"] == pytest.approx(TAPS + offsets + codes * steps, abs=TRIP_ERROR)
    assert TAPS + result["offsets"] + codes * result["steps"] == pytest.approx(result["trimmed"], abs=1e-12)
    assert result["decision"] == pytest.approx(delays, abs=20e-12)
    # one deck: a first conversion, four probes at the centre code, two timed conversions, a step read
    # and a trimmed search that each start with a conversion that does not count, and two timed again
    assert array.cycle <= 14


class NewCodeOff(FakeArray):
    """The first conversion at a new trim code decides as if the trip point were 3 mV lower."""

    def convert(self, levels, codes):
        changed = np.array(codes) != getattr(self, "codes", np.array(codes))
        shift = np.where(changed, 0.003, 0.0)
        return super().convert(np.asarray(levels) + shift, codes)


def test_first_conversion_at_a_new_code_bounds_nothing():
    offsets = np.linspace(-0.012, 0.012, 15)
    steps = np.full(15, 0.0023)
    array = NewCodeOff(offsets, steps, [2e-9] * 15)
    found, result = characterise_typical(array, "/nonexistent", "fake")
    assert found["steps"] == pytest.approx(steps, abs=0.05e-3)
    trips = TAPS + offsets + result["codes"] * steps
    assert np.all(result["trimmed"] - RESOLUTION / 2 <= trips + 1e-9)
    assert np.all(result["trimmed"] + RESOLUTION / 2 >= trips - 1e-9)


# ARBITER INPUTS IN THE SCHEMATIC AND THE EXTRACTED SLICE

SCHEMATIC_SLICE = """\
.subckt outskew_slice vin tap_lo tap_hi clkc stop vbias vcas vreset trim0 trim1 trim2 trim3 dout vdd vss
xcomp vin tap_lo clkc stop vbias vcas vreset trim0 trim1 trim2 trim3 dout vdd vss outskew_comparator
.ends
"""

EXTRACTED_SLICE = """\
.subckt outskew_slice vin tap_lo tap_hi clkc stop vbias vcas vreset trim0 trim1 trim2 trim3 dout vdd vss
X17 xcomp_ain xcomp_setin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X18 xcomp_aref xcomp_setref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C5 xcomp_ain vss 1.2e-15
.ends
"""


@pytest.mark.parametrize("text, expected", [(SCHEMATIC_SLICE, "xcomp."), (EXTRACTED_SLICE, "xcomp_"),
                                            (".subckt outskew_bias a b\n.ends\n", "xcomp.")])
def test_arbiter_inputs_follow_the_slice_netlist(tmp_path, text, expected):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    assert arbiter_inputs(str(path)) == expected


def test_arbiter_inputs_refuse_a_slice_without_them(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED_SLICE.replace("xcomp_aref", "xcomp_other"))
    with pytest.raises(CharacterisationError):
        arbiter_inputs(str(path))
    with pytest.raises(OSError):
        arbiter_inputs(str(tmp_path / "missing.spice"))


def test_edge_nodes_take_either_path():
    assert edge_nodes("xslice{k}.xcomp.")[:2] == ["v(xslice1.xcomp.ain)", "v(xslice1.xcomp.aref)"]
    assert edge_nodes("xadc.xslice{k}.xcomp_")[-1] == "v(xadc.xslice15.xcomp_aref)"

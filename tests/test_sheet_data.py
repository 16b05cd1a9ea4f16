import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import sheet_data  # noqa: E402
from ramp_cases import make_table  # noqa: E402
from sheet_cases import code_table, sampler_table, trip_log  # noqa: E402

import ramp_post  # noqa: E402

WINDOW_STEP = [0.772, 0.772, 0.772, 1.028, 1.028, 1.028, 1.028, 0.70]


# FIGURES

def test_figures_known_values(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 27.000000\nslices_mw           =  6.250000e-01\n"
                    "bias_mw = 4.5e-02 from= 2.2e-08 to= 3.22e-07\nslices_mw = 0.75\n")
    figures = sheet_data.read_figures(str(path), ["slices_mw", "bias_mw"])
    assert figures == {"slices_mw": 0.75, "bias_mw": 0.045}


def test_figures_missing_and_garbled(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("slices_mw = 0.6\n")
    with pytest.raises(sheet_data.SheetError, match="bias_mw"):
        sheet_data.read_figures(str(path), ["slices_mw", "bias_mw"])
    path.write_text("slices_mw = 0.6\nbias_mw = failed\n")
    with pytest.raises(sheet_data.SheetError, match="not a number"):
        sheet_data.read_figures(str(path), ["slices_mw", "bias_mw"])
    path.write_text("slices_mw = nan\n")
    with pytest.raises(sheet_data.SheetError, match="not finite"):
        sheet_data.read_figures(str(path), ["slices_mw"])
    with pytest.raises(sheet_data.SheetError, match="no log"):
        sheet_data.read_figures(str(tmp_path / "absent.log"), ["slices_mw"])


# TRIP TABLE

def known_trips():
    return {1: [2.5 * code - 1.0 for code in range(-8, 8)],
            8: [-2.0 * code for code in range(-8, 8)],
            15: [3.0 * code + 0.5 for code in range(-8, 8)]}


def test_trip_table_known_answer(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(trip_log(known_trips()))
    trips = sheet_data.trip_table(str(path))
    assert trips[1][0] == pytest.approx(-21.0)       # code -8
    assert trips[1][8] == pytest.approx(-1.0)        # code 0
    assert trips[8][15] == pytest.approx(-14.0)      # code 7, falling with the code
    assert trips[15][15] == pytest.approx(21.5)


def test_trip_table_with_a_scale_column(tmp_path):
    text = trip_log(known_trips()).replace("Index   trip1", "Index   time            trip1")
    lines = [line.replace("\t", "\t1.0e-09\t", 1) if line[:1].isdigit() else line for line in text.splitlines()]
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines))
    assert sheet_data.trip_table(str(path))[15][15] == pytest.approx(21.5)


def test_trip_table_short_garbled_or_absent(tmp_path):
    path = tmp_path / "run.log"
    text = trip_log(known_trips())
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("12\t")))
    with pytest.raises(sheet_data.SheetError, match="rows"):
        sheet_data.trip_table(str(path))
    path.write_text(text.replace("\n7\t", "\n7\tbad "))
    with pytest.raises(sheet_data.SheetError):
        sheet_data.trip_table(str(path))
    path.write_text("span_negative_tap1_mv = 30.1\n")
    with pytest.raises(sheet_data.SheetError, match="no table headed"):
        sheet_data.trip_table(str(path))


# RAMP

def test_ramp_codes_and_levels(tmp_path):
    table_path = tmp_path / "ramp_data.txt"
    make_table(str(table_path))
    table = ramp_post.load_table(str(table_path))
    _, codes = ramp_post.analyse(table)
    post = tmp_path / "post.log"
    post.write_text("codes: " + " ".join(str(code) for code in codes) + "\nconversions = 153\n")
    levels, read = sheet_data.transfer_curve(table, sheet_data.ramp_codes(str(post)))
    assert len(levels) == 153
    assert levels[0] == pytest.approx(0.748, abs=1e-6)
    assert np.median(np.diff(levels)) == pytest.approx(0.002, abs=1e-6)
    assert read[0] == 0 and read[-1] == 15
    with pytest.raises(sheet_data.SheetError, match="against"):
        sheet_data.transfer_curve(table, list(codes[:-1]))


def test_ramp_codes_garbled_or_absent(tmp_path):
    post = tmp_path / "post.log"
    post.write_text("codes: 0 1 x\n")
    with pytest.raises(sheet_data.SheetError, match="integer"):
        sheet_data.ramp_codes(str(post))
    post.write_text("conversions = 153\n")
    with pytest.raises(sheet_data.SheetError, match="codes:"):
        sheet_data.ramp_codes(str(post))
    with pytest.raises(sheet_data.SheetError, match="no post log"):
        sheet_data.ramp_codes(str(tmp_path / "absent.log"))


# SAMPLER MEMORY

@pytest.mark.parametrize("coefficient", [0.2, 0.05])
def test_memory_known_answer(coefficient):
    # a pedestal and a gain below one must not move the answer
    table = sampler_table(WINDOW_STEP, coefficient, offset=0.004, gain=0.98)
    found, instant = sheet_data.memory_coefficient(table)
    assert found == pytest.approx(coefficient, abs=2e-4)
    assert instant == pytest.approx(32e-9, abs=0.1e-9)


def test_memory_step_down():
    table = sampler_table(list(reversed(WINDOW_STEP[:7])) + [0.70], 0.2)
    assert sheet_data.memory_coefficient(table)[0] == pytest.approx(0.2, abs=2e-4)


def test_memory_without_step_or_following():
    with pytest.raises(sheet_data.SheetError, match="no full-window step"):
        sheet_data.memory_coefficient(sampler_table([0.9] * 8, 0.2))
    table = sampler_table(WINDOW_STEP, 0.2)
    table["v(xadc.vhold)"] = np.full(table["time"].shape, 0.772)
    with pytest.raises(sheet_data.SheetError, match="held node moved"):
        sheet_data.memory_coefficient(table)


def test_memory_response_known_answer():
    pole, points = sheet_data.memory_response(0.5, 100e6, [1.0, 25e6, 50e6])
    assert pole == pytest.approx(math.log(2) * 100e6 / (2 * math.pi), rel=1e-9)
    assert points[0][1] == pytest.approx(1.0, abs=1e-6)
    assert points[1][2] == pytest.approx(-math.degrees(math.atan(0.5)), abs=1e-6)
    assert points[2][1] == pytest.approx(1 / 3, abs=1e-9)
    for bad in (0.0, 1.0, -0.2):
        with pytest.raises(sheet_data.SheetError):
            sheet_data.memory_response(bad, 100e6, [1e6])


# CLOCK TO CODE

def test_clock_to_code_worst_in_both_orders():
    early_then_late = code_table([(0, 27e-9 + 0.4e-9), (1, 47e-9 + 0.7e-9)])
    late_then_early = code_table([(1, 27e-9 + 0.7e-9), (0, 47e-9 + 0.4e-9)])
    for table in (early_then_late, late_then_early):
        delay, count = sheet_data.clock_to_code(table)
        assert delay == pytest.approx(0.7e-9, abs=5e-12)
        assert count == 2


def test_clock_to_code_falling_bit_counts():
    delay, _ = sheet_data.clock_to_code(code_table([(2, 27e-9 + 0.3e-9), (2, 57e-9 + 0.9e-9)]))
    assert delay == pytest.approx(0.9e-9, abs=5e-12)


def test_clock_to_code_no_change_or_bad_table(tmp_path):
    with pytest.raises(sheet_data.SheetError, match="no code bit"):
        sheet_data.clock_to_code(code_table([]))
    path = tmp_path / "codes.txt"
    path.write_text("time v(clk) v(code0)\n0 0 0\n1e-9 1.8 0\n")
    with pytest.raises(sheet_data.SheetError, match="columns missing"):
        sheet_data.load_columns(str(path), ["v(clk)", "v(code0)", "v(code1)"])
    path.write_text("time v(clk) v(code0)\n0 0 0\n1e-9 1.8 x\n")
    with pytest.raises(sheet_data.SheetError, match="not a number"):
        sheet_data.load_columns(str(path), ["v(clk)", "v(code0)"])


# LINEARITY

def test_linearity_samples(tmp_path):
    # sample 10 after sample 2, and another corner's sample left out
    for sample, (dnl, inl) in [(10, (0.62, 0.18)), (2, (0.31, 0.42)), (1, (0.05, 0.07))]:
        corner = "tt" if sample == 1 else "slow_cold"
        folder = tmp_path / f"{corner}_sample_{sample}"
        folder.mkdir()
        (folder / "command.log").write_text(f"codes: 0 0\ndnl_lsb = {dnl}\ninl_lsb = {inl}\nwithin = 1\n")
    assert sheet_data.linearity_samples(str(tmp_path), "slow_cold") == [(0.31, 0.42), (0.62, 0.18)]
    (tmp_path / "slow_cold_sample_10" / "command.log").write_text("dnl_lsb = 0.62\n")
    with pytest.raises(sheet_data.SheetError, match="inl_lsb"):
        sheet_data.linearity_samples(str(tmp_path), "slow_cold")
    with pytest.raises(sheet_data.SheetError, match="no fast_hot_sample_N"):
        sheet_data.linearity_samples(str(tmp_path), "fast_hot")
    with pytest.raises(sheet_data.SheetError, match="no slow_cold_sample_N"):
        sheet_data.linearity_samples(str(tmp_path / "empty"), "slow_cold")

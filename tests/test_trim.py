import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from trim import TrimError, code_bits, trim_code  # noqa: E402

STEP = 0.0022


def test_known_codes():
    assert trim_code(0.0, STEP) == 0
    assert trim_code(-0.0045, STEP) == 2     # low trip point is raised by a positive code
    assert trim_code(0.0045, STEP) == -2
    assert trim_code(-0.0010, STEP) == 0     # 0.45 of a step
    assert trim_code(-0.0012, STEP) == 1     # 0.55 of a step


def test_half_step_rounds_away_from_the_offset_side_consistently():
    assert trim_code(-0.5 * STEP, STEP) == 1
    assert trim_code(-1.5 * STEP, STEP) == 2
    assert trim_code(-2.5 * STEP, STEP) == 3


def test_step_sets_the_scale():
    # the same offset with twice the step needs half the code
    assert trim_code(-0.0088, STEP) == 4
    assert trim_code(-0.0088, 2 * STEP) == 2


def test_offsets_beyond_both_ends_are_clamped():
    # -17.6 mV is eight steps: rounding alone gives +8, which four bits read as -8
    assert trim_code(-0.0176, STEP) == 7
    assert trim_code(-0.040, STEP) == 7
    assert trim_code(0.0176, STEP) == -8
    assert trim_code(0.040, STEP) == -8
    assert trim_code(0.0187, STEP) == -8


@pytest.mark.parametrize("offset, step", [(0.001, 0.0), (0.001, -STEP), (float("nan"), STEP),
                                          (0.001, float("inf")), (None, STEP), (0.001, None)])
def test_bad_input_fails(offset, step):
    with pytest.raises(TrimError):
        trim_code(offset, step)


def test_code_bits_are_twos_complement():
    assert code_bits(0) == [0, 0, 0, 0]
    assert code_bits(1) == [1, 0, 0, 0]
    assert code_bits(7) == [1, 1, 1, 0]
    assert code_bits(-1) == [1, 1, 1, 1]
    assert code_bits(-8) == [0, 0, 0, 1]
    assert code_bits(-3) == [1, 0, 1, 1]


@pytest.mark.parametrize("code", [8, -9, 2.0, True, "1"])
def test_code_bits_refuse_codes_outside_four_bits(code):
    with pytest.raises(TrimError):
        code_bits(code)

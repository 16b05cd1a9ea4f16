import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from linearity import LinearityError, end_point, read_transitions, within  # noqa: E402

LSB = 0.016


def ideal(gain=1.0, offset=0.0):
    return [offset + gain * (0.772 + LSB * k) for k in range(1, 16)]


def test_ideal_converter_is_exactly_linear():
    dnl, inl, dnl_worst, inl_worst = end_point(ideal())
    assert dnl_worst < 1e-9 and inl_worst < 1e-9
    assert len(dnl) == 14 and len(inl) == 15


def test_gain_and_offset_do_not_count():
    _, _, dnl_worst, inl_worst = end_point(ideal(gain=1.2, offset=-0.030))
    assert dnl_worst < 1e-9 and inl_worst < 1e-9


def test_known_shift_of_one_transition():
    # transition 8 a quarter LSB high: codes 7 and 8 move by -/+ 0.25, INL 0.25 at transition 8
    levels = ideal()
    levels[7] += 0.25 * LSB
    dnl, inl, dnl_worst, inl_worst = end_point(levels)
    assert dnl[6] == pytest.approx(0.25, abs=1e-9)
    assert dnl[7] == pytest.approx(-0.25, abs=1e-9)
    assert inl[7] == pytest.approx(0.25, abs=1e-9)
    assert dnl_worst == pytest.approx(0.25, abs=1e-9)
    assert inl_worst == pytest.approx(0.25, abs=1e-9)


def test_sign_of_inl():
    levels = ideal()
    levels[4] -= 0.4 * LSB
    _, inl, _, inl_worst = end_point(levels)
    assert inl[4] == pytest.approx(-0.4, abs=1e-9)
    assert inl_worst == pytest.approx(0.4, abs=1e-9)


def test_end_point_lsb_comes_from_the_ends():
    # last transition one LSB high: the end-point LSB grows by 1/14 and every width reads short
    levels = ideal()
    levels[14] += LSB
    dnl, _, _, _ = end_point(levels)
    assert dnl[0] == pytest.approx(14 / 15 - 1, abs=1e-9)
    assert dnl[13] == pytest.approx(2 * 14 / 15 - 1, abs=1e-9)


@pytest.mark.parametrize("where", [1, 12])
def test_worst_found_wherever_it_is(where):
    # a large and a small error, in both orders along the transfer
    levels = ideal()
    levels[where] += 0.45 * LSB
    levels[13 - where] -= 0.1 * LSB
    _, _, dnl_worst, inl_worst = end_point(levels)
    assert dnl_worst == pytest.approx(0.45, abs=1e-9)
    assert inl_worst == pytest.approx(0.45, abs=1e-9)


def test_missing_code_fails_the_dnl():
    levels = ideal()
    levels[6] = levels[7]
    dnl, _, dnl_worst, _ = end_point(levels)
    assert min(dnl) == pytest.approx(-1.0, abs=0.1)
    assert within(dnl_worst, 0.0) == 0


def test_within_uses_both_figures():
    assert within(0.5, 0.5) == 1
    assert within(0.51, 0.1) == 0
    assert within(0.1, 0.51) == 0


@pytest.mark.parametrize("levels, message", [
    (ideal()[:14], "14 transitions"),
    (ideal()[:7] + [float("nan")] + ideal()[8:], "finite"),
    (list(reversed(ideal())), "not above"),
])
def test_bad_transitions_fail(levels, message):
    with pytest.raises(LinearityError, match=message):
        end_point(levels)


def test_reading_transitions():
    text = "\n".join(f"transition {k} = {level:.9f}" for k, level in enumerate(ideal(), start=1))
    assert read_transitions("model ready\n" + text + "\ndone\n") == pytest.approx(ideal())


@pytest.mark.parametrize("text, message", [
    ("", "missing: 1 2"),
    ("\n".join(f"transition {k} = 0.9" for k in range(1, 15)), "missing: 15"),
    ("transition 3 = 0.8\ntransition 3 = 0.81", "twice"),
    ("transition 3 = x0.8", "not a number"),
    ("transition 16 = 0.8", "no transition 16"),
    ("transition three = 0.8", "cannot read"),
])
def test_garbled_transitions_fail(text, message):
    with pytest.raises(LinearityError, match=message):
        read_transitions(text)

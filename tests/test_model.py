import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from model_run import ModelError, transitions, write_parameters  # noqa: E402

LSB = 0.016
TAPS = [0.772 + LSB * k for k in range(1, 16)]
STEP = 0.0022


@pytest.fixture(scope="module", autouse=True)
def icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed, so the model cannot run"


def run(tmp_path, sampler=(1.0, 0.0, 0.0), offsets=None, codes=None, decision=None, seed=1):
    offsets = offsets or [0.0] * 15
    codes = codes or [0] * 15
    decision = decision or [2.5e-9] * 15
    path = write_parameters(str(tmp_path / "p.txt"), sampler, TAPS, offsets, [STEP] * 15, codes, decision)
    return transitions(path, str(tmp_path), seed)


def test_ideal_model_converts_at_its_taps(tmp_path):
    assert run(tmp_path) == pytest.approx(TAPS, abs=1e-6)


def test_offsets_and_trim_codes_move_the_trip_points(tmp_path):
    offsets = [0.0] * 15
    codes = [0] * 15
    offsets[3], codes[3] = 0.0045, -2     # trimmed to 0.1 mV above its tap
    offsets[9], codes[9] = -0.004, 0      # untrimmed, 4 mV low
    found = run(tmp_path, offsets=offsets, codes=codes)
    assert found[3] == pytest.approx(TAPS[3] + 0.0001, abs=1e-6)
    assert found[9] == pytest.approx(TAPS[9] - 0.004, abs=1e-6)


def test_sampler_gain_and_offset_refer_trip_points_to_the_input(tmp_path):
    # held = 0.01 + 0.9 vin, so a trip point t is crossed at vin = (t - 0.01) / 0.9
    found = run(tmp_path, sampler=(0.9, 0.01, 0.4))
    assert found == pytest.approx([(tap - 0.01) / 0.9 for tap in TAPS], abs=1e-6)


def test_transitions_are_ordered_even_when_trip_points_are_not(tmp_path):
    offsets = [0.0] * 15
    offsets[4] = 0.020                    # comparator 5 above comparator 6
    found = run(tmp_path, offsets=offsets)
    assert found[4] == pytest.approx(TAPS[5], abs=1e-6)
    assert found[5] == pytest.approx(TAPS[4] + 0.020, abs=1e-6)


def test_slow_comparator_decides_at_random(tmp_path):
    decision = [2.5e-9] * 15
    decision[7] = 5.5e-9                  # longer than the 5 ns half-period
    first = run(tmp_path, decision=decision, seed=3)
    second = run(tmp_path, decision=decision, seed=4)
    assert first != pytest.approx(TAPS, abs=1e-4)
    assert first != pytest.approx(second, abs=1e-6)
    # a decision exactly at the half-period is still in time
    decision[7] = 5.0e-9
    assert run(tmp_path, decision=decision) == pytest.approx(TAPS, abs=1e-6)


def test_never_decided_is_written_as_slow(tmp_path):
    decision = [2.5e-9] * 15
    decision[0] = float("inf")
    write_parameters(str(tmp_path / "p.txt"), (1.0, 0.0, 0.0), TAPS, [0.0] * 15, [STEP] * 15, [0] * 15, decision)
    assert "comparator 1 0.788000000 0.000000000 0.002200000 0 1000.000000" in (tmp_path / "p.txt").read_text()


@pytest.mark.parametrize("sampler", [(0.0, 0.0, 0.1), (1.0, 0.0, 1.0), (1.0, float("nan"), 0.1)])
def test_unmodelled_sampler_fails(tmp_path, sampler):
    with pytest.raises(ModelError, match="sampler"):
        write_parameters(str(tmp_path / "p.txt"), sampler, TAPS, [0.0] * 15, [STEP] * 15, [0] * 15, [1e-9] * 15)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("comparator 9 ", "comparator 10 "), "comparator 9"),
    (lambda text: text.replace("sampler", "sample"), "sampler line"),
    (lambda text: text.replace(" 0 2.500000\ncomparator 5", " 9 2.500000\ncomparator 5"), "outside -8"),
    (lambda text: "\n".join(text.splitlines()[:10]), "comparator 10"),
])
def test_garbled_parameter_file_fails(tmp_path, damage, message):
    path = write_parameters(str(tmp_path / "p.txt"), (1.0, 0.0, 0.0), TAPS, [0.0] * 15, [STEP] * 15,
                            [0] * 15, [2.5e-9] * 15)
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(damage(text))
    with pytest.raises(ModelError, match=message):
        transitions(path, str(tmp_path))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot open"):
        transitions(str(tmp_path / "absent.txt"), str(tmp_path))

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import ramp_post  # noqa: E402
from ramp_cases import PERIOD, ideal_bits, make_table  # noqa: E402


def run(tmp_path, **case):
    path = tmp_path / "ramp_data.txt"
    make_table(str(path), **case)
    figures, codes = ramp_post.analyse(ramp_post.load_table(str(path)))
    return figures, codes


def test_ideal_converter(tmp_path):
    figures, codes = run(tmp_path)
    assert figures["code_errors"] == 0
    assert figures["missing_codes"] == 0
    assert figures["reversals"] == 0
    assert figures["bubbles"] == 0
    assert figures["capture_errors"] == 0
    assert figures["range_errors"] == 0
    assert figures["stop_errors"] == 0
    assert figures["encoder_errors"] == 0
    assert figures["unknown_codes"] == 0
    assert figures["conversions"] == 153
    assert abs(figures["offset_t8_mv"]) <= 1.01  # 2 mV steps
    assert list(codes[:3]) == [0, 0, 0] and codes[-1] == 15


def test_known_offset_and_sign(tmp_path):
    # every transition 6 mV high
    figures, _ = run(tmp_path, converter=lambda vin: ideal_bits(vin, shift=0.006))
    assert 4.99 <= figures["offset_t8_mv"] <= 7.01
    assert 4.99 <= figures["transition_offset_mv"] <= 7.01
    figures, _ = run(tmp_path, converter=lambda vin: ideal_bits(vin, shift=-0.006))
    assert -7.01 <= figures["offset_t8_mv"] <= -4.99


def test_worst_transition_in_both_orders(tmp_path):
    def skewed(first, second):
        def converter(vin):
            taps = 0.772 + 0.016 * np.arange(1, 16)
            taps[1] += first
            taps[9] += second
            return vin > taps
        return converter
    forward, _ = run(tmp_path, converter=skewed(0.003, -0.009))
    backward, _ = run(tmp_path, converter=skewed(-0.009, 0.003))
    assert 7.99 <= forward["transition_offset_mv"] <= 10.01
    assert 7.99 <= backward["transition_offset_mv"] <= 10.01


def test_missing_code_and_reversal(tmp_path):
    def no_code_9(vin):
        bits = ideal_bits(vin)
        if int(np.sum(bits)) == 9:
            bits[8] = False
        return bits
    figures, _ = run(tmp_path, converter=no_code_9)
    assert figures["missing_codes"] == 1
    assert figures["reversals"] == 0

    def one_reversal(vin):
        bits = ideal_bits(vin)
        if abs(vin - 0.950) < 1e-6:
            bits = ideal_bits(0.930)
        return bits
    figures, _ = run(tmp_path, converter=one_reversal)
    assert figures["reversals"] == 1
    assert figures["code_errors"] == 1


def test_bubble_counted_and_corrected(tmp_path):
    # a bubble far from the boundary is counted on dk and removed by the encoder
    def bubble(vin):
        bits = ideal_bits(vin)
        if abs(vin - 0.950) < 1e-6:
            bits[3] = False
        return bits
    figures, codes = run(tmp_path, converter=bubble)
    assert figures["bubbles"] == 1
    assert figures["reversals"] == 0
    assert figures["encoder_errors"] == 0
    assert codes[(950 - 748) // 2] == 11


def test_codes_come_from_the_encoder(tmp_path):
    # dk are ideal, and an encoder that gives 8 for nine ones leaves code 9 missing
    def no_code_9(bits):
        ones = int(np.sum(bits))
        return 8 if ones == 9 else ones
    figures, _ = run(tmp_path, encoder=no_code_9)
    assert figures["bubbles"] == 0
    assert figures["capture_errors"] == 0
    assert figures["missing_codes"] == 1
    assert figures["reversals"] == 0
    assert figures["encoder_errors"] == 8  # 16 mV of 2 mV steps

    # an encoder that gives 15 for nothing at 0 V fails the range check
    def stuck_high(bits):
        return 15 if not np.any(bits) else int(np.sum(bits))
    figures, _ = run(tmp_path, encoder=stuck_high)
    assert figures["range_errors"] == 4  # judged at 0 V, 0.772 V and twice at 0.70 V
    assert figures["missing_codes"] == 1


def test_code_one_clock_late(tmp_path):
    # every transition shows one 2 mV step later, and each change of code disagrees with its dk
    figures, _ = run(tmp_path)
    late, _ = run(tmp_path, extra_latency=1)
    assert 1.99 <= late["offset_t8_mv"] - figures["offset_t8_mv"] <= 2.01
    assert late["encoder_errors"] >= 15
    assert figures["encoder_errors"] == 0


def test_unknown_code(tmp_path):
    # code[0] sits mid-rail for the read of ramp conversion 50, whose code appears 15.6 ns after its fall
    fall = 2e-9 + 52 * PERIOD
    figures, codes = run(tmp_path, unknown_code_at=fall + 16e-9)
    assert figures["unknown_codes"] == 1
    assert figures["encoder_errors"] == 1
    assert codes[50] == -1


def test_range_check(tmp_path):
    figures, _ = run(tmp_path, converter=lambda vin: ideal_bits(vin) if vin < 1.5 else np.zeros(15, bool))
    assert figures["range_errors"] == 1
    assert figures["stop_errors"] == 0


def test_outputs_lost_during_clock_stop(tmp_path):
    from ramp_cases import HOLD_WINDOWS
    # outputs drop to zero 20 ns into the stop-high window, which starts on code 15
    figures, _ = run(tmp_path, forget_at=HOLD_WINDOWS[0][0] + 20e-9)
    assert 5 <= figures["stop_errors"] <= 8
    assert figures["range_errors"] == 0


def test_settled_error_magnitude(tmp_path):
    figures, _ = run(tmp_path, settle_error=-0.0042)
    assert 4.1 <= figures["settle_error_mv"] <= 4.3
    assert 4.1 <= figures["step_error_mv"] <= 4.3


def test_mean_input_current_and_sign(tmp_path):
    figures, _ = run(tmp_path)
    assert abs(figures["input_current_ua"]) < 1e-6
    figures, _ = run(tmp_path, input_current=2.5e-6)
    assert 2.49 <= figures["input_current_ua"] <= 2.51
    figures, _ = run(tmp_path, input_current=-1.2e-6)
    assert -1.21 <= figures["input_current_ua"] <= -1.19


def test_missing_file_fails(tmp_path):
    with pytest.raises(ramp_post.RampError, match="no waveform table"):
        ramp_post.load_table(str(tmp_path / "absent.txt"))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "ramp_data.txt"
    make_table(str(path), garble=True)
    with pytest.raises(ramp_post.RampError, match="not a number"):
        ramp_post.load_table(str(path))


def write_times(path, times):
    with open(path, "w") as handle:
        handle.write("time " + " ".join(ramp_post.COLUMNS) + "\n")
        for k, time in enumerate(times):
            handle.write(f"{time:.10e} " + " ".join(f"{0.1 * k:.4f}" for _ in ramp_post.COLUMNS) + "\n")


def test_repeated_times_keep_the_first(tmp_path):
    path = tmp_path / "ramp_data.txt"
    write_times(path, [0.0, 1e-9, 1e-9, 1e-9, 2e-9])
    table = ramp_post.load_table(str(path))
    assert list(table["time"]) == [0.0, 1e-9, 2e-9]
    assert list(table[ramp_post.COLUMNS[0]]) == pytest.approx([0.0, 0.1, 0.4])


def test_time_going_backwards_fails(tmp_path):
    path = tmp_path / "ramp_data.txt"
    write_times(path, [0.0, 2e-9, 1e-9, 3e-9])
    with pytest.raises(ramp_post.RampError, match="time goes backwards"):
        ramp_post.load_table(str(path))


def test_one_distinct_time_fails(tmp_path):
    path = tmp_path / "ramp_data.txt"
    write_times(path, [1e-9, 1e-9, 1e-9])
    with pytest.raises(ramp_post.RampError, match="fewer than two distinct times"):
        ramp_post.load_table(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "ramp_data.txt"
    make_table(str(path), drop_column="v(d7)")
    with pytest.raises(ramp_post.RampError, match="columns missing"):
        ramp_post.load_table(str(path))


def test_missing_code_column_fails(tmp_path):
    path = tmp_path / "ramp_data.txt"
    make_table(str(path), drop_column="v(code2)")
    with pytest.raises(ramp_post.RampError, match="columns missing: v\\(code2\\)"):
        ramp_post.load_table(str(path))


def test_failed_cosimulation_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * run at tt\nDoing analysis at TEMP = 27.000000\n")
    ramp_post.check_log(str(log))
    log.write_text("outskew_encoder.vvp: Unable to open input file.\nDoing analysis at TEMP = 27.000000\n")
    with pytest.raises(ramp_post.RampError, match="run.log:1: the encoder's co-simulation failed"):
        ramp_post.check_log(str(log))
    log.write_text("Instance: aencoder   Message: Warning: mismatched XSPICE/co-simulator input counts: 17/0.\n")
    with pytest.raises(ramp_post.RampError, match="co-simulation failed"):
        ramp_post.check_log(str(log))
    with pytest.raises(ramp_post.RampError, match="no simulation log"):
        ramp_post.check_log(str(tmp_path / "absent.log"))


def test_main_exits_nonzero_without_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    assert ramp_post.main() == 1
    assert "no waveform table" in capsys.readouterr().err


def test_main_exits_nonzero_without_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    make_table(str(tmp_path / "ramp_data.txt"))
    assert ramp_post.main() == 1
    assert "no simulation log" in capsys.readouterr().err

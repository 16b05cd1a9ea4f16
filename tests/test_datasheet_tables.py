import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet_tables  # noqa: E402
import sheet_data  # noqa: E402


def write_log(folder, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(text)


def trim_log(scale):
    lines = []
    for tap in (1, 8, 15):
        lines += [f"span_negative_tap{tap}_mv = {scale * 20 + tap}", f"span_positive_tap{tap}_mv = {scale * 18}",
                  f"step_min_tap{tap}_mv = {scale * 2.1}", f"step_max_tap{tap}_mv = {scale * 2.4 + tap / 10}"]
    return "\n".join(lines) + "\n"


def test_trim_rows_by_corner_and_tap(tmp_path):
    write_log(str(tmp_path / "spec" / "trim" / "tt"), trim_log(1.0))
    write_log(str(tmp_path / "spec" / "trim" / "fast_hot"), trim_log(2.0))
    lines = datasheet_tables.trim_section(str(tmp_path))
    assert "| tt | 15 | 35.00 | 18.00 | 2.10 | 3.90 |" in lines
    assert "| fast_hot | 1 | 41.00 | 36.00 | 4.20 | 4.90 |" in lines
    assert "| slow_cold | all | not run | not run | not run | not run |" in lines


def test_trim_missing_figure_or_folder(tmp_path):
    write_log(str(tmp_path / "spec" / "trim" / "tt"), trim_log(1.0).replace("step_max_tap8_mv", "step_max_tap9_mv"))
    with pytest.raises(sheet_data.SheetError, match="step_max_tap8_mv"):
        datasheet_tables.trim_section(str(tmp_path))
    with pytest.raises(sheet_data.SheetError, match="no trim bench"):
        datasheet_tables.trim_section(str(tmp_path / "elsewhere"))


def test_power_rows_and_garbled(tmp_path):
    folder = str(tmp_path / "spec" / "power_blocks" / "tt")
    write_log(folder, "sampler_mw = 0.001\nclockgen_mw = 0.25\nbias_mw = 0.04\nslices_mw = 0.6\n"
                      "encoder_mw = 0.1\ntotal_mw = 0.991\n")
    power = str(tmp_path / "spec" / "power" / "tt")
    lines = datasheet_tables.power_section(folder, power)
    assert "| Fifteen slices | 0.6000 |" in lines
    assert "| Sum | 0.9910 |" in lines
    assert "not checked" in lines[-1]
    write_log(power, "supply_a = -5.5e-04\nsupply_mw = 0.992\n")
    assert "0.9920 mW" in datasheet_tables.power_section(folder, power)[-1]
    write_log(folder, "sampler_mw = 0.001\nclockgen_mw = 0.25\nbias_mw = 0.04\nslices_mw = failed\n")
    with pytest.raises(sheet_data.SheetError):
        datasheet_tables.power_section(folder, power)


def test_markers_must_exist():
    text = "<!-- noise: written by doc/datasheet_tables.py -->\nold\n<!-- end of noise -->\n"
    assert "new" in datasheet_tables.replace(text, "noise", ["new"])
    assert "old" not in datasheet_tables.replace(text, "noise", ["new"])
    with pytest.raises(sheet_data.SheetError, match="markers"):
        datasheet_tables.replace(text, "power by block", ["new"])


def test_results_note_names_the_schematic_slice(tmp_path):
    os.makedirs(tmp_path / "spec")
    with open(tmp_path / "spec" / "values.csv", "w") as handle:
        handle.write("row,where,value,netlist\nmissing_codes,tt,0,schematic\n")
    with open(tmp_path / "report.json", "w") as handle:
        handle.write('{"verdict": "OPEN", "checks": {"spec": {"items": [{"name": "missing_codes", '
                     '"status": "pass", "text": "0 (at most 0) at tt"}]}}}')
    lines = datasheet_tables.results_section(str(tmp_path), "a run")
    assert "with the drawn slice no comparator decides" in lines[0]
    assert "| missing_codes | at most 0 | 0 | tt | pass | schematic |" in lines[-1]

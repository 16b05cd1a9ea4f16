import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))

from bench_env import BenchError  # noqa: E402
from bias import (CAPTURES, DECIDING_SLICE, figures, node_voltages, nodesets, open_loop,  # noqa: E402
                  standin_converter, standin_slice, wrong_decisions)

SCHEMATIC = """\
.subckt outskew_slice vin tap_lo vbias vss
xr1 vbias sense vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends
.subckt outskew_bias ref_lo ref_hi vbias vcas vreset vdd vss
xreptail rtail sense vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5
xrsense vbias sense vss sky130_fd_pr__res_high_po w=0.35 l=10
xrvlo vm vreset vss sky130_fd_pr__res_high_po_0p35 l=32
.ends
"""

EXTRACTED = """\
* outskew_bias, extracted by Magic
.subckt outskew_bias ref_lo ref_hi vbias vcas vreset vdd vss
X12 rtail sense vss vss sky130_fd_pr__nfet_01v8 ad=1.76 pd=8.88 as=1.18 ps=4.59 w=4 l=0.25
X60 sense vbias vss sky130_fd_pr__res_high_po_0p35 l=10
Cw6 dhi sense 5.29e-17
.ends
"""


def test_open_loop_finds_the_resistor_by_its_nets():
    opened = open_loop(SCHEMATIC)
    assert "* loop opened: xrsense vbias sense" in opened
    assert "\nxr1 vbias sense vss" in opened  # same nets, other subcircuit
    assert "\nxrvlo vm vreset" in opened
    opened = open_loop(EXTRACTED)
    assert "* loop opened: X60 sense vbias" in opened
    assert "\nX12 rtail sense" in opened
    assert "\nCw6 dhi sense" in opened


def test_open_loop_refuses_missing_or_doubled_resistors():
    with pytest.raises(BenchError):
        open_loop(SCHEMATIC.replace("xrsense vbias sense", "xrsense vbias other"))
    with pytest.raises(BenchError):
        open_loop(EXTRACTED.replace("Cw6 dhi sense 5.29e-17", "X61 vbias sense vss sky130_fd_pr__res_high_po_0p35 l=4"))
    with pytest.raises(BenchError):
        open_loop("")


def test_figures_reads_values_and_refuses_faults_and_garble():
    assert figures("phase_margin_deg = 61.5\nunity_hz = 1.2e6\n") == {"phase_margin_deg": 61.5, "unity_hz": 1.2e6}
    with pytest.raises(BenchError):
        figures("phase_margin_deg = 61.5\nError: measure unity_hz out of interval\n")
    with pytest.raises(BenchError):
        figures("phase_margin_deg = nan_or_garble\n")
    with pytest.raises(BenchError):
        figures("Warning: singular matrix: check node x\n")


TRANSIENT = os.path.join(ROOT, "bench", "bias_transient.inc")
SETTLE = os.path.join(ROOT, "bench", "bias_settle.inc")
READY = os.path.join(ROOT, "bench", "bias_ready.inc")


def run_deck(tmp_path, body, *includes):
    deck = tmp_path / "deck.sp"
    deck.write_text("known loop\n" + body + "".join(f".include {include}\n" for include in includes) + ".end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return figures(run.stdout)


def expected_margin(gain, first, second):
    """Phase margin of gain / ((1 + s/first)(1 + s/second)), from its crossover."""
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


@pytest.mark.parametrize("second", [1e6, 3e6])
def test_loop_margin_known_answer(tmp_path, second):
    gain, first = 1000.0, 1e3
    # a gain of 1000 with its pole at first, then an inverting unity stage with its pole at second
    body = f"""\
gfirst 0 first xbias.sense 0 1m
rfirst first 0 1meg
cfirst first 0 {1 / (2 * math.pi * first * 1e6):.6e}
gsecond vbias 0 first 0 1m
rsecond vbias 0 1k
csecond vbias 0 {1 / (2 * math.pi * second * 1e3):.6e}
"""
    found = run_deck(tmp_path, body, os.path.join(ROOT, "bench", "loop_margin.inc"))
    assert found["phase_margin_deg"] == pytest.approx(expected_margin(gain, first, second), abs=0.5)
    at_1k = gain / math.sqrt((1 + (1e3 / first) ** 2) * (1 + (1e3 / second) ** 2))
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(at_1k), abs=0.1)


@pytest.mark.parametrize("bump", [2e-3, -3e-3])
def test_startup_and_kick_known_answer(tmp_path, bump):
    # vbias enters the 1 % band about 0.75 V at 1.27 us, and moves by bump for 1 ns between the
    # reads before and after clkc in the last cycles but one
    body = f"""\
vbias vbias 0 pwl(0 0 1.1u 0.70 1.3u 0.75 1.5749u 0.75 1.575u {0.75 + bump} 1.576u {0.75 + bump} 1.5761u 0.75 1.6u 0.75)
"""
    found = run_deck(tmp_path, body, TRANSIENT, SETTLE)
    assert found["startup_ns"] == pytest.approx(270, abs=2)
    assert found["kick_mv"] == pytest.approx(abs(bump) * 1e3, abs=0.05)
    assert found["vbias_final_v"] == pytest.approx(0.75, abs=1e-4)
    assert found["drift_mv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("slope", [4e-3, -4e-3])
def test_startup_not_read_while_vbias_drifts(tmp_path, slope):
    # inside the band from 1.2 us, but still moving by 4 mV over the last 200 ns, a tenth of the band
    # being 0.75 mV
    body = f"""\
vbias vbias 0 pwl(0 0 1.2u 0.75 1.6u {0.75 + 2 * slope})
"""
    found = run_deck(tmp_path, body, TRANSIENT, SETTLE)
    assert "startup_ns" not in found
    assert found["drift_mv"] == pytest.approx(abs(slope) * 1e3, rel=0.02)


# CLOSED-LOOP OPERATING POINT

PRINTED = """\
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
vbias = 7.264000e-01
xbias.sense = 7.263900e-01
xslice1.xcomp.tail = 8.100000e-02
vdd#branch = -3.33333e-04
"""


def test_node_voltages_keep_nodes_and_skip_branches():
    values = node_voltages(PRINTED)
    assert values == {"vbias": 0.7264, "xbias.sense": 0.72639, "xslice1.xcomp.tail": 0.081}
    lines = nodesets(values).splitlines()
    assert lines[1] == ".nodeset v(xbias.sense)=0.72639"
    assert len(lines) == 3


def test_node_voltages_refuse_faults_garble_and_nothing():
    with pytest.raises(BenchError):
        node_voltages(PRINTED + "Error: singular matrix\n")
    with pytest.raises(BenchError):
        node_voltages(PRINTED.replace("8.100000e-02", "8.1e-0x"))
    with pytest.raises(BenchError):
        nodesets(node_voltages("Doing analysis at TEMP = 27\n"))


# START-UP IN THE CONVERTER AND DECISIONS ONCE READY IS HIGH

SLICE = """\
.subckt outskew_slice vin tap_lo tap_hi clkc stop vbias vcas vreset trim0 trim1 trim2 trim3 dout vdd vss
xcomp vin tap_lo clkc stop vbias vcas vreset trim0 trim1 trim2 trim3 dout vdd vss outskew_comparator
xseg1 tap_hi tap_lo vss sky130_fd_pr__res_high_po w=5.73 l=1.0
.ends
"""


def converter_text(slices=range(1, 16)):
    ports = ["vin", "refp", "refn", "clk"] + [f"trim{k}_{b}" for k in range(1, 16) for b in range(4)]
    ports += [f"d{k}" for k in range(1, 16)] + ["vdd", "vss"]
    lines = [".subckt outskew_adc " + " ".join(ports[:4])]
    lines += ["+ " + " ".join(ports[i:i + 8]) for i in range(4, len(ports), 8)]
    lines += [f"xslice{k} vhold tap{k} tap{k + 1} clkc stop vbias vcas vreset trim{k}_0 trim{k}_1 trim{k}_2 trim{k}_3 "
              f"d{k} vdd vss outskew_slice" for k in slices]
    lines.append(".ends")
    return "\n".join(lines) + "\n", len(ports)


def test_standin_slice_swaps_only_the_comparator():
    text = standin_slice(SLICE)
    assert text.startswith(".subckt outskew_slice_standin vin tap_lo")
    assert "dout vdd vss outskew_comparator_pins\n" in text
    assert "xseg1 tap_hi tap_lo vss sky130_fd_pr__res_high_po" in text
    with pytest.raises(BenchError):
        standin_slice(SLICE.replace(" outskew_comparator\n", " outskew_other\n"))
    with pytest.raises(BenchError):
        standin_slice("")


def test_standin_converter_keeps_one_slice_and_places_every_port():
    text, count = converter_text()
    out = standin_converter(text, 8)
    placed = [line for line in out.splitlines() if line.startswith("xslice")]
    assert [line.split()[-1] for line in placed].count("outskew_slice") == 1
    assert placed[7].endswith(" outskew_slice") and placed[6].endswith("outskew_slice_standin")
    assert out.count("\n+ ") == text.count("\n+ ")  # the port list stays whole
    last = out.splitlines()[-1].split()
    assert last[0] == "xadc" and last[-1] == "outskew_adc" and len(last) == count + 2
    assert last[1:5] == ["vin", "refp", "refn", "clk"] and last[5] == "trim" and last[-3:-1] == ["vdd", "0"]
    with pytest.raises(BenchError):
        standin_converter(converter_text(range(1, 15))[0], 8)
    with pytest.raises(BenchError):
        standin_converter(text.replace("outskew_adc", "other"), 8)


def captures(levels):
    return {f"d8_capture_{m}": level for m, level in zip(CAPTURES, levels)}


def test_wrong_decisions_known_answers():
    right = [1.8 if m % 2 else 0.0 for m in CAPTURES]
    assert wrong_decisions(captures(right), 8, CAPTURES, 1.8) == 0
    # every decision inverted, as from a swapped sign
    assert wrong_decisions(captures([1.8 - level for level in right]), 8, CAPTURES, 1.8) == len(CAPTURES)
    # stuck low: the odd half is wrong; one output between the rails counts as wrong either way
    assert wrong_decisions(captures([0.0] * len(CAPTURES)), 8, CAPTURES, 1.8) == len(CAPTURES) // 2
    assert wrong_decisions(captures([0.9] + right[1:]), 8, CAPTURES, 1.8) == 1
    assert wrong_decisions(captures(right[:1] + [0.9] + right[2:]), 8, CAPTURES, 1.8) == 1


def test_wrong_decisions_refuse_a_missing_capture():
    values = captures([0.0] * len(CAPTURES))
    del values[f"d8_capture_{CAPTURES[5]}"]
    with pytest.raises(BenchError):
        wrong_decisions(values, 8, CAPTURES, 1.8)


def test_ready_schedule_follows_the_encoder():
    rtl = open(os.path.join(ROOT, "rtl", "outskew_encoder.sv")).read()
    startup = int(re.search(r"BIAS_STARTUP_CYCLES = (\d+);", rtl).group(1))
    extra = int(re.search(r"READY_CYCLES = BIAS_STARTUP_CYCLES \+ (\d+);", rtl).group(1))
    # the first clk rise after the ramp is m = 100; ready rises at rise startup + extra after rst_n,
    # with the code of the capture before it
    assert CAPTURES[0] == 99 + startup + extra - 1
    assert DECIDING_SLICE == 8 and len(CAPTURES) == 20


@pytest.mark.parametrize("late", [0, 1])
def test_ready_deck_known_answer(tmp_path, late):
    # A converter whose vbias enters the 1 % band about 0.75 V at 1.355 us and whose d8 follows the input
    # at once; with late set, d8 stays low until 2.05 us, which spoils captures 201 and 203.
    _, count = converter_text()
    ports = " ".join(["vin", "refp", "refn", "clk"] + [f"t{i}" for i in range(60)] + [f"d{k}" for k in range(1, 16)]
                     + ["vdd", "vss"])
    gate = "(time > 2.05u)" if late else "1"
    body = f"""\
.param vdd=1.8
.subckt outskew_adc {ports}
vbias vbias vss pwl(0 0 1.1u 0.70 1.4u 0.75)
bd8 d8 vss v = {gate} * (v(vin) > 0.9 ? v(vdd) : 0)
.ends
xadc vin refp refn clk {" ".join(["trim"] * 60)} {" ".join(f"d{k}" for k in range(1, 16))} vdd 0 outskew_adc
"""
    assert len(body.splitlines()[-1].split()) == count + 2
    found = run_deck(tmp_path, body, READY, SETTLE)
    assert found["startup_ns"] == pytest.approx(355, abs=2)
    assert found["vdd_v"] == pytest.approx(1.8)
    assert wrong_decisions(found, 8, CAPTURES, found["vdd_v"]) == 2 * late

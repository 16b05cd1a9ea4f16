import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from corners import typical_header  # noqa: E402

FIXTURES = os.path.join(ROOT, "tests", "fixtures")

# one of each device kind the comparators use, two of some so that their difference is pure mismatch
DEVICES = """
vd d 0 0.9
vg g 0 0.9
xpair1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.45
xpair2 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.45
xtail d g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.25
xload d g d d sky130_fd_pr__pfet_01v8 w=5 l=1
xseg1 d g 0 sky130_fd_pr__res_high_po w=5.73 l=1.0
xseg2 d g 0 sky130_fd_pr__res_high_po w=5.73 l=1.0
"""
PROBES = ["@m.xpair1.msky130_fd_pr__nfet_01v8_lvt[delvto]", "@m.xpair2.msky130_fd_pr__nfet_01v8_lvt[delvto]",
          "@m.xtail.msky130_fd_pr__nfet_01v8[delvto]", "@m.xload.msky130_fd_pr__pfet_01v8[delvto]",
          "@r.xseg1.rbody[resistance]", "@r.xseg2.rbody[resistance]"]


def kit_header(name):
    with open(os.path.join(FIXTURES, name)) as handle:
        text = handle.read()
    return text.replace("/opt/pdk", os.environ.get("PDK_ROOT", "/opt/pdk"))


# the start-up file that signoff gives every ngspice it runs on this kit, benches' own included
START_UP = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def draws(tmp_path, header, tag):
    """Mismatch of each device: threshold shifts less the nominal ones, and the resistor ratio."""
    (tmp_path / ".spiceinit").write_text(START_UP)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    values = {}
    for switch in (0, 1):
        text = re.sub(r"MC_MM_SWITCH=\d", f"MC_MM_SWITCH={switch}", header)
        deck = tmp_path / f"{tag}_{switch}.sp"
        deck.write_text(f"seed check\n{text}\n{DEVICES}\n.control\nset numdgt=12\nop\nprint {' '.join(PROBES)}\n.endc\n.end\n")
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                             env=environment)
        assert "Compatibility modes selected: hs a" in run.stdout, "ngspice did not read the start-up file"
        printed = dict(re.findall(r"^(@\S+) = (\S+)", run.stdout, re.M))
        missing = [probe for probe in PROBES if probe not in printed]
        assert run.returncode == 0 and not missing, f"ngspice run {deck} failed: {run.stdout[-800:]}"
        values[switch] = [float(printed[probe]) for probe in PROBES]
    shifts = [values[1][index] - values[0][index] for index in range(4)]
    return shifts + [values[1][4] / values[1][5]]


@pytest.fixture(scope="module")
def ngspice():
    assert shutil.which("ngspice"), "ngspice is not installed, so the seed check cannot run"


def test_same_seed_draws_the_same_mismatch_at_tt_and_slow_cold(ngspice, tmp_path):
    slow_cold = kit_header("header_slow_cold_sample_3.spice")
    at_slow_cold = draws(tmp_path, slow_cold, "slow_cold")
    at_tt = draws(tmp_path, typical_header(slow_cold), "tt")
    assert all(abs(value) > 1e-5 for value in at_tt[:4]), "no mismatch drawn"
    assert abs(at_tt[4] - 1) > 1e-5, "no resistor mismatch drawn"
    for index in range(4):
        assert at_tt[index] == pytest.approx(at_slow_cold[index], abs=1e-9)
    assert at_tt[4] == pytest.approx(at_slow_cold[4], rel=1e-9)


def test_another_seed_draws_other_mismatch(ngspice, tmp_path):
    slow_cold = kit_header("header_slow_cold_sample_3.spice")
    other = slow_cold.replace(".option seed=3", ".option seed=4")
    assert other != slow_cold
    first = draws(tmp_path, typical_header(slow_cold), "seed3")
    second = draws(tmp_path, typical_header(other), "seed4")
    assert all(abs(a - b) > 1e-6 for a, b in zip(first[:4], second[:4]))

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from corners import HeaderError, seed_of, typical_header  # noqa: E402

FIXTURES = os.path.join(ROOT, "tests", "fixtures")


def fixture(name):
    with open(os.path.join(FIXTURES, name)) as handle:
        return handle.read()


def body(text):
    return [line.rstrip() for line in text.splitlines()[1:] if line.strip()]


def test_slow_cold_becomes_signoffs_own_tt_header():
    made = typical_header(fixture("header_slow_cold_sample_3.spice"))
    assert body(made) == body(fixture("header_tt_sample_3.spice"))
    assert made.splitlines()[0] == "* tt with the mismatch of: slow_cold sample 3"


def test_fast_hot_becomes_tt_and_keeps_its_seed():
    original = fixture("header_fast_hot_sample_1.spice")
    made = typical_header(original)
    assert seed_of(made) == seed_of(original) == 1
    assert ".temp 27" in made and ".param vdd=1.8" in made
    assert "parameters_fet_tt.spice" in made and "res_typical__cap_typical__lin.spice" in made
    assert "_ff" not in made and "res_low" not in made and "cap_low" not in made


def test_mismatch_switch_is_kept():
    made = typical_header(fixture("header_slow_cold_sample_3.spice"))
    assert ".param MC_MM_SWITCH=1" in made


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(".temp -40\n", ""), ".temp"),
    (lambda text: text.replace(".param vdd=1.62\n", ""), "vdd"),
    (lambda text: text.replace("parameters_fet_ss", "parameters_fet_xx"), "parameters_fet"),
    (lambda text: text.replace(".option seed=3", ".option noseed"), "seed"),
    (lambda text: text.replace("* slow_cold sample 3\n", ""), "title"),
    (lambda text: text.replace("corners/ss.spice", "corners/nokit.spice"), "corners"),
])
def test_damaged_header_fails(damage, message):
    with pytest.raises(HeaderError, match=message):
        typical_header(damage(fixture("header_slow_cold_sample_3.spice")))

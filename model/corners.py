import re

# signoff gives each mismatch sample its seed twice: as SIGNOFF_SEED in the environment and as
# '.option seed=N' in $SIGNOFF_HEADER, next to '.param MC_MM_SWITCH=1'. ngspice draws every device's
# AGAUSS term from that seed in netlist order, and the kit scales it by the same mismatch constant at
# every corner. A deck run under the tt includes with the same seed line therefore draws the same
# mismatch as under the slow_cold ones (tests/test_mismatch_seed.py).

TYPICAL_TEMP = 27
TYPICAL_VDD = 1.8

SWAPS = [
    (r"parameters_fet_(tt|ss|ff|sf|fs)\.spice", "parameters_fet_tt.spice", 1),
    (r"parameters_res_(nom|high|low)\.spice", "parameters_res_nom.spice", 1),
    (r"parameters_cap_(nom|high|low)\.spice", "parameters_cap_nom.spice", 1),
    (r"corners/(tt|ss|ff|sf|fs)\.spice", "corners/tt.spice", 1),
    (r"corners/(tt|ss|ff|sf|fs)/specialized_cells\.spice", "corners/tt/specialized_cells.spice", 1),
    (r"rescap/res_(typical|high|low)__cap_(typical|high|low)", "rescap/res_typical__cap_typical", 2),
]


class HeaderError(Exception):
    pass


def typical_header(text):
    """The same header at tt, 1.8 V and 27 C, keeping its seed and mismatch switches."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise HeaderError("header does not start with signoff's title comment")
    body = "\n".join(lines[1:])
    for pattern, replacement, count in SWAPS:
        body, made = re.subn(pattern, replacement, body)
        if made != count:
            raise HeaderError(f"header has {made} lines matching {pattern}, {count} expected")
    body, made = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {TYPICAL_TEMP}", body)
    if made != 1:
        raise HeaderError(f"header has {made} .temp lines, 1 expected")
    body, made = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={TYPICAL_VDD}", body)
    if made != 1:
        raise HeaderError(f"header has {made} '.param vdd' lines, 1 expected")
    if not re.search(r"(?m)^\.option\s+seed=\d+", body):
        raise HeaderError("header has no '.option seed=N' line")
    return f"* tt with the mismatch of: {lines[0].lstrip('* ').strip()}\n{body}\n"


def seed_of(text):
    match = re.search(r"(?m)^\.option\s+seed=(\d+)", text)
    if not match:
        raise HeaderError("header has no '.option seed=N' line")
    return int(match.group(1))

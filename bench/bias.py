import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from bench_env import BenchError, signoff_environment  # noqa: E402

LOAD = os.path.join(ROOT, "bench", "bias_load.inc")
MARGIN = os.path.join(ROOT, "bench", "loop_margin.inc")
POINT = os.path.join(ROOT, "bench", "loop_point.inc")
TRANSIENT = os.path.join(ROOT, "bench", "bias_transient.inc")
SETTLE = os.path.join(ROOT, "bench", "bias_settle.inc")
READY = os.path.join(ROOT, "bench", "bias_ready.inc")
PINS = os.path.join(ROOT, "bench", "comparator_pins.inc")
CONVERTER = os.path.join(ROOT, "netlist", "outskew_adc.spice")
CLOCK = os.path.join(ROOT, "bench", "bias_clock.inc")
# clkc and stop held at the levels of each phase, since the loop's load changes with the tails' state.
# The supply is a plain DC source here: a transient operating point reads the start-up run's ramp at
# zero time, which left the extracted bias unpowered at slow_cold.
LOOP_STATES = (("precharge", "0", "0"), ("evaluate", "{vdd}", "0"), ("stopped", "{vdd}", "{vdd}"))
# the fifteen slices that load the bias, as schematics
SLICES = [os.path.join(ROOT, "netlist", name + ".spice")
          for name in ("outskew_slice", "outskew_comparator", "outskew_threshold", "outskew_arbiter")]
# the converter's front end, which the start-up run takes whole
FRONT = [os.path.join(ROOT, "netlist", name + ".spice") for name in ("outskew_clockgen", "outskew_sampler")]
# In the start-up run one slice decides and the others are stand-ins. bench/bias_ready.inc drives its
# input 16 mV either side of its tap in alternate samples, and slice 8's decisions are read at the
# captures m = 200 to 219, of which the odd ones hold the sample above the tap.
DECIDING_SLICE = 8
CAPTURES = range(200, 220)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
NODE = re.compile(r"^([\w.]+) = (\S+)\s*$")
FAULTS = re.compile(r"(?i)(\berror\b|timestep too small|singular matrix|aborted|could not find|unknown subckt|fatal)")


def open_loop(netlist, subckt="outskew_bias", ends=("vbias", "sense")):
    """The netlist with the replica's sense resistor taken out of the named subcircuit.

    The resistor is found by its two nets, so the same search serves the schematic and the
    extracted bias, whose device names differ.
    """
    lines = netlist.splitlines()
    inside = False
    found = []
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x") or len(words) < 5:
            continue
        model = next((word for word in words[1:] if word.lower().startswith("sky130_fd_pr__res_")), None)
        if model and {words[1].lower(), words[2].lower()} == set(ends):
            found.append(number)
    if not found:
        raise BenchError(f"no resistor between {ends[0]} and {ends[1]} in subcircuit {subckt}")
    if len(found) > 1:
        raise BenchError(f"{len(found)} resistors between {ends[0]} and {ends[1]} in subcircuit {subckt}")
    lines[found[0]] = "* loop opened: " + lines[found[0]]
    return "\n".join(lines) + "\n"


def matched_values(text, pattern, what):
    """Every line of text that pattern matches, as name and number, after checking it for faults."""
    fault = next((line for line in text.splitlines() if FAULTS.search(line)), None)
    if fault:
        raise BenchError(f"ngspice: {fault.strip()}")
    values = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed {what}: {line.strip()}")
    return values


def figures(text):
    """name = number lines of an ngspice run."""
    return matched_values(text, FIGURE, "figure line")


def node_voltages(text):
    """Node voltages printed by print all after an operating point."""
    return matched_values(text, NODE, "node voltage")


def nodesets(values):
    """.nodeset lines that hold every node voltage of a closed-loop operating point."""
    if not values:
        raise BenchError("the closed-loop operating point gave no node voltages")
    return "".join(f".nodeset v({name})={value:.9g}\n" for name, value in values.items())


def standin_slice(slice_text):
    """The slice as its ladder segment and tap decoupling, with the stand-in comparator for its own."""
    lines = []
    renamed = replaced = 0
    for line in slice_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "outskew_slice":
            line = line.replace("outskew_slice", "outskew_slice_standin", 1)
            renamed += 1
        elif words and words[0].lower().startswith("x") and words[-1] == "outskew_comparator":
            line = line[:line.rindex("outskew_comparator")] + "outskew_comparator_pins"
            replaced += 1
        lines.append(line)
    if renamed != 1 or replaced != 1:
        raise BenchError(f"slice netlist: {renamed} outskew_slice subcircuits and {replaced} comparators, not one of each")
    return "\n".join(lines) + "\n"


def standin_converter(converter_text, kept):
    """The converter with every slice but the one on tap kept as a stand-in, and the line that
    places it, with every trim pin on net trim and vss on ground."""
    lines = []
    slices = set()
    ports = None
    header = None
    for line in converter_text.splitlines():
        words = line.split()
        if header is not None:
            if words and words[0] == "+":
                header += words[1:]
                lines.append(line)
                continue
            ports, header = header, None
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "outskew_adc":
            header = words[2:]
        match = re.match(r"^xslice(\d+)\s", line)
        if match and words[-1] == "outskew_slice":
            slices.add(int(match.group(1)))
            if int(match.group(1)) != kept:
                line = line[:line.rindex("outskew_slice")] + "outskew_slice_standin"
        lines.append(line)
    if ports is None:
        raise BenchError("no outskew_adc subcircuit in the converter's netlist")
    if slices != set(range(1, 16)):
        raise BenchError(f"the converter's netlist places slices {sorted(slices)}, not 1 to 15")
    if ports[-1] != "vss":
        raise BenchError("the converter's last port is not vss")
    nets = ["trim" if port.startswith("trim") else port for port in ports[:-1]] + ["0"]
    lines.append("xadc " + " ".join(nets) + " outskew_adc")
    return "\n".join(lines) + "\n"


def wrong_decisions(values, slice_number, captures, vdd):
    """Captures at which the slice's output is not the side of its tap that the input was on, or
    sits between the rails; the input is above the tap at odd captures."""
    wrong = 0
    for m in captures:
        name = f"d{slice_number}_capture_{m}"
        if name not in values:
            raise BenchError(f"no figure {name}")
        level = values[name] / vdd
        if 0.2 < level < 0.8 or level < -0.1 or level > 1.1:
            wrong += 1
        elif (level >= 0.8) != (m % 2 == 1):
            wrong += 1
    return wrong


def simulate(folder, name, parts, parse=figures):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(f"outskew bias {name}\n")
        for part in parts:
            handle.write(f".include {part}\n")
        handle.write(".end\n")
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode} on {name}")
    return parse(run.stdout + run.stderr)


def startup(bench, folder):
    """Start-up of the bias under test in the converter from the supply's ramp, and the decisions of
    one whole slice from the capture whose code comes out as ready rises."""
    with open(SLICES[0]) as handle:
        standin = standin_slice(handle.read())
    with open(CONVERTER) as handle:
        converter = standin_converter(handle.read(), DECIDING_SLICE)
    parts = []
    for name, text in (("slice_standin", standin), ("converter", converter)):
        path = os.path.join(folder, name + ".spice")
        with open(path, "w") as handle:
            handle.write(text)
        parts.append(path)
    results = simulate(folder, "startup", [bench["header"], bench["netlist"]] + SLICES + FRONT + [PINS] + parts
                       + [READY, SETTLE])
    if "vdd_v" not in results or results["vdd_v"] <= 0:
        raise BenchError("no supply level at the end of the run")
    results["wrong_after_ready"] = wrong_decisions(results, DECIDING_SLICE, CAPTURES, results["vdd_v"])
    for name in ("vbias_final_v", "kick_mv", "drift_mv", "wrong_after_ready"):
        if name not in results:
            raise BenchError(f"no figure for {name}")
        print(f"{name} = {results[name]:.6g}")
    # A start-up still under way at the end of the run has no figure, so its row is not measured and
    # fails, while the decisions keep theirs.
    if "startup_ns" in results:
        print(f"startup_ns = {results['startup_ns']:.6g}")
    else:
        print("bias: vbias still moving at the end of the run, no start-up figure", file=sys.stderr)


def main():
    bench = signoff_environment()
    folder = bench["folder"]
    mode = sys.argv[1] if len(sys.argv) > 1 else "all"
    if mode not in ("all", "loop", "startup"):
        raise BenchError(f"unknown mode {mode}")
    if mode == "startup":
        startup(bench, folder)
        return
    with open(bench["netlist"]) as handle:
        opened = open_loop(handle.read())
    opened_path = os.path.join(folder, "netlist_open_loop.spice")
    with open(opened_path, "w") as handle:
        handle.write(opened)

    results = {}
    if mode == "all":
        results.update(simulate(folder, "transient",
                                [bench["header"], bench["netlist"]] + SLICES + [CLOCK, LOAD, TRANSIENT, SETTLE]))
    margins = []
    for state, clkc, stop in LOOP_STATES:
        levels = os.path.join(folder, f"levels_{state}.inc")
        with open(levels, "w") as handle:
            handle.write(f"vdd vdd 0 {{vdd}}\nvclkc clkc 0 {clkc}\nvstop stop 0 {stop}\n")
        # The loop's own operating point starts from the closed loop's, node by node. Where gmin and
        # source stepping fail, ngspice falls back to a transient operating point, in which the
        # inductor that closes the opened loop at DC carries no current, so the replica settled away
        # from vbias and the loop gain read -66 dB at slow_cold.
        closed = simulate(folder, f"point_{state}", [bench["header"], bench["netlist"]] + SLICES + [LOAD, levels, POINT],
                          node_voltages)
        point = os.path.join(folder, f"point_{state}.inc")
        with open(point, "w") as handle:
            handle.write(nodesets(closed))
        loop = simulate(folder, f"loop_{state}", [bench["header"], opened_path] + SLICES + [LOAD, levels, point, MARGIN])
        if "phase_margin_deg" not in loop:
            raise BenchError(f"no phase margin in the {state} loop run")
        for name, value in loop.items():
            results[f"{state}_{name}"] = value
        margins.append(loop["phase_margin_deg"])
    results["phase_margin_deg"] = min(margins)
    wanted = ["phase_margin_deg"] + (["startup_ns", "kick_mv"] if mode == "all" else [])
    missing = [name for name in wanted if name not in results]
    if missing:
        raise BenchError(f"no figure for {' '.join(missing)}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)

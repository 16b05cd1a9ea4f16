import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import results_table  # noqa: E402
import sheet_data  # noqa: E402

DATASHEET = os.path.join(ROOT, "doc", "datasheet.md")
CORNERS = ["tt", "slow_cold", "fast_hot"]
RATE_HZ = 100e6
LOOP_FREQUENCIES_HZ = [100e3, 300e3, 1e6, 3e6, 10e6]
TRIM_FIGURES = ["span_negative", "span_positive", "step_min", "step_max"]
BLOCKS = [("sampler", "Sampler, the n-well of its PMOS devices"), ("clockgen", "Clock generator and clkc tree"),
          ("bias", "Tail bias"), ("slices", "Fifteen slices"), ("encoder", "Encoder cells")]
NOISE_FIGURES = ["integration_ns", "band_mhz", "pair_current_ua", "noise_uv_rms", "density_top_nv",
                 "probe_ohm", "poly_noise_ratio"]


def begin(name):
    return f"<!-- {name}: written by doc/datasheet_tables.py -->"


def end(name):
    return f"<!-- end of {name} -->"


def bench_folder(run, bench, corner):
    return os.path.join(run, "spec", bench, corner)


def relative(path):
    return os.path.relpath(os.path.abspath(path), ROOT)


# SECTIONS

def results_section(run, name):
    report = os.path.join(run, "report.json")
    if not os.path.isfile(report):
        return [f"No whole run was found at {relative(run)}, so this table is empty until "
                "`signoff run signoff/outskew.toml` has been made and this script run again."]
    values, report = results_table.load(run)
    pending = results_table.pending_rows()
    sources = sorted({results_table.SOURCES.get(row["netlist"], row["netlist"]) for row in values})
    return [f"From {name} in {relative(run)}, whose verdict was SIGNOFF {report['verdict']}. "
            f"Figures come from: {', '.join(sources)}. {results_table.SLICE_NOTE} "
            f"A failed row on the pending list reads \"fail, pending\".",
            "", results_table.rows_table(values, report, pending)]


def trim_section(run):
    lines = [f"From the trim bench's logs in {relative(run)} (schematic comparator, trim bench).", "",
             "| Corner | Tap | Negative span (mV) | Positive span (mV) | Smallest step (mV) | Largest step (mV) |",
             "|---|---|---|---|---|---|"]
    found = 0
    for corner in CORNERS:
        log = os.path.join(bench_folder(run, "trim", corner), "run.log")
        if not os.path.isdir(bench_folder(run, "trim", corner)):
            lines.append(f"| {corner} | all | not run | not run | not run | not run |")
            continue
        for tap in sheet_data.TRIM_TAPS:
            names = [f"{figure}_tap{tap}_mv" for figure in TRIM_FIGURES]
            figures = sheet_data.read_figures(log, names)
            lines.append(f"| {corner} | {tap} | " + " | ".join(f"{figures[name]:.2f}" for name in names) + " |")
        found += 1
    if not found:
        raise sheet_data.SheetError(f"no trim bench folder under {run}")
    return lines


def input_current_section(run):
    lines = [f"From the ramp's post logs in {relative(run)} (schematic converter, ramp bench), mean over the "
             "ramp from 0.748 to 1.052 V.", "", "| Corner | Mean current from vin (uA) |", "|---|---|"]
    found = 0
    for corner in CORNERS:
        folder = bench_folder(run, "ramp", corner)
        if not os.path.isdir(folder):
            lines.append(f"| {corner} | not run |")
            continue
        figures = sheet_data.read_figures(os.path.join(folder, "post.log"), ["input_current_ua"])
        lines.append(f"| {corner} | {figures['input_current_ua']:.3f} |")
        found += 1
    if not found:
        raise sheet_data.SheetError(f"no ramp bench folder under {run}")
    return lines


def memory_section(run):
    lines = [f"From the held node of the ramp's full-window step (0.772 to 1.028 V) in {relative(run)} "
             "(schematic converter, ramp bench).", "",
             "| Corner | a | Equivalent pole (MHz) | Delay at low frequency (ns) | " +
             " | ".join(f"Gain, phase at {frequency / 1e6:g} MHz" for frequency in LOOP_FREQUENCIES_HZ) + " |",
             "|---|---|---|---|" + "---|" * len(LOOP_FREQUENCIES_HZ)]
    found = 0
    for corner in CORNERS:
        folder = bench_folder(run, "ramp", corner)
        if not os.path.isdir(folder):
            lines.append(f"| {corner} | " + " | ".join(["not run"] + [""] * (2 + len(LOOP_FREQUENCIES_HZ))) + " |")
            continue
        table = sheet_data.ramp_post.load_table(os.path.join(folder, "ramp_data.txt"))
        coefficient, _ = sheet_data.memory_coefficient(table)
        pole, points = sheet_data.memory_response(coefficient, RATE_HZ, LOOP_FREQUENCIES_HZ)
        cells = [f"{gain:.4f}, {phase:.2f} deg" for _, gain, phase in points]
        delay_ns = coefficient / (1 - coefficient) * 1e9 / RATE_HZ
        lines.append(f"| {corner} | {coefficient:.4f} | {pole / 1e6:.1f} | {delay_ns:.2f} | " + " | ".join(cells) + " |")
        found += 1
    if not found:
        raise sheet_data.SheetError(f"no ramp bench folder under {run}")
    return lines


def timing_section(clockgen_run, decision_run):
    rows = [("clockgen", "t_phi_ns", "phi falls, sampler opens"),
            ("clockgen", "t_nonoverlap_ns", "clkc rises after phi falls, evaluation starts"),
            ("decision", "t_decide_ns", "decision at 1 mV, after clkc rises, worst tap and sign"),
            ("clockgen", "t_clkc_fall_ns", "clkc falls after clk rises, precharge")]
    runs = {"clockgen": clockgen_run, "decision": decision_run}
    lines = [f"From the clockgen bench in {relative(clockgen_run)} and the decision bench in "
             f"{relative(decision_run)} (schematic).", "",
             "| Event | " + " | ".join(f"{corner} (ns)" for corner in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    found = 0
    for bench, name, label in rows:
        cells = []
        for corner in CORNERS:
            folder = bench_folder(runs[bench], bench, corner)
            if not os.path.isdir(folder):
                cells.append("not run")
                continue
            cells.append(f"{sheet_data.read_figures(os.path.join(folder, 'run.log'), [name])[name]:.3f}")
            found += 1
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    if not found:
        lines.append("")
        lines.append("Neither bench has been run in these folders.")
    return lines


def power_section(folder, power_folder):
    log = os.path.join(folder, "run.log")
    if not os.path.isdir(folder):
        return [f"Not run: no power_blocks folder at {relative(folder)} (`make power-blocks`)."]
    names = [f"{block}_mw" for block, _ in BLOCKS] + ["total_mw"]
    figures = sheet_data.read_figures(log, names)
    lines = [f"From `make power-blocks` in {relative(folder)} (schematic converter with the routed encoder's "
             "cells, tt, 30 conversions).", "", "| Block | Power (mW) |", "|---|---|"]
    for block, label in BLOCKS:
        lines.append(f"| {label} | {figures[block + '_mw']:.4f} |")
    lines.append(f"| Sum | {figures['total_mw']:.4f} |")
    lines.append("")
    if os.path.isdir(power_folder):
        whole = sheet_data.read_figures(os.path.join(power_folder, "run.log"), ["supply_mw"])["supply_mw"]
        lines.append(f"The power bench gave {whole:.4f} mW in {relative(power_folder)}.")
    else:
        lines.append(f"The power bench has not been run in {relative(power_folder)}, so the sum is not checked.")
    return lines


def latency_section(folder):
    path = os.path.join(folder, "power_blocks_codes.txt")
    if not os.path.isdir(folder):
        return [f"Not run: no power_blocks folder at {relative(folder)} (`make power-blocks`)."]
    table = sheet_data.load_columns(path, ["v(clk)"] + [f"v(code{bit})" for bit in range(4)])
    delay, count = sheet_data.clock_to_code(table)
    period_ns = 1e9 / RATE_HZ
    return [f"The longest delay from a clk rise to a change of code[3:0] was {delay * 1e9:.3f} ns over "
            f"{count} bit changes, in the routed encoder's cells at tt (`make power-blocks`, "
            f"{relative(folder)}). With it, code[3:0] is valid {1.5 * period_ns + delay * 1e9:.2f} ns after the "
            "sampling instant at 100 MS/s."]


def noise_section(folder):
    if not os.path.isdir(folder):
        return [f"Not run: no noise folder at {relative(folder)} (`make noise`)."]
    figures = sheet_data.read_figures(os.path.join(folder, "run.log"), NOISE_FIGURES)
    return [f"From `make noise` in {relative(folder)} (schematic sense stage, tt). This is an estimate.", "",
            "| Quantity | Value |", "|---|---|",
            f"| Integration time, clkc rising to the sense node at mid-swing | {figures['integration_ns']:.3f} ns |",
            f"| Noise bandwidth, 1/(2 T) | {figures['band_mhz']:.1f} MHz |",
            f"| Current in each input device, mid-integration | {figures['pair_current_ua']:.2f} uA |",
            f"| Input-referred density at the top of the band | {figures['density_top_nv']:.2f} nV/rtHz |",
            f"| Input-referred noise, 1 kHz to the band edge | {figures['noise_uv_rms']:.1f} uV rms |",
            f"| res_high_po check: measured over 4kTR density, at {figures['probe_ohm'] / 1e3:.1f} kOhm | "
            f"{figures['poly_noise_ratio']:.3f} |"]


# WRITING

def replace(text, name, lines):
    if begin(name) not in text or end(name) not in text:
        raise sheet_data.SheetError(f"doc/datasheet.md has no markers for {name}")
    block = "\n".join([begin(name), ""] + lines + ["", end(name)])
    return text[:text.index(begin(name))] + block + text[text.index(end(name)) + len(end(name)):]


def main():
    parser = argparse.ArgumentParser(description="Write the run figures into doc/datasheet.md.")
    parser.add_argument("--run", default=results_table.RUN, help="whole run folder (report.json, values.csv)")
    parser.add_argument("--run-name", default="the whole run", help="words that name the whole run")
    parser.add_argument("--ramp", help="run folder holding spec/ramp/CORNER (default: --run)")
    parser.add_argument("--trim", help="run folder holding spec/trim/CORNER (default: --run)")
    parser.add_argument("--clockgen", help="run folder holding spec/clockgen/CORNER (default: --run)")
    parser.add_argument("--decision", help="run folder holding spec/decision/CORNER (default: --run)")
    parser.add_argument("--power", help="run folder holding spec/power/tt (default: --run)")
    parser.add_argument("--blocks", default=os.path.join(ROOT, "build", "power_blocks"),
                        help="run folder of make power-blocks")
    parser.add_argument("--noise", default=os.path.join(ROOT, "build", "noise"), help="run folder of make noise")
    parser.add_argument("--output", default=DATASHEET)
    arguments = parser.parse_args()
    ramp = arguments.ramp or arguments.run
    trim = arguments.trim or arguments.run
    try:
        with open(arguments.output) as handle:
            text = handle.read()
        text = replace(text, "results", results_section(arguments.run, arguments.run_name))
        text = replace(text, "trim", trim_section(trim))
        text = replace(text, "input current", input_current_section(ramp))
        text = replace(text, "sampler memory", memory_section(ramp))
        text = replace(text, "timing", timing_section(arguments.clockgen or arguments.run,
                                                      arguments.decision or arguments.run))
        text = replace(text, "power by block", power_section(bench_folder(arguments.blocks, "power_blocks", "tt"),
                                                             bench_folder(arguments.power or arguments.run, "power", "tt")))
        text = replace(text, "latency", latency_section(bench_folder(arguments.blocks, "power_blocks", "tt")))
        text = replace(text, "noise", noise_section(bench_folder(arguments.noise, "noise", "tt")))
    except (sheet_data.SheetError, sheet_data.ramp_post.RampError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

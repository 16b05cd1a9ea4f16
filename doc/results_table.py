import csv
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "outskew")
BEGIN = "<!-- results: written by doc/results_table.py from the run named below -->"
END = "<!-- end of results -->"
TRIM_ROWS = ["trim_step_min", "trim_step_max", "trim_span_negative", "trim_span_positive"]
CORNERS = ["tt", "slow_cold", "fast_hot"]
SOURCES = {"configured": "logic (Icarus, OpenROAD)"}
# the drawn slice makes no decision in the converter (slice_layout on signoff/pending)
SLICE_NOTE = "The schematic figures take the schematic slice only; with the drawn slice no comparator decides."
MODEL_ROWS = {"linearity_yield", "model_agreement"}      # the model, from characterisation on these netlists


def load(run_folder):
    values_path = os.path.join(run_folder, "spec", "values.csv")
    report_path = os.path.join(run_folder, "report.json")
    for path in (values_path, report_path):
        if not os.path.isfile(path):
            raise SystemExit(f"results_table: {path} is missing; run signoff run signoff/outskew.toml first")
    with open(values_path) as handle:
        values = list(csv.DictReader(handle))
    with open(report_path) as handle:
        report = json.load(handle)
    return values, report


def limit_text(item_text):
    # "2.11 mV (at most 4) at fast_hot; ..." -> "at most 4"
    if "(" in item_text and ")" in item_text:
        return item_text[item_text.index("(") + 1:item_text.index(")")]
    return ""


def pending_rows():
    path = os.path.join(ROOT, "signoff", "pending")
    with open(path) as handle:
        keys = [line.split()[0] for line in handle if line.strip() and not line.startswith("#")]
    return {key.split(":")[2] for key in keys if key.startswith("outskew:spec:")}


def rows_table(values, report, pending):
    items = report["checks"]["spec"]["items"]
    lines = ["| Row | Limit | Worst | Corner | Status | From |", "|---|---|---|---|---|---|"]
    for item in items:
        name = item["name"]
        measured = [row for row in values if row["row"] == name]
        status = item["status"]
        if status == "fail" and name in pending:
            status = "fail, pending"
        text = item.get("text", "").split(" [open:")[0]
        if not measured:
            lines.append(f"| {name} | | | | {status}: {text} | |")
            continue
        worst = text.split(" (")[0] if "(" in text else text
        corner = text.split(") at ")[1].split(";")[0] if ") at " in text else ""
        source = sorted({SOURCES.get(row["netlist"], row["netlist"]) for row in measured})
        if name in MODEL_ROWS:
            source = [f"model ({', '.join(source)} characterisation)"]
        lines.append(f"| {name} | {limit_text(text)} | {worst} | {corner} | {status} | {', '.join(source)} |")
    return "\n".join(lines)


def trim_table(values):
    lines = ["| Corner | " + " | ".join(f"{row} (mV)" for row in TRIM_ROWS) + " |",
             "|---|" + "---|" * len(TRIM_ROWS)]
    for corner in CORNERS:
        cells = []
        for row in TRIM_ROWS:
            found = [item["value"] for item in values if item["row"] == row and item["where"] == corner]
            cells.append(f"{float(found[0]):.3g}" if found else "not run")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    run_name = sys.argv[1] if len(sys.argv) > 1 else "signoff run signoff/outskew.toml"
    values, report = load(RUN)
    pending = pending_rows()
    failed = {item["name"] for item in report["checks"]["spec"]["items"] if item["status"] == "fail"}
    listed = "every failed row is" if failed <= pending else "not every failed row is"
    block = "\n".join([BEGIN, "",
                       f"From the {run_name}, whose verdict was SIGNOFF {report['verdict']}; {listed} on "
                       f"signoff/pending. Figures come from: {', '.join(sorted({SOURCES.get(row['netlist'], row['netlist']) for row in values}))}. "
                       f"{SLICE_NOTE}", "",
                       rows_table(values, report, pending), "",
                       "Trim step and span at each corner (schematic, trim bench):", "",
                       trim_table(values), "", END])
    readme = os.path.join(ROOT, "README.md")
    with open(readme) as handle:
        text = handle.read()
    if BEGIN not in text or END not in text:
        raise SystemExit("results_table: README.md has no results markers")
    text = text[:text.index(BEGIN)] + block + text[text.index(END) + len(END):]
    with open(readme, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()

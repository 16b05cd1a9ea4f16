import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import sheet_data  # noqa: E402

# matplotlib is for the plots alone and is not installed in CI: python3 -m pip install matplotlib
try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    plt = None

LSB_MV = 16.0
TAP_BOTTOM_V = 0.772
SEARCH_WINDOW_MV = 100.0       # the trim bench bisects within this distance of the tap


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35")


def relative(path):
    return os.path.relpath(os.path.abspath(path), ROOT)


# TRANSFER CURVE

def plot_ramp(run, corner, output):
    folder = os.path.join(run, "spec", "ramp", corner)
    codes = sheet_data.ramp_codes(os.path.join(folder, "post.log"))
    table = sheet_data.ramp_post.load_table(os.path.join(folder, "ramp_data.txt"))
    levels, codes = sheet_data.transfer_curve(table, codes)
    taps = TAP_BOTTOM_V + LSB_MV * 1e-3 * (1 + np.arange(15))
    ideal = [int(sum(level > tap for tap in taps)) for level in levels]

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
    axes.step(levels * 1e3, ideal, where="post", color="0.7", label="ideal")
    axes.plot(levels * 1e3, codes, ".", markersize=3, color="C0", label="converter")
    axes.set_xlabel("sampled input (mV)")
    axes.set_ylabel("code")
    axes.set_yticks(range(0, 16, 3))
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(f"Ramp transfer curve, {corner}, trim at centre code", fontsize=10)
    caption(figure, f"{relative(folder)}, schematic converter")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)


# TRIM

def plot_trim(run, corner, output):
    folder = os.path.join(run, "spec", "trim", corner)
    trips = sheet_data.trip_table(os.path.join(folder, "run.log"))

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
    for tap in sheet_data.TRIM_TAPS:
        axes.plot(sheet_data.TRIM_CODES, trips[tap], "o-", markersize=3, label=f"tap {tap}")
    axes.axhspan(-15, 15, color="0.9", zorder=0)
    for edge in (-SEARCH_WINDOW_MV, SEARCH_WINDOW_MV):
        axes.axhline(edge, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip point from the tap (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Trip point against trim code, {corner}", fontsize=10)
    caption(figure, f"{relative(folder)}, schematic comparator. Grey: the 15 mV span each way.\n"
                    "Dotted: the bench's search window, where a point is a bound and not a trip point.")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(output)


# LINEARITY

def plot_linearity(run, corner, output):
    folder = os.path.join(run, "spec", "linearity")
    samples = sheet_data.linearity_samples(folder, corner)
    dnl = [sample[0] for sample in samples]
    inl = [sample[1] for sample in samples]

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
    index = range(1, len(samples) + 1)
    axes.plot(index, dnl, "o", markersize=4, label="worst DNL")
    axes.plot(index, inl, "s", markersize=4, label="worst INL")
    axes.axhline(0.5, color="C3", linewidth=1)
    axes.set_xlabel("mismatch instance")
    axes.set_ylabel("LSB")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    within = sum(1 for worst_dnl, worst_inl in samples if worst_dnl <= 0.5 and worst_inl <= 0.5)
    axes.set_title(f"DNL and INL after trim, {corner}, {within} of {len(samples)} within 0.5 LSB", fontsize=10)
    caption(figure, f"{relative(folder)}, model")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)


PLOTS = {"ramp": (plot_ramp, "tt", "doc/ramp-transfer.png"),
         "trim": (plot_trim, "tt", "doc/trim-trip-points.png"),
         "linearity": (plot_linearity, "slow_cold", "doc/linearity.png")}


def main():
    parser = argparse.ArgumentParser(description="Plot one of the datasheet's figures from a run folder.")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("run", help="signoff run folder, for example build/signoff/outskew")
    parser.add_argument("--corner")
    parser.add_argument("--output")
    arguments = parser.parse_args()
    if plt is None:
        print("plots: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    function, corner, output = PLOTS[arguments.plot]
    try:
        function(arguments.run, arguments.corner or corner, arguments.output or os.path.join(ROOT, output))
    except (sheet_data.SheetError, sheet_data.ramp_post.RampError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

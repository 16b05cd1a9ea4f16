import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from bench_env import BenchError, cpu_seconds, signoff_environment  # noqa: E402
from characterise import CharacterisationError, characterise, open_array, search_codes  # noqa: E402
from corners import HeaderError, typical_header  # noqa: E402
from linearity import LinearityError, end_point, within  # noqa: E402
from model_run import ModelError, transitions, write_parameters  # noqa: E402
from ngspice_pipe import SimulationError  # noqa: E402
from trim import TrimError  # noqa: E402

# End-point DNL and INL of settled transitions do not change under a linear sampler, whose gain
# and offset the end-point line takes out and whose memory has died away at a settled input. The
# model therefore runs here with an ideal sampler, and the agreement bench carries the measured one.
IDEAL_SAMPLER = (1.0, 0.0, 0.0)


def main():
    bench = signoff_environment()
    folder = bench["folder"]
    with open(bench["header"]) as handle:
        header = handle.read()

    # TRIM CODES AT TT
    # the same deck under the tt includes, with this sample's seed line, so the mismatch is the same
    typical_path = os.path.join(folder, "header_tt.spice")
    with open(typical_path, "w") as handle:
        handle.write(typical_header(header))
    array = open_array(folder, "tt_search", typical_path, bench["netlist"])
    try:
        found = search_codes(array)
    finally:
        array.session.close()
    searched = cpu_seconds()
    typical_conversions = array.cycle

    # TRIP POINTS AND DECISION TIMES AT THIS CORNER
    # At the codes applied the model's transitions are the trip points measured here whatever the
    # step, so the step at this corner is not read and the model carries the step found at tt.
    name = bench["corner"]
    start = found["taps"] + found["offsets"] + found["codes"] * found["steps"]
    array = open_array(folder, name, bench["header"], bench["netlist"])
    try:
        result = characterise(array, found["codes"], found["steps"], folder, name, start)
    finally:
        array.session.close()
    characterised = cpu_seconds()

    # MODEL
    parameters = write_parameters(os.path.join(folder, "outskew_model.txt"), IDEAL_SAMPLER, result["taps"],
                                  result["offsets"], result["steps"], result["codes"], result["decision"])
    levels = transitions(parameters, folder, bench["seed"])
    _, _, dnl_worst, inl_worst = end_point(levels)

    # FIGURES
    print("codes: " + " ".join(str(int(code)) for code in found["codes"]))
    print("tt offsets (mV): " + " ".join(f"{1e3 * value:.2f}" for value in found["offsets"]))
    print("tt steps (mV): " + " ".join(f"{1e3 * value:.2f}" for value in found["steps"]))
    print(f"{name} residuals (mV): " + " ".join(f"{1e3 * value:.2f}" for value in result["trimmed"] - result["taps"]))
    print(f"{name} decisions (ns): " + " ".join(f"{1e9 * value:.2f}" for value in result["decision"]))
    print(f"{name} time gains (ps/mV): " + " ".join(f"{1e9 * value:.1f}" for value in result["gain"]))
    print(f"{name} trip less edge-time zero (mV): " + " ".join(f"{1e3 * value:.2f}" for value in result["edge_offset"]))
    print("transitions (V): " + " ".join(f"{value:.5f}" for value in levels))
    undecided = [k + 1 for k in range(15) if not math.isfinite(result["decision"][k])]
    if undecided:
        print("comparators that did not decide 1 mV within the cycle, random in the model: "
              + " ".join(map(str, undecided)))
    finite = [value for value in result["decision"] if math.isfinite(value)]
    print(f"cpu: tt search {searched:.0f} s ({typical_conversions} conversions), "
          f"{name} {characterised - searched:.0f} s ({result['cycles']} conversions), total {cpu_seconds():.0f} s")
    print(f"tt_offset_max_mv = {1e3 * np.max(np.abs(found['offsets'])):.3f}")
    print(f"residual_max_mv = {1e3 * np.max(np.abs(result['trimmed'] - result['taps'])):.3f}")
    if finite:
        print(f"decision_max_ns = {1e9 * max(finite):.3f}")
    print(f"dnl_lsb = {dnl_worst:.4f}")
    print(f"inl_lsb = {inl_worst:.4f}")
    print(f"within = {within(dnl_worst, inl_worst)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CharacterisationError, HeaderError, LinearityError, ModelError, SimulationError,
            TrimError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)

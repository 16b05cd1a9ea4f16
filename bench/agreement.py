import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from bench_env import BenchError, cpu_seconds, signoff_environment  # noqa: E402
from characterise import (CharacterisationError, characterise, characterise_typical, open_array,  # noqa: E402
                          search_codes)
from converter import largest_gap, measure, open_converter  # noqa: E402
from corners import HeaderError, typical_header  # noqa: E402
from linearity import LinearityError  # noqa: E402
from model_run import ModelError, transitions, write_parameters  # noqa: E402
from ngspice_pipe import SimulationError  # noqa: E402
from trim import TrimError  # noqa: E402

SHORTEST_WINDOW = 1.0e-9        # held-node average ends no earlier than this after clk falls


def main():
    bench = signoff_environment()
    folder = bench["folder"]
    name = bench["corner"]
    with open(bench["header"]) as handle:
        header = handle.read()
    typical = typical_header(header)
    at_tt = typical.splitlines()[1:] == header.rstrip("\n").splitlines()[1:]

    # TRIM CODES AT TT, THEN THE COMPARATORS AT THIS CORNER
    # At tt both steps run on one deck, and each comparator goes on to its trimmed search as soon as
    # its own code is known; elsewhere the codes come from the same deck under the tt includes.
    # The converter runs at the trim codes found at tt, where the model's transitions are the trip
    # points measured at this corner whatever the step, so the step is not read here and the model
    # carries the one found at tt.
    if at_tt:
        array = open_array(folder, name, bench["header"], bench["netlist"])
        try:
            found, result = characterise_typical(array, folder, name)
        finally:
            array.session.close()
    else:
        typical_path = os.path.join(folder, "header_tt.spice")
        with open(typical_path, "w") as handle:
            handle.write(typical)
        array = open_array(folder, "tt_search", typical_path, bench["netlist"])
        try:
            found = search_codes(array)
        finally:
            array.session.close()
        start = found["taps"] + found["offsets"] + found["codes"] * found["steps"]
        array = open_array(folder, name, bench["header"], bench["netlist"])
        try:
            result = characterise(array, found["codes"], found["steps"], folder, name, start)
        finally:
            array.session.close()
    characterised = cpu_seconds()

    # TRANSISTOR CONVERTER
    # The held node is averaged from just after the kick of clkc rising until the median decision.
    finite = [value for value in result["decision"] if math.isfinite(value)]
    if not finite:
        raise CharacterisationError(f"no comparator decided within the cycle at {name}")
    window = max(SHORTEST_WINDOW, float(np.median(finite)))
    predicted = result["taps"] + result["offsets"] + result["codes"] * result["steps"]
    converter = open_converter(folder, f"{name}_converter", bench["header"], bench["netlist"],
                               result["codes"], window)
    try:
        measured = measure(converter, predicted, result["gain"], result["edge_offset"])
    finally:
        converter.session.close()
    converted = cpu_seconds()

    # MODEL
    sampler = (measured["gain"], measured["offset"], measured["memory"])
    parameters = write_parameters(os.path.join(folder, "outskew_model.txt"), sampler, result["taps"],
                                  result["offsets"], result["steps"], result["codes"], result["decision"])
    levels = transitions(parameters, folder)
    error, gaps = largest_gap(measured["transitions"], levels)

    # FIGURES
    print("codes: " + " ".join(str(int(code)) for code in found["codes"]))
    print("model transitions (V): " + " ".join(f"{value:.5f}" for value in levels))
    print("transistor transitions (V): " + " ".join(f"{(low + high) / 2:.5f}" for low, high in measured["transitions"]))
    print("gaps (mV): " + " ".join(f"{1e3 * gap:.2f}" for gap in gaps))
    print(f"{name} time gains (ps/mV): " + " ".join(f"{1e9 * value:.1f}" for value in result["gain"]))
    print(f"{name} trip less edge-time zero (mV): " + " ".join(f"{1e3 * value:.2f}" for value in result["edge_offset"]))
    print(f"cpu: comparators {characterised:.0f} s ({result['cycles']} conversions in the last deck), "
          f"converter {converted - characterised:.0f} s "
          f"({measured['conversions']} conversions), total {cpu_seconds():.0f} s")
    print(f"sampler_gain = {measured['gain']:.5f}")
    print(f"sampler_offset_mv = {1e3 * measured['offset']:.3f}")
    print(f"sampler_memory = {measured['memory']:.4f}")
    print(f"sampler_fit_mv = {1e3 * measured['fit_residual']:.3f}")
    print(f"bracket_max_mv = {1e3 * measured['widest']:.3f}")
    print(f"conversions = {measured['conversions']}")
    print(f"error_lsb = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CharacterisationError, HeaderError, LinearityError, ModelError, SimulationError,
            TrimError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)

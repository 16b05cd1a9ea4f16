import math
import os
import subprocess

from linearity import read_transitions

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "outskew_model.sv"), os.path.join(ROOT, "model", "outskew_model_tb.sv")]

# a comparator that never decided in its characterisation cycle is written with this decision time
NEVER_NS = 1000.0


class ModelError(Exception):
    pass


def write_parameters(path, sampler, taps, offsets, steps, codes, decision_s):
    """Parameter file of the model: the sampler, then one line a comparator (volts, ns)."""
    gain, offset, memory = sampler
    if not (math.isfinite(gain) and gain > 0 and math.isfinite(offset) and 0 <= memory < 1):
        raise ModelError(f"sampler gain {gain}, offset {offset} or memory {memory} cannot be modelled")
    rows = [taps, offsets, steps, codes, decision_s]
    if any(len(row) != 15 for row in rows):
        raise ModelError("every comparator needs a tap, offset, step, code and decision time")
    with open(path, "w") as handle:
        handle.write(f"sampler {gain:.9f} {offset:.9f} {memory:.9f}\n")
        for k in range(15):
            decision_ns = decision_s[k] * 1e9 if math.isfinite(decision_s[k]) else NEVER_NS
            handle.write(f"comparator {k + 1} {taps[k]:.9f} {offsets[k]:.9f} {steps[k]:.9f} "
                         f"{int(codes[k])} {decision_ns:.6f}\n")
    return path


def transitions(parameters, folder, seed=1):
    """The model's fifteen code transitions, found by its own testbench in Icarus."""
    image = os.path.join(folder, "outskew_model.vvp")
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image,
         f"-Poutskew_model_tb.PARAMETERS=\"{os.path.abspath(parameters)}\"", f"-Poutskew_model_tb.SEED={seed}"]
        + SOURCES, capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise ModelError(f"iverilog failed: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "outskew_model.out"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout or "FATAL" in run.stderr:
        raise ModelError(f"model run failed: {(run.stdout + run.stderr).strip()[-400:]}")
    return read_transitions(run.stdout)

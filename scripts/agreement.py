#!/usr/bin/env python3
"""Codes of the eight levels on the model against the transistor run."""

import os
import sys

import numpy as np

import blocks
import levels
import model_bench
from conversions import BenchError, read_run


def code_difference(transistor_codes, model_codes):
    """Largest code difference between two runs of the same levels."""
    if len(model_codes) != len(transistor_codes) or not len(model_codes):
        raise BenchError(f"{len(model_codes)} model codes for {len(transistor_codes)} transistor codes")
    return int(np.max(np.abs(np.asarray(model_codes) - np.asarray(transistor_codes))))


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    vref_text = os.environ.get("SIGNOFF_VREF")
    if not run_dir or not vref_text:
        raise BenchError("SIGNOFF_DIR and SIGNOFF_VREF must be set")
    vref = float(vref_text)

    # Read the transistor run, less its warm-up conversion
    print(f"agreement: reading {run_dir}", file=sys.stderr)
    inputs, codes = read_run(run_dir, levels.starts())
    inputs = inputs[1:]
    transistor_codes = np.array(codes[1:], dtype=int)

    # Simulate the blocks at the run's corner, in a folder of their own
    folder = os.path.join(run_dir, "model")
    os.makedirs(folder, exist_ok=True)
    corner = blocks.Corner.from_run_folder(run_dir, folder)
    parameters = model_bench.corner_parameters(corner)
    offsets = blocks.comparator_offsets_mv(corner)

    # The transistor run has no noise and no mismatch, so neither has the model. Absolute
    # zero turns the model's kT/C noise off.
    parameters.update({
        "temp_c": -273.15,
        "mismatch_seed": 1,
        "cap_sigma_pct": 0.0,
        "noise_seed": 1,
        "noise_uv": 0.0,
        "offset_mv_cm050": offsets["cm050"],
        "offset_mv_cm024": offsets["cm024"],
        "offset_mv_cm001": offsets["cm001"],
    })
    levels_text = ",".join(f"{value / vref:.9f}" for value in inputs)
    codes_path = model_bench.run_model(folder, "agreement", parameters, "levels",
                                       [f"+levels={levels_text}"])
    model_codes = np.array(model_bench.read_code_list(codes_path), dtype=int)

    # Compare level by level
    for level, transistor, model in zip(inputs, transistor_codes, model_codes):
        print(f"agreement: {level:+.4f} V, transistors {transistor}, model {model}", file=sys.stderr)
    difference = code_difference(transistor_codes, model_codes)
    print(f"code_difference_lsb = {difference}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)

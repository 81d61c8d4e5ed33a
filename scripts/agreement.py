#!/usr/bin/env python3
"""Model against transistors: codes and top-plate residues of the same conversions."""

import os
import sys

import numpy as np

import blocks
import model_bench
from conversions import PERIOD_NS, BenchError, conversion_starts, load_table, read_run

# Conversions of each deck, the first of them a warm-up at zero: the eight levels of the
# levels deck, or two inputs either side of three DAC1 to DAC2 boundaries
DECKS = {"levels": 9, "boundary": 7}
DECISIONS = 10

# The residue is read this long before each rising edge of cmp_clk, once the array has settled
# and before the comparator's kick reaches the top plates.
BEFORE_EDGE_NS = 0.5


def code_difference(transistor_codes, model_codes):
    """Largest code difference between two runs of the same levels."""
    if len(model_codes) != len(transistor_codes) or not len(model_codes):
        raise BenchError(f"{len(model_codes)} model codes for {len(transistor_codes)} transistor codes")
    return int(np.max(np.abs(np.asarray(model_codes) - np.asarray(transistor_codes))))


def rising_edges(time_ns, clock_v):
    """Times at which the clock crosses half its swing going up."""
    threshold = 0.5 * (np.max(clock_v) + np.min(clock_v))
    if np.max(clock_v) - np.min(clock_v) < 0.5:
        raise BenchError("cmp_clk never swings")
    above = clock_v > threshold
    edges = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        fraction = (threshold - clock_v[index]) / (clock_v[index + 1] - clock_v[index])
        edges.append(time_ns[index] + fraction * (time_ns[index + 1] - time_ns[index]))
    return np.array(edges)


def transistor_residues(path, starts_ns):
    """XL of side p minus XL of side n before each decision, DECISIONS per conversion."""
    data = load_table(path, "residue record")
    if data.shape[1] != 6 or data.shape[0] < 2:
        raise BenchError(f"{path}: expected time and value columns of cmp_clk, XL p and XL n")
    time_ns = data[:, 0] * 1e9
    edges = rising_edges(time_ns, data[:, 1])
    difference = np.interp(edges - BEFORE_EDGE_NS, time_ns, data[:, 3] - data[:, 5])
    residues = []
    for start in starts_ns:
        inside = (edges >= start) & (edges < start + PERIOD_NS)
        if np.count_nonzero(inside) != DECISIONS:
            raise BenchError(f"{path}: {np.count_nonzero(inside)} cmp_clk edges in the conversion at {start} ns")
        residues.append(difference[inside])
    return np.array(residues)


def model_residues(path, conversions):
    """The model's residue file in conversions of DECISIONS, in the order they were written."""
    data = load_table(path, "residue line")
    if data.shape != (conversions * DECISIONS, 2):
        raise BenchError(f"{path}: {data.shape[0]} residues for {conversions} conversions")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: residue times out of order")
    return data[:, 1].reshape(conversions, DECISIONS)


def top_plate_gain(inputs, first_residues):
    """Slope of the first decision's residue against the held input, which no switch has moved."""
    if len(inputs) < 3:
        raise BenchError("need at least three levels to fit the top plate's gain")
    slope, _ = np.polyfit(inputs, first_residues, 1)
    if not 0.5 < slope < 1.2:
        raise BenchError(f"top-plate gain {slope:.4f} is not that of a sampled input")
    return float(slope)


def compared_decisions(transistor_code, model_code):
    """Decisions up to and including the first that differs, after which the arrays part."""
    for decision in range(DECISIONS):
        bit = DECISIONS - 1 - decision
        if (transistor_code >> bit) & 1 != (model_code >> bit) & 1:
            return decision + 1
    return DECISIONS


def residue_difference(transistor, model, transistor_codes, model_codes):
    """Largest residue difference over the decisions that both runs reached the same way."""
    if np.shape(transistor) != np.shape(model) or len(transistor) != len(transistor_codes) \
            or len(model) != len(model_codes) or not len(transistor):
        raise BenchError("residues and codes of the two runs do not line up")
    worst = 0.0
    for row in range(len(transistor)):
        count = compared_decisions(int(transistor_codes[row]), int(model_codes[row]))
        worst = max(worst, float(np.max(np.abs(transistor[row][:count] - model[row][:count]))))
    return worst


def main(argv):
    run_dir = os.environ.get("SIGNOFF_DIR")
    vref_text = os.environ.get("SIGNOFF_VREF")
    if not run_dir or not vref_text:
        raise BenchError("SIGNOFF_DIR and SIGNOFF_VREF must be set")
    if len(argv) != 2 or argv[1] not in DECKS:
        raise BenchError(f"give the deck, one of {', '.join(DECKS)}")
    vref = float(vref_text)
    conversions = DECKS[argv[1]]
    times = conversion_starts(conversions)

    # Read the transistor run
    print(f"agreement: reading {run_dir}", file=sys.stderr)
    inputs, codes = read_run(run_dir, times)
    transistor_codes = np.array(codes, dtype=int)
    transistor = transistor_residues(os.path.join(run_dir, "residue.txt"), times)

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

    # Run the same conversions on the model, warm-up included
    levels_text = ",".join(f"{value / vref:.9f}" for value in inputs)
    residue_path = os.path.join(folder, "agreement.residue")
    codes_path = model_bench.run_model(folder, "agreement", parameters, "levels",
                                       [f"+levels={levels_text}", f"+residue={residue_path}"])
    model_codes = np.array(model_bench.read_code_list(codes_path), dtype=int)
    if len(model_codes) != conversions:
        raise BenchError(f"the model wrote {len(model_codes)} codes for {conversions} conversions")
    model = model_residues(residue_path, conversions)

    # Scale the residues to input LSBs with the transistors' own top-plate gain
    compared = list(range(1, conversions))
    gain = top_plate_gain(inputs[compared], transistor[compared, 0])
    lsb_v = gain * 2.0 * vref / 1024.0

    # Compare conversion by conversion
    for index in compared:
        count = compared_decisions(transistor_codes[index], model_codes[index])
        worst = np.max(np.abs(transistor[index][:count] - model[index][:count])) / lsb_v
        print(f"agreement: {inputs[index]:+.6f} V, transistors {transistor_codes[index]}, "
              f"model {model_codes[index]}, residues within {worst:.3f} LSB over {count} decisions",
              file=sys.stderr)

    residue = residue_difference(transistor[compared], model[compared],
                                 transistor_codes[compared], model_codes[compared]) / lsb_v
    print(f"top_plate_gain = {gain:.5f}")
    print(f"code_difference_lsb = {code_difference(transistor_codes[compared], model_codes[compared])}")
    print(f"residue_lsb = {residue:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)

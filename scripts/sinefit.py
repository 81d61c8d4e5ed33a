#!/usr/bin/env python3
# Best-fit sine residual of held samples

import os
import sys

import numpy as np

LSB = 2.0 * 1.0 / 1024
SIDES = ("p_high", "p_low", "n_high", "n_low")
PAIRS = (("p_high", "n_high"), ("p_low", "n_low"))

# The tracking bench's input, 31 cycles of the sine in every 64 held samples
INPUT_CYCLES, INPUT_SAMPLES = 31, 64


def read_held(path):
    """Return the sample times and held values of a 'time held' table, in file order."""
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["time", "held"]:
            raise ValueError(f"{path}: expected a 'time held' header, got {header}")
        rows = [line.split() for line in handle if line.strip()]
    if any(len(row) != 2 for row in rows):
        raise ValueError(f"{path}: every row needs a time and a value")
    table = np.array([[float(text) for text in row] for row in rows]).reshape(-1, 2)
    times, values = table[:, 0], table[:, 1]
    if len(values) < 16 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: needs at least 16 finite samples, got {len(values)}")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{path}: sample times must increase")
    return times, values


def tone_bin(values):
    """Return the FFT bin of the strongest tone, which must stand out of the rest."""
    spectrum = np.abs(np.fft.rfft(values - values.mean()))
    spectrum[0] = 0.0
    peak = int(np.argmax(spectrum))
    rest = np.delete(spectrum, peak)
    if peak == 0 or spectrum[peak] < 10.0 * rest.max():
        raise ValueError("no coherent tone found in the samples")
    return peak


def residual(values, cycles):
    """Subtract the least-squares sine of the given cycles per record, with offset."""
    phase = 2.0 * np.pi * cycles * np.arange(len(values)) / len(values)
    basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return values - basis @ coefficients


def input_cycles(count):
    """Cycles of the bench's input in a record of count samples."""
    if count % INPUT_SAMPLES:
        raise ValueError(f"{count} samples hold no whole number of the input's cycles")
    return INPUT_CYCLES * count // INPUT_SAMPLES


def worst_error_lsb(values):
    """Largest departure from the best-fit sine at the input's frequency.

    The fit stays at the input's frequency even when no tone stands out, so a sampler
    that stops tracking fails by the size of its error instead of by a missing figure.
    """
    return float(np.max(np.abs(residual(values, input_cycles(len(values)))))) / LSB


def strongest_bin(values):
    try:
        return str(tone_bin(values))
    except ValueError:
        return "none standing out"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")

    # Read every side, all read at the same times
    records = {side: read_held(os.path.join(folder, f"held_{side}.txt")) for side in SIDES}
    times = [record[0] for record in records.values()]
    if any(len(other) != len(times[0]) or not np.allclose(other, times[0], rtol=0, atol=1e-12)
           for other in times[1:]):
        raise ValueError("the sides were not read at the same times")

    # Fit each side alone
    worst = 0.0
    for side, (_, values) in records.items():
        error = worst_error_lsb(values)
        print(f"{side}: {len(values)} samples, strongest tone in bin {strongest_bin(values)}, worst error {error:.4f} LSB")
        worst = max(worst, error)

    # Fit the difference of each half pair
    worst_differential = 0.0
    for positive, negative in PAIRS:
        error = worst_error_lsb(records[positive][1] - records[negative][1])
        print(f"{positive} less {negative}: worst error {error:.4f} LSB")
        worst_differential = max(worst_differential, error)

    print(f"error_lsb = {worst:.4f}")
    print(f"error_differential_lsb = {worst_differential:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"sinefit: {error}", file=sys.stderr)
        sys.exit(1)

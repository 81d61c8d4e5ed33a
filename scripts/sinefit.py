#!/usr/bin/env python3
# Best-fit sine residual of held samples

import os
import sys

import numpy as np

LSB = 2.0 * 1.0 / 1024
FILES = ("held_high.txt", "held_low.txt")


def read_held(path):
    """Return the held values of a 'time held' table, in file order."""
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["time", "held"]:
            raise ValueError(f"{path}: expected a 'time held' header, got {header}")
        rows = [line.split() for line in handle if line.strip()]
    if any(len(row) != 2 for row in rows):
        raise ValueError(f"{path}: every row needs a time and a value")
    values = np.array([float(row[1]) for row in rows])
    if len(values) < 16 or not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: needs at least 16 finite samples, got {len(values)}")
    return values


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


def worst_error_lsb(values):
    return float(np.max(np.abs(residual(values, tone_bin(values))))) / LSB


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst = 0.0
    for name in FILES:
        values = read_held(os.path.join(folder, name))
        error = worst_error_lsb(values)
        print(f"{name}: {len(values)} samples, tone in bin {tone_bin(values)}, worst error {error:.4f} LSB")
        worst = max(worst, error)
    print(f"error_lsb = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"sinefit: {error}", file=sys.stderr)
        sys.exit(1)

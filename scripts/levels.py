#!/usr/bin/env python3
"""Code error of the eight fixed levels after a best-fit gain and offset."""

import os
import sys

import numpy as np

from conversions import BenchError, conversion_starts, read_run
from stress import report_worst

CONVERSIONS = 9


def fit_levels(inputs, codes, vref):
    """Worst residual in LSB and gain error in percent of a straight-line fit."""
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise BenchError("need at least three levels with one code each")
    slope, offset = np.polyfit(inputs, codes, 1)
    residual = codes - (slope * inputs + offset)
    ideal_slope = 1024.0 / (2.0 * vref)
    return {
        "code_error_lsb": float(np.max(np.abs(residual))),
        "gain_error_pct": float((slope / ideal_slope - 1.0) * 100.0),
        "offset_lsb": float(offset - 512.0),
    }


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    vref_text = os.environ.get("SIGNOFF_VREF")
    if not run_dir or not vref_text:
        raise BenchError("SIGNOFF_DIR and SIGNOFF_VREF must be set")
    vref = float(vref_text)

    print(f"levels: reading {run_dir}", file=sys.stderr)
    inputs, codes = read_run(run_dir, conversion_starts(CONVERSIONS))
    codes = np.array(codes, dtype=float)

    # Skip the warm-up conversion
    result = fit_levels(inputs[1:], codes[1:], vref)
    for index in range(1, CONVERSIONS):
        print(f"code_{index} = {int(codes[index])}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")

    # Worst device on the top plates over the whole run
    report_worst(run_dir, "levels", "x_device_max_v")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, OSError, ValueError) as error:
        print(f"levels: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Worst device voltage on the top plates with a full-scale sine near Nyquist."""

import os
import sys

from conversions import BenchError, conversion_starts, ideal_code, read_run
from stress import report_worst

CONVERSIONS = 5


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    vref_text = os.environ.get("SIGNOFF_VREF")
    if not run_dir or not vref_text:
        raise BenchError("SIGNOFF_DIR and SIGNOFF_VREF must be set")
    vref = float(vref_text)

    # Check that every conversion finished, so the record holds the whole swing
    print(f"stress_sine: reading {run_dir}", file=sys.stderr)
    inputs, codes = read_run(run_dir, conversion_starts(CONVERSIONS))
    worst_code_error = 0
    for index, (code, value) in enumerate(zip(codes, inputs)):
        error = code - ideal_code(value, vref)
        worst_code_error = max(worst_code_error, abs(error))
        print(f"stress_sine: conversion {index} input {value:+.4f} V code {code} ({error:+d} from ideal)",
              file=sys.stderr)
    print(f"code_deviation_lsb = {worst_code_error}")

    # Worst device on the top plates over the whole run
    report_worst(run_dir, "stress_sine", "device_max_v")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, OSError, ValueError) as error:
        print(f"stress_sine: {error}", file=sys.stderr)
        sys.exit(1)

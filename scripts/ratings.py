#!/usr/bin/env python3
"""Codes and device stress of the converter driven beyond full scale."""

import os
import sys

from conversions import BenchError, conversion_starts, read_run
from stress import report_worst

CONVERSIONS = 5

# Conversions of the deck: warm-up, reference level, positive overdrive, negative overdrive, reference again
REFERENCE, POSITIVE, NEGATIVE, AFTER = 1, 2, 3, 4


def summarise(codes):
    """Clipped codes of the overdrive and the reference level's change across it."""
    if len(codes) != CONVERSIONS:
        raise BenchError(f"{len(codes)} codes for {CONVERSIONS} conversions")
    return {
        "code_positive": codes[POSITIVE],
        "code_negative": codes[NEGATIVE],
        "recovery_lsb": abs(codes[AFTER] - codes[REFERENCE]),
    }


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise BenchError("SIGNOFF_DIR must be set")

    # Read the codes and the worst device
    print(f"ratings: reading {run_dir}", file=sys.stderr)
    _, codes = read_run(run_dir, conversion_starts(CONVERSIONS))
    for name, value in summarise(codes).items():
        print(f"{name} = {value}")
    report_worst(run_dir, "ratings", "device_max_v")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, OSError, ValueError) as error:
        print(f"ratings: {error}", file=sys.stderr)
        sys.exit(1)

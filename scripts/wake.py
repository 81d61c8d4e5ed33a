#!/usr/bin/env python3
"""First code after power-down against the third code of the same input."""

import os
import sys

from conversions import FIRST_START_NS, BenchError, conversion_starts, read_codes

# One conversion before power-down, three after it
AFTER_START_NS = 2656.25


def first_vs_third(codes_after):
    if len(codes_after) < 3:
        raise BenchError("need three conversions after power-down")
    return abs(codes_after[0] - codes_after[2])


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise BenchError("SIGNOFF_DIR must be set")
    print(f"wake: reading {run_dir}", file=sys.stderr)
    starts = [FIRST_START_NS] + conversion_starts(3, first_ns=AFTER_START_NS)
    with open(os.path.join(run_dir, "codes.txt")) as handle:
        codes = read_codes(handle.read(), starts)
    for index, code in enumerate(codes):
        print(f"code_{index} = {code}")
    print(f"first_vs_third_lsb = {first_vs_third(codes[1:])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, OSError, ValueError) as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Small layouts for the rule script's tests, written next to this file (generated, not committed)."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, coordinates in shapes:
        box(cell, layout, layer, *coordinates)
    layout.write(str(folder / f"{name}.gds"))


def tie(x):
    """A 1 um substrate tie with its left edge at x."""
    return [(ACTIV, (x, 0, x + 1, 1)), (PSD, (x - 0.2, -0.2, x + 1.2, 1.2))]


def cases():
    yield "tie_inside", tie(0) + [(ACTIV, (5, 0, 20.9, 1))]
    yield "tie_violation", tie(0) + [(ACTIV, (5, 0, 21.5, 1))]
    yield "tie_nwell_excused", tie(0) + [(ACTIV, (5, 0, 40, 1)), (NWELL, (20.5, -2, 42, 3))]
    yield "m1_inside", tie(-10) + [(METAL1, (0, 0, 0.31, 2)), (METAL1, (0.53, 0, 0.7, 2))]
    yield "m1_violation", tie(-10) + [(METAL1, (0, 0, 0.31, 2)), (METAL1, (0.52, 0, 0.7, 2))]
    yield "m1_narrow_excused", tie(-10) + [(METAL1, (0, 0, 0.3, 2)), (METAL1, (0.5, 0, 0.7, 2))]
    yield "m1_notch_violation", tie(-10) + [(METAL1, (0, 0, 0.31, 2)), (METAL1, (0.52, 0, 0.7, 2)),
                                           (METAL1, (0, -0.3, 0.7, 0))]
    yield "m1_short_run_excused", tie(-10) + [(METAL1, (0, 0, 0.31, 1.0)), (METAL1, (0.52, 0, 0.7, 1.0))]
    yield "m2_inside", tie(-10) + [(METAL2, (0, 0, 0.4, 2)), (METAL2, (0.64, 0, 0.84, 2))]
    yield "m2_violation", tie(-10) + [(METAL2, (0, 0, 0.4, 2)), (METAL2, (0.63, 0, 0.83, 2))]
    yield "m2_very_wide_violation", tie(-10) + [(METAL2, (0, 0, 10.5, 12)), (METAL2, (11.0, 0, 11.3, 12))]
    yield "m2_very_wide_inside", tie(-10) + [(METAL2, (0, 0, 10.5, 12)), (METAL2, (11.1, 0, 11.4, 12))]
    yield "tm2_inside", tie(-10) + [(TOPMETAL2, (0, 0, 5.1, 60)), (TOPMETAL2, (10.1, 0, 12.1, 60))]
    yield "tm2_violation", tie(-10) + [(TOPMETAL2, (0, 0, 5.1, 60)), (TOPMETAL2, (9.9, 0, 12, 60))]
    yield "tm2_short_run_excused", tie(-10) + [(TOPMETAL2, (0, 0, 5.1, 50)), (TOPMETAL2, (9.9, 0, 12, 50))]


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent
    for name, shapes in cases():
        write(folder, name, shapes)
        print(f"make_rule_cases: wrote {name}.gds", file=sys.stderr)
    (folder / "garbled.gds").write_bytes(b"this is no GDS stream\n")
    print("make_rule_cases: wrote garbled.gds", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

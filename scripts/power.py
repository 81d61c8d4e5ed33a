#!/usr/bin/env python3
"""Total steady-state power of a whole-converter run: pins plus logic."""

import os
import re
import subprocess
import sys

from conversions import BenchError, conversion_starts, ideal_code, read_figures, read_run

SCHEDULES = {
    "power_fast": {"period_ns": 500.0, "conversions": 5},
    "power_slow": {"period_ns": 4000.0, "conversions": 2},
}
# A code may lie this far from the ideal one: the gain error of the top-plate
# parasitic (under 6%) plus a few LSB of offset.
CODE_TOLERANCE_LSB = 4.0
GAIN_TOLERANCE = 0.06
STA_ROW = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
ROUTED = "build/flow/results/ihp-sg13g2/sar_logic/base"


def check_codes(inputs, codes, vref):
    """Names of conversions whose code is not the expected one."""
    wrong = []
    for index, (differential, code) in enumerate(zip(inputs, codes)):
        expected = ideal_code(differential, vref)
        tolerance = CODE_TOLERANCE_LSB + GAIN_TOLERANCE * abs(expected - 512)
        if abs(code - expected) > tolerance:
            wrong.append(f"conversion {index}: code {code}, expected {expected}")
    return wrong


def parse_sta_groups(report):
    """Power in watts of each group of an OpenSTA power report, Total included."""
    groups = {}
    for line in report.splitlines():
        match = STA_ROW.match(line.strip())
        if match:
            try:
                groups[match.group(1)] = float(match.group(5))
            except ValueError as error:
                raise BenchError(f"unreadable power report line: {line.strip()}") from error
    if "Total" not in groups:
        raise BenchError("no Total line in the power report")
    return groups


def parse_sta_total(report):
    """Total power in watts from an OpenSTA power report."""
    return parse_sta_groups(report)["Total"]


def logic_power_w(run_dir, root):
    """Power of each group of the routed logic, in watts, from the run's activity."""
    vcd = os.path.join(run_dir, "sar_logic.vcd")
    if not os.path.isfile(vcd) or os.path.getsize(vcd) == 0:
        raise BenchError("the run wrote no activity record of the logic")
    netlist = os.path.join(root, ROUTED, "6_final.v")
    spef = os.path.join(root, ROUTED, "6_final.spef")
    for path in (netlist, spef):
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise BenchError(f"{path} is missing: run make flow")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    env = dict(os.environ)
    env.update({
        "POWER_LIB": f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
        "POWER_NETLIST": netlist,
        "POWER_SPEF": spef,
        "POWER_SCOPE": "sar_cosim/logic_core",
        "POWER_VCD": vcd,
    })
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", os.path.join(root, "synth/power.tcl")],
                            env=env, capture_output=True, text=True)
    with open(os.path.join(run_dir, "power_sta.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("OpenSTA failed, see power_sta.log")
    return parse_sta_groups(result.stdout)


def main(argv):
    if len(argv) < 2 or argv[1] not in SCHEDULES:
        raise BenchError(f"usage: power.py {'|'.join(SCHEDULES)} [run folder]")
    bench = argv[1]
    run_dir = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR")
    vref_text = os.environ.get("SIGNOFF_VREF")
    if not run_dir or not vref_text:
        raise BenchError("SIGNOFF_DIR and SIGNOFF_VREF must be set")
    vref = float(vref_text)
    root = os.environ.get("ROOT", os.getcwd())
    schedule = SCHEDULES[bench]

    print(f"{bench}: reading {run_dir}", file=sys.stderr)
    with open(os.path.join(run_dir, "run.log")) as handle:
        figures = read_figures(handle.read())
    try:
        pins_uw = {pin: figures[f"{pin}_uw"] for pin in ("vdd", "vref", "vcm")}
    except KeyError as error:
        raise BenchError(f"figure {error} missing from the log") from error

    starts = conversion_starts(schedule["conversions"], period_ns=schedule["period_ns"])
    inputs, codes = read_run(run_dir, starts)
    wrong = check_codes(inputs, codes, vref)
    if wrong:
        raise BenchError("wrong codes in the power window: " + "; ".join(wrong))

    print(f"{bench}: running OpenSTA on the logic's activity", file=sys.stderr)
    print(f"{bench}: note: the logic's figure is of the routed netlist at typical, with its clock tree, "
          "the wiring that the flow extracted and the analog pins as output loads", file=sys.stderr)
    groups = logic_power_w(run_dir, root)
    logic_uw = groups["Total"] * 1e6
    total_uw = sum(pins_uw.values()) + logic_uw
    for group in ("Clock", "Sequential", "Combinational"):
        print(f"logic_{group.lower()}_uw = {groups.get(group, 0.0) * 1e6:.3f}")
    print(f"logic_uw = {logic_uw:.3f}")
    print(f"total_uw = {total_uw:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, OSError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)

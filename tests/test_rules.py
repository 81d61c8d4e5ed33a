import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

EXPECTED = {
    "tie_inside": (0, 0),
    "tie_violation": (1, 0),
    "tie_nwell_excused": (0, 0),
    "m1_inside": (0, 0),
    "m1_violation": (0, 1),
    "m1_notch_violation": (0, 1),
    "m1_narrow_excused": (0, 0),
    "m1_short_run_excused": (0, 0),
    "m2_inside": (0, 0),
    "m2_violation": (0, 1),
    "m2_very_wide_inside": (0, 0),
    "m2_very_wide_violation": (0, 1),
    "tm2_inside": (0, 0),
    "tm2_violation": (0, 1),
    "tm2_short_run_excused": (0, 0),
}


@pytest.fixture(scope="module")
def cases():
    folder = ROOT / "tests" / "cases"
    result = subprocess.run([PYTHON, str(folder / "make_rule_cases.py")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "case.spice"
    path.write_text("* extracted case\n.subckt case a b\n.ends\n")
    return path


def run_rules(path, netlist):
    return subprocess.run([PYTHON, str(ROOT / "scripts" / "rules.py"), str(path), str(netlist)],
                          capture_output=True, text=True)


def figures(stdout):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in stdout.splitlines() if " = " in line}


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(cases, netlist, name):
    result = run_rules(cases / f"{name}.gds", netlist)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert (values["lu_b_violations"], values["wide_metal_violations"]) == EXPECTED[name]


def test_garbled_layout_fails(cases, netlist):
    result = run_rules(cases / "garbled.gds", netlist)
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_missing_layout_fails(tmp_path, netlist):
    result = run_rules(tmp_path / "none.gds", netlist)
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_netlist_of_another_cell_fails(cases, tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt other a b\n.ends\n")
    result = run_rules(cases / "tie_inside.gds", other)
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_missing_netlist_fails(cases, tmp_path):
    result = run_rules(cases / "tie_inside.gds", tmp_path / "none.spice")
    assert result.returncode != 0

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wake  # noqa: E402
from conversions import BenchError  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "wake.py"


def write_codes(folder, codes):
    # One conversion before power-down and three after it, as the wake deck runs them
    starts = [93.75, 2656.25, 3156.25, 3656.25]
    (folder / "codes.txt").write_text("".join(f"{s + 453.125 + 1:.3f} {c}\n" for s, c in zip(starts, codes)))


def run_script(folder):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


@pytest.mark.parametrize("first,third,difference", [(820, 824, 4), (824, 820, 4), (823, 823, 0)])
def test_difference_in_both_orders(tmp_path, first, third, difference):
    write_codes(tmp_path, [823, first, 822, third])
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert f"first_vs_third_lsb = {difference}" in result.stdout


def test_code_before_power_down_is_not_compared(tmp_path):
    write_codes(tmp_path, [100, 823, 823, 823])
    assert "first_vs_third_lsb = 0" in run_script(tmp_path).stdout


def test_missing_conversion_fails(tmp_path):
    write_codes(tmp_path, [823, 823, 823])
    assert run_script(tmp_path).returncode != 0


def test_garbled_codes_fail(tmp_path):
    (tmp_path / "codes.txt").write_text("531.0 five hundred\n")
    assert run_script(tmp_path).returncode != 0


def test_no_codes_file_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0


def test_too_few_codes_after_power_down():
    with pytest.raises(BenchError):
        wake.first_vs_third([800, 801])

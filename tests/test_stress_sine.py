import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import stress  # noqa: E402
import stress_sine  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "stress_sine.py"
FIN_HZ = 968.75e3


def write_run(folder, code_shift=0, pair_swing=0.3, drop_last=False):
    """A run with an ideal sine input, codes shifted by code_shift and one stressed comparator input."""
    time = np.arange(0.0, 2.6e-6, 1e-9)
    phase = np.pi / 2 - 2 * np.pi * FIN_HZ * 203.125e-9
    vinp = 0.5 + 0.5 * np.sin(2 * np.pi * FIN_HZ * time + phase)
    vinn = 1.0 - vinp
    (folder / "inputs.txt").write_text(
        "".join(f"{t:.6e} {p:.6e} {t:.6e} {n:.6e}\n" for t, p, n in zip(time, vinp, vinn)))

    # Codes of an ideal converter, one done half a cycle after the last decision
    lines = []
    starts = [93.75 + 500.0 * index for index in range(5)]
    if drop_last:
        starts = starts[:-1]
    for start in starts:
        at = (start + 109.375) * 1e-9
        value = np.interp(at, time, vinp) - np.interp(at, time, vinn)
        code = min(1023, max(0, int(np.floor(512 + value * 512)) + code_shift))
        lines.append(f"{start + 14.5 * 31.25 + 1.0:.3f} {code}\n")
    (folder / "codes.txt").write_text("".join(lines))

    # Every node at 0.5 V except the comparator's p node
    columns = []
    for name in stress.NODES:
        wave = np.full(time.size, 0.5)
        if name == "cmp_p":
            wave = 0.5 + pair_swing * np.sin(2 * np.pi * 1e6 * time)
        columns += [time, wave]
    np.savetxt(folder / "stress.txt", np.column_stack(columns))


def run_script(folder):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VREF": "1.0", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines() if " = " in line}


def test_ideal_run_reads_its_swing(tmp_path):
    write_run(tmp_path, pair_swing=0.3)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["device_max_v"] == pytest.approx(0.3, abs=0.005)
    assert values["code_deviation_lsb"] <= 1


def test_code_shift_is_reported(tmp_path):
    write_run(tmp_path, code_shift=-3)
    values = figures(run_script(tmp_path).stdout)
    assert 3 <= values["code_deviation_lsb"] <= 4


def test_doubled_swing_reads_double(tmp_path):
    write_run(tmp_path, pair_swing=0.6)
    values = figures(run_script(tmp_path).stdout)
    assert values["device_max_v"] == pytest.approx(0.6, abs=0.005)


def test_missing_conversion_fails(tmp_path):
    write_run(tmp_path, drop_last=True)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no code" in result.stderr


def test_missing_record_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "stress.txt").unlink()
    assert run_script(tmp_path).returncode != 0


def test_garbled_codes_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "codes.txt").write_text("garbage\n")
    assert run_script(tmp_path).returncode != 0

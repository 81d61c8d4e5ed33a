import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import levels  # noqa: E402
import stress  # noqa: E402

# The levels deck's schedule: nine conversions from 93.75 ns, one every 500 ns
STARTS = [93.75 + 500.0 * index for index in range(9)]

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "levels.py"
FRACTIONS = [0.0, 0.05, -0.95, 0.7, -0.4, 0.95, -0.05, 0.4, -0.7]


def done_time(index):
    return STARTS[index] + 14.5 * 31.25 + 1.0


def write_inputs(path, starts, fractions, vref=1.0):
    """A wrdata record of the two sources: each level from 40 ns before its conversion."""
    rows = []
    level_p, level_n = 0.5, 0.5
    time = 0.0
    for start, fraction in zip(starts, fractions):
        for t in np.arange(time, start - 40.0, 5.0):
            rows.append((t, level_p, level_n))
        level_p, level_n = 0.5 + fraction * vref / 2, 0.5 - fraction * vref / 2
        time = start - 40.0
    for t in np.arange(time, starts[-1] + 500.0, 5.0):
        rows.append((t, level_p, level_n))
    path.write_text("".join(f"{t * 1e-9:.6e} {p:.6e} {t * 1e-9:.6e} {n:.6e}\n" for t, p, n in rows))


def write_run(folder, codes, fractions=FRACTIONS, vref=1.0):
    write_inputs(folder / "inputs.txt", STARTS, fractions, vref)
    time = np.linspace(0, 5e-6, 20)
    np.savetxt(folder / "stress.txt", np.column_stack([time, np.full(20, 0.25)] * len(stress.NODES)))
    (folder / "codes.txt").write_text("".join(f"{done_time(i):.3f} {c}\n" for i, c in enumerate(codes)))


def run_script(folder, vref="1.0"):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VREF": vref, "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines() if " = " in line}


def ideal_codes(gain=1.0, offset=0.0, vref=1.0):
    return [int(np.clip(np.floor(512 + gain * f * vref / (2 * vref / 1024) + offset), 0, 1023)) for f in FRACTIONS]


def test_ideal_converter_has_small_error(tmp_path):
    write_run(tmp_path, ideal_codes())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code_error_lsb"] < 1.0
    assert abs(values["gain_error_pct"]) < 0.3
    assert values["code_2"] == ideal_codes()[2]


def test_gain_and_offset_are_removed_with_their_sign(tmp_path):
    write_run(tmp_path, ideal_codes(gain=1.03, offset=-7))
    values = figures(run_script(tmp_path).stdout)
    assert values["code_error_lsb"] < 1.0
    assert 2.7 < values["gain_error_pct"] < 3.3
    assert -8.0 < values["offset_lsb"] < -6.0


def test_halved_gain_reads_minus_fifty_percent(tmp_path):
    write_run(tmp_path, ideal_codes(gain=0.5))
    values = figures(run_script(tmp_path).stdout)
    assert -50.5 < values["gain_error_pct"] < -49.5


@pytest.mark.parametrize("bad_index", [4, 7])
def test_one_wrong_code_is_the_worst_error(tmp_path, bad_index):
    codes = ideal_codes()
    codes[bad_index] += 12
    write_run(tmp_path, codes)
    values = figures(run_script(tmp_path).stdout)
    assert 7.0 < values["code_error_lsb"] < 12.0


def test_warm_up_conversion_is_left_out(tmp_path):
    codes = ideal_codes()
    codes[0] = 1000
    write_run(tmp_path, codes)
    values = figures(run_script(tmp_path).stdout)
    assert values["code_error_lsb"] < 1.0


def test_missing_code_fails(tmp_path):
    write_run(tmp_path, ideal_codes())
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    (tmp_path / "codes.txt").write_text("\n".join(lines[:-1]) + "\n")
    assert run_script(tmp_path).returncode != 0


def test_code_at_wrong_time_fails(tmp_path):
    write_run(tmp_path, ideal_codes())
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    time_ns, code = lines[3].split()
    lines[3] = f"{float(time_ns) + 200.0:.3f} {code}"
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path).returncode != 0


def test_extra_done_pulse_fails(tmp_path):
    write_run(tmp_path, ideal_codes())
    with open(tmp_path / "codes.txt", "a") as handle:
        handle.write(f"{done_time(2) + 250.0:.3f} 512\n")
    assert run_script(tmp_path).returncode != 0


def test_done_half_a_cycle_early_fails(tmp_path):
    write_run(tmp_path, ideal_codes())
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    time_ns, code = lines[4].split()
    lines[4] = f"{float(time_ns) - 15.625:.3f} {code}"
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path).returncode != 0


def test_garbled_inputs_fail(tmp_path):
    write_run(tmp_path, ideal_codes())
    lines = (tmp_path / "inputs.txt").read_text().splitlines()
    lines[7] = "nonsense"
    (tmp_path / "inputs.txt").write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path).returncode != 0


def test_short_input_record_fails(tmp_path):
    write_run(tmp_path, ideal_codes())
    lines = (tmp_path / "inputs.txt").read_text().splitlines()
    (tmp_path / "inputs.txt").write_text("\n".join(lines[:100]) + "\n")
    assert run_script(tmp_path).returncode != 0


def test_stress_figure_is_printed(tmp_path):
    write_run(tmp_path, ideal_codes())
    values = figures(run_script(tmp_path).stdout)
    assert values["x_device_max_v"] == pytest.approx(0.0)


def test_missing_stress_record_fails(tmp_path):
    write_run(tmp_path, ideal_codes())
    (tmp_path / "stress.txt").unlink()
    assert run_script(tmp_path).returncode != 0


def test_missing_files_and_settings_fail(tmp_path):
    assert run_script(tmp_path).returncode != 0
    write_run(tmp_path, ideal_codes())
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    assert subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True).returncode != 0

# Tests of the sine-fit post script

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sinefit  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "sinefit.py"
COUNT, CYCLES = 64, 31


def held(second_harmonic=0.0, offset=0.5, amplitude=0.47, phase=0.3):
    n = np.arange(COUNT)
    tone = amplitude * np.sin(2 * np.pi * CYCLES * n / COUNT + phase)
    return offset + tone + second_harmonic * np.cos(2 * np.pi * 2 * n / COUNT)


def write(folder, name, values):
    lines = ["time held"] + [f"{k * 500e-9:.6e} {value:.9f}" for k, value in enumerate(values)]
    (folder / name).write_text("\n".join(lines) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def figure(output):
    line = next(line for line in output.splitlines() if line.startswith("error_lsb = "))
    return float(line.split("=")[1])


def test_pure_sine_leaves_no_error():
    print("checking a clean sine")
    assert sinefit.tone_bin(held()) == CYCLES
    assert sinefit.worst_error_lsb(held()) < 1e-6


def test_second_harmonic_is_reported_in_lsb():
    print("checking a second harmonic of 0.3 LSB")
    error = sinefit.worst_error_lsb(held(second_harmonic=0.3 * sinefit.LSB))
    assert error == pytest.approx(0.3, rel=1e-3)


def test_gain_phase_and_offset_are_removed():
    print("checking that gain, phase and offset do not count")
    shifted = held(second_harmonic=0.2 * sinefit.LSB, offset=0.47, amplitude=0.41, phase=1.9)
    assert sinefit.worst_error_lsb(shifted) == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("high, low", [(0.4, 0.1), (0.1, 0.4)])
def test_worst_half_is_reported(tmp_path, high, low):
    print(f"checking the worst of {high} and {low} LSB")
    write(tmp_path, "held_high.txt", held(second_harmonic=high * sinefit.LSB))
    write(tmp_path, "held_low.txt", held(second_harmonic=low * sinefit.LSB))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(0.4, rel=1e-3)


def test_missing_file_fails(tmp_path):
    print("checking a missing file")
    write(tmp_path, "held_high.txt", held())
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("text", [
    "",
    "value held\n0 0.5\n",
    "time held\n" + "".join(f"{k} 0.5 0.1\n" for k in range(COUNT)),
    "time held\n" + "".join(f"{k} nan\n" for k in range(COUNT)),
    "time held\n" + "".join(f"{k} 0.5\n" for k in range(8)),
])
def test_garbled_file_fails(tmp_path, text):
    print("checking a garbled file")
    write(tmp_path, "held_high.txt", held())
    (tmp_path / "held_low.txt").write_text(text)
    assert run(tmp_path).returncode != 0


def test_record_without_tone_fails():
    print("checking a record with no tone")
    noise = 0.5 + 1e-3 * np.random.default_rng(1).standard_normal(COUNT)
    with pytest.raises(ValueError):
        sinefit.tone_bin(noise)

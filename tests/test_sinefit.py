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


def held(harmonic=0.0, order=2, offset=0.5, amplitude=0.472, phase=0.3):
    """Held values of one side, a near-Nyquist sine with one distortion term."""
    n = np.arange(COUNT)
    tone = amplitude * np.sin(2 * np.pi * CYCLES * n / COUNT + phase)
    return offset + tone + harmonic * np.cos(2 * np.pi * order * CYCLES * n / COUNT)


def write(folder, side, values, start=1e-6):
    lines = ["time held"] + [f"{start + k * 500e-9:.6e} {value:.9f}" for k, value in enumerate(values)]
    (folder / f"held_{side}.txt").write_text("\n".join(lines) + "\n")


def write_all(folder, errors=None):
    """Write every side, the negative ones inverted, with a second harmonic in LSB on some."""
    errors = errors or {}
    for side in sinefit.SIDES:
        amplitude = 0.472 if side.startswith("p") else -0.472
        write(folder, side, held(harmonic=errors.get(side, 0.0) * sinefit.LSB, amplitude=amplitude))


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def figure(output, name="error_lsb"):
    line = next(line for line in output.splitlines() if line.startswith(f"{name} = "))
    return float(line.split("=")[1])


def test_pure_sine_leaves_no_error():
    print("checking a clean sine")
    assert sinefit.tone_bin(held()) == CYCLES
    assert sinefit.worst_error_lsb(held()) < 1e-6


@pytest.mark.parametrize("order", [2, 3])
def test_harmonic_is_reported_in_lsb(order):
    print(f"checking a harmonic of order {order} at 0.3 LSB")
    error = sinefit.worst_error_lsb(held(harmonic=0.3 * sinefit.LSB, order=order))
    assert error == pytest.approx(0.3, rel=1e-3)


def test_lsb_is_the_differential_step():
    print("checking that one LSB is 2 V over 1024")
    assert sinefit.LSB == pytest.approx(1.953125e-3)


def test_gain_phase_and_offset_are_removed():
    print("checking that gain, phase and offset do not count")
    shifted = held(harmonic=0.2 * sinefit.LSB, offset=0.47, amplitude=0.41, phase=1.9)
    assert sinefit.worst_error_lsb(shifted) == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("worst_side", sinefit.SIDES)
def test_worst_side_is_reported(tmp_path, worst_side):
    print(f"checking that 0.4 LSB on {worst_side} is the figure")
    write_all(tmp_path, {side: 0.1 for side in sinefit.SIDES} | {worst_side: 0.4})
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(0.4, rel=1e-3)


def test_even_order_cancels_in_the_difference(tmp_path):
    print("checking a second harmonic common to both sides")
    write_all(tmp_path, {side: 0.3 for side in sinefit.SIDES})
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(0.3, rel=1e-3)
    assert figure(done.stdout, "error_differential_lsb") < 1e-3


def test_odd_order_adds_in_the_difference(tmp_path):
    print("checking a third harmonic of opposite sign on the two sides")
    third = 0.2 * sinefit.LSB * np.cos(2 * np.pi * 3 * CYCLES * np.arange(COUNT) / COUNT)
    for side in sinefit.SIDES:
        positive = side.startswith("p")
        tone = held(amplitude=0.472 if positive else -0.472)
        write(tmp_path, side, tone + (third if positive else -third))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(0.2, rel=1e-3)
    assert figure(done.stdout, "error_differential_lsb") == pytest.approx(0.4, rel=1e-3)


def test_missing_file_fails(tmp_path):
    print("checking a missing side")
    write_all(tmp_path)
    (tmp_path / "held_n_low.txt").unlink()
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("text", [
    "",
    "time held\n",
    "value held\n0 0.5\n",
    "time held\n" + "".join(f"{k} 0.5 0.1\n" for k in range(COUNT)),
    "time held\n" + "".join(f"{k} nan\n" for k in range(COUNT)),
    "time held\n" + "".join(f"{k} 0.5\n" for k in range(8)),
    "time held\n" + "".join(f"t{k} 0.5\n" for k in range(COUNT)),
    "time held\n" + "".join(f"{COUNT - k} {value}\n" for k, value in enumerate(held())),
])
def test_garbled_file_fails(tmp_path, text):
    print("checking a garbled file")
    write_all(tmp_path)
    (tmp_path / "held_p_low.txt").write_text(text)
    assert run(tmp_path).returncode != 0


def test_sides_read_at_other_times_fail(tmp_path):
    print("checking sides read at different times")
    write_all(tmp_path)
    write(tmp_path, "n_high", held(), start=1.5e-6)
    assert run(tmp_path).returncode != 0


def test_record_without_tone_fails():
    print("checking a record with no tone")
    noise = 1e-3 * np.random.default_rng(1).standard_normal(COUNT)
    with pytest.raises(ValueError):
        sinefit.tone_bin(noise)


def test_a_sampler_that_stops_tracking_fails_by_size():
    print("checking a record whose upper half never follows the input")
    values = np.minimum(held(), 0.6)
    assert sinefit.worst_error_lsb(values) > 20


def test_a_record_of_another_length_fails():
    with pytest.raises(ValueError):
        sinefit.worst_error_lsb(held()[:40])

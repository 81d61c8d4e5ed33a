import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import agreement  # noqa: E402
from conversions import BenchError, conversion_starts  # noqa: E402

STEP_NS = 0.1


def clock_record(path, starts_ns, residues, edge_offset_ns=200.0, spacing_ns=31.25, falling_value=None):
    """A wrdata file of cmp_clk, XL p and XL n with the given residue before each rising edge.

    The difference changes right after every rising edge, so a reading taken after the edge
    or at the falling edge gets the next value or falling_value instead.
    """
    time_ns = np.arange(0.0, starts_ns[-1] + 500.0, STEP_NS)
    clock = np.zeros_like(time_ns)
    difference = np.zeros_like(time_ns)
    for start, row in zip(starts_ns, residues):
        for decision, value in enumerate(row):
            rise = start + edge_offset_ns + decision * spacing_ns
            clock[(time_ns >= rise) & (time_ns < rise + spacing_ns / 2)] = 1.2
            difference[(time_ns >= rise - spacing_ns / 2) & (time_ns < rise + 0.05)] = value
            if falling_value is not None:
                fall = rise + spacing_ns / 2
                difference[(time_ns >= fall - 1.0) & (time_ns < fall + 0.05)] = falling_value
    xpl = 0.3 + difference / 2
    xnl = 0.3 - difference / 2
    seconds = time_ns * 1e-9
    np.savetxt(path, np.column_stack([seconds, clock, seconds, xpl, seconds, xnl]))


def test_rising_edges_are_found_between_samples():
    time_ns = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    clock = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    assert agreement.rising_edges(time_ns, clock) == pytest.approx([1.5])


def test_transistor_residues_are_read_before_each_rising_edge(tmp_path):
    starts = [0.0, 500.0]
    residues = np.array([[0.01 * (row + 1) * (decision + 1) for decision in range(10)] for row in range(2)])
    path = tmp_path / "residue.txt"
    clock_record(path, starts, residues, falling_value=-0.5)
    read = agreement.transistor_residues(str(path), starts)
    assert read == pytest.approx(residues, abs=1e-9)


def test_a_missing_edge_fails(tmp_path):
    starts = [0.0, 500.0]
    residues = np.zeros((2, 10))
    path = tmp_path / "residue.txt"
    clock_record(path, starts, residues, spacing_ns=40.0)
    with pytest.raises(BenchError):
        agreement.transistor_residues(str(path), starts)


def test_a_garbled_or_missing_residue_record_fails(tmp_path):
    path = tmp_path / "residue.txt"
    path.write_text("0 0 0 0.3 0 0.3\n1e-9 x 1e-9 0.3 1e-9 0.3\n")
    with pytest.raises(BenchError):
        agreement.transistor_residues(str(path), [0.0])
    path.write_text("0 0 0 0.3\n1e-9 1.2 1e-9 0.3\n")
    with pytest.raises(BenchError):
        agreement.transistor_residues(str(path), [0.0])
    with pytest.raises(OSError):
        agreement.transistor_residues(str(tmp_path / "none.txt"), [0.0])


def test_model_residues_need_ten_a_conversion_in_time_order(tmp_path):
    path = tmp_path / "model.residue"
    lines = [f"{100 + index:.3f} {0.001 * index:.9f}" for index in range(20)]
    path.write_text("\n".join(lines) + "\n")
    read = agreement.model_residues(str(path), 2)
    assert read.shape == (2, 10) and read[1][9] == pytest.approx(0.019)
    with pytest.raises(BenchError):
        agreement.model_residues(str(path), 3)
    path.write_text("\n".join(reversed(lines)) + "\n")
    with pytest.raises(BenchError):
        agreement.model_residues(str(path), 2)
    path.write_text("100 0.1\n101 oops\n")
    with pytest.raises(BenchError):
        agreement.model_residues(str(path), 1)


def test_decisions_are_compared_up_to_the_first_that_differs():
    assert agreement.compared_decisions(528, 528) == 10
    assert agreement.compared_decisions(528, 527) == 6
    assert agreement.compared_decisions(0b1000000000, 0b0111111111) == 1
    assert agreement.compared_decisions(1, 0) == 10


def test_residue_difference_ignores_decisions_after_a_split_in_either_order():
    transistor = np.array([[0.010, 0.002, 0.500, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]])
    model = np.array([[0.011, 0.004, -0.500, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]])
    # The codes part at the second decision, so the third is left out
    codes_t, codes_m = [0b1000000000], [0b1100000000]
    assert agreement.residue_difference(transistor, model, codes_t, codes_m) == pytest.approx(0.002)
    assert agreement.residue_difference(model, transistor, codes_m, codes_t) == pytest.approx(0.002)
    assert agreement.residue_difference(transistor, model, [0], [0]) == pytest.approx(1.0)


def test_residue_difference_of_runs_that_do_not_line_up_fails():
    with pytest.raises(BenchError):
        agreement.residue_difference(np.zeros((2, 10)), np.zeros((1, 10)), [0, 0], [0])


def test_top_plate_gain_is_the_slope_and_rejects_nonsense():
    inputs = np.array([-0.95, -0.4, 0.05, 0.7])
    assert agreement.top_plate_gain(inputs, 0.94 * inputs + 0.002) == pytest.approx(0.94)
    with pytest.raises(BenchError):
        agreement.top_plate_gain(inputs, -0.94 * inputs)
    with pytest.raises(BenchError):
        agreement.top_plate_gain(inputs, 1.88 * inputs)
    with pytest.raises(BenchError):
        agreement.top_plate_gain(inputs[:2], inputs[:2])


def test_agreement_starts_follow_the_decks():
    times = conversion_starts(agreement.DECKS["levels"])
    assert len(times) == 9 and times[0] == 93.75 and times[8] == pytest.approx(4093.75)
    assert len(conversion_starts(agreement.DECKS["boundary"])) == 7


def test_an_unknown_deck_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    with pytest.raises(BenchError):
        agreement.main(["agreement.py", "sine"])
    with pytest.raises(BenchError):
        agreement.main(["agreement.py"])

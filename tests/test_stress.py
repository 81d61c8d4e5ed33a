import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import stress  # noqa: E402
from conversions import BenchError  # noqa: E402


def write_record(path, values=None, points=50):
    """A record with every node at 0.5 V except the ones given (name: waveform)."""
    time = np.linspace(0, 1e-6, points)
    columns = []
    for name in stress.NODES:
        wave = np.full(points, 0.5)
        if values and name in values:
            wave = values[name](time)
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def test_quiet_record_reads_zero(tmp_path):
    write_record(tmp_path / "stress.txt")
    name, volts = stress.worst_device(stress.load(tmp_path / "stress.txt"))
    assert volts == pytest.approx(0.0)


def test_gate_source_pulse_is_found(tmp_path):
    pulse = {"g4_p": lambda t: np.where(t > 5e-7, 1.8, 0.5)}
    write_record(tmp_path / "stress.txt", pulse)
    name, volts = stress.worst_device(stress.load(tmp_path / "stress.txt"))
    assert name.startswith("sp4_") and name.endswith("_p")
    assert volts == pytest.approx(1.3)


def test_negative_excursion_counts_as_its_magnitude(tmp_path):
    dip = {"xnl": lambda t: np.where(t > 5e-7, -0.6, 0.5)}
    write_record(tmp_path / "stress.txt", dip)
    name, volts = stress.worst_device(stress.load(tmp_path / "stress.txt"))
    assert volts == pytest.approx(1.1)


@pytest.mark.parametrize("first,second,expected", [(1.2, 1.4, "pair_n"), (1.4, 1.2, "pair_p")])
def test_worst_of_two_in_both_orders(tmp_path, first, second, expected):
    waves = {"cmp_p": lambda t: np.full_like(t, 0.5 + first),
             "cmp_q": lambda t: np.full_like(t, 0.5 + second)}
    write_record(tmp_path / "stress.txt", waves)
    name, volts = stress.worst_device(stress.load(tmp_path / "stress.txt"))
    assert name == expected
    assert volts == pytest.approx(max(first, second))


def test_wrong_column_count_fails(tmp_path):
    np.savetxt(tmp_path / "stress.txt", np.zeros((10, 6)))
    with pytest.raises(BenchError):
        stress.load(tmp_path / "stress.txt")


def test_garbled_record_fails(tmp_path):
    (tmp_path / "stress.txt").write_text("0 0.5 garbage\n")
    with pytest.raises(BenchError):
        stress.load(tmp_path / "stress.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(BenchError):
        stress.load(tmp_path / "stress.txt")


def test_ratings_summary_reads_the_right_conversions():
    import ratings

    summary = ratings.summarise([512, 666, 1023, 0, 664])
    assert summary == {"code_positive": 1023, "code_negative": 0, "recovery_lsb": 2}
    assert ratings.summarise([512, 664, 1023, 0, 666])["recovery_lsb"] == 2
    with pytest.raises(BenchError):
        ratings.summarise([512, 666, 1023, 0])


def write_ratings_run(top, name, text):
    folder = top / "spec" / "ratings" / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_ratings_table_reads_each_run_and_judges_the_device(tmp_path):
    import ratings_table

    write_ratings_run(tmp_path, "tt_over_1.2", "code_positive = 1023\ncode_negative = 0\n"
                      "recovery_lsb = 0\ndevice_max_v = 1.6527\n")
    write_ratings_run(tmp_path, "ff_hot_over_1.0", "code_positive = 1023\ncode_negative = 0\n"
                      "recovery_lsb = 1\ndevice_max_v = 1.4668\n")
    rows = ratings_table.collect([str(tmp_path)])
    text = ratings_table.table(rows)
    assert "| ff_hot | 1.00 | 1.00 | 1023 | 0 | 1 | 1.467 | yes |" in text
    assert "| tt | 1.00 | 1.20 | 1023 | 0 | 0 | 1.653 | no |" in text


def test_ratings_table_fails_on_a_missing_figure_or_folder(tmp_path):
    import ratings_table

    with pytest.raises(BenchError):
        ratings_table.collect([str(tmp_path)])
    write_ratings_run(tmp_path, "tt_over_1.0", "code_positive = 1023\ncode_negative = 0\n")
    with pytest.raises(BenchError):
        ratings_table.collect([str(tmp_path)])

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import seeds  # noqa: E402
from conversions import BenchError  # noqa: E402


def make_runs(tmp_path, runs):
    for name, (run_log, post_log) in runs.items():
        folder = tmp_path / "spec" / "levels" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(run_log)
        if post_log is not None:
            (folder / "post.log").write_text(post_log)
    return str(tmp_path)


def post(error):
    return f"code_error_lsb = {error}\ngain_error_pct = -1.5\noffset_lsb = 0.3\nx_device_max_v = 1.2\n"


def test_met_missed_and_stopped_runs_are_listed_in_order(tmp_path):
    root = make_runs(tmp_path, {
        "tt_sample_10": ("", post(4.12)),
        "tt": ("", post(0.7)),
        "tt_sample_2": ("doAnalyses: TRAN:  Timestep too small; time = 2.22366e-07\n", None),
    })
    text, misses = seeds.report(root, "the schematics")
    rows = [line for line in text.splitlines() if line.startswith("| tt")]
    assert rows[0].startswith("| tt | 0.70 |") and rows[0].endswith("| met |")
    assert rows[1].startswith("| tt_sample_2 |") and "Timestep too small" in rows[1]
    assert rows[2].startswith("| tt_sample_10 | 4.12 |") and rows[2].endswith("| missed |")
    assert misses == 2
    assert "1 of 3 runs meet 2 LSB." in text
    assert "--samples 2`" in text


def test_limit_is_inclusive_and_not_doubled(tmp_path):
    root = make_runs(tmp_path, {"tt": ("", post(2.0)), "tt_sample_1": ("", post(2.01))})
    text, misses = seeds.report(root, "the schematics")
    assert misses == 1


def test_missing_folder_fails(tmp_path):
    with pytest.raises(BenchError):
        seeds.report(str(tmp_path), "the schematics")


def test_garbled_figure_fails(tmp_path):
    root = make_runs(tmp_path, {"tt": ("", "code_error_lsb = many\n")})
    with pytest.raises(BenchError):
        seeds.report(root, "the schematics")


def test_unknown_folder_fails(tmp_path):
    root = make_runs(tmp_path, {"ff_hot": ("", post(0.5))})
    with pytest.raises(BenchError):
        seeds.report(root, "the schematics")

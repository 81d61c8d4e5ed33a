import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

CONFIG = """
kind = "models"
kit = "ihp-sg13g2"
[[corner]]
name = "cold"
[[corner]]
name = "hot"
[[bench]]
name = "speed"
deck = "speed.sp"
[[spec]]
name = "delay"
figure = "speed.delay_ns"
max = 12
unit = "ns"
[[spec]]
name = "margin"
figure = "speed.margin_v"
min = 0.2
unit = "V"
"""


def make_run(tmp_path, logs):
    (tmp_path / "config.toml").write_text(CONFIG)
    for corner, text in logs.items():
        folder = tmp_path / "run" / "spec" / "speed" / corner
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "run.log").write_text(text)
    return str(tmp_path / "config.toml"), str(tmp_path / "run")


def test_met_and_missed_in_both_orders(tmp_path):
    config, run = make_run(tmp_path, {"cold": "delay_ns = 13.5\nmargin_v = 0.3\n",
                                      "hot": "delay_ns = 8\nmargin_v = 0.1\n"})
    text, problems = crossings.report(config, run)
    assert "| delay | at most 12 ns | 13.5 (missed) | 8 (met) |" in text
    assert "| margin | at least 0.2 V | 0.3 (met) | 0.1 (missed) |" in text
    assert problems == ["delay at cold: 13.5 (missed)", "margin at hot: 0.1 (missed)"]


def test_run_without_log_is_a_failure(tmp_path):
    config, run = make_run(tmp_path, {"cold": "delay_ns = 5\nmargin_v = 0.3\n", "hot": None})
    text, problems = crossings.report(config, run)
    assert "delay at hot: no figure" in problems
    assert any("no log" in item for item in problems)


def test_garbled_figure_is_a_failure(tmp_path):
    config, run = make_run(tmp_path, {"cold": "delay_ns = fast\n", "hot": "delay_ns = 5\n"})
    text, problems = crossings.report(config, run)
    assert any("unreadable figure" in item for item in problems)
    assert "delay at cold: no figure" in problems


def test_missing_config_fails(tmp_path):
    with pytest.raises(OSError):
        crossings.report(str(tmp_path / "none.toml"), str(tmp_path))

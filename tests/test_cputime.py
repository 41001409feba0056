"""CPU time read from bench logs."""

import pytest

from fanmash import cputime

LOG = """Note: run
Total analysis time (seconds) = 1.5
stuff = 3
Total analysis time (seconds) = 2.25
"""


def test_analysis_times_add():
    assert cputime.analysis_seconds(LOG) == pytest.approx(3.75)


def test_own_figure_comes_first():
    assert cputime.bench_seconds(LOG + "cpu_s = 812.5\n") == pytest.approx(812.5)


def test_missing_or_doubled_fails():
    with pytest.raises(ValueError):
        cputime.analysis_seconds("Total elapsed time (seconds) = 0.005\n")
    with pytest.raises(ValueError):
        cputime.bench_seconds("cpu_s = 1\ncpu_s = 2\n")


def test_runs_below_a_folder(tmp_path):
    for where, name, text in (("dc_pos/tt", "command.log", "cpu_s = 10\n"),
                              ("noise/ff_hot", "run.log", LOG)):
        folder = tmp_path / where
        folder.mkdir(parents=True)
        (folder / name).write_text(text)
    assert cputime.runs(tmp_path) == [("dc_pos/tt", 10.0), ("noise/ff_hot", 3.75)]
    (tmp_path / "bad").mkdir()
    (tmp_path / "bad" / "run.log").write_text("nothing here\n")
    with pytest.raises(ValueError):
        cputime.runs(tmp_path)

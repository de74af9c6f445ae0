"""benches/lib/run_times.py: the minutes of runs from their folders' times."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import run_times  # noqa: E402


def make_run(top: Path, bench: str, where: str, start: float, end: float | None) -> None:
    folder = top / "spec" / bench / where
    folder.mkdir(parents=True)
    cmd = folder / "command.log.cmd"
    cmd.write_text("cmd\n")
    os.utime(cmd, (start, start))
    if end is not None:
        log = folder / "command.log"
        log.write_text("log\n")
        os.utime(log, (end, end))


def test_minutes_sum_and_span_of_known_runs(tmp_path):
    make_run(tmp_path, "lane", "tt", 1000.0, 1000.0 + 30 * 60)  # 30 minutes, first to start
    make_run(tmp_path, "sampler", "tt sample 3", 1060.0, 1060.0 + 4.5 * 60)  # 4.5 minutes
    make_run(tmp_path, "pi", "ss", 1500.0, 1000.0 + 40 * 60)  # ends last: the span is 40 minutes
    found = run_times.runs(tmp_path)
    assert [(r.bench, r.where) for r in found] == [("lane", "tt"), ("sampler", "tt sample 3"), ("pi", "ss")]
    assert [round(r.minutes, 3) for r in found] == [30.0, 4.5, round(1900 / 60, 3)]
    text = run_times.table(found)
    assert "| lane | tt | 30.0 |" in text and "| sampler | tt sample 3 | 4.5 |" in text
    assert "| all 3 runs | sum | 66.2 |" in text
    assert "| all 3 runs | first start to last end | 40.0 |" in text


def test_a_run_that_did_not_end_or_ended_before_it_began_fails(tmp_path):
    make_run(tmp_path / "a", "lane", "tt", 1000.0, None)
    with pytest.raises(run_times.RunTimesError, match="did not end"):
        run_times.runs(tmp_path / "a")
    make_run(tmp_path / "c", "lane", "tt", 1000.0, 1100.0)
    (tmp_path / "c" / "spec" / "lane" / "tt" / "command.log").write_text("")  # made at the start, not written yet
    with pytest.raises(run_times.RunTimesError, match="did not end"):
        run_times.runs(tmp_path / "c")
    make_run(tmp_path / "b", "lane", "tt", 1000.0, 900.0)
    with pytest.raises(run_times.RunTimesError, match="before"):
        run_times.runs(tmp_path / "b")


def test_no_runs_fail(tmp_path):
    with pytest.raises(run_times.RunTimesError, match="no run"):
        run_times.runs(tmp_path)
    assert run_times.main([str(tmp_path)]) == 1

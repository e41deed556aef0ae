import os

import pytest

from kitebridge import cputime


def make_run(folder, first, last, start, seconds):
    folder.mkdir(parents=True)
    (folder / first).write_text("x")
    (folder / last).write_text("y")
    os.utime(folder / first, (start, start))
    os.utime(folder / last, (start + seconds, start + seconds))


def test_times_add_up_by_bench(tmp_path):
    make_run(tmp_path / "spec" / "function" / "tt", "run.sp", "run.log", 1000, 180)
    make_run(tmp_path / "spec" / "function" / "ff_hot", "run.sp", "run.log", 1000, 150)
    make_run(tmp_path / "spec" / "trimmed" / "tt", "header.spice", "command.log", 1000, 400)
    rows = cputime.run_times(tmp_path)
    totals = {}
    for bench, _, seconds in rows:
        totals[bench] = totals.get(bench, 0) + seconds
    assert totals == pytest.approx({"function": 330, "trimmed": 400})
    assert cputime.table(rows).splitlines()[-1].split() == ["all", "3", "730", "12.2"]


def test_run_without_log_fails(tmp_path):
    folder = tmp_path / "spec" / "trimmed" / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("x")
    with pytest.raises(ValueError):
        cputime.run_times(tmp_path)


def test_empty_folder_fails(tmp_path):
    assert cputime.main([str(tmp_path)]) == 1


def test_two_run_folders_add_up(tmp_path, capsys):
    make_run(tmp_path / "one" / "spec" / "trimmed" / "tt", "header.spice", "command.log", 1000, 400)
    make_run(tmp_path / "two" / "spec" / "match" / "tt", "run.sp", "run.log", 1000, 200)
    assert cputime.main([str(tmp_path / "one"), str(tmp_path / "two")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].split() == ["all", "2", "600", "10.0"]
    assert any(line.startswith("two:match") for line in lines)


def test_tool_runs_count_under_their_name(tmp_path):
    make_run(tmp_path / "cells" / "kb_igen", "extract.log.cmd", "extract.log", 1000, 30)
    make_run(tmp_path / "spec" / "trimmed" / "tt", "header.spice", "command.log", 1000, 400)
    (tmp_path / "spec" / "trimmed" / "tt" / "command.log.cmd").write_text("x")
    rows = cputime.run_times(tmp_path)
    assert sorted((bench, seconds) for bench, _, seconds in rows) == [("extract (tool)", 30), ("trimmed", 400)]


def test_tool_without_log_fails(tmp_path):
    folder = tmp_path / "drc"
    folder.mkdir()
    (folder / "front.log.cmd").write_text("x")
    with pytest.raises(ValueError):
        cputime.run_times(tmp_path)

from pathlib import Path

import pytest

from kitebridge import ngspice, stability


def corner(process, tmp_path):
    return ngspice.Corner(process, process, ["* header", ".temp 27", ".param vdd=3.3"],
                          Path(tmp_path / "cells.spice"), 3.3, 1.2, 27.0, tmp_path)


@pytest.mark.parametrize("name", sorted(stability.DECKS))
def test_each_deck_gets_the_corner_and_loses_its_leaves(name, tmp_path):
    path, _ = stability.DECKS[name]
    text = stability.deck_text(corner("tt", tmp_path), path, stability.SOLVERS[0])
    lines = text.splitlines()
    assert lines[1:4] == ["* header", ".temp 27", ".param vdd=3.3"]
    assert f".include {tmp_path / 'cells.spice'}" in lines
    assert not any("netlist/kb_" in line for line in lines)
    assert lines.count(stability.SOLVERS[0]) == 1
    assert stability.SOLVER not in lines


def test_a_deck_without_the_solver_line_is_refused(tmp_path, monkeypatch):
    deck = tmp_path / "tb" / "plain.sp"
    deck.parent.mkdir()
    deck.write_text("* title\nvdd vdd 0 {vdd}\n.end\n")
    monkeypatch.setattr(stability, "ROOT", tmp_path)
    with pytest.raises(ngspice.BenchError):
        stability.deck_text(corner("tt", tmp_path), "tb/plain.sp", stability.SOLVERS[0])


def test_the_integrator_deck_starts_on_ngspice_own_solver_on_the_ss_process_alone(tmp_path):
    assert "klu" not in stability.solvers(corner("ss", tmp_path), "integ")[0]
    assert "klu" in stability.solvers(corner("ss", tmp_path), "stability")[0]
    assert "klu" in stability.solvers(corner("tt", tmp_path), "integ")[0]
    assert sorted(stability.solvers(corner("ss", tmp_path), "integ")) == sorted(stability.SOLVERS)


def test_a_deck_that_fails_on_every_setting_fails_the_bench(tmp_path, monkeypatch):
    tried = []

    def failing_run(text, folder, name="deck.sp", timeout=5400):
        tried.append(next(line for line in text.splitlines() if line.startswith(".option rshunt")))
        return "Error: The operating point could not be simulated successfully.\n"

    monkeypatch.setattr(stability, "run", failing_run)
    path, names = stability.DECKS["integ"]
    with pytest.raises(ngspice.BenchError, match="every solver setting"):
        stability.run_deck(corner("tt", tmp_path), "integ", path, names)
    assert tried == list(stability.SOLVERS)


def test_a_deck_that_converges_on_a_later_setting_gives_its_figures(tmp_path, monkeypatch):
    path, names = stability.DECKS["integ"]
    answers = iter(["Error: Transient op failed, timestep too small\n",
                    "".join(f"{name} = 61.5\n" for name in names)])
    monkeypatch.setattr(stability, "run", lambda *args, **kwargs: next(answers))
    figures = stability.run_deck(corner("tt", tmp_path), "integ", path, names)
    assert figures == {name: 61.5 for name in names}


def test_a_missing_figure_fails_the_deck(tmp_path, monkeypatch):
    path, names = stability.DECKS["integ"]
    monkeypatch.setattr(stability, "run", lambda *args, **kwargs: f"{names[0]} = 61.5\n")
    with pytest.raises(ngspice.BenchError):
        stability.run_deck(corner("tt", tmp_path), "integ", path, names)


def test_a_simulator_that_cannot_run_fails_the_deck_with_its_reason(tmp_path, monkeypatch):
    def broken_run(*args, **kwargs):
        raise ngspice.BenchError("ngspice is not installed")

    monkeypatch.setattr(stability, "run", broken_run)
    path, names = stability.DECKS["stability"]
    with pytest.raises(ngspice.BenchError, match="ngspice is not installed"):
        stability.run_deck(corner("tt", tmp_path), "stability", path, names)

"""The reading logic of a running core, on a synthetic output in place of ngspice."""

from pathlib import Path

import numpy as np
import pytest

from kitebridge import bench, ngspice

VDD = 3.3


class FakeSession:
    """An output square wave whose period follows TF: 2 us at TF 58, 0.2% longer a code, 40% duty.

    Each alter takes effect at once; the wave is sampled every nanosecond."""

    def __init__(self, deck, folder, signals, horizon):
        self.time = 0.0
        self.code = {f"vtf{bit}": 0.0 for bit in range(7)}
        self.changes = []
        self.edges = [0.3e-6]
        self.high = [True]
        self.alters = 0
        self.advances = 0

        for line in deck.splitlines():
            if line.startswith(".param tf"):
                name, value = line.split()[1].split("=")
                self.code[f"v{name}"] = float(value)

    def tf(self):
        return sum(1 << bit for bit in range(7) if self.code[f"vtf{bit}"] > 0.6)

    def period(self):
        return 2e-6 * (1 + 0.002 * (self.tf() - 58))

    def advance(self, until):
        self.advances += 1
        while self.edges[-1] <= until + 10e-9:
            quarter = self.period() / 2
            step = 0.4 * quarter if self.high[-1] else 0.6 * quarter
            self.edges.append(self.edges[-1] + step)
            self.high.append(not self.high[-1])
        self.time = until + 1e-9
        return self.time

    def now(self):
        return self.time

    def alter(self, source, value):
        self.alters += 1
        if source in self.code:
            self.code[source] = value
            self.changes.append(self.time)

    def waves(self):
        time_axis = np.arange(0.0, self.time, 1e-9)
        index = np.searchsorted(self.edges, time_axis) - 1
        level = np.where(index < 0, 0.0, np.where(np.array(self.high)[np.maximum(index, 0)], VDD, 0.0))
        values = np.zeros((len(time_axis), 7))
        values[:, 0] = level
        values[:, 1] = -1e-3
        values[:, 3] = 1.65 + 0.8 * np.sin(2 * np.pi * time_axis / 2e-6)
        values[:, 4] = 0.4
        values[:, 6] = 400e-6
        return time_axis, values

    def close(self):
        pass


def run(tmp_path, first):
    corner = ngspice.Corner("tt", "tt", [], Path(tmp_path / "cells.spice"), VDD, 1.2, 27.0, Path(tmp_path))
    return bench.CoreRun(corner, "fake", first, ngspice.FAST, open_session=FakeSession)


def test_reading_of_a_steady_part(tmp_path):
    core = run(tmp_path, bench.Segment(58, 16))
    reading = core.read(bench.Segment(58, 16))
    # FOUT runs at twice the core rate: 1 MHz for a 2 us core period
    assert reading.frequency == pytest.approx(1e6, rel=1e-3)
    assert reading.duty == pytest.approx(0.4, abs=0.01)
    assert reading.idd == pytest.approx(1e-3)
    assert reading.r_bo == pytest.approx(1000.0)
    assert reading.start >= bench.START


def test_a_code_change_waits_its_settling_time(tmp_path):
    core = run(tmp_path, bench.Segment(58, 16))
    core.read(bench.Segment(58, 16))
    reading = core.read(bench.Segment(63, 16))
    changed = core.session.changes[-1]
    assert reading.start >= changed + bench.SETTLE_CODE
    assert reading.start < changed + bench.SETTLE_CODE + 0.6e-6
    assert reading.frequency == pytest.approx(1e6 / 1.01, rel=1e-3)


def test_a_bridge_change_waits_less(tmp_path):
    core = run(tmp_path, bench.Segment(58, 16))
    first = core.read(bench.Segment(58, 16))
    alters = core.session.alters
    reading = core.read(bench.Segment(58, 16, 1e-3))
    assert core.session.alters == alters + 1
    assert first.stop + bench.SETTLE <= reading.start < first.stop + bench.SETTLE_CODE


def test_readings_are_counted(tmp_path):
    core = run(tmp_path, bench.Segment(58, 16))
    for _ in range(bench.MAX_READINGS):
        core.read(bench.Segment(58, 16))
    with pytest.raises(bench.BenchError):
        core.read(bench.Segment(58, 16))


class StoppingSession(FakeSession):
    """Stops once, as ngspice does on "timestep too small", on the first run's second advance."""

    opened = 0

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        StoppingSession.opened += 1
        self.first = StoppingSession.opened == 1

    def advance(self, until):
        if self.first and self.advances == 1:
            raise bench.session.SolverStop("the transient stopped")
        return super().advance(until)


def test_a_solver_stop_repeats_the_run_with_the_next_setting(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.session, "Session", StoppingSession)
    StoppingSession.opened = 0
    corner = ngspice.Corner("tt", "tt", [], Path(tmp_path / "cells.spice"), VDD, 1.2, 27.0, Path(tmp_path))
    core = bench.Core(corner, "stop")
    reading = core.read(bench.Segment(58, 16))
    core.close()
    assert StoppingSession.opened == 2 and core.attempt == 1
    assert reading.frequency == pytest.approx(1e6, rel=1e-3)


def test_the_ss_process_runs_on_gear():
    corner = ngspice.Corner("ss_cold", "ss", [], Path("cells.spice"), 3.0, 1.08, -40.0, Path("."))
    assert ngspice.solvers(corner) == (ngspice.TIGHT, ngspice.PLAIN)
    assert ngspice.solvers(corner.at_trim_conditions()) == (ngspice.TIGHT, ngspice.PLAIN)
    tt = ngspice.Corner("tt", "tt", [], Path("cells.spice"), VDD, 1.2, 27.0, Path("."))
    assert ngspice.solvers(tt)[0] == ngspice.FAST and ngspice.solvers(tt)[-1] == ngspice.PLAIN


def test_a_stop_on_the_last_setting_fails_the_bench(tmp_path, monkeypatch):
    class AlwaysStopping(FakeSession):
        def advance(self, until):
            raise bench.session.SolverStop("the transient stopped")

    monkeypatch.setattr(bench.session, "Session", AlwaysStopping)
    corner = ngspice.Corner("tt", "tt", [], Path(tmp_path / "cells.spice"), VDD, 1.2, 27.0, Path(tmp_path))
    core = bench.Core(corner, "stop")
    with pytest.raises(bench.BenchError):
        core.read(bench.Segment(58, 16))
    assert core.attempt == len(ngspice.solvers(corner)) - 1

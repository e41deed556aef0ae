"""One transient held open in ngspice's shared library, so that a bench can pause it, change a source and go on.

A whole-circuit bench trims a part and then steps gamma, R_B and the wires on the same running circuit: each
change costs one settling time and one core period, not a new start-up. ngspice runs in this process on one
thread; `stop when time > t` pauses the transient and `resume` continues it. Everything ngspice prints goes to
the run folder's log. A transient that stops short of the time asked for (timestep too small, a crash) raises
SessionError with the end of the log.
"""

import ctypes
import ctypes.util
import os
from pathlib import Path

import numpy as np

from kitebridge.ngspice import ROOT, BenchError

LIBRARY = "ngspice"

_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


class SessionError(BenchError):
    """ngspice could not load the deck or did not reach the time asked for."""


class SolverStop(SessionError):
    """The transient stopped short of the time asked for, as on "timestep too small"."""


class _Library:
    """The shared library, loaded and initialised once per process."""

    def __init__(self):
        path = ctypes.util.find_library(LIBRARY)
        if path is None:
            raise SessionError("libngspice is not installed")
        self.lib = ctypes.CDLL(path)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lines = []
        self.exited = False
        # the callbacks must live as long as the library
        self.callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit),
                          _RUNNING(lambda *_: 0))
        self.lib.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None,
                              self.callbacks[3], None)

    def _print(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        self.lines.append(f"ngspice asked to exit with status {status}")
        return 0

    def command(self, text):
        if self.exited:
            raise SessionError("ngspice has exited")
        if self.lib.ngSpice_Command(text.encode()) != 0:
            raise SessionError(f"ngspice refused '{text}'")

    def vector(self, name):
        pointer = self.lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SessionError(f"no vector {name}")
        info = pointer.contents
        if not info.v_realdata or info.v_length <= 0:
            raise SessionError(f"vector {name} holds no real data")
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()


_library = None


def library():
    global _library
    if _library is None:
        _library = _Library()
    return _library


def spiceinit_commands():
    """The project's ngspice set-up (sim/spiceinit) as commands: the kit's model path and its OSDI models."""
    commands = []
    for line in (ROOT / "sim" / "spiceinit").read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("*"):
            commands.append(os.path.expandvars(line))
    return commands


def vector_name(signal):
    """ngspice's name of a saved signal: v(node) is node, i(vsource) is vsource#branch."""
    lowered = signal.lower()
    if lowered.startswith("v(") and lowered.endswith(")"):
        return lowered[2:-1]
    if lowered.startswith("i(") and lowered.endswith(")"):
        return lowered[2:-1] + "#branch"
    return lowered


class Session:
    """A deck loaded into ngspice, its transient started on the first advance and paused between advances."""

    def __init__(self, deck_text, folder, signals, step="1n", max_step="5n", horizon=1e-3):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.deck = self.folder / "deck.sp"
        self.deck.write_text(deck_text)
        self.log = self.folder / "deck.log"
        self.signals = list(signals)
        self.tran = f"tran {step} {horizon:.6e} 0 {max_step}"
        self.horizon = horizon
        self.started = False
        self.spice = library()
        self.first_line = len(self.spice.lines)
        try:
            self.spice.command("destroy all")
            self.spice.command("remcirc")
        except SessionError:
            pass
        for command in spiceinit_commands():
            self.spice.command(command)
        self.spice.command(f"source {self.deck}")
        self._check_load()
        self.spice.command("save " + " ".join(self.signals))

    def _text(self):
        return "".join(line if line.endswith("\n") else line + "\n" for line in self.spice.lines[self.first_line:])

    def write_log(self):
        self.log.write_text(self._text())

    def _check_load(self):
        failed = [line for line in self._text().splitlines()
                  if line.lower().startswith(("error", "fatal")) or "circuit not parsed" in line.lower()]
        if failed:
            self.write_log()
            raise SessionError(f"ngspice could not load {self.deck}: " + "; ".join(failed[:5]))

    def now(self):
        return float(self.vector("time")[-1]) if self.started else 0.0

    def advance(self, until):
        """Run the transient on to the first time point past `until`."""
        if until >= self.horizon:
            raise SessionError(f"{until:.4g} s lies beyond the run's horizon of {self.horizon:.4g} s")
        self.spice.command("delete all")
        self.spice.command(f"stop when time > {until:.9e}")
        self.spice.command("resume" if self.started else self.tran)
        self.started = True
        reached = self.now()
        self.write_log()
        if reached <= until:
            tail = self._text()[-2000:]
            raise SolverStop(f"the transient stopped at {reached:.6g} s, short of {until:.6g} s:\n{tail}")
        return reached

    def alter(self, source, value):
        """Set an independent source to a new constant value from now on."""
        self.spice.command(f"alter {source} dc = {value:.9g}")

    def vector(self, name):
        return self.spice.vector(vector_name(name))

    def waves(self):
        """Time and every saved signal so far, as (time, array of rows by signal)."""
        time_axis = self.vector("time")
        columns = [self.vector(name) for name in self.signals]
        length = min([len(time_axis)] + [len(column) for column in columns])
        return time_axis[:length], np.column_stack([column[:length] for column in columns])

    def close(self):
        self.write_log()
        try:
            self.spice.command("destroy all")
            self.spice.command("remcirc")
        except SessionError:
            pass

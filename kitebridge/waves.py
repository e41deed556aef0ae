"""Frequency and duty cycle of the output from ngspice wrdata files, over whole core periods."""

import math
from pathlib import Path

import numpy as np

# FOUT runs at twice the core rate, so a whole core period is two FOUT periods
FOUT_PER_CORE = 2


class WaveError(ValueError):
    """The file or the wave cannot give a trustworthy figure."""


def read_wrdata(path, signals=1):
    """Read an ngspice wrdata file of `signals` signals into time and a (rows, signals) array.

    wrdata writes a time column before every signal. Every row must be complete and numeric, and time must
    rise, so a truncated or garbled file is refused rather than read short.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise WaveError(f"{path}: the last line is cut off")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * signals:
            raise WaveError(f"{path}:{number}: {len(fields)} columns where {2 * signals} were expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise WaveError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not rise")
    return time, data[:, 1::2]


def crossings(time, value, level):
    """Interpolated times at which value crosses level, upward and downward."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = above[index + 1]
    return times[rising], times[~rising]


def measure(time, value, level, start, stop, min_core_periods=2):
    """Mean frequency and duty cycle between start and stop, over the most whole core periods that fit.

    The window runs from a rising edge to the rising edge an even number of FOUT periods later, because
    consecutive FOUT periods differ by the amplifiers' residual offset and only their pairs are exact.
    """
    if stop <= start:
        raise WaveError("the window is empty")
    if time[0] > start or time[-1] < stop:
        raise WaveError(f"the wave covers {time[0]:.4g} to {time[-1]:.4g} s, not the window {start:.4g} to {stop:.4g} s")
    rising, falling = crossings(time, value, level)
    rising = rising[(rising >= start) & (rising <= stop)]
    periods = (len(rising) - 1) // FOUT_PER_CORE * FOUT_PER_CORE
    if periods < FOUT_PER_CORE * min_core_periods:
        raise WaveError(f"only {max(len(rising) - 1, 0)} whole output periods between {start:.4g} and {stop:.4g} s")
    first, last = rising[0], rising[periods]
    span = last - first
    high = 0.0
    for edge in rising[:periods]:
        later = falling[falling > edge]
        if len(later) == 0 or later[0] > last:
            raise WaveError("an output period has no falling edge")
        high += later[0] - edge
    return periods / span, high / span


def measure_file(path, level, start, stop, column=0, signals=1):
    """measure() on one signal of a wrdata file."""
    time, values = read_wrdata(path, signals)
    return measure(time, values[:, column], level, start, stop)


def edges_after(time, value, level, earliest):
    """Times of every crossing of level, up or down, at or after earliest, in order."""
    rising, falling = crossings(time, value, level)
    edges = np.sort(np.concatenate([rising, falling]))
    return edges[edges >= earliest]


def duty_between(time, value, level, start, stop):
    """Share of the time from start to stop, two crossings of level, that value spends above it.

    start and stop are taken as crossings themselves; the crossings between them must alternate."""
    if stop <= start:
        raise WaveError("the window is empty")
    rising, falling = crossings(time, value, level)
    edges = sorted([(edge, True) for edge in rising] + [(edge, False) for edge in falling])
    inside = [(edge, up) for edge, up in edges if start - 1e-15 <= edge <= stop + 1e-15]
    if len(inside) < 3:
        raise WaveError(f"fewer than three crossings between {start:.6g} and {stop:.6g} s")
    if any(a[1] == b[1] for a, b in zip(inside, inside[1:])):
        raise WaveError("the crossings in the window do not alternate")
    high = sum(b[0] - a[0] for a, b in zip(inside, inside[1:]) if a[1])
    return high / (stop - start)

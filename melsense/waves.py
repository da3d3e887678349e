"""Waveforms written by ngspice's wrdata, and the few operations the benches need.

A deck writes with `set wr_singlescale` and `set wr_vecnames`: one header line
of names, then one row a time point, time first. Names are kept as ngspice
writes them, lower-cased (v(xdut.samp) becomes 'v(xdut.samp)').
"""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform that can't be measured: missing, garbled, or too short."""


class Waves:
    def __init__(self, time, columns):
        self.time = np.asarray(time, dtype=float)
        self.columns = {name.lower(): np.asarray(values, dtype=float) for name, values in columns.items()}
        if self.time.ndim != 1 or len(self.time) < 2:
            raise WaveError("a waveform needs at least two time points")
        if not np.all(np.isfinite(self.time)) or np.any(np.diff(self.time) < 0):
            raise WaveError("time is not finite and non-decreasing")
        for name, values in self.columns.items():
            if values.shape != self.time.shape:
                raise WaveError(f"column {name} has {values.size} points, time has {self.time.size}")
            if not np.all(np.isfinite(values)):
                raise WaveError(f"column {name} holds a value that is not a number")

    def __getitem__(self, name):
        key = name.lower()
        for candidate in (key, f"v({key})"):
            if candidate in self.columns:
                return self.columns[candidate]
        raise WaveError(f"the waveform has no column {name}; it has {', '.join(sorted(self.columns))}")

    @property
    def end(self):
        return float(self.time[-1])

    def at(self, name, when):
        """The value of a column at a time inside the record, by linear interpolation."""
        if not self.time[0] <= when <= self.time[-1]:
            raise WaveError(f"{when:.6g} s lies outside the record ({self.time[0]:.6g} .. {self.time[-1]:.6g} s)")
        return float(np.interp(when, self.time, self[name]))

    def crossings(self, name, level, edge):
        """Times at which a column crosses a level going up (edge 'rise') or down ('fall')."""
        if edge not in ("rise", "fall"):
            raise ValueError(f"edge is 'rise' or 'fall', not {edge!r}")
        values = self[name] - level
        if edge == "fall":
            values = -values
        below, above = values[:-1] < 0, values[1:] >= 0
        found = []
        for index in np.nonzero(below & above)[0]:
            v0, v1 = values[index], values[index + 1]
            t0, t1 = self.time[index], self.time[index + 1]
            found.append(float(t0 + (t1 - t0) * (-v0) / (v1 - v0)))
        return found


def read(path):
    """Read a wrdata file with a header of names; refuse anything garbled."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} does not exist")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds {len(lines)} lines: no waveform")
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise WaveError(f"{path}: the first line is not a header starting with 'time'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} fields where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: a field is not a number") from None
    table = np.array(rows)
    return Waves(table[:, 0], {name: table[:, column] for column, name in enumerate(names) if column})


def finite(value, what):
    if value is None or not math.isfinite(value):
        raise WaveError(f"{what} is not a number")
    return value

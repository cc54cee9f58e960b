"""Reading ngspice wrdata tables and the few waveform measures the benches need."""

import math
import os

import numpy as np


class WaveError(Exception):
    """The waveform file is missing, garbled or lacks what a measure needs."""


class Waves:
    """Columns of one wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, columns):
        self.columns = columns
        self.time = columns["time"]

    @classmethod
    def read(cls, path):
        try:
            with open(path) as handle:
                names = handle.readline().split()
                rows = [line.split() for line in handle if line.strip()]
        except OSError as error:
            raise WaveError(f"cannot read {path}: {error.strerror}") from None
        if not names or names[0] != "time":
            raise WaveError(f"{path} has no header starting with 'time'")
        if not rows:
            raise WaveError(f"{path} has no data")
        for number, row in enumerate(rows, start=2):
            if len(row) != len(names):
                raise WaveError(f"{path} line {number} has {len(row)} fields, the header {len(names)}")
        try:
            table = np.array(rows, dtype=float)
        except ValueError:
            raise WaveError(f"{path} holds a field that is not a number") from None
        if not np.all(np.isfinite(table)):
            raise WaveError(f"{path} holds a value that is not finite")
        if np.any(np.diff(table[:, 0]) < 0):
            raise WaveError(f"{path} has time running backwards")
        return cls({name.lower(): table[:, index] for index, name in enumerate(names)})

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveError(f"no column {name}; there are {', '.join(self.columns)}") from None

    def at(self, name, when):
        """Value of a column at a time, interpolated linearly."""
        if not self.time[0] <= when <= self.time[-1]:
            raise WaveError(f"{when:.4g} s is outside the run, {self.time[0]:.4g} to {self.time[-1]:.4g} s")
        return float(np.interp(when, self.time, self[name]))

    def crossings(self, name, level, edge):
        """Times at which a column crosses a level, rising ('rise') or falling ('fall')."""
        if edge not in ("rise", "fall"):
            raise ValueError(f"edge is rise or fall, not {edge!r}")
        values = self[name] - level
        if edge == "fall":
            values = -values
        below, above = values[:-1] < 0, values[1:] >= 0
        found = []
        for index in np.nonzero(below & above)[0]:
            t0, t1 = self.time[index], self.time[index + 1]
            v0, v1 = values[index], values[index + 1]
            found.append(float(t0 + (t1 - t0) * (-v0) / (v1 - v0)))
        return found

    def lowest(self, name, start, stop):
        """Lowest value of a column between two times."""
        inside = (self.time >= start) & (self.time <= stop)
        if not inside.any():
            raise WaveError(f"no sample of {name} between {start:.4g} and {stop:.4g} s")
        return float(self[name][inside].min())

    def mean_power(self, supplies, start, stop):
        """Mean power delivered by supply sources over a window.

        supplies maps a voltage column to the current column of its source. ngspice's source current
        flows into the positive terminal, so a source that delivers power shows a negative current.
        """
        if not start < stop:
            raise WaveError(f"the power window {start:.4g} to {stop:.4g} s is empty")
        grid = np.union1d(self.time[(self.time > start) & (self.time < stop)], [start, stop])
        if grid[0] < self.time[0] or grid[-1] > self.time[-1]:
            raise WaveError("the power window lies outside the run")
        power = np.zeros_like(grid)
        for volts, amps in supplies.items():
            power -= np.interp(grid, self.time, self[volts]) * np.interp(grid, self.time, self[amps])
        return float(np.trapezoid(power, grid) / (stop - start))


def ideal_code(differential, reference):
    """Offset-binary code of an ideal converter over +-reference: floor(511.5 + 512 Vd/VREF), clipped."""
    return min(1023, max(0, math.floor(511.5 + 512 * differential / reference)))


def code_from_bits(levels, threshold):
    """Code from bit voltages given from the most significant bit down."""
    code = 0
    for level in levels:
        code = 2 * code + (level > threshold)
    return code


def corner_value(parser, given, variable, option):
    """A value given on the command line, else the corner's from signoff's environment."""
    if given is not None:
        return given
    try:
        return float(os.environ[variable])
    except (KeyError, ValueError):
        parser.error(f"give {option} or set {variable}")


def run_file(name):
    """A file that the run wrote, in $SIGNOFF_DIR when that is set."""
    return os.path.join(os.environ.get("SIGNOFF_DIR", ""), name)

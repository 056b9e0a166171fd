from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


class Waves:
    """Vectors that ngspice wrote with wrdata, on one time scale in seconds."""

    def __init__(self, time, vectors):
        self.time = np.asarray(time, dtype=float)
        if self.time.ndim != 1 or self.time.size < 2:
            raise WaveError("needs at least two time points")
        if not np.all(np.isfinite(self.time)) or np.any(np.diff(self.time) < 0):
            raise WaveError("time is not finite and rising")
        self.vectors = {}
        for name, values in vectors.items():
            values = np.asarray(values, dtype=float)
            if values.shape != self.time.shape:
                raise WaveError(f"{name}: {values.size} points against {self.time.size} times")
            if not np.all(np.isfinite(values)):
                raise WaveError(f"{name}: holds a value that is not finite")
            self.vectors[name.lower()] = values

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise WaveError(f"no vector {name}") from None

    @property
    def start(self):
        return self.time[0]

    @property
    def stop(self):
        return self.time[-1]

    def covers(self, time):
        return self.start <= time <= self.stop

    def _inside(self, time):
        if not self.covers(time):
            raise WaveError(f"{time * 1e9:.3f} ns lies outside the run, "
                            f"{self.start * 1e9:.3f} to {self.stop * 1e9:.3f} ns")

    def at(self, name, time):
        self._inside(time)
        return float(np.interp(time, self.time, self[name]))

    def window(self, name, start, stop):
        """Samples from start to stop, with both ends interpolated."""
        self._inside(start)
        self._inside(stop)
        if stop <= start:
            raise WaveError("a window must end after it starts")
        inner = (self.time > start) & (self.time < stop)
        time = np.concatenate(([start], self.time[inner], [stop]))
        values = np.concatenate(([self.at(name, start)], self[name][inner], [self.at(name, stop)]))
        return time, values

    def maximum(self, name, start, stop):
        return float(self.window(name, start, stop)[1].max())

    def minimum(self, name, start, stop):
        return float(self.window(name, start, stop)[1].min())

    def crossings(self, name, level, start, stop, direction=0):
        """Times at which the vector crosses level, linearly interpolated.

        direction is +1 for rising crossings, -1 for falling ones and 0 for both.
        """
        time, values = self.window(name, start, stop)
        above = values > level
        found = []
        for index in np.nonzero(above[1:] != above[:-1])[0]:
            rising = bool(above[index + 1])
            if direction and (1 if rising else -1) != direction:
                continue
            low, high = values[index], values[index + 1]
            share = (level - low) / (high - low)
            found.append(float(time[index] + share * (time[index + 1] - time[index])))
        return found

    def first_crossing(self, name, level, start, stop, direction=0):
        found = self.crossings(name, level, start, stop, direction)
        return found[0] if found else None

    def last_crossing(self, name, level, start, stop, direction=0):
        found = self.crossings(name, level, start, stop, direction)
        return found[-1] if found else None

    def integral(self, name, start, stop):
        time, values = self.window(name, start, stop)
        return float(np.trapezoid(values, time))

    def average(self, name, start, stop):
        return self.integral(name, start, stop) / (stop - start)


def read_waves(path):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: holds fewer than two points")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the first column is not time")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise WaveError(f"{path}: holds a field that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not match the {len(names)} named columns")
    try:
        return Waves(rows[:, 0], {name: rows[:, index] for index, name in enumerate(names) if index})
    except WaveError as error:
        raise WaveError(f"{path}: {error}") from None

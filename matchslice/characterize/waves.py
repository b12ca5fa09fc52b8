from pathlib import Path

import numpy as np

from matchslice import MatchsliceError


class Waves:
    """Vectors of one transient, as ngspice's wrdata writes them with wr_singlescale and wr_vecnames."""

    def __init__(self, time, vectors, source="waves"):
        self.time = np.asarray(time, float)
        self.vectors = {name: np.asarray(values, float) for name, values in vectors.items()}
        self.source = source
        if len(self.time) < 3:
            raise MatchsliceError(f"{source}: {len(self.time)} time points, too few for a waveform")
        if np.any(np.diff(self.time) <= 0):
            raise MatchsliceError(f"{source}: time does not rise")

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise MatchsliceError(f"{self.source}: no vector {name}") from None

    @property
    def end(self):
        return float(self.time[-1])

    def crossings(self, name, level, rising, start=-np.inf, end=np.inf):
        """Times at which the vector crosses level in one direction, linear between points."""
        values = self[name]
        over = (values - level) if rising else (level - values)
        index = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
        times = self.time[index] + (self.time[index + 1] - self.time[index]) * over[index] / (over[index] - over[index + 1])
        return [float(time) for time in times if start <= time <= end]

    def first_crossing(self, name, level, rising, start=-np.inf, end=np.inf):
        found = self.crossings(name, level, rising, start, end)
        if not found:
            edge = "rising" if rising else "falling"
            raise MatchsliceError(f"{self.source}: {name} never crosses {level:.4g} {edge} between "
                                  f"{start * 1e9:.4f} and {min(end, self.end) * 1e9:.4f} ns")
        return found[0]

    def at(self, name, time):
        if not self.time[0] <= time <= self.time[-1]:
            raise MatchsliceError(f"{self.source}: {time * 1e9:.4f} ns is outside the run")
        return float(np.interp(time, self.time, self[name]))

    def integral(self, name, start, end):
        """Trapezoidal integral of the vector from start to end, with the ends interpolated."""
        if not self.time[0] <= start < end <= self.time[-1]:
            raise MatchsliceError(f"{self.source}: window {start * 1e9:.4f} to {end * 1e9:.4f} ns is outside the run")
        inside = (self.time > start) & (self.time < end)
        times = np.concatenate([[start], self.time[inside], [end]])
        values = np.interp(times, self.time, self[name])
        return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))


def read_wrdata(path, names):
    """Waves from a wrdata file written with wr_singlescale and wr_vecnames. Every named vector must be there."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MatchsliceError(f"{path}: cannot read the waveform ({error.strerror})") from None
    if not lines:
        raise MatchsliceError(f"{path}: empty waveform file")
    header = [word.lower() for word in lines[0].split()]
    if not header or header[0] != "time":
        raise MatchsliceError(f"{path}:1: no vector names, or time is not the first")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MatchsliceError(f"{path}:1: no column for {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise MatchsliceError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MatchsliceError(f"{path}:{number}: garbled number") from None
    if not rows:
        raise MatchsliceError(f"{path}: no rows of data")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise MatchsliceError(f"{path}: a value is not finite")
    return Waves(data[:, 0], {name: data[:, column] for column, name in enumerate(header) if column}, str(path))

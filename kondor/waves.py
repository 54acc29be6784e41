# ============================================================================
# waves.py    ngspice wrdata tables as named arrays
# ============================================================================
"""Reader for the text tables written by ngspice's wrdata command.

Both layouts are read. With ``set wr_singlescale`` there is one time column
followed by one column a vector. Without it every vector brings its own copy
of the time column, and the copies must agree. With ``set wr_vecnames`` the
first line holds the names, otherwise the caller names the vectors.
"""

import math
import pathlib

import numpy as np


class WaveformError(ValueError):
    pass


class Waves(dict):
    """Named arrays of one table. Keys are the names as ngspice wrote them.

    A lookup also accepts a bare node name for its ``v(...)`` vector and
    ignores case, because ngspice lowers the case of every node.
    """

    def __init__(self, source, scale_name, scale, vectors):
        super().__init__({scale_name: scale})
        self.update(vectors)
        self.source = source
        self.scale_name = scale_name

    def __missing__(self, name):
        wanted = _node(name)
        for key in self:
            if _node(key) == wanted:
                return dict.__getitem__(self, key)
        raise WaveformError(f"{self.source}: no vector named {name!r} (has {', '.join(self)})")

    @property
    def time(self):
        return dict.__getitem__(self, self.scale_name)


def _node(name):
    name = str(name).strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def _number(token):
    try:
        value = float(token)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read(path, names=None):
    """Read a wrdata table into a Waves mapping of numpy arrays.

    names, when given, are the vectors the caller needs. Without a header
    line they name the columns in order. With one they must all be present.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such waveform file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    # Header
    header = None
    first = lines[0][1]
    if any(_number(token) is None for token in first):
        header = [token.lower() for token in first]
        lines = lines[1:]
        if not lines:
            raise WaveformError(f"{path}: header but no data")

    columns = len(lines[0][1])
    rows = []
    for number, tokens in lines:
        if len(tokens) != columns:
            raise WaveformError(f"{path}:{number}: {len(tokens)} columns where {columns} were expected")
        values = [_number(token) for token in tokens]
        if None in values:
            raise WaveformError(f"{path}:{number}: value that is not a finite number")
        rows.append(values)
    table = np.array(rows, dtype=float)

    # Layout
    if header is not None:
        if len(header) != columns:
            raise WaveformError(f"{path}: header has {len(header)} names for {columns} columns")
        paired = columns % 2 == 0 and columns > 2 and all(name == header[0] for name in header[0::2])
        if paired or columns == 2:
            scale, vectors = table[:, 0::2], dict(zip(header[1::2], table[:, 1::2].T))
        else:
            scale, vectors = table[:, :1], dict(zip(header[1:], table[:, 1:].T))
    else:
        if not names:
            raise WaveformError(f"{path}: no header line, so the vectors must be named")
        names = [str(name).lower() for name in names]
        if columns == 2 * len(names):
            scale, vectors = table[:, 0::2], dict(zip(names, table[:, 1::2].T))
        elif columns == len(names) + 1:
            scale, vectors = table[:, :1], dict(zip(names, table[:, 1:].T))
        else:
            raise WaveformError(f"{path}: {columns} columns do not fit {len(names)} named vectors")
        names = None

    if scale.shape[1] > 1 and np.any(scale != scale[:, :1]):
        raise WaveformError(f"{path}: the time columns of the vectors disagree")
    time = scale[:, 0]
    if time.size < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}: time does not increase at data row {row + 1}")

    scale_name = header[0] if header is not None else "time"
    waves = Waves(str(path), scale_name, time,
                  {name: np.ascontiguousarray(values) for name, values in vectors.items()})
    for name in names or ():
        waves[name]
    return waves


def crossings(t, v, level, rising=None):
    """Times at which v crosses level, in one direction or both, by linear interpolation."""
    above = v >= level
    index = np.flatnonzero(above[1:] != above[:-1]) if rising is None else (
        np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:]))
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])

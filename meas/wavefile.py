# ----------------------------------------------------------------------------------------------
# wavefile.py  ngspice wrdata reader, edges and integrals
# ----------------------------------------------------------------------------------------------
"""Read ngspice wrdata files and find edges, samples and integrals in them.

A file written under `set wr_singlescale` and `set wr_vecnames` holds a header line of column
names (`time v(clk) v(bit) ...`) and then rows of floats, whitespace separated.
"""
from pathlib import Path

import numpy as np

from meas import MeasError


def read(path, columns=()):
    """Return {name: array} for every column of a wrdata file.

    Names are lower-cased (ngspice vector names are case-insensitive). Raises MeasError when the
    file is missing or empty, has no header, has a row that is short, long or not numeric, holds
    NaN or inf, has fewer than two rows, lacks one of `columns`, or has a time column that runs
    backwards.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise MeasError(f"{path}: not a text file") from None
    head = next((n for n, line in enumerate(lines) if line.strip()), None)
    if head is None:
        raise MeasError(f"{path}: file is empty")
    names = lines[head].lower().split()
    if any(_is_number(name) for name in names):
        raise MeasError(f"{path}: first line is not a header of column names "
                        "(write the file with 'set wr_vecnames')")
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: repeated column name in header {names}")
    body = lines[head + 1:]
    rows = [n for n, line in enumerate(body, head + 2) if line.strip()]   # file line numbers
    if len(rows) < 2:
        raise MeasError(f"{path}: {len(rows)} data rows, need at least 2")
    try:
        data = np.loadtxt(body, ndmin=2, comments=None)
    except ValueError as err:
        _find_bad_row(path, body, head + 2, len(names))
        raise MeasError(f"{path}: {err}") from None
    if data.shape[1] != len(names):
        _find_bad_row(path, body, head + 2, len(names))
        raise MeasError(f"{path}: {data.shape[1]} values a row, header has {len(names)} columns")
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise MeasError(f"{path}:{rows[bad[0]]}: NaN or infinite value")
    data = data.T
    wave = dict(zip(names, data))
    missing = [c for c in columns if c.lower() not in wave]
    if missing:
        raise MeasError(f"{path}: missing column(s) {missing}; columns are {names}")
    if "time" in wave and np.any(np.diff(wave["time"]) < 0):
        raise MeasError(f"{path}: time runs backwards")
    return wave


def _find_bad_row(path, body, first, width):
    """Raise a MeasError naming the first row of body (line `first` on) that is not `width`
    numbers."""
    for n, line in enumerate(body, first):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise MeasError(f"{path}:{n}: {len(words)} values, header has {width} columns")
        if not all(_is_number(word) for word in words):
            raise MeasError(f"{path}:{n}: not a number in {line.strip()!r}")


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def crossings(t, v, level, edge):
    """Times at which v crosses level, by linear interpolation; edge is "rise" or "fall".

    A sample counts as high when v > level, so a signal that touches the level and turns back
    makes no edge.
    """
    if edge not in ("rise", "fall"):
        raise MeasError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = np.asarray(t, float), np.asarray(v, float)
    high = v > level
    i = np.flatnonzero(high[1:] != high[:-1])
    i = i[high[i + 1]] if edge == "rise" else i[high[i]]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def sample(t, v, times):
    """v at the given times, linearly interpolated; each time must lie inside the record."""
    times = np.asarray(times, float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasError(f"sample time outside the record [{t[0]:.4g}, {t[-1]:.4g}] s")
    return np.interp(times, t, v)


def integrate(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1], with y interpolated at the two ends."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasError(f"window [{t0:.4g}, {t1:.4g}] s is empty or outside the record "
                        f"[{t[0]:.4g}, {t[-1]:.4g}] s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate((sample(t, y, [t0]), y[inside], sample(t, y, [t1])))
    return float(np.sum(np.diff(tw) * (yw[1:] + yw[:-1]) / 2))


def find_one(folder, name):
    """The one file `name` in a run folder or below it (or the folder itself, if it is that file)."""
    folder = Path(folder)
    if folder.is_file() and folder.name == name:
        return folder
    if not folder.is_dir():
        raise MeasError(f"no run folder {folder}")
    found = sorted(folder.rglob(name))
    if not found:
        raise MeasError(f"no {name} in {folder} or below it")
    if len(found) > 1:
        raise MeasError(f"{len(found)} files {name} below {folder}: name one run")
    return found[0]


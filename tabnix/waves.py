"""ngspice wrdata files."""

import numpy as np


def read_wrdata(path, names):
    """Read a wrdata file into a time axis and one array per name.

    wrdata writes a time column before every vector unless wr_singlescale is
    set; both forms are accepted. The number of vectors must match names.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if table.size == 0:
        raise ValueError(f"{path} holds no data")
    columns = table.shape[1]
    count = len(names)
    if columns == 2 * count:
        time = table[:, 0]
        for index in range(1, count):
            if not np.allclose(table[:, 2 * index], time, rtol=0, atol=1e-15):
                raise ValueError(f"{path}: time columns differ")
        values = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    elif columns == count + 1:
        time = table[:, 0]
        values = {name: table[:, index + 1] for index, name in enumerate(names)}
    else:
        raise ValueError(f"{path}: {columns} columns for {count} vectors")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, values


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = signal[index], signal[index + 1]
    share = (level - start) / (end - start)
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, signal, when):
    """Signal linearly interpolated at the given times."""
    when = np.asarray(when, dtype=float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise ValueError("a time lies outside the record")
    return np.interp(when, time, signal)

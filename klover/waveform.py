import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, needed=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            body = handle.read()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    if not header:
        raise WaveformError(f"{path} is empty")
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError:
        raise WaveformError(f"{path} holds a line that is not numbers") from None
    if values.size == 0 or values.size % len(header):
        raise WaveformError(f"{path} has {values.size} values for {len(header)} columns")
    table = dict(zip((name.lower() for name in header), values.reshape(-1, len(header)).T))
    if missing := [name for name in needed if name.lower() not in table]:
        raise WaveformError(f"{path} has no column {', '.join(missing)} (it has {', '.join(header)})")
    time = table[header[0].lower()]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: the first column is not a rising time scale")
    return table


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = value[index], value[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def sample(time, value, at):
    """Values at the given times; every time must lie inside the record."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveformError(f"a strobe at {at.min():.4g} to {at.max():.4g} s lies outside the record "
                            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(at, time, value)

"""Waveform tables and digital sampling"""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, required=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform file not found: {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"waveform file is empty: {path}")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] not in ("time", "frequency", "v-sweep", "i-sweep"):
        raise WaveformError(f"{path}: first line is not a header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: data that is not a finite number")
    table = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise WaveformError(f"{path}: missing vectors {', '.join(missing)}")
    return table


def crossings(time, values, threshold, rising=True):
    """Interpolated times at which values cross threshold in one direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, values, at):
    """Values interpolated at the given times, which must lie inside the record."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveformError("sample time outside the record")
    return np.interp(at, time, values)


def logic(time, values, at, supply):
    """Logic levels at the given times; a level between 20% and 80% of supply is an error."""
    levels = sample(time, values, at)
    undecided = (levels > 0.2 * supply) & (levels < 0.8 * supply)
    if np.any(undecided):
        where = np.asarray(at)[undecided][0]
        raise WaveformError(f"logic level undecided at {where * 1e9:.3f} ns")
    return (levels >= 0.5 * supply).astype(int)


def bus_value(time, bits_msb_first, at, supply):
    """Unsigned integers read from a bus given as a list of value arrays, MSB first."""
    result = np.zeros(np.atleast_1d(at).shape, dtype=int)
    for values in bits_msb_first:
        result = 2 * result + logic(time, values, at, supply)
    return result


def signed(value, width):
    """Two's complement reading of an unsigned integer."""
    value = int(value)
    if not 0 <= value < 2 ** width:
        raise WaveformError(f"{value} does not fit in {width} bits")
    return value - 2 ** width if value >= 2 ** (width - 1) else value


def mean_current(time, charge, start, stop):
    """Mean current between two times from a running charge integral."""
    if stop <= start:
        raise WaveformError("mean current window is empty")
    q_start, q_stop = sample(time, charge, [start, stop])
    return (q_stop - q_start) / (stop - start)

from pathlib import Path

import numpy as np


def read_waveform(path, vector=0):
    """Time and voltage of one vector from an ngspice wrdata file (time and value pairs)."""
    time, values = read_waveforms(path)
    if not 0 <= vector < len(values):
        raise ValueError(f"{path}: vector {vector} asked for, the file has {len(values)}")
    return time, values[vector]


def read_waveforms(path):
    """The shared time axis and every vector of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such waveform file")

    rows = []
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
            if rows and len(values) != len(rows[0]):
                raise ValueError(f"{path}:{number}: {len(values)} columns where {len(rows[0])} were expected")
            rows.append(values)

    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if data.shape[1] % 2:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected time and value pairs")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not finite")

    vectors = data.shape[1] // 2
    time = data[:, 0]
    for index in range(1, vectors):
        if not np.array_equal(data[:, 2 * index], time):
            raise ValueError(f"{path}: the vectors do not share one time axis")
    # steps far below the printed precision repeat a time value, and the last sample of each stands
    if np.any(np.diff(time) < 0):
        _check_time(time, str(path))
    keep = np.append(np.diff(time) > 0, True)
    data, time = data[keep], time[keep]
    _check_time(time, str(path))
    return time, [data[:, 2 * index + 1] for index in range(vectors)]


def _check_time(time, where):
    if time.size < 2:
        raise ValueError(f"{where}: fewer than two time points")
    if np.any(np.diff(time) <= 0):
        step = int(np.argmax(np.diff(time) <= 0))
        raise ValueError(f"{where}: time does not increase after {time[step]:.6g} s")


def pulse_times(time, voltage, threshold):
    """Rising crossings of threshold, interpolated linearly between samples."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise ValueError("time and voltage must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage)) and np.isfinite(threshold)):
        raise ValueError("time, voltage and threshold must be finite")
    _check_time(time, "waveform")

    rising = np.flatnonzero((voltage[:-1] < threshold) & (voltage[1:] >= threshold))
    before, after = voltage[rising], voltage[rising + 1]
    fraction = (threshold - before) / (after - before)
    return time[rising] + fraction * (time[rising + 1] - time[rising])


def _pulse_number(times, moment):
    index = int(np.searchsorted(times, moment, side="right")) - 1
    if index == times.size - 1:
        return float(index)
    return index + (moment - times[index]) / (times[index + 1] - times[index])


def code(times, start, stop):
    """Pulses counted from start to stop, including the fraction of the interval at each end."""
    times = np.asarray(times, dtype=float)
    if not start < stop:
        raise ValueError(f"window start {start} is not before its stop {stop}")
    if times.ndim != 1 or np.any(np.diff(times) <= 0):
        raise ValueError("pulse times must be one-dimensional and increasing")
    if times.size == 0 or times[0] > start:
        raise ValueError(f"no pulse at or before the window start {start:.6g} s")
    if times[-1] < stop:
        raise ValueError(f"no pulse at or after the window stop {stop:.6g} s")
    return _pulse_number(times, stop) - _pulse_number(times, start)


def pulses_between(times, start, stop):
    """Number of pulses with start <= t <= stop."""
    times = np.asarray(times, dtype=float)
    return int(np.count_nonzero((times >= start) & (times <= stop)))


def shortest_spacing(times):
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise ValueError("a spacing needs two pulses or more")
    return float(np.min(np.diff(times)))

import numpy as np

from .run import SimulationError


def read_wrdata(path, names):
    """Read an ngspice wrdata file into {name: numpy array}.

    Two layouts are read. With wr_vecnames and wr_singlescale the first line
    names the columns, the scale first, and the result is keyed by those names.
    Plain wrdata has no header and a scale column before every vector; all of
    them must agree, the result is keyed 'time' and then by names, and where an
    event-driven node repeats a time point its last value is kept. Every name
    asked for must be there and every value finite.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as err:
        raise SimulationError(f"missing simulator output {path}: {err}") from None
    if not lines:
        raise SimulationError(f"{path} holds no data rows")
    headed = not _numbers(lines[0])
    header = lines[0] if headed else None
    rows = lines[1:] if headed else lines
    if len(rows) < 2:
        raise SimulationError(f"{path} holds fewer than two data rows")
    width = len(header) if headed else 2 * len(names)
    for number, fields in enumerate(rows, start=2 if headed else 1):
        if len(fields) != width:
            raise SimulationError(f"{path} line {number} has {len(fields)} fields, expected {width}")
        if not _numbers(fields):
            raise SimulationError(f"{path} line {number} holds a field that is not a number")
    raw = np.array(rows, dtype=float)
    if not np.all(np.isfinite(raw)):
        raise SimulationError(f"{path}: values that are not finite")

    if headed:
        if len(set(header)) != len(header):
            raise SimulationError(f"{path} repeats a column name")
        missing = [name for name in names if name not in header]
        if missing:
            raise SimulationError(f"{path} lacks columns {missing}")
        return {name: raw[:, k] for k, name in enumerate(header)}

    time = raw[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(raw[:, 2 * k], time):
            raise SimulationError(f"{path}: time columns differ")
    step = np.diff(time)
    if np.any(step < 0):
        raise SimulationError(f"{path}: time goes back")
    keep = np.append(step > 0, True)
    data = {"time": time[keep]}
    for k, name in enumerate(names):
        data[name] = raw[keep, 2 * k + 1]
    return data


def _numbers(fields):
    try:
        for field in fields:
            float(field)
    except ValueError:
        return False
    return True

"""Reading the tables that ngspice's wrdata writes."""

import math

from measure.waveform import MeasurementError


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no data")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column names")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: '{field}' is no number") from error
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: '{field}' is not finite")
            columns[name].append(value)
    return columns


def column(table, name, path="table"):
    """One named column, which must exist."""
    if name not in table:
        raise MeasurementError(f"{path}: no column '{name}' (has {', '.join(table)})")
    return table[name]


def read_transient(path):
    """A wrdata table of a transient, with repeated time points merged.

    ngspice writes some time points twice where d_cosim events fall; the
    last row of each repeated time point is kept. Time that runs backwards
    is an error.
    """
    table = read_table(path)
    time = column(table, "time", path)
    keep = []
    for index in range(len(time)):
        if index + 1 < len(time) and time[index + 1] < time[index]:
            raise MeasurementError(f"{path}: time runs backwards at row {index + 3}")
        if index + 1 < len(time) and time[index + 1] == time[index]:
            continue
        keep.append(index)
    return {name: [values[index] for index in keep] for name, values in table.items()}

"""ngspice wrdata reader"""
import numpy as np

from .measure import MeasurementError


def read(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name"""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasurementError(f"{path} has no header or no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path} has a row whose length differs from its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    # A complex vector is written as two columns under one name, real then imaginary
    columns = {}
    index = 0
    while index < len(header):
        name = header[index].lower()
        if index + 1 < len(header) and header[index + 1].lower() == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return [columns[name.lower()] for name in names]

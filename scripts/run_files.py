import glob
import os

import numpy as np


def run_files(pattern, count):
    """Sorted paths matching pattern, which is taken in $SIGNOFF_DIR when relative; exactly count of them."""
    if not os.path.isabs(pattern) and os.environ.get("SIGNOFF_DIR"):
        pattern = os.path.join(os.environ["SIGNOFF_DIR"], pattern)
    paths = sorted(glob.glob(pattern))
    if len(paths) != count:
        raise ValueError(f"{len(paths)} files match {pattern}, expected {count}")
    return paths


class TableError(ValueError):
    pass


def read_wrdata(path, columns, scales=("time",)):
    """ngspice wrdata output with a single scale and vector names: the scale and the named columns,
    with a point that ngspice wrote twice kept once."""
    try:
        with open(path) as table:
            lines = [line.split() for line in table if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise TableError(f"{path}: no data")
    header = [name.lower() for name in lines[0]]
    if header[1:] != list(columns) or header[0] not in scales:
        raise TableError(f"{path}: unexpected columns {lines[0]}")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise TableError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise TableError(f"{path}: garbled rows")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise TableError(f"{path}: the scale runs backwards")
    data = data[np.append(steps > 0, True)]
    return data[:, 0], data[:, 1:]

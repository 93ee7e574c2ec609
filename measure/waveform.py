import os
from pathlib import Path

import numpy as np


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def _is_header(fields):
    # ngspice writes this line when wr_vecnames is set
    return len(fields) % 2 == 0 and all(name == "time" for name in fields[0::2])


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: unreadable ({error})") from None


def read_wrdata(path, vectors):
    path = Path(path)
    text = read_text(path)

    rows = [(number, line.split())
            for number, line in enumerate(text.splitlines(), start=1)
            if line.strip()]
    if rows and _is_header(rows[0][1]):
        rows.pop(0)
    if not rows:
        raise ValueError(f"{path}: empty")

    # shape
    width = 2 * vectors
    for number, fields in rows:
        if len(fields) != len(rows[0][1]):
            raise ValueError(f"{path}: line {number} has {len(fields)} columns, "
                             f"line {rows[0][0]} has {len(rows[0][1])}")
    if len(rows[0][1]) != width:
        raise ValueError(f"{path}: {len(rows[0][1])} columns, expected {width} "
                         f"(time and value for {vectors} vectors)")
    if len(rows) < 2:
        raise ValueError(f"{path}: short, only one sample")

    # numbers
    table = []
    for number, fields in rows:
        try:
            table.append([float(field) for field in fields])
        except ValueError:
            field = next(field for field in fields if not _is_number(field))
            raise ValueError(f"{path}: line {number} has a non-numeric "
                             f"field {field!r}") from None
    data = np.array(table)
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = rows[int(np.argmin(finite))][0]
        raise ValueError(f"{path}: line {number} has a value that is not finite")

    # time columns
    time = data[:, 0]
    for column in range(2, width, 2):
        differ = data[:, column] != time
        if differ.any():
            number = rows[int(np.argmax(differ))][0]
            raise ValueError(f"{path}: line {number} has unequal time columns")
    backward = np.diff(time) <= 0
    if backward.any():
        number = rows[int(np.argmax(backward)) + 1][0]
        raise ValueError(f"{path}: time does not increase at line {number}")

    return time, tuple(data[:, column] for column in range(1, width, 2))

from pathlib import Path

import numpy as np


def read_raw(path):
    """Read a real transient from an ngspice binary raw file: (names, columns), time first."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise ValueError(f"{path}: missing") from None
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = content[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise ValueError(f"{path}: unreadable variable line {line!r}")
            if int(words[0]) != len(names):
                raise ValueError(f"{path}: variable {words[0]} out of order")
            names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        elif value:
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", "").lower():
        raise ValueError(f"{path}: complex data, a transient is expected")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if count != len(names) or count < 2:
        raise ValueError(f"{path}: {len(names)} variables listed, {count} declared")
    if not names[0].startswith("time"):
        raise ValueError(f"{path}: first variable is {names[0]}, not time")

    data = np.frombuffer(content[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != count * points:
        raise ValueError(f"{path}: {data.size} values, {count * points} declared")
    if points < 2:
        raise ValueError(f"{path}: short, only {points} point")
    table = data.reshape(points, count)
    if not np.isfinite(table).all():
        raise ValueError(f"{path}: a value is not finite")
    if (np.diff(table[:, 0]) <= 0).any():
        raise ValueError(f"{path}: time does not increase")
    return names, [table[:, column] for column in range(count)]


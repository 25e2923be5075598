"""Reader for ngspice binary raw files (real transient data)."""

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Return (names, data) with data[name] a float64 array per vector.

    Only the first plot is read. Vector names are lower case as ngspice writes
    them, e.g. 'time', 'v(xdut.pad)', 'i(vvdd)'.
    """
    with open(path, "rb") as handle:
        blob = handle.read()

    marker = b"Binary:\n"
    at = blob.find(marker)
    if at < 0:
        raise RawError(f"{path}: no binary section (only binary raw files are read)")
    header = blob[:at].decode("latin-1").splitlines()

    count = points = None
    names = []
    flags = ""
    in_vars = False
    for line in header:
        if in_vars:
            fields = line.split()
            if len(fields) >= 3 and fields[0].isdigit():
                names.append(fields[1].lower())
                continue
            in_vars = False
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            in_vars = True

    if count is None or points is None:
        raise RawError(f"{path}: header lacks the variable or point count")
    if len(names) != count:
        raise RawError(f"{path}: header lists {len(names)} of {count} variables")
    if "complex" in flags:
        raise RawError(f"{path}: complex data is not read here")

    body = np.frombuffer(blob, dtype="<f8", offset=at + len(marker))
    if body.size != count * points or points == 0:
        raise RawError(f"{path}: {body.size} values where the header promises {count} x {points}")
    table = body[: count * points].reshape(points, count)
    return names, {name: table[:, k] for k, name in enumerate(names)}

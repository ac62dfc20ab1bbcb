"""Binary ngspice raw files"""

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return {name: array} for the first real plot of an ngspice binary raw file.

    Names are lower case as ngspice writes them: time, v(vdd), i(vhold).
    """
    with open(path, "rb") as stream:
        data = stream.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: no binary section (write it with 'set filetype=binary')")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise RawFileError(f"{path}: complex data is not read here")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header lacks the variable or point count") from None
    if count != len(names) or count == 0:
        raise RawFileError(f"{path}: header names {len(names)} variables, expected {count}")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise RawFileError(f"{path}: {body.size} values, expected {count * points}")
    table = body[: count * points].reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def signal(waves, name):
    """One vector by name, or an error naming what the file holds."""
    key = name.lower()
    if key not in waves:
        raise RawFileError(f"no vector {name}; the file holds {', '.join(sorted(waves))}")
    return waves[key]

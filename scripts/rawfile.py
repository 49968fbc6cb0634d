"""Reader for ngspice binary raw files of real transient data."""

import numpy as np


class RawFileError(ValueError):
    pass


def vector_name(name):
    """Lower-case name in the form v(node) or i(source), whatever the ngspice version wrote."""
    name = name.lower()
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    if name == "time" or "(" in name:
        return name
    return f"v({name})"


def read_raw(path):
    """Return the vectors of the first plot in an ngspice binary raw file, by lower-case name."""
    with open(path, "rb") as handle:
        content = handle.read()

    marker = b"Binary:\n"
    split = content.find(marker)
    if split < 0:
        raise RawFileError(f"{path}: no binary section")
    header = content[:split].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(vector_name(parts[1]))
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks the variable or point count") from error
    if "complex" in fields.get("flags", ""):
        raise RawFileError(f"{path}: complex data, a transient was expected")
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variable names for {count} variables")

    data = np.frombuffer(content, dtype="<f8", offset=split + len(marker))
    if data.size < count * points:
        raise RawFileError(f"{path}: {data.size} values for {count} x {points}")
    table = data[: count * points].reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}

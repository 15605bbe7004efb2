"""Reader of ngspice's binary raw files (real data only)."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Return {vector name: array} of the last plot in the file."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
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
        raise RawError("complex data is not read here")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path} has no variable or point count") from None
    if count != len(names) or count < 1:
        raise RawError(f"{path} lists {len(names)} variables but declares {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < points * count * 8:
        raise RawError(f"{path} is cut short: {len(body)} bytes for {points} points")
    values = np.frombuffer(body[: points * count * 8], dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}

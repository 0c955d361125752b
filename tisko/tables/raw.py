"""Reading ngspice's binary raw files."""
import re

import numpy as np

# ngspice wraps some device parameters as v(@...) or i(@...)
WRAPPED = re.compile(r"^[vi]\((@.*)\)$")


class RawError(ValueError):
    pass


def read(path):
    """The header fields and {vector name: values} of a real, binary raw file with one plot."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path} is not a binary raw file (no 'Binary:' line)")
    lines = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and not line.startswith(("\t", " ")):
            fields[key.strip()] = value.strip()
    for key in ("Flags", "No. Variables", "No. Points", "Command"):
        if key not in fields:
            raise RawError(f"{path} has no '{key}' line")
    if fields["Flags"].split()[0] != "real":
        raise RawError(f"{path} holds {fields['Flags']} data, not real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except ValueError:
        raise RawError(f"{path} has a garbled variable or point count") from None
    start = lines.index("Variables:") + 1 if "Variables:" in lines else None
    if start is None or len(lines) < start + count:
        raise RawError(f"{path} lists fewer than {count} variables")
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3 or not words[0].isdigit():
            raise RawError(f"{path} has a garbled variable line: {line.strip()}")
        name = words[1].lower()
        wrapped = WRAPPED.match(name)
        names.append(wrapped.group(1) if wrapped else name)
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RawError(f"{path} holds {len(body)} bytes of data, not the {8 * count * points} of "
                       f"{points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return fields, {name: values[:, column] for column, name in enumerate(names)}


def version(fields):
    """The simulator and version in a raw header, such as 'ngspice-45'."""
    return fields["Command"].split(",")[0].strip()

"""Numbers, tables and files read from TOML inputs, each refused with the caller's own error class."""
import math
import tomllib
from pathlib import Path


def number(value, where, error, positive=True):
    # bool is a subclass of int, so a TOML true would pass as 1 without the first test
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{where} must be a number, not {value!r}")
    if positive and value <= 0:
        raise error(f"{where} must be positive, not {value!r}")
    return float(value)


def table(source, name, error, where="the specification input", label=None):
    """The table `name` of source; label is its full dotted name where it is nested."""
    found = source.get(name) if isinstance(source, dict) else None
    if not isinstance(found, dict):
        raise error(f"{where} has no [{label or name}]")
    return found


def read(path, what, error):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise error(f"cannot read the {what} {path}: {problem.strerror}") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"the {what} {path} is not valid TOML: {problem}") from None

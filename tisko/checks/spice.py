"""Batch ngspice runs of our checks, and the values they print."""
import math
import re
import subprocess
import tempfile
from pathlib import Path

from tisko import pdk


class MeasureError(RuntimeError):
    pass


def run(text, name, after=None, folder=None, prepare=None):
    """ngspice's output of one deck, run with the kit's start-up file in a folder of its own (a temporary one,
    unless one is given). prepare(folder), if given, writes what the deck reads before ngspice starts;
    after(folder) reads what the deck wrote there before a temporary folder goes, and its text is added to
    the output."""
    if folder is not None:
        Path(folder).mkdir(parents=True, exist_ok=True)
        return _run(text, name, after, str(folder), prepare)
    with tempfile.TemporaryDirectory() as temporary:
        return _run(text, name, after, temporary, prepare)


def _run(text, name, after, folder, prepare):
    if prepare:
        prepare(folder)
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    (Path(folder) / ".spiceinit").write_text(pdk.spice_init())
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    if result.returncode != 0:
        raise MeasureError(f"ngspice stopped with exit code {result.returncode} on the {name} deck: "
                           f"{result.stderr.strip()[-300:]}")
    # ngspice reports many errors on either stream and carries on to exit 0
    errors = re.findall(r"^[ \t]*(?:error|fatal)\b.*$", result.stdout + "\n" + result.stderr, re.I | re.M)
    if errors:
        raise MeasureError(f"ngspice failed on the {name} deck: {'; '.join(errors)[-300:]}")
    return result.stdout + (after(folder) if after else "")


def values(output, names):
    """The number after `name =` at the start of a line, for each name, which must be there exactly once."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
        if len(lines) != 1:
            raise MeasureError(f"ngspice printed {len(lines)} values of {name}, not one")
        try:
            found[name] = float(lines[0])
        except ValueError:
            raise MeasureError(f"ngspice printed a value of {name} that is no number: {lines[0]}") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"ngspice printed {lines[0]} for {name}")
    return found

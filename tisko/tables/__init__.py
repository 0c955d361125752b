"""gm/ID, delay and mismatch tables of the sky130 1.8 V devices."""
from pathlib import Path

FOLDER = Path(__file__).resolve().parent.parent.parent / "build" / "tables"


class TableError(RuntimeError):
    pass

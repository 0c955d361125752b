"""Reading the design record."""
import tomllib
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent / "designs" / "vtc.toml"

REQUIRED = {
    "capacitor": {name: ("width", "length", "value_ff") for name in (
        "sample", "level_shift_p", "level_shift_n", "pedestal", "coupling_first", "coupling_second", "first_load")},
    "transistor": {name: ("width", "length", "fingers") for name in (
        "reference", "discharge", "steer", "sample_n", "sample_p", "reset_n", "reset_p", "reset_driver_n",
        "reset_driver_p", "zero_n", "zero_p",
        "detector_n", "detector_p", "second_n", "second_p", "buffer_n", "buffer_p", "delay_n", "delay_p",
        "logic_n", "logic_p", "gate_n", "gate_p", "driver_n", "driver_p")},
}
CONSTANTS = ("pedestal_residue_mv",)  # the [constant] table: figures that the benches measure against


class RecordError(ValueError):
    pass


def load(path=DEFAULT):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read the design record {path}: {error.strerror}") from None
    try:
        record = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"the design record {path} is not valid TOML: {error}") from None
    for group, parts in REQUIRED.items():
        for part, keys in parts.items():
            entry = record.get(group, {}).get(part)
            if not isinstance(entry, dict):
                raise RecordError(f"the design record {path} has no [{group}.{part}]")
            for key in keys:
                value = entry.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise RecordError(f"[{group}.{part}] {key} in {path} must be a number, not {value!r}")
                if value <= 0:
                    raise RecordError(f"[{group}.{part}] {key} in {path} must be positive, not {value}")
    for key in CONSTANTS:
        value = record.get("constant", {}).get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise RecordError(f"[constant] {key} in {path} must be a positive number, not {value!r}")
    return record


def pedestal_mv(record):
    """V_PED, the pedestal referred to the residue, in mV (architecture, Figure definitions)."""
    return record["constant"]["pedestal_residue_mv"]

"""The sizes record of shmixer: written by `aalsize size`, read by the netlists, the layout and the extraction."""
import json
import math
import numbers
from pathlib import Path

from aalsize import spec as specification, spiral
from aalsize.spec import ROOT

FOLDER = ROOT / "build" / "sizes"

# every entry, its kit device and its fields; lengths in um
ENTRIES = {
    "quad": ("sg13_lv_nmos", ("w", "l", "ng")),
    "rf": ("sg13_lv_nmos", ("w", "l", "ng")),
    "bleeder": ("sg13_lv_pmos", ("w", "l", "ng")),
    "load": ("rppd", ("w", "l")),
    "lo_bias": ("rppd", ("w", "l")),
    "rf_bias": ("rppd", ("w", "l")),
    "tank_cap": ("cap_cmim", ("w", "l")),
    "if_cap": ("cap_cmim", ("w", "l")),
    "lo_coupling": ("cap_cmim", ("w", "l")),
    "rf_coupling": ("cap_cmim", ("w", "l")),
    "le": ("inductor2", ("w", "s", "d", "nr_r")),
}
# the kit's PCell limits (sg13g2_tech.json): MOS fingers 0.15 to 10 um wide, L 0.13 to 10 um, up to 100 fingers;
# rppd at least 0.5 um each way; cmim at least 1.14 um a side
MOS_FINGER = (0.15, 10.0)
MOS_LENGTH = (0.13, 10.0)
MOS_FINGERS = 100
RPPD_SIDE = 0.5
CMIM_SIDE = 1.14
# a side this large is taken for a value in metres or without its unit
LARGEST = 1000.0
# only whole nanometres reach the PCells
DIGITS = 3


class SizesError(ValueError):
    pass


def _number(key, value, whole=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SizesError(f"{key} is {value!r}, not a finite number")
    if whole and value != int(value):
        raise SizesError(f"{key} is {value!r}, not a whole number")
    return int(value) if whole else float(value)


def check(record, source="sizes"):
    """The record with every entry checked against the kit's limits, or SizesError naming the first bad key."""
    if not isinstance(record, dict):
        raise SizesError(f"{source} is not a table of entries")
    missing = [name for name in ENTRIES if name not in record]
    if missing:
        raise SizesError(f"{source}: the entry {missing[0]} is missing")
    checked = {}
    for name, (device, fields) in ENTRIES.items():
        entry = record[name]
        if not isinstance(entry, dict):
            raise SizesError(f"{source}: {name} is not a table")
        extra = sorted(set(entry) - set(fields))
        if extra:
            raise SizesError(f"{source}: {name}.{extra[0]} is not a field of {device}")
        values = {}
        for field in fields:
            key = f"{name}.{field}"
            if field not in entry:
                raise SizesError(f"{source}: {key} is missing")
            values[field] = _number(key, entry[field], whole=field in ("ng", "nr_r"))
            if field not in ("ng", "nr_r"):
                if not 0 < values[field] <= LARGEST:
                    raise SizesError(f"{source}: {key} is {values[field]:g} um, outside 0 to {LARGEST:g} um")
                values[field] = round(values[field], DIGITS)
        _limits(source, name, device, values)
        checked[name] = values
    return checked


def _limits(source, name, device, values):
    if device.startswith("sg13_lv"):
        if not 1 <= values["ng"] <= MOS_FINGERS:
            raise SizesError(f"{source}: {name}.ng is {values['ng']}, outside 1 to {MOS_FINGERS}")
        finger = values["w"] / values["ng"]
        if not MOS_FINGER[0] <= finger <= MOS_FINGER[1]:
            raise SizesError(f"{source}: {name}.w over {name}.ng is {finger:g} um a finger, outside "
                             f"{MOS_FINGER[0]:g} to {MOS_FINGER[1]:g} um")
        if not MOS_LENGTH[0] <= values["l"] <= MOS_LENGTH[1]:
            raise SizesError(f"{source}: {name}.l is {values['l']:g} um, outside {MOS_LENGTH[0]:g} to {MOS_LENGTH[1]:g} um")
    elif device == "rppd":
        for field in ("w", "l"):
            if values[field] < RPPD_SIDE:
                raise SizesError(f"{source}: {name}.{field} is {values[field]:g} um, below {RPPD_SIDE:g} um")
    elif device == "cap_cmim":
        for field in ("w", "l"):
            if values[field] < CMIM_SIDE:
                raise SizesError(f"{source}: {name}.{field} is {values[field]:g} um, below {CMIM_SIDE:g} um")
    elif device == "inductor2":
        try:
            spiral.geometry(values["w"], values["s"], values["d"], values["nr_r"])
        except spiral.SpiralError as error:
            raise SizesError(f"{source}: {name} {error}") from None


def path_for(spec, folder=FOLDER):
    """The sizes file of a specification, named after it."""
    return Path(folder) / specification.sizes_name(spec)


def read(path, spec):
    """The checked devices of a record, which must have been sized from this version of this specification."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"no sizes at {path}; aalsize size writes them")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizesError(f"{path}: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("devices"), dict):
        raise SizesError(f"{path}: no devices table")
    made, wanted = record.get("specification"), spec["identity"]
    if not isinstance(made, dict) or not {"path", "sha256"} <= made.keys():
        raise SizesError(f"{path} does not name the specification it was sized from; {wanted['path']} is in use")
    if made["path"] != wanted["path"]:
        raise SizesError(f"{path} was sized from {made['path']}, not from {wanted['path']}, which is in use")
    if made["sha256"] != wanted["sha256"]:
        raise SizesError(f"{path} was sized from another version of {made['path']} (sha256 {made['sha256'][:12]}), "
                         f"not from the one in use (sha256 {wanted['sha256'][:12]})")
    missed = record.get("missed", [])
    if not isinstance(missed, list):
        raise SizesError(f"{path}: the list of missed targets is garbled")
    if missed:
        raise SizesError(f"{path} misses its targets, so nothing is drawn from it: {'; '.join(map(str, missed))}")
    return check(record["devices"], str(path))


def write(devices, path, spec, generator="aalsize size", extra=None):
    """Check and write the record with the specification's identity; nothing is written when a size is bad."""
    checked = check(devices)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    record = {"generated_by": generator, "specification": dict(spec["identity"]), "devices": checked,
              **(extra or {})}
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path

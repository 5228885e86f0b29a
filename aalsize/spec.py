import hashlib
import math
import numbers
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "specs" / "shmixer.toml"
KIT = "ihp-sg13g2"

TEXT, NUMBER, PAIR = "text", "number", "pair of numbers"
# every section, its keys and their kinds; every key is required
SECTIONS = {
    "block": {"name": TEXT, "kit": TEXT, "about": TEXT},
    "supply": {key: NUMBER for key in ("vdd_min", "vdd_typ", "vdd_max", "temp_min", "temp_typ", "temp_max")},
    "plan": {**{key: NUMBER for key in ("f_lo_hz", "f_rf_hz", "f_if_hz", "lo_dbm", "rf_dbm", "source_ohm",
                                        "if_load_ohm", "twotone_dbm")}, "twotone_hz": PAIR},
}
# each target row is a limit, min or max, with the margin that the sizing aims for
TARGETS = ("cg_db", "iip3_dbm", "lo_ratio_dbc", "flo_if_dbc", "f2lo_if_dbc", "idd_ma", "area_um2")
# the side of each target's limit, which the sizing judges it on
LOWER_LIMITS = ("cg_db", "iip3_dbm")


# keys whose values must lie above zero, and triples that must run min <= typ <= max
POSITIVE = {"supply": ("vdd_min", "vdd_typ", "vdd_max"),
            "plan": ("f_lo_hz", "f_rf_hz", "f_if_hz", "source_ohm", "if_load_ohm")}
ORDERED = (("vdd_min", "vdd_typ", "vdd_max"), ("temp_min", "temp_typ", "temp_max"))
ABSOLUTE_ZERO = -273.15
# the share of the supply-current target, in mA, kept for the bias cell and its DAC, the core has the rest
BIAS_CELL_ROOM = 0.4
# tomllib's refusals of a key or table given twice, and a table header line
TWICE = re.compile(r"(Cannot overwrite a value|Cannot declare .* twice|Duplicate inline table key '(.*)') "
                   r"\(at line (\d+), column \d+\)")
HEADER = re.compile(r"\s*\[+\s*([^\[\]]+?)\s*\]+\s*(#.*)?")


class SpecError(ValueError):
    pass


def supply_refusal(supply):
    """Why the supply and temperature range cannot be used, naming the key, or None."""
    for key in POSITIVE["supply"]:
        if supply[key] <= 0:
            return f"supply.{key} is {supply[key]!r}, not above zero"
    for key in ORDERED[1]:
        if supply[key] <= ABSOLUTE_ZERO:
            return f"supply.{key} is {supply[key]!r} C, not above absolute zero"
    for keys in ORDERED:
        for low, high in zip(keys, keys[1:]):
            if supply[low] > supply[high]:
                return f"supply.{low} is {supply[low]!r}, above supply.{high} at {supply[high]!r}"
    return None


def plan_refusal(plan):
    """Why the LO and RF plan cannot be used, naming the key, or None."""
    for key in POSITIVE["plan"]:
        if plan[key] <= 0:
            return f"plan.{key} is {plan[key]!r}, not above zero"
    image = abs(plan["f_rf_hz"] - 2 * plan["f_lo_hz"])
    if not math.isclose(image, plan["f_if_hz"], rel_tol=1e-9):
        return (f"plan.f_if_hz is {plan['f_if_hz']:g}, but plan.f_rf_hz less twice plan.f_lo_hz is {image:g}, "
                f"which the IF must equal")
    if plan["rf_dbm"] >= plan["lo_dbm"]:
        return f"plan.rf_dbm is {plan['rf_dbm']!r}, not below plan.lo_dbm at {plan['lo_dbm']!r}"
    return None


def twotone_refusal(plan):
    """Why the two-tone plan cannot be used, naming the key, or None.

    Both tones lie on one side of 2 f_LO, so that their third-order products fall at 2 f_a - f_b and
    2 f_b - f_a of the IF tones, and the lower of those lies above zero.
    """
    tones = plan["twotone_hz"]
    for tone in tones:
        if tone <= 0:
            return f"plan.twotone_hz holds {tone!r}, not above zero"
        if abs(tone - round(tone)) > 1e-6:
            return f"plan.twotone_hz holds {tone!r}, not a whole number of hertz"
    if tones[0] == tones[1]:
        return f"plan.twotone_hz holds {tones[0]!r} twice"
    twice = 2 * plan["f_lo_hz"]
    offsets = [tone - twice for tone in tones]
    for tone, offset in zip(tones, offsets):
        if offset == 0:
            return f"plan.twotone_hz holds {tone!r}, twice plan.f_lo_hz, which has no IF"
    if (offsets[0] > 0) != (offsets[1] > 0):
        return f"plan.twotone_hz holds tones on both sides of twice plan.f_lo_hz, {twice:g}"
    low, high = sorted(abs(offset) for offset in offsets)
    if 2 * low - high <= 0:
        return (f"plan.twotone_hz puts the IF tones at {low:g} and {high:g} Hz, whose lower third-order product "
                f"at {2 * low - high:g} Hz is not above zero")
    if plan["twotone_dbm"] >= plan["lo_dbm"]:
        return f"plan.twotone_dbm is {plan['twotone_dbm']!r}, not below plan.lo_dbm at {plan['lo_dbm']!r}"
    return None


def current_refusal(targets):
    """Why the supply-current row leaves the core no current once the bias cell's room is taken, or None.

    The rounding is that of the core's target in the sizing, so that a row refused here is one whose core target
    would come out at zero or below.
    """
    row = targets["idd_ma"]
    if round(row["max"] - row["margin"] - BIAS_CELL_ROOM, 6) <= 0:
        return (f"targets.idd_ma.max is {row['max']!r} mA with a margin of {row['margin']!r} mA, which leaves the "
                f"core no current once the bias cell's {BIAS_CELL_ROOM:g} mA is taken")
    return None


def twice(text, message):
    """The key or section that tomllib found given twice, named as the other refusals name it, or None."""
    found = TWICE.fullmatch(message)
    if not found:
        return None
    number = int(found.group(3))
    lines = text.split("\n")
    table = next((match.group(1) for match in map(HEADER.fullmatch, reversed(lines[:number])) if match), None)
    if message.startswith("Cannot declare"):
        return f"section [{table}] is given twice, the second time at line {number}"
    key = lines[number - 1].split("=", 1)[0].strip()
    name = ".".join(part for part in (table, key, found.group(2)) if part)
    return f"{name} is given twice, the second time at line {number}"


def _kind(value, kind):
    if kind == TEXT:
        return isinstance(value, str)
    if kind == PAIR:
        return isinstance(value, list) and len(value) == 2 and all(_kind(item, NUMBER) for item in value)
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _table(source, name, table, keys):
    if not isinstance(table, dict):
        raise SpecError(f"{source}: {name} is not a table")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise SpecError(f"{source}: unknown key {name}.{unknown[0]}; {name} takes {', '.join(keys)}")
    for key, kind in keys.items():
        if key not in table:
            raise SpecError(f"{source}: {name}.{key} is missing")
        if not _kind(table[key], kind):
            raise SpecError(f"{source}: {name}.{key} is {table[key]!r}, not a {kind}")


def _targets(source, targets):
    if not isinstance(targets, dict):
        raise SpecError(f"{source}: targets is not a table")
    unknown = sorted(set(targets) - set(TARGETS))
    if unknown:
        raise SpecError(f"{source}: unknown target targets.{unknown[0]}; the targets are {', '.join(TARGETS)}")
    for name in TARGETS:
        row = targets.get(name)
        if row is None:
            raise SpecError(f"{source}: targets.{name} is missing")
        limit = [key for key in ("min", "max") if isinstance(row, dict) and key in row]
        if len(limit) != 1:
            raise SpecError(f"{source}: targets.{name} needs one limit, min or max, and a margin")
        _table(source, f"targets.{name}", row, {limit[0]: NUMBER, "margin": NUMBER})
        side = "min" if name in LOWER_LIMITS else "max"
        if limit[0] != side:
            raise SpecError(f"{source}: targets.{name} takes a {side} limit, not a {limit[0]}")
        if row["margin"] < 0:
            raise SpecError(f"{source}: targets.{name}.margin is {row['margin']!r}, below zero")


def check(spec, source="specification"):
    """Refuse an unknown section or key, a missing one and a value of the wrong kind, naming it."""
    unknown = sorted(set(spec) - set(SECTIONS) - {"targets"})
    if unknown:
        raise SpecError(f"{source}: unknown section [{unknown[0]}]; the sections are "
                        f"{', '.join(f'[{name}]' for name in (*SECTIONS, 'targets'))}")
    block = spec.get("block")
    if not isinstance(block, dict) or "kit" not in block:
        raise SpecError(f"{source}: block.kit is missing")
    if block["kit"] != KIT:
        raise SpecError(f"{source}: kit {block['kit']!r} is not on this machine; aalsize knows {KIT} only")
    for name, keys in SECTIONS.items():
        if name not in spec:
            raise SpecError(f"{source}: section [{name}] is missing")
        _table(source, name, spec[name], keys)
    for refusal in (supply_refusal(spec["supply"]), plan_refusal(spec["plan"]), twotone_refusal(spec["plan"])):
        if refusal:
            raise SpecError(f"{source}: {refusal}")
    if "targets" not in spec:
        raise SpecError(f"{source}: section [targets] is missing")
    _targets(source, spec["targets"])
    refusal = current_refusal(spec["targets"])
    if refusal:
        raise SpecError(f"{source}: {refusal}")
    return spec


def shown(path):
    """A specification's path as records name it, relative to the project where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def load(path=None):
    path = Path(path or DEFAULT)
    try:
        text = path.read_bytes()
    except FileNotFoundError:
        raise SpecError(f"no specification at {path}") from None
    try:
        spec = tomllib.loads(text.decode())
    except UnicodeDecodeError as error:
        raise SpecError(f"{path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {twice(text.decode(), str(error)) or error}") from None
    # a file of blanks and comments parses to an empty table
    if not spec:
        raise SpecError(f"{path}: the file is empty, with no section")
    check(spec, str(path))
    spec["path"] = str(path)
    spec["identity"] = {"path": shown(path), "sha256": hashlib.sha256(text).hexdigest()}
    return spec


def sizes_name(spec):
    """The sizes file of a specification, named after it."""
    return f"{Path(spec['path']).stem}.json"

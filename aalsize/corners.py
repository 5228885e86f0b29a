"""The CI corners: the typical point and the four extremes of the specification's ranges."""
import math
import numbers
import tomllib
from dataclasses import dataclass

from aalsize import spec as specification
from aalsize.spec import ROOT

LIMITS = ROOT / "signoff" / "mixer.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "wcs", "bcs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def _number(supply, key):
    value = supply[key]
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise CornerError(f"supply.{key} is {value!r}, not a number")
    return float(value)


def ci(spec):
    """tt at the typical supply and temperature, ss at the low supply hot and cold with worst-case passives,
    and ff at the high supply cold and hot with best-case passives."""
    try:
        supply = spec["supply"]
        low, typical, high = (_number(supply, key) for key in ("vdd_min", "vdd_typ", "vdd_max"))
        cold, room, hot = (_number(supply, key) for key in ("temp_min", "temp_typ", "temp_max"))
    except KeyError as error:
        raise CornerError(f"the specification has no supply.{error.args[0]}") from None
    refusal = specification.supply_refusal(dict(zip(
        ("vdd_min", "vdd_typ", "vdd_max", "temp_min", "temp_typ", "temp_max"), (low, typical, high, cold, room, hot))))
    if refusal:
        raise CornerError(refusal)
    return (Corner("tt", "tt", typical, room, "typ", "typ"),
            Corner("ss_hot_low", "ss", low, hot, "wcs", "wcs"),
            Corner("ss_cold_low", "ss", low, cold, "wcs", "wcs"),
            Corner("ff_cold_high", "ff", high, cold, "bcs", "bcs"),
            Corner("ff_hot_high", "ff", high, hot, "bcs", "bcs"))


def locked(path=LIMITS):
    """The [[corner]] rows of the locked limits."""
    rows = tomllib.loads(path.read_text()).get("corner", [])
    return tuple(Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]), row["res"], row["cap"])
                 for row in rows)

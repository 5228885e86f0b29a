"""The sizing's targets, which the sizing and the held-code window study both judge against."""
import math

# the supply-current target less this is the core's, the rest is left for the bias cell and its DAC
BIAS_CELL_ROOM = 0.4
# the IF DC level as a share of the supply, the common-mode loop's reference
IF_SHARE = 0.62
# the figures judged at each held-code extreme and the side of their target
JUDGED = (("cg_db", "cg", "min"), ("idd_ma", "current", "max"), ("ratio_2deg_dbc", "ratio", "max"),
          ("flo_if_dbc", "residue", "max"), ("f2lo_if_dbc", "residue", "max"))


class SizingError(ValueError):
    pass


def target(spec, name):
    """The limit of a row moved inward by the margin that the sizing aims for."""
    try:
        row = spec["targets"][name]
        if "max" in row:
            return float(row["max"]) - float(row["margin"])
        return float(row["min"]) + float(row["margin"])
    except (KeyError, TypeError, ValueError):
        raise SizingError(f"the specification has no targets.{name} with a limit and a margin") from None


def targets(spec):
    """What the sizing's transients are held to: gain, LO ratio and the core's share of the supply current."""
    return {"cg": target(spec, "cg_db"), "ratio": target(spec, "lo_ratio_dbc"),
            "current": round(target(spec, "idd_ma") - BIAS_CELL_ROOM, 6)}


def held_goals(spec):
    """The sizing's targets with the residue target of the IF rows."""
    return {**targets(spec), "residue": min(target(spec, "flo_if_dbc"), target(spec, "f2lo_if_dbc"))}


def failures(found, limits):
    """The targets that one run's figures miss, in words; a missing or non-finite figure is a failure."""
    broken = []
    for key, name, side in JUDGED:
        value = found.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            broken.append(f"{key} is missing")
        elif (value < limits[name]) if side == "min" else (value > limits[name]):
            broken.append(f"{key} {value:.2f} against {limits[name]:g}")
    return broken

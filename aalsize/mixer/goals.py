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


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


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
        if not _number(value):
            broken.append(f"{key} is missing")
        elif (value < limits[name]) if side == "min" else (value > limits[name]):
            broken.append(f"{key} {value:.2f} against {limits[name]:g}")
    return broken


# each target that the sizing judges and the figure of its transients; the core's current is judged against
# the core's share of the supply-current target
FIGURES = {"cg_db": "cg_db", "idd_ma": "idd_ma", "lo_ratio_dbc": "ratio_2deg_dbc", "flo_if_dbc": "flo_if_dbc",
           "f2lo_if_dbc": "f2lo_if_dbc"}
PREDICTED = {"cg_db": "schematic_cg_db", "idd_ma": "schematic_idd_ma"}
NOT_JUDGED = {"iip3_dbm": "the sizing has no two-tone transient",
              "area_um2": "the area is the layout's, which make check-layout and signoff measure"}
KINDS = ("predicted", "steered", "held")
LABELS = {"cg_db": ("conversion gain", "dB"), "idd_ma": ("core current", "mA"), "lo_ratio_dbc": ("LO ratio", "dBc"),
          "flo_if_dbc": ("f_LO at the IF", "dBc"), "f2lo_if_dbc": ("2f_LO at the IF", "dBc"),
          "iip3_dbm": ("IIP3", "dBm"), "area_um2": ("area", "um2")}


def _beyond(value, limit, side):
    return value < limit if side == "min" else value > limit


def worst(results, key, greatest=True):
    """The corner name and value with the greatest (or least) figure under key."""
    if not results:
        raise SizingError("no corner to pick from")
    for name, found in results.items():
        if not _number(found.get(key)):
            raise SizingError(f"corner {name} has no figure {key}")
    name = (max if greatest else min)(results, key=lambda corner: results[corner][key])
    return name, results[name][key]


def missed(rows):
    """Every miss of the judged rows, in words."""
    return [miss for row in rows for miss in row["misses"]]


def judge(spec, report):
    """Every target of the specification against the sizing's prediction at tt, its worst steered corner and its
    worst held-code extreme, as rows with a verdict of met, missed or not judged. The prediction is judged only
    where no transient ran."""
    simulated = report.get("simulated") or {}
    extremes = {name: figures for entry in (report.get("held") or {}).get("processes", {}).values()
                for name, figures in entry["corners"].items()}
    rows = []
    for name in (*FIGURES, *NOT_JUDGED):
        side = "max" if "max" in spec["targets"][name] else "min"
        limit = targets(spec)["current"] if name == "idd_ma" else target(spec, name)
        row = {"target": name, "side": side, "limit": limit, "misses": [], "reason": NOT_JUDGED.get(name),
               **dict.fromkeys(KINDS)}
        if name in PREDICTED:
            value = report["prediction"].get(PREDICTED[name])
            if not _number(value):
                raise SizingError(f"the prediction has no figure {PREDICTED[name]}")
            row["predicted"] = (float(value), "tt")
        for kind, runs in (("steered", simulated), ("held", extremes)):
            if name in FIGURES and runs:
                where, value = worst(runs, FIGURES[name], greatest=side == "max")
                row[kind] = (float(value), where)
        # the transients, where they ran, judge in place of the table model's prediction
        judged = ("steered", "held") if row["steered"] else KINDS
        for kind in judged:
            if row[kind] is not None and _beyond(row[kind][0], limit, side):
                label, unit = LABELS[name]
                row["misses"].append(f"{label} ({name}) {row[kind][0]:.2f} {unit} {kind} at {row[kind][1]} "
                                     f"against {limit:g} {unit}")
        if row["reason"] is None and all(row[kind] is None for kind in KINDS):
            row["reason"] = "the sizing ran no transients (--no-steer)"
        row["verdict"] = "missed" if row["misses"] else "not judged" if row["reason"] else "met"
        rows.append(row)
    return rows

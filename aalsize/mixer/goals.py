"""The sizing's targets, which the sizing and the held-code window study both judge against."""
import math

from aalsize.spec import BIAS_CELL_ROOM

# the IF DC level as a share of the supply, the common-mode loop's reference
IF_SHARE = 0.62
# the worst of the mismatch samples meets the row's limit with this much to spare
MISMATCH_SPARE = 1.0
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


def limit(spec, name):
    """The limit of a row as the specification gives it, without the sizing's margin."""
    try:
        row = spec["targets"][name]
        return float(row["max"] if "max" in row else row["min"])
    except (KeyError, TypeError, ValueError):
        raise SizingError(f"the specification has no targets.{name} with a limit") from None


def mismatch_bound(spec, name):
    """The limit of a row moved inward by the spare that the worst mismatch sample keeps."""
    side = -1.0 if "max" in spec["targets"][name] else 1.0
    return limit(spec, name) + side * MISMATCH_SPARE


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
# IIP3 is judged at each CI corner with its process's held code
HELD_ONLY = {"iip3_dbm": "iip3_dbm"}
# the rows over mismatch samples at tt with the held code, their spec row and the spread that judges them
SAMPLED = {"lo_ratio_dbc_mc": ("lo_ratio_dbc", "ratio_either"), "flo_if_dbc_mc": ("flo_if_dbc", "flo_if"),
           "f2lo_if_dbc_mc": ("f2lo_if_dbc", "f2lo_if")}
NOT_JUDGED = {"area_um2": "the area is the layout's, which make check-layout and signoff measure"}
KINDS = ("predicted", "steered", "held", "sample")
LABELS = {"cg_db": ("conversion gain", "dB"), "idd_ma": ("core current", "mA"), "lo_ratio_dbc": ("LO ratio", "dBc"),
          "flo_if_dbc": ("f_LO at the IF", "dBc"), "f2lo_if_dbc": ("2f_LO at the IF", "dBc"),
          "iip3_dbm": ("IIP3", "dBm"), "area_um2": ("area", "um2"),
          "lo_ratio_dbc_mc": ("LO ratio over mismatch, either sign", "dBc"),
          "flo_if_dbc_mc": ("f_LO at the IF over mismatch", "dBc"),
          "f2lo_if_dbc_mc": ("2f_LO at the IF over mismatch", "dBc")}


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


def _row(name, side, limit, reason=None):
    return {"target": name, "side": side, "limit": limit, "misses": [], "reason": reason, **dict.fromkeys(KINDS)}


def _verdict(row, judged):
    label, unit = LABELS[row["target"]]
    for kind in judged:
        if row[kind] is not None and _beyond(row[kind][0], row["limit"], row["side"]):
            row["misses"].append(f"{label} ({row['target']}) {row[kind][0]:.2f} {unit} {kind} at {row[kind][1]} "
                                 f"against {row['limit']:g} {unit}")
    row["verdict"] = "missed" if row["misses"] else "not judged" if row["reason"] else "met"
    return row


def _not_run(report, key):
    """Why a run of the report under key gives no figures, or None where it ran."""
    if not report.get("steered", report.get("simulated") is not None):
        return "the sizing ran no transients (--no-steer)"
    found = report.get(key)
    if found is None:
        return f"the sizing's {key} runs are missing from the report"
    if "error" in found:
        return f"not run: {found['error']}"
    return None


def judge(spec, report):
    """Every target of the specification against the sizing's prediction at tt, its worst steered corner, its
    worst held-code extreme and its worst mismatch sample, as rows with a verdict of met, missed or not judged.
    The prediction is judged only where no transient ran."""
    simulated = report.get("simulated") or {}
    extremes = {name: figures for entry in (report.get("held") or {}).get("processes", {}).values()
                for name, figures in entry["corners"].items()}
    rows = []
    for name in (*FIGURES, *HELD_ONLY, *NOT_JUDGED):
        side = "max" if "max" in spec["targets"][name] else "min"
        limit = targets(spec)["current"] if name == "idd_ma" else target(spec, name)
        row = _row(name, side, limit, NOT_JUDGED.get(name))
        if name in PREDICTED:
            value = report["prediction"].get(PREDICTED[name])
            if not _number(value):
                raise SizingError(f"the prediction has no figure {PREDICTED[name]}")
            row["predicted"] = (float(value), "tt")
        for kind, runs in (("steered", simulated), ("held", extremes)):
            if name in FIGURES and runs:
                where, value = worst(runs, FIGURES[name], greatest=side == "max")
                row[kind] = (float(value), where)
        if name in HELD_ONLY:
            row["reason"] = _not_run(report, "twotone")
            if row["reason"] is None:
                where, value = worst(report["twotone"]["corners"], HELD_ONLY[name], greatest=side == "max")
                row["held"] = (float(value), where)
        if row["reason"] is None and all(row[kind] is None for kind in KINDS):
            row["reason"] = "the sizing ran no transients (--no-steer)"
        # the transients, where they ran, judge in place of the table model's prediction
        rows.append(_verdict(row, ("steered", "held") if row["steered"] else KINDS))
    for name, (source, key) in SAMPLED.items():
        side = "max" if "max" in spec["targets"][source] else "min"
        row = _row(name, side, mismatch_bound(spec, source), _not_run(report, "mismatch"))
        if row["reason"] is None:
            found = report["mismatch"]["spreads"].get(key)
            if not found or not _number(found.get("worst")):
                raise SizingError(f"the mismatch runs have no worst sample of {key}")
            row["sample"] = (float(found["worst"]), f"seed {found['seed']}")
        rows.append(_verdict(row, ("sample",)))
    return rows

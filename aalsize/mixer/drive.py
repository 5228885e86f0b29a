"""The block's tolerance of its drive at held codes: gain, LO ratio and IIP3 with the LO power 1 dB below and
above its nominal level, the LO ratio with one phase weaker than the others, and the two tones at three levels."""
import math
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from aalsize import progress
from aalsize.mixer import benches, goals, window

# the LO power against its nominal level, in dB
STEPS_DB = (-1.0, 0.0, 1.0)
# lo_180 alone this far below the other phases, in dB, with no phase error
IMBALANCE_DB = (0.2, 0.5)
# the available power of each tone in the level sweep at tt, in dBm, besides the plan's
LEVELS_DBM = (-30.0, -20.0)
# the gain that the design aims to keep at 1 dB below the nominal LO power at the weakest held extreme
GAIN_AIM_DB = 3.0


class DriveError(ValueError):
    pass


def scale(decibels):
    """The EMF factor of a change of available power in dB."""
    return 10 ** (decibels / 20)


def weakest(held):
    """The held extreme with the least conversion gain, from the sizing's held-code runs."""
    extremes = {name: figures for entry in held.get("processes", {}).values()
                for name, figures in entry["corners"].items()}
    if not extremes:
        raise DriveError("the sizes record holds no held-code runs; make size runs them once make window has")
    name, _ = goals.worst(extremes, "cg_db", greatest=False)
    for entry in held["processes"].values():
        if name in entry["corners"]:
            return name, entry["corners"][name]["bias"]
    raise DriveError(f"no bias for {name}")


def _run(job):
    key, kind, spec, corner, bias, folder, netlists, options = job
    if kind == "conv":
        return key, benches.conv(spec, corner, bias, folder, netlists, **options)["cg_db"]
    if kind == "twotone":
        found = benches.twotone(spec, corner, bias, folder, netlists, **options)
        return key, found if "power_dbm" in options else found["iip3_dbm"]
    return key, benches.ratio(spec, corner, bias, folder, netlists, **options)


def _level(found):
    """Output levels in dBV of the smaller fundamental and the larger third-order product of a two-tone run."""
    return {"fundamental_dbv": 20 * math.log10(min(found["fundamental_v"])),
            "product_dbv": 20 * math.log10(max(found["product_v"])), "iip3_dbm": found["iip3_dbm"]}


def slopes(levels):
    """The rise of the fundamental and of the product in dB per dB of input between adjacent levels."""
    powers = sorted(levels)
    if len(powers) < 2:
        raise DriveError("a slope needs two input levels or more")
    found = []
    for low, high in zip(powers, powers[1:]):
        found.append({"from_dbm": low, "to_dbm": high,
                      "fundamental": (levels[high]["fundamental_dbv"] - levels[low]["fundamental_dbv"]) / (high - low),
                      "product": (levels[high]["product_dbv"] - levels[low]["product_dbv"]) / (high - low)})
    return found


def study(spec, design, report, sizes_path, devices, folder, workers=None):
    """Every run of the study, as {"corners": {name: {step: figures}}, "imbalance": {dB: dBc}}."""
    folder = Path(folder)
    if "error" in report.get("held", {"error": "no held-code runs"}):
        raise DriveError(f"the sizes record has no held-code runs: {report['held'].get('error', '')}")
    found = window.load(window.path_for(spec), spec, devices)
    tt = design.tt
    tt_bias = window.held_bias(spec, design, found, tt)
    extreme, extreme_bias = weakest(report["held"])
    process = extreme.split("_")[0]
    passive = dict(window.PROCESSES)[process]
    extreme_corner = next(corner for corner in window.extremes(spec, process, passive) if corner.name == extreme)
    netlists = benches.prepare(folder / "netlist", sizes_path, spec)
    jobs = []
    for corner, bias in ((tt, tt_bias), (extreme_corner, extreme_bias)):
        for step in STEPS_DB:
            place = folder / f"{corner.name}_{step:+g}"
            options = {"lo_scale": scale(step)}
            jobs += [((corner.name, step, "cg_db"), "conv", spec, corner, bias, place / "conv", netlists, options),
                     ((corner.name, step, "ratio_2deg_dbc"), "ratio", spec, corner, bias, place / "ratio", netlists,
                      {**options, "error_degrees": 2.0}),
                     ((corner.name, step, "iip3_dbm"), "twotone", spec, corner, bias, place / "twotone", netlists,
                      options)]
    for loss in IMBALANCE_DB:
        jobs.append((("imbalance", loss), "ratio", spec, tt, tt_bias, folder / f"imbalance_{loss:g}", netlists,
                     {"error_degrees": 0.0, "lo_levels": {"lo_180": scale(-loss)}}))
    for level in (*LEVELS_DBM, benches.twotone_plan(spec)[1]):
        jobs.append((("level", level), "twotone", spec, tt, tt_bias, folder / f"level_{level:+g}", netlists,
                     {"power_dbm": level}))
    with ProcessPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        values = dict(progress.run(pool, "LO drive runs", _run, jobs, lambda job: "/".join(Path(job[5]).parts[-2:])))
    result = {"corners": {}, "biases": {tt.name: tt_bias["vb_lo"], extreme: extreme_bias["vb_lo"]},
              "imbalance": {loss: values[("imbalance", loss)] for loss in IMBALANCE_DB},
              "levels": {key[1]: _level(found) for key, found in values.items() if key[0] == "level"}}
    for name in (tt.name, extreme):
        result["corners"][name] = {step: {figure: values[(name, step, figure)]
                                          for figure in ("cg_db", "ratio_2deg_dbc", "iip3_dbm")}
                                   for step in STEPS_DB}
    result["weakest"] = extreme
    return result


def summary(result, spec):
    """The study as the Markdown page that doc/ holds."""
    lines = [f"<!-- written by aalsize lo-drive (make lo-drive) from {spec['identity']['path']}; do not edit -->",
             "# LO drive tolerance of shmixer", "",
             "Each figure comes from the sizing's benches on the schematic at the held code, with the EMF of all four "
             "LO sources scaled for a change of their available power.", "",
             "| Corner | vb_lo (V) | LO power (dB) | CG (dB) | LO ratio at 2 deg (dBc) | IIP3 (dBm) |",
             "|---|---|---|---|---|---|"]
    for name, steps in result["corners"].items():
        for step, figures in steps.items():
            lines.append(f"| {name} | {result['biases'][name]:.4f} | {step:+g} | {figures['cg_db']:.2f} | "
                         f"{figures['ratio_2deg_dbc']:.2f} | {figures['iip3_dbm']:.2f} |")
    lines += ["", "| lo_180 below the other phases (dB) | LO ratio at tt with no phase error (dBc) |", "|---|---|"]
    lines += [f"| {loss:g} | {value:.2f} |" for loss, value in result["imbalance"].items()]
    lines += ["", "| Tones at tt (dBm each) | Fundamental (dBV) | Third-order product (dBV) | IIP3 (dBm) |", "|---|---|---|---|"]
    lines += [f"| {level:g} | {found['fundamental_dbv']:.2f} | {found['product_dbv']:.2f} | {found['iip3_dbm']:.2f} |"
              for level, found in sorted(result["levels"].items())]
    lines += ["", "| Step (dBm) | Fundamental slope (dB/dB) | Product slope (dB/dB) |", "|---|---|---|"]
    lines += [f"| {step['from_dbm']:g} to {step['to_dbm']:g} | {step['fundamental']:.3f} | {step['product']:.3f} |"
              for step in slopes(result["levels"])]
    kept = result["corners"][result["weakest"]][STEPS_DB[0]]["cg_db"]
    lines += ["", f"At 1 dB below the nominal LO power the weakest held extreme, {result['weakest']}, gives {kept:.2f} dB, "
              f"which {'keeps' if kept >= GAIN_AIM_DB else 'misses'} the aim of {GAIN_AIM_DB:g} dB.", ""]
    return "\n".join(lines)

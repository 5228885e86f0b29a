"""The block's tolerance of its drive at held codes: gain, LO ratio and IIP3 with the LO power 1 dB below and
above its nominal level, the LO ratio with one phase weaker than the others, the balance of the LO amplitudes that
the ratio row needs, and the two tones at three levels."""
import math
import numbers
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
# lo_180's phase errors of the balance search, those of the sizing's mismatch runs, in degrees
BALANCE_ERRORS = (2.0, -2.0)
# The balance search bisects between no imbalance and this many dB in a fixed count of steps, to 2 / 2**9 dB.
BALANCE_CEILING_DB = 2.0
BALANCE_STEPS = 9
# the sign of a phase's change of level against the other three
DIRECTIONS = {"weak": -1.0, "strong": 1.0}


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
    if kind == "balance":
        return key, balance(spec, corner, bias, folder, netlists, **options)
    return key, benches.ratio(spec, corner, bias, folder, netlists, **options)


def _level(found):
    """Output levels in dBV of the smaller fundamental and the larger third-order product of a two-tone run."""
    return {"fundamental_dbv": 20 * math.log10(min(found["fundamental_v"])),
            "product_dbv": 20 * math.log10(max(found["product_v"])), "iip3_dbm": found["iip3_dbm"]}


def worst_samples(record):
    """The worst of the sizing's mismatch samples at each sign of the phase error, {error: (seed, dBc)}."""
    if not isinstance(record, dict) or "error" in record:
        reason = record.get("error", "") if isinstance(record, dict) else "missing"
        raise DriveError(f"the sizes record has no mismatch samples: {reason}")
    samples = record.get("samples")
    if not isinstance(samples, dict) or not samples:
        raise DriveError("the sizes record's mismatch runs hold no samples")
    found = {}
    for error in BALANCE_ERRORS:
        seed, value = goals.worst(samples, f"ratio_{error:+g}")
        if not str(seed).isdigit():
            raise DriveError(f"the mismatch sample {seed!r} is not named by its seed")
        found[error] = (int(seed), value)
    return found


def _ratio(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise DriveError(f"the LO ratio is {value!r}, not a finite number")
    return value


def largest_balanced(measure, limit, start, ceiling=BALANCE_CEILING_DB, steps=BALANCE_STEPS):
    """The largest imbalance from none to ceiling in dB at which measure(imbalance) still meets the limit, by
    bisection in steps, with start the ratio at no imbalance. Gives the imbalance and its ratio, and the least
    imbalance that misses with its ratio.

    The f_LO term is the length of a sum of phasors in which the imbalance's own term grows in proportion to
    it to first order, so the imbalances that meet the limit form one interval from none, which the bisection closes on.
    """
    if _ratio(start) > limit:
        raise DriveError(f"the LO ratio is {start:.2f} dBc with no imbalance, past the limit of {limit:g} dBc")
    low, met = 0.0, start
    high, beyond = ceiling, _ratio(measure(ceiling))
    if beyond <= limit:
        raise DriveError(f"the LO ratio is {beyond:.2f} dBc at {ceiling:g} dB of imbalance, still within the limit "
                         f"of {limit:g} dBc, so the search has no end")
    for _ in range(steps):
        middle = (low + high) / 2
        value = _ratio(measure(middle))
        if value <= limit:
            low, met = middle, value
        else:
            high, beyond = middle, value
    return {"imbalance_db": low, "ratio_dbc": met, "beyond_db": high, "beyond_dbc": beyond}


def balance(spec, corner, bias, folder, netlists, phase, direction, error_degrees, seed, start, limit):
    """The balance search of one phase, weak or strong, on one mismatch sample."""
    def measure(imbalance):
        return benches.ratio(spec, corner, bias, Path(folder) / f"{imbalance:.6f}", netlists, error_degrees,
                             lo_levels={phase: scale(DIRECTIONS[direction] * imbalance)}, seed=seed)
    return largest_balanced(measure, limit, start)


def binding(searches):
    """The search that allows the least imbalance, as its key and figures."""
    key, _ = goals.worst(searches, "imbalance_db", greatest=False)
    return key, searches[key]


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


def study(spec, design, report, sizes_path, devices, folder, workers=None, balance_only=False):
    """Every run of the study, as {"corners": {name: {step: figures}}, "imbalance": {dB: dBc}, "balance": {"limit_dbc",
    "samples": {error: (seed, dBc)}, "searches": {(error, phase, direction): figures}}, ...}, or the balance search
    alone as {"balance": ...}."""
    folder = Path(folder)
    if "error" in report.get("held", {"error": "no held-code runs"}):
        raise DriveError(f"the sizes record has no held-code runs: {report['held'].get('error', '')}")
    found = window.load(window.path_for(spec), spec, devices)
    tt = design.tt
    tt_bias = window.held_bias(spec, design, found, tt)
    samples, limit = worst_samples(report.get("mismatch")), goals.limit(spec, "lo_ratio_dbc")
    if not abs(report["mismatch"].get("vb_lo", math.nan) - tt_bias["vb_lo"]) <= 1e-6:
        raise DriveError(f"the mismatch samples ran at vb_lo {report['mismatch'].get('vb_lo')!r} V, not at the held "
                         f"tt code's {tt_bias['vb_lo']:.6f} V")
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
    for error, (seed, start) in samples.items():
        for phase in benches.lo_phases():
            for direction in DIRECTIONS:
                jobs.append((("balance", error, phase, direction), "balance", spec, tt, tt_bias,
                             folder / f"balance_{error:+g}_{phase}_{direction}", netlists,
                             {"phase": phase, "direction": direction, "error_degrees": error, "seed": seed,
                              "start": start, "limit": limit}))
    if balance_only:
        jobs = [job for job in jobs if job[1] == "balance"]
    with ProcessPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        values = dict(progress.run(pool, "LO drive runs", _run, jobs, lambda job: "/".join(Path(job[5]).parts[-2:])))
    balance = {"limit_dbc": limit, "samples": samples,
               "searches": {key[1:]: found for key, found in values.items() if key[0] == "balance"}}
    if balance_only:
        return {"balance": balance}
    result = {"corners": {}, "biases": {tt.name: tt_bias["vb_lo"], extreme: extreme_bias["vb_lo"]},
              "imbalance": {loss: values[("imbalance", loss)] for loss in IMBALANCE_DB},
              "levels": {key[1]: _level(found) for key, found in values.items() if key[0] == "level"}}
    for name in (tt.name, extreme):
        result["corners"][name] = {step: {figure: values[(name, step, figure)]
                                          for figure in ("cg_db", "ratio_2deg_dbc", "iip3_dbm")}
                                   for step in STEPS_DB}
    result["weakest"] = extreme
    result["balance"] = balance
    return result


def balance_lines(found):
    """The balance search as paragraphs and tables of the page."""
    (error, phase, direction), least = binding(found["searches"])
    seed = found["samples"][error][0]
    lines = [f"The balance search takes the worst of the sizing's mismatch samples at each sign of the 2 degree error "
             f"on lo_180, at tt with the held tt code. For each phase alone, weaker and then stronger than the other "
             f"three, it bisects the imbalance between none and {BALANCE_CEILING_DB:g} dB in {BALANCE_STEPS} steps, to "
             f"{BALANCE_CEILING_DB / 2 ** BALANCE_STEPS:.4f} dB, for the largest at which the LO ratio still meets "
             f"the row's limit of {found['limit_dbc']:g} dBc. The ratio with no imbalance is the sizing's own.", "",
             "| Error on lo_180 (deg) | Worst seed | LO ratio with no imbalance (dBc) |", "|---|---|---|"]
    lines += [f"| {sign:+g} | {sample[0]} | {sample[1]:.2f} |" for sign, sample in found["samples"].items()]
    lines += ["", "| Error on lo_180 (deg) | Phase | Level | Largest imbalance (dB) | LO ratio there (dBc) | "
              "Least imbalance that misses (dB) | LO ratio there (dBc) |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {key[0]:+g} | {key[1]} | {key[2]} | {entry['imbalance_db']:.3f} | {entry['ratio_dbc']:.2f} | "
              f"{entry['beyond_db']:.3f} | {entry['beyond_dbc']:.2f} |" for key, entry in found["searches"].items()]
    lines += ["", f"The LO balance that the block needs is {least['imbalance_db']:.3f} dB, the least of these. No "
              f"phase may lie further than that from the other three. It binds with {phase} {direction} at "
              f"{error:+g} degrees on the sample of seed {seed}."]
    return lines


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
    lines += ["", *balance_lines(result["balance"])]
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

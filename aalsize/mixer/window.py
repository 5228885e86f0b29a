"""The held-code window of each process: a vb_lo chosen at 27 C and 1.2 V that still meets every target
when it is held at the process's supply and temperature extremes and moves with the bias cell's
temperature coefficient."""
import hashlib
import json
import math
import os
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from aalsize import corners as corner_rows, progress
from aalsize.mixer import benches
from aalsize.mixer.goals import IF_SHARE, JUDGED, failures, held_goals
from aalsize.spec import ROOT

# each process with the passives it is run with
PROCESSES = (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"))
# the temperature coefficients of vb_lo that the bias cell could be given, in V/K
COEFFICIENTS = (0.0, -0.3e-3, -0.6e-3)
# vb_lo at 27 C is swept over this range; each extreme is simulated on this grid and read between its points
SWEEP_LOW, SWEEP_HIGH, SWEEP_STEP = 0.0, 0.32, 0.02
# the window's edges are read on this finer grid of the 27 C value
EDGE_STEP = 0.001
DAC_CODES = 16
# each window's centre lies at least this many codes inside the DAC's range, for the processes between and
# beyond the CI corners and for mismatch
DAC_MARGIN = 2
# each DAC code inside a window keeps this share of a step from its edges
DAC_SPARE = 0.25
# the DAC steps that are tried, in volts, smallest first
DAC_STEPS = tuple(round(value * 1e-4, 4) for value in range(10, 401))


class WindowError(ValueError):
    pass


def path_for(spec):
    """The committed result of the study of this specification, beside its documentation."""
    return ROOT / "doc" / f"{Path(spec['identity']['path']).stem}_window.toml"


def devices_digest(devices):
    """SHA-256 of the sizes record's devices, which the study's result must belong to."""
    return hashlib.sha256(json.dumps(devices, sort_keys=True).encode()).hexdigest()


def room(spec, process, passive):
    supply = spec["supply"]
    return corner_rows.Corner(f"{process}_room", process, float(supply["vdd_typ"]), float(supply["temp_typ"]),
                              passive, passive)


def extremes(spec, process, passive):
    """The four corners of the supply and temperature extremes of one process."""
    supply = spec["supply"]
    found = []
    for temperature, heat in ((supply["temp_min"], "cold"), (supply["temp_max"], "hot")):
        for vdd, level in ((supply["vdd_min"], "low"), (supply["vdd_max"], "high")):
            found.append(corner_rows.Corner(f"{process}_{heat}_{level}", process, float(vdd), float(temperature),
                                            passive, passive))
    return tuple(found)


def held(value, coefficient, corner, spec):
    """vb_lo at a corner for a code that gives value at 27 C."""
    return value + coefficient * (corner.temp - float(spec["supply"]["temp_typ"]))


def window(values, passing):
    """The widest run of passing values on an evenly spaced ascending grid, as (low, high), or None.

    A run that reaches either end of the grid is refused, since its edge there is the sweep's and not the
    design's.
    """
    values = np.asarray(values, dtype=float)
    passing = list(passing)
    if len(values) != len(passing) or len(values) < 2:
        raise WindowError("a window needs at least two values and one verdict for each")
    steps = np.diff(values)
    if np.any(steps <= 0) or not np.allclose(steps, steps[0], rtol=1e-6, atol=0):
        raise WindowError("the values of a window must rise in even steps")
    best, start = None, None
    for index, ok in enumerate(passing + [False]):
        if ok and start is None:
            start = index
        elif not ok and start is not None:
            if start == 0 or index == len(values):
                raise WindowError(f"a passing run reaches the end of the sweep at {values[0 if start == 0 else -1]:g} "
                                  f"V, so the sweep must be widened")
            run = (float(values[start]), float(values[index - 1]))
            if best is None or run[1] - run[0] > best[1] - best[0]:
                best = run
            start = None
    return best


def width(found):
    return -1.0 if found is None else found[1] - found[0]


def choose(windows):
    """The coefficient whose narrowest process window is widest, the total width breaking a tie.

    windows maps a coefficient to {process: (low, high) or None}.
    """
    if not windows:
        raise WindowError("no coefficient to choose from")

    def score(coefficient):
        widths = [width(found) for found in windows[coefficient].values()]
        if not widths:
            raise WindowError(f"coefficient {coefficient:g} has no process windows")
        return min(widths), sum(widths)
    chosen = max(windows, key=score)
    if score(chosen)[0] < 0:
        raise WindowError("every coefficient leaves some process without a window")
    return chosen


def dac(windows, codes=DAC_CODES, steps=DAC_STEPS, spare=DAC_SPARE, margin=DAC_MARGIN):
    """The smallest uniform step and the code 0 voltage of a DAC whose codes reach every window's centre with
    margin codes to spare at each end of the range and put at least two inside every window, each a share
    spare of a step from its edges, and the code nearest each window's centre. The smallest such step gives
    the finest trim.

    windows maps a process to (low, high); returns {"base_v", "step_v", "codes": {process: code}}.
    """
    if not windows or any(found is None for found in windows.values()):
        raise WindowError("a DAC range needs a window for every process")
    for found in windows.values():
        if len(found) != 2 or not found[0] <= found[1]:
            raise WindowError(f"a window must run from its low to its high edge, not {found}")
    lowest = min(found[0] for found in windows.values())
    earliest = min(found[1] for found in windows.values())
    middle = (lowest + max(found[1] for found in windows.values())) / 2
    centres = [(low + high) / 2 for low, high in windows.values()]
    for step in steps:
        feasible = []
        # every window holds a code, so code 0 lies no more than codes - 1 steps below the lowest window's
        # low edge and no higher than the top edge of the window that ends first
        for base in np.arange(lowest - (codes - 1) * step, earliest + step, step / 20):
            counts = {}
            for process, (low, high) in windows.items():
                first = math.ceil((low + spare * step - base) / step - 1e-9)
                last = math.floor((high - spare * step - base) / step + 1e-9)
                counts[process] = (max(first, 0), min(last, codes - 1))
            reach = (base + margin * step <= min(centres) + 1e-9
                     and base + (codes - 1 - margin) * step >= max(centres) - 1e-9)
            if reach and all(last - first >= 1 for first, last in counts.values()):
                feasible.append((abs(base + (codes - 1) / 2 * step - middle), float(base), counts))
        if feasible:
            # the codes centred on the span of the windows
            _, base, counts = min(feasible, key=lambda entry: entry[0])
            centre = {}
            for process, (low, high) in windows.items():
                first, last = counts[process]
                centre[process] = int(min(max(round(((low + high) / 2 - base) / step), first), last))
            return {"base_v": round(base, 5), "step_v": step, "codes": centre}
    raise WindowError("no DAC step puts two codes inside every window")


def _run(job):
    key, spec, corner, bias, folder, netlists = job
    found = benches.conv(spec, corner, bias, Path(folder) / "conv", netlists)
    if key[0] != "room":
        found["ratio_2deg_dbc"] = benches.ratio(spec, corner, bias, Path(folder) / "ratio", netlists, 2.0)
    found["bias"] = dict(bias)
    return key, found


def bias_at(design, corner, vb_lo):
    """The bench bias at a corner: vb_lo, vb_rf from an RF replica at the design current, and the IF target."""
    return {"vb_lo": round(vb_lo, 5), "vb_rf": round(design.cs_level + design.corner_rf_vgs(corner), 4),
            "if_target": round(IF_SHARE * corner.vdd, 4)}


def grid(low, high, step=SWEEP_STEP):
    first, last = math.floor(low / step + 1e-9), math.ceil(high / step - 1e-9)
    return [round(index * step, 6) for index in range(first, last + 1)]


def read(points, value, key):
    """A figure at value, read linearly between the simulated points {vb_lo: figures} around it."""
    values = sorted(points)
    if not values[0] - 1e-9 <= value <= values[-1] + 1e-9:
        raise WindowError(f"{value:.4f} V lies outside the sweep from {values[0]:g} to {values[-1]:g} V")
    return float(np.interp(value, values, [points[point][key] for point in values]))


def sweep_jobs(spec, design, folder, netlists):
    """The sweep at 27 C of each process, and at each of its extremes a sweep that holds the held value of
    every coefficient, as jobs for _run."""
    folder = Path(folder)
    sweep = grid(SWEEP_LOW, SWEEP_HIGH)
    jobs = []
    for process, passive in PROCESSES:
        for value in sweep:
            corner = room(spec, process, passive)
            jobs.append((("room", process, value), spec, corner, bias_at(design, corner, value),
                         folder / f"{corner.name}_{value:.3f}", netlists))
        for corner in extremes(spec, process, passive):
            offsets = [held(0.0, coefficient, corner, spec) for coefficient in COEFFICIENTS]
            for value in grid(SWEEP_LOW + min(offsets), SWEEP_HIGH + max(offsets)):
                jobs.append((("extreme", corner.name, value), spec, corner, bias_at(design, corner, value),
                             folder / f"{corner.name}_{value:.3f}", netlists))
    return jobs


def study(spec, design, sizes_path, folder, workers=None):
    """Sweep, judge and choose: the whole study, as a table for the committed result."""
    folder = Path(folder)
    netlists = benches.prepare(folder / "netlist", sizes_path, spec)
    limits = held_goals(spec)
    jobs = sweep_jobs(spec, design, folder, netlists)
    simulated = {}
    with ProcessPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        for key, found in progress.run(pool, "window sweep", _run, jobs, lambda job: Path(job[4]).name):
            simulated.setdefault(key[:2], {})[key[2]] = found
    fine = [round(SWEEP_LOW + index * EDGE_STEP, 6)
            for index in range(int(round((SWEEP_HIGH - SWEEP_LOW) / EDGE_STEP)) + 1)]
    windows = {}
    for coefficient in COEFFICIENTS:
        windows[coefficient] = {}
        for process, passive in PROCESSES:
            verdicts = []
            for value in fine:
                ok = True
                for corner in extremes(spec, process, passive):
                    points = simulated[("extreme", corner.name)]
                    at = held(value, coefficient, corner, spec)
                    found = {key: read(points, at, key) for key, _, _ in JUDGED}
                    ok = ok and not failures(found, limits)
                verdicts.append(ok)
            windows[coefficient][process] = window(fine, verdicts)
    chosen = choose(windows)
    result = {"coefficient_v_per_k": chosen, "targets": limits, "sweep_v": [SWEEP_LOW, SWEEP_HIGH, SWEEP_STEP],
              "windows": {f"{coefficient:g}": {process: (list(found) if found else None)
                                                for process, found in by_process.items()}
                          for coefficient, by_process in windows.items()},
              "processes": {}}
    for process, passive in PROCESSES:
        low, high = windows[chosen][process]
        points = simulated[("room", process)]
        result["processes"][process] = {
            "low_v": low, "high_v": high, "centre_v": round((low + high) / 2, 4),
            "idd_ma": [read(points, value, "idd_ma") for value in (low, high)],
            "if_amplitude_mv": [1e3 * read(points, value, "if_amplitude_v") for value in (low, high)]}
    result["dac"] = dac({process: windows[chosen][process] for process, _ in PROCESSES})
    result["sweeps"] = {f"{kind}:{name}": {f"{value:.3f}": {key: found[key] for key in (
        "cg_db", "idd_ma", "ratio_2deg_dbc", "flo_if_dbc", "f2lo_if_dbc", "modulation", "if_amplitude_v")
        if key in found} for value, found in sorted(points.items())} for (kind, name), points in simulated.items()}
    return result


def _rounded(value):
    if isinstance(value, float):
        return float(f"{value:.5g}")
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_rounded(item) for item in value]
    return value


def write(result, path, spec, devices):
    """The committed result, a generated TOML file with the digest of the sizes it belongs to."""
    lines = [f"# written by aalsize window (make window) from {spec['identity']['path']} and its sizes; do not edit",
             f'specification = "{spec["identity"]["path"]}"',
             f'specification_sha256 = "{spec["identity"]["sha256"]}"',
             f'devices_sha256 = "{devices_digest(devices)}"',
             f"coefficient_v_per_k = {result['coefficient_v_per_k']!r}", ""]
    lines.append("[dac]")
    lines += [f"base_v = {result['dac']['base_v']!r}", f"step_v = {result['dac']['step_v']!r}", ""]
    for process, values in result["processes"].items():
        lines.append(f"[processes.{process}]")
        for key, value in values.items():
            lines.append(f"{key} = {value!r}")
        lines.append(f"code = {result['dac']['codes'][process]}")
        lines.append("")
    Path(path).write_text("\n".join(lines))
    sweeps = {"written_by": f"aalsize window (make window) from {spec['identity']['path']}; do not edit",
              **_rounded(result)}
    Path(path).with_suffix(".json").write_text(json.dumps(sweeps, separators=(",", ":")) + "\n")
    return Path(path)


def load(path, spec, devices):
    """The committed result for these sizes, or WindowError naming what does not belong."""
    path = Path(path)
    if not path.is_file():
        raise WindowError(f"no held-code window study at {path}; make window writes it")
    try:
        found = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise WindowError(f"{path} is not TOML: {error}") from None
    if found.get("specification_sha256") != spec["identity"]["sha256"]:
        raise WindowError(f"{path} belongs to another specification or version of it")
    if found.get("devices_sha256") != devices_digest(devices):
        raise WindowError(f"{path} was made from other sizes; run make window again")
    try:
        for process, _ in PROCESSES:
            entry = found["processes"][process]
            if not entry["low_v"] <= entry["centre_v"] <= entry["high_v"]:
                raise WindowError(f"{path}: the centre of {process} lies outside its window")
        float(found["coefficient_v_per_k"])
    except (KeyError, TypeError) as error:
        raise WindowError(f"{path} has no {error}") from None
    return found


def held_bias(spec, design, found, corner):
    """The bench bias at a corner with its process's code held from the window's centre at 27 C."""
    centre = float(found["processes"][corner.process]["centre_v"])
    return bias_at(design, corner, held(centre, float(found["coefficient_v_per_k"]), corner, spec))


def centre_jobs(spec, design, found, folder, netlists):
    """The held-code runs at each process's window centre at its four extremes, as jobs for _run."""
    jobs = []
    for process, passive in PROCESSES:
        for corner in extremes(spec, process, passive):
            jobs.append((("extreme", process, corner.name), spec, corner, held_bias(spec, design, found, corner),
                         Path(folder) / f"held_{corner.name}", netlists))
    return jobs


def _edges(found):
    return "none" if found is None else f"{found[0]:.3f} to {found[1]:.3f} V ({(found[1] - found[0]) * 1e3:.0f} mV)"


def summary(result, path):
    """The windows of every coefficient, the chosen one's production figures and the DAC range, in Markdown."""
    names = [process for process, _ in PROCESSES]
    lines = [f"held-code windows written to {path}", "",
             "| Coefficient (mV/K) | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for coefficient, found in result["windows"].items():
        lines.append(f"| {float(coefficient) * 1e3:g} | " + " | ".join(_edges(found[name]) for name in names) + " |")
    chosen = result["coefficient_v_per_k"]
    dac_range = result["dac"]
    lines += ["", f"chosen coefficient: {chosen * 1e3:g} mV/K", "",
              "| Process | Window at 27 C (V) | Centre (V) | Code | IDD at the edges (mA) | IF amplitude at the edges (mV) |",
              "|---|---|---|---|---|---|"]
    for name in names:
        entry = result["processes"][name]
        lines.append(f"| {name} | {entry['low_v']:.3f} to {entry['high_v']:.3f} | {entry['centre_v']:.4f} | "
                     f"{dac_range['codes'][name]} | {entry['idd_ma'][0]:.3f} to {entry['idd_ma'][1]:.3f} | "
                     f"{entry['if_amplitude_mv'][0]:.2f} to {entry['if_amplitude_mv'][1]:.2f} |")
    lines += ["", f"DAC: code 0 at {dac_range['base_v']:.4f} V, {dac_range['step_v'] * 1e3:.1f} mV a step, code 15 at "
              f"{dac_range['base_v'] + 15 * dac_range['step_v']:.4f} V"]
    return "\n".join(lines)

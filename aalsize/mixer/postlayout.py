"""The reduced post-layout netlist held against the full own extraction at tt, the single-core cost of each
netlist, and the post-layout table at the CI corners."""
import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from aalsize import corners, ngspice, progress, spec as specification
from aalsize.measure.spectrum import SpectrumError
from aalsize.mixer import benches, sizes

# Each figure of the reduced netlist against the full one at tt, as an absolute band in its own unit or a
# relative band (design review, finding 26).
BANDS = {"cg_db": ("absolute", 0.2), "ratio_2deg_dbc": ("absolute", 0.5), "idd_ma": ("relative", 0.01),
         "peak_hz": ("relative", 0.01)}
UNITS = {"cg_db": "dB", "ratio_2deg_dbc": "dBc", "idd_ma": "mA", "peak_hz": "Hz"}
# the acceptance figure of the reduced netlist, in single-core seconds per simulated microsecond (finding 35)
COST_GOAL = 150.0
VIEWS = ("schematic", "full", "reduced")


class PostLayoutError(ValueError):
    pass


def _value(found, view, figure):
    try:
        value = found[view][figure]
    except KeyError:
        raise PostLayoutError(f"the {view} netlist has no figure {figure}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PostLayoutError(f"the {view} netlist's {figure} is {value!r}, not a number")
    return float(value)


def compare(found, bands=BANDS):
    """[(figure, full, reduced, error, band, passed)] with the error in the band's own terms: the difference for
    an absolute band, the difference over the full netlist's value for a relative one."""
    rows = []
    for figure, (kind, band) in bands.items():
        full, reduced = _value(found, "full", figure), _value(found, "reduced", figure)
        if kind == "relative":
            if full == 0:
                raise PostLayoutError(f"the full netlist's {figure} is zero, so no relative error can be taken")
            error = (reduced - full) / abs(full)
        else:
            error = reduced - full
        # a difference of two figures carries rounding far below a part in a billion of the band
        rows.append((figure, full, reduced, error, band, abs(error) <= band * (1 + 1e-9)))
    return rows


def cost(seconds, simulated):
    """Seconds of one core per simulated microsecond."""
    if not seconds > 0 or not simulated > 0:
        raise PostLayoutError(f"a run of {seconds!r} s over {simulated!r} s simulated gives no cost")
    return seconds / (simulated * 1e6)


def _run(job):
    view, bench, spec, corner, bias, folder, netlists, error = job
    started = time.perf_counter()
    if bench == "conv":
        found = benches.conv(spec, corner, bias, folder, netlists)
    elif bench == "ac":
        found = benches.ac(spec, corner, bias, folder, netlists)
    else:
        found = benches.ratio(spec, corner, bias, folder, netlists, error)
    return (view, bench, error), found, time.perf_counter() - started


def _netlists(view, folder, sizes_path, spec, full, reduced):
    if view == "schematic":
        return benches.prepare(folder / "netlist", sizes_path, spec)
    return benches.extracted(folder / view, full if view == "full" else reduced)


def _views(spec, sizes_path, corner_name):
    built = json.loads(Path(sizes_path).read_text())
    corner = {corner.name: corner for corner in corners.ci(spec)}[corner_name]
    return corner, built["report"]["bias"][corner_name]


def measure(spec, sizes_path, full, reduced, folder, workers=None):
    """The conversion transient, the LO-ratio transient at 2 degrees and the .ac on the full and the reduced
    netlist at tt at its corner bias, and the ratio transient on the schematic, each with its wall time on one
    core. The longest runs go first, so that two workers finish together."""
    folder = Path(folder)
    corner, bias = _views(spec, sizes_path, "tt")
    netlists = {view: _netlists(view, folder, sizes_path, spec, full, reduced) for view in VIEWS}
    jobs = []
    for view in ("full", "reduced"):
        for bench, error in (("conv", 0.0), ("ratio", 2.0), ("ac", 0.0)):
            jobs.append((view, bench, spec, corner, bias, folder / view / f"{bench}_{error:g}", netlists[view], error))
    jobs.append(("schematic", "ratio", spec, corner, bias, folder / "schematic" / "ratio_2", netlists["schematic"], 2.0))
    with ProcessPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        done = progress.run(pool, "reduction check", _run, jobs, lambda job: "/".join(Path(job[5]).parts[-2:]))
    stimulus = benches.plan(spec)
    settle, span = stimulus.ratio_times()
    found = {view: {} for view in VIEWS}
    for (view, bench, _), figures, seconds in done:
        if bench == "conv":
            found[view].update(cg_db=figures["cg_db"], idd_ma=figures["idd_ma"])
        elif bench == "ac":
            found[view]["peak_hz"] = figures["peak_hz"]
        else:
            found[view]["ratio_2deg_dbc"] = figures
            found[view]["seconds_per_us"] = cost(seconds, settle + span)
    return found


def report(found, rows, full, reduced):
    lines = ["| Figure | Full | Reduced | Error | Band | |", "|---|---|---|---|---|---|"]
    for figure, first, second, error, band, passed in rows:
        kind = BANDS[figure][0]
        shown = (f"{error * 100:+.2f} %", f"{band * 100:g} %") if kind == "relative" else (f"{error:+.3f}", f"{band:g}")
        lines.append(f"| {figure} ({UNITS[figure]}) | {first:.6g} | {second:.6g} | {shown[0]} | {shown[1]} | "
                     f"{'PASS' if passed else 'FAIL'} |")
    lines += ["", "| Netlist | Single-core s per simulated us (LO-ratio transient at tt) |", "|---|---|"]
    for view in VIEWS:
        lines.append(f"| {view} | {found[view]['seconds_per_us']:.0f} |")
    spent = found["reduced"]["seconds_per_us"]
    lines += ["", f"full netlist {full}, reduced netlist {reduced}",
              f"the reduced netlist costs {spent:.0f} s per simulated us against the goal of {COST_GOAL:g} s"
              + ("" if spent <= COST_GOAL else ", above it")]
    return "\n".join(lines)


def table(spec, sizes_path, reduced, folder, workers=None):
    """Gain, supply current, LO ratio at 0 and 2 degrees and the f_LO and 2f_LO residues at the IF at each CI
    corner's bias, on the schematic and on the reduced netlist."""
    folder = Path(folder)
    netlists = {view: _netlists(view, folder, sizes_path, spec, None, reduced) for view in ("schematic", "reduced")}
    jobs = []
    for name in (corner.name for corner in corners.ci(spec)):
        corner, bias = _views(spec, sizes_path, name)
        for view, found in netlists.items():
            for bench, error in (("conv", 0.0), ("ratio", 0.0), ("ratio", 2.0)):
                jobs.append(((corner.name, view), bench, spec, corner, bias,
                             folder / corner.name / view / f"{bench}_{error:g}", found, error))
    with ProcessPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        done = progress.run(pool, "post-layout table", _run, jobs, lambda job: "/".join(Path(job[5]).parts[-3:]))
    result = {}
    for ((corner, view), bench, error), figures, _ in done:
        entry = result.setdefault(corner, {}).setdefault(view, {})
        if bench == "conv":
            entry.update({key: figures[key] for key in ("cg_db", "idd_ma", "flo_if_dbc", "f2lo_if_dbc")})
        else:
            entry[f"ratio_{error:g}deg_dbc"] = figures
    return result


def page(result, spec, reduced):
    lines = ["<!-- written by python3 -m aalsize.mixer.postlayout table (make post-layout); do not edit -->", "",
             "# Post-layout figures of shmixer", "",
             f"The sizing's benches at each CI corner's bias from `{Path(spec['identity']['path'])}`, on the schematic "
             f"and on the reduced own extracted netlist (`{reduced}`), as `make post-layout` ran them. "
             "Each cell gives the schematic's figure first.", "",
             "| Corner | CG (dB) | Supply current (mA) | LO ratio, no phase error (dBc) | LO ratio, lo_180 at 2 deg (dBc) | "
             "f_LO at the IF (dBc) | 2f_LO at the IF (dBc) |",
             "|---|---|---|---|---|---|---|"]
    for corner, views in result.items():
        cells = []
        for key, form in (("cg_db", "{:.2f}"), ("idd_ma", "{:.3f}"), ("ratio_0deg_dbc", "{:.1f}"),
                          ("ratio_2deg_dbc", "{:.2f}"), ("flo_if_dbc", "{:.1f}"), ("f2lo_if_dbc", "{:.1f}")):
            cells.append(f"{form.format(views['schematic'][key])} / {form.format(views['reduced'][key])}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aalsize.mixer.postlayout")
    parser.add_argument("command", choices=("compare", "table"))
    parser.add_argument("--spec")
    parser.add_argument("--full", default="build/own/shmixer.spice")
    parser.add_argument("--reduced", default="build/own/shmixer_reduced.spice")
    parser.add_argument("--work", default="build/reduction")
    parser.add_argument("--to", help="page of the table (default: doc/ named after the specification)")
    args = parser.parse_args(argv)
    try:
        spec = specification.load(args.spec)
        sizes_path = sizes.path_for(spec)
        sizes.read(sizes_path, spec)
        if args.command == "compare":
            found = measure(spec, sizes_path, args.full, args.reduced, args.work)
            rows = compare(found)
            print(report(found, rows, args.full, args.reduced))
            return 0 if all(row[5] for row in rows) else 1
        result = table(spec, sizes_path, args.reduced, args.work)
        target = Path(args.to or Path("doc") / f"{Path(spec['identity']['path']).stem}_post_layout.md")
        target.write_text(page(result, spec, args.reduced))
        print(target.read_text())
        return 0
    except (PostLayoutError, specification.SpecError, sizes.SizesError, corners.CornerError, benches.BenchError,
            ngspice.SimulationError, SpectrumError) as error:
        print(f"FAIL post-layout {args.command}: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())

"""The quad's gate length and area from the kit's mismatch.

Each candidate gate length and overdrive is sized by the sizing, which widens the quad until it draws the design
current, and its LO ratio at tt is run over fixed-seed mismatch samples with lo_180 at +2 and -2 degrees. The
ratio is the vector sum of the phase error's term, set by the bias, and the mismatch term, set by the gate area,
so each candidate is run at quad biases from its tt bias down to where the held-code windows lie.
"""
import json
import math
import os
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from aalsize import mismatch, progress
from aalsize.mixer import benches, goals, sizes as record, window
from aalsize.spec import ROOT

# gate length in um and overdrive against the threshold at tt in V, the first full-swing quad first
CANDIDATES = ((0.13, -0.14), (0.25, -0.14), (0.5, -0.1))
ERRORS = (2.0, -2.0)
# vb_lo at tt below each candidate's tt bias, over the span where the held-code windows have lain
OFFSETS = (-0.12, -0.08, -0.04)
# Every CI corner's bias must stay this far above vss. A wider quad at a lower overdrive draws the design
# current at a lower bias, and the ff windows then fall towards 0 V, out of reach of the bias cell.
BIAS_FLOOR = 0.12


class AreaError(ValueError):
    pass


def path_for(spec):
    """The committed result of the study of this specification, beside its documentation."""
    return ROOT / "doc" / f"{Path(spec['identity']['path']).stem}_area.toml"


def _ratio(job):
    key, spec, corner, bias, folder, netlists, error, seed, passives = job
    return key, benches.ratio(spec, corner, bias, folder, netlists, error, seed=seed, passives=passives)


def _conv(job):
    key, spec, corner, bias, folder, netlists = job
    return key, benches.conv(spec, corner, bias, folder, netlists)


def _place(job):
    return "/".join(Path(job[4]).parts[-2:])


def samples(spec, values):
    """The spread of each sign's samples and of the worse sign of each seed, {seed: {error: dBc}}, against the
    LO-ratio row's limit and the sizing's target."""
    limit, target = goals.limit(spec, "lo_ratio_dbc"), goals.target(spec, "lo_ratio_dbc")
    for seed, found in values.items():
        if set(found) != set(ERRORS):
            raise AreaError(f"seed {seed} has no sample at each of {', '.join(f'{error:+g}' for error in ERRORS)} degrees")
    found = {f"{error:+g}": mismatch.spread({seed: values[seed][error] for seed in values}, limit, target)
             for error in ERRORS}
    found["either"] = mismatch.spread({seed: max(values[seed].values()) for seed in values}, limit, target)
    return found


def choose(candidates, bound, floor=BIAS_FLOOR):
    """The smallest gate area whose worst sample at either sign, over its biases, meets the bound, among the
    candidates whose every corner bias keeps the floor; where none meets it, the least worst sample.
    candidates maps a name to {"worst_dbc", "lowest_bias_v", "gate_area_um2"}."""
    allowed = {name: found for name, found in candidates.items() if found["lowest_bias_v"] >= floor}
    if not allowed:
        raise AreaError(f"every candidate puts a corner's quad bias below {floor:g} V")
    for name, found in allowed.items():
        for key in ("worst_dbc", "gate_area_um2"):
            if isinstance(found[key], bool) or not isinstance(found[key], (int, float)) or not math.isfinite(found[key]):
                raise AreaError(f"candidate {name} has no {key}")
    meeting = [name for name, found in allowed.items() if found["worst_dbc"] <= bound]
    if meeting:
        return min(meeting, key=lambda name: allowed[name]["gate_area_um2"])
    return min(allowed, key=lambda name: allowed[name]["worst_dbc"])


def name_of(length, overdrive):
    return f"l{length:g}_od{overdrive * 1e3:+.0f}mv"


def study(spec, tables_folder, folder, candidates=CANDIDATES, workers=None):
    """Size, run and choose: the whole study, as a table for the committed result."""
    from aalsize.mixer import size
    folder = Path(folder)
    sized = {}
    ratio_jobs, conv_jobs = [], []
    for length, overdrive in candidates:
        name = name_of(length, overdrive)
        design = size.Design(spec, tables_folder, folder / name / "design", overdrive=overdrive, quad_length=length)
        devices = design.size()
        scratch = record.write(devices, folder / name / "shmixer.json", spec)
        netlists = benches.prepare(folder / name / "netlist", scratch, spec)
        tt = design.tt
        sized[name] = {"design": design, "devices": devices, "netlists": netlists}
        for offset in OFFSETS:
            bias = window.bias_at(design, tt, design.corner_bias["tt"]["vb_lo"] + offset)
            conv_jobs.append(((name, offset), spec, tt, bias, folder / name / f"conv_{offset:+.3f}", netlists))
            for error in (*ERRORS, 0.0):
                ratio_jobs.append(((name, offset, error, 0), spec, tt, bias,
                                   folder / name / f"ratio_{offset:+.3f}_{error:+g}", netlists, error, None, True))
            for seed in mismatch.SEEDS:
                for error in ERRORS:
                    ratio_jobs.append(((name, offset, error, seed), spec, tt, bias,
                                       folder / name / f"ratio_{offset:+.3f}_{error:+g}_{seed}", netlists, error,
                                       seed, True))
    with ProcessPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        converted = dict(progress.run(pool, "conversion transients", _conv, conv_jobs, _place))
        ratios = dict(progress.run(pool, "LO-ratio transients", _ratio, ratio_jobs, _place))
        result = {"seeds": [mismatch.SEEDS[0], mismatch.SEEDS[-1]], "offsets_v": list(OFFSETS), "bias_floor_v": BIAS_FLOOR,
                  "limit_dbc": goals.limit(spec, "lo_ratio_dbc"),
                  "bound_dbc": goals.mismatch_bound(spec, "lo_ratio_dbc"), "target_dbc": goals.target(spec, "lo_ratio_dbc"),
                  "candidates": {}}
        for name, entry in sized.items():
            design, devices = entry["design"], entry["devices"]
            quad = devices["quad"]
            points = {}
            for offset in OFFSETS:
                vb_lo = round(design.corner_bias["tt"]["vb_lo"] + offset, 5)
                values = {seed: {error: ratios[(name, offset, error, seed)] for error in ERRORS} for seed in mismatch.SEEDS}
                conv = converted[(name, offset)]
                points[f"{vb_lo:.4f}"] = {
                    "cg_db": conv["cg_db"], "idd_ma": conv["idd_ma"], "gate_amplitude_v": conv["gate_amplitude_v"],
                    "nominal_dbc": {f"{error:+g}": ratios[(name, offset, error, 0)] for error in (*ERRORS, 0.0)},
                    "samples": samples(spec, values)}
            result["candidates"][name] = {
                "length_um": quad["l"], "overdrive_v": design.overdrive, "w_um": quad["w"], "ng": quad["ng"],
                "gate_area_um2": round(quad["w"] * quad["l"], 4), "devices_sha256": window.devices_digest(devices),
                "lo_share": design.lo_input["share"], "gate_capacitance_f": design.lo_input["gate_capacitance_f"],
                "corner_bias_v": {corner: values["vb_lo"] for corner, values in design.corner_bias.items()},
                "lowest_bias_v": min(values["vb_lo"] for values in design.corner_bias.values()),
                "worst_dbc": max(point["samples"]["either"]["worst"] for point in points.values()),
                "points": points}
        chosen = choose(result["candidates"], result["bound_dbc"])
        result["chosen"] = chosen
        # the MOS mismatch alone, at the chosen candidate's lowest bias
        entry = sized[chosen]
        design = entry["design"]
        offset = OFFSETS[0]
        bias = window.bias_at(design, design.tt, design.corner_bias["tt"]["vb_lo"] + offset)
        jobs = [((chosen, offset, error, seed), spec, design.tt, bias,
                 folder / chosen / f"mos_{offset:+.3f}_{error:+g}_{seed}", entry["netlists"], error, seed, False)
                for seed in mismatch.SEEDS for error in ERRORS]
        alone = dict(progress.run(pool, "LO-ratio transients of the MOS mismatch alone", _ratio, jobs, _place))
    values = {seed: {error: alone[(chosen, offset, error, seed)] for error in ERRORS} for seed in mismatch.SEEDS}
    result["mos_only"] = {"vb_lo": round(bias["vb_lo"], 5), "samples": samples(spec, values)}
    return result


def write(result, path, spec):
    """The committed result, a generated TOML file with the chosen candidate and the digest of its sizes, and
    the whole table beside it in JSON."""
    chosen = result["candidates"][result["chosen"]]
    lines = [f"# written by aalsize area (make area) from {spec['identity']['path']}; do not edit",
             f'specification = "{spec["identity"]["path"]}"',
             f'specification_sha256 = "{spec["identity"]["sha256"]}"',
             f'chosen = "{result["chosen"]}"',
             f"length_um = {chosen['length_um']!r}",
             f"overdrive_v = {chosen['overdrive_v']!r}",
             f"w_um = {chosen['w_um']!r}",
             f"ng = {chosen['ng']!r}",
             f'devices_sha256 = "{chosen["devices_sha256"]}"',
             f"worst_dbc = {round(chosen['worst_dbc'], 3)!r}", ""]
    Path(path).write_text("\n".join(lines))
    table = {"written_by": f"aalsize area (make area) from {spec['identity']['path']}; do not edit",
             **window._rounded(result)}
    Path(path).with_suffix(".json").write_text(json.dumps(table, indent=1) + "\n")
    return Path(path)


def load(path, spec):
    """The committed choice for this version of the specification: gate length, overdrive, width, fingers and
    the digest of the sizes it gave."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"no quad area study at {path}; make area writes it")
    try:
        found = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise AreaError(f"{path} is not TOML: {error}") from None
    if found.get("specification_sha256") != spec["identity"]["sha256"]:
        raise AreaError(f"{path} belongs to another specification or version of it; make area writes it for "
                        f"{spec['identity']['path']}")
    try:
        return {"length_um": float(found["length_um"]), "overdrive_v": float(found["overdrive_v"]),
                "w_um": float(found["w_um"]), "ng": int(found["ng"]), "devices_sha256": str(found["devices_sha256"]),
                "worst_dbc": float(found["worst_dbc"])}
    except KeyError as error:
        raise AreaError(f"{path} has no {error}") from None
    except (TypeError, ValueError) as error:
        raise AreaError(f"{path} holds a garbled value: {error}") from None


def summary(result, path):
    """Every candidate's worst samples and gain at each bias, and the chosen one, in Markdown."""
    lines = [f"quad area study written to {path}", "",
             "| Candidate | Unit (um) | Gate area per unit (um2) | LO share | vb_lo at tt (V) | CG (dB) | "
             "Nominal +2 deg (dBc) | Worst +2 deg (dBc) | Worst -2 deg (dBc) | Worst either (seed) | Mean either | "
             "Sigma either | Beyond limit | Beyond target |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, entry in result["candidates"].items():
        for vb_lo, point in entry["points"].items():
            either = point["samples"]["either"]
            lines.append(
                f"| {name} | w {entry['w_um']:g} l {entry['length_um']:g} ng {entry['ng']} | {entry['gate_area_um2']:g} | "
                f"{entry['lo_share']:.3f} | {vb_lo} | {point['cg_db']:.2f} | {point['nominal_dbc']['+2']:.2f} | "
                f"{point['samples']['+2']['worst']:.2f} | {point['samples']['-2']['worst']:.2f} | "
                f"{either['worst']:.2f} ({either['seed']}) | {either['mean']:.2f} | {either['sigma']:.2f} | "
                f"{either['beyond_limit']} | {either['beyond_target']} |")
    alone = result["mos_only"]["samples"]["either"]
    lines += ["", f"chosen: {result['chosen']}, worst sample at either sign {result['candidates'][result['chosen']]['worst_dbc']:.2f} dBc "
              f"against the limit of {result['limit_dbc']:g} dBc with its spare, {result['bound_dbc']:g} dBc, and the target of {result['target_dbc']:g} dBc",
              f"MOS mismatch alone at vb_lo {result['mos_only']['vb_lo']:.4f} V: worst {alone['worst']:.2f} dBc "
              f"(seed {alone['seed']}), mean {alone['mean']:.2f}, sigma {alone['sigma']:.2f}"]
    return "\n".join(lines)

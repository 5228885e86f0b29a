"""Symmetry of the LO couplings in the own extracted netlist of shmixer.

Each victim net must see the same capacitance from the two phases of each LO pair, on the gate side of the
coupling capacitors and on the input side, and each LO net of a pair must carry the same load. The bound on
each difference is the capacitance whose f_LO feedthrough at the common sources equals that of 0.5 degree of
phase error, from probes on the schematic (aalsize coupling, make coupling). The bounds of the IF nodes are
also held to the capacitance whose f_LO or 2f_LO residue at the IF port reaches the sizing's target.
"""
import argparse
import json
import math
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from aalsize import corners, progress, spec as specification
from aalsize.mixer import benches, core, goals, sizes, window
from aalsize.reduce import ReductionError, net_of, number
from aalsize.spec import ROOT

# each pair's first phase is the one probed; the other is the phase 180 degrees from it
PAIRS = (("lo_0", "lo_180"), ("lo_90", "lo_270"))
KINDS = ("gate", "input")
VICTIMS = ("e_p", "e_n", "cs_p", "cs_n", "g_rf_p", "g_rf_n", "rf_p", "rf_n", "if_p", "if_n")
# the LO net's whole capacitance, which the probe puts on the net to vss
LOAD = "load"
PROBE = 2e-15
# phase error of lo_180 whose f_LO feedthrough sets every bound
HALF_DEGREE = 0.5
# victims whose bounds also follow the IF residue rows, and those rows
IF_VICTIMS = ("if_p", "if_n")
# The IF port's own row: the difference of the two IF nodes' differences, which sets the residue at the
# differential output, so that two nodes that each favour the other phase add.
IF_PORT = "if"
RESIDUES = ("flo_if_dbc", "f2lo_if_dbc")
# A probe's residue scales with its capacitance only while the schematic's own residue lies this far below the
# target, so the study refuses to derive a bound from a residue closer to it.
RESIDUE_FLOOR_DB = 20.0


class CouplingError(ValueError):
    pass


def aggressor(phase, kind):
    return core.gate(phase) if kind == "gate" else phase


def read(path):
    """{frozenset of two nets: farads} summed over every capacitor of the netlist at path, and {net: farads}, the
    whole capacitance on each net."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"no extracted netlist at {path}; make extract writes it")
    text = path.read_text()
    for cell in ("shmixer_core", "shmixer"):
        if f".subckt {cell} " not in text or f".ends {cell}" not in text:
            raise CouplingError(f"{path} holds no whole .subckt {cell}")
    pairs, totals = {}, {}
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        try:
            if len(words) != 4:
                raise ReductionError
            value = number(words[3])
        except ReductionError:
            raise CouplingError(f"{path}:{index}: can't read the capacitor {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise CouplingError(f"{path}:{index}: {words[0]} has the value {words[3]}")
        a, b = net_of(words[1]), net_of(words[2])
        for net in {a, b}:
            totals[net] = totals.get(net, 0.0) + value
        if a != b:
            key = frozenset((a, b))
            pairs[key] = pairs.get(key, 0.0) + value
    missing = [aggressor(phase, kind) for pair in PAIRS for phase in pair for kind in KINDS
               if aggressor(phase, kind) not in totals]
    if missing:
        raise CouplingError(f"{path} has no capacitance on {', '.join(missing)}")
    return pairs, totals


def differences(pairs, totals):
    """{(victim, probed phase, kind): (farads from the probed phase, farads from its partner)} of every victim
    and of each LO net's load."""
    found = {}
    for first, second in PAIRS:
        for kind in KINDS:
            a, b = aggressor(first, kind), aggressor(second, kind)
            for victim in VICTIMS:
                found[(victim, first, kind)] = (pairs.get(frozenset((victim, a)), 0.0), pairs.get(frozenset((victim, b)), 0.0))
            found[(LOAD, first, kind)] = (totals[a], totals[b])
            found[(IF_PORT, first, kind)] = tuple(found[(victim, first, kind)][0] - found[(victim, first, kind)][1]
                                                  for victim in IF_VICTIMS)
    return found


def judge(found, bounds):
    """[(victim, phase, kind, difference in farads, bound in farads, passed)] for every entry of found, which
    must each have a bound."""
    rows = []
    for key, (first, second) in found.items():
        if key not in bounds:
            raise CouplingError(f"no bound for {key[0]} from {key[1]} ({key[2]} side)")
        bound = bounds[key]
        difference = first - second
        # the sums of many capacitors carry rounding far below a part in a billion
        rows.append((*key, difference, bound, abs(difference) <= bound * (1 + 1e-9)))
    return rows


def path_for(spec):
    return ROOT / "doc" / f"{Path(spec['identity']['path']).stem}_coupling.toml"


def load(path, spec):
    """The committed bounds of this version of the specification, {(victim, phase, kind): farads}, and the
    study's figures."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"no coupling bounds at {path}; make coupling writes them")
    try:
        found = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CouplingError(f"{path} is not TOML: {error}") from None
    if found.get("specification_sha256") != spec["identity"]["sha256"]:
        raise CouplingError(f"{path} belongs to another specification or version of it; make coupling probes "
                            f"the bounds of {spec['identity']['path']}")
    bounds = {}
    try:
        table = found["bound_ff"]
        for victim in (*VICTIMS, LOAD, IF_PORT):
            for first, _ in PAIRS:
                for kind in KINDS:
                    value = table[victim][f"{kind}_{first}"]
                    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                        raise CouplingError(f"{path}: the bound of {victim} from {kind} {first} is {value!r}, "
                                            f"not a capacitance above zero")
                    bounds[(victim, first, kind)] = value * 1e-15
    except KeyError as error:
        raise CouplingError(f"{path} has no bound {error}") from None
    try:
        for residue in RESIDUES:
            if not _finite(found["residue_target_dbc"][residue]):
                raise CouplingError(f"{path}: the target of {residue} is not a number")
            for victim in IF_VICTIMS:
                for first, _ in PAIRS:
                    for kind in KINDS:
                        if not _finite(found["residue_probed_dbc"][victim][f"{kind}_{first}_{residue}"]):
                            raise CouplingError(f"{path}: the {residue} probe of {victim} from {kind} {first} is "
                                                f"not a number")
    except KeyError as error:
        raise CouplingError(f"{path} has no IF residue probe {error}; make coupling probes the IF nodes") from None
    return bounds, found


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def residue_at(found, victim, first, kind, difference):
    """{residue: dBc} that the committed probe of this IF victim puts at the IF port for a coupling difference,
    which the feedthrough follows linearly."""
    probe = found["probe_ff"] * 1e-15
    probed = found["residue_probed_dbc"]
    if difference == 0:
        return {residue: -math.inf for residue in RESIDUES}
    nodes = IF_VICTIMS if victim == IF_PORT else (victim,)
    return {residue: max(probed[node][f"{kind}_{first}_{residue}"] for node in nodes)
            + 20 * math.log10(abs(difference) / probe) for residue in RESIDUES}


def stale(found, digest, sizes_path):
    """Fail when the bounds were probed on other sizes than those with this digest."""
    if found.get("devices_sha256") != digest:
        raise CouplingError(f"the bounds were probed on sizes with the digest {str(found.get('devices_sha256'))[:12]}, "
                            f"not on those of {sizes_path} ({digest[:12]}); make coupling probes them again")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aalsize.mixer.coupling")
    parser.add_argument("netlist", nargs="?", default="build/own/shmixer.spice")
    parser.add_argument("--bounds", help="committed bounds (default: doc/ named after the specification)")
    parser.add_argument("--spec", help="block specification (default: specs/shmixer.toml)")
    parser.add_argument("--sizes", help="sizes record whose digest the bounds must carry")
    args = parser.parse_args(argv)
    try:
        spec = specification.load(args.spec)
        bounds, found = load(args.bounds or path_for(spec), spec)
        if args.sizes:
            stale(found, window.devices_digest(sizes.read(args.sizes, spec)), args.sizes)
        rows = judge(differences(*read(args.netlist)), bounds)
    except (CouplingError, specification.SpecError, sizes.SizesError, OSError) as error:
        print(f"FAIL extraction check: {error}")
        return 2
    print(f"{'victim':8s} {'pair':14s} {'side':6s} {'difference (fF)':>16s} {'bound (fF)':>11s}")
    for victim, first, kind, difference, bound, passed in rows:
        partner = dict(PAIRS)[first]
        print(f"{'PASS' if passed else 'FAIL'} {victim:8s} {first + '/' + partner:14s} {kind:6s} "
              f"{difference * 1e15:16.3f} {bound * 1e15:11.3f}")
    for victim, first, kind, difference, bound, passed in rows:
        if victim in (*IF_VICTIMS, IF_PORT) and difference != 0:
            predicted = residue_at(found, victim, first, kind, difference)
            print(f"residue {victim:8s} {first + '/' + dict(PAIRS)[first]:14s} {kind:6s} " + ", ".join(
                f"{residue} {predicted[residue]:.2f} against {found['residue_target_dbc'][residue]:.2f}"
                for residue in RESIDUES))
    failed = [row for row in rows if not row[5]]
    worst = max(rows, key=lambda row: abs(row[3]) / row[4])
    print(f"extraction check of {args.netlist}: {'failed on ' + str(len(failed)) + ' pairs' if failed else 'passed'}; "
          f"the largest share of its bound is {abs(worst[3]) / worst[4]:.2f} ({worst[0]} from {worst[1]}, {worst[2]} side)")
    return 1 if failed else 0


def _probe(job):
    key, spec, corner, bias, folder, netlists, aggressor_net, victim, error = job
    folder = Path(folder)
    cells = []
    for path in netlists.cells:
        text = Path(path).read_text()
        if aggressor_net is not None and Path(path).name == "shmixer_core.spice":
            text = text.replace(".ends shmixer_core", f"Cprobe {aggressor_net} {victim} {PROBE:.6g}\n.ends shmixer_core")
        folder.mkdir(parents=True, exist_ok=True)
        target = folder / Path(path).name
        target.write_text(text)
        cells.append(target.resolve())
    probed = benches.Netlists(netlists.model, tuple(cells), netlists.shorted)
    if error is None:
        found = benches.conv(spec, corner, bias, folder / "conv", probed)
        return key, {residue: found[residue] for residue in RESIDUES}
    return key, benches.ratio(spec, corner, bias, folder / "ratio", probed, error)


def bound(reference_dbc, probed_dbc, probe=PROBE):
    """The capacitance whose feedthrough equals the reference, from a probe's feedthrough, which is linear in
    the probe's capacitance while it lies far above the schematic's own residue."""
    return probe * 10 ** ((reference_dbc - probed_dbc) / 20)


def residue_bounds(plain, probed, targets, probe=PROBE):
    """{residue: farads}, the capacitance of one probe's coupling at which each IF residue reaches its target."""
    found = {}
    for residue in RESIDUES:
        if not plain[residue] < targets[residue] - RESIDUE_FLOOR_DB:
            raise CouplingError(f"the schematic's own {residue} of {plain[residue]:.2f} dBc lies within "
                                f"{RESIDUE_FLOOR_DB:g} dB of its target {targets[residue]:.2f}, so a probe cannot "
                                f"bound it")
        found[residue] = bound(targets[residue], probed[residue], probe)
    return found


def study(spec, sizes_path, folder, workers=None):
    """The LO ratio at tt with lo_180 at 0.5 degree, and with no phase error and each probe in turn on the
    schematic, the IF residues with no probe and with each probe on an IF node, and the bound that each probe
    gives."""
    folder = Path(folder)
    built = json.loads(Path(sizes_path).read_text())
    corner = corners.ci(spec)[0]
    bias = built["report"]["bias"][corner.name]
    netlists = benches.prepare(folder / "netlist", sizes_path, spec)
    jobs = [("plain", spec, corner, bias, folder / "plain", netlists, None, None, 0.0),
            ("half", spec, corner, bias, folder / "half", netlists, None, None, HALF_DEGREE)]
    for victim in (*VICTIMS, LOAD):
        for first, _ in PAIRS:
            for kind in KINDS:
                target = "vss" if victim == LOAD else victim
                jobs.append(((victim, first, kind), spec, corner, bias, folder / f"{victim}_{kind}_{first}", netlists,
                             aggressor(first, kind), target, 0.0))
    jobs.append(("residue", spec, corner, bias, folder / "residue", netlists, None, None, None))
    for victim in IF_VICTIMS:
        for first, _ in PAIRS:
            for kind in KINDS:
                jobs.append((("residue", victim, first, kind), spec, corner, bias,
                             folder / f"residue_{victim}_{kind}_{first}", netlists, aggressor(first, kind), victim,
                             None))
    with ProcessPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        found = dict(progress.run(pool, "coupling probes", _probe, jobs, lambda job: Path(job[4]).name))
    devices = sizes.read(sizes_path, spec)
    return {"corner": corner.name, "vb_lo": bias["vb_lo"], "probe_ff": PROBE * 1e15, "half_degree": HALF_DEGREE,
            "devices_sha256": window.devices_digest(devices), "plain_dbc": found["plain"], "half_dbc": found["half"],
            "probed_dbc": {key: value for key, value in found.items() if isinstance(key, tuple) and len(key) == 3},
            "residue_targets": {residue: goals.target(spec, residue) for residue in RESIDUES},
            "residue_plain": found["residue"],
            "residue_probed": {key[1:]: value for key, value in found.items()
                               if isinstance(key, tuple) and key[0] == "residue"}}


def bounds_of(result):
    """{(victim, phase, kind): farads}: the LO ratio's bound of every victim, for the IF nodes the least of it and
    the bounds of the residues, and for the IF port the least residue bound of either node."""
    found = {}
    for victim in (*VICTIMS, LOAD):
        for first, _ in PAIRS:
            for kind in KINDS:
                found[(victim, first, kind)] = bound(result["half_dbc"], result["probed_dbc"][(victim, first, kind)])
                if victim in IF_VICTIMS:
                    residues = residue_bounds(result["residue_plain"], result["residue_probed"][(victim, first, kind)],
                                              result["residue_targets"])
                    found[(victim, first, kind)] = min(found[(victim, first, kind)], *residues.values())
                    port = min(residues.values())
                    found[(IF_PORT, first, kind)] = min(found.get((IF_PORT, first, kind), port), port)
    return found


def write(result, path, spec):
    """The committed bounds, generated TOML."""
    lines = [f"# written by aalsize coupling (make coupling) from {spec['identity']['path']}; do not edit",
             f'specification = "{spec["identity"]["path"]}"',
             f'specification_sha256 = "{spec["identity"]["sha256"]}"',
             f'devices_sha256 = "{result["devices_sha256"]}"',
             f'corner = "{result["corner"]}"',
             f"vb_lo = {round(result['vb_lo'], 5)!r}",
             f"probe_ff = {result['probe_ff']!r}",
             f"plain_dbc = {round(result['plain_dbc'], 2)!r}",
             f"half_degree_dbc = {round(result['half_dbc'], 2)!r}"]
    bounds = bounds_of(result)
    for victim in (*VICTIMS, LOAD, IF_PORT):
        lines += ["", f"[bound_ff.{victim}]"]
        for first, _ in PAIRS:
            for kind in KINDS:
                lines.append(f"{kind}_{first} = {round(bounds[(victim, first, kind)] * 1e15, 3)!r}")
    lines += ["", "# the LO ratio in dBc with no phase error and each probe alone"]
    for victim in (*VICTIMS, LOAD):
        lines += ["", f"[probed_dbc.{victim}]"]
        for first, _ in PAIRS:
            for kind in KINDS:
                lines.append(f"{kind}_{first} = {round(result['probed_dbc'][(victim, first, kind)], 2)!r}")
    lines += ["", "# the IF residues in dBc, their targets, and the residues with no probe and with each probe alone",
              "[residue_target_dbc]"]
    lines += [f"{residue} = {round(result['residue_targets'][residue], 2)!r}" for residue in RESIDUES]
    lines += ["", "[residue_plain_dbc]"]
    lines += [f"{residue} = {round(result['residue_plain'][residue], 2)!r}" for residue in RESIDUES]
    for victim in IF_VICTIMS:
        lines += ["", f"[residue_probed_dbc.{victim}]"]
        for first, _ in PAIRS:
            for kind in KINDS:
                lines += [f"{kind}_{first}_{residue} = "
                          f"{round(result['residue_probed'][(victim, first, kind)][residue], 2)!r}"
                          for residue in RESIDUES]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


if __name__ == "__main__":
    sys.exit(main())

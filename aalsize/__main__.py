import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from aalsize import spec as specification

# the studies whose committed records in doc/ close the design of a specification, in the order make runs them,
# and whether each record belongs to the devices of the sizes
CLOSURES = {"area": False, "window": True, "coupling": True}


def stale_closures(spec, built):
    """{closure: reason} of each closure whose record must be made again: missing, written for another
    specification or version of it, or made from other devices than those of the sizes records in built that
    exist and were sized from this version of the specification. Only the records are read, so make can call it
    on every run."""
    identity = spec["identity"]
    devices = {}
    for path in map(Path, built):
        if not path.is_file():
            continue
        try:
            record = json.loads(path.read_text())
            made = record["specification"]["sha256"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise specification.SpecError(f"{path} can't be read ({error}); make clean removes it") from None
        if made == identity["sha256"]:
            # the sizes are built, so the packages they need are installed
            from aalsize.mixer import sizes, window
            devices[path] = window.devices_digest(sizes.check(record["devices"], str(path)))
    found = {}
    stem = Path(identity["path"]).stem
    for name, bound_to_devices in CLOSURES.items():
        path = specification.ROOT / "doc" / f"{stem}_{name}.toml"
        if not path.is_file():
            found[name] = "missing"
            continue
        try:
            record = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise specification.SpecError(f"{path} is not TOML: {error}") from None
        if record.get("specification_sha256") != identity["sha256"]:
            found[name] = "specification"
        elif bound_to_devices and any(digest != record.get("devices_sha256") for digest in devices.values()):
            found[name] = "devices"
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aalsize")
    parser.add_argument("--spec", help="block specification (default: specs/shmixer.toml)")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="write the schematic of every cell")
    netlist.add_argument("--sizes", help="sizes record (default: build/sizes/ named after the specification)")
    netlist.add_argument("--to", default="build/netlist")
    model = commands.add_parser("model", help="write the inductor2 model for spice.include")
    model.add_argument("--to", default="build/models/inductor2.spice")
    extract = commands.add_parser("extract", help="write the extracted netlist of shmixer")
    extract.add_argument("--sizes", help="sizes record (default: build/sizes/ named after the specification)")
    extract.add_argument("--core", default="build/extracted/shmixer_core.spice")
    extract.add_argument("--gds", default="build/gds/shmixer.gds")
    extract.add_argument("--to", default="build/own/shmixer.spice")
    extract.add_argument("--reduced", help="also write the reduced netlist here")
    tables = commands.add_parser("tables", help="simulate the gm/ID tables of every device at every corner")
    tables.add_argument("--to", default="build/tables")
    tables.add_argument("--plots", help="folder for the PNG plots at 27 C")
    tables.add_argument("--benchmark", action="store_true", help="time the build and 10,000 lookups")
    tables.add_argument("--slice", help="cut the tests' slice out of the tables already built, into this file")
    size = commands.add_parser("size", help="size the mixer from the tables and write its record, named after the "
                                            "specification")
    size.add_argument("--tables", default="build/tables")
    size.add_argument("--to", default="build/sizes")
    size.add_argument("--no-steer", action="store_true", help="skip the transient steering of each corner's bias")
    held = commands.add_parser("window", help="study the held-code window of vb_lo of each process and the DAC "
                                              "range, and write the result beside the documentation")
    held.add_argument("--tables", default="build/tables")
    held.add_argument("--sizes", help="sizes record (default: build/sizes/ named after the specification)")
    held.add_argument("--work", default="build/window")
    held.add_argument("--to", help="result file (default: doc/ named after the specification)")
    quad = commands.add_parser("area", help="study the quad's gate length and area over mismatch samples of the LO "
                                            "ratio, and write the result beside the documentation")
    quad.add_argument("--tables", default="build/tables")
    quad.add_argument("--work", default="build/area")
    quad.add_argument("--to", help="result file (default: doc/ named after the specification)")
    drive = commands.add_parser("lo-drive", help="run the gain, LO ratio and IIP3 at 1 dB below and above the nominal "
                                                 "LO power and the ratio with one weak phase, and write the page")
    drive.add_argument("--tables", default="build/tables")
    drive.add_argument("--sizes", help="sizes record (default: build/sizes/ named after the specification)")
    drive.add_argument("--work", default="build/lo_drive")
    drive.add_argument("--to", help="Markdown page (default: doc/ named after the specification)")
    drive.add_argument("--workers", type=int, help="ngspice runs at once (default: one for each core in use)")
    drive.add_argument("--balance-only", action="store_true", help="run the balance search of the LO amplitudes "
                                                                    "alone and print it, leaving the page as it is")
    coupling = commands.add_parser("coupling", help="probe the LO ratio's sensitivity to each coupling on the "
                                                    "schematic, and write the extraction check's bounds beside the "
                                                    "documentation")
    coupling.add_argument("--sizes", help="sizes record (default: build/sizes/ named after the specification)")
    coupling.add_argument("--work", default="build/coupling")
    coupling.add_argument("--to", help="result file (default: doc/ named after the specification)")
    study = commands.add_parser("lo-study", help="simulate the LO quad against the LO-distortion derivation")
    study.add_argument("--to", default="build/study/lo")
    study.add_argument("--plot", help="PNG of the ratio against phase error")
    closures = commands.add_parser("closures", help="print closure=reason for each study whose committed record "
                                                    "must be made again")
    closures.add_argument("--built", nargs="*", default=[], help="sizes records whose devices the records must "
                                                                 "belong to, where they exist")
    args = parser.parse_args(argv)
    try:
        spec = specification.load(args.spec)
        if args.command == "closures":
            for name, reason in stale_closures(spec, args.built).items():
                print(f"{name}={reason}")
            return 0
    except (specification.SpecError, ValueError) as error:
        print(f"aalsize: {error}", file=sys.stderr)
        return 2
    sizes_path = getattr(args, "sizes", None)
    if sizes_path is None:
        from aalsize.mixer import sizes
        sizes_path = sizes.path_for(spec)
    if args.command == "netlist":
        from aalsize.mixer import netlist
        from aalsize.mixer.sizes import SizesError
        try:
            written = netlist.write(args.to, sizes_path, spec)
        except SizesError as error:
            print(f"aalsize: {error}", file=sys.stderr)
            return 2
        for path in written:
            print(path)
    elif args.command == "model":
        from aalsize import spiral
        print(spiral.write_model(args.to))
    elif args.command == "tables":
        from aalsize import tables as transistor_tables
        try:
            if args.slice:
                print(transistor_tables.write_slice(args.to, args.slice, **transistor_tables.SLICE))
            elif args.benchmark:
                found = transistor_tables.benchmark(args.to, spec["block"]["kit"], args.plots)
                plotted = " with plots" if args.plots else ""
                print(f"tables: {found['build_s']:.1f} s wall for {len(transistor_tables.CORNERS)} corners and "
                      f"{len(transistor_tables.DEVICES)} devices{plotted} on {found['workers']} workers")
                print(f"lookups: {found['lookup_s']:.2f} s for {found['lookups']} gm/ID lookups")
            else:
                for path in transistor_tables.build(args.to, spec["block"]["kit"]):
                    print(path)
            if args.plots and not args.slice and not args.benchmark:
                for path in transistor_tables.plot(args.to, args.plots):
                    print(path)
        except transistor_tables.TableError as error:
            print(f"aalsize: {error}", file=sys.stderr)
            return 2
    elif args.command == "size":
        from aalsize import corners, ngspice, tables as transistor_tables
        from aalsize.mixer import area, benches, goals, size as sizing
        from aalsize.mixer.sizes import SizesError
        from aalsize.measure.spectrum import SpectrumError
        try:
            path, report = sizing.run(spec, args.tables, args.to, steer=not args.no_steer)
        except (area.AreaError, sizing.SizingError, SizesError, transistor_tables.TableError, corners.CornerError,
                benches.BenchError, ngspice.SimulationError, SpectrumError) as error:
            print(f"aalsize: {error}", file=sys.stderr)
            return 2
        print(sizing.summary(report, path))
        missed = goals.missed(report["judged"])
        if missed:
            print(f"aalsize: {path} misses its targets: {'; '.join(missed)}", file=sys.stderr)
            return 1
    elif args.command == "window":
        from aalsize import corners, ngspice, tables as transistor_tables
        from aalsize.mixer import area, benches, size as sizing, sizes, window
        from aalsize.measure.spectrum import SpectrumError
        try:
            devices = sizes.read(sizes_path, spec)
            design = sizing.Design(spec, args.tables, Path(args.work) / "design")
            if sizes.check(design.size()) != devices:
                raise window.WindowError(f"{sizes_path} does not hold the sizes that the sizing gives now")
            result = window.study(spec, design, sizes_path, args.work)
            path = window.write(result, args.to or window.path_for(spec), spec, devices)
        except (window.WindowError, area.AreaError, sizing.SizingError, sizes.SizesError,
                transistor_tables.TableError, corners.CornerError, benches.BenchError, ngspice.SimulationError,
                SpectrumError) as error:
            print(f"aalsize: {error}", file=sys.stderr)
            return 2
        print(window.summary(result, path))
    elif args.command == "area":
        from aalsize import corners, mismatch, ngspice, tables as transistor_tables
        from aalsize.mixer import area, benches, size as sizing, sizes
        from aalsize.measure.spectrum import SpectrumError
        try:
            result = area.study(spec, args.tables, args.work)
            path = area.write(result, args.to or area.path_for(spec), spec)
        except (area.AreaError, sizing.SizingError, sizes.SizesError, transistor_tables.TableError,
                corners.CornerError, benches.BenchError, ngspice.SimulationError, SpectrumError,
                mismatch.MismatchError) as error:
            print(f"aalsize: {error}", file=sys.stderr)
            return 2
        print(area.summary(result, path))
    elif args.command == "lo-drive":
        import json
        from aalsize import corners, ngspice, tables as transistor_tables
        from aalsize.mixer import area, benches, drive, size as sizing, sizes, window
        from aalsize.measure.spectrum import SpectrumError
        try:
            devices = sizes.read(sizes_path, spec)
            design = sizing.Design(spec, args.tables, Path(args.work) / "design")
            if sizes.check(design.size()) != devices:
                raise drive.DriveError(f"{sizes_path} does not hold the sizes that the sizing gives now")
            report = json.loads(Path(sizes_path).read_text())["report"]
            result = drive.study(spec, design, report, sizes_path, devices, args.work, args.workers, args.balance_only)
        except (drive.DriveError, window.WindowError, area.AreaError, sizing.SizingError, sizes.SizesError,
                transistor_tables.TableError, corners.CornerError, benches.BenchError, ngspice.SimulationError,
                SpectrumError) as error:
            print(f"aalsize: {error}", file=sys.stderr)
            return 2
        if args.balance_only:
            print("\n".join(drive.balance_lines(result["balance"])))
            return 0
        page = drive.summary(result, spec)
        target = Path(args.to or Path("doc") / f"{Path(spec['identity']['path']).stem}_lo_drive.md")
        target.write_text(page)
        print(page)
    elif args.command == "lo-study":
        from aalsize import ngspice, quad
        from aalsize.measure.spectrum import SpectrumError
        frequency = spec["plan"]["f_lo_hz"]
        try:
            rows = quad.study(args.to, frequency, kit=spec["block"]["kit"])
        except (ngspice.SimulationError, SpectrumError) as error:
            print(f"aalsize: {error}", file=sys.stderr)
            return 2
        print("| Point | Error (deg) | Delta V (V) | a (V) | ngspice (dBc) | derivation (dBc) | cut-off model (dBc) | Eq. 4 (dBc) |")
        print("|---|---|---|---|---|---|---|---|")
        for row in rows:
            figures = [row[name] for name in ("simulated_dbc", "square_law_dbc", "rectified_dbc", "eq4_dbc")]
            cells = " | ".join("n/a" if math.isnan(value) else f"{value:.2f}" for value in figures)
            print(f"| {row['point']} | {row['error_deg']:g} | {row['delta_v']:.3f} | {row['a']:.3f} | {cells} |")
        if args.plot:
            print(quad.plot(rows, args.plot, frequency))
    elif args.command == "extract":
        from aalsize import extract, reduce
        from aalsize.mixer import sizes
        try:
            print(extract.shmixer(sizes.read(sizes_path, spec), args.core, args.gds, args.to))
            if args.reduced:
                before, after = reduce.write(args.to, args.reduced, "shmixer_core")
                print(f"{args.reduced}: " + ", ".join(f"{key} {before[key]} to {after[key]}" for key in before))
        except (sizes.SizesError, extract.ExtractionError, reduce.ReductionError) as error:
            print(f"aalsize: {error}", file=sys.stderr)
            return 2
    elif args.command == "coupling":
        from aalsize import corners, ngspice
        from aalsize.mixer import benches, coupling, sizes
        from aalsize.measure.spectrum import SpectrumError
        try:
            sizes.read(sizes_path, spec)
            result = coupling.study(spec, sizes_path, args.work)
            path = coupling.write(result, args.to or coupling.path_for(spec), spec)
        except (sizes.SizesError, corners.CornerError, benches.BenchError, ngspice.SimulationError,
                SpectrumError) as error:
            print(f"aalsize: {error}", file=sys.stderr)
            return 2
        print(path.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())

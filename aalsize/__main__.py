import argparse
import sys

from aalsize import spec as specification


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aalsize")
    parser.add_argument("--spec", help="block specification (default: specs/shmixer.toml)")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="write the schematic of every cell")
    netlist.add_argument("--to", default="build/netlist")
    model = commands.add_parser("model", help="write the inductor2 model for spice.include")
    model.add_argument("--to", default="build/models/inductor2.spice")
    extract = commands.add_parser("extract", help="write the extracted netlist of shmixer")
    extract.add_argument("--core", default="build/extracted/shmixer_core.spice")
    extract.add_argument("--gds", default="build/gds/shmixer.gds")
    extract.add_argument("--to", default="build/own/shmixer.spice")
    args = parser.parse_args(argv)
    try:
        spec = specification.load(args.spec)
    except specification.SpecError as error:
        print(f"aalsize: {error}", file=sys.stderr)
        return 2
    if args.command == "netlist":
        from aalsize import netlist
        for path in netlist.mixer(spec, args.to):
            print(path)
    elif args.command == "model":
        from aalsize import spiral
        print(spiral.write_model(args.to))
    elif args.command == "extract":
        from aalsize import extract
        print(extract.shmixer(spec, args.core, args.gds, args.to))
    return 0


if __name__ == "__main__":
    sys.exit(main())

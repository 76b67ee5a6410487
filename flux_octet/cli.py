import argparse
import sys

from . import netlist


def build_netlists(_args):
    for path in netlist.write_all():
        print(path)


def build_benches(_args):
    from . import benches
    for path in benches.write_decks():
        print(path)


def build_layout(_args):
    from . import layout
    for path in layout.write_all():
        print(path)


def size(_args):
    from . import size as sizemod
    sizemod.main([])


def study(args):
    from . import corners
    status = corners.main([args.command])
    if status:
        raise SystemExit(status)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flux-octet")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlists", help="write build/netlists").set_defaults(func=build_netlists)
    commands.add_parser("benches", help="write build/benches").set_defaults(func=build_benches)
    commands.add_parser("layout", help="write build/layout, build/mag and build/gds").set_defaults(func=build_layout)
    commands.add_parser("size", help="write design/sizes.toml").set_defaults(func=size)
    commands.add_parser("corners", help="cell benches over the 45-point grid").set_defaults(func=study)
    commands.add_parser("mc", help="cell Monte Carlo study").set_defaults(func=study)
    args = parser.parse_args(argv)
    args.func(args)
    return 0


if __name__ == "__main__":
    sys.exit(main())

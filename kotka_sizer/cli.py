import argparse
import sys

from kotka_sizer import netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kotka-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    # The render parser keeps no options of its own, so --help and every
    # option after "render" reach netlist.main unchanged.
    commands.add_parser("render", add_help=False, help="write the cell and bench netlists from the design point")

    args, rest = parser.parse_known_args(argv)
    if args.command == "render":
        return netlist.main(rest)


if __name__ == "__main__":
    sys.exit(main())

"""Command line of tisko, one subcommand a stage."""
import argparse
import sys

from tisko import netlist, record
from tisko.layout import devices, vtc


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tisko")
    parser.add_argument("--record", default=str(record.DEFAULT), help="design record (default: designs/vtc.toml)")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist", help="write build/netlist/{cell}.spice").add_argument("--out", default="build/netlist")
    commands.add_parser("layout", help="write build/gds/{cell}.gds").add_argument("--out", default="build/gds")
    arguments = parser.parse_args(argv)

    try:
        design = record.load(arguments.record)
        if arguments.command == "netlist":
            paths = netlist.write(design, arguments.out)
        else:
            paths = vtc.write(design, arguments.out)
    except (record.RecordError, devices.SizeError, ValueError) as error:
        print(f"tisko {arguments.command}: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0

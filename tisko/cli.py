"""Command line of tisko, one subcommand a stage."""
import argparse
import sys

from tisko import netlist, record
from tisko.layout import devices, vtc


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tisko")
    parser.add_argument("--record", dest="record_before", metavar="FILE", help="design record (default: designs/vtc.toml)")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text, folder in (("netlist", "write build/netlist/{cell}.spice", "build/netlist"),
                               ("layout", "write build/gds/{cell}.gds", "build/gds")):
        stage = commands.add_parser(name, help=text)
        stage.add_argument("--out", default=folder)
        stage.add_argument("--record", dest="record_after", metavar="FILE", help="design record (default: designs/vtc.toml)")
    arguments = parser.parse_args(argv)
    given = [path for path in (arguments.record_before, arguments.record_after) if path is not None]
    if len(given) == 2:
        parser.error("--record is given twice, before and after the stage; give it once")
    source = given[0] if given else str(record.DEFAULT)

    try:
        design = record.load(source)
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

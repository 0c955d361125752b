"""Command line of tisko, one subcommand a stage."""
import argparse
import os
import shlex
import sys
from pathlib import Path

from tisko import cdac, compare, comparator, netlist, pdk, record
from tisko.sizing.offset import PredictionError
from tisko.sizing import cdac as cdac_sizing
from tisko.sizing import equations, strongarm
from tisko.sizing import size as sizing
from tisko.layout import devices, vtc
from tisko.tables import FOLDER, TableError, build, grid, lookup, report


# design records of the blocks around the VTC, which have netlists only
BLOCKS = {"cdac": (cdac, Path("designs/cdac.toml")), "comparator": (comparator, Path("designs/comparator.toml"))}
# each block's reader of its record and of its predictions
READERS = {"cdac": cdac_sizing, "comparator": strongarm}


def stages(commands):
    for name, text, folder in (("netlist", "write build/netlist/{cell}.spice", "build/netlist"),
                               ("layout", "write build/gds/{cell}.gds", "build/gds")):
        stage = commands.add_parser(name, help=text)
        stage.add_argument("--out", default=folder)
        stage.add_argument("--record", dest="record_after", metavar="FILE", help="design record (default: designs/vtc.toml)")
        if name == "netlist":
            for block, (_, path) in BLOCKS.items():
                stage.add_argument(f"--{block}-record", default=str(path), metavar="FILE",
                                   help=f"design record of the {block} (default: {path})")


def tables_command(commands):
    tables = commands.add_parser("tables", help="sweep the devices and write build/tables/{device}_{process}.npz")
    tables.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="parallel ngspice processes (default: the core count)")
    tables.add_argument("--out", default=str(FOLDER))
    tables.add_argument("--report", nargs="?", const="doc/device_tables.md", metavar="FILE",
                        help="write the report of the tables in --out (default doc/device_tables.md) instead of building them")


def lookup_command(commands):
    lookup = commands.add_parser("lookup", help="figures of one device at one bias, from the tables")
    lookup.add_argument("device", choices=grid.DEVICES)
    lookup.add_argument("--process", required=True, choices=grid.PROCESSES)
    lookup.add_argument("--temp", required=True, type=float, help="degC")
    lookup.add_argument("--l", dest="length", required=True, type=float, help="um")
    lookup.add_argument("--w", dest="width", required=True, type=float, help="finger width in um")
    lookup.add_argument("--fingers", type=int, default=1)
    bias = lookup.add_mutually_exclusive_group(required=True)
    bias.add_argument("--vgs", type=float, help="V, a magnitude")
    bias.add_argument("--gm-id", dest="gm_id", type=float, help="1/V")
    lookup.add_argument("--vds", required=True, type=float, help="V, a magnitude")
    lookup.add_argument("--vsb", required=True, type=float, help="V, a magnitude")
    lookup.add_argument("--tables", default=str(FOLDER), help="folder of the tables")


def compare_command(commands):
    stage = commands.add_parser("compare", help="predicted offset, noise, time gain and supply current against "
                                                "sign-off's spec/values.csv")
    stage.add_argument("--values", default=str(compare.VALUES), help="sign-off's values.csv")
    stage.add_argument("--predicted", default=str(compare.PREDICTED), metavar="FILE", help="predictions of tisko size")
    stage.add_argument("--limits", default=str(compare.LIMITS), metavar="FILE",
                       help="locked limits of the configuration that made the values, for the noise row's corners")
    stage.add_argument("--seeds", default=str(compare.SEEDS), metavar="FILE",
                       help=f"offset of seeds {compare.SEEDS_FIRST} to {compare.SEEDS_FIRST + compare.SEEDS_COUNT - 1}, "
                            "from python -m tisko.sizing.offset --seeds-out")
    stage.add_argument("--workers", type=int, default=compare.SHIFT_WORKERS,
                       help="ngspice processes of the detector's shift runs")
    stage.add_argument("--record", dest="record_after", metavar="FILE", help="design record (default: designs/vtc.toml)")


def blocks_command(commands):
    stage = commands.add_parser("compare-blocks", help="the comparator's and the CDAC's benches against the predictions "
                                                       "of tisko size")
    for block, (_, path) in BLOCKS.items():
        stage.add_argument(f"--{block}-record", default=str(path), metavar="FILE")
        stage.add_argument(f"--{block}-predicted", default=str(sizing.BLOCKS[block][1]), metavar="FILE")
    stage.add_argument("--netlists", default="build/netlist", help="folder of cdac.spice and comparator.spice")
    stage.add_argument("--workers", type=int, default=2, help="ngspice processes at once")


def size_command(commands):
    stage = commands.add_parser("size", help="size the signal path and write the design record and its predictions")
    stage.add_argument("--spec", default=str(sizing.SPEC), help="specification input (default: the embedded one)")
    stage.add_argument("--out", default=str(sizing.RECORD), help="design record to write (default: build/size/vtc.toml)")
    stage.add_argument("--predicted", default=str(sizing.PREDICTED))
    stage.add_argument("--netlists", default="build/netlist", help="folder for the netlists of the written records")
    for block, (record_path, predicted_path) in sizing.BLOCKS.items():
        stage.add_argument(f"--{block}-out", default=str(record_path), metavar="FILE",
                           help=f"design record of the {block} to write (default: {record_path})")
        stage.add_argument(f"--{block}-predicted", default=str(predicted_path), metavar="FILE")


def sized(arguments):
    try:
        blocks = {name: (getattr(arguments, f"{name}_out"), getattr(arguments, f"{name}_predicted"))
                  for name in sizing.BLOCKS}
        paths, _, _, _ = sizing.run(arguments.spec, arguments.out, arguments.predicted,
                                    say=lambda line: print(line, flush=True), blocks=blocks)
        design = record.load(paths[0])
        paths += netlist.write(design, arguments.netlists)
        for name, (module, _) in BLOCKS.items():
            paths.append(module.write(READERS[name].load_record(blocks[name][0]), arguments.netlists))
    except (sizing.SpecError, equations.Infeasible, PredictionError, TableError, pdk.KitError, record.RecordError,
            ValueError) as error:
        print(f"tisko size: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="tisko")
    parser.add_argument("--record", dest="record_before", metavar="FILE", help="design record (default: designs/vtc.toml)")
    commands = parser.add_subparsers(dest="command", required=True)
    stages(commands)
    tables_command(commands)
    lookup_command(commands)
    compare_command(commands)
    blocks_command(commands)
    size_command(commands)
    arguments = parser.parse_args(argv)
    if arguments.command == "size":
        if arguments.record_before is not None:
            parser.error("--record names a design record, which tisko size writes with --out")
        return sized(arguments)
    if arguments.command in ("tables", "lookup") and arguments.record_before is not None:
        parser.error(f"--record names a design record, which tisko {arguments.command} does not read")
    if arguments.command == "tables":
        return tables(arguments, "tisko " + shlex.join(argv))
    if arguments.command == "lookup":
        return look_up(arguments)
    if arguments.command == "compare-blocks":
        if arguments.record_before is not None:
            parser.error("--record names the VTC's design record; give --cdac-record or --comparator-record")
        return compared_blocks(arguments)

    given = [path for path in (arguments.record_before, getattr(arguments, "record_after", None)) if path is not None]
    if len(given) == 2:
        parser.error("--record is given twice, before and after the stage; give it once")
    source = given[0] if given else str(record.DEFAULT)
    try:
        design = record.load(source)
        if arguments.command == "compare":
            return compared(design, source, arguments)
        if arguments.command == "netlist":
            paths = netlist.write(design, arguments.out)
            for name, (module, _) in BLOCKS.items():
                block = READERS[name].load_record(getattr(arguments, f"{name}_record"))
                paths.append(module.write(block, arguments.out))
        else:
            paths = vtc.write(design, arguments.out)
    except (record.RecordError, devices.SizeError, ValueError) as error:
        print(f"tisko {arguments.command}: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


def compared(design, source, arguments):
    if arguments.workers < 1:
        print("tisko compare: --workers must be at least 1", file=sys.stderr)
        return 2
    try:
        lines, failures = compare.compare(design, arguments.values, arguments.predicted, arguments.seeds, source,
                                          arguments.workers, arguments.limits)
    except compare.CompareError as error:
        print(f"tisko compare: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for failure in failures:
        print(f"tisko compare: {failure}", file=sys.stderr)
    return 1 if failures else 0


def compared_blocks(arguments):
    """The comparator first, because the CDAC's top-plate total takes its measured input capacitance."""
    if arguments.workers < 1:
        print("tisko compare-blocks: --workers must be at least 1", file=sys.stderr)
        return 2
    failures = []
    try:
        for name, reader in READERS.items():
            reader.load_record(getattr(arguments, f"{name}_record"))
            reader.load_predicted(getattr(arguments, f"{name}_predicted"))
        lines, found, measured = comparator.compare(arguments.comparator_record, arguments.comparator_predicted,
                                                    arguments.netlists, arguments.workers)
        print("\n".join(lines), flush=True)
        failures += found
        lines, found = cdac.compare(arguments.cdac_record, arguments.cdac_predicted, arguments.netlists,
                                    arguments.workers, comparator.input_ff(measured))
        print("\n".join(lines), flush=True)
        failures += found
    # MeasureError, a failed or unread bench, is a RuntimeError
    except (ValueError, RuntimeError) as error:
        failures.append(str(error))
    for failure in failures:
        print(f"tisko compare-blocks: {failure}", file=sys.stderr)
    return 1 if failures else 0


def tables(arguments, command):
    if arguments.jobs < 1:
        print("tisko tables: --jobs must be at least 1", file=sys.stderr)
        return 2
    try:
        if arguments.report:
            for path in report.write(arguments.out, arguments.report, command):
                print(f"wrote {path}")
        else:
            build.build(arguments.out, arguments.jobs, command, say=lambda line: print(line, flush=True))
    except (TableError, pdk.KitError, grid.GridError, ValueError) as error:
        print(f"tisko tables: {error}", file=sys.stderr)
        return 1
    return 0


def look_up(arguments):
    try:
        figures = lookup.lookup(arguments.device, arguments.process, arguments.temp, arguments.length, arguments.width,
                                fingers=arguments.fingers, vgs=arguments.vgs, gm_id=arguments.gm_id,
                                vds=arguments.vds, vsb=arguments.vsb, folder=arguments.tables)
    except (TableError, pdk.KitError, ValueError) as error:
        print(f"tisko lookup: {error}", file=sys.stderr)
        return 1
    for name in lookup.PRINTED:
        print(f"{name} = {figures[name]:.6g} {lookup.UNITS[name]}")
    return 0

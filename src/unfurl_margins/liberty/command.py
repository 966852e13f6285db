"""The unfurl lib command"""

import argparse
import time
from pathlib import Path

from .parse import parse_file, parse_text
from .tree import Group, LibertyError, decimal
from .write import write, write_file


def _read(path):
    # Parse one input and say how long it took
    start = time.perf_counter()
    library = parse_file(path)
    cells = len(library.groups("cell"))
    print(f"lib: read {path} ({cells} cells) in {time.perf_counter() - start:.1f} s", flush=True)
    return library


def _write(library, output):
    # Write the result only after every step has passed
    output = Path(output)
    if not output.parent.is_dir():
        raise LibertyError(f"the folder of {output} does not exist")
    write_file(library, output)
    print(f"lib: wrote {output} ({len(library.groups('cell'))} cells)")


def command_check(arguments):
    failed = []
    for path in arguments.files:
        start = time.perf_counter()

        # Parse, write, parse the output and write it again
        try:
            tree = parse_file(path)
            first = write(tree)
            again = parse_text(first, f"{path} (first write)")
            second = write(again)
        except LibertyError as error:
            print(f"lib check: FAIL {error}")
            failed.append(path)
            continue

        # Compare the trees and the texts
        if again != tree:
            print(f"lib check: FAIL {path}: the written text parses into another tree")
            failed.append(path)
        elif second != first:
            print(f"lib check: FAIL {path}: the second write differs from the first")
            failed.append(path)
        else:
            seconds = time.perf_counter() - start
            print(f"lib check: {path} round trip holds ({len(tree.groups('cell'))} cells, {seconds:.1f} s)", flush=True)
    if failed:
        raise SystemExit(f"lib check: FAIL {len(failed)} of {len(arguments.files)} files")
    print(f"lib check: the round trip holds on all {len(arguments.files)} files")


def command_edit(arguments):
    from .edit import remove_at, set_at

    if not arguments.edits:
        raise LibertyError("edit needs at least one --set or --remove")
    library = _read(arguments.input)

    # Apply the edits in the order given
    for action, path, *value in arguments.edits:
        if action == "set":
            set_at(library, path, value[0])
            print(f"lib edit: set {path} to {value[0]}")
        else:
            remove_at(library, path)
            print(f"lib edit: removed {path}")
    _write(library, arguments.output)


def command_subset(arguments):
    from .subset import subset

    library = _read(arguments.input)
    kept = subset(library, arguments.cells)
    templates = [item.name for item in kept.items if type(item) is Group and item.kind.endswith("_template")]
    print(f"lib subset: kept {len(kept.groups('cell'))} cells and {len(templates)} templates ({', '.join(templates)})")
    _write(kept, arguments.output)


def command_merge(arguments):
    from .merge import merge

    libraries = [_read(path) for path in arguments.inputs]
    merged = merge(libraries, arguments.name)
    _write(merged, arguments.output)


def _load_unit(text):
    # Split a capacitive load unit such as 1,ff into its scale and unit
    parts = [part.strip() for part in text.split(",")]
    if len(parts) != 2 or not parts[0] or not parts[1]:
        raise LibertyError(f"capacitive load unit {text!r} is not SCALE,UNIT such as 1,ff")
    return parts[0], parts[1]


def command_scale(arguments):
    from .header import capacitive_load_unit_of, time_unit_of
    from .scale import convert_units, derate

    converting = arguments.time_unit or arguments.capacitive_load_unit
    derating = arguments.temperature is not None or arguments.pair is not None
    if not (converting or derating):
        raise LibertyError("scale needs --time-unit, --capacitive-load-unit, or --temperature with --pair")
    if derating and (arguments.temperature is None or arguments.pair is None or arguments.name is None):
        raise LibertyError("derating needs --temperature, --pair and --name together")
    library = _read(arguments.input)

    # Derate to the target temperature first
    if derating:
        other = _read(arguments.pair)
        library, report = derate(library, other, arguments.temperature, arguments.name, arguments.cells or None)
        print(f"lib scale: derated {len(library.groups('cell'))} cells to {arguments.temperature:g} C")
        for point in report.points:
            print(f"lib scale: extrapolated {point}")
        for text in report.one_sided:
            print(f"lib scale: kept as the first input has it, {text}")
        if report.extrapolated:
            print(f"lib scale: EXTRAPOLATED {report.summary()}")

    # Convert the units
    if converting:
        load_unit = _load_unit(arguments.capacitive_load_unit) if arguments.capacitive_load_unit else None
        library = convert_units(library, time_unit=arguments.time_unit, capacitive_load_unit=load_unit)
        time_unit, _ = time_unit_of(library)
        capacitive_load_unit, _ = capacitive_load_unit_of(library)
        print(f"lib scale: time_unit is {time_unit}, capacitive_load_unit ({', '.join(capacitive_load_unit.args)})")
    _write(library, arguments.output)


class _Edit(argparse.Action):
    """Collect --set and --remove in the order given on the command line."""

    def __call__(self, parser, namespace, values, option_string=None):
        edits = getattr(namespace, self.dest) or []
        edits.append((self.const, *values))
        setattr(namespace, self.dest, edits)


def _temperature(text):
    # Keep the temperature's text exact, so that 30 is written as 30
    try:
        value = decimal(text.strip(), "temperature")
    except LibertyError as error:
        raise argparse.ArgumentTypeError(error.reason) from None
    if value is None:
        raise argparse.ArgumentTypeError(f"{text!r} is not a temperature in C")
    return value


def add_commands(commands):
    """Add `unfurl lib` and its operations to the command parser."""
    lib = commands.add_parser("lib", help="round trip, edit, subset, merge and scale Liberty files")
    operations = lib.add_subparsers(dest="operation", required=True)

    check = operations.add_parser("check", help="parse and write each file twice and compare")
    check.add_argument("files", nargs="+")
    check.set_defaults(handler=command_check)

    edit = operations.add_parser("edit", help="set or remove attributes and groups by path")
    edit.add_argument("input")
    edit.add_argument("-o", "--output", required=True)
    edit.add_argument("--set", nargs=2, action=_Edit, const="set", dest="edits", metavar=("PATH", "VALUE"))
    edit.add_argument("--remove", nargs=1, action=_Edit, const="remove", dest="edits", metavar="PATH")
    edit.set_defaults(handler=command_edit)

    subset = operations.add_parser("subset", help="keep the named cells with the header and the templates they use")
    subset.add_argument("input")
    subset.add_argument("cells", nargs="+")
    subset.add_argument("-o", "--output", required=True)
    subset.set_defaults(handler=command_subset)

    merge = operations.add_parser("merge", help="join the libraries of one corner")
    merge.add_argument("inputs", nargs="+")
    merge.add_argument("--name", required=True, help="library name of the output")
    merge.add_argument("-o", "--output", required=True)
    merge.set_defaults(handler=command_merge)

    scale = operations.add_parser("scale", help="convert units, or derate to another temperature")
    scale.add_argument("input")
    scale.add_argument("-o", "--output", required=True)
    scale.add_argument("--time-unit", help="1ps, 10ps, 100ps or 1ns")
    scale.add_argument("--capacitive-load-unit", help="SCALE,UNIT such as 1,ff")
    scale.add_argument("--temperature", type=_temperature, help="target temperature in C")
    scale.add_argument("--pair", help="library of the same process and voltage at another temperature")
    scale.add_argument("--name", help="library name of the derated output")
    scale.add_argument("--cell", action="append", dest="cells", help="derate only this cell (repeatable)")
    scale.set_defaults(handler=command_scale)

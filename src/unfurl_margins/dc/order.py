"""Pin-order check"""

import math
from pathlib import Path

from ..cells.catalogue import side_phrase, side_text
from ..liberty.tree import unquote
from ..reading import read_json
from ..results import is_level

ORDER = ("vol", "vil", "vm", "vih", "voh")


class OrderError(RuntimeError):
    """A library or result that the pin-order check can't read."""


def order_failures(where, levels):
    """Return a line for each neighbouring pair that breaks VOL < VIL < VM < VIH < VOH."""
    missing = [name for name in ORDER if levels.get(name) is None]
    if missing:
        raise OrderError(f"{where}: no {', '.join(missing)}")
    failures = []
    for lower, upper in zip(ORDER, ORDER[1:]):
        if not float(levels[lower]) < float(levels[upper]):
            failures.append(
                f"{where}: {lower.upper()} = {float(levels[lower]):.6f} V is not below"
                f" {upper.upper()} = {float(levels[upper]):.6f} V"
            )
    return failures


def _text(group, name, where):
    """Return a simple attribute's source text, or None when it is absent."""
    try:
        return group.get(name)
    except KeyError as error:
        # The tree refuses an attribute given twice rather than pick one
        raise OrderError(f"{where}: {error.args[0]}") from error


def _number(group, name, where):
    text = _text(group, name, where)
    if text is None:
        raise OrderError(f"{where}: no {name}")
    try:
        value = float(text)
    except ValueError as error:
        raise OrderError(f"{where}: {name} is not a number") from error
    if not math.isfinite(value):
        raise OrderError(f"{where}: {name} is {text}, not a finite number")
    return value


def _voltage_group(library, kind, name, where):
    """Return the one library group of a kind that a pin names."""
    try:
        group = library.find(kind, unquote(name))
    except KeyError as error:
        raise OrderError(f"{where}: {error.args[0]}") from error
    if group is None:
        raise OrderError(f"{where}: {kind} {name} is not defined")
    return group


def refuse_repeats(where, kind, names):
    """Fail when a name appears more than once."""
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise OrderError(f"{where}: {kind} {', '.join(repeated)} is given more than once")


def check_library(project, library_path):
    """Check every pin of every cell of a written library against its dc.json."""
    from ..liberty import LibertyError, parse_file

    library_path = Path(library_path)
    if not library_path.is_file():
        raise OrderError(f"{library_path} does not exist")
    try:
        library = parse_file(library_path)
        corner = unquote(library.attribute("default_operating_conditions"))
    except (LibertyError, KeyError) as error:
        raise OrderError(f"{library_path}: {error}") from error
    cells = library.groups("cell")
    if not cells:
        raise OrderError(f"{library_path}: no cell")

    # Refuse a cell or pin given twice, which would be judged against one dc.json
    refuse_repeats(library_path, "cell", [cell.name for cell in cells])
    for cell in cells:
        refuse_repeats(f"{library_path}: cell {cell.name}", "pin", [pin.name for pin in cell.groups("pin")])

    failures = []
    for cell in cells:
        dc_path = Path(project.root) / "build" / "runs" / corner / cell.name / "dc.json"
        if not dc_path.is_file():
            raise OrderError(f"{dc_path} does not exist")
        dc = read_json(dc_path, OrderError, "a dc result")
        try:
            pins = dc["pins"]

            # Read every figure of every sweep before judging any
            for entry in pins.values():
                for vector in entry["vectors"]:
                    side_text(vector["side"])
                    if not isinstance(vector["output"], str):
                        raise TypeError(f"output {vector['output']!r} is not a pin name")
                    for name in ORDER:
                        if not is_level(vector[name]):
                            raise ValueError(f"{name} is {vector[name]!r}, not a finite number")
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise OrderError(f"{dc_path}: not a dc result ({error})") from error
        if dc.get("cell") != cell.name or dc.get("corner") != corner:
            raise OrderError(f"{dc_path} holds {dc.get('cell')} at {dc.get('corner')}, not {cell.name} at {corner}")

        # Read the output levels
        outputs = {}
        for pin in cell.groups("pin"):
            where = f"{cell.name} {pin.name}"

            # Compare the direction without quotes, which the assembler and the kit write
            if unquote(_text(pin, "direction", where) or "") == "output":
                name = _text(pin, "output_voltage", where)
                if name is None:
                    raise OrderError(f"{where}: no output_voltage")
                group = _voltage_group(library, "output_voltage", name, where)
                outputs[pin.name] = (_number(group, "vol", where), _number(group, "voh", where))
        if not outputs:
            raise OrderError(f"{cell.name}: no output pin")

        # Check each input against each sweep that it drives
        checked = 0
        for pin in cell.groups("pin"):
            where = f"{cell.name} {pin.name}"
            if unquote(_text(pin, "direction", where) or "") != "input":
                continue
            name = _text(pin, "input_voltage", where)
            if name is None:
                raise OrderError(f"{where}: no input_voltage")
            group = _voltage_group(library, "input_voltage", name, where)
            vil, vih = _number(group, "vil", where), _number(group, "vih", where)
            if pin.name not in pins:
                raise OrderError(f"{dc_path}: no pin {pin.name}")
            for vector in pins[pin.name]["vectors"]:
                output = vector.get("output")
                if output not in outputs:
                    raise OrderError(f"{where}: sweep drives {output}, which the Liberty lacks")
                vol, voh = outputs[output]
                label = f"{where}{side_phrase(vector['side'])}"
                failures += order_failures(f"{label} liberty", {"vol": vol, "vil": vil, "vm": vector["vm"], "vih": vih, "voh": voh})
                failures += order_failures(f"{label} sweep", vector)
                checked += 1
        if not checked:
            raise OrderError(f"{cell.name}: no input pin to check")
    return failures

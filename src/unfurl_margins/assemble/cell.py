"""Cell Liberty assembly"""

from decimal import ROUND_CEILING, ROUND_FLOOR, Decimal, InvalidOperation
from pathlib import Path

from ..cells.catalogue import POWER_PINS, CatalogueError
from ..liberty import Attribute, Complex, Group, LibertyError, read_header, write_file
from ..liberty.header import header_of
from ..liberty.limits import slew_limit_misses
from ..reading import read_json
from ..results import is_level
from .timing import (
    LibraryUnits,
    TimingError,
    capacitance_attributes,
    max_capacitance,
    quoted,
    read_arcs,
    read_cap,
    templates,
    timing_group,
)

# Header attributes taken from the corner's kit header, in this order
HEADER_SIMPLE = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "leakage_power_unit",
    "current_unit",
    "pulling_resistance_unit",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "default_max_transition",
)
HEADER_COMPLEX = ("technology", "capacitive_load_unit")
LEVEL_DIGITS = 6

# Bias pins that each rail's pg_pin names, as the kit's cells do
RELATED_BIAS = {"VGND": "VNB", "VPWR": "VPB"}


class AssemblyError(RuntimeError):
    """A cell whose Liberty can't be written from its results."""


def library_name(family, corner):
    return f"unfurl_{family}__{corner.name}"


def header_group(family, corner):
    """Build the library header from the corner's kit header."""
    header = read_header(corner.header_path())
    kit = header.library
    library = Group("library", [quoted(library_name(family, corner))], [])

    # Copy units, thresholds, slew derate and slew limit
    for name in HEADER_COMPLEX:
        found = [item for item in kit.items if isinstance(item, Complex) and item.name == name]
        if len(found) != 1:
            raise AssemblyError(f"{corner.header_path()}: expected one {name}, found {len(found)}")
        library.items.append(found[0])
    for name in HEADER_SIMPLE:
        try:
            library.items.append(Attribute(name, kit.attribute(name)))
        except KeyError as error:
            raise AssemblyError(f"{corner.header_path()}: no {name}") from error

    # Take the operating conditions of the kit, or write the corner's own
    if corner.own_conditions:
        conditions_name = corner.name
        process = header.operating_conditions.attribute("process")
        conditions = Group(
            "operating_conditions",
            [quoted(corner.name)],
            [
                Attribute("voltage", f"{corner.vdd:g}"),
                Attribute("process", process),
                Attribute("temperature", f"{corner.temp:g}"),
                Attribute("tree_type", quoted("balanced_tree")),
            ],
        )
        nominal = (process, f"{corner.vdd:g}", f"{corner.temp:g}")
    else:
        conditions = header.operating_conditions
        conditions_name = header.default_operating_conditions
        nominal = (kit.attribute("nom_process"), kit.attribute("nom_voltage"), kit.attribute("nom_temperature"))
        if abs(float(nominal[1]) - corner.vdd) > 1e-9 or abs(float(nominal[2]) - corner.temp) > 1e-9:
            raise AssemblyError(
                f"{corner.header_path()}: nom_voltage {nominal[1]} and nom_temperature {nominal[2]}"
                f" do not match corner {corner.name}"
            )
    library.items.append(Attribute("nom_process", nominal[0]))
    library.items.append(Attribute("nom_voltage", nominal[1]))
    library.items.append(Attribute("nom_temperature", nominal[2]))
    library.items.append(Attribute("default_operating_conditions", quoted(conditions_name)))
    library.items.append(conditions)

    # Name each rail's voltage
    for rail in ("VGND", "VNB", "VPB", "VPWR"):
        level = corner.vdd if rail in ("VPB", "VPWR") else 0.0
        library.items.append(Complex("voltage_map", [quoted(rail), f"{level:g}"]))
    return library


def _check_levels(entries, names):
    # Refuse a level that is not a finite number
    for pin, entry in entries.items():
        for name in names:
            value = entry[name]
            if not is_level(value):
                raise ValueError(f"{name} of {pin} is {value!r}, not a finite number")


def read_dc(path):
    """Read a dc.json and fail on a missing file, key or level."""
    path = Path(path)
    if not path.is_file():
        raise AssemblyError(f"{path} does not exist; run the dc job first")
    data = read_json(path, AssemblyError, "a dc result")
    try:
        _check_levels(data["pins"], ("vil", "vih"))
        _check_levels(data["outputs"], ("vol", "voh"))
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise AssemblyError(f"{path}: not a dc result ({error})") from error
    return data


def conservative(level, value, digits=LEVEL_DIGITS):
    """Print a noise level rounded towards the narrower margin.

    VIL and VOH round down and VIH and VOL round up, so that rounding never
    widens NML or NMH. The shortest text of the float is rounded, so that a
    level of exactly 0.7 V is not taken as 0.69999... V.
    """
    direction = {"vil": ROUND_FLOOR, "voh": ROUND_FLOOR, "vih": ROUND_CEILING, "vol": ROUND_CEILING}[level]
    step = Decimal(1).scaleb(-digits)
    try:
        rounded = Decimal(repr(float(value))).quantize(step, rounding=direction)
    except InvalidOperation:
        raise AssemblyError(f"{level} of {value!r} V has more digits than a level can be written with") from None

    # Drop the sign of a level that rounds to zero from below
    return str(abs(rounded) if rounded == 0 else rounded)


def voltage_group(kind, name, pair, vdd):
    """Build one input_voltage or output_voltage group from its two levels."""
    prefix = {"input_voltage": "vi", "output_voltage": "vo"}[kind]
    items = [Attribute(level, conservative(level, value)) for level, value in pair]
    items += [Attribute(f"{prefix}min", "0"), Attribute(f"{prefix}max", f"{vdd:g}")]
    return Group(kind, [quoted(name)], items)


def cell_group(cell, corner, dc, library, arcs=(), capacitances=None, units=None):
    """Build the cell group and add its voltage groups to the library.

    The arcs add timing groups and max_capacitance to their outputs, and the
    capacitances, each input's rise and fall value in farads, add pin
    capacitance. Both are written in the library units that units gives.
    """
    if dc.get("cell") != cell.name or dc.get("corner") != corner.name:
        raise AssemblyError(f"dc result holds {dc.get('cell')} at {dc.get('corner')}, not {cell.name} at {corner.name}")

    # Keep every digit of the catalogue's area
    group = Group("cell", [quoted(cell.name)], [Attribute("area", repr(float(cell.area())))])

    # Add the supply pins
    for name in sorted(POWER_PINS):
        pg_type, voltage = POWER_PINS[name]
        items = [Attribute("pg_type", quoted(pg_type))]
        if name in RELATED_BIAS:
            items.append(Attribute("related_bias_pin", quoted(RELATED_BIAS[name])))
        else:
            items.append(Attribute("physical_connection", quoted("device_layer")))
        items.append(Attribute("voltage_name", quoted(voltage)))
        group.items.append(Group("pg_pin", [quoted(name)], items))

    # Add the signal pins with their noise levels
    for pin in sorted(cell.pins.values(), key=lambda pin: pin.name):
        voltage_name = f"{cell.name}__{pin.name}"
        items = [Attribute("direction", quoted(pin.direction))]
        driven = []
        if pin.direction == "input":
            levels = dc["pins"].get(pin.name)
            if levels is None:
                raise AssemblyError(f"dc result of {cell.name} has no input {pin.name}")
            if capacitances is not None:
                items += capacitance_attributes(capacitances[pin.name], units)
            items.append(Attribute("input_voltage", quoted(voltage_name)))
            pair = (("vil", levels["vil"]), ("vih", levels["vih"]))
            library.items.append(voltage_group("input_voltage", voltage_name, pair, corner.vdd))
        else:
            levels = dc["outputs"].get(pin.name)
            if levels is None:
                raise AssemblyError(f"dc result of {cell.name} has no output {pin.name}")
            if not pin.function:
                raise AssemblyError(f"{cell.name} output {pin.name} has no function")
            items.append(Attribute("function", quoted(pin.function)))
            driven = [arc for arc in arcs if arc.output == pin.name]
            if driven:
                items.append(max_capacitance(driven, units))
            items.append(Attribute("output_voltage", quoted(voltage_name)))
            pair = (("vol", levels["vol"]), ("voh", levels["voh"]))
            library.items.append(voltage_group("output_voltage", voltage_name, pair, corner.vdd))
        items.append(Attribute("related_ground_pin", quoted("VGND")))
        items.append(Attribute("related_power_pin", quoted("VPWR")))

        # Add an output's arcs, by related pin
        items += [timing_group(arc, units) for arc in driven]
        group.items.append(Group("pin", [quoted(pin.name)], items))
    return group


def library_units(library, corner):
    """Read the time and capacitance units of the header being written."""
    try:
        header = header_of(library, corner.header_path())
        return LibraryUnits.from_header(header)
    except (LibertyError, TimingError) as error:
        raise AssemblyError(str(error)) from error


def assemble_cell(project, cell, corner, dc_path, output, tran_paths=(), cap_path=None):
    """Write build/cells/CORNER/CELL.lib from the cell's results.

    tran_paths name the cell's arc files, tran_PIN_OUTPUT.json, and cap_path
    its cap.json. Without them the cell carries its noise levels only, and
    the file is the same as before timing was written.
    """
    try:
        supply = corner.supply
    except CatalogueError as error:
        raise AssemblyError(str(error)) from error
    if cell.supply != supply:
        raise AssemblyError(f"cell {cell.name} ({cell.supply}) can't be assembled at {corner.name} ({supply})")
    dc = read_dc(dc_path)

    # Read the arcs and the pin capacitance
    try:
        arcs = read_arcs(tran_paths, cell, corner)
        capacitances = None if cap_path is None else read_cap(cap_path, cell, corner)
    except TimingError as error:
        raise AssemblyError(str(error)) from error

    try:
        library = header_group(cell.family, corner)
    except CatalogueError as error:
        raise AssemblyError(str(error)) from error
    units = library_units(library, corner) if arcs or capacitances is not None else None

    # Place the templates before the cell's voltage groups
    library.items += templates(arcs)
    library.items.append(cell_group(cell, corner, dc, library, arcs, capacitances, units))

    # Refuse a slew index that ends below the slew limit, which STA would extrapolate to
    misses = slew_limit_misses(library)
    if misses:
        raise AssemblyError(
            f"{corner.name}: {misses[0].message()}; {len(misses)} tables miss."
            " Extend the arc's slew grid to the header's default_max_transition"
        )
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    write_file(library, output)
    return output

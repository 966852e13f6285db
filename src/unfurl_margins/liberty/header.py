"""Liberty header reading"""

from dataclasses import dataclass
from fractions import Fraction

from .parse import parse_until, read_text
from .tree import Complex, Group, LibertyError, decimal, unquote

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

NOMINALS = ("slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature")

# Liberty's time units, in seconds
TIME_UNITS = {
    "1ps": Fraction(1, 10**12),
    "10ps": Fraction(1, 10**11),
    "100ps": Fraction(1, 10**10),
    "1ns": Fraction(1, 10**9),
}

# Liberty's capacitive load units, in farads, which the attribute's scale multiplies
CAPACITANCE_UNITS = {"ff": Fraction(1, 10**15), "pf": Fraction(1, 10**12)}


@dataclass
class Header:
    """The units, thresholds and nominal conditions of one library.

    Units keep their text without quotes, such as `1ns`. The capacitive load unit is
    written the same way, such as `1pf`, from the two arguments of its complex attribute.
    The time and capacitive load units also come as exact sizes in seconds and farads,
    which every other module takes rather than reading the texts again.
    """

    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: str
    time_unit_seconds: Fraction
    capacitive_load_unit_farads: Fraction
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    default_operating_conditions: str
    operating_conditions: Group
    library: Group


# Units


def _plain(value):
    # Write a decimal without an exponent or trailing zeros, exactly
    text = f"{value:f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def time_unit_size(text):
    """Return the size in seconds of a time_unit value, such as `"1ns"`, with or without its quotes.

    A unit other than Liberty's 1ps, 10ps, 100ps and 1ns raises LibertyError.
    """
    unit = unquote(text) if isinstance(text, str) else None
    if unit not in TIME_UNITS:
        raise LibertyError(f"time_unit {text} is not one of {', '.join(TIME_UNITS)}")
    return TIME_UNITS[unit]


def capacitive_load_unit_size(scale, unit):
    """Return the size in farads of a capacitive_load_unit's two arguments, such as `1.0` and `"pf"`.

    The scale is a number above zero and the unit ff or pf, in either case and with or
    without quotes. Anything else raises LibertyError.
    """
    value = decimal(scale, "capacitive_load_unit scale") if isinstance(scale, str) else None
    name = unquote(unit).lower() if isinstance(unit, str) else None
    if value is None or value <= 0 or name not in CAPACITANCE_UNITS:
        raise LibertyError(f"capacitive_load_unit ({scale}, {unit}) is not a scale above zero and a unit of ff or pf")
    return Fraction(value) * CAPACITANCE_UNITS[name]


def time_unit_of(library):
    """Return the time_unit text of a library group and its size in seconds."""
    try:
        text = library.get("time_unit")
    except KeyError as error:
        raise LibertyError(error.args[0]) from None
    if text is None:
        raise LibertyError("library attribute time_unit is missing")
    return text, time_unit_size(text)


def capacitive_load_unit_of(library):
    """Return the capacitive_load_unit attribute of a library group and its size in farads."""
    found = [item for item in library.items if type(item) is Complex and item.name == "capacitive_load_unit"]
    if len(found) != 1:
        raise LibertyError(f"library attribute capacitive_load_unit is given {len(found)} times, not once")
    args = found[0].args
    if len(args) != 2:
        raise LibertyError(f"capacitive_load_unit ({', '.join(args)}) is not a scale and a unit")
    return found[0], capacitive_load_unit_size(*args)


def _units(library, path):
    # Read the time and capacitive load units, naming the file
    try:
        _, time = time_unit_of(library)
        load_unit, capacitance = capacitive_load_unit_of(library)
    except LibertyError as error:
        raise LibertyError(error.reason, str(path)) from None

    # Write the load unit as its scale and unit, such as 1pf
    scale, unit = load_unit.args
    return {
        "capacitive_load_unit": f"{_plain(decimal(scale))}{unquote(unit)}",
        "time_unit_seconds": time,
        "capacitive_load_unit_farads": capacitance,
    }


# Header


def _text(library, name, path):
    # Read one simple attribute of the library group
    try:
        value = library.get(name)
    except KeyError as error:
        raise LibertyError(error.args[0], str(path)) from None
    if value is None:
        raise LibertyError(f"library attribute {name} is missing", str(path))
    return value


def _decimal(text, what, path):
    # Read a number, naming the file when a float can't hold it
    try:
        return decimal(text, what)
    except LibertyError as error:
        raise LibertyError(error.reason, str(path)) from None


def _number(library, name, path):
    # Read one attribute as a number
    text = _text(library, name, path)
    value = _decimal(text, f"library attribute {name}", path)
    if value is None:
        raise LibertyError(f"library attribute {name} is {text}, not a number", str(path))
    return float(value)


def _check_limits(values, path):
    # Refuse thresholds that no bench can measure between
    for name in THRESHOLDS:
        if not 0 < values[name] < 100:
            raise LibertyError(f"library attribute {name} is {values[name]}, outside 0 to 100 percent", str(path))
    for edge in ("rise", "fall"):
        lower = f"slew_lower_threshold_pct_{edge}"
        upper = f"slew_upper_threshold_pct_{edge}"
        if values[lower] >= values[upper]:
            raise LibertyError(f"{lower} ({values[lower]}) is not below {upper} ({values[upper]})", str(path))
    if values["slew_derate_from_library"] <= 0:
        raise LibertyError(
            f"library attribute slew_derate_from_library is {values['slew_derate_from_library']}, not above zero",
            str(path),
        )


def header_of(library, path="<tree>"):
    """Read the header fields of a library group, with or without its cells."""
    if library.kind != "library":
        raise LibertyError(f"the top group is {library.kind}, not library", str(path))

    # Strip the cells
    head = Group(library.kind, list(library.args), [item for item in library.items if not (type(item) is Group and item.kind == "cell")])

    # Read units and numbers
    values = {name: unquote(_text(head, name, path)) for name in UNITS}
    values.update(_units(head, path))
    for name in THRESHOLDS + NOMINALS:
        values[name] = _number(head, name, path)
    _check_limits(values, path)

    # Find the default operating conditions
    default = unquote(_text(head, "default_operating_conditions", path))
    try:
        conditions = head.group("operating_conditions", default)
    except KeyError as error:
        raise LibertyError(error.args[0], str(path)) from None

    return Header(
        **values,
        default_operating_conditions=default,
        operating_conditions=conditions,
        library=head,
    )


def read_header(path):
    """Read the header of a Liberty file, parsing only the text before its first cell."""
    library = parse_until(read_text(path), "cell", str(path))
    return header_of(library, path)

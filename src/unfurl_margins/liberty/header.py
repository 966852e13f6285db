"""Liberty header reading"""

from dataclasses import dataclass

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


@dataclass
class Header:
    """The units, thresholds and nominal conditions of one library.

    Units keep their text without quotes, such as `1ns`. The capacitive load unit is
    written the same way, such as `1pf`, from the two arguments of its complex attribute.
    """

    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: str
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


def _plain(value):
    # Write a decimal without an exponent or trailing zeros, exactly
    text = f"{value:f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def _capacitive_load_unit(library, path):
    # Join the scale and unit of the complex attribute
    found = [item for item in library.items if type(item) is Complex and item.name == "capacitive_load_unit"]
    if len(found) != 1:
        raise LibertyError(f"library attribute capacitive_load_unit is given {len(found)} times, not once", str(path))
    args = found[0].args
    scale = _decimal(args[0], "capacitive_load_unit scale", path) if len(args) == 2 else None
    if scale is None or scale <= 0:
        raise LibertyError(f"capacitive_load_unit ({', '.join(args)}) is not a scale and a unit", str(path))
    return f"{_plain(scale)}{unquote(args[1])}"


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
    values["capacitive_load_unit"] = _capacitive_load_unit(head, path)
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

"""Liberty unit conversion and temperature derating"""

import math
import numbers
import re
from dataclasses import dataclass, field
from decimal import Context, Decimal, DivisionByZero, Inexact, InvalidOperation, Overflow

from .header import (
    THRESHOLDS,
    UNITS,
    capacitive_load_unit_of,
    capacitive_load_unit_size,
    time_unit_of,
    time_unit_size,
)
from .lexicon import is_argument
from .table import TEMPLATE_KINDS, interpolate, is_table, read_table, read_templates, table_variables, variables_of
from .tree import Attribute, Complex, Group, LibertyError, copy_node, decimal, unquote

TIME = "time"
CAPACITANCE = "capacitance"
NO_UNIT = "no unit"

# Simple attributes that carry time or capacitance
ATTRIBUTE_UNITS = {
    "max_transition": TIME,
    "min_transition": TIME,
    "default_max_transition": TIME,
    "min_pulse_width_high": TIME,
    "min_pulse_width_low": TIME,
    "capacitance": CAPACITANCE,
    "rise_capacitance": CAPACITANCE,
    "fall_capacitance": CAPACITANCE,
    "max_capacitance": CAPACITANCE,
    "min_capacitance": CAPACITANCE,
    "default_input_pin_cap": CAPACITANCE,
    "default_output_pin_cap": CAPACITANCE,
    "default_inout_pin_cap": CAPACITANCE,
    "default_max_capacitance": CAPACITANCE,
}

# Numeric simple attributes of the hd files and the project's own files that carry neither
PLAIN_ATTRIBUTES = frozenset(
    THRESHOLDS
    + (
        "slew_derate_from_library",
        "nom_process",
        "nom_voltage",
        "nom_temperature",
        "revision",
        "default_cell_leakage_power",
        "default_leakage_power_density",
        "default_fanout_load",
        "process",
        "voltage",
        "temperature",
        "resistance",
        "slope",
        "area",
        "cell_leakage_power",
        "violation_delay_degrade_pct",
        "vil",
        "vih",
        "vimin",
        "vimax",
        "vol",
        "voh",
        "vomin",
        "vomax",
    )
)

# Numeric simple attributes that carry neither unit in one kind of group only
PLAIN_GROUP_ATTRIBUTES = frozenset({("leakage_power", "value")})

# Complex attributes whose numbers carry a unit, and those whose numbers carry neither
COMPLEX_UNITS = {"rise_capacitance_range": CAPACITANCE, "fall_capacitance_range": CAPACITANCE}
PLAIN_COMPLEX = frozenset({"voltage_map", "fanout_length", "input_voltage_range", "output_voltage_range"})

# Table kinds by the unit of their values. Internal energy is capacitance times voltage squared.
TABLE_UNITS = {
    "cell_rise": TIME,
    "cell_fall": TIME,
    "rise_transition": TIME,
    "fall_transition": TIME,
    "rise_constraint": TIME,
    "fall_constraint": TIME,
    "retaining_rise": TIME,
    "retaining_fall": TIME,
    "retain_rise_slew": TIME,
    "retain_fall_slew": TIME,
    "normalized_driver_waveform": TIME,
    "rise_power": CAPACITANCE,
    "fall_power": CAPACITANCE,
    "power": CAPACITANCE,
}

# Template variables by the unit of their index
VARIABLE_UNITS = {
    "input_net_transition": TIME,
    "related_pin_transition": TIME,
    "constrained_pin_transition": TIME,
    "input_transition_time": TIME,
    "time": TIME,
    "total_output_net_capacitance": CAPACITANCE,
    "related_out_total_output_net_capacitance": CAPACITANCE,
    "normalized_voltage": NO_UNIT,
}

INDICES = ("index_1", "index_2", "index_3")

# Exact decimal arithmetic, which raises rather than rounds
_EXACT = Context(prec=200, Emax=10**6, Emin=-(10**6), traps=[Inexact, InvalidOperation, DivisionByZero, Overflow])

_NUMBER = re.compile(
    r"(?P<sign>[+-]?)(?P<whole>[0-9]*)(?P<point>\.?)(?P<fraction>[0-9]*)(?:(?P<e>[eE])(?P<exponent>[+-]?[0-9]+))?"
)
_SEPARATOR = re.compile(r"(\s*,\s*)")
_PADDING = re.compile(r"(\s*)(.*?)(\s*)", re.DOTALL)


def _quoted_like(original, text):
    # Quote a new text as the original was quoted
    return f'"{text}"' if original.startswith('"') else text


def _show(value):
    # Print a decimal without an exponent
    return f"{value:f}"


@dataclass(frozen=True)
class Factor:
    """An exact factor, a ratio of two whole numbers times a power of ten."""

    power: int
    numerator: int
    denominator: int

    @classmethod
    def of(cls, fraction):
        """Split a Fraction into its power of ten and the ratio that is left."""
        numerator, denominator, power = fraction.numerator, fraction.denominator, 0
        while numerator % 10 == 0:
            numerator //= 10
            power += 1
        while denominator % 10 == 0:
            denominator //= 10
            power -= 1
        return cls(power, numerator, denominator)

    def __str__(self):
        text = f"1e{self.power}"
        if self.numerator != 1:
            text += f" * {self.numerator}"
        if self.denominator != 1:
            text += f" / {self.denominator}"
        return text


def _places(value, places):
    # Keep the count of digits after the point where the value and the precision allow it
    try:
        return _EXACT.quantize(value, Decimal(1).scaleb(-places))
    except (Inexact, InvalidOperation):
        return value


def scale_number(text, factor, where):
    """Multiply one number's source text by an exact factor, keeping its form.

    The digits after the point keep their count where the product allows it, and a
    number with an exponent keeps its mantissa and gets a new exponent when the
    factor is a power of ten. A product that is not exact is refused.
    """
    match = _NUMBER.fullmatch(text)
    if match is None or decimal(text, where) is None:
        raise LibertyError(f"{where}: {text!r} is not a number")
    whole, point, fraction = match["whole"], match["point"], match["fraction"]
    mantissa = Decimal(whole + point + fraction)

    # Shift by the power of ten, into the exponent where there is one
    try:
        if match["e"]:
            value = mantissa
        else:
            value = _EXACT.scaleb(mantissa, factor.power)
        value = _EXACT.divide(_EXACT.multiply(value, factor.numerator), factor.denominator)
    except Inexact:
        raise LibertyError(f"{where}: {text} times {factor} is not exact") from None
    result = _show(_places(value, len(fraction)))

    # Keep the form of the source
    if not whole and result.startswith("0."):
        result = result[1:]
    if point and "." not in result:
        result += "."
    if match["e"]:
        # Python's int refuses a text of over 4300 digits, and an exponent of leading zeros can be longer
        exponent = int(Decimal(match["exponent"])) + factor.power
        digits = len(match["exponent"].lstrip("+-"))
        sign = "-" if exponent < 0 else ("+" if match["exponent"][0] in "+-" else "")
        result += f"{match['e']}{sign}{abs(exponent):0{digits}d}"
    result = match["sign"] + result

    # Refuse a product that a float can't hold
    decimal(result, f"{where}: {text} times {factor}")
    return result


def scale_list(text, factor, where):
    """Multiply every number of an argument, a bare number or a quoted list, by a factor.

    The commas and blanks around each number stand as they are. Each entry must be
    a number, and a factor of None leaves the text as it is once that is checked.
    """
    quoted = len(text) >= 2 and text[0] == '"' and text[-1] == '"'
    lead, body, trail = _PADDING.fullmatch(text[1:-1] if quoted else text).groups()
    pieces = _SEPARATOR.split(body)
    for position in range(0, len(pieces), 2):
        if decimal(pieces[position], f"{where}: entry {position // 2} of {text}") is None:
            raise LibertyError(f"{where}: entry {position // 2} of {text} is {pieces[position]!r}, not a number")
        if factor is not None:
            pieces[position] = scale_number(pieces[position], factor, where)
    if factor is None:
        return text
    inner = lead + "".join(pieces) + trail
    return f'"{inner}"' if quoted else inner


def _holds_numbers(arg, where):
    # Tell whether an argument is a number or a quoted list of numbers
    body = unquote(arg).strip()
    pieces = _SEPARATOR.split(body)[::2]
    found = [decimal(piece, f"{where}: entry {position} of {arg}") is not None for position, piece in enumerate(pieces)]
    return bool(body) and all(found)


def _library_unit(reader, library):
    # Read one unit of the library as the header reads it, naming the library
    try:
        return reader(library)
    except LibertyError as error:
        raise LibertyError(f"library ({library.name}): {error.reason}") from None


def _time_factor(library, time_unit):
    # Divide the old time unit by the new one
    if time_unit is None:
        return None, None
    new_size = time_unit_size(time_unit)
    old_text, old_size = _library_unit(time_unit_of, library)
    factor = old_size / new_size
    return (None if factor == 1 else Factor.of(factor)), _quoted_like(old_text, unquote(time_unit))


def _scale_text(scale):
    # Write the scale of a capacitive load unit as Liberty text, or None
    if isinstance(scale, bool):
        return None
    if isinstance(scale, float):
        return repr(scale) if math.isfinite(scale) else None
    if isinstance(scale, int):
        # Write an int through Decimal, because Python's str refuses an int of over 4300 digits
        return str(Decimal(scale))
    if isinstance(scale, Decimal):
        return str(scale)
    return scale if isinstance(scale, str) else None


def _capacitance_factor(library, capacitive_load_unit):
    # Divide the old capacitive load unit by the new one
    if capacitive_load_unit is None:
        return None, None
    try:
        scale, unit = capacitive_load_unit
    except (TypeError, ValueError):
        raise LibertyError(f"capacitive_load_unit {capacitive_load_unit!r} is not a pair of scale and unit") from None

    # Read the new unit and the library's as the header reads a library's
    new_scale = _scale_text(scale)
    if new_scale is None or not isinstance(unit, str):
        raise LibertyError(
            f"capacitive_load_unit {capacitive_load_unit!r} is not a scale above zero and a unit of ff or pf"
        )
    new_size = capacitive_load_unit_size(new_scale, unit)
    old, old_size = _library_unit(capacitive_load_unit_of, library)

    # Write the new unit in the old one's style
    factor = old_size / new_size
    scale_text = _show(_places(decimal(new_scale), len(_NUMBER.fullmatch(old.args[0])["fraction"])))
    args = [scale_text, _quoted_like(old.args[1], unquote(unit).lower())]
    return (None if factor == 1 else Factor.of(factor)), args


class _Converter:
    """Rebuild a library with time and capacitance in new units."""

    def __init__(self, library, factors, time_text, capacitance_args):
        self.factors = factors
        self.time_text = time_text
        self.capacitance_args = capacitance_args
        self.templates = read_templates(library)

    def axis_units(self, group, where):
        """Return the unit of each index of a table or template group."""
        if group.kind in TEMPLATE_KINDS:
            variables = variables_of(group, where)
        else:
            variables = table_variables(group, self.templates, where)
        units = []
        for variable in variables:
            if variable not in VARIABLE_UNITS:
                raise LibertyError(f"{where}: the unit of template variable {variable} is not known to the converter")
            units.append(VARIABLE_UNITS[variable])
        return tuple(units)

    def group(self, group, where):
        where = f"{where} / {group.label()}" if where else group.label()
        indexed = group.kind in TABLE_UNITS or group.kind in TEMPLATE_KINDS
        axis_units = self.axis_units(group, where) if indexed else ()
        items = []
        for item in group.items:
            kind = type(item)
            if kind is Group:
                items.append(self.group(item, where))
            elif kind is Attribute:
                items.append(self.attribute(group, item, where))
            elif kind is Complex:
                items.append(self.complex(group, item, where, indexed, axis_units))
            else:
                raise LibertyError(f"{where}: {type(item).__name__} item {item!r} is not a Liberty statement")
        return Group(group.kind, list(group.args), items)

    def attribute(self, group, item, where):
        name, value = item.name, item.value

        # Set the new time unit
        if group.kind == "library" and name == "time_unit" and self.time_text is not None:
            return Attribute(name, self.time_text)

        # Scale a time or capacitance
        unit = ATTRIBUTE_UNITS.get(name)
        if unit is not None:
            if decimal(value, f"{where} / {name}") is None:
                raise LibertyError(f"{where}: {name} is {value}, not a number")
            factor = self.factors[unit]
            return Attribute(name, value if factor is None else scale_number(value, factor, f"{where} / {name}"))

        # Refuse a number of a kind the converter does not know
        plain = name in PLAIN_ATTRIBUTES or (group.kind, name) in PLAIN_GROUP_ATTRIBUTES
        if decimal(value, f"{where} / {name}") is not None and not plain:
            raise LibertyError(f"{where}: {name} is a number whose unit the converter does not know")
        return Attribute(name, value)

    def complex(self, group, item, where, indexed, axis_units):
        name, args = item.name, item.args
        here = f"{where} / {name}"

        # Scale an index by its variable's unit
        if name in INDICES:
            if not indexed:
                raise LibertyError(
                    f"{where}: table kind {group.kind} has an index whose unit the converter does not know"
                )
            axis = INDICES.index(name)
            if axis >= len(axis_units) or len(args) != 1:
                raise LibertyError(f"{here}: the index does not match the table's template")
            return Complex(name, [scale_list(args[0], self.factors.get(axis_units[axis]), here)])

        # Scale the values by the table kind's unit
        if name == "values":
            if group.kind not in TABLE_UNITS:
                raise LibertyError(
                    f"{where}: table kind {group.kind} has values whose unit the converter does not know"
                )
            factor = self.factors[TABLE_UNITS[group.kind]]
            return Complex(name, [scale_list(arg, factor, here) for arg in args])

        # Set the new capacitive load unit
        if group.kind == "library" and name == "capacitive_load_unit":
            return Complex(name, list(self.capacitance_args or args))

        # Scale a capacitance range
        if name in COMPLEX_UNITS:
            factor = self.factors[COMPLEX_UNITS[name]]
            return Complex(name, [scale_list(arg, factor, here) for arg in args])

        # Read every argument, and refuse numbers of a complex attribute the converter does not know
        holds = [_holds_numbers(arg, here) for arg in args]
        if name not in PLAIN_COMPLEX and any(holds):
            raise LibertyError(f"{here}: the attribute holds numbers whose unit the converter does not know")
        return Complex(name, list(args))


def convert_units(library, time_unit=None, capacitive_load_unit=None):
    """Return a copy of a library with its time or capacitive load unit changed.

    time_unit is one of `1ps`, `10ps`, `100ps` and `1ns`, and capacitive_load_unit a
    pair such as `(1, "ff")`. Every number that carries the unit is converted exactly
    in decimal arithmetic, and internal power goes with capacitance, because its unit
    is the capacitive load unit times the voltage unit squared. A library that holds
    a number whose unit the converter does not know is refused, and so is a product
    that is not exact.
    """
    if type(library) is not Group or library.kind != "library":
        raise LibertyError("the input is not a library group")
    time_factor, time_text = _time_factor(library, time_unit)
    capacitance_factor, capacitance_args = _capacitance_factor(library, capacitive_load_unit)
    factors = {TIME: time_factor, CAPACITANCE: capacitance_factor, NO_UNIT: None}
    return _Converter(library, factors, time_text, capacitance_args).group(library, "")


# Temperatures outside this range are extrapolated from any kit pair
TEMPERATURE_RANGE = (-40, 125)

# Header attributes that must agree between the two libraries of a derating
AGREED = UNITS + THRESHOLDS + ("slew_derate_from_library", "nom_process", "nom_voltage")

# Numeric attributes of a cell that take the blend when they differ
DERATED_ATTRIBUTES = frozenset(
    {
        "capacitance",
        "rise_capacitance",
        "fall_capacitance",
        "max_capacitance",
        "min_capacitance",
        "max_transition",
        "min_transition",
        "min_pulse_width_high",
        "min_pulse_width_low",
        "cell_leakage_power",
    }
)
DERATED_GROUP_ATTRIBUTES = frozenset({("leakage_power", "value")})

# Attributes that tell apart the groups of one kind in one place
KEY_ATTRIBUTES = ("related_pin", "timing_type", "timing_sense", "when")

SIGNIFICANT_DIGITS = 10

# The kit's operating conditions names, such as ss_100C_1v60 or ff_n40C_1v95
_KIT_CONDITIONS = re.compile(r"(?P<head>[A-Za-z0-9]+_)(?P<temperature>n?[0-9]+(?:p[0-9]+)?)C(?P<tail>_[0-9]+v[0-9]+)")


@dataclass(frozen=True)
class ExtrapolatedPoint:
    """A grid point of the output that lies outside the grid of one input's table."""

    cell: str
    pin: str
    group: str
    table: str
    index: tuple
    library: str

    def __str__(self):
        where = " / ".join(part for part in (self.cell, self.pin, self.group, self.table) if part)
        index = ", ".join(f"{value:g}" for value in self.index)
        return f"{where} at ({index}), outside the grid of {self.library}"


@dataclass
class DerateReport:
    """What a derating extrapolated, and which texts stood in one input only."""

    first: str
    second: str
    temperature: float
    reasons: list = field(default_factory=list)
    points: list = field(default_factory=list)
    one_sided: list = field(default_factory=list)

    @property
    def extrapolated(self):
        """Tell whether any part of the output is extrapolated."""
        return bool(self.reasons)

    def summary(self):
        """Give the reasons in one line, for the library header."""
        return ", ".join(self.reasons)

    def lines(self):
        """Give the report as lines to print, the reasons first, then each point and each one-sided text."""
        lines = [f"derated {self.first} and {self.second} to {self.temperature:g} C"]
        lines.append(f"extrapolated: {self.summary()}" if self.extrapolated else "nothing extrapolated")
        lines += [f"extrapolated point: {point}" for point in self.points]
        lines += [f"kept as the first has it: {text}" for text in self.one_sided]
        return lines


def _temperature_text(value):
    # Write a temperature without float noise
    if isinstance(value, bool) or not isinstance(value, (numbers.Real, Decimal)):
        raise LibertyError(f"temperature {value!r} is not a number")
    if isinstance(value, Decimal):
        text = str(value) if value.is_finite() else None
    elif isinstance(value, numbers.Integral):
        text = str(Decimal(int(value)))
    else:
        text = repr(float(value)) if math.isfinite(value) else None
    if text is None or decimal(text, "temperature") is None:
        raise LibertyError(f"temperature {value!r} is not a finite number")

    # Write a decimal without an exponent once a float is known to hold it
    return _show(value) if isinstance(value, Decimal) else text


def conditions_name(name, temperature_text):
    """Name operating conditions at a new temperature.

    A name that follows the kit's pattern, such as `ss_100C_1v60`, keeps its process
    and voltage parts and takes the new temperature in the kit's style: three digits
    when it is zero or above (`ss_030C_1v60`), `n` and two digits below zero
    (`ss_n10C_1v60`), and `p` for a decimal point (`ss_027p5C_1v60`). Any other name
    gets that temperature part and `C` as a suffix, as `unit_tt` becomes `unit_tt_030C`.
    """
    value = Decimal(temperature_text)
    whole, _, fraction = _show(abs(value).normalize()).partition(".")
    part = (f"n{int(whole):02d}" if value < 0 else f"{int(whole):03d}") + (f"p{fraction}" if fraction else "")
    match = _KIT_CONDITIONS.fullmatch(name)
    if match:
        return f"{match['head']}{part}C{match['tail']}"
    return f"{name}_{part}C"


def _optional(library, name, source):
    # Read one library attribute's text, or None
    try:
        return library.get(name)
    except KeyError as error:
        raise LibertyError(f"{error.args[0]}, in {source}") from None


def _header_value(library, name, source):
    # Read one library attribute's text, which must stand
    value = _optional(library, name, source)
    if value is None:
        raise LibertyError(f"library attribute {name} is missing from {source}")
    return value


def _same(left, right, what=None):
    # Compare two source texts, as numbers where both are numbers
    left_number, right_number = decimal(left, what), decimal(right, what)
    if left_number is not None and right_number is not None:
        return left_number == right_number
    return left == right


def _conditions(library, source):
    # Find the default operating conditions group
    default = unquote(_header_value(library, "default_operating_conditions", source))
    try:
        return library.group("operating_conditions", default)
    except KeyError as error:
        raise LibertyError(f"{error.args[0]}, in {source}") from None


def _check_pair(libraries, sources):
    """Refuse two libraries whose units, thresholds, process or voltage differ."""
    for name in AGREED:
        values = [_header_value(library, name, source) for library, source in zip(libraries, sources)]

        # Name the input whose number a float can't hold
        for value, source in zip(values, sources):
            decimal(value, f"{name} in {source}")
        if not _same(*values):
            raise LibertyError(f"{name} is {values[0]} in {sources[0]} and {values[1]} in {sources[1]}")

    # Read both units as the header reads them, and compare the load units by size
    units = []
    for library, source in zip(libraries, sources):
        try:
            time_unit_of(library)
            units.append(capacitive_load_unit_of(library))
        except LibertyError as error:
            raise LibertyError(f"{error.reason}, in {source}") from None
    if units[0][1] != units[1][1]:
        raise LibertyError(
            f"capacitive_load_unit is ({', '.join(units[0][0].args)}) in {sources[0]}"
            f" and ({', '.join(units[1][0].args)}) in {sources[1]}"
        )

    # Compare the operating conditions' process and voltage
    groups = [_conditions(library, source) for library, source in zip(libraries, sources)]
    for name in ("process", "voltage"):
        values = [_header_value(group, name, f"{group.label()} of {source}") for group, source in zip(groups, sources)]
        for value, source in zip(values, sources):
            decimal(value, f"operating_conditions {name} in {source}")
        if not _same(*values):
            raise LibertyError(
                f"operating_conditions {name} is {values[0]} in {sources[0]} and {values[1]} in {sources[1]}"
            )


def _temperature(library, source):
    # Read nom_temperature as a number
    text = _header_value(library, "nom_temperature", source)
    value = decimal(text, f"nom_temperature in {source}")
    if value is None:
        raise LibertyError(f"nom_temperature is {text}, not a number, in {source}")
    return float(value)


def _cells(library, source):
    # Index the cells by name, refusing a name given twice
    cells = {}
    for cell in library.groups("cell"):
        if cell.name in cells:
            raise LibertyError(f"cell {cell.name} is given twice in {source}")
        cells[cell.name] = cell
    return cells


def _number_text(value, what):
    # Round a blended value for the output, which extrapolation may carry past a float
    if not math.isfinite(value):
        raise LibertyError(f"{what} blends to {value}, outside the range of a floating-point number")
    return f"{value:.{SIGNIFICANT_DIGITS}g}"


class _Deriver:
    """Blend the cells of two libraries at one temperature, onto the first's grids."""

    def __init__(self, libraries, sources, temperatures, target, report):
        self.templates = [read_templates(library) for library in libraries]
        self.sources = sources
        self.names = [library.name for library in libraries]
        self.temperatures = temperatures
        self.target = target
        self.report = report
        self.outside = [0, 0]

    def blend(self, first, second):
        # Interpolate linearly in temperature
        low, high = self.temperatures
        return first + (second - first) * (self.target - low) / (high - low)

    def differs(self, where, what, values):
        # Refuse a difference, naming both values
        raise LibertyError(f"{where}: {what} is {values[0]} in {self.sources[0]} and {values[1]} in {self.sources[1]}")

    def group(self, pair, parent, context):
        """Blend one pair of matching groups and everything in them."""
        first, second = pair
        where = f"{parent} / {first.label()}" if parent else first.label()

        # Note the pin and arc for the report
        context = dict(context)
        if first.kind in ("pin", "bus", "bundle"):
            context["pin"] = first.name
        elif first.kind in ("timing", "internal_power"):
            keys = [unquote(first.get(name) or "") for name in ("related_pin", "timing_type")]
            context["group"] = f"{first.kind} ({', '.join(key for key in keys if key)})"

        # Sort each group's statements
        parts = [self.split(group, where) for group in pair]
        tables = ["values" in part[1] for part in parts]
        if tables[0] != tables[1]:
            self.differs(where, "the group", ["a table" if table else "not a table" for table in tables])
        rows = self.table(pair, parent, where, context) if tables[0] else None

        # Pair the attributes, complexes and child groups
        attributes = self.attributes(first.kind, [part[0] for part in parts], where)
        self.complexes([part[1] for part in parts], where)
        children = self.children([part[2] for part in parts], where, context)

        # Keep the first's order
        items = []
        for item in first.items:
            if type(item) is Attribute:
                if item.name in attributes:
                    items.append(attributes.pop(item.name))
            elif type(item) is Complex:
                items.append(Complex(item.name, list(rows if rows and item.name == "values" else item.args)))
            else:
                items.append(children[id(item)])
        return Group(first.kind, list(first.args), items)

    def split(self, group, where):
        # Sort the statements of one group by kind
        attributes, complexes, children = {}, {}, []
        for item in group.items:
            if type(item) is Attribute:
                if item.name in attributes:
                    raise LibertyError(f"{where}: attribute {item.name} is given twice")
                attributes[item.name] = item
            elif type(item) is Complex:
                complexes.setdefault(item.name, []).append(item)
            elif type(item) is Group:
                children.append(item)
            else:
                raise LibertyError(f"{where}: {type(item).__name__} item {item!r} is not a Liberty statement")
        return attributes, complexes, children

    def attributes(self, kind, pair, where):
        """Return the first's attributes by name, with the differing numbers blended."""
        result = {}
        for name in dict.fromkeys(list(pair[0]) + list(pair[1])):
            values = [attributes[name].value if name in attributes else None for attributes in pair]

            # Keep a text that stands in one input only as the first has it
            if None in values:
                side = 0 if values[0] is not None else 1
                if decimal(values[side], f"{where} / {name} in {self.sources[side]}") is not None:
                    raise LibertyError(f"{where}: {name} is a number that stands in {self.sources[side]} only")
                self.report.one_sided.append(f"{where} / {name} stands in {self.sources[side]} only")
                if side == 0:
                    result[name] = Attribute(name, values[0])
                continue

            # Name the input whose number a float can't hold
            for value, source in zip(values, self.sources):
                decimal(value, f"{where} / {name} in {source}")

            # Keep equal values as the first writes them
            if _same(*values):
                result[name] = Attribute(name, values[0])
                continue

            # Blend a number that follows temperature
            parsed = [decimal(value) for value in values]
            if None in parsed:
                self.differs(where, name, values)
            if name not in DERATED_ATTRIBUTES and (kind, name) not in DERATED_GROUP_ATTRIBUTES:
                self.differs(where, f"{name}, which derating does not blend,", values)
            blended = self.blend(float(parsed[0]), float(parsed[1]))
            result[name] = Attribute(name, _number_text(blended, f"{where}: {name}"))
        return result

    def complexes(self, pair, where):
        """Require every complex attribute but a table's index and values to agree."""
        for name in dict.fromkeys(list(pair[0]) + list(pair[1])):
            if name in ("values", *INDICES):
                continue
            left, right = pair[0].get(name, []), pair[1].get(name, [])
            if len(left) != len(right):
                self.differs(where, f"the count of {name} attributes", [len(left), len(right)])
            for one, other in zip(left, right):
                same = [_same(a, b, f"{where} / {name}") for a, b in zip(one.args, other.args)]
                if len(one.args) != len(other.args) or not all(same):
                    self.differs(where, name, [f"({', '.join(one.args)})", f"({', '.join(other.args)})"])

    def key(self, group, where):
        """Tell apart the groups of one kind by their arguments and key attributes.

        A table's argument names its template, which is left out of the key so that
        two tables of one kind pair up and a differing template is named as such.
        """
        try:
            values = tuple(unquote(group.get(name) or "") for name in KEY_ATTRIBUTES)
        except KeyError as error:
            raise LibertyError(f"{where}: {error.args[0]}") from None
        args = () if is_table(group) else tuple(unquote(arg) for arg in group.args)
        return group.kind, args, values

    def label(self, group):
        # Name a group with its key attributes
        keys = [f"{name} {group.get(name)}" for name in KEY_ATTRIBUTES if group.get(name) is not None]
        return group.label() + (f" with {', '.join(keys)}" if keys else "")

    def children(self, pair, where, context):
        """Pair the child groups by key in source order, and blend each pair."""
        waiting = {}
        for group in pair[1]:
            waiting.setdefault(self.key(group, where), []).append(group)
        result = {}
        for group in pair[0]:
            matches = waiting.get(self.key(group, where))
            if not matches:
                raise LibertyError(
                    f"{where}: {self.label(group)} stands in {self.sources[0]} but not in {self.sources[1]}"
                )
            result[id(group)] = self.group((group, matches.pop(0)), where, context)
        for matches in waiting.values():
            if matches:
                raise LibertyError(
                    f"{where}: {self.label(matches[0])} stands in {self.sources[1]} but not in {self.sources[0]}"
                )
        return result

    def table(self, pair, parent, where, context):
        """Return the values rows of a pair of tables blended on the first's grid."""
        if pair[0].name != pair[1].name:
            self.differs(where, "the template", [pair[0].name, pair[1].name])
        tables = [read_table(group, templates, parent or None) for group, templates in zip(pair, self.templates)]
        if tables[0].axes != tables[1].axes:
            self.differs(where, "the count of axes", [tables[0].axes, tables[1].axes])

        # List the first's grid points row by row
        grid = tables[0]
        if grid.axes == 2:
            points = [[(x, y) for y in grid.index_2] for x in grid.index_1]
        elif grid.axes == 1:
            points = [[(x, None) for x in grid.index_1]]
        else:
            points = [[(None, None)]]

        rows = []
        for line in points:
            row = []
            for point in line:
                # Look up both tables and note a point outside either grid
                values = []
                for position, table in enumerate(tables):
                    value, outside = interpolate(table, *point)
                    values.append(value)
                    if outside:
                        self.outside[position] += 1
                        self.report.points.append(
                            ExtrapolatedPoint(
                                context["cell"],
                                context.get("pin", ""),
                                context.get("group", ""),
                                pair[0].kind,
                                tuple(value for value in point if value is not None),
                                self.names[position],
                            )
                        )
                row.append(_number_text(self.blend(*values), f"{where}: a values entry"))
            rows.append(f'"{", ".join(row)}"')
        return rows


def _check_name(name):
    # Refuse a name that cannot stand in quotes
    if not isinstance(name, str) or not is_argument(f'"{name}"') or '"' in name or "\\" in name:
        raise LibertyError(f"{name!r} cannot name a library")


def _mark(items, marks):
    """Set library string attributes after the defines, defining each one not defined yet."""
    names = [name for name, _ in marks]
    items[:] = [item for item in items if not (type(item) is Attribute and item.name in names)]
    defines = [i for i, item in enumerate(items) if type(item) is Complex and item.name == "define"]
    defined = {items[i].args[0] for i in defines if items[i].args}
    position = defines[-1] + 1 if defines else 0
    added = [Complex("define", [name, "library", "string"]) for name in names if name not in defined]
    added += [Attribute(name, f'"{text}"') for name, text in marks]
    items[position:position] = added


def derate(first, second, temperature, name, cells=None):
    """Blend two libraries of one process and voltage to another temperature.

    Returns the new library and a DerateReport. The output takes the first
    library's header, index grids and texts. Each table of the second is
    interpolated at the first's grid points, then every entry is blended linearly
    in temperature between the two nom_temperature values, and so are the numbers
    of a cell that differ and follow temperature (pin capacitance, max_capacitance,
    max_transition and leakage). A text that stands in one input only is kept as
    the first has it and listed in the report. The default operating conditions
    are renamed by conditions_name. A target outside -40 to 125 C or outside the
    pair's span, or a table point outside either input's grid, marks the output
    extrapolated in the header attribute unfurl_extrapolated, and the pair is
    named in unfurl_derated_from.
    """
    libraries = [first, second]
    for position, library in enumerate(libraries, 1):
        if type(library) is not Group or library.kind != "library":
            raise LibertyError(f"input {position} is not a library group")
    _check_name(name)
    target_text = _temperature_text(temperature)
    target = float(Decimal(target_text))
    sources = [f"the {order} input (library {library.name})" for order, library in zip(("first", "second"), libraries)]

    # Check that the pair differs only in temperature
    _check_pair(libraries, sources)
    temperatures = [_temperature(library, source) for library, source in zip(libraries, sources)]
    if temperatures[0] == temperatures[1]:
        raise LibertyError(
            f"both inputs are at nom_temperature {temperatures[0]:g}, so there is nothing to derate between"
        )

    # Choose the cells
    indexed = [_cells(library, source) for library, source in zip(libraries, sources)]
    chosen = list(indexed[0]) if cells is None else list(dict.fromkeys(cells))
    for cell in chosen:
        for cells_of, source in zip(indexed, sources):
            if cell not in cells_of:
                raise LibertyError(f"cell {cell} is not in {source}")

    # Blend each cell
    report = DerateReport(first.name, second.name, target)
    deriver = _Deriver(libraries, sources, temperatures, target, report)
    derated = [deriver.group((indexed[0][cell], indexed[1][cell]), "", {"cell": cell}) for cell in chosen]

    # Give the reasons for extrapolation
    low, high = TEMPERATURE_RANGE
    if not low <= target <= high:
        report.reasons.append(f"target {target:g} C is outside {low} to {high} C")
    if not min(temperatures) <= target <= max(temperatures):
        span = f"{min(temperatures):g} to {max(temperatures):g} C"
        report.reasons.append(f"target {target:g} C is outside the pair's span of {span}")
    for library, outside in zip(libraries, deriver.outside):
        if outside:
            report.reasons.append(f"{outside} table points lie outside the grids of {library.name}")
    for library, source in zip(libraries, sources):
        if _optional(library, "unfurl_extrapolated", source) is not None:
            report.reasons.append(f"{source} is marked extrapolated")

    # Set the header
    conditions = _conditions(first, sources[0])
    renamed = conditions_name(conditions.name, target_text)
    items = []
    for item in first.items:
        if type(item) is Group and item.kind == "cell":
            continue
        copy = copy_node(item)
        if item is conditions:
            copy.args = [_quoted_like(item.args[0], renamed)] if item.args else [f'"{renamed}"']
            copy.set("temperature", target_text)
        elif type(item) is Group and item.kind == "operating_conditions" and item.name == renamed:
            raise LibertyError(f"operating_conditions {renamed} already stands in {sources[0]}")
        elif type(item) is Attribute and item.name == "default_operating_conditions":
            copy = Attribute(item.name, _quoted_like(item.value, renamed))
        elif type(item) is Attribute and item.name == "nom_temperature":
            copy = Attribute(item.name, target_text)
        items.append(copy)

    # Name the pair and mark any extrapolation
    pair = f"{first.name} at {temperatures[0]:g} C and {second.name} at {temperatures[1]:g} C"
    marks = [("unfurl_derated_from", pair)]
    if report.extrapolated:
        marks.append(("unfurl_extrapolated", report.summary()))
    else:
        items[:] = [item for item in items if not (type(item) is Attribute and item.name == "unfurl_extrapolated")]
    _mark(items, marks)

    return Group("library", [f'"{name}"'], items + derated), report

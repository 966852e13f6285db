"""Timing and pin capacitance groups"""

import sys
from dataclasses import dataclass, field
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

from ..liberty import Attribute, Complex, Group
from ..reading import read_json
from ..results import is_level

# Tables of one arc, in the order that a timing group lists them
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# Values of an arc file that the assembler writes
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = ("combinational",)
STATUSES = ("pass", "miss")

# Template variables of every delay table
VARIABLES = ("input_net_transition", "total_output_net_capacitance")

# Ten significant digits keep each value to 5e-10 relative, well inside 1e-7
DIGITS = 10


class TimingError(ValueError):
    """A tran or cap result that can't be written as Liberty."""


def quoted(text):
    return f'"{text}"'


# Units


@dataclass(frozen=True)
class LibraryUnits:
    """The SI size of a library's time and capacitance units, as exact fractions."""

    time: Fraction
    capacitance: Fraction

    @classmethod
    def from_header(cls, header):
        """Take the sizes of time_unit and capacitive_load_unit that a Liberty header has read."""
        return cls(header.time_unit_seconds, header.capacitive_load_unit_farads)


def in_units(value, scale):
    """Convert an SI value to a library unit of the given SI size."""
    try:
        return float(Fraction(value) / scale)
    except OverflowError:
        raise TimingError(f"{value!r} is outside the range of a floating-point number in a unit of {float(scale):g}") from None


def number_text(value):
    """Print a number with ten significant digits in plain decimals, never with an exponent."""
    text = format(Decimal(f"{value:.{DIGITS}g}"), "f")

    # Drop the sign of a zero
    return "0" if Decimal(text) == 0 else text


def _row(values, scale):
    # Print one index or table row as a quoted list
    return quoted(", ".join(number_text(in_units(value, scale)) for value in values))


# Result files


def _load(path, kind):
    """Read one result file as a JSON object."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path} does not exist; run the {kind} job first")
    return path, read_json(path, TimingError, f"a {kind} result")


def _is_text(entry):
    return isinstance(entry, str)


def _check_job(path, data, cell, corner):
    # Refuse a file of another cell or corner
    if data.get("cell") != cell.name or data.get("corner") != corner.name:
        raise TimingError(
            f"{path}: holds {data.get('cell')} at {data.get('corner')}, not {cell.name} at {corner.name}"
        )


def _index(path, data, name):
    """Read one index as finite, non-negative and strictly increasing SI values."""
    values = data.get(name)
    if not isinstance(values, list) or not values:
        raise TimingError(f"{path}: {name} is {values!r}, not a list of values")
    for position, value in enumerate(values):
        if not is_level(value) or value < 0:
            raise TimingError(f"{path}: {name}[{position}] is {value!r}, not a finite number of zero or more")

    # Check each step against the one before
    for position in range(1, len(values)):
        if values[position] <= values[position - 1]:
            raise TimingError(
                f"{path}: {name} is not strictly increasing at {name}[{position}]"
                f" ({values[position - 1]!r} then {values[position]!r})"
            )
    return tuple(values)


def _grid(path, name, part, rows, shape, accepts, wanted):
    """Read one part of a table as rows of entries, refusing a shape off its indices."""
    count, columns = shape
    if not isinstance(rows, list) or len(rows) != count:
        found = len(rows) if isinstance(rows, list) else rows
        raise TimingError(f"{path}: {name} {part} has {found!r} rows for {count} index_1 values")
    grid = []
    for row_number, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != columns:
            found = len(row) if isinstance(row, list) else row
            raise TimingError(
                f"{path}: {name} {part} row {row_number} has {found!r} entries for {columns} index_2 values"
            )
        for column_number, entry in enumerate(row):
            if not accepts(entry):
                raise TimingError(f"{path}: {name} {part}[{row_number}][{column_number}] is {entry!r}, not {wanted}")
        grid.append(tuple(row))
    return tuple(grid)


@dataclass(frozen=True)
class Arc:
    """One timing arc of a tran result, with its tables in SI units."""

    path: Path
    pin: str
    output: str
    status: str
    timing_sense: str = ""
    timing_type: str = ""
    index_1: tuple = ()
    index_2: tuple = ()
    tables: dict = field(default_factory=dict)

    @property
    def size(self):
        """The table size as (index_1 values, index_2 values)."""
        return len(self.index_1), len(self.index_2)


def read_tran(path, cell, corner):
    """Read one arc file, tran_PIN_OUTPUT.json, of a cell and corner.

    An arc whose status is miss keeps only its pin, output and status, because
    the assembler leaves it out and never reads its tables.
    """
    path, data = _load(path, "tran")
    _check_job(path, data, cell, corner)

    # Name a pin and an output of the catalogue
    pin, output = data.get("pin"), data.get("output")
    if not isinstance(pin, str) or pin not in {item.name for item in cell.inputs}:
        raise TimingError(f"{path}: pin {pin!r} is not an input of {cell.name}")
    if not isinstance(output, str) or output not in {item.name for item in cell.outputs}:
        raise TimingError(f"{path}: output {output!r} is not an output of {cell.name}")

    # Stop at an arc that missed
    status = data.get("status")
    if status not in STATUSES:
        raise TimingError(f"{path}: status {status!r} is not one of {', '.join(STATUSES)}")
    if status == "miss":
        return Arc(path, pin, output, status)

    # Check sense and type
    sense, kind = data.get("timing_sense"), data.get("timing_type")
    if sense not in TIMING_SENSES:
        raise TimingError(f"{path}: timing_sense {sense!r} is not one of {', '.join(TIMING_SENSES)}")
    if kind not in TIMING_TYPES:
        raise TimingError(f"{path}: timing_type {kind!r} is not one of {', '.join(TIMING_TYPES)}")

    # Read the indices
    index_1 = _index(path, data, "index_1")
    index_2 = _index(path, data, "index_2")

    # Read the four tables and their side vectors
    tables = data.get("tables")
    if not isinstance(tables, dict) or sorted(tables) != sorted(TABLES):
        found = sorted(tables) if isinstance(tables, dict) else tables
        raise TimingError(f"{path}: tables are {found!r}, not {', '.join(TABLES)}")
    shape = (len(index_1), len(index_2))
    read = {}
    for name in TABLES:
        table = tables[name]
        if not isinstance(table, dict):
            raise TimingError(f"{path}: {name} is {table!r}, not a table")
        read[name] = _grid(path, name, "values", table.get("values"), shape, is_level, "a finite number")

        # Check the side vectors, which Liberty does not carry
        _grid(path, name, "side", table.get("side"), shape, _is_text, "a side vector text")
    return Arc(path, pin, output, status, sense, kind, index_1, index_2, read)


def read_arcs(paths, cell, corner):
    """Read the arc files of a cell and return the arcs to write, sorted by output and pin.

    An arc that missed is left out with a line on stderr, because the pending
    list already names it. Two files of one arc are refused.
    """
    seen = {}
    written = []
    for path in paths:
        arc = read_tran(path, cell, corner)

        # Refuse an arc given twice
        key = (arc.pin, arc.output)
        if key in seen:
            raise TimingError(f"{arc.path}: arc {arc.pin} to {arc.output} is also given by {seen[key]}")
        seen[key] = arc.path

        # Leave out an arc that missed
        if arc.status == "miss":
            print(
                f"assemble: {cell.name} at {corner.name}: arc {arc.pin} to {arc.output} missed"
                f" its midpoint rule and is left out ({arc.path})",
                file=sys.stderr,
            )
            continue
        written.append(arc)
    return sorted(written, key=lambda arc: (arc.output, arc.pin))


def read_cap(path, cell, corner):
    """Read a cap.json and return each input's (rise, fall) capacitance in farads."""
    path, data = _load(path, "cap")
    _check_job(path, data, cell, corner)
    pins = data.get("pins")
    if not isinstance(pins, dict):
        raise TimingError(f"{path}: pins is {pins!r}, not a table of pins")
    inputs = [item.name for item in cell.inputs]

    # Refuse a pin that is not an input
    for name in pins:
        if name not in inputs:
            raise TimingError(f"{path}: pin {name!r} is not an input of {cell.name}")

    # Read both edges of every input
    capacitances = {}
    for name in sorted(inputs):
        entry = pins.get(name)
        if not isinstance(entry, dict):
            raise TimingError(f"{path}: input {name} of {cell.name} has no capacitance")
        pair = []
        for edge in ("rise_capacitance", "fall_capacitance"):
            value = entry.get(edge)
            if not is_level(value) or value <= 0:
                raise TimingError(f"{path}: {edge} of {name} is {value!r}, not a capacitance above zero")
            pair.append(value)
        capacitances[name] = tuple(pair)
    return capacitances


# Liberty groups


def template_name(size):
    """Name the delay template of a table size, such as unfurl_delay_2_3."""
    rows, columns = size
    return f"unfurl_delay_{rows}_{columns}"


def template_group(size):
    """Build the lu_table_template of a table size, with placeholder indices as the kit writes them."""
    items = [Attribute(f"variable_{number}", quoted(variable)) for number, variable in enumerate(VARIABLES, 1)]
    for number, count in enumerate(size, 1):
        placeholders = ", ".join(str(position) for position in range(1, count + 1))
        items.append(Complex(f"index_{number}", [quoted(placeholders)]))
    return Group("lu_table_template", [quoted(template_name(size))], items)


def templates(arcs):
    """Build one template for each table size of the arcs, smallest first."""
    return [template_group(size) for size in sorted({arc.size for arc in arcs})]


def timing_group(arc, units):
    """Build the timing group of one arc, in library units."""
    group = Group(
        "timing",
        [],
        [
            Attribute("related_pin", quoted(arc.pin)),
            Attribute("timing_sense", quoted(arc.timing_sense)),
            Attribute("timing_type", quoted(arc.timing_type)),
        ],
    )

    # Add each table on its own indices
    template = quoted(template_name(arc.size))
    for name in TABLES:
        items = [
            Complex("index_1", [_row(arc.index_1, units.time)]),
            Complex("index_2", [_row(arc.index_2, units.capacitance)]),
            Complex("values", [_row(row, units.time) for row in arc.tables[name]]),
        ]
        group.items.append(Group(name, [template], items))
    return group


def max_capacitance(arcs, units):
    """Build max_capacitance from the largest load index of one or more arcs."""
    largest = max(max(arc.index_2) for arc in arcs)
    return Attribute("max_capacitance", number_text(in_units(largest, units.capacitance)))


def capacitance_attributes(pair, units):
    """Build capacitance, rise_capacitance and fall_capacitance of an input pin."""
    rise, fall = pair
    mean = (Fraction(rise) + Fraction(fall)) / 2
    return [
        Attribute("capacitance", number_text(in_units(mean, units.capacitance))),
        Attribute("rise_capacitance", number_text(in_units(rise, units.capacitance))),
        Attribute("fall_capacitance", number_text(in_units(fall, units.capacitance))),
    ]

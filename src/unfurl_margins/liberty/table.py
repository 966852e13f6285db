"""Liberty table lookup"""

import math
import numbers
import re
from bisect import bisect_right
from dataclasses import dataclass
from fractions import Fraction

from .tree import Complex, Group, LibertyError, decimal, unquote

AXES = ("index_1", "index_2")

# Library-level groups that define table templates
TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")

# The built-in template of a table with one value
SCALAR = "scalar"

_SEPARATOR = re.compile(r"\s*,\s*")


def _fail(where, reason):
    raise LibertyError(f"{where}: {reason}")


def _finite(value):
    # Accept real numbers only, so that a string or None is refused like a NaN
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def check_shape(index_1, index_2, values, where="table"):
    """Refuse an index that does not rise strictly or values that do not fit the index.

    An empty index_1 makes a scalar table and an empty index_2 a 1-axis table.
    """
    if not index_1 and index_2:
        _fail(where, "the table has an index_2 but no index_1")

    # Check each axis
    for axis, index in zip(AXES, (index_1, index_2)):
        for position, value in enumerate(index):
            if not _finite(value):
                _fail(where, f"{axis} value {position} is {value!r}, not a finite number")
        for position in range(1, len(index)):
            if index[position] <= index[position - 1]:
                _fail(
                    where,
                    f"{axis} does not rise strictly, value {position - 1} is {index[position - 1]!r}"
                    f" and value {position} is {index[position]!r}",
                )

    # Check the rows against the index
    if len({len(row) for row in values}) > 1:
        _fail(where, f"the values rows are ragged, of lengths {', '.join(str(len(row)) for row in values)}")
    if index_2:
        rows, length = len(index_1), len(index_2)
    else:
        rows, length = 1, max(len(index_1), 1)
    if len(values) != rows:
        _fail(where, f"the values have {len(values)} rows, and the index wants {rows}")
    if len(values[0]) != length:
        _fail(where, f"each values row has {len(values[0])} entries, and the index wants {length}")
    for i, row in enumerate(values):
        for j, value in enumerate(row):
            if not _finite(value):
                _fail(where, f"values entry {i},{j} is {value!r}, not a finite number")


@dataclass(frozen=True, slots=True)
class Table:
    """An NLDM table of 0, 1 or 2 axes, as floats.

    values holds one row for each index_1 value, with one entry for each index_2
    value. A 1-axis table has one row with an entry for each index_1 value, and a
    scalar table one row with one entry, as Liberty writes them.
    """

    index_1: tuple
    index_2: tuple
    values: tuple

    def __post_init__(self):
        check_shape(self.index_1, self.index_2, self.values)

    @property
    def axes(self):
        """The count of axes, 0, 1 or 2."""
        return bool(self.index_1) + bool(self.index_2)


def _numbers(text, what, where):
    # Read the numbers of one quoted list, whose entries a comma parts
    inner = unquote(text).strip()
    if not inner:
        _fail(where, f"{what} is empty")
    result = []
    for position, token in enumerate(_SEPARATOR.split(inner)):
        value = decimal(token, f"{where}: {what} entry {position}")
        if value is None:
            _fail(where, f"{what} entry {position} is {token!r}, not a finite number")
        result.append(float(value))
    return tuple(result)


def read_templates(library):
    """Return the library's table templates by name, refusing a name defined twice."""
    templates = {}
    for item in library.items:
        if type(item) is Group and item.kind in TEMPLATE_KINDS:
            if item.name in templates:
                raise LibertyError(f"library ({library.name}): template {item.name} is defined twice")
            templates[item.name] = item
    return templates


def variables_of(template, where=None):
    """Return the variable names of a template, refusing a third axis or a missing first one."""
    where = template.label() if where is None else where
    names = []
    for number in (1, 2, 3):
        try:
            names.append(template.get(f"variable_{number}"))
        except KeyError as error:
            _fail(where, error.args[0])
    if names[2] is not None or any(type(item) is Complex and item.name == "index_3" for item in template.items):
        _fail(where, f"template {template.name} has a third axis, and only tables of up to two axes are read")
    if names[0] is None:
        _fail(where, f"template {template.name} has no variable_1")
    return tuple(unquote(name) for name in names[:2] if name is not None)


def is_table(item):
    """Tell whether a statement is a table group, which holds values."""
    return type(item) is Group and any(type(entry) is Complex and entry.name == "values" for entry in item.items)


def table_variables(group, templates, where=None):
    """Return the variable names of a table group's template, or none for a scalar table."""
    where = group.label() if where is None else where
    if group.name == SCALAR:
        return ()
    template = templates.get(group.name)
    if template is None:
        _fail(where, f"template {group.name} is not defined by the library")
    return variables_of(template, where)


def _complexes(group, where):
    # Collect the index and values attributes, each at most once
    found = {}
    for item in group.items:
        if type(item) is Complex and item.name in ("values", "index_1", "index_2", "index_3"):
            if item.name in found:
                _fail(where, f"{item.name} is given twice")
            if item.name != "values" and len(item.args) != 1:
                _fail(where, f"{item.name} has {len(item.args)} arguments, not one list")
            found[item.name] = item
    return found


def read_table(group, templates, where=None):
    """Read a table group into a Table, taking each index from its template where it gives none.

    templates maps names to template groups, as read_templates returns them. where
    names the group's place for messages, such as `cell (inv_2) / pin (Y) / timing ()`.
    """
    where = group.label() if where is None else f"{where} / {group.label()}"
    found = _complexes(group, where)
    if "values" not in found:
        _fail(where, "the table has no values")
    if "index_3" in found:
        _fail(where, "the table has an index_3, and only tables of up to two axes are read")
    template_name = group.name
    if template_name is None:
        _fail(where, "the table names no template")

    # Count the axes of the template
    template = None
    if template_name == SCALAR:
        axes = 0
        for axis in AXES:
            if axis in found:
                _fail(where, f"a scalar table has no {axis}")
    else:
        template = templates.get(template_name)
        if template is None:
            _fail(where, f"template {template_name} is not defined by the library")
        axes = len(variables_of(template, where))

    # Take each index from the table, or else from its template
    index = []
    for number, axis in enumerate(AXES, 1):
        if number > axes:
            if axis in found:
                _fail(where, f"the table has an {axis}, but template {template_name} has no variable_{number}")
            index.append(())
            continue
        source = found.get(axis)
        if source is None:
            source = next((item for item in template.items if type(item) is Complex and item.name == axis), None)
        if source is None or len(source.args) != 1:
            _fail(where, f"neither the table nor template {template_name} gives one {axis} list")
        index.append(_numbers(source.args[0], axis, where))

    # Read the rows
    rows = tuple(_numbers(arg, f"values row {i}", where) for i, arg in enumerate(found["values"].args))
    check_shape(index[0], index[1], rows, where)
    return Table(index[0], index[1], rows)


def _weight(axis, value, number=float):
    """Return the interval around a value on one axis, the value's weight in it and its flag.

    A value outside the axis takes the first or last interval, with a weight below 0
    or above 1. A single-value axis is constant along itself. number is float, or
    Fraction for the exact reading.
    """
    if len(axis) == 1:
        return 0, 0, number(0), value != axis[0]
    low = min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)
    span = number(axis[low + 1]) - number(axis[low])
    weight = (number(value) - number(axis[low])) / span
    if number is float and not (math.isfinite(span) and math.isfinite(weight)):
        raise OverflowError(f"the interval {axis[low]!r} to {axis[low + 1]!r} overflows a float")
    return low, low + 1, weight, not axis[0] <= value <= axis[-1]


def _blend(table, x, y, number):
    # Weigh the entries around the point, linearly on one axis and bilinearly on two
    if table.axes == 1:
        row = table.values[0]
        low, high, t, outside = _weight(table.index_1, x, number)
        return (1 - t) * number(row[low]) + t * number(row[high]), outside
    i, i_next, t, outside_1 = _weight(table.index_1, x, number)
    j, j_next, u, outside_2 = _weight(table.index_2, y, number)
    rows = table.values
    value = (
        (1 - t) * (1 - u) * number(rows[i][j])
        + (1 - t) * u * number(rows[i][j_next])
        + t * (1 - u) * number(rows[i_next][j])
        + t * u * number(rows[i_next][j_next])
    )
    return value, outside_1 or outside_2


def interpolate(table, x, y=None):
    """Return a table's value at a point, and whether the point lies outside the grid.

    The value is linear along a 1-axis table and bilinear on a 2-axis table, as a
    Liberty reader interpolates inside the grid. Outside an axis the first or last
    interval is extended linearly and the point is flagged. On a grid point the
    entry comes back unchanged. A scalar table takes None for both axes.
    """
    if type(table) is not Table:
        raise LibertyError(f"interpolate needs a Table, not {type(table).__name__}")
    axes = table.axes

    # Refuse a point that does not fit the table
    for number, value in enumerate((x, y), 1):
        if number <= axes and not _finite(value):
            raise LibertyError(f"a {axes}-axis table needs a finite number on axis {number}, not {value!r}")
        if number > axes and value is not None:
            raise LibertyError(f"a {axes}-axis table takes no value on axis {number}, but {value!r} was given")

    # Read a scalar as it stands
    if axes == 0:
        return table.values[0][0], False

    # Interpolate in floats
    x, y = float(x), None if y is None else float(y)
    try:
        value, outside = _blend(table, x, y, float)
        if math.isfinite(value):
            return value, outside
    except (OverflowError, ZeroDivisionError):
        pass

    # An interval or a weight past a float overflows to inf, or to a wrong finite value
    # with a zero weight, so such a point is read again in exact fractions
    value, outside = _blend(table, x, y, Fraction)
    try:
        return float(value), outside
    except OverflowError:
        raise LibertyError(f"the table's value at {x!r}, {y!r} lies outside the range of a floating-point number") from None

"""NLDM index grids"""

import bisect
import math
import numbers
import re
from dataclasses import dataclass, field
from decimal import ROUND_HALF_EVEN, Decimal
from fractions import Fraction
from pathlib import Path
from typing import NamedTuple

from ..liberty import LibertyError, read_header
from ..liberty.parse import parse_text, read_text
from ..liberty.tree import Complex, decimal, unquote

AXES = ("index_1", "index_2")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Units of index_1 (input transition) and index_2 (output load) in messages
AXIS_UNITS = {"index_1": "s", "index_2": "F"}

# Midpoint resolution of 0.1 fs and 0.1 aF, so that the value printed in Liberty is the value simulated
TIME_QUANTUM = 1e-16
LOAD_QUANTUM = 1e-19

# Half the specification's arc bound of 5% or 2 ps, whichever is larger
RELATIVE_ALLOWANCE = 0.025
ABSOLUTE_ALLOWANCE = 1e-12

# Most values that refinement leaves on one axis. The limit ends a refinement
# that does not converge; inv_2 at ss_100C_1v60 needs at least 17 load values.
MAX_INDEX_VALUES = 24

# Strings, comments and braces of Liberty text, for cutting out one cell
_BRACE_TOKENS = re.compile(r'"(?:[^"\\\n]|\\.)*"|/\*.*?\*/|[{}]', re.DOTALL)


class GridError(ValueError):
    """An index grid, table or point that the grid arithmetic can't accept."""


class Midpoint(NamedTuple):
    """The middle of one grid edge, between two neighbouring values of one axis.

    On axis index_1 the edge runs from index_1[i] to index_1[i + 1] at the load
    index_2[j], and on axis index_2 from index_2[j] to index_2[j + 1] at the slew
    index_1[i].
    """

    axis: str
    i: int
    j: int
    x: float
    y: float

    def label(self):
        """Name the midpoint for a message."""
        return f"{self.axis} midpoint {self.i},{self.j} ({self.x:.6g} s, {self.y:.6g} F)"


class Miss(NamedTuple):
    """One table's interpolated and simulated value at one midpoint, with the error and its allowance."""

    table: str
    midpoint: Midpoint
    interpolated: float
    simulated: float
    error: float
    allowed: float

    @property
    def ratio(self):
        """The error as a share of its allowance."""
        return self.error / self.allowed

    @property
    def missed(self):
        """Tell whether the error is past its allowance."""
        return self.error > self.allowed


class Grid(NamedTuple):
    """The index values of one arc, in seconds and farads."""

    index_1: list
    index_2: list


@dataclass(frozen=True)
class Refinement:
    """The axes after one refinement, the values added to each and the axes that are full."""

    index_1: list
    index_2: list
    added: dict = field(default_factory=dict)
    full: tuple = ()


def _finite(value):
    # Accept real numbers only, so that a string or None is refused like a NaN
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def check_axis(values, axis, where="grid"):
    """Return an index axis as floats, refusing one that no table can stand on."""
    unit = AXIS_UNITS.get(axis, "")
    try:
        values = list(values)
    except TypeError:
        raise GridError(f"{where}: {axis} is {values!r}, not a list of values") from None

    # Refuse short axes and values that are not finite
    if len(values) < 2:
        raise GridError(f"{where}: {axis} holds {len(values)} values, fewer than 2")
    for position, value in enumerate(values):
        if not _finite(value):
            raise GridError(f"{where}: {axis} value {position} is {value!r}, not a finite number")
    values = [float(value) for value in values]

    # Refuse an axis that does not rise strictly
    for position in range(1, len(values)):
        if values[position] <= values[position - 1]:
            raise GridError(
                f"{where}: {axis} does not rise strictly, value {position - 1} is {values[position - 1]:.6g} {unit}"
                f" and value {position} is {values[position]:.6g} {unit}"
            )
    return values


def check_table(values, rows, columns, where="table"):
    """Return a table as rows of floats, refusing a shape other than rows by columns."""
    try:
        values = [list(row) for row in values]
    except TypeError:
        raise GridError(f"{where}: the values are not a list of rows") from None
    if len(values) != rows:
        raise GridError(f"{where}: the table has {len(values)} rows, index_1 has {rows} values")
    for i, row in enumerate(values):
        if len(row) != columns:
            raise GridError(f"{where}: row {i} has {len(row)} values, index_2 has {columns}")
        for j, value in enumerate(row):
            if not _finite(value):
                raise GridError(f"{where}: entry {i},{j} is {value!r}, not a finite number")
    return [[float(value) for value in row] for row in values]


def _interval(axis, value):
    # Pick the interval that holds a value, the last one for the last grid value
    return min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)


def _interpolate(index_1, index_2, table, x, y):
    # Weigh the four corners of the cell around the point
    i = _interval(index_1, x)
    j = _interval(index_2, y)
    t = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    u = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    near = (1 - u) * table[i][j] + u * table[i][j + 1]
    far = (1 - u) * table[i + 1][j] + u * table[i + 1][j + 1]
    return (1 - t) * near + t * far


def bilinear(index_1, index_2, values, x, y, where="table"):
    """Return a table's value at slew x and load y by bilinear interpolation.

    Liberty readers interpolate this way inside the grid. A point outside either
    axis is refused, because no extrapolation is made. On a grid point the entry
    itself comes back unchanged.
    """
    index_1 = check_axis(index_1, "index_1", where)
    index_2 = check_axis(index_2, "index_2", where)
    table = check_table(values, len(index_1), len(index_2), where)

    # Refuse a point off the grid
    if not (_finite(x) and _finite(y)):
        raise GridError(f"{where}: point ({x!r}, {y!r}) is not a pair of finite numbers")
    point = f"point ({x:.6g} s, {y:.6g} F)"
    for axis, value, values_on_axis in (("index_1", x, index_1), ("index_2", y, index_2)):
        if not values_on_axis[0] <= value <= values_on_axis[-1]:
            unit = AXIS_UNITS[axis]
            raise GridError(
                f"{where}: {point} lies outside {axis}, which spans"
                f" {values_on_axis[0]:.6g} {unit} to {values_on_axis[-1]:.6g} {unit}"
            )

    return _interpolate(index_1, index_2, table, float(x), float(y))


def snap(value, quantum):
    """Round a value to the nearest whole multiple of a quantum, ties to even.

    The multiple is formed in decimal arithmetic, so the result is the float
    nearest a short decimal and prints as one.
    """
    if not _finite(value):
        raise GridError(f"snap: value {value!r} is not a finite number")
    if not (_finite(quantum) and quantum > 0):
        raise GridError(f"snap: quantum {quantum!r} is not a finite number above zero")

    # Count whole quanta, then scale back
    step = Decimal(repr(float(quantum)))
    count = (Decimal(float(value)) / step).to_integral_value(rounding=ROUND_HALF_EVEN)
    return float(count * step)


def _split(values, position, axis, where):
    # Snap the mean of two neighbours and keep it strictly between them
    quantum = TIME_QUANTUM if axis == "index_1" else LOAD_QUANTUM
    low, high = values[position], values[position + 1]
    middle = snap((low + high) / 2, quantum)
    if not low < middle < high:
        unit = AXIS_UNITS[axis]
        raise GridError(
            f"{where}: {axis} values {low:.6g} {unit} and {high:.6g} {unit} are too close"
            f" to split on a quantum of {quantum:g} {unit}"
        )
    return middle


def edge_midpoints(index_1, index_2, where="grid"):
    """Return the midpoint of every edge between neighbouring grid points.

    The index_1 midpoints come first, then the index_2 midpoints, each in order
    of i and then j. A grid of n1 by n2 values has (n1 - 1) n2 + n1 (n2 - 1) of them.
    """
    index_1 = check_axis(index_1, "index_1", where)
    index_2 = check_axis(index_2, "index_2", where)

    # Split every slew edge at each grid load
    points = []
    for i in range(len(index_1) - 1):
        x = _split(index_1, i, "index_1", where)
        points += [Midpoint("index_1", i, j, x, y) for j, y in enumerate(index_2)]

    # Split every load edge at each grid slew
    loads = [_split(index_2, j, "index_2", where) for j in range(len(index_2) - 1)]
    for i, x in enumerate(index_1):
        points += [Midpoint("index_2", i, j, x, y) for j, y in enumerate(loads)]
    return points


def allowance(simulated):
    """Return how far interpolation may miss a simulated value, half the arc bound."""
    if not _finite(simulated):
        raise GridError(f"allowance: simulated value {simulated!r} is not a finite number")
    return max(RELATIVE_ALLOWANCE * abs(simulated), ABSOLUTE_ALLOWANCE)


def _compare(index_1, index_2, tables, simulated, where):
    # Check every table at every midpoint and return one entry for each pair
    index_1 = check_axis(index_1, "index_1", where)
    index_2 = check_axis(index_2, "index_2", where)
    midpoints = edge_midpoints(index_1, index_2, where)

    # Check the tables
    if not tables:
        raise GridError(f"{where}: no table to check")
    checked = {}
    for name, values in tables.items():
        if name not in TABLES:
            raise GridError(f"{where}: unknown table {name!r}, expected one of {', '.join(TABLES)}")
        checked[name] = check_table(values, len(index_1), len(index_2), f"{where}: {name}")

    # Match the simulated points to this grid's midpoints
    expected = set(midpoints)
    for midpoint in simulated:
        if midpoint not in expected:
            label = midpoint.label() if isinstance(midpoint, Midpoint) else repr(midpoint)
            raise GridError(f"{where}: simulated {label} is no edge midpoint of this grid")

    # Compare each table at each midpoint
    entries = []
    for name, table in checked.items():
        for midpoint in midpoints:
            found = simulated.get(midpoint)
            if found is None:
                raise GridError(f"{where}: {midpoint.label()} was not simulated")
            extra = sorted(set(found) - set(checked))
            if extra:
                raise GridError(f"{where}: {midpoint.label()} holds {', '.join(extra)}, which no table given has")
            if name not in found:
                raise GridError(f"{where}: {midpoint.label()} has no simulated {name}")
            value = found[name]
            if not _finite(value):
                raise GridError(f"{where}: {name} at {midpoint.label()} is {value!r}, not a finite number")
            interpolated = _interpolate(index_1, index_2, table, midpoint.x, midpoint.y)
            error = abs(interpolated - value)
            entries.append(Miss(name, midpoint, interpolated, float(value), error, allowance(value)))
    return entries


def midpoint_misses(index_1, index_2, tables, simulated, where="arc"):
    """Return each table and midpoint where bilinear interpolation misses the simulated value.

    tables maps a table name to its values, and simulated maps every edge midpoint
    of the grid to a dict of table name to simulated value. An error equal to its
    allowance is not a miss.
    """
    return [entry for entry in _compare(index_1, index_2, tables, simulated, where) if entry.missed]


def worst_midpoint(index_1, index_2, tables, simulated, where="arc"):
    """Return the checked point with the greatest error for its allowance, missed or not.

    Of equal shares, the first in order of tables and midpoints is kept.
    """
    worst = None
    for entry in _compare(index_1, index_2, tables, simulated, where):
        if worst is None or entry.ratio > worst.ratio:
            worst = entry
    return worst


def _check_miss(axes, miss, where):
    # Refuse a miss whose midpoint is not on an edge of these axes
    if not isinstance(miss, Miss) or not isinstance(miss.midpoint, Midpoint):
        raise GridError(f"{where}: {miss!r} is not a midpoint miss")
    midpoint = miss.midpoint
    index_1, index_2 = axes["index_1"], axes["index_2"]
    if midpoint.axis == "index_1":
        inside = (
            0 <= midpoint.i < len(index_1) - 1
            and 0 <= midpoint.j < len(index_2)
            and index_1[midpoint.i] < midpoint.x < index_1[midpoint.i + 1]
            and midpoint.y == index_2[midpoint.j]
        )
    elif midpoint.axis == "index_2":
        inside = (
            0 <= midpoint.i < len(index_1)
            and 0 <= midpoint.j < len(index_2) - 1
            and index_2[midpoint.j] < midpoint.y < index_2[midpoint.j + 1]
            and midpoint.x == index_1[midpoint.i]
        )
    else:
        inside = False
    if not inside:
        raise GridError(f"{where}: the {miss.table} miss at {midpoint.label()} is no edge midpoint of this grid")
    return midpoint.x if midpoint.axis == "index_1" else midpoint.y


def refine(index_1, index_2, misses, limit=MAX_INDEX_VALUES, where="grid"):
    """Insert the midpoint of each missed edge on the miss's axis.

    Each value goes in once and the axes stay sorted. An axis that cannot take
    every value that its misses want takes those of its worst misses up to the
    limit and is reported as full.
    """
    if isinstance(limit, bool) or not isinstance(limit, int) or limit < 2:
        raise GridError(f"{where}: limit {limit!r} is not a whole number of at least 2")
    axes = {axis: check_axis(values, axis, where) for axis, values in zip(AXES, (index_1, index_2))}
    for axis, values in axes.items():
        if len(values) > limit:
            raise GridError(f"{where}: {axis} holds {len(values)} values, more than the limit of {limit}")

    # Check every miss against these axes
    misses = list(misses)
    values = [_check_miss(axes, miss, where) for miss in misses]

    # Gather the wanted values of each axis, worst miss first
    wanted = {axis: [] for axis in AXES}
    for position in sorted(range(len(misses)), key=lambda position: -misses[position].ratio):
        axis = misses[position].midpoint.axis
        if values[position] not in wanted[axis]:
            wanted[axis].append(values[position])

    # Insert what each axis has room for
    added, full = {}, []
    for axis in AXES:
        room = limit - len(axes[axis])
        added[axis] = sorted(wanted[axis][:room])
        if len(wanted[axis]) > room:
            full.append(axis)
        axes[axis] = sorted(axes[axis] + added[axis])
    return Refinement(axes["index_1"], axes["index_2"], added, tuple(full))


def slowest(entries, where="entry"):
    """Return the (side label, value) pair of greatest value, the first of equal ones."""
    entries = list(entries)
    if not entries:
        raise GridError(f"{where}: no side vector to pick from")

    # Keep the first of the greatest
    best = None
    for entry in entries:
        try:
            label, value = entry
        except (TypeError, ValueError):
            raise GridError(f"{where}: {entry!r} is not a side label and a value") from None
        if not _finite(value):
            raise GridError(f"{where}: side {label} gave {value!r}, not a finite number")
        if best is None or value > best[1]:
            best = (label, value)
    return best


def _cell_text(text, cell, path):
    # Find the one group of the cell
    name = re.escape(cell)
    opening = re.compile(rf'(?<![A-Za-z0-9_])cell\s*\(\s*(?:"{name}"|{name})\s*\)\s*\{{')
    found = list(opening.finditer(text))
    if not found:
        raise GridError(f"{path}: cell {cell} is absent")
    if len(found) > 1:
        raise GridError(f"{path}: cell {cell} is given {len(found)} times")
    start, brace = found[0].start(), found[0].end() - 1

    # Match braces outside strings and comments
    depth = 0
    for token in _BRACE_TOKENS.finditer(text, brace):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                break
    else:
        raise GridError(f"{path}: cell {cell} has no closing brace")

    # Pad the cut so that the parser's line and column are the file's
    line_start = text.rfind("\n", 0, start) + 1
    padding = "\n" * text.count("\n", 0, start) + " " * (start - line_start)
    return padding + text[start : token.end()]


def _index(table, axis, label):
    # Read one index of a table as exact decimals
    found = [item for item in table.items if type(item) is Complex and item.name == axis]
    if not found:
        raise GridError(f"{label} has no {axis}")
    if len(found) > 1:
        raise GridError(f"{label} has {len(found)} {axis} attributes, not one")
    args = found[0].args
    if len(args) != 1:
        raise GridError(f"{label}: {axis} has {len(args)} arguments, not one list")
    values = []
    for text in unquote(args[0]).split(","):
        try:
            value = decimal(text.strip(), f"{axis} value")
        except LibertyError as error:
            raise GridError(f"{label}: {error.reason}") from None
        if value is None:
            raise GridError(f"{label}: {axis} value {text.strip()!r} is not a number")
        values.append(value)
    return values


def _scales(path):
    # Take the exact time and load units that the header reads
    header = read_header(path)
    return header.time_unit_seconds, header.capacitive_load_unit_farads


def _arc_timings(group, cell, pin, output, path):
    # Find the timing groups of the output that name pin as a related pin
    try:
        output_pin = group.find("pin", output)
        related = group.find("pin", pin)
        if output_pin is None:
            raise GridError(f"{path}: cell {cell} has no pin {output}")
        if related is None:
            raise GridError(f"{path}: cell {cell} has no pin {pin}")
        timings = [
            (timing, unquote(timing.get("timing_type", "combinational")))
            for timing in output_pin.groups("timing")
            if pin in unquote(timing.get("related_pin", "")).split()
        ]
    except KeyError as error:
        raise GridError(f"{path}: cell {cell}: {error.args[0]}") from None
    if not timings:
        raise GridError(f"{path}: cell {cell} pin {output} has no timing group with related_pin {pin}")
    return timings


def kit_grid(path, cell, pin, output):
    """Return the index_1 and index_2 of the arc from pin to output of a cell, in seconds and farads.

    Only the text of the one cell group is parsed, so a large library costs little
    more than its reading. Every table of every timing group of the arc must carry
    the same grid. Scalar tables carry no grid and are passed over.
    """
    path = Path(path)
    if not path.is_file():
        raise GridError(f"{path}: no such Liberty file")
    arc = f"{path}: cell {cell} {pin} to {output}"

    # Read the units, then parse the cell group alone
    try:
        time_scale, load_scale = _scales(path)
        group = parse_text(_cell_text(read_text(path), cell, path), str(path))
    except LibertyError as error:
        raise GridError(str(error)) from error
    timings = _arc_timings(group, cell, pin, output, path)

    # Read every table's grid and hold each to the first
    first = None
    for number, (timing, timing_type) in enumerate(timings, start=1):
        where = f"timing group {number} ({timing_type})" if len(timings) > 1 else f"the {timing_type} timing group"
        tables = [table for kind in TABLES for table in timing.groups(kind)]
        if not tables:
            raise GridError(f"{arc}: {where} holds none of {', '.join(TABLES)}")

        # Pass over scalar tables, such as the transitions of a disable arc
        for table in [table for table in tables if table.name != "scalar"]:
            label = f"{arc}: {table.kind} of {where}"
            grid = (_index(table, "index_1", label), _index(table, "index_2", label))
            if first is None:
                first = (f"{table.kind} of {where}", grid)
            elif grid != first[1]:
                axis = "index_1" if grid[0] != first[1][0] else "index_2"
                raise GridError(f"{label} carries another {axis} than {first[0]}")
    if first is None:
        raise GridError(f"{arc}: every table is scalar, so there is no grid")

    # Convert exactly, then check each axis
    index_1, index_2 = first[1]
    return Grid(
        check_axis([float(Fraction(value) * time_scale) for value in index_1], "index_1", arc),
        check_axis([float(Fraction(value) * load_scale) for value in index_2], "index_2", arc),
    )

"""Kit comparison per hd cell"""

import csv
import math
import re
import statistics
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from ..reading import read_json, read_text
from ..tran.bench import arc_name, arcs
from .error import ReportError

# Columns of signoff's models/reference.CORNER.csv
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")

DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")
TABLES = DELAY_TABLES + SLEW_TABLES

# An own value of the csv agrees with its tran result within the csv's six
# significant digits and the Liberty's ten
VALUE_TOLERANCE = 1e-5

NO_REFERENCE = (
    "The comparison with the kit's tables comes from a signoff run, and `make report` adds it"
    " after `signoff run signoff/hd-sample.toml`."
)


@dataclass(frozen=True)
class Entry:
    """One table entry that signoff compared with the kit, in ps."""

    cell: str
    pin: str
    output: str
    timing_type: str
    table: str
    row: int
    column: int
    own_ps: float
    kit_ps: float
    line: int

    @property
    def error_pct(self):
        """The error against the kit's value, |own - kit| / |kit|, in percent.

        A delay is negative where the output crosses its threshold before a
        slow input does, and the kit's tables hold such entries.
        """
        return abs(self.own_ps - self.kit_ps) / abs(self.kit_ps) * 100


@dataclass(frozen=True)
class WorstEntry:
    """The worst entry of a cell's worst arc, with its grid point and side vector."""

    entry: Entry
    slew_ps: float
    load_ff: float
    vector: str


@dataclass(frozen=True)
class ArcComparison:
    """The median errors of one compared arc, in percent."""

    pin: str
    output: str
    entries: int
    median_pct: float
    delay_median_pct: float | None
    slew_median_pct: float | None


@dataclass(frozen=True)
class AbsentArc:
    """An arc of the cell that signoff compared nothing of, with its tran status."""

    pin: str
    output: str
    status: str


@dataclass(frozen=True)
class CellComparison:
    """The kit comparison of one cell. A cell that signoff compared nothing of has no medians."""

    cell: str
    corner: str
    entries: int
    median_pct: float | None
    delay_median_pct: float | None
    slew_median_pct: float | None
    arcs: tuple
    absent: tuple
    worst_arc: ArcComparison | None
    worst: WorstEntry | None
    notes: tuple


@dataclass(frozen=True)
class CornerComparison:
    """The kit comparison of every hd cell of one corner, with signoff's median of the corner."""

    corner: str
    reference: Path
    entries: int
    signoff_median_pct: float
    cells: tuple


def median_error(entries):
    """Return the median error of entries in percent, or None for none."""
    errors = [entry.error_pct for entry in entries]
    return statistics.median(errors) if errors else None


# signoff's files


def csv_path(reference, corner):
    return Path(reference) / "models" / f"reference.{corner}.csv"


def _number(path, line, name, text):
    # Read one value of the csv as a finite number
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: line {line}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: line {line}: {name} {text!r} is not a finite number")
    return value


def _position(path, line, text):
    # Read an index such as "3 7" as two grid positions
    parts = text.split()
    if len(parts) != 2 or not all(re.fullmatch("[0-9]+", part) for part in parts):
        raise ReportError(f"{path}: line {line}: index {text!r} is not two grid positions such as '3 7'")

    # Read through Decimal, because Python's int refuses a text of over 4300 digits
    positions = int(Decimal(parts[0])), int(Decimal(parts[1]))
    if max(positions) > sys.maxsize:
        digits = max(len(part) for part in parts)
        raise ReportError(f"{path}: line {line}: index of {digits} digits is past any grid position")
    return positions


def read_entries(path, corner, cells):
    """Read signoff's csv of one corner and return its entries.

    cells are the hd cells of the sample at that corner. A row of any other
    cell, table or arc is refused, and so is a file without rows.
    """
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist; run signoff run signoff/hd-sample.toml first")
    text = read_text(path, ReportError)
    try:
        reader = csv.DictReader(text.splitlines())
        rows = [(reader.line_num, row) for row in reader]
    except csv.Error as error:
        raise ReportError(f"{path}: not a csv file ({error})") from None

    # Check the header
    missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise ReportError(f"{path}: no column {', '.join(missing)} in its header")
    known = {cell.name: cell for cell in cells}
    entries, seen = [], {}
    for line, row in rows:
        if None in row or None in row.values():
            raise ReportError(f"{path}: line {line} has not the {len(reader.fieldnames)} fields of its header")

        # Name a sample cell, one of its arcs and a timing table
        cell = known.get(row["cell"])
        if cell is None:
            raise ReportError(f"{path}: line {line}: {row['cell']!r} is not an hd cell of the sample at {corner}")
        pin, _, output = row["arc"].partition("-")
        if (pin, output) not in arcs(cell):
            raise ReportError(f"{path}: line {line}: {row['arc']!r} is not an arc of {cell.name}")
        if row["table"] not in TABLES:
            raise ReportError(f"{path}: line {line}: table {row['table']!r} is not one of {', '.join(TABLES)}")

        # Read the grid position and both values
        position = _position(path, line, row["index"])
        own = _number(path, line, "own_ps", row["own_ps"])
        kit = _number(path, line, "kit_ps", row["kit_ps"])
        if kit == 0:
            raise ReportError(f"{path}: line {line}: kit_ps {row['kit_ps']} is zero, so no error can be taken against it")

        # Refuse an entry given twice
        key = (cell.name, pin, output, row["table"], position)
        if key in seen:
            raise ReportError(f"{path}: line {line} gives the entry of line {seen[key]} again")
        seen[key] = line
        entries.append(Entry(cell.name, pin, output, row["timing_type"], row["table"], *position, own, kit, line))
    if not entries:
        raise ReportError(f"{path}: no rows")
    return entries


def _report_json(reference):
    # Read signoff's report.json as an object
    path = Path(reference) / "report.json"
    if not path.is_file():
        raise ReportError(f"{path} does not exist; run signoff run signoff/hd-sample.toml first")
    return path, read_json(path, ReportError, "a signoff report")


def read_signoff_median(reference, corner):
    """Return signoff's kit median of a corner in percent and its reference notes, from report.json."""
    path, data = _report_json(reference)
    key = f"kit_median_error_{corner}_plain_pct"
    try:
        check = data["checks"]["reference"]
        value = check["figures"][key]["value"]
        notes = check.get("notes", [])
    except (KeyError, TypeError, AttributeError):
        raise ReportError(f"{path}: checks.reference.figures holds no {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
        raise ReportError(f"{path}: checks.reference.notes is {notes!r}, not a list of texts")
    return float(value), notes


# The project's tran results


def _read_tran(path, cell, corner, pin, output):
    """Read one arc's tran result, refusing a file of another arc."""
    if not path.is_file():
        raise ReportError(f"{path} does not exist; run make first")
    data = read_json(path, ReportError, "a tran result")
    try:
        found = (data["cell"], data["corner"], data["pin"], data["output"])
        data["status"]
    except KeyError as error:
        raise ReportError(f"{path}: garbled tran result ({error!r})") from None
    if found != (cell, corner, pin, output):
        raise ReportError(f"{path} holds {found[2]} to {found[3]} of {found[0]} at {found[1]}, not {pin} to {output} of {cell} at {corner}")
    if data["status"] not in ("pass", "miss"):
        raise ReportError(f"{path}: status {data['status']!r} is not pass or miss")
    return data


def _check_shape(path, data):
    """Refuse a table or side vector grid that does not fit the arc's indices."""
    try:
        rows, columns = len(data["index_1"]), len(data["index_2"])
        for table in TABLES:
            for part in ("values", "side"):
                grid = data["tables"][table][part]
                if len(grid) != rows or any(len(row) != columns for row in grid):
                    raise ReportError(f"{path}: {table} {part} is not a {rows} x {columns} grid")
    except (KeyError, TypeError) as error:
        raise ReportError(f"{path}: garbled tran result ({error!r})") from None


def _grid_point(path, data, entry):
    """Return the slew, load and side vector of an entry, checking its own value against the tran result."""
    where = f"{entry.table} at index {entry.row} {entry.column}"
    try:
        index_1, index_2 = data["index_1"], data["index_2"]
        table = data["tables"][entry.table]
        if entry.row >= len(index_1) or entry.column >= len(index_2):
            raise ReportError(
                f"{path}: {where} of line {entry.line} of signoff's csv lies off its {len(index_1)} x {len(index_2)} grid"
            )
        slew, load = float(index_1[entry.row]), float(index_2[entry.column])
        value = float(table["values"][entry.row][entry.column])
        vector = table["side"][entry.row][entry.column]
    except (KeyError, TypeError, IndexError, ValueError) as error:
        raise ReportError(f"{path}: garbled tran result at {where} ({error!r})") from None
    if not isinstance(vector, str):
        raise ReportError(f"{path}: side vector of {where} is {vector!r}, not a text")

    # Refuse a csv of another build
    if abs(value * 1e12 - entry.own_ps) > VALUE_TOLERANCE * abs(value * 1e12):
        raise ReportError(
            f"{path}: {where} is {value * 1e12:.6g} ps, while line {entry.line} of signoff's csv gives {entry.own_ps:.6g} ps."
            " The csv and the runs come from different builds, so run signoff again."
        )
    return slew * 1e12, load * 1e15, vector


# Medians


def _compare_arc(pin, output, entries):
    return ArcComparison(
        pin,
        output,
        len(entries),
        median_error(entries),
        median_error([entry for entry in entries if entry.table in DELAY_TABLES]),
        median_error([entry for entry in entries if entry.table in SLEW_TABLES]),
    )


def _first_greatest(items, value):
    # Pick the first item of greatest value, so that a tie goes to the earlier one
    best = None
    for item in items:
        if best is None or value(item) > value(best):
            best = item
    return best


def compare_cell(cell, corner, entries, runs, notes=()):
    """Return the kit comparison of one cell from its entries of signoff's csv.

    Every compared arc's tran result under runs/CORNER/CELL is read, and each
    entry must lie on its grid with the value that the Liberty took from it.
    The worst arc is the one of greatest median error, and its worst entry is
    the one of greatest error, with the side vector that gave it.
    """
    run_dir = Path(runs) / corner / cell.name
    compared, absent, points = [], [], {}
    for pin, output in arcs(cell):
        path = run_dir / f"tran_{arc_name(pin, output)}.json"
        data = _read_tran(path, cell.name, corner, pin, output)
        own = [entry for entry in entries if (entry.pin, entry.output) == (pin, output)]

        # Note an arc that signoff compared nothing of
        if not own:
            absent.append(AbsentArc(pin, output, str(data["status"])))
            continue

        # Refuse a compared arc that the library leaves out
        if data["status"] != "pass":
            raise ReportError(
                f"{path} has status {data['status']!r}, which the library leaves out, yet signoff's csv compares it."
                " The csv and the runs come from different builds, so run signoff again."
            )

        # Check the timing type of each entry
        for entry in own:
            if entry.timing_type != data.get("timing_type"):
                raise ReportError(
                    f"{path}: timing_type {data.get('timing_type')!r} differs from {entry.timing_type!r}"
                    f" of line {entry.line} of signoff's csv"
                )

        # Place every entry on the grid
        _check_shape(path, data)
        for entry in sorted(own, key=lambda item: (TABLES.index(item.table), item.row, item.column)):
            points[entry] = _grid_point(path, data, entry)
        compared.append(_compare_arc(pin, output, own))
    if not compared:
        return CellComparison(cell.name, corner, 0, None, None, None, (), tuple(absent), None, None, tuple(notes))

    # Pick the worst arc and its worst entry
    worst_arc = _first_greatest(compared, lambda arc: arc.median_pct)
    ordered = [entry for entry in points if (entry.pin, entry.output) == (worst_arc.pin, worst_arc.output)]
    entry = _first_greatest(ordered, lambda item: item.error_pct)
    worst = WorstEntry(entry, *points[entry])
    return CellComparison(
        cell.name,
        corner,
        len(entries),
        median_error(entries),
        median_error([entry for entry in entries if entry.table in DELAY_TABLES]),
        median_error([entry for entry in entries if entry.table in SLEW_TABLES]),
        tuple(compared),
        tuple(absent),
        worst_arc,
        worst,
        tuple(notes),
    )


def compare_corner(reference, corner, cells, runs):
    """Break signoff's kit median of one corner down by hd cell.

    reference is signoff's output folder, such as build/signoff/hd-sample,
    cells are the sample's hd cells at the corner and runs is build/runs.
    The corner's median is quoted from signoff's report.json and never
    recomputed, because the gate is signoff's.
    """
    path = csv_path(reference, corner)
    entries = read_entries(path, corner, cells)
    signoff_median, notes = read_signoff_median(reference, corner)

    # Break the entries down by cell
    compared = []
    for cell in cells:
        own = [entry for entry in entries if entry.cell == cell.name]
        named = [note for note in notes if cell.name in note]
        compared.append(compare_cell(cell, corner, own, runs, named))
    return CornerComparison(corner, Path(reference), len(entries), signoff_median, tuple(compared))


# Report text


def percent(value):
    return "none" if value is None else f"{value:.2f}"


def vector_text(vector):
    return vector or "none"


def _arc_text(arc):
    return f"{arc.pin} to {arc.output}"


def _absent_lines(comparison):
    """Say why signoff compared nothing of a cell or of some of its arcs."""
    lines = []
    if not comparison.arcs:
        missed = [arc for arc in comparison.absent if arc.status == "miss"]
        if len(missed) == 1 == len(comparison.absent):
            lines.append(
                f"The signoff run compared none of the tables of {comparison.cell}, as the library holds no arc of it."
                f" Its only arc, {_arc_text(missed[0])}, missed the midpoint rule and is left out."
            )
        elif len(missed) == len(comparison.absent):
            lines.append(
                f"The signoff run compared none of the tables of {comparison.cell}, as the library holds no arc of it."
                f" Each of its arcs ({', '.join(_arc_text(arc) for arc in missed)}) missed the midpoint rule and is left out."
            )
        else:
            lines.append(
                f"The signoff run compared none of the tables of {comparison.cell}, although the library holds arcs of it."
                " The kit may ship no table of the same arc and range."
            )
    else:
        for arc in comparison.absent:
            if arc.status == "miss":
                lines.append(
                    f"The signoff run compared no table of arc {_arc_text(arc)},"
                    " which missed the midpoint rule and is left out of the library."
                )
            else:
                lines.append(f"The signoff run compared no table of arc {_arc_text(arc)}, although the library holds it.")
    lines += [f'The signoff report notes "{note}".' for note in comparison.notes]
    return lines


def worst_text(comparison):
    """Name the worst arc, its worst entry and the side vector that gave it."""
    arc, point = comparison.worst_arc, comparison.worst
    entry = point.entry
    text = (
        f"The worst arc is {_arc_text(arc)}, with a median error of {percent(arc.median_pct)}% over {arc.entries} entries."
        f" Its worst entry is {entry.table} at a slew of {point.slew_ps:.6g} ps and a load of {point.load_ff:.6g} fF,"
        f" where the own table gives {entry.own_ps:.6g} ps against the kit's {entry.kit_ps:.6g} ps,"
        f" an error of {percent(entry.error_pct)}%."
    )

    # Name the side vector, which a one-input cell has none of
    if point.vector:
        return f"{text} The side vector {point.vector} gave that entry."
    return f"{text} The arc has no side input to set."


def kit_section(comparison, reference):
    """Return the cell report's section of the kit comparison."""
    lines = ["", "## Kit comparison", ""]
    lines.append(
        f"This section breaks down the reference check of the signoff run in {reference} by arc."
        " The gate is signoff's. Each figure is the median of |own - kit| / kit over the entries that signoff compared."
    )
    if not comparison.arcs:
        lines += [""] + _absent_lines(comparison)
        return "\n".join(lines) + "\n"

    # List each compared arc
    lines += ["", "| Arc | Entries | Median delay error (%) | Median slew error (%) |", "|---|---|---|---|"]
    for arc in comparison.arcs:
        lines.append(f"| {_arc_text(arc)} | {arc.entries} | {percent(arc.delay_median_pct)} | {percent(arc.slew_median_pct)} |")
    lines.append(
        f"| all arcs | {comparison.entries} | {percent(comparison.delay_median_pct)} | {percent(comparison.slew_median_pct)} |"
    )
    lines += ["", f"The median error over all {comparison.entries} entries of the cell is {percent(comparison.median_pct)}%."]
    lines.append(worst_text(comparison))
    absent = _absent_lines(comparison)
    if absent:
        lines += [""] + absent
    return "\n".join(lines) + "\n"


def kit_summary(corners):
    """Return the summary's table of the kit comparison, one row per hd cell."""
    lines = ["", "## Kit comparison of the hd cells", ""]
    lines.append(
        "Each row breaks down the kit median of signoff's reference check by cell. The gate is signoff's."
        " The cell reports list each arc and the worst entry."
    )
    lines += ["", "| Cell | Corner | Entries | Median delay error (%) | Median slew error (%) | Worst arc | Vector |"]
    lines.append("|---|---|---|---|---|---|---|")
    for corner in corners:
        for cell in corner.cells:
            if not cell.arcs:
                lines.append(f"| {cell.cell} | {cell.corner} | none | none | none | none | none |")
                continue
            lines.append(
                f"| {cell.cell} | {cell.corner} | {cell.entries} | {percent(cell.delay_median_pct)} |"
                f" {percent(cell.slew_median_pct)} | {_arc_text(cell.worst_arc)} | {vector_text(cell.worst.vector)} |"
            )

    # Quote signoff's median of each corner
    for corner in corners:
        lines += [
            "",
            f"The signoff run in {corner.reference} gives a kit median of {corner.signoff_median_pct:.4f}%"
            f" at {corner.corner} over the {corner.entries} entries of its csv.",
        ]
        for cell in corner.cells:
            if not cell.arcs:
                lines += _absent_lines(cell)
    return "\n".join(lines) + "\n"


def kit_lines(corner):
    """Return the printed lines of one corner, one of signoff's median and one per cell."""
    lines = [f"kit median at {corner.corner}: signoff {corner.signoff_median_pct:.4f}% over {corner.entries} entries"]
    for cell in corner.cells:
        where = f"kit median {cell.cell} at {cell.corner}"
        if not cell.arcs:
            lines.append(f"{where}: none, signoff compared none of its tables")
            continue
        lines.append(
            f"{where}: delay {percent(cell.delay_median_pct)}%, slew {percent(cell.slew_median_pct)}%,"
            f" worst arc {_arc_text(cell.worst_arc)} ({vector_text(cell.worst.vector)})"
        )
    return lines

"""Transient arc bench"""

import json
import math
import os
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from ..cells.catalogue import NAME, side_text
from ..cells.function import FunctionError, timing_sense
from ..liberty import read_header
from ..spice.deck import cell_values, node, ramp_alter, ramp_text, read_columns, render, side_alters
from ..spice.measure import EDGES, MeasureError, Thresholds, delay, transition
from ..reading import read_json, read_toml
from ..spice.runner import SimulationError
from . import grid

# Time that the input rests at its first level before the ramp
RAMP_START = 20e-12

# The output must end within this share of the supply of its rail
SETTLE_SHARE = 0.01

# Repeats of a run that did not settle, each with twice the stop time
SETTLE_REPEATS = 3

# Time after the ramp, in expected output transitions, and its floor. An
# exponential edge is within 1% of its rail about 2.8 transitions after it
# crosses 50%, and a run that has not settled is repeated with twice the time.
TAIL_TRANSITIONS = 4
TAIL_FLOOR = 50e-12

# Ramp time of the input source as the deck declares it, which the first alter replaces
FIRST_RAMP_TIME = 10e-12

# Instance name of the load capacitor
LOAD_NAME = "cload"

# Expected output transition where no earlier point tells
FIRST_TRANSITION = 100e-12

# The hd cell whose kit grid an own cell of each kind starts from
GRID_CELL = {
    "inv": "sky130_fd_sc_hd__inv_2",
    "nand2": "sky130_fd_sc_hd__nand2_1",
    "nor2": "sky130_fd_sc_hd__nor2_1",
}

# Tables of each output edge
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

GRIDS_FILE = Path("config") / "grids.toml"


class TranError(RuntimeError):
    """An arc whose tables the bench could not simulate."""


# Step control


@dataclass(frozen=True)
class StepControl:
    """ngspice's step control of a transient run.

    The limit is a fixed time step limit in seconds (rule "fixed"), or a share
    of the expected output transition (rule "transition") or of the run's stop
    time (rule "run"), where value is the divisor, never below floor seconds
    where a floor is given. A tolerance of None keeps ngspice's default.
    """

    name: str
    rule: str
    value: float
    method: str = "trap"
    reltol: float | None = None
    chgtol: float | None = None
    trtol: float | None = None
    floor: float | None = None

    def __post_init__(self):
        if self.rule not in ("fixed", "transition", "run"):
            raise TranError(f"step control {self.name}: unknown rule {self.rule!r}")
        if self.method not in ("trap", "gear"):
            raise TranError(f"step control {self.name}: unknown method {self.method!r}")
        if not (math.isfinite(self.value) and self.value > 0):
            raise TranError(f"step control {self.name}: the limit's value {self.value!r} is not a positive number")
        for label in ("reltol", "chgtol", "trtol", "floor"):
            tolerance = getattr(self, label)
            if tolerance is not None and not (math.isfinite(tolerance) and tolerance > 0):
                raise TranError(f"step control {self.name}: {label} {tolerance!r} is not a positive number")
        if self.floor is not None and self.rule == "fixed":
            raise TranError(f"step control {self.name}: a fixed limit takes no floor")

    def options(self):
        """Return the deck's options line of the method and tolerances."""
        fields = [f"method={self.method}"]
        for label in ("reltol", "chgtol", "trtol"):
            tolerance = getattr(self, label)
            if tolerance is not None:
                fields.append(f"{label}={tolerance:.6g}")
        return ".options " + " ".join(fields)

    def limit(self, transition, stop):
        """Return the step limit of a run of a stop time whose output transition is expected to be as given."""
        if self.rule == "fixed":
            return self.value
        share = transition / self.value if self.rule == "transition" else stop / self.value
        return share if self.floor is None else max(self.floor, share)

    def describe(self):
        """Return the setting in a few words for reports."""
        limit = {
            "fixed": f"step limit {self.value * 1e12:g} ps",
            "transition": f"step limit transition/{self.value:g}",
            "run": f"step limit run/{self.value:g}",
        }[self.rule]
        if self.floor is not None:
            limit += f" and at least {self.floor * 1e12:g} ps"
        tolerances = [f"{label}={getattr(self, label):g}" for label in ("reltol", "chgtol", "trtol") if getattr(self, label) is not None]
        return ", ".join([self.method, limit, *(tolerances or ["default tolerances"])])


# The step control of every run, the cheapest that met the bound of the study
# in reports/tran-step.md. The limit is a 200th of the expected output
# transition and never under 1 ps, at ngspice's default tolerances.
STEP = StepControl("trap-t200", "transition", 200, floor=1e-12)

# The reference of the study, a fixed step limit of 0.1 ps at default tolerances
REFERENCE_STEP = StepControl("reference", "fixed", 1e-13)


def settings(step=None):
    """Return the bench's constants and a run's step control, which the session cache key carries."""
    return {
        "step": asdict(step or STEP),
        "ramp_start": RAMP_START,
        "settle_share": SETTLE_SHARE,
        "settle_repeats": SETTLE_REPEATS,
        "tail_transitions": TAIL_TRANSITIONS,
        "tail_floor": TAIL_FLOOR,
        "first_transition": FIRST_TRANSITION,
        "first_ramp_time": FIRST_RAMP_TIME,
    }


def ramp_time(thresholds, edge, slew):
    """Return the 0 to 100% time of a ramp whose slew thresholds lie the slew times the derate apart."""
    lower, upper = thresholds.slew(edge)
    return slew * thresholds.derate / (upper - lower)


def settled(final, rail, vdd):
    """Tell whether an output's last sample lies within SETTLE_SHARE of the supply of its rail."""
    return abs(final - rail) <= SETTLE_SHARE * vdd


def arc_name(pin, output):
    """Name an arc as its result file does, such as `A_Y`."""
    return f"{pin}_{output}"


def other_edge(edge):
    return "fall" if edge == "rise" else "rise"


def output_edge(sense, input_edge):
    """Return the output edge that an input edge gives under a timing sense."""
    return input_edge if sense == "positive_unate" else other_edge(input_edge)


def arc_sense(cell, pin, output):
    """Return the timing sense of an arc from the function, the same under every side vector."""
    senses = set()
    for vector in pin.side:
        try:
            senses.add(timing_sense(output.function, pin.name, vector))
        except FunctionError as error:
            raise TranError(f"{cell.name} {pin.name} to {output.name}: {error}") from error
    if len(senses) != 1:
        raise TranError(
            f"{cell.name} {pin.name} to {output.name}: senses {sorted(senses)} under its side vectors;"
            " non-unate arcs are not built"
        )
    return senses.pop()


@dataclass(frozen=True)
class Point:
    """One run of the bench: an input edge under a side vector at a slew and a load."""

    edge: str
    side: str
    slew: float
    load: float


# Grid sources


def _key(corner, cell, pin, output):
    return f"{corner.name}/{cell.name}/{pin}/{output}"


def _axes(entry, where):
    """Check the two index axes of a grid entry or a result, as seconds and farads."""
    axes = {}
    for axis in ("index_1", "index_2"):
        if axis not in entry:
            raise TranError(f"{where}: has no {axis}")
        try:
            values = grid.check_axis(entry[axis], axis, where)
        except grid.GridError as error:
            raise TranError(str(error)) from None
        if values[0] < 0:
            raise TranError(f"{where}: {axis} starts at {values[0]!r}, below zero")
        if len(values) > grid.MAX_INDEX_VALUES:
            raise TranError(f"{where}: {axis} holds {len(values)} values, more than {grid.MAX_INDEX_VALUES}")
        axes[axis] = values
    return axes


def _check_key(key, where):
    # Refuse a key that is not CORNER/CELL/PIN/OUTPUT, which grids.toml could not carry
    parts = key.split("/") if isinstance(key, str) else []
    if len(parts) != 4 or not all(NAME.fullmatch(part) for part in parts):
        raise TranError(f"{where}: {key!r} is not a key CORNER/CELL/PIN/OUTPUT of names")
    return key


def read_grids(path):
    """Read the entries of config/grids.toml as index values by arc key, or none when it is missing."""
    path = Path(path)
    if not path.is_file():
        return {}
    table = read_toml(path, TranError)
    unknown = sorted(set(table) - {"grid"})
    if unknown:
        raise TranError(f"{path}: holds {', '.join(unknown)}, and a grids file holds only [grid.KEY] tables")
    entries = table.get("grid", {})
    if not isinstance(entries, dict):
        raise TranError(f"{path}: grid is {entries!r}, not a table of arcs")
    grids = {}
    for key, entry in entries.items():
        where = f"{path}: grid {key}"
        _check_key(key, f"{path}: grid")
        if not isinstance(entry, dict) or set(entry) != {"index_1", "index_2"}:
            found = sorted(entry) if isinstance(entry, dict) else entry
            raise TranError(f"{where}: holds {found!r}, not index_1 and index_2")
        grids[key] = _axes(entry, where)
    return grids


def committed_grid(project, corner, cell, pin, output):
    """Return the committed index values of an arc from config/grids.toml, or None."""
    entry = read_grids(Path(project.root) / GRIDS_FILE).get(_key(corner, cell, pin, output))
    if entry is None:
        return None
    return entry["index_1"], entry["index_2"]


def starting_grid(project, corner, cell, pin, output):
    """Return the arc's first index values and where they came from.

    The committed grid of a finished refinement comes first. Otherwise the grid
    is the kit's, of the same hd cell or of the hd cell of the same kind, read
    from the Liberty file that gives the corner its header.
    """
    committed = committed_grid(project, corner, cell, pin, output)
    if committed is not None:
        return committed, f"{GRIDS_FILE}"
    source = cell.name if not cell.is_own else GRID_CELL[cell.kind]
    path = corner.header_path()
    try:
        index_1, index_2 = grid.kit_grid(path, source, pin, output)
    except grid.GridError as error:
        raise TranError(f"{cell.name} {pin} to {output}: {error}") from error
    return (index_1, index_2), f"kit {source} {pin} to {output} in {path.name}"


def read_final_grid(path):
    """Read the job, arc and final index values of a tran_PIN_OUTPUT.json."""
    path = Path(path)
    data = read_json(path, TranError, "a tran result")
    names = [data.get(name) for name in ("corner", "cell", "pin", "output")]
    if not all(isinstance(name, str) for name in names):
        raise TranError(f"{path}: not a tran result (its corner, cell, pin and output are {names!r})")
    key = _check_key("/".join(names), str(path))
    return key, _axes(data, str(path))


def write_grids(project, result_paths, path=None):
    """Rewrite config/grids.toml with the final grid of each arc result, keeping other entries."""
    path = Path(path) if path else Path(project.root) / GRIDS_FILE
    entries = read_grids(path)
    for result in result_paths:
        key, axes = read_final_grid(result)
        entries[key] = axes
    lines = [
        "# Final index grids of the transient arcs, in seconds and farads",
        "#",
        "# Generated by unfurl grids (make grids) from build/runs/*/*/tran_*.json.",
        "# The transient bench starts each arc from its entry here, so that a run",
        "# simulates the final grid and refines only where it still misses.",
    ]
    for key in sorted(entries):
        lines += ["", f'[grid."{key}"]']
        for axis in ("index_1", "index_2"):
            lines.append(f"{axis} = [{', '.join(repr(float(value)) for value in entries[key][axis])}]")
    path.write_text("\n".join(lines) + "\n")
    return path


# Bench


class ArcBench:
    """Every run of one arc in one ngspice session."""

    def __init__(self, project, sessions, cell, corner, pin, output, run_dir, step=None):
        self.project = project
        self.step = step or STEP
        self.sessions = sessions
        self.cell = cell
        self.corner = corner
        self.pin = pin
        self.output = output
        self.run_dir = Path(run_dir)
        self.header = read_header(corner.header_path())
        self.thresholds = Thresholds.from_header(self.header)
        self.sense = arc_sense(cell, pin, output)
        self.sides = {side_text(vector): vector for vector in pin.side}
        self.measured = {}
        self.session = None
        self.deck = None
        self.core_seconds = 0.0
        self.runs = 0
        self.repeats = 0

    def where(self, point=None):
        text = f"{self.cell.name} {self.pin.name} to {self.output.name} at {self.corner.name}"
        if point is None:
            return text
        return f"{text}: {self.label(point)}"

    def label(self, point):
        side = f" {point.side}" if point.side else ""
        return f"input {point.edge}{side} slew {point.slew * 1e12:.6g} ps load {point.load * 1e15:.6g} fF"

    def circuit(self):
        """Render the circuit that the session loads once.

        The input ramp, the side levels of the pin's first side vector and the
        load stand until the first point sets its own by alter.
        """
        values = cell_values(self.project, self.cell, self.corner)
        vdd = self.corner.vdd
        inputs = []
        for other in self.cell.inputs:
            name = node(other.name)
            if other.name == self.pin.name:
                inputs.append(f"V{other.name} {name} 0 pwl({ramp_text(0.0, vdd, RAMP_START, FIRST_RAMP_TIME)})")
            else:
                level = self.pin.side[0][other.name] * vdd
                inputs.append(f"V{other.name} {name} 0 {level:.6g}")
        return render(
            "tran.sp",
            pin=self.pin.name,
            output=self.output.name,
            output_node=node(self.output.name),
            step_options=self.step.options(),
            inputs="\n".join(inputs),
            **values,
        )

    def open(self):
        """Open the arc's session, which loads the circuit at its first live step."""
        deck_name = f"{arc_name(self.pin.name, self.output.name)}.sp"
        try:
            self.session = self.sessions.open(self.circuit(), self.run_dir, deck_name, settings(self.step))
        except SimulationError as error:
            raise TranError(f"{self.where()}: load: {error}") from error
        self.deck = self.run_dir / deck_name
        return self.session

    def ramp_time(self, point):
        """Return the 0 to 100% time of a point's input ramp."""
        return ramp_time(self.thresholds, point.edge, point.slew)

    def expected_transition(self, point):
        """Guess the output transition from the nearest measured point of the same edge and side.

        A larger load than that point's scales the guess up in proportion.
        """
        known = [(key, figures) for key, figures in self.measured.items() if (key.edge, key.side) == (point.edge, point.side)]
        if not known:
            return FIRST_TRANSITION
        key, figures = min(known, key=lambda item: (abs(item[0].load - point.load), abs(item[0].slew - point.slew)))
        return figures["transition"] * max(1.0, point.load / key.load)

    def commands(self, point, stop, limit, file_name):
        """Return the step that sets a point's sources and load by alter and runs it under a step limit.

        alter changes the instances of the loaded circuit, so ngspice neither
        expands the circuit nor evaluates the kit's model parameters again, as
        it does after alterparam and reset. Each tran starts from the DC
        operating point of the new values.
        """
        vdd = self.corner.vdd
        start_level, end_level = (0.0, vdd) if point.edge == "rise" else (vdd, 0.0)

        # Set the input ramp and the load, and hold each other input at the point's side vector
        lines = [
            ramp_alter(self.pin.name, start_level, end_level, RAMP_START, self.ramp_time(point)),
            f"alter @{LOAD_NAME}[capacitance] = {point.load:.12g}",
            *side_alters(self.cell, self.pin, self.sides[point.side], vdd),
        ]

        # Run from the operating point and write the waveforms
        lines += [
            f"tran {limit:.6g} {stop:.12g} 0 {limit:.6g}",
            f"wrdata {file_name} v({node(self.pin.name)}) v({node(self.output.name)})",
        ]
        return lines

    def stop_time(self, point, expected):
        """Return a point's first stop time, scaled to its ramp and its expected output transition."""
        return RAMP_START + self.ramp_time(point) + max(TAIL_FLOOR, TAIL_TRANSITIONS * expected)

    def file_name(self, point):
        side = f"_{point.side.replace(' ', '_')}" if point.side else ""
        return f"{self.pin.name}_{point.edge}{side}_slew{point.slew * 1e12:.6g}ps_load{point.load * 1e15:.6g}fF.txt"

    def run_point(self, point):
        """Simulate one point until its output settles, and measure it."""
        if point in self.measured:
            return self.measured[point]
        vdd = self.corner.vdd
        out_edge = output_edge(self.sense, point.edge)
        rail = vdd if out_edge == "rise" else 0.0
        expected = self.expected_transition(point)
        stop = self.stop_time(point, expected)
        name = self.file_name(point)
        for attempt in range(SETTLE_REPEATS + 1):
            label = self.label(point) + (f" repeat {attempt}" if attempt else "")
            limit = self.step.limit(expected, stop)
            try:
                files = self.session.run(self.commands(point, stop, limit, name), [name], label)
                time, vin, vout = read_columns(files[name], name, columns=3)
            except SimulationError as error:
                raise TranError(f"{self.where(point)}: {error}") from error
            self.runs += 1
            if settled(vout[-1], rail, vdd):
                break
            if attempt == SETTLE_REPEATS:
                raise TranError(
                    f"{self.where(point)}: {self.deck}: the output ends at {vout[-1]:.6g} V after {stop * 1e9:.6g} ns,"
                    f" not within {SETTLE_SHARE:.0%} of the supply of {rail:g} V after {SETTLE_REPEATS} repeats"
                )
            self.repeats += 1
            stop *= 2

        # Measure at the header's thresholds between the rails
        try:
            figures = {
                "delay": delay(time, vin, vout, point.edge, out_edge, self.thresholds, 0.0, vdd, self.where(point)),
                "transition": transition(time, vout, out_edge, self.thresholds, 0.0, vdd, self.where(point)),
            }
        except MeasureError as error:
            raise TranError(f"{error} ({self.deck})") from error
        self.measured[point] = figures
        return figures

    def entries(self, slew, load, candidates=None):
        """Return each table's slowest entry over the side vectors at one point, with its side.

        candidates, when given, maps each input edge to the side labels to run,
        in place of every side of the pin.
        """
        found = {}
        for edge in EDGES:
            delay_table, transition_table = TABLES[output_edge(self.sense, edge)]
            sides = self.sides if candidates is None else candidates.get(edge)
            if not sides:
                raise TranError(f"{self.where()}: no side to run for input {edge} at slew {slew:.6g} s and load {load:.6g} F")
            runs = [(side, self.run_point(Point(edge, side, slew, load))) for side in sides]
            for table, figure in ((delay_table, "delay"), (transition_table, "transition")):
                try:
                    found[table] = grid.slowest([(side, figures[figure]) for side, figures in runs], self.where())
                except grid.GridError as error:
                    raise TranError(f"{self.where()}: {table}: {error}") from error
        return found

    def tables(self, index_1, index_2):
        """Simulate every grid point and return the tables with the side of each entry."""
        tables = {name: {"values": [], "side": []} for name in TABLE_NAMES}
        for slew in index_1:
            rows = {name: ([], []) for name in TABLE_NAMES}
            for load in index_2:
                for name, (side, value) in self.entries(slew, load).items():
                    rows[name][0].append(value)
                    rows[name][1].append(side)
            for name, (values, sides) in rows.items():
                tables[name]["values"].append(values)
                tables[name]["side"].append(sides)
        return tables

    def midpoint_sides(self, midpoint, tables):
        """Return, for each input edge, the sides that gave a slowest entry at either end of a midpoint's edge.

        A midpoint runs only these sides. A side that is slowest at neither end
        of a short edge is taken not to be the slowest in its middle.
        """
        ends = [(midpoint.i, midpoint.j)]
        ends.append((midpoint.i + 1, midpoint.j) if midpoint.axis == "index_1" else (midpoint.i, midpoint.j + 1))
        candidates = {}
        for edge in EDGES:
            names = TABLES[output_edge(self.sense, edge)]
            try:
                wanted = {tables[name]["side"][i][j] for name in names for i, j in ends}
            except (KeyError, IndexError, TypeError) as error:
                raise TranError(f"{self.where()}: {midpoint.label()}: the tables give no side at its ends ({error!r})") from error
            unknown = sorted(wanted - set(self.sides))
            if unknown:
                raise TranError(f"{self.where()}: {midpoint.label()}: the tables name side {unknown[0]!r}, which the pin lacks")
            candidates[edge] = [side for side in self.sides if side in wanted]
        return candidates

    def midpoints(self, index_1, index_2, tables):
        """Simulate the midpoint of every grid edge and return each table's slowest value there."""
        found = {}
        for midpoint in grid.edge_midpoints(index_1, index_2, self.where()):
            candidates = self.midpoint_sides(midpoint, tables)
            entries = self.entries(midpoint.x, midpoint.y, candidates)
            found[midpoint] = {name: value for name, (_, value) in entries.items()}
        return found


def characterise_arc(project, sessions, cell, corner, pin, output, run_dir):
    """Simulate an arc on its grid, refine the grid by edge midpoints, and return its result."""
    bench = ArcBench(project, sessions, cell, corner, pin, output, run_dir)
    (index_1, index_2), source = starting_grid(project, corner, cell, pin.name, output.name)
    where = bench.where()
    passes = 0
    with bench.open() as session:
        while True:
            passes += 1
            tables = bench.tables(index_1, index_2)
            simulated = bench.midpoints(index_1, index_2, tables)
            values = {name: table["values"] for name, table in tables.items()}
            try:
                misses = grid.midpoint_misses(index_1, index_2, values, simulated, where)
                worst = grid.worst_midpoint(index_1, index_2, values, simulated, where)
                refined = grid.refine(index_1, index_2, misses, where=where) if misses else None
            except grid.GridError as error:
                raise TranError(str(error)) from error
            print(
                f"tran: {where} pass {passes}: {len(index_1)} x {len(index_2)} grid,"
                f" {len(simulated)} midpoints, {len(misses)} missed, {bench.runs} runs",
                file=sys.stderr,
            )
            # Stop when nothing missed, or when every missed axis is full
            if not misses or (list(refined.index_1), list(refined.index_2)) == (list(index_1), list(index_2)):
                break
            index_1, index_2 = refined.index_1, refined.index_2
    status = "miss" if misses else "pass"
    return {
        "cell": cell.name,
        "corner": corner.name,
        "vdd": corner.vdd,
        "pin": pin.name,
        "output": output.name,
        "timing_sense": bench.sense,
        "timing_type": "combinational",
        "index_1": list(index_1),
        "index_2": list(index_2),
        "tables": tables,
        "status": status,
        "midpoints": {
            "checked": len(simulated),
            "missed": [_miss_entry(miss) for miss in misses],
            "worst": _miss_entry(worst),
        },
        "grid": {"source": source, "passes": passes},
        "runs": bench.runs,
        "repeats": bench.repeats,
        "ngspice": sessions.version_line,
        "step": bench.step.describe(),
        "core_seconds": round(session.core_seconds, 2),
        "decks": [os.path.relpath(bench.deck, project.root)],
    }


def _miss_entry(miss):
    """Print a midpoint comparison for the result file."""
    return {
        "table": miss.table,
        "axis": miss.midpoint.axis,
        "slew": miss.midpoint.x,
        "load": miss.midpoint.y,
        "interpolated": miss.interpolated,
        "simulated": miss.simulated,
        "error": miss.error,
        "allowed": miss.allowed,
    }


def find_pins(cell, pin_name, output_name):
    """Return the input and output pins of an arc, refusing names that the cell lacks."""
    pin = cell.pins.get(pin_name)
    output = cell.pins.get(output_name)
    if pin is None or pin.direction != "input":
        raise TranError(f"{cell.name} has no input {pin_name}")
    if output is None or output.direction != "output":
        raise TranError(f"{cell.name} has no output {output_name}")
    return pin, output


def arcs(cell):
    """List the (input, output) pin names of every arc of a cell."""
    return [(pin.name, output.name) for output in cell.outputs for pin in cell.inputs]


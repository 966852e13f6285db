"""Pin capacitance bench"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..liberty import read_header
from ..spice.deck import DeckError, cell_values, node, ramp_alter, ramp_text, read_columns, render, side_level
from ..spice.measure import EDGES, Thresholds
from ..spice.runner import SimulationError
from .bench import SETTLE_SHARE, ramp_time

# Largest time step of every run. The charge integral keeps the fixed step,
# because the step study of reports/tran-step.md bounds delays and transitions only.
TIME_STEP = 1e-12

# Time between the header's slew thresholds of every ramp, before the slew derate
RAMP_SLEW = 100e-12

# Rest at the first level before the ramp
RAMP_LEAD = 50e-12

# Time after the ramp for the unloaded output to reach its rail
SETTLE_TIME = 1e-9

# Share of the stop time by which the last sample may fall short, as wrdata rounds it to 12 digits
STOP_ROUNDING = 1e-9

DECK_NAME = "cap.sp"

# Columns of each run's file, in the order that wrdata writes them
COLUMNS = ("time", "source current", "output", "pin")


class CapacitanceError(RuntimeError):
    """A pin capacitance that can't be measured."""


@dataclass(frozen=True)
class Ramp:
    """The waveform of one edge at the pin: a rest, a straight ramp, and a rest until the stop time."""

    edge: str
    start_level: float
    end_level: float
    lead: float
    time: float
    stop: float


def ramp(thresholds, edge, vdd):
    """Return the ramp of an edge whose slew thresholds lie RAMP_SLEW times the derate apart."""
    time = ramp_time(thresholds, edge, RAMP_SLEW)
    start_level, end_level = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return Ramp(edge, start_level, end_level, RAMP_LEAD, time, RAMP_LEAD + time + SETTLE_TIME)


def file_name(pin, edge):
    """Name the file of one run, such as `A_rise.txt`."""
    return f"{pin}_{edge}.txt"


def output_pin(cell):
    """Return the single output, which the runs leave unloaded."""
    outputs = cell.outputs
    if len(outputs) != 1:
        raise CapacitanceError(f"{cell.name}: the capacitance bench watches one output, found {len(outputs)}")
    return outputs[0]


# Deck


def run_commands(cell, pin, output, ramp, vdd):
    """Return the control lines that set one pin's edge by alter, run it and write its file."""
    lines = [f"* {pin.name} {ramp.edge}"]

    # Ramp the pin and hold every other input at the pin's first side vector
    for other in cell.inputs:
        if other.name == pin.name:
            start, end = ramp.start_level, ramp.end_level
        else:
            start = end = side_level(cell, pin, pin.side[0], other, vdd)
        lines.append(ramp_alter(other.name, start, end, ramp.lead, ramp.time))

    # Run to the stop time and write the pin's source current
    source = f"v{node(pin.name)}"
    lines += [
        f"tran {TIME_STEP:.6g} {ramp.stop:.12g} 0 {TIME_STEP:.6g}",
        f"wrdata {file_name(pin.name, ramp.edge)} i({source}) v({node(output.name)}) v({node(pin.name)})",
    ]
    return lines


def render_deck(project, cell, corner, ramps):
    """Render the one deck that runs every input pin of a cell at a corner, rise then fall."""
    output = output_pin(cell)

    # Declare every input at 0 V, until the first alter gives it its ramp
    rise = ramps["rise"]
    inputs = [f"V{pin.name} {node(pin.name)} 0 pwl({ramp_text(0.0, 0.0, rise.lead, rise.time)})" for pin in cell.inputs]

    # List the runs
    analyses = []
    for pin in cell.inputs:
        for edge in EDGES:
            analyses += run_commands(cell, pin, output, ramps[edge], corner.vdd)

    return render(
        "cap.sp",
        inputs="\n".join(inputs),
        analyses="\n".join(analyses),
        **cell_values(project, cell, corner),
    )


# Measurement


def charge(time, current):
    """Return the charge of a sampled current by the trapezoid rule on its samples."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    return float(np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2))


def check_span(time, ramp, where):
    """Refuse a run that does not start at 0 s, step forward, and reach its stop time."""
    if time[0] != 0.0:
        raise CapacitanceError(f"{where}: the run starts at {time[0]:.6g} s, not at 0 s")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise CapacitanceError(
            f"{where}: time does not rise strictly, {time[index]:.6g} s is followed by {time[index + 1]:.6g} s"
        )
    if time[-1] < ramp.stop * (1 - STOP_ROUNDING):
        raise CapacitanceError(f"{where}: the run ends at {time[-1]:.6g} s, before its stop time of {ramp.stop:.6g} s")


def check_pin(pin, ramp, vdd, where):
    """Refuse a file whose pin does not run from the edge's start level to its end level."""
    allowed = SETTLE_SHARE * vdd
    if abs(pin[0] - ramp.start_level) > allowed or abs(pin[-1] - ramp.end_level) > allowed:
        raise CapacitanceError(
            f"{where}: the pin runs from {pin[0]:.6g} V to {pin[-1]:.6g} V,"
            f" not from {ramp.start_level:g} V to {ramp.end_level:g} V as a {ramp.edge} does"
        )


def check_settled(output, vdd, where):
    """Refuse an output that has not reached its final rail within SETTLE_SHARE of VDD.

    Under the pin's side vector the output follows the pin, so it starts at one
    rail and ends at the other.
    """
    allowed = SETTLE_SHARE * vdd

    # Find the rail that the output starts from
    start_rail = min((0.0, vdd), key=lambda rail: abs(output[0] - rail))
    if abs(output[0] - start_rail) > allowed:
        raise CapacitanceError(
            f"{where}: the output starts at {output[0]:.6g} V, not within {SETTLE_SHARE:.0%} of VDD of a rail"
        )

    # Check the end against the other rail
    final_rail = vdd - start_rail
    if abs(output[-1] - final_rail) > allowed:
        raise CapacitanceError(
            f"{where}: the output ends at {output[-1]:.6g} V, not within {SETTLE_SHARE:.0%} of VDD"
            f" of its final rail at {final_rail:g} V, so the run has not settled"
        )


def edge_capacitance(text, name, ramp, vdd, where):
    """Return the capacitance of one edge from the text of its run's file.

    The charge is all that the pin's source delivers from the operating point
    before the ramp until the stop time, divided by VDD. A rise must deliver
    charge into the pin and a fall must take it out.
    """
    # Read the run and check its span, its pin and its output
    try:
        time, source_current, output, pin = read_columns(text, name, columns=len(COLUMNS))
    except DeckError as error:
        raise CapacitanceError(f"{where}: {error}") from error
    check_span(time, ramp, where)
    check_pin(pin, ramp, vdd, where)
    check_settled(output, vdd, where)

    # Turn ngspice's source current, which flows from + through the source, into the pin's
    delivered = charge(time, -source_current)

    # Refuse a charge of the wrong sign or none
    if delivered == 0:
        raise CapacitanceError(f"{where}: the pin takes no charge")
    if (ramp.edge == "rise") != (delivered > 0):
        raise CapacitanceError(f"{where}: the pin takes {delivered:.6g} C, the wrong sign for a {ramp.edge}")
    return abs(delivered) / vdd


# Bench


def stopped_at(run_dir, runs, deck):
    """Name the first run whose file a failed batch run left unwritten."""
    for pin, edge in runs:
        name = file_name(pin.name, edge)
        if not (Path(run_dir) / name).is_file():
            return f"{deck}: ngspice stopped before pin {pin.name} {edge} wrote {name}"
    listed = ", ".join(f"{pin.name} {edge}" for pin, edge in runs)
    return f"{deck}: ngspice failed after every run had written its file ({listed})"


def measure_capacitance(project, runner, cell, corner, run_dir):
    """Measure the rise and fall capacitance of every input pin of a cell at a corner in one batch run."""
    run_dir = Path(run_dir)
    vdd = corner.vdd

    # Render one deck for every pin and edge
    thresholds = Thresholds.from_header(read_header(corner.header_path()))
    ramps = {edge: ramp(thresholds, edge, vdd) for edge in EDGES}
    runs = [(pin, edge) for pin in cell.inputs for edge in EDGES]
    files = [file_name(pin.name, edge) for pin, edge in runs]
    deck = run_dir / DECK_NAME
    text = render_deck(project, cell, corner, ramps)
    print(f"cap: {cell.name} {corner.name}: {len(runs)} runs in {deck}", file=sys.stderr)

    # Clear earlier files, so that a failure names the first run without one
    for name in files:
        (run_dir / name).unlink(missing_ok=True)

    # Run every pin and edge
    try:
        result = runner.run(text, run_dir, files, deck_name=DECK_NAME)
    except SimulationError as error:
        raise CapacitanceError(f"{cell.name} at {corner.name}: {stopped_at(run_dir, runs, deck)}: {error}") from error

    # Measure each run
    pins = {}
    for pin, edge in runs:
        name = file_name(pin.name, edge)
        where = f"{cell.name} pin {pin.name} {edge} at {corner.name} ({result.deck}, {name})"
        capacitance = edge_capacitance(result.outputs[name], name, ramps[edge], vdd, where)
        pins.setdefault(pin.name, {})[f"{edge}_capacitance"] = capacitance

    return {
        "cell": cell.name,
        "corner": corner.name,
        "vdd": vdd,
        "slew": RAMP_SLEW,
        "pins": pins,
        "ngspice": runner.version_line,
        "core_seconds": round(result.core_seconds, 2),
        "decks": [os.path.relpath(result.deck, project.root)],
    }

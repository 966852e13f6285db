"""SPICE deck rendering"""

from pathlib import Path
from string import Template

import numpy as np

from ..cells.catalogue import model_library, side_text
from .models import section_text

DECK_DIR = Path(__file__).resolve().parents[3] / "decks"

# DC tolerances; at ngspice's defaults a 0.1 mV sweep shows gain noise of about 0.5
DC_OPTIONS = {"reltol": "1e-6", "vntol": "1e-9", "abstol": "1e-15"}


class DeckError(ValueError):
    """A deck template or its data that can't be rendered."""


def render(template_name, **values):
    """Fill a deck template from decks/, refusing any unfilled name."""
    path = DECK_DIR / template_name
    if not path.is_file():
        raise DeckError(f"deck template {path} does not exist")
    try:
        return Template(path.read_text()).substitute(values)
    except (KeyError, ValueError) as error:
        raise DeckError(f"{path}: no value for {error}") from error


def node(port):
    """Return the deck's node name of a cell port."""
    return port.lower()


def side_level(cell, pin, vector, other, vdd):
    """Return the voltage that a side vector gives one other input."""
    if other.name not in vector:
        raise DeckError(f"{cell.name} {pin.name} side vector {{{side_text(vector)}}} gives no level to {other.name}")
    return vector[other.name] * vdd


def input_sources(cell, pin, vector, vdd):
    """Return a source line for every input: the swept pin at 0 V, the others at the vector's levels."""
    lines = []
    for other in cell.inputs:
        level = 0.0 if other.name == pin.name else side_level(cell, pin, vector, other, vdd)
        lines.append(f"V{other.name} {node(other.name)} 0 {level:.6g}")
    return "\n".join(lines)


def ramp_text(start_level, end_level, lead, ramp_time):
    """Return the PWL points of an input that rests at its start level for the lead, then ramps to its end level."""
    points = (0.0, start_level, lead, start_level, lead + ramp_time, end_level)
    return " ".join(f"{value:.12g}" for value in points)


def ramp_alter(pin, start_level, end_level, lead, ramp_time):
    """Return the alter line that gives an input's source a new ramp."""
    return f"alter @v{node(pin)}[pwl] = [ {ramp_text(start_level, end_level, lead, ramp_time)} ]"


def side_alters(cell, pin, vector, vdd):
    """Return the alter lines that set every other input to a side vector's level."""
    lines = []
    for other in cell.inputs:
        if other.name != pin.name:
            lines.append(f"alter V{other.name} dc = {side_level(cell, pin, vector, other, vdd):.6g}")
    return lines


def cell_values(project, cell, corner):
    """Return the template values that place one cell at one corner."""
    ports = cell.ports(project.root)
    return {
        "cell": cell.name,
        "corner": corner.name,
        "models": section_text(model_library(), corner.process),
        "netlist": str(cell.netlist_path(project.root).resolve()),
        "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:.6g}",
        "nodes": " ".join(node(port) for port in ports),
        **DC_OPTIONS,
    }


def render_pin(template_name, project, cell, corner, pin, **values):
    """Render a deck template that places one cell at a corner with its inputs at the pin's first vector.

    The swept pin starts at 0 V and every other input at the level that the
    pin's first side vector gives it.
    """
    inputs = input_sources(cell, pin, pin.side[0], corner.vdd)
    return render(template_name, pin=pin.name, inputs=inputs, **cell_values(project, cell, corner), **values)


def read_columns(text, source, columns=2):
    """Read a wrdata file of one scale and its vectors into numpy columns."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise DeckError(f"{source}:{number}: expected {columns} columns, found {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise DeckError(f"{source}:{number}: {error}") from error
    if not rows:
        raise DeckError(f"{source}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DeckError(f"{source}: a value is not finite")
    return tuple(data[:, index] for index in range(columns))

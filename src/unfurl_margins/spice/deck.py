"""SPICE deck rendering"""

from pathlib import Path
from string import Template

import numpy as np

from ..cells.catalogue import model_library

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


def cell_values(project, cell, corner):
    """Return the template values that place one cell at one corner."""
    ports = cell.ports(project.root)
    return {
        "cell": cell.name,
        "corner": corner.name,
        "models": str(model_library()),
        "process": corner.process,
        "netlist": str(cell.netlist_path(project.root).resolve()),
        "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:.6g}",
        "nodes": " ".join(node(port) for port in ports),
        **DC_OPTIONS,
    }


def read_columns(text, source, columns=2):
    """Read a wrdata file of one scale and one vector into numpy columns."""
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

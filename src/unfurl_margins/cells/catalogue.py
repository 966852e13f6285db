"""Cell, corner and sample lists"""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..reading import read_toml
from .function import FunctionError, evaluate, names, side_vectors


class CatalogueError(ValueError):
    """A cell, corner or sample list that can't be used."""


KIT_NAME = "sky130A"
HD_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_OF_CORNER_VOLTAGE = {"1v8": (1.0, 2.5), "5v0": (2.5, 6.0)}
KINDS = {"inv", "nand2", "nor2"}
HD_KINDS = {"inv", "nand3", "a21oi", "o22ai", "mux2i", "ebufn"}
FAMILIES = {"own", "hv", "hd"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
POWER_PINS = {
    "VPWR": ("primary_power", "VPWR"),
    "VGND": ("primary_ground", "VGND"),
    "VPB": ("nwell", "VPB"),
    "VNB": ("pwell", "VNB"),
}

# Row and pitch of the own area estimate, taken from the hd unit site
ROW_HEIGHT_UM = 2.72
POLY_SPACE_UM = 0.31
ROW_OVERHEAD_UM = 1.07


def pdk_root():
    """Return the kit folder, or fail when $PDK_ROOT does not hold it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CatalogueError("PDK_ROOT is not set")
    kit = Path(root) / KIT_NAME
    if not kit.is_dir():
        raise CatalogueError(f"{kit} does not exist")
    return kit


def model_library():
    """Return the kit's combined ngspice model library."""
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise CatalogueError(f"{path} does not exist")
    return path


def hd_file(*parts):
    """Return a file of the hd library, failing when it is missing."""
    path = pdk_root().joinpath("libs.ref", "sky130_fd_sc_hd", *parts)
    if not path.is_file():
        raise CatalogueError(f"{path} does not exist")
    return path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: str
    own_conditions: bool

    @property
    def supply(self):
        for supply, (low, high) in SUPPLY_OF_CORNER_VOLTAGE.items():
            if low <= self.vdd < high:
                return supply
        raise CatalogueError(f"corner {self.name}: no supply class holds {self.vdd} V")

    def header_path(self):
        return hd_file("lib", f"{self.header}.lib")


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float


@dataclass
class Pin:
    name: str
    direction: str
    side: list = field(default_factory=list)
    function: str = ""
    three_state: str = ""


@dataclass
class Cell:
    name: str
    family: str
    kind: str
    supply: str
    pins: dict
    nfet: Device | None = None
    pfet: Device | None = None

    @property
    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]

    @property
    def is_own(self):
        return self.family != "hd"

    def netlist_path(self, root):
        """Return the SPICE file that holds the cell's subcircuit."""
        if self.is_own:
            path = Path(root) / "netlists" / f"{self.name}.sp"
            if not path.is_file():
                raise CatalogueError(f"{self.name}: {path} does not exist; run make netlists")
            return path
        return hd_file("spice", "sky130_fd_sc_hd.spice")

    def ports(self, root):
        """Return the subcircuit's port order, read from its netlist."""
        pattern = re.compile(rf"^\.subckt\s+{re.escape(self.name)}\s+(.*)$", re.IGNORECASE)
        with open(self.netlist_path(root)) as handle:
            for line in handle:
                match = pattern.match(line.strip())
                if match:
                    return match.group(1).split()
        raise CatalogueError(f"{self.name}: no .subckt line in {self.netlist_path(root)}")

    def area(self):
        """Return the cell area in um^2: the LEF size for hd cells, an estimate for own cells."""
        if not self.is_own:
            return hd_lef_area(self.name)
        columns = {"inv": 1, "nand2": 2, "nor2": 2}[self.kind]
        length = max(self.nfet.l, self.pfet.l)
        width = (columns + 2) * (length + POLY_SPACE_UM)
        height = max(ROW_HEIGHT_UM, self.nfet.w + self.pfet.w + ROW_OVERHEAD_UM)
        return round(width * height, 4)


def hd_lef_area(cell):
    """Read a hd cell's SIZE from the kit's LEF."""
    lef = hd_file("lef", "sky130_fd_sc_hd.lef")
    inside = False
    with open(lef) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == ["MACRO", cell]:
                inside = True
            elif inside and words[:1] == ["SIZE"]:
                return round(float(words[1]) * float(words[3]), 4)
            elif inside and words[:2] == ["END", cell]:
                break
    raise CatalogueError(f"{cell}: no SIZE in {lef}")


def _read_toml(path):
    return read_toml(path, CatalogueError)


def _table(value, where):
    # Require a TOML table
    if not isinstance(value, dict):
        raise CatalogueError(f"{where} is {value!r}, not a table")
    return value


def _text(entry, key, where):
    # Require a string
    value = entry.get(key)
    if not isinstance(value, str):
        raise CatalogueError(f"{where}: {key} is {value!r}, not a string")
    return value


def _number(entry, key, where):
    # Require a finite number, so that a string, a boolean, nan or inf is refused
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CatalogueError(f"{where}: {key} is {value!r}, not a finite number")
    return float(value)


def _name(name, where, what):
    # Require a name that paths, Liberty and grids.toml can all carry unquoted
    if not NAME.fullmatch(name):
        raise CatalogueError(f"{where}: {what} {name!r} is not a name of letters, digits and underscores")
    return name


def load_corners(path):
    """Read config/corners.toml."""
    table = _read_toml(path).get("corner")
    if not table:
        raise CatalogueError(f"{path}: no [corner.NAME] tables")
    _table(table, f"{path}: corner")
    corners = {}
    for name, entry in table.items():
        where = f"{path}: corner {name}"
        _name(name, str(path), "corner")
        _table(entry, where)
        for key in ("process", "vdd", "temp", "header", "own_conditions"):
            if key not in entry:
                raise CatalogueError(f"{where} has no {key}")
        own_conditions = entry["own_conditions"]
        if not isinstance(own_conditions, bool):
            raise CatalogueError(f"{where}: own_conditions is {own_conditions!r}, not true or false")
        corners[name] = Corner(
            name=name,
            process=_text(entry, "process", where),
            vdd=_number(entry, "vdd", where),
            temp=_number(entry, "temp", where),
            header=_text(entry, "header", where),
            own_conditions=own_conditions,
        )
        corners[name].supply
    return corners


def _device(cell, entry, key, where):
    value = entry.get(key)
    if value is None:
        raise CatalogueError(f"{where}: cell {cell}: no {key}")
    if not isinstance(value, dict) or not {"model", "w", "l"} <= set(value):
        raise CatalogueError(f"{where}: cell {cell} {key} needs model, w and l")
    where = f"{where}: cell {cell} {key}"
    device = Device(_text(value, "model", where), _number(value, "w", where), _number(value, "l", where))
    if device.w <= 0 or device.l <= 0:
        raise CatalogueError(f"{where} has a size that is not positive")
    return device


def side_text(vector):
    """Print a side vector as its levels, such as `A2=1 B1=0`."""
    return " ".join(f"{name}={level}" for name, level in sorted(vector.items()))


def side_phrase(vector):
    """Print a side vector for a message, such as ` with A1=0 A2=1`, or nothing for none."""
    return f" with {side_text(vector)}" if vector else ""


def side_label(pin, vector):
    """Name one sweep of a pin, such as `B1 A1=0 A2=1`, as the holdout items and reports do."""
    return f"{pin} {side_text(vector)}" if vector else pin


def derive_sides(name, pins):
    """Give each input its side vectors, derived from the output's function and three_state expression."""
    outputs = [pin for pin in pins.values() if pin.direction == "output"]
    if len(outputs) != 1:
        raise CatalogueError(f"cell {name}: side vectors are derived for one output, and it has {len(outputs)}")
    output = outputs[0]
    if not output.function:
        raise CatalogueError(f"cell {name} pin {output.name}: an output needs a function")
    inputs = [pin.name for pin in pins.values() if pin.direction == "input"]

    # Read each expression of the output once, so that its errors name the output
    for expression in filter(None, (output.function, output.three_state)):
        try:
            unknown = sorted(set(names(expression)) - set(inputs))
            if unknown:
                raise FunctionError(f"{expression!r} names {', '.join(unknown)}, which is not an input of the cell")
            evaluate(expression, {pin: 0 for pin in inputs})
        except FunctionError as error:
            raise CatalogueError(f"cell {name} pin {output.name}: {error}") from error

    # Derive the vectors of each input
    for pin in pins.values():
        if pin.direction != "input":
            continue
        try:
            found = side_vectors(output.function, pin.name, inputs, output.three_state)
        except FunctionError as error:
            raise CatalogueError(f"cell {name} pin {pin.name}: {error}") from error
        pin.side = [vector for vector, _ in found]


def load_cells(path):
    """Read config/cells.toml."""
    table = _read_toml(path).get("cell")
    if not table:
        raise CatalogueError(f"{path}: no [cell.NAME] tables")
    _table(table, f"{path}: cell")
    cells = {}
    for name, entry in table.items():
        _name(name, str(path), "cell")
        _table(entry, f"{path}: cell {name}")
        family = entry.get("family")
        kind = entry.get("kind")
        if not isinstance(family, str) or family not in FAMILIES:
            raise CatalogueError(f"{path}: cell {name}: family {family!r} is not one of {sorted(FAMILIES)}")
        kinds = HD_KINDS if family == "hd" else KINDS
        if not isinstance(kind, str) or kind not in kinds:
            raise CatalogueError(
                f"{path}: cell {name}: kind {kind!r} is not one of the {family} family's {sorted(kinds)}"
            )
        if family == "hd" and not name.startswith(HD_PREFIX):
            raise CatalogueError(f"{path}: cell {name}: a hd cell's name starts with {HD_PREFIX}")

        # Read pins, then derive the side vectors
        pins = {}
        for pin_name, pin in _table(entry.get("pins", {}), f"{path}: cell {name}: pins").items():
            where = f"{path}: cell {name} pin {pin_name}"
            _name(pin_name, f"{path}: cell {name}", "pin")
            _table(pin, where)
            direction = pin.get("direction")
            if not isinstance(direction, str) or direction not in ("input", "output"):
                raise CatalogueError(f"{where}: direction {direction!r}")
            if "side" in pin:
                raise CatalogueError(
                    f"{where}: remove the side list, because side vectors are derived from the function"
                )
            misplaced = sorted({"function", "three_state"} & set(pin)) if direction == "input" else []
            if misplaced:
                raise CatalogueError(f"{where}: an input takes no {' or '.join(misplaced)}")
            expressions = {key: pin.get(key, "") for key in ("function", "three_state")}
            for key, value in expressions.items():
                if not isinstance(value, str):
                    raise CatalogueError(f"{where}: {key} is {value!r}, not a string")
            pins[pin_name] = Pin(pin_name, direction, **expressions)
        directions = {pin.direction for pin in pins.values()}
        if directions != {"input", "output"}:
            raise CatalogueError(f"{path}: cell {name}: needs an input and an output pin")
        try:
            derive_sides(name, pins)
        except CatalogueError as error:
            raise CatalogueError(f"{path}: {error}") from None

        supply = entry.get("supply")
        if not isinstance(supply, str) or supply not in SUPPLY_OF_CORNER_VOLTAGE:
            raise CatalogueError(f"{path}: cell {name}: supply {supply!r}")
        cell = Cell(name, family, kind, supply, pins)
        if cell.is_own:
            cell.nfet = _device(name, entry, "nfet", path)
            cell.pfet = _device(name, entry, "pfet", path)
        cells[name] = cell
    return cells


def load_sample(path, cells, corners):
    """Read a sample list and return (corner, cell) pairs in file order."""
    table = _read_toml(path).get("corner")
    if not table:
        raise CatalogueError(f"{path}: no [corner.NAME] tables")
    _table(table, f"{path}: corner")
    pairs = []
    for corner_name, entry in table.items():
        if corner_name not in corners:
            raise CatalogueError(f"{path}: unknown corner {corner_name}")
        corner = corners[corner_name]
        listed = _table(entry, f"{path}: corner {corner_name}").get("cells", [])
        if not isinstance(listed, list):
            raise CatalogueError(f"{path}: corner {corner_name}: cells is {listed!r}, not a list of cell names")
        for cell_name in listed:
            if not isinstance(cell_name, str):
                raise CatalogueError(f"{path}: corner {corner_name}: {cell_name!r} is not a cell name")
            if cell_name not in cells:
                raise CatalogueError(f"{path}: unknown cell {cell_name}")
            cell = cells[cell_name]
            if cell.supply != corner.supply:
                raise CatalogueError(
                    f"{path}: cell {cell_name} ({cell.supply}) can't run at {corner_name} ({corner.supply})"
                )
            pairs.append((corner, cell))
    return pairs


@dataclass
class Project:
    """The lists of one project checkout."""

    root: Path
    corners: dict
    cells: dict

    @classmethod
    def load(cls, root="."):
        root = Path(root)
        corners = load_corners(root / "config" / "corners.toml")
        cells = load_cells(root / "config" / "cells.toml")
        return cls(root, corners, cells)

    def corner(self, name):
        if name not in self.corners:
            raise CatalogueError(f"unknown corner {name}; known: {', '.join(self.corners)}")
        return self.corners[name]

    def cell(self, name):
        if name not in self.cells:
            raise CatalogueError(f"unknown cell {name}; known: {', '.join(self.cells)}")
        return self.cells[name]

    def sample(self, path=None):
        path = Path(path) if path else self.root / "config" / "sample.toml"
        return load_sample(path, self.cells, self.corners)

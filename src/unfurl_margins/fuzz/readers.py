"""Readers under fuzz"""

import json
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import FuzzError
from .mutate import Seed

TT = "tt_025C_1v80"
CASES = Path("tests") / "cases"

# The kit header that assembly, the transient bench and the capacitance bench read
KIT_HEADER = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# A written cell Liberty, whose header gives the kit's time and capacitance units
UNITS_LIBRARY = Path("samples") / TT / "inv_svt_r2.lib"


@dataclass(frozen=True)
class Reader:
    """One reader entry point of the product, as the fuzz calls it.

    prepare(root) reads the real inputs from the checkout at root and returns
    the reader's Case. An input is refused when the call raises one of the
    refusal types.
    """

    name: str
    source: str
    refusal: tuple
    prepare: object


@dataclass
class Case:
    """The inputs of one reader and the call that reads them.

    Every seed is written afresh into the reader's folder before each input,
    the mutated bytes in place of their seed, and the fixed files once.
    call(folder, seed) reads them as the product does, seed being the one
    that was mutated.
    """

    seeds: list
    call: object
    fixed: dict = field(default_factory=dict)


def read(root, relative):
    """Return the bytes of a file of the checkout, failing when it is missing."""
    path = Path(root) / relative
    if not path.is_file():
        raise FuzzError(f"{path} does not exist")
    return path.read_bytes()


def project(root):
    """Load the checkout's cells and corners."""
    from ..cells.catalogue import Project

    return Project.load(root)


def in_folder(folder, real):
    """Return a project rooted in the reader's folder, with the checkout's cells and corners."""
    from ..cells.catalogue import Project

    return Project(Path(folder), real.corners, real.cells)


def json_seeds(root, files):
    """Return seeds of JSON files, each as (folder path, checkout path), with the job that each names."""
    seeds, jobs = [], {}
    for path, relative in files:
        data = read(root, relative)
        seeds.append(Seed(path, data, "json"))
        found = json.loads(data)
        jobs[path] = (found["cell"], found["corner"])
    return seeds, jobs


def units(root):
    """Read the time and capacitance units of a written Liberty's header."""
    from ..assemble.timing import LibraryUnits
    from ..liberty import read_header

    path = Path(root) / UNITS_LIBRARY
    return LibraryUnits.from_header(read_header(path))


def text_of(folder, seed, errors):
    """Read the mutated input as text, for a reader that the product hands text rather than a file."""
    return (Path(folder) / seed.path).read_bytes().decode("utf-8", errors=errors)


# Cells, corners and samples


def load_cells(root):
    from ..cells.catalogue import load_cells

    seeds = [Seed("cells.toml", read(root, "config/cells.toml"), "toml")]
    return Case(seeds, lambda folder, seed: load_cells(folder / "cells.toml"))


def load_corners(root):
    from ..cells.catalogue import load_corners

    seeds = [Seed("corners.toml", read(root, "config/corners.toml"), "toml")]
    return Case(seeds, lambda folder, seed: load_corners(folder / "corners.toml"))


def load_sample(root):
    from ..cells.catalogue import load_sample

    real = project(root)
    seeds = [Seed("sample.toml", read(root, "config/sample.toml"), "toml")]
    return Case(seeds, lambda folder, seed: load_sample(folder / "sample.toml", real.cells, real.corners))


def function_strings(root):
    from ..cells.function import FunctionError, evaluate, names, side_vectors

    # Take each output's function with the inputs of its cell
    real = project(root)
    seeds, inputs = [], {}
    for cell in real.cells.values():
        for output in cell.outputs:
            path = f"{cell.name}.{output.name}.function"
            seeds.append(Seed(path, output.function.encode(), "function"))
            inputs[path] = [pin.name for pin in cell.inputs]

    def call(folder, seed):
        # Read the expression as derive_sides in cells/catalogue.py does
        expression = text_of(folder, seed, "replace")
        pins = inputs[seed.path]
        unknown = sorted(set(names(expression)) - set(pins))
        if unknown:
            raise FunctionError(f"{expression!r} names {', '.join(unknown)}, which is not an input of the cell")
        evaluate(expression, {pin: 0 for pin in pins})
        for pin in pins:
            side_vectors(expression, pin, pins)

    return Case(seeds, call)


# Grids and arc results


GRIDS = "config/grids.toml"


def committed_grid(root):
    from ..tran.bench import committed_grid

    # Ask for the first and the last arc of the committed file
    real = project(root)
    data = read(root, GRIDS)
    keys = list(tomllib.loads(data.decode("utf-8"))["grid"])
    arcs = [key.split("/") for key in (keys[0], keys[-1])]

    def call(folder, seed):
        inside = in_folder(folder, real)
        for corner, cell, pin, output in arcs:
            committed_grid(inside, real.corner(corner), real.cell(cell), pin, output)

    return Case([Seed(GRIDS, data, "toml")], call)


def write_grids(root):
    from ..tran.bench import write_grids

    real = project(root)
    result = CASES / "reference" / "cli" / "runs" / TT / "sky130_fd_sc_hd__inv_2" / "tran_A_Y.json"
    seeds = [Seed(GRIDS, read(root, GRIDS), "toml"), Seed("tran_A_Y.json", read(root, result), "json")]

    def call(folder, seed):
        write_grids(in_folder(folder, real), [folder / "tran_A_Y.json"], folder / GRIDS)

    return Case(seeds, call)


# Tran results of committed cases, the first a passed inv_svt_r2 arc and the second a passed a21oi_2 arc
TRAN_RESULTS = (
    ("inv_svt_r2/tran_A_Y.json", CASES / "assemble" / "timing" / TT / "inv_svt_r2" / "tran_A_Y.json"),
    ("sky130_fd_sc_hd__a21oi_2/tran_B1_Y.json", CASES / "reference" / "runs" / TT / "sky130_fd_sc_hd__a21oi_2" / "tran_B1_Y.json"),
)


def read_final_grid(root):
    from ..tran.bench import read_final_grid

    seeds, _ = json_seeds(root, TRAN_RESULTS)
    return Case(seeds, lambda folder, seed: read_final_grid(folder / seed.path))


def kit_grid(root):
    from ..tran.grid import kit_grid

    # Take the arcs of the committed grid cases, one in ps and fF and one of a three-state cell
    arcs = {"picosecond.lib": ("grid_inv", "A", "Y"), "cells.lib": ("grid_tristate", "TE_B", "Z")}
    seeds = [Seed(name, read(root, CASES / "grid" / name), "liberty") for name in arcs]
    return Case(seeds, lambda folder, seed: kit_grid(folder / seed.path, *arcs[seed.path]))


# Pending list


def check_pending(root):
    from ..pending import check_pending

    seeds = [Seed("pending", read(root, "signoff/pending"), "text")]
    return Case(seeds, lambda folder, seed: check_pending(folder / "pending"))


def check_misses(root):
    from ..pending import arc_results, check_misses

    # List a miss row for each arc of the case runs that missed
    runs = Path(root) / CASES / "reference" / "runs"
    files = sorted(runs.glob("*/*/tran_*.json"))
    if not files:
        raise FuzzError(f"no tran_*.json under {runs}")
    seeds = [Seed(f"runs/{path.relative_to(runs).as_posix()}", path.read_bytes(), "json") for path in files]
    statuses = arc_results(runs)
    rows = [(number, key, "missed its midpoint rule") for number, (key, (status, _)) in enumerate(statuses.items(), 1) if status == "miss"]
    return Case(seeds, lambda folder, seed: check_misses(rows, folder / "runs"))


# Assembly


def read_tran(root):
    from ..assemble.timing import max_capacitance, read_tran, templates, timing_group
    from ..liberty import Group, write

    # Take a missed a21oi_2 arc besides the passed ones
    real = project(root)
    library_units = units(root)
    missed = ("sky130_fd_sc_hd__a21oi_2/tran_A2_Y.json", CASES / "reference" / "runs" / TT / "sky130_fd_sc_hd__a21oi_2" / "tran_A2_Y.json")
    seeds, jobs = json_seeds(root, (*TRAN_RESULTS, missed))

    def call(folder, seed):
        # Build and write the arc's groups as assemble_cell in assemble/cell.py does
        cell, corner = jobs[seed.path]
        arc = read_tran(folder / seed.path, real.cell(cell), real.corner(corner))
        if arc.status == "pass":
            pin = Group("pin", [f'"{arc.output}"'], [max_capacitance([arc], library_units), timing_group(arc, library_units)])
            write(Group("library", ['"fuzz"'], [*templates([arc]), Group("cell", [f'"{cell}"'], [pin])]))

    return Case(seeds, call)


def read_cap(root):
    from ..assemble.timing import capacitance_attributes, read_cap

    real = project(root)
    library_units = units(root)
    files = [(f"{cell}/cap.json", CASES / "report" / TT / cell / "cap.json") for cell in ("inv_svt_r2", "sky130_fd_sc_hd__inv_2")]
    seeds, jobs = json_seeds(root, files)

    def call(folder, seed):
        cell, corner = jobs[seed.path]
        for pair in read_cap(folder / seed.path, real.cell(cell), real.corner(corner)).values():
            capacitance_attributes(pair, library_units)

    return Case(seeds, call)


def assemble_read_dc(root):
    from ..assemble.cell import cell_group, read_dc
    from ..liberty import Group, write

    # Take own cells, whose area needs no kit LEF
    real = project(root)
    files = [
        ("inv_svt_r2/dc.json", CASES / "report" / TT / "inv_svt_r2" / "dc.json"),
        ("inv_hv_r2/dc.json", CASES / "report" / "tt_025C_5v00" / "inv_hv_r2" / "dc.json"),
    ]
    seeds, jobs = json_seeds(root, files)

    def call(folder, seed):
        # Build and write the cell group as assemble_cell does
        cell, corner = jobs[seed.path]
        dc = read_dc(folder / seed.path)
        library = Group("library", ['"fuzz"'], [])
        library.items.append(cell_group(real.cell(cell), real.corner(corner), dc, library))
        write(library)

    return Case(seeds, call)


# Holdout and pin order


DC_RESULTS = (
    ("inv_svt_r2/dc.json", CASES / "report" / TT / "inv_svt_r2" / "dc.json"),
    ("a21oi_test/dc.json", CASES / "report" / TT / "a21oi_test" / "dc.json"),
)

LEVELS_LIBRARY = CASES / "holdout" / "inv_levels.lib"


def holdout_read_dc(root):
    from ..dc.holdout import read_dc

    seeds, _ = json_seeds(root, DC_RESULTS)
    return Case(seeds, lambda folder, seed: read_dc(folder / seed.path))


def read_liberty_levels(root):
    from ..dc.holdout import read_liberty_levels

    seeds = [Seed("inv_levels.lib", read(root, LEVELS_LIBRARY), "liberty")]
    return Case(seeds, lambda folder, seed: read_liberty_levels(folder / "inv_levels.lib", "inv_svt_r2"))


def check_library(root):
    from ..dc.order import check_library

    real = project(root)
    dc_path = f"build/runs/{TT}/inv_svt_r2/dc.json"
    seeds = [
        Seed("inv_levels.lib", read(root, LEVELS_LIBRARY), "liberty"),
        Seed(dc_path, read(root, CASES / "report" / TT / "inv_svt_r2" / "dc.json"), "json"),
    ]
    return Case(seeds, lambda folder, seed: check_library(in_folder(folder, real), folder / "inv_levels.lib"))


# Reports


def write_reports(root):
    from ..report.summary import write_reports

    # Take the report cases of an own and a hd cell at tt
    real = project(root)
    cells = ("inv_svt_r2", "sky130_fd_sc_hd__inv_2")
    seeds = []
    for cell in cells:
        folder = Path(root) / CASES / "report" / TT / cell
        for path in sorted(folder.glob("*.json")):
            seeds.append(Seed(f"build/runs/{TT}/{cell}/{path.name}", path.read_bytes(), "json"))
    sample = [(real.corner(TT), real.cell(cell)) for cell in cells]
    return Case(seeds, lambda folder, seed: write_reports(in_folder(folder, real), sample))


def compare_corner(root):
    from ..report.reference import compare_corner, kit_lines, kit_section, kit_summary

    real = project(root)
    cases = Path(root) / CASES / "reference"
    seeds = [
        Seed("signoff/report.json", read(root, cases / "signoff" / "report.json"), "json"),
        Seed(f"signoff/models/reference.{TT}.csv", read(root, cases / "signoff" / "models" / f"reference.{TT}.csv"), "text"),
    ]
    for path in sorted((cases / "runs").glob("*/*/tran_*.json")):
        seeds.append(Seed(f"runs/{path.relative_to(cases / 'runs').as_posix()}", path.read_bytes(), "json"))
    cells = [real.cell("sky130_fd_sc_hd__a21oi_2"), real.cell("sky130_fd_sc_hd__inv_2")]

    def call(folder, seed):
        # Compare and write the sections as write_reports in report/summary.py does
        comparison = compare_corner(folder / "signoff", TT, cells, folder / "runs")
        for cell in comparison.cells:
            kit_section(cell, folder / "signoff")
        kit_lines(comparison)
        kit_summary([comparison])

    return Case(seeds, call)


# Liberty


def parse_file(root):
    from ..liberty import parse_file, write

    files = (CASES / "liberty" / "cell_library.lib", CASES / "liberty" / "edit_nand2.lib", LEVELS_LIBRARY)
    seeds = [Seed(path.name, read(root, path), "liberty") for path in files]
    return Case(seeds, lambda folder, seed: write(parse_file(folder / seed.path)))


def read_header(root):
    from ..cells.catalogue import CatalogueError, hd_file
    from ..liberty import read_header

    # Find the kit's file as the catalogue does
    try:
        path = hd_file("lib", KIT_HEADER)
    except CatalogueError as error:
        raise FuzzError(f"the kit header can't be read ({error})") from None

    # Keep the kit's text before its first cell and close the library after one empty cell
    text = path.read_bytes()
    start = text.find(b"\n    cell (")
    if start < 0:
        raise FuzzError(f"{path} holds no cell")
    data = text[: start + 1] + b'    cell ("fuzz") {\n    }\n}\n'
    seeds = [Seed(path.name, data, "liberty")]
    return Case(seeds, lambda folder, seed: read_header(folder / seed.path))


# Paths and values of unfurl lib edit --set, each as PATH, a line break and VALUE
EDITS = (
    ("area.edit", "cell(NAND2)/area", "3.5"),
    ("capacitance.edit", "cell(NAND2)/pin(A)/capacitance", "0.0025"),
    ("function.edit", "cell(NAND2)/pin(Y)/function", '"!(A&B)"'),
    ("related_pin.edit", "cell(NAND2)/pin(Y)/timing()[2]/related_pin", '"B"'),
    ("load_unit.edit", "capacitive_load_unit", '(1.0, "ff")'),
    ("leakage.edit", "cell(NAND2)/leakage_power()", "value : 0.005 ;"),
    ("index.edit", "lu_table_template(delay_2x2)/index_1", '("1, 2")'),
)


def set_at(root):
    from ..liberty import parse_file, set_at, write
    from ..liberty.tree import copy_node

    library = parse_file(Path(root) / CASES / "liberty" / "edit_nand2.lib")
    seeds = [Seed(name, f"{path}\n{value}".encode(), "edit") for name, path, value in EDITS]

    def call(folder, seed):
        # Read the two arguments of --set as the command line hands them, then write as command_edit does
        path, _, value = text_of(folder, seed, "surrogateescape").partition("\n")
        edited = copy_node(library)
        set_at(edited, path, value)
        write(edited)

    return Case(seeds, call)


# Simulator files


def read_columns(root):
    from ..spice.deck import read_columns

    # Take the whole lines of two committed wrdata files, which their tests cut or garble further down
    files = {"rc.txt": (CASES / "measure" / "garbled_rc.txt", 6, 5), "cut_rise.txt": (CASES / "capacitance" / "cut_rise.txt", 5, 4)}
    seeds = [Seed(name, b"".join(read(root, path).splitlines(keepends=True)[:lines]), "text") for name, (path, lines, _) in files.items()]

    # Decode with replacement, because the runner hands the reader text
    def call(folder, seed):
        read_columns(text_of(folder, seed, "replace"), seed.path, columns=files[seed.path][2])

    return Case(seeds, call)


def section_cards(root):
    from ..spice.models import section_cards

    seeds = [Seed("sections.lib", read(root, CASES / "models" / "sections.lib"), "text")]
    fixed = {"good.inc": read(root, CASES / "models" / "good.inc")}
    return Case(seeds, lambda folder, seed: section_cards(folder / "sections.lib", "good"), fixed)


def catalogue():
    """Return every reader, with the error type of its refusals."""
    from ..assemble.cell import AssemblyError
    from ..assemble.timing import TimingError
    from ..cells.catalogue import CatalogueError
    from ..cells.function import FunctionError
    from ..dc.holdout import HoldoutError
    from ..dc.order import OrderError
    from ..liberty import LibertyError
    from ..pending import PendingError
    from ..report.summary import ReportError
    from ..spice.deck import DeckError
    from ..spice.models import ModelSectionError
    from ..tran.bench import TranError
    from ..tran.grid import GridError

    return [
        Reader("catalogue.load_cells", "cells/catalogue.py", (CatalogueError,), load_cells),
        Reader("catalogue.load_corners", "cells/catalogue.py", (CatalogueError,), load_corners),
        Reader("catalogue.load_sample", "cells/catalogue.py", (CatalogueError,), load_sample),
        Reader("function.side_vectors", "cells/function.py", (FunctionError,), function_strings),
        Reader("bench.committed_grid", "tran/bench.py", (TranError,), committed_grid),
        Reader("bench.write_grids", "tran/bench.py", (TranError,), write_grids),
        Reader("bench.read_final_grid", "tran/bench.py", (TranError,), read_final_grid),
        Reader("grid.kit_grid", "tran/grid.py", (GridError,), kit_grid),
        Reader("pending.check_pending", "pending.py", (PendingError,), check_pending),
        Reader("pending.check_misses", "pending.py", (PendingError,), check_misses),
        Reader("timing.read_tran", "assemble/timing.py", (TimingError,), read_tran),
        Reader("timing.read_cap", "assemble/timing.py", (TimingError,), read_cap),
        Reader("cell.read_dc", "assemble/cell.py", (AssemblyError,), assemble_read_dc),
        Reader("holdout.read_dc", "dc/holdout.py", (HoldoutError,), holdout_read_dc),
        Reader("holdout.read_liberty_levels", "dc/holdout.py", (HoldoutError,), read_liberty_levels),
        Reader("order.check_library", "dc/order.py", (OrderError,), check_library),
        Reader("summary.write_reports", "report/summary.py", (ReportError,), write_reports),
        Reader("reference.compare_corner", "report/reference.py", (ReportError,), compare_corner),
        Reader("liberty.parse_file", "liberty/parse.py", (LibertyError,), parse_file),
        Reader("liberty.read_header", "liberty/header.py", (LibertyError,), read_header),
        Reader("liberty.set_at", "liberty/edit.py", (LibertyError,), set_at),
        Reader("deck.read_columns", "spice/deck.py", (DeckError,), read_columns),
        Reader("models.section_cards", "spice/models.py", (ModelSectionError,), section_cards),
    ]

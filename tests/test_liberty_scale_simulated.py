"""Derated tables against ngspice at the target temperature"""

from pathlib import Path

import pytest

from unfurl_margins.cells.catalogue import Corner, Project, hd_file
from unfurl_margins.liberty.edit import set_at
from unfurl_margins.liberty.parse import parse_file
from unfurl_margins.liberty.scale import derate
from unfurl_margins.liberty.subset import subset
from unfurl_margins.liberty.table import interpolate, read_table, read_templates
from unfurl_margins.spice.session import Sessions
from unfurl_margins.tran.bench import ArcBench, Point

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__inv_2"

# The kit's ss pair of one process and voltage, the one with the smaller load grid first
COLD = "sky130_fd_sc_hd__ss_n40C_1v60"
HOT = "sky130_fd_sc_hd__ss_100C_1v60"
TARGET = 30

# The kit median limit of hd cells (25%) stands for the agreement of the kit's
# tables with plain-netlist ngspice runs, so a derated kit entry is held to it
LIMIT = 0.25

# The arcs bound of a table entry against a fresh ngspice run, 5% or 2 ps
ARC_SHARE = 0.05
ARC_FLOOR = 2e-12

# Table of each figure of an input edge, for an inverting arc
TABLES = {("rise", "delay"): "cell_fall", ("rise", "transition"): "fall_transition"}
TABLES |= {("fall", "delay"): "cell_rise", ("fall", "transition"): "rise_transition"}


def kit_cell(name):
    """Parse one kit corner file and keep only the cell."""
    return subset(parse_file(hd_file("lib", f"{name}.lib")), [CELL])


def table_entry(library, table_name, row, column):
    """Return one entry of the cell's arc table, with its index values."""
    templates = read_templates(library)
    timing = library.group("cell", CELL).group("pin", "Y").group("timing")
    table = read_table(timing.group(table_name), templates, f"{CELL} / {table_name}")
    return table.index_1[row], table.index_2[column], table.values[row][column]


# A listed miss, which signoff/pending names. At this point the kit's own ss
# cell_fall lies 22.7% above ngspice at -40 C and 27.8% at 100 C, so the
# derated entry at 30 C lands between them, past 25%.
@pytest.mark.ngspice
@pytest.mark.kit
@pytest.mark.xfail(raises=AssertionError, strict=True, reason="listed miss: the kit's ss cell_fall is 25.08% above ngspice at 30 C")
def test_derated_inv_2_agrees_with_ngspice_at_30_c(tmp_path):
    cold, hot = kit_cell(COLD), kit_cell(HOT)
    derated, report = derate(cold, hot, TARGET, "ss_030C_1v60", cells=[CELL])
    print(f"derate: {report.summary() or 'nothing extrapolated'}")

    # Fail outright on a broken premise, so that only the limit below can give the expected failure
    if report.extrapolated:
        pytest.fail(f"the cold-first derating extrapolated: {report.summary()}")

    # Simulate the kit netlist at the target temperature, at the third slew and load of the grid
    project = Project.load(ROOT)
    cell = project.cell(CELL)
    corner = Corner("ss_030C_1v60", "ss", 1.6, TARGET, HOT, True)
    slew_ns, load_pf, _ = table_entry(derated, "cell_rise", 2, 2)
    bench = ArcBench(project, Sessions(tmp_path / "cache"), cell, corner, cell.pins["A"], cell.pins["Y"], tmp_path / "run")
    errors = {}
    with bench.open():
        for edge in ("rise", "fall"):
            figures = bench.run_point(Point(edge, "", slew_ns * 1e-9, load_pf * 1e-12))
            for figure, value in figures.items():
                # Compare the derated entry with the simulated figure in ns
                name = TABLES[(edge, figure)]
                table_slew, table_load, entry = table_entry(derated, name, 2, 2)
                if (table_slew, table_load) != (slew_ns, load_pf):
                    pytest.fail(f"{name} has ({table_slew}, {table_load}) at the third slew and load, not ({slew_ns}, {load_pf})")
                errors[name] = entry / (value * 1e9) - 1
                print(f"derate: {name} at {slew_ns:g} ns, {load_pf:g} pF: derated {entry:.6g} ns, ngspice {value * 1e9:.6g} ns, error {errors[name]:+.2%}")

    # Meet the limit on every table, which a factor of 2 would break
    worst = max(errors, key=lambda name: abs(errors[name]))
    print(f"derate: worst {worst} {errors[worst]:+.2%} against {LIMIT:.0%}")
    assert all(abs(error) <= LIMIT for error in errors.values())


def simulate(project, cell, temperature, points, run_dir):
    """Simulate the arc at ss and 1.6 V at each (slew, load) in ns and pF, and return each table's entries in ns."""
    corner = Corner(f"ss_{temperature}C_1v60", "ss", 1.6, temperature, HOT, True)
    bench = ArcBench(project, Sessions(run_dir / "cache"), cell, corner, cell.pins["A"], cell.pins["Y"], run_dir / "run")
    found = {name: {} for name in TABLES.values()}
    with bench.open():
        for slew, load in points:
            for edge in ("rise", "fall"):
                figures = bench.run_point(Point(edge, "", slew * 1e-9, load * 1e-12))
                for figure, value in figures.items():
                    found[TABLES[(edge, figure)]][(slew, load)] = value * 1e9
    print(f"derate: simulated {len(points)} points at {temperature} C")
    return found


def with_tables(library, slews, loads, entries):
    """Put own tables on a grid into the cell's timing group, in place of the kit's."""
    for name, values in entries.items():
        rows = ", ".join('"' + ", ".join(f"{values[(slew, load)]:.9g}" for load in loads) + '"' for slew in slews)
        body = (
            f'index_1 ("{", ".join(f"{slew:.9g}" for slew in slews)}"); '
            f'index_2 ("{", ".join(f"{load:.9g}" for load in loads)}"); '
            f"values ({rows});"
        )
        set_at(library, f"cell({CELL})/pin(Y)/timing()/{name}(del_1_7_7)", body)
    return library


@pytest.mark.ngspice
@pytest.mark.kit
def test_derated_own_tables_meet_the_arc_bound_at_30_c(tmp_path):
    project = Project.load(ROOT)
    cell = project.cell(CELL)

    # Take the kit's third slew and load as the centre of the cold grid
    slew, load, _ = table_entry(kit_cell(COLD), "cell_rise", 2, 2)

    # Simulate a 3 x 3 grid at -40 C and a smaller 2 x 2 grid inside it at 100 C
    cold_slews, cold_loads = [slew / 2, slew, slew * 2], [load / 2, load, load * 2]
    hot_slews, hot_loads = [slew * 0.9, slew * 1.1], [load * 0.9, load * 1.1]
    cold_points = [(x, y) for x in cold_slews for y in cold_loads]
    hot_points = [(x, y) for x in hot_slews for y in hot_loads]
    cold = with_tables(kit_cell(COLD), cold_slews, cold_loads, simulate(project, cell, -40, cold_points, tmp_path / "cold"))
    hot = with_tables(kit_cell(HOT), hot_slews, hot_loads, simulate(project, cell, 100, hot_points, tmp_path / "hot"))
    target = simulate(project, cell, TARGET, [(slew, load)], tmp_path / "target")

    # Derate, and expect the eight outer points of the cold grid to be extrapolated from the hot one
    derated, report = derate(cold, hot, TARGET, "ss_030C_1v60", cells=[CELL])
    print(f"derate: {report.summary()}")
    timing_points = {(point.table, point.index) for point in report.points if point.table in TABLES.values()}
    outer = {(x, y) for x, y in cold_points if (x, y) != (slew, load)}
    for name in TABLES.values():
        assert {index for table, index in timing_points if table == name} == {tuple(map(float, point)) for point in outer}

    # Hold the centre entry of each table to the arc bound against ngspice at 30 C
    templates = read_templates(derated)
    timing = derated.group("cell", CELL).group("pin", "Y").group("timing")
    for name in TABLES.values():
        table = read_table(timing.group(name), templates, f"{CELL} / {name}")
        entry, outside = interpolate(table, slew, load)
        simulated = target[name][(slew, load)]
        allowed = max(ARC_SHARE * simulated, ARC_FLOOR * 1e9)
        print(f"derate: {name} derated {entry:.6g} ns, ngspice {simulated:.6g} ns, error {(entry - simulated) * 1e3:+.3f} ps against {allowed * 1e3:.3f} ps")
        assert not outside
        assert abs(entry - simulated) <= allowed

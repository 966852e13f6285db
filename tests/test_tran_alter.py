"""Grid points set by alter"""

from pathlib import Path

import pytest

from synthetic import stub_root
from test_tran_bench import CASES, StubBench
from unfurl_margins.cells.catalogue import Project
from unfurl_margins.spice.deck import read_columns
from unfurl_margins.spice.session import Sessions
from unfurl_margins.tran import bench
from unfurl_margins.tran.bench import ArcBench, Point, TranError

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
INV_2 = "sky130_fd_sc_hd__inv_2"
A21OI_2 = "sky130_fd_sc_hd__a21oi_2"

# Largest relative difference between a point run after others and the same point run alone
AGREEMENT = 1e-6

# Largest distance of a first sample from its rail
RAIL_ALLOWANCE = 1e-3


@pytest.fixture
def stub_project(tmp_path):
    """Make a project root whose cells are the behavioural stubs."""
    return Project.load(stub_root(tmp_path / "root", CASES, ["stub_rc.sp"]))


def arc_bench(project, cell_name, pin, folder):
    """Return a bench of one arc at tt with its own fresh cache, so that every run is live."""
    cell, corner = project.cell(cell_name), project.corner(CORNER)
    return ArcBench(project, Sessions(folder / "cache"), cell, corner, cell.pins[pin], cell.pins["Y"], folder / "run")


def run_alone(project, cell_name, pin, point, earlier, folder):
    """Run one point in a fresh session, with the earlier figures that set its stop time and step limit.

    Return its figures and the commands of its last run.
    """
    alone = arc_bench(project, cell_name, pin, folder)
    alone.measured = dict(earlier)
    with alone.open() as session:
        figures = alone.run_point(point)
        commands = session.steps[-1]["commands"]
    return figures, commands


def compare_routes(project, cell_name, pin, points, targets, tmp_path):
    """Run points in one session, then each target again alone, and compare every figure."""
    shared = arc_bench(project, cell_name, pin, tmp_path / "shared")
    before, commands = {}, {}
    with shared.open() as session:
        for point in points:
            before[point] = dict(shared.measured)
            shared.run_point(point)
            commands[point] = session.steps[-1]["commands"]

    # Run each target alone after the same earlier figures, so that its commands match
    for number, point in enumerate(targets):
        figures, alone_commands = run_alone(project, cell_name, pin, point, before[point], tmp_path / f"alone{number}")
        assert alone_commands == commands[point], "the point alone ran other commands than in the shared session"
        for figure in ("delay", "transition"):
            shared_value, alone_value = shared.measured[point][figure], figures[figure]
            difference = abs(shared_value - alone_value) / abs(alone_value)
            print(
                f"tran alter: {cell_name} {pin} {shared.label(point)}: {figure} {shared_value * 1e12:.6f} ps after"
                f" {points.index(point)} points, {alone_value * 1e12:.6f} ps alone, {difference:.2e} relative"
            )
            assert difference <= AGREEMENT


@pytest.mark.ngspice
@pytest.mark.kit
def test_inv_2_points_after_others_agree_with_fresh_sessions(tmp_path):
    # Take the extreme and an interior point of the committed grid
    project = Project.load(ROOT)
    cell, corner = project.cell(INV_2), project.corner(CORNER)
    grid = bench.committed_grid(project, corner, cell, "A", "Y")
    assert grid is not None, f"config/grids.toml holds no grid of {INV_2} A to Y at {CORNER}"
    slews, loads = grid
    middle = (slews[len(slews) // 2], loads[len(loads) // 2])
    places = [(slews[-1], loads[-1]), middle, (slews[0], loads[0])]

    # Alternate the edges, so that each point follows one of the other edge at another place
    points = [Point(edge, "", slew, load) for slew, load in places for edge in ("rise", "fall")]
    compare_routes(project, INV_2, "A", points, points, tmp_path)


@pytest.mark.ngspice
@pytest.mark.kit
def test_a21oi_2_b1_after_a_change_of_side_and_edge_agrees_with_a_fresh_session(tmp_path):
    # Change the side vector and the edge at once before the target
    project = Project.load(ROOT)
    sides = list(arc_bench(project, A21OI_2, "B1", tmp_path / "sides").sides)
    assert len(sides) == 3, f"a21oi_2 B1 has side vectors {sides}, not three"
    first = Point("rise", sides[0], 50e-12, 5e-15)
    target = Point("fall", sides[-1], 200e-12, 20e-15)
    compare_routes(project, A21OI_2, "B1", [first, target], [target], tmp_path)


@pytest.mark.ngspice
@pytest.mark.kit
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_point_after_the_opposite_edge_starts_from_its_rails(tmp_path, edge):
    # Run the opposite edge first, which leaves the input and output at the other rails
    project = Project.load(ROOT)
    arc = arc_bench(project, INV_2, "A", tmp_path)
    vdd = arc.corner.vdd
    first = Point(bench.other_edge(edge), "", 100e-12, 10e-15)
    point = Point(edge, "", 100e-12, 10e-15)
    with arc.open():
        arc.run_point(first)
        arc.run_point(point)
    time, vin, vout = read_columns((arc.run_dir / arc.file_name(point)).read_text(), "point", columns=3)

    # Expect the input at its start level and the inverter's output at the other rail
    input_rail, output_rail = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    print(
        f"tran alter: {INV_2} input {edge} after a {first.edge}: first sample at {time[0]:g} s,"
        f" input {vin[0]:.6g} V, output {vout[0]:.6g} V"
    )
    assert time[0] == 0.0
    assert abs(vin[0] - input_rail) <= RAIL_ALLOWANCE
    assert abs(vout[0] - output_rail) <= RAIL_ALLOWANCE


@pytest.mark.ngspice
@pytest.mark.kit
def test_an_error_answer_to_an_alter_line_names_the_cell_arc_and_point(stub_project, tmp_path, monkeypatch):
    # Name a load instance that the circuit lacks, so that ngspice answers the alter line with Error
    monkeypatch.setattr(bench, "LOAD_NAME", "cmissing")
    cell, corner = stub_project.cell("stub_rc"), stub_project.corner(CORNER)
    arc = StubBench(stub_project, Sessions(tmp_path / "cache"), cell, corner, cell.pins["A"], cell.pins["Y"], tmp_path / "run")
    point = Point("rise", "", 10e-12, 50e-15)
    with pytest.raises(TranError) as caught:
        with arc.open():
            arc.run_point(point)
    message = str(caught.value)
    print(f"tran alter: {message.splitlines()[0]}")
    assert message.startswith("stub_rc A to Y at tt_025C_1v80: input rise slew 10 ps load 50 fF")
    assert "cmissing" in message
    assert "error" in message.lower()
    assert not list((tmp_path / "cache").rglob("*.json")), "a failed session left a cache entry"

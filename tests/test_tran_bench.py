"""Transient arc bench"""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from synthetic import stub_root
from unfurl_margins.cells.catalogue import Project
from unfurl_margins.spice.deck import cell_values, read_columns
from unfurl_margins.spice.measure import transition
from unfurl_margins.spice.models import section_text
from unfurl_margins.spice.session import Sessions
from unfurl_margins.tran import bench, grid
from unfurl_margins.tran.bench import ArcBench, Point, TranError

CASES = Path(__file__).resolve().parent / "cases" / "tran"
CORNER = "tt_025C_1v80"

# Resistor of the stubs and the load of the hand calculation
RESISTANCE = 10e3
LOAD = 50e-15

# Largest relative error of a hand-calculated figure; the 1 ps step and the
# source's 4 mV switching band lie well inside it
TOLERANCE = 0.01


@pytest.fixture
def stub_project(tmp_path):
    """Make a project root whose cells are the behavioural stubs."""
    return Project.load(stub_root(tmp_path, CASES, ["stub_rc.sp", "stub_nand.sp"]))


class StubBench(ArcBench):
    """The bench around a stub netlist, with the stub model library in place of the kit's."""

    def circuit(self):
        text = super().circuit()
        kit = cell_values(self.project, self.cell, self.corner)["models"]
        if text.count(kit) != 1:
            raise AssertionError(f"the bench's circuit of {self.cell.name} holds the kit's model lines {text.count(kit)} times, not once")
        return text.replace(kit, section_text(CASES / "models.lib", "typical"))


def stub_bench(project, cell_name, pin, tmp_path):
    cell, corner = project.cell(cell_name), project.corner(CORNER)
    arc = StubBench(project, Sessions(tmp_path / "cache"), cell, corner, cell.pins[pin], cell.pins["Y"], tmp_path / "run")
    return arc


# Hand calculations on the RC stub


@pytest.mark.ngspice
@pytest.mark.kit
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rc_stub_gives_the_hand_calculated_delay_and_transition(stub_project, tmp_path, edge):
    arc = stub_bench(stub_project, "stub_rc", "A", tmp_path)
    tau = RESISTANCE * LOAD
    with arc.open():
        figures = arc.run_point(Point(edge, "", 10e-12, LOAD))
    print(
        f"tran bench: stub_rc input {edge}: delay {figures['delay'] * 1e12:.3f} ps against {tau * math.log(2) * 1e12:.3f},"
        f" transition {figures['transition'] * 1e12:.3f} ps against {tau * math.log(4) * 1e12:.3f}"
    )
    assert figures["delay"] == pytest.approx(tau * math.log(2), rel=TOLERANCE)
    assert figures["transition"] == pytest.approx(tau * math.log(4), rel=TOLERANCE)


@pytest.mark.ngspice
@pytest.mark.kit
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_input_ramp_spans_the_slew_between_the_header_thresholds(stub_project, tmp_path, edge):
    arc = stub_bench(stub_project, "stub_rc", "A", tmp_path)
    slew = 300e-12
    point = Point(edge, "", slew, LOAD)
    with arc.open():
        arc.run_point(point)
    time, vin, _ = read_columns((arc.run_dir / arc.file_name(point)).read_text(), "ramp", columns=3)
    measured = transition(time, vin, edge, arc.thresholds, 0.0, arc.corner.vdd)
    print(f"tran bench: input {edge} ramp measures {measured * 1e12:.4f} ps for a slew of {slew * 1e12:g} ps")
    assert measured == pytest.approx(slew, rel=1e-3)


@pytest.mark.ngspice
@pytest.mark.kit
def test_side_input_is_held_at_its_vector(stub_project, tmp_path):
    arc = stub_bench(stub_project, "stub_nand", "A", tmp_path)
    tau = RESISTANCE * LOAD
    with arc.open():
        figures = arc.run_point(Point("rise", "B=1", 10e-12, LOAD))
    commands = arc.commands(Point("rise", "B=1", 10e-12, LOAD), 1e-9, 1e-12, "x.txt")
    print(f"tran bench: stub_nand A rise with B=1: delay {figures['delay'] * 1e12:.3f} ps")
    assert "alter VB dc = 1.8" in commands
    assert figures["delay"] == pytest.approx(tau * math.log(2), rel=TOLERANCE)


@pytest.mark.ngspice
@pytest.mark.kit
def test_a_run_that_has_not_settled_repeats_with_twice_the_stop_time(stub_project, tmp_path):
    # A 0.55 ns time constant needs about 2.6 ns, so the first guess of 0.44 ns is doubled three times
    arc = stub_bench(stub_project, "stub_rc", "A", tmp_path)
    load = 55e-15
    point = Point("rise", "", 10e-12, load)
    first = bench.RAMP_START + arc.ramp_time(point) + bench.TAIL_TRANSITIONS * bench.FIRST_TRANSITION
    needed = RESISTANCE * load * math.log(100)
    if not 4 * first < needed < 8 * first:
        pytest.fail(f"a first stop of {first * 1e9:.3g} ns does not need three doublings to reach {needed * 1e9:.3g} ns")
    with arc.open():
        figures = arc.run_point(point)
    print(f"tran bench: stub_rc at 55 fF settled after {arc.repeats} repeats")
    assert arc.repeats == 3
    assert arc.runs == 4
    assert figures["transition"] == pytest.approx(RESISTANCE * load * math.log(4), rel=TOLERANCE)


@pytest.mark.ngspice
@pytest.mark.kit
def test_a_run_that_never_settles_names_the_deck_and_point(stub_project, tmp_path):
    # A 2 ns time constant needs 9.2 ns to come within 1%, past the last repeat's 3.5 ns
    arc = stub_bench(stub_project, "stub_rc", "A", tmp_path)
    point = Point("fall", "", 10e-12, 200e-15)
    last = 8 * (bench.RAMP_START + arc.ramp_time(point) + bench.TAIL_TRANSITIONS * bench.FIRST_TRANSITION)
    if not RESISTANCE * 200e-15 * math.log(100) > last:
        pytest.fail(f"the last repeat's {last * 1e9:.3g} ns would let a 2 ns time constant settle")
    with arc.open():
        with pytest.raises(TranError) as caught:
            arc.run_point(point)
    message = str(caught.value)
    print(f"tran bench: {message}")
    assert "stub_rc A to Y at tt_025C_1v80: input fall slew 10 ps load 200 fF" in message
    assert str(arc.deck) in message
    assert "after 3 repeats" in message
    assert arc.runs == 4


@pytest.mark.parametrize(
    "final, rail, expected",
    [(1.8 - 0.0179, 1.8, True), (1.8 - 0.0181, 1.8, False), (0.0179, 0.0, True), (0.0181, 0.0, False)],
)
def test_settling_is_judged_at_1_percent_of_the_supply(final, rail, expected):
    assert bench.settled(final, rail, 1.8) is expected


# Slowest side vector of each entry


class FixedBench(ArcBench):
    """A bench whose runs give fixed figures for each side vector, without ngspice."""

    figures = {}

    def run_point(self, point):
        return self.figures[point.side][point.edge]


@pytest.mark.kit
@pytest.mark.parametrize("order", ["first slower", "second slower"])
def test_each_table_takes_the_slowest_side_vector(stub_project, tmp_path, order):
    cell = stub_project.cell("stub_nand")
    cell.pins["A"].side = [{"B": 1}, {"B": 1}]
    arc = FixedBench(stub_project, None, cell, stub_project.corner(CORNER), cell.pins["A"], cell.pins["Y"], tmp_path)
    arc.sides = {"first": {"B": 1}, "second": {"B": 1}}
    slow = {"delay": 30e-12, "transition": 20e-12}
    fast = {"delay": 10e-12, "transition": 40e-12}
    first, second = (slow, fast) if order == "first slower" else (fast, slow)
    arc.figures = {"first": {"rise": first, "fall": fast}, "second": {"rise": second, "fall": slow}}
    entries = arc.entries(10e-12, 1e-15)
    print(f"tran bench: {order}: {entries}")

    # Take the input rise of a NAND input as the output fall
    slower = "first" if order == "first slower" else "second"
    assert entries["cell_fall"] == (slower, 30e-12)
    assert entries["fall_transition"] == ("second" if order == "first slower" else "first", 40e-12)
    assert entries["cell_rise"] == ("second", 30e-12)
    assert entries["rise_transition"] == ("first", 40e-12)


# Side vectors of the midpoints

SIDES_CASES = CASES / "sides"

# Side vectors of the stub OAI's input A, in the pin's order
B_LOW, C_LOW, BOTH_HIGH = "B=0 C=1", "B=1 C=0", "B=1 C=1"

# Slews and loads of a 2 x 3 grid
INDEX_1 = [10e-12, 100e-12]
INDEX_2 = [1e-15, 2e-15, 4e-15]

# Side of each entry, chosen so that every midpoint below meets other sides
# just past the ends of its edge
SIDE_ROWS = {
    "cell_fall": [[C_LOW, BOTH_HIGH, C_LOW], [C_LOW, B_LOW, BOTH_HIGH]],
    "fall_transition": [[C_LOW, BOTH_HIGH, C_LOW], [C_LOW, BOTH_HIGH, B_LOW]],
    "cell_rise": [[B_LOW, C_LOW, B_LOW], [B_LOW, BOTH_HIGH, C_LOW]],
    "rise_transition": [[B_LOW, C_LOW, B_LOW], [B_LOW, C_LOW, C_LOW]],
}


@pytest.fixture
def sides_project(tmp_path):
    """Make a project root whose one cell is the three-input stub."""
    return Project.load(stub_root(tmp_path, SIDES_CASES, ["stub_oai.sp"]))


def plain_bench(project, tmp_path):
    cell = project.cell("stub_oai")
    return ArcBench(project, None, cell, project.corner(CORNER), cell.pins["A"], cell.pins["Y"], tmp_path)


def side_tables(rows):
    """Return tables that hold only the side of each entry, which is all that midpoint_sides reads."""
    return {name: {"side": [list(row) for row in rows[name]]} for name in bench.TABLE_NAMES}


def midpoint(axis, i, j):
    """Return one midpoint of the 2 x 3 grid as the bench makes it."""
    return next(point for point in grid.edge_midpoints(INDEX_1, INDEX_2) if (point.axis, point.i, point.j) == (axis, i, j))


@pytest.mark.kit
@pytest.mark.parametrize(
    "axis, i, j, expected",
    [
        ("index_1", 0, 1, {"rise": [B_LOW, BOTH_HIGH], "fall": [C_LOW, BOTH_HIGH]}),
        ("index_2", 0, 0, {"rise": [C_LOW, BOTH_HIGH], "fall": [B_LOW, C_LOW]}),
        ("index_2", 1, 1, {"rise": [B_LOW, BOTH_HIGH], "fall": [C_LOW, BOTH_HIGH]}),
    ],
)
def test_a_midpoint_takes_the_sides_of_both_ends_of_its_edge(sides_project, tmp_path, axis, i, j, expected):
    arc = plain_bench(sides_project, tmp_path)
    found = arc.midpoint_sides(midpoint(axis, i, j), side_tables(SIDE_ROWS))
    print(f"tran bench: {axis} midpoint {i},{j} runs {found}")

    # Check the premise of a negative unate arc with three sides
    assert arc.sense == "negative_unate"
    assert list(arc.sides) == [B_LOW, C_LOW, BOTH_HIGH]

    # Take an input rise from the output fall tables
    assert found == expected


@pytest.mark.kit
@pytest.mark.parametrize("axis, i, j", [("index_1", 0, 2), ("index_2", 1, 0)])
def test_the_same_side_at_both_ends_gives_one_side(sides_project, tmp_path, axis, i, j):
    arc = plain_bench(sides_project, tmp_path)
    rows = {name: [[BOTH_HIGH] * 3] * 2 for name in ("cell_fall", "fall_transition")}
    rows.update({name: [[C_LOW] * 3] * 2 for name in ("cell_rise", "rise_transition")})
    found = arc.midpoint_sides(midpoint(axis, i, j), side_tables(rows))
    print(f"tran bench: {axis} midpoint {i},{j} runs {found}")
    assert found == {"rise": [BOTH_HIGH], "fall": [C_LOW]}


@pytest.mark.kit
@pytest.mark.parametrize("table", bench.TABLE_NAMES)
def test_a_side_that_the_pin_lacks_is_refused(sides_project, tmp_path, table):
    # B=0 C=0 holds the output high whatever A does, so it is no side of A
    arc = plain_bench(sides_project, tmp_path)
    rows = {name: [list(row) for row in SIDE_ROWS[name]] for name in bench.TABLE_NAMES}
    rows[table][1][1] = "B=0 C=0"
    with pytest.raises(TranError) as caught:
        arc.midpoint_sides(midpoint("index_1", 0, 1), side_tables(rows))
    message = str(caught.value)
    print(f"tran bench: {message}")
    assert "stub_oai A to Y at tt_025C_1v80" in message
    assert "index_1 midpoint 0,1" in message
    assert "'B=0 C=0', which the pin lacks" in message


class ListedBench(ArcBench):
    """A bench whose runs give figures from a dict of side and edge, and which lists every point it ran."""

    figures = {}

    def __init__(self, *arguments):
        super().__init__(*arguments)
        self.points = []

    def run_point(self, point):
        self.points.append(point)
        return self.figures[point.side][point.edge]


@pytest.mark.kit
@pytest.mark.parametrize("order", ["first slower", "second slower"])
def test_entries_pick_the_slowest_of_the_candidates(sides_project, tmp_path, order):
    cell = sides_project.cell("stub_oai")
    arc = ListedBench(sides_project, None, cell, sides_project.corner(CORNER), cell.pins["A"], cell.pins["Y"], tmp_path)
    slow = {"delay": 30e-12, "transition": 20e-12}
    fast = {"delay": 10e-12, "transition": 40e-12}
    first, second = (slow, fast) if order == "first slower" else (fast, slow)

    # Give the sides that are not candidates the slowest figures of all
    slowest = {"delay": 90e-12, "transition": 90e-12}
    arc.figures = {
        B_LOW: {"rise": first, "fall": slowest},
        C_LOW: {"rise": slowest, "fall": {"delay": 15e-12, "transition": 25e-12}},
        BOTH_HIGH: {"rise": second, "fall": slowest},
    }
    candidates = {"rise": [B_LOW, BOTH_HIGH], "fall": [C_LOW]}
    entries = arc.entries(10e-12, 1e-15, candidates)
    print(f"tran bench: {order} among {candidates}: {entries}")

    # Expect runs of the candidates only
    assert sorted((point.edge, point.side) for point in arc.points) == [("fall", C_LOW), ("rise", B_LOW), ("rise", BOTH_HIGH)]

    # Take an input rise of the negative unate arc as the output fall
    delay_side, transition_side = (B_LOW, BOTH_HIGH) if order == "first slower" else (BOTH_HIGH, B_LOW)
    assert entries["cell_fall"] == (delay_side, 30e-12)
    assert entries["fall_transition"] == (transition_side, 40e-12)
    assert entries["cell_rise"] == (C_LOW, 15e-12)
    assert entries["rise_transition"] == (C_LOW, 25e-12)


@pytest.mark.ngspice
@pytest.mark.kit
def test_a_midpoint_runs_no_side_that_is_slowest_at_neither_end(sides_project, tmp_path):
    # C low leaves one 10k path to the output, so it is the slowest side at every grid point
    arc = stub_bench(sides_project, "stub_oai", "A", tmp_path)
    index_1, index_2 = [10e-12, 100e-12], [1e-15, 3e-15]
    with arc.open():
        tables = arc.tables(index_1, index_2)
        at_grid = set(arc.measured)
        print(f"tran bench: stub_oai grid of 2 x 2 took {len(at_grid)} runs")
        simulated = arc.midpoints(index_1, index_2, tables)
    at_midpoints = set(arc.measured) - at_grid
    print(f"tran bench: stub_oai {len(simulated)} midpoints took {len(at_midpoints)} runs, sides {sorted({point.side for point in at_midpoints})}")

    # Check the premise that the grid ran every side and C low was the slowest everywhere
    assert {(point.edge, point.side) for point in at_grid} == {(edge, side) for edge in ("rise", "fall") for side in (B_LOW, C_LOW, BOTH_HIGH)}
    assert len(at_grid) == 2 * 2 * 2 * 3
    assert all(side == C_LOW for table in tables.values() for row in table["side"] for side in row), tables

    # Expect each midpoint's two edges under C low alone
    assert len(simulated) == 4
    assert {point.side for point in at_midpoints} == {C_LOW}
    assert len(at_midpoints) == 4 * 2
    assert arc.runs - arc.repeats == len(at_grid) + len(at_midpoints)


# Refinement loop on analytic tables


class KinkedBench(ArcBench):
    """A bench whose figures come from a surface with one kink in load, without ngspice.

    Both figures are flat in load up to the kink and rise by 100 ps a femtofarad
    past it, so only the grid edge that holds the kink misses its midpoint.
    Slew enters linearly and never misses.
    """

    kink = 2e-15

    def open(self):
        self.deck = self.run_dir / "A_Y.sp"
        self.session = FakeSession()
        return self.session

    def run_point(self, point):
        self.runs += 1
        bend = 100e-12 * max(0.0, point.load - self.kink) / 1e-15
        return {"delay": 5e-12 + 0.1 * point.slew + bend, "transition": 8e-12 + 0.2 * point.slew + bend}


class FakeSession:
    core_seconds = 0.0

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False


def committed_project(project, index_1, index_2):
    """Commit a grid for stub_rc A to Y in the stub project."""
    entry = f'[grid."{CORNER}/stub_rc/A/Y"]\nindex_1 = {index_1!r}\nindex_2 = {index_2!r}\n'
    (project.root / "config" / "grids.toml").write_text(entry)


@pytest.mark.kit
def test_refinement_adds_the_missed_midpoint_and_passes(stub_project, tmp_path, monkeypatch):
    # The kink at 2 fF is the midpoint of the edge from 1 to 3 fF
    committed_project(stub_project, [1e-11, 1e-10], [1e-15, 3e-15, 9e-15])
    monkeypatch.setattr(bench, "ArcBench", KinkedBench)
    cell = stub_project.cell("stub_rc")
    result = bench.characterise_arc(stub_project, FakeSessions(), cell, stub_project.corner(CORNER), cell.pins["A"], cell.pins["Y"], tmp_path)
    print(f"tran bench: refined to {len(result['index_1'])} x {len(result['index_2'])} after {result['grid']['passes']} passes")
    assert result["status"] == "pass"
    assert result["index_1"] == [1e-11, 1e-10]
    assert result["index_2"] == [1e-15, 2e-15, 3e-15, 9e-15]
    assert result["grid"] == {"source": "config/grids.toml", "passes": 2}
    assert result["midpoints"]["worst"]["error"] <= result["midpoints"]["worst"]["allowed"]
    assert not result["midpoints"]["missed"]


@pytest.mark.kit
def test_an_arc_that_still_misses_with_full_axes_is_a_miss(stub_project, tmp_path, monkeypatch):
    # A full axis of loads 1 fF apart leaves the kink at 5.5 fF inside an edge
    loads = [1e-15 * step for step in range(1, grid.MAX_INDEX_VALUES + 1)]
    committed_project(stub_project, [1e-11, 1e-10], loads)
    monkeypatch.setattr(KinkedBench, "kink", 5.5e-15)
    monkeypatch.setattr(bench, "ArcBench", KinkedBench)
    cell = stub_project.cell("stub_rc")
    result = bench.characterise_arc(stub_project, FakeSessions(), cell, stub_project.corner(CORNER), cell.pins["A"], cell.pins["Y"], tmp_path)
    worst = result["midpoints"]["worst"]
    print(f"tran bench: full axis, worst {worst['table']} {worst['error'] * 1e12:.3f} ps against {worst['allowed'] * 1e12:.3f} ps")
    assert result["status"] == "miss"
    assert result["grid"]["passes"] == 1
    assert result["index_2"] == loads
    assert result["midpoints"]["missed"] and worst["error"] > worst["allowed"]


class FakeSessions:
    version_line = "no ngspice"


@pytest.mark.kit
def test_the_result_names_a_combinational_arc(stub_project, tmp_path, monkeypatch):
    # A kink past the last load leaves every midpoint on a plane, so one pass ends the arc
    committed_project(stub_project, [1e-11, 1e-10], [1e-15, 3e-15])
    monkeypatch.setattr(KinkedBench, "kink", 1e-12)
    monkeypatch.setattr(bench, "ArcBench", KinkedBench)
    cell = stub_project.cell("stub_rc")
    result = bench.characterise_arc(stub_project, FakeSessions(), cell, stub_project.corner(CORNER), cell.pins["A"], cell.pins["Y"], tmp_path)
    print(f"tran bench: result of stub_rc A to Y is {result['timing_sense']} {result['timing_type']} after {result['runs']} runs")
    assert (result["cell"], result["corner"], result["vdd"]) == ("stub_rc", CORNER, 1.8)
    assert (result["pin"], result["output"]) == ("A", "Y")
    assert result["timing_sense"] == "negative_unate"
    assert result["timing_type"] == "combinational"
    assert result["status"] == "pass"

    # Count two edges at each of 4 grid points and 4 midpoints
    assert (result["runs"], result["repeats"]) == (16, 0)
    assert (result["ngspice"], result["step"]) == ("no ngspice", bench.STEP.describe())


# RC response of a fake session

# Resistance of the fake inverter's output
FAKE_RESISTANCE = 10e3


class RCSession:
    """Answer a bench's steps with the RC step response of an ideal inverter, without ngspice.

    The output switches at the input's 50% crossing and settles with a time
    constant of FAKE_RESISTANCE times the step's load, so a run settles only if
    its stop time leaves it about 4.6 time constants.
    """

    def __init__(self):
        self.stops = []

    def run(self, commands, outputs, label):
        # Read the step's parameters and stop time
        ramp = next(line for line in commands if line.startswith("alter @va[pwl]"))
        points = [float(value) for value in ramp.split("[", 2)[2].strip(" ]").split()]
        start_level, end_level, ramp_time = points[1], points[5], points[4] - points[2]
        load = float(next(line for line in commands if line.startswith("alter @cload[capacitance]")).split("=")[1])
        stop = float(next(line for line in commands if line.startswith("tran")).split()[2])
        self.stops.append((label, stop))

        # Sample the input ramp and the output's exponential
        ramp_end = bench.RAMP_START + ramp_time
        time = np.unique(np.concatenate([np.linspace(0.0, stop, 4001), [bench.RAMP_START, ramp_end]]))
        time = time[time <= stop]
        vin = np.interp(time, [0.0, bench.RAMP_START, ramp_end], [start_level, start_level, end_level])
        switch = bench.RAMP_START + ramp_time / 2
        tau = FAKE_RESISTANCE * load
        decay = np.exp(-np.clip(time - switch, 0.0, None) / tau)
        vout = end_level + (start_level - end_level) * (1 - decay)
        (name,) = outputs
        return {name: "".join(f"{t:.12e} {a:.12e} {y:.12e}\n" for t, a, y in zip(time, vin, vout))}


@pytest.mark.kit
def test_a_growing_load_stretches_the_stop_time_and_needs_no_repeat(stub_project, tmp_path):
    # Each load is four times the last. A guess of the transition that is not
    # scaled up to the load stops the run about 1.4 time constants after the
    # output switches, where it has not settled, so the run repeats.
    cell = stub_project.cell("stub_rc")
    arc = ArcBench(stub_project, None, cell, stub_project.corner(CORNER), cell.pins["A"], cell.pins["Y"], tmp_path)
    arc.session = RCSession()
    loads = [5e-15, 20e-15, 80e-15]

    # Check the premise that the first guess lets the smallest load settle
    ramp_time = arc.ramp_time(Point("rise", "", 10e-12, loads[0]))
    first = bench.RAMP_START + ramp_time + bench.TAIL_TRANSITIONS * bench.FIRST_TRANSITION
    assert first > bench.RAMP_START + ramp_time / 2 + FAKE_RESISTANCE * loads[0] * math.log(100)

    tables = arc.tables([10e-12], loads)
    for label, stop in arc.session.stops:
        print(f"tran bench: RC {label} stops at {stop * 1e9:.4g} ns")

    # Expect one run of each edge at each load
    assert arc.runs == 2 * len(loads)
    assert arc.repeats == 0
    for name in ("fall_transition", "rise_transition"):
        measured = tables[name]["values"][0]
        assert measured == pytest.approx([FAKE_RESISTANCE * load * math.log(4) for load in loads], rel=TOLERANCE)


@pytest.mark.parametrize(
    "text, message",
    [
        ('[grid."tt_025C_1v80/stub_rc/A/Y"]\nindex_1 = [1e-11]\nindex_2 = [1e-15, 2e-15]\n', "index_1"),
        ('[grid."tt_025C_1v80/stub_rc/A/Y"]\nindex_1 = [2e-11, 1e-11]\nindex_2 = [1e-15, 2e-15]\n', "index_1"),
        ('[grid."tt_025C_1v80/stub_rc/A/Y"]\nindex_1 = [1e-11, 2e-11]\n', "index_2"),
        ('[grid."tt_025C_1v80/stub_rc/A/Y"]\nindex_1 = [1e-11, 2e-11]\nindex_2 = [1e-15, "x"]\n', "index_2"),
        ('[grid."tt_025C_1v80/stub_rc/A/Y"]\nindex_1 = [1e-11, 2e-11]\nindex_2 = [' + ", ".join(f"{n}e-15" for n in range(1, 26)) + "]\n", "25 values, more than 24"),
        ('[grid."tt_025C_1v80/stub_rc/A/Y"\nindex_1 = [1e-11]\n', "grids.toml"),
    ],
)
def test_garbled_committed_grids_are_refused(stub_project, text, message):
    (stub_project.root / "config" / "grids.toml").write_text(text)
    cell = stub_project.cell("stub_rc")
    with pytest.raises(TranError, match=message):
        bench.starting_grid(stub_project, stub_project.corner(CORNER), cell, "A", "Y")


@pytest.mark.kit
def test_own_cells_start_from_the_kit_grid_of_their_kind(stub_project):
    cell = stub_project.cell("stub_rc")
    (index_1, index_2), source = bench.starting_grid(stub_project, stub_project.corner(CORNER), cell, "A", "Y")
    print(f"tran bench: {source}")
    assert source == "kit sky130_fd_sc_hd__inv_2 A to Y in sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert (index_1[0], index_1[-1], index_2[0], index_2[-1]) == (1e-11, 1.5e-9, 5e-16, 3.31431e-13)


def test_grids_are_written_and_read_back(stub_project, tmp_path):
    result = tmp_path / "tran_A_Y.json"
    result.write_text(json.dumps({"corner": CORNER, "cell": "stub_rc", "pin": "A", "output": "Y", "index_1": [1e-11, 1.65253e-11], "index_2": [5e-16, 9.882e-16]}))
    path = bench.write_grids(stub_project, [result])
    text = path.read_text()
    print(text)
    assert text.startswith("# Final index grids")
    cell = stub_project.cell("stub_rc")
    assert bench.starting_grid(stub_project, stub_project.corner(CORNER), cell, "A", "Y") == (([1e-11, 1.65253e-11], [5e-16, 9.882e-16]), "config/grids.toml")


def test_a_garbled_result_is_refused_when_grids_are_written(stub_project, tmp_path):
    result = tmp_path / "tran_A_Y.json"
    result.write_text('{"corner": "tt_025C_1v80"}')
    with pytest.raises(TranError, match="not a tran result"):
        bench.write_grids(stub_project, [result])


def test_a_non_unate_arc_is_refused(stub_project):
    cell = stub_project.cell("stub_nand")
    cell.pins["Y"].function = "A ^ B"
    cell.pins["A"].side = [{"B": 0}, {"B": 1}]
    with pytest.raises(TranError, match="non-unate arcs are not built"):
        bench.arc_sense(cell, cell.pins["A"], cell.pins["Y"])


# A changed value of each field of the step control
STEP_CHANGES = {
    "name": "other",
    "rule": "run",
    "value": 400,
    "method": "gear",
    "reltol": 1e-4,
    "chgtol": 1e-17,
    "trtol": 1,
    "floor": 2e-12,
}


def test_settings_name_every_constant_and_the_step_control():
    # Hold the session key's settings to the bench's upper-case numbers
    constants = {name.lower() for name, value in vars(bench).items() if name.isupper() and isinstance(value, (int, float))}
    print(f"tran bench: settings {sorted(bench.settings())}")
    assert set(bench.settings()) == constants | {"step"}
    assert set(STEP_CHANGES) == {field.name for field in dataclasses.fields(bench.StepControl)}


@pytest.mark.parametrize("field", sorted(STEP_CHANGES))
def test_each_step_control_field_is_in_the_settings(monkeypatch, field):
    # Change one field of the bench's step control
    before = bench.settings()
    changes = {field: STEP_CHANGES[field]}
    if field == "floor":
        changes["rule"] = "transition"
    changed = dataclasses.replace(bench.STEP, **changes)
    assert bench.settings(changed) != before
    monkeypatch.setattr(bench, "STEP", changed)
    assert bench.settings() == bench.settings(changed)

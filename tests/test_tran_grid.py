"""NLDM index grids and their refinement"""

import math
import re
import time
from pathlib import Path

import pytest

from synthetic import kit_liberty
from unfurl_margins.tran import grid
from unfurl_margins.tran.grid import (
    ABSOLUTE_ALLOWANCE,
    LOAD_QUANTUM,
    MAX_INDEX_VALUES,
    RELATIVE_ALLOWANCE,
    TIME_QUANTUM,
    GridError,
    Midpoint,
    Miss,
    allowance,
    bilinear,
    edge_midpoints,
    kit_grid,
    midpoint_misses,
    refine,
    slowest,
    snap,
    worst_midpoint,
)

CASES = Path(__file__).resolve().parent / "cases" / "grid"

PICOSECOND = 1e-12


def picoseconds(*values):
    return [value * PICOSECOND for value in values]


# Bilinear interpolation

# A 3 x 4 table in ps whose corners and entries all differ and whose rows are not parallel
SLEWS = [10e-12, 30e-12, 70e-12]
LOADS = [1e-15, 2e-15, 4e-15, 8e-15]
DELAYS = [
    picoseconds(10, 12, 15, 21),
    picoseconds(14, 17, 22, 31),
    picoseconds(23, 28, 36, 50),
]


@pytest.mark.parametrize(
    "x, y, expected",
    [
        # First interval of both axes, t = (15 - 10) / (30 - 10) = 0.25 and u = (1.25 - 1) / (2 - 1) = 0.25.
        # Row 0 gives 10 + 0.25 (12 - 10) = 10.5, row 1 gives 14 + 0.25 (17 - 14) = 14.75,
        # and between them 10.5 + 0.25 (14.75 - 10.5) = 11.5625 ps.
        (15e-12, 1.25e-15, 11.5625),
        # Last interval of both axes, t = (60 - 30) / (70 - 30) = 0.75 and u = (7 - 4) / (8 - 4) = 0.75.
        # Row 1 gives 22 + 0.75 (31 - 22) = 28.75, row 2 gives 36 + 0.75 (50 - 36) = 46.5,
        # and between them 28.75 + 0.75 (46.5 - 28.75) = 42.0625 ps.
        (60e-12, 7e-15, 42.0625),
        # First slew interval and last load interval, t = 0.5 and u = (5 - 4) / (8 - 4) = 0.25.
        # Row 0 gives 15 + 0.25 (21 - 15) = 16.5, row 1 gives 22 + 0.25 (31 - 22) = 24.25,
        # and between them 16.5 + 0.5 (24.25 - 16.5) = 20.375 ps.
        (20e-12, 5e-15, 20.375),
        # Last slew interval and middle load interval, t = (40 - 30) / (70 - 30) = 0.25 and u = (3 - 2) / (4 - 2) = 0.5.
        # Row 1 gives 17 + 0.5 (22 - 17) = 19.5, row 2 gives 28 + 0.5 (36 - 28) = 32,
        # and between them 19.5 + 0.25 (32 - 19.5) = 22.625 ps.
        (40e-12, 3e-15, 22.625),
    ],
)
def test_bilinear_off_the_grid(x, y, expected):
    found = bilinear(SLEWS, LOADS, DELAYS, x, y)
    print(f"\nbilinear: ({x:.6g} s, {y:.6g} F) gives {found / PICOSECOND:.6f} ps, expected {expected} ps")
    assert found == pytest.approx(expected * PICOSECOND, rel=1e-12)


def test_bilinear_returns_each_entry_on_its_grid_point():
    for i, x in enumerate(SLEWS):
        for j, y in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, DELAYS, x, y) == DELAYS[i][j], (i, j)
    print(f"\nbilinear: all {len(SLEWS) * len(LOADS)} grid points return their entry exactly")


# Arguments that bilinear refuses, with a pattern of the message
BILINEAR_REFUSALS = {
    "slew just below index_1": (SLEWS, LOADS, DELAYS, math.nextafter(10e-12, 0), 2e-15, r"lies outside index_1"),
    "slew just past index_1": (SLEWS, LOADS, DELAYS, math.nextafter(70e-12, 1), 2e-15, r"lies outside index_1"),
    "load just below index_2": (SLEWS, LOADS, DELAYS, 20e-12, math.nextafter(1e-15, 0), r"lies outside index_2"),
    "load just past index_2": (SLEWS, LOADS, DELAYS, 20e-12, math.nextafter(8e-15, 1), r"lies outside index_2"),
    "slew not a number": (
        SLEWS, LOADS, DELAYS, math.nan, 2e-15,
        r"point \(nan, 2e-15\) is not a pair of finite numbers",
    ),
    "load infinite": (SLEWS, LOADS, DELAYS, 20e-12, math.inf, r"point \(2e-11, inf\) is not a pair of finite numbers"),
    "index_1 repeats a value": (
        [10e-12, 30e-12, 30e-12], LOADS, DELAYS, 20e-12, 2e-15,
        r"index_1 does not rise strictly, value 1 is 3e-11 s and value 2 is 3e-11 s",
    ),
    "index_2 falls": (
        SLEWS, [1e-15, 4e-15, 2e-15, 8e-15], DELAYS, 20e-12, 2e-15,
        r"index_2 does not rise strictly, value 1 is 4e-15 F and value 2 is 2e-15 F",
    ),
    "index_1 of one value": ([10e-12], LOADS, DELAYS[:1], 10e-12, 2e-15, r"index_1 holds 1 values, fewer than 2"),
    "index_2 value not a number": (
        SLEWS, [1e-15, math.nan, 4e-15, 8e-15], DELAYS, 20e-12, 2e-15,
        r"index_2 value 1 is nan",
    ),
    "a row short": (SLEWS, LOADS, DELAYS[:2], 20e-12, 2e-15, r"the table has 2 rows, index_1 has 3 values"),
    "a column short": (
        SLEWS, LOADS, [DELAYS[0], DELAYS[1][:3], DELAYS[2]], 20e-12, 2e-15,
        r"row 1 has 3 values, index_2 has 4",
    ),
    "entry not a number": (
        SLEWS, LOADS, [DELAYS[0], DELAYS[1], DELAYS[2][:3] + [math.nan]], 20e-12, 2e-15,
        r"entry 2,3 is nan, not a finite number",
    ),
    "entry infinite": (
        SLEWS, LOADS, [[math.inf] + DELAYS[0][1:], DELAYS[1], DELAYS[2]], 20e-12, 2e-15,
        r"entry 0,0 is inf, not a finite number",
    ),
    "entry a string": (
        SLEWS, LOADS, [DELAYS[0], ["1e-11"] + DELAYS[1][1:], DELAYS[2]], 20e-12, 2e-15,
        r"entry 1,0 is '1e-11', not a finite number",
    ),
}


@pytest.mark.parametrize(
    "index_1, index_2, values, x, y, message", BILINEAR_REFUSALS.values(), ids=BILINEAR_REFUSALS.keys()
)
def test_bilinear_refuses(index_1, index_2, values, x, y, message):
    with pytest.raises(GridError, match=rf"^cell_rise: .*{message}") as refusal:
        bilinear(index_1, index_2, values, x, y, where="cell_rise")
    print(f"\nbilinear: {refusal.value}")


# Edge midpoints and snapping

GRID_1 = [10e-12, 20e-12, 40e-12]
GRID_2 = [1e-15, 3e-15, 9e-15]


def test_midpoints_of_a_3_by_3_grid():
    points = edge_midpoints(GRID_1, GRID_2)
    print(f"\nmidpoints: {len(points)} on a 3 x 3 grid")
    assert len(points) == 2 * 3 + 3 * 2

    # Check the order and a few values by hand
    assert [point.axis for point in points] == ["index_1"] * 6 + ["index_2"] * 6
    assert points[0] == Midpoint("index_1", 0, 0, 15e-12, 1e-15)
    assert points[5] == Midpoint("index_1", 1, 2, 30e-12, 9e-15)
    assert points[6] == Midpoint("index_2", 0, 0, 10e-12, 2e-15)
    assert points[11] == Midpoint("index_2", 2, 1, 40e-12, 6e-15)
    assert len(set(points)) == 12


def test_kit_midpoints_are_snapped():
    # Split inv_2's first slew and load edges, 10 to 23.0506 ps and 0.5 to 1.47641 fF
    points = edge_midpoints([1e-11, 2.30506e-11], [5e-16, 1.47641e-15])
    print(f"\nmidpoints: {points[0].x!r} s and {points[2].y!r} F")
    assert points[0].x == 1.65253e-11
    assert points[2].y == 9.882e-16
    assert (repr(points[0].x), repr(points[2].y)) == ("1.65253e-11", "9.882e-16")


@pytest.mark.parametrize(
    "value, quantum, expected",
    [
        (1.23456789e-11, TIME_QUANTUM, 1.23457e-11),
        (-1.23456789e-11, TIME_QUANTUM, -1.23457e-11),
        (1.2345649e-11, TIME_QUANTUM, 1.23456e-11),
        (9.88205e-16, LOAD_QUANTUM, 9.882e-16),
        (3.31431e-13, LOAD_QUANTUM, 3.31431e-13),
        (4e-17, TIME_QUANTUM, 0.0),
    ],
)
def test_snap(value, quantum, expected):
    snapped = snap(value, quantum)
    print(f"\nsnap: {value!r} on {quantum!r} gives {snapped!r}")
    assert snapped == expected


@pytest.mark.parametrize(
    "value, quantum, message",
    [
        (math.nan, TIME_QUANTUM, "value nan is not a finite number"),
        (1e-11, 0.0, "quantum 0.0 is not a finite number above zero"),
        (1e-11, -TIME_QUANTUM, "quantum -1e-16 is not a finite number above zero"),
    ],
)
def test_snap_refuses(value, quantum, message):
    with pytest.raises(GridError, match=re.escape(message)):
        snap(value, quantum)


def test_neighbours_one_quantum_apart_cannot_be_split():
    with pytest.raises(GridError, match=r"index_1 values 1e-11 s and 1\.00001e-11 s are too close to split"):
        edge_midpoints([1e-11, 1.00001e-11], GRID_2)
    with pytest.raises(GridError, match=r"index_2 values 1e-15 F and 1\.0001e-15 F are too close to split"):
        edge_midpoints(GRID_1, [1e-15, 1.0001e-15])


# Allowance


@pytest.mark.parametrize(
    "simulated, expected",
    [
        # Stay on the 1 ps floor until 2.5% reaches it at 40 ps
        (39.9e-12, ABSOLUTE_ALLOWANCE),
        (-39.9e-12, ABSOLUTE_ALLOWANCE),
        (0.0, ABSOLUTE_ALLOWANCE),
        # Take 2.5% past 40 ps
        (40.1e-12, RELATIVE_ALLOWANCE * 40.1e-12),
        (-40.1e-12, RELATIVE_ALLOWANCE * 40.1e-12),
        (1e-9, 25e-12),
    ],
)
def test_allowance_either_side_of_40_ps(simulated, expected):
    found = allowance(simulated)
    print(f"\nallowance: {simulated / PICOSECOND:g} ps may miss by {found / PICOSECOND:.6g} ps")
    assert found == pytest.approx(expected, rel=1e-15)
    assert (found > ABSOLUTE_ALLOWANCE) == (abs(simulated) > 40e-12)


def test_allowance_refuses_a_value_that_is_not_finite():
    with pytest.raises(GridError, match="simulated value nan is not a finite number"):
        allowance(math.nan)


# Midpoint misses

# A 2 x 2 grid whose midpoints fall on 20 ps and 2 fF
ARC_1 = [10e-12, 30e-12]
ARC_2 = [1e-15, 3e-15]
INDEX_1_LOW, INDEX_1_HIGH, INDEX_2_LOW, INDEX_2_HIGH = edge_midpoints(ARC_1, ARC_2)

# Interpolated at the midpoints, in the order above: cell_rise 100, 115, 15 and 200 ps,
# rise_transition 40, 55, 25 and 70 ps
ARC_TABLES = {
    "cell_rise": [picoseconds(10, 20), picoseconds(190, 210)],
    "rise_transition": [picoseconds(20, 30), picoseconds(60, 80)],
}
INTERPOLATED = {
    "cell_rise": picoseconds(100, 115, 15, 200),
    "rise_transition": picoseconds(40, 55, 25, 70),
}


def simulated_with(offsets):
    """Return simulated values that differ from the interpolated ones by offsets in ps."""
    points = edge_midpoints(ARC_1, ARC_2)
    found = {point: {} for point in points}
    for name in ARC_TABLES:
        for position, point in enumerate(points):
            shift = offsets.get((name, position), 0.0)
            found[point][name] = INTERPOLATED[name][position] + shift * PICOSECOND
    return found


def test_one_miss_on_each_axis():
    # Miss cell_rise by 5 ps at 115 ps (allowed 3 ps at 120 ps) and rise_transition by 1.5 ps
    # at 25 ps (allowed 1 ps), and stay within bounds elsewhere
    simulated = simulated_with(
        {
            ("cell_rise", 0): 2.4,
            ("cell_rise", 1): 5.0,
            ("cell_rise", 2): -0.9,
            ("rise_transition", 1): 1.3,
            ("rise_transition", 2): -1.5,
        }
    )
    misses = midpoint_misses(ARC_1, ARC_2, ARC_TABLES, simulated)
    for miss in misses:
        print(f"\nmisses: {miss.table} at {miss.midpoint.label()} by {miss.error / PICOSECOND:.4f} ps")
    assert [(miss.table, miss.midpoint) for miss in misses] == [
        ("cell_rise", INDEX_1_HIGH),
        ("rise_transition", INDEX_2_LOW),
    ]
    first, second = misses
    assert first.interpolated == pytest.approx(115e-12, rel=1e-12)
    assert first.simulated == pytest.approx(120e-12, rel=1e-12)
    assert first.error == pytest.approx(5e-12, rel=1e-9)
    assert first.allowed == pytest.approx(3e-12, rel=1e-12)
    assert second.interpolated == pytest.approx(25e-12, rel=1e-12)
    assert second.simulated == pytest.approx(23.5e-12, rel=1e-12)
    assert second.error == pytest.approx(1.5e-12, rel=1e-9)
    assert second.allowed == ABSOLUTE_ALLOWANCE


@pytest.mark.parametrize(
    "interpolated, simulated",
    [
        # Sit on the 1 ps floor
        (2.2e-12, 1.2e-12),
        # Sit on 2.5% of 91 ps
        (88.725e-12, 91e-12),
    ],
)
def test_error_equal_to_the_allowance_is_no_miss(interpolated, simulated):
    tables = {"cell_fall": [[interpolated, interpolated], [interpolated, interpolated]]}

    # Check that these figures make the error equal the allowance exactly
    found = {point: {"cell_fall": interpolated} for point in edge_midpoints(ARC_1, ARC_2)}
    assert bilinear(ARC_1, ARC_2, tables["cell_fall"], INDEX_2_HIGH.x, INDEX_2_HIGH.y) == interpolated
    assert abs(interpolated - simulated) == allowance(simulated), "the test figures do not meet the allowance exactly"

    # Meet the allowance, then pass it by one step of the float
    found[INDEX_2_HIGH] = {"cell_fall": simulated}
    assert midpoint_misses(ARC_1, ARC_2, tables, found) == []
    past = math.nextafter(simulated, simulated + (simulated - interpolated))
    found[INDEX_2_HIGH] = {"cell_fall": past}
    misses = midpoint_misses(ARC_1, ARC_2, tables, found)
    print(f"\nmisses: {simulated!r} s is no miss, {past!r} s misses by {misses[0].error!r} s")
    print(f"misses: against {misses[0].allowed!r} s allowed")
    assert [(miss.table, miss.midpoint) for miss in misses] == [("cell_fall", INDEX_2_HIGH)]


@pytest.mark.parametrize(
    "offsets, expected",
    [
        # Prefer 0.9 ps at 15 ps (0.9 of its allowance) to 1.5 ps at 100 ps (0.59), the larger error
        ({("cell_rise", 0): 1.5, ("cell_rise", 2): 0.9}, ("cell_rise", INDEX_2_LOW)),
        # Prefer 2.4 ps at 100 ps (0.94) to 0.5 ps at 15 ps (0.5)
        ({("cell_rise", 0): 2.4, ("cell_rise", 2): 0.5}, ("cell_rise", INDEX_1_LOW)),
        # Prefer the later table when its share is greater
        ({("cell_rise", 3): 1.0, ("rise_transition", 1): -1.0}, ("rise_transition", INDEX_1_HIGH)),
        ({("cell_rise", 3): 4.0, ("rise_transition", 1): -1.0}, ("cell_rise", INDEX_2_HIGH)),
    ],
)
def test_worst_midpoint_has_the_greatest_share(offsets, expected):
    simulated = simulated_with(offsets)
    worst = worst_midpoint(ARC_1, ARC_2, ARC_TABLES, simulated)
    print(f"\nworst: {worst.table} at {worst.midpoint.label()}, {worst.ratio:.4f} of its allowance")
    assert (worst.table, worst.midpoint) == expected


def test_worst_of_equal_nonzero_shares_is_the_first():
    tables = {"cell_fall": [picoseconds(20, 20), picoseconds(20, 20)]}
    simulated = {point: {"cell_fall": 20e-12} for point in edge_midpoints(ARC_1, ARC_2)}
    simulated[INDEX_2_LOW] = {"cell_fall": 20.5e-12}
    simulated[INDEX_2_HIGH] = {"cell_fall": 20.5e-12}
    for found in (INDEX_2_LOW, INDEX_2_HIGH):
        assert bilinear(ARC_1, ARC_2, tables["cell_fall"], found.x, found.y) == 20e-12
    worst = worst_midpoint(ARC_1, ARC_2, tables, simulated)
    print(f"\nworst: {worst.midpoint.label()} of two at {worst.ratio!r}")
    assert worst.midpoint == INDEX_2_LOW


def without(simulated, point, table=None):
    """Return simulated values with a midpoint, or one table of it, left out."""
    found = {key: dict(value) for key, value in simulated.items()}
    if table is None:
        del found[point]
    else:
        del found[point][table]
    return found


def test_midpoint_checks_refuse_incomplete_or_garbled_input():
    simulated = simulated_with({})
    refusals = [
        (ARC_TABLES, without(simulated, INDEX_2_LOW), r"index_2 midpoint 0,0 \(1e-11 s, 2e-15 F\) was not simulated"),
        (
            ARC_TABLES,
            without(simulated, INDEX_1_HIGH, "rise_transition"),
            r"midpoint 0,1 .* has no simulated rise_transition",
        ),
        (
            ARC_TABLES,
            {**simulated, Midpoint("index_1", 0, 0, 25e-12, 1e-15): {"cell_rise": 1e-10}},
            r"simulated index_1 midpoint 0,0 \(2\.5e-11 s, 1e-15 F\) is no edge midpoint of this grid",
        ),
        ({"cell_rise": ARC_TABLES["cell_rise"]}, simulated, r"holds rise_transition, which no table given has"),
        ({**ARC_TABLES, "cell_rize": ARC_TABLES["cell_rise"]}, simulated, r"unknown table 'cell_rize'"),
        ({}, simulated, r"no table to check"),
        (
            {"cell_rise": ARC_TABLES["cell_rise"][:1]},
            simulated,
            r"cell_rise: the table has 1 rows, index_1 has 2 values",
        ),
    ]
    for tables, found, message in refusals:
        for check in (midpoint_misses, worst_midpoint):
            with pytest.raises(GridError, match=rf"^arc: .*{message}"):
                check(ARC_1, ARC_2, tables, found)
        print(f"\nmisses: refused with {message}")

    # Refuse a simulated value that is not finite
    garbled = without(simulated, INDEX_1_LOW, "cell_rise")
    garbled[INDEX_1_LOW]["cell_rise"] = math.nan
    with pytest.raises(GridError, match=r"cell_rise at index_1 midpoint 0,0 .* is nan, not a finite number"):
        midpoint_misses(ARC_1, ARC_2, ARC_TABLES, garbled)


# Refinement


def axis_of(count):
    """Return an index_1 of count slews, from 10 ps doubling."""
    return [10e-12 * 2**position for position in range(count)]


LOAD_AXIS = [1e-15, 4e-15, 16e-15]


def miss_at(midpoint, share, table="cell_rise"):
    """Return a miss at a midpoint whose error is a share of a 1 ps allowance."""
    return Miss(table, midpoint, 0.0, share * PICOSECOND, share * PICOSECOND, PICOSECOND)


def point(index_1, index_2, axis, i, j):
    """Return the midpoint of one edge of a grid."""
    return next(found for found in edge_midpoints(index_1, index_2) if found[:3] == (axis, i, j))


def test_refine_inserts_on_the_axis_of_each_miss():
    index_1 = axis_of(3)
    misses = [
        miss_at(point(index_1, LOAD_AXIS, "index_2", 2, 1), 1.5),
        miss_at(point(index_1, LOAD_AXIS, "index_1", 0, 2), 1.2),
    ]
    refined = refine(index_1, LOAD_AXIS, misses)
    print(f"\nrefine: index_1 {refined.index_1}, index_2 {refined.index_2}")
    assert refined.index_1 == [10e-12, 15e-12, 20e-12, 40e-12]
    assert refined.index_2 == [1e-15, 4e-15, 10e-15, 16e-15]
    assert refined.added == {"index_1": [15e-12], "index_2": [10e-15]}
    assert refined.full == ()


def test_refine_adds_each_value_once_and_keeps_order():
    index_1 = axis_of(4)
    misses = [
        # Miss the 40 to 80 ps edge at two loads and in two tables
        miss_at(point(index_1, LOAD_AXIS, "index_1", 2, 0), 1.1),
        miss_at(point(index_1, LOAD_AXIS, "index_1", 2, 2), 3.0, "fall_transition"),
        miss_at(point(index_1, LOAD_AXIS, "index_1", 2, 2), 1.4),
        # Miss the 10 to 20 ps edge after it
        miss_at(point(index_1, LOAD_AXIS, "index_1", 0, 1), 1.2),
        # Miss the 4 to 16 fF edge at two slews
        miss_at(point(index_1, LOAD_AXIS, "index_2", 3, 1), 1.3),
        miss_at(point(index_1, LOAD_AXIS, "index_2", 0, 1), 2.0),
    ]
    refined = refine(index_1, LOAD_AXIS, misses)
    print(f"\nrefine: added {refined.added}")
    assert refined.index_1 == [10e-12, 15e-12, 20e-12, 40e-12, 60e-12, 80e-12]
    assert refined.index_2 == [1e-15, 4e-15, 10e-15, 16e-15]
    assert refined.added == {"index_1": [15e-12, 60e-12], "index_2": [10e-15]}
    assert refined.full == ()


def test_refine_with_no_miss_keeps_the_grid():
    refined = refine(axis_of(3), LOAD_AXIS, [])
    assert (refined.index_1, refined.index_2, refined.full) == (axis_of(3), LOAD_AXIS, ())
    assert refined.added == {"index_1": [], "index_2": []}


def test_refine_fills_an_axis_to_exactly_the_limit():
    index_1 = axis_of(MAX_INDEX_VALUES - 2)
    misses = [miss_at(point(index_1, LOAD_AXIS, "index_1", i, 0), 1.5) for i in (8, 0)]
    refined = refine(index_1, LOAD_AXIS, misses)
    print(f"\nrefine: {len(index_1)} slews and 2 misses give {len(refined.index_1)}, full {refined.full}")
    assert len(refined.index_1) == MAX_INDEX_VALUES
    assert refined.index_1 == sorted(refined.index_1)
    assert refined.added["index_1"] == [15e-12, 3840e-12]
    assert refined.full == ()


@pytest.mark.parametrize("shares", [(1.5, 2.5), (2.5, 1.5)])
def test_refine_past_the_limit_takes_the_worst_miss(shares):
    index_1 = axis_of(MAX_INDEX_VALUES - 1)
    low_edge = point(index_1, LOAD_AXIS, "index_1", 0, 0)
    high_edge = point(index_1, LOAD_AXIS, "index_1", 9, 1)
    misses = [miss_at(low_edge, shares[0]), miss_at(high_edge, shares[1])]
    refined = refine(index_1, LOAD_AXIS, misses)
    worst = low_edge if shares[0] > shares[1] else high_edge
    print(f"\nrefine: {len(index_1)} slews and 2 misses give {len(refined.index_1)}, full {refined.full}")
    print(f"refine: added {refined.added['index_1']}")
    assert len(refined.index_1) == MAX_INDEX_VALUES
    assert refined.added == {"index_1": [worst.x], "index_2": []}
    assert refined.full == ("index_1",)


def test_refine_adds_nothing_to_a_full_axis():
    index_1 = axis_of(3)
    index_2 = [1e-15 * 2**position for position in range(MAX_INDEX_VALUES)]
    misses = [
        miss_at(point(index_1, index_2, "index_2", 1, 4), 1.5),
        miss_at(point(index_1, index_2, "index_1", 1, 4), 1.5),
    ]
    refined = refine(index_1, index_2, misses)
    assert refined.index_2 == index_2
    assert refined.added == {"index_1": [30e-12], "index_2": []}
    assert refined.full == ("index_2",)


def test_refine_honours_a_lower_limit():
    index_1 = axis_of(3)
    misses = [miss_at(point(index_1, LOAD_AXIS, "index_1", i, 0), 1.5) for i in (0, 1)]
    refined = refine(index_1, LOAD_AXIS, misses, limit=4)
    assert len(refined.index_1) == 4
    assert refined.full == ("index_1",)


def test_refine_refuses_misses_of_another_grid():
    index_1 = axis_of(3)
    stale = miss_at(point(axis_of(4), LOAD_AXIS, "index_1", 2, 0), 1.5)
    stale_message = r"^grid: the cell_rise miss at index_1 midpoint 2,0 .* is no edge midpoint of this grid"
    with pytest.raises(GridError, match=stale_message):
        refine(index_1, LOAD_AXIS, [stale])
    with pytest.raises(GridError, match=r"is not a midpoint miss"):
        refine(index_1, LOAD_AXIS, [("cell_rise", 15e-12)])
    with pytest.raises(GridError, match=r"index_1 holds 25 values, more than the limit of 24"):
        refine(axis_of(25), LOAD_AXIS, [])
    with pytest.raises(GridError, match=r"limit 1 is not a whole number of at least 2"):
        refine(index_1, LOAD_AXIS, [], limit=1)


# Slowest side vector


@pytest.mark.parametrize(
    "entries, expected",
    [
        ([("A2=0", 153.2e-12), ("A2=1", 217.7e-12)], ("A2=1", 217.7e-12)),
        ([("A2=1", 217.7e-12), ("A2=0", 153.2e-12)], ("A2=1", 217.7e-12)),
        ([("B=0", -6.4e-12), ("B=1", -5.9e-12)], ("B=1", -5.9e-12)),
        ([("B=1", 40e-12), ("B=0", 40e-12)], ("B=1", 40e-12)),
        ([("B=0", 40e-12), ("B=1", 40e-12)], ("B=0", 40e-12)),
        ([("none", 12e-12)], ("none", 12e-12)),
    ],
)
def test_slowest(entries, expected):
    found = slowest(entries)
    print(f"\nslowest: {found[0]} of {[label for label, _ in entries]}")
    assert found == expected


@pytest.mark.parametrize(
    "entries, message",
    [
        ([], "no side vector to pick from"),
        ([("A2=0", 1e-10), ("A2=1", math.nan)], "side A2=1 gave nan, not a finite number"),
        ([("A2=0", math.inf), ("A2=1", 1e-10)], "side A2=0 gave inf, not a finite number"),
        ([("A2=0", None)], "side A2=0 gave None, not a finite number"),
        ([("A2=0",)], "('A2=0',) is not a side label and a value"),
    ],
)
def test_slowest_refuses(entries, message):
    with pytest.raises(GridError, match=rf"^cell_rise at 10 ps, 1 fF: {re.escape(message)}$"):
        slowest(entries, where="cell_rise at 10 ps, 1 fF")


# Grids of Liberty files

# grid_inv's grid, 10, 50 and 200 ps by 0.5 and 4 fF
CASE_GRID = ([10e-12, 50e-12, 200e-12], [0.5e-15, 4e-15])


@pytest.mark.parametrize(
    "file, cell, pin, output",
    [
        ("cells.lib", "grid_inv", "A", "Y"),
        ("picosecond.lib", "grid_inv", "A", "Y"),
        ("cells.lib", "grid_tristate", "A", "Z"),
        ("cells.lib", "grid_tristate", "TE_B", "Z"),
    ],
)
def test_case_grid(file, cell, pin, output):
    found = kit_grid(CASES / file, cell, pin, output)
    print(f"\nkit grid: {file} {cell} {pin} to {output} is {found.index_1} s by {found.index_2} F")
    assert found == CASE_GRID
    index_1, index_2 = found
    assert (index_1, index_2) == CASE_GRID


# Cases that kit_grid refuses, with a pattern of the message after the file name
GRID_REFUSALS = {
    "cell absent": ("cells.lib", "grid_absent", "A", "Y", r"cell grid_absent is absent"),
    "output absent": ("cells.lib", "grid_inv", "A", "Z", r"cell grid_inv has no pin Z"),
    "input absent": ("cells.lib", "grid_inv", "B", "Y", r"cell grid_inv has no pin B"),
    "no timing group": ("cells.lib", "grid_no_timing", "A", "Y", r"pin Y has no timing group with related_pin A"),
    "index absent": (
        "cells.lib", "grid_no_index", "A", "Y",
        r"cell_fall of the combinational timing group has no index_2",
    ),
    "tables differ": (
        "cells.lib", "grid_unequal_index", "A", "Y",
        r"rise_transition of the combinational timing group carries another index_1 than cell_rise",
    ),
    "arcs differ": (
        "cells.lib", "grid_unequal_arcs", "A", "Y",
        r"cell_rise of timing group 2 \(combinational\) carries another index_2 than cell_rise of timing group 1",
    ),
    "index value garbled": ("cells.lib", "grid_garbled_index", "A", "Y", r"index_1 value '0\.05x' is not a number"),
    "index falls": ("cells.lib", "grid_falling_index", "A", "Y", r"index_2 does not rise strictly"),
    "scalar tables only": ("cells.lib", "grid_scalar_only", "A", "Y", r"every table is scalar"),
    "no tables": ("cells.lib", "grid_no_tables", "A", "Y", r"holds none of cell_rise, cell_fall"),
    "unknown unit": ("unknown_unit.lib", "grid_inv", "A", "Y", r'time_unit "1ks" is not one of 1ps, 10ps, 100ps, 1ns'),
    "cell twice": ("twice.lib", "grid_inv", "A", "Y", r"cell grid_inv is given 2 times"),
    "cell cut short": ("truncated.lib", "grid_inv", "A", "Y", r"cell grid_inv has no closing brace"),
    # Report the parser's line and column in the file, not in the cut-out cell
    "semicolon missing": (
        "garbled_cell.lib", "grid_inv", "A", "Y",
        r"45:13: unexpected 'internal_power', expected ';'",
    ),
    "file absent": ("absent.lib", "grid_inv", "A", "Y", r"no such Liberty file"),
}


@pytest.mark.parametrize("file, cell, pin, output, message", GRID_REFUSALS.values(), ids=GRID_REFUSALS.keys())
def test_case_grid_refuses(file, cell, pin, output, message):
    path = CASES / file
    with pytest.raises(GridError, match=rf"^{re.escape(str(path))}:.*{message}") as refusal:
        kit_grid(path, cell, pin, output)
    print(f"\nkit grid: {refusal.value}")


@pytest.mark.parametrize("value", ["1e400", "1e99999999999999999999"])
def test_case_grid_refuses_an_index_value_beyond_a_float(tmp_path, value):
    path = tmp_path / "cells.lib"
    path.write_text((CASES / "cells.lib").read_text().replace("0.0500000000, 0.2000000000", f"0.0500000000, {value}"))
    with pytest.raises(GridError, match=rf"^{re.escape(str(path))}: cell grid_inv A to Y: .*{value}"):
        kit_grid(path, "grid_inv", "A", "Y")


@pytest.mark.kit
def test_kit_grid_of_inv_2(monkeypatch):
    path = kit_liberty("sky130_fd_sc_hd__tt_025C_1v80.lib")

    # Record each text that the parser is given
    parsed = []
    real_parse_text = grid.parse_text

    def recording_parse_text(text, name):
        parsed.append(text)
        return real_parse_text(text, name)

    monkeypatch.setattr(grid, "parse_text", recording_parse_text)

    # Cut out the one cell
    start = time.perf_counter()
    index_1, index_2 = kit_grid(path, "sky130_fd_sc_hd__inv_2", "A", "Y")
    seconds = time.perf_counter() - start
    print(f"\nkit grid: inv_2 A to Y read in {seconds:.3f} s, {len(index_1)} x {len(index_2)}")
    print(f"kit grid: index_1 {index_1}")
    print(f"kit grid: index_2 {index_2}")

    # Expect one parse of the inv_2 group alone, counted rather than timed
    assert len(parsed) == 1
    assert re.findall(r"\bcell\s*\(\s*\"?([\w]+)", parsed[0]) == ["sky130_fd_sc_hd__inv_2"]

    # Check the 7 x 7 grid from 0.01 ns and 0.0005 pF
    assert (len(index_1), len(index_2)) == (7, 7)
    assert (index_1[0], index_1[-1]) == (1e-11, 1.5e-9)
    assert (index_2[0], index_2[-1]) == (5e-16, 3.31431e-13)
    assert len(edge_midpoints(index_1, index_2)) == 2 * 6 * 7


@pytest.mark.kit
def test_kit_grid_passes_over_the_scalar_tables_of_a_disable_arc():
    # ebufn_2 TE_B to Z has an enable and a disable timing group, and the disable group's transitions are scalar
    path = kit_liberty("sky130_fd_sc_hd__tt_025C_1v80.lib")
    index_1, index_2 = kit_grid(path, "sky130_fd_sc_hd__ebufn_2", "TE_B", "Z")
    print(f"\nkit grid: ebufn_2 TE_B to Z is {len(index_1)} x {len(index_2)} from {index_2[0]!r} F")
    assert (len(index_1), len(index_2)) == (7, 7)
    assert (index_1[0], index_2[0]) == (1e-11, 3.2537e-15)


@pytest.mark.kit
def test_kit_grid_refuses_a_cell_that_the_kit_lacks():
    path = kit_liberty("sky130_fd_sc_hd__tt_025C_1v80.lib")
    with pytest.raises(GridError, match=r"cell grid_absent is absent"):
        kit_grid(path, "grid_absent", "A", "Y")


def test_module_constants():
    # Hold the constants to the architecture's figures
    assert (TIME_QUANTUM, LOAD_QUANTUM) == (1e-16, 1e-19)
    assert (RELATIVE_ALLOWANCE, ABSOLUTE_ALLOWANCE) == (0.025, 1e-12)
    assert MAX_INDEX_VALUES == 24
    assert grid.TABLES == ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

"""DC bench"""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from scipy.optimize import brentq

from synthetic import VDD, FakeSessions, inverting, unity_points
from unfurl_margins.cells.catalogue import Cell, Pin, Project
from unfurl_margins.dc import bench
from unfurl_margins.dc.bench import BenchError
from unfurl_margins.spice.deck import DeckError

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
HOLDOUT_STEP_V = 1e-4

# Closest approach to the holdout grid that still counts as off it
OFF_GRID_V = 1e-9


@pytest.fixture(scope="module")
def project():
    return Project.load(ROOT)


# Convergence of a refined root


@pytest.mark.parametrize("previous", [0.0, 0.7, 4.2])
@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("moved_mv, converged", [(0.0199, True), (0.0201, False)])
def test_has_converged_either_side_of_the_limit(previous, sign, moved_mv, converged):
    found = previous + sign * moved_mv * 1e-3
    assert bench.has_converged(previous, found) is converged


def test_has_converged_of_an_unmoved_root():
    assert bench.has_converged(0.7, 0.7) is True


# Refinement windows


def sweep_points(start, stop, step):
    """Return the inputs of `dc SRC start stop step`, one step apart up to stop."""
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    return start + step * np.arange(count)


def distance_to_holdout_grid(points):
    scaled = np.asarray(points) / HOLDOUT_STEP_V
    return np.abs(scaled - np.round(scaled)) * HOLDOUT_STEP_V


def corner_supplies():
    return sorted({corner.vdd for corner in Project.load(ROOT).corners.values()})


def window_centres(vdd):
    """Return the rails, points near them and a fixed random spread inside."""
    generator = np.random.default_rng(20240611)
    fixed = [0.0, 1e-6, 0.3 * vdd, 0.5 * vdd, vdd - 1e-6, vdd]
    return fixed + list(generator.uniform(0.0, vdd, 40))


@pytest.mark.parametrize("vdd", corner_supplies())
@pytest.mark.parametrize("pass_index", range(bench.REFINE_PASSES))
def test_window_grid_stays_inside_the_supply_and_off_the_holdout_grid(vdd, pass_index):
    step = vdd / bench.COARSE_DIVISIONS / bench.REFINE_FACTOR**pass_index
    offset = bench.PASS_OFFSETS[pass_index]
    closest = math.inf
    for centre in window_centres(vdd):
        start, stop, finer = bench.window_grid(centre, step, offset, vdd)
        assert finer == pytest.approx(step / bench.REFINE_FACTOR)
        assert 0.0 <= start < stop <= vdd

        # Reach four steps each side unless a rail cuts the window
        assert stop == pytest.approx(min(centre + bench.WINDOW_STEPS * step, vdd))
        low_edge = centre - bench.WINDOW_STEPS * step
        if low_edge > finer:
            assert low_edge - finer < start < low_edge + finer

        points = sweep_points(start, stop, finer)
        assert points[0] >= 0.0 and points[-1] <= vdd
        closest = min(closest, distance_to_holdout_grid(points).min())
    print(f"bench: {vdd} V pass {pass_index + 1}: closest approach to the 0.1 mV grid {closest * 1e9:.2f} nV")
    assert closest > OFF_GRID_V


@pytest.mark.parametrize("vdd", corner_supplies())
def test_coarse_grid_stays_off_the_holdout_grid(vdd):
    step = vdd / bench.COARSE_DIVISIONS
    points = sweep_points(bench.COARSE_OFFSET * step, vdd, step)
    assert len(points) == bench.COARSE_DIVISIONS
    assert points[0] > 0.0 and points[-1] <= vdd
    assert distance_to_holdout_grid(points).min() > OFF_GRID_V


def test_grid_check_sees_a_window_without_offset():
    # A window of whole 1 mV steps lies on the holdout grid
    start, stop, finer = bench.window_grid(0.8, 0.010, 0.0, VDD)
    assert distance_to_holdout_grid(sweep_points(start, stop, finer)).min() < OFF_GRID_V


# Liberty values of a pin and of an output


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize(
    "vectors",
    [
        [{"vil": 0.61, "vih": 1.02}, {"vil": 0.58, "vih": 1.05}],
        [{"vil": 0.61, "vih": 1.05}, {"vil": 0.58, "vih": 1.02}],
    ],
    ids=["one vector holds both", "each vector holds one"],
)
def test_pin_values_pick_least_vil_and_greatest_vih(vectors, reverse):
    ordered = list(reversed(vectors)) if reverse else vectors
    assert bench.pin_values(ordered) == {"vil": 0.58, "vih": 1.05}


def test_pin_values_of_one_vector():
    assert bench.pin_values([{"vil": 0.6, "vih": 1.0}]) == {"vil": 0.6, "vih": 1.0}


def test_pin_values_of_no_vector_fail():
    with pytest.raises(BenchError, match="no Liberty values"):
        bench.pin_values([])


def sweep(output, vol, voh):
    return {"output": output, "vol": vol, "voh": voh}


@pytest.mark.parametrize("reverse_pins", [False, True])
@pytest.mark.parametrize("reverse_vectors", [False, True])
def test_output_values_pick_greatest_vol_and_least_voh(reverse_pins, reverse_vectors):
    print(f"bench: output levels, pins reversed {reverse_pins}, vectors reversed {reverse_vectors}")
    a_vectors = [sweep("Y", 0.002, 1.797), sweep("Y", 0.004, 1.799)]
    b_vectors = [sweep("Y", 0.001, 1.795), sweep("Y", 0.003, 1.798)]
    if reverse_vectors:
        a_vectors.reverse()
        b_vectors.reverse()
    pins = [("A", {"vectors": a_vectors}), ("B", {"vectors": b_vectors})]
    if reverse_pins:
        pins.reverse()
    assert bench.output_values(dict(pins)) == {"Y": {"vol": 0.004, "voh": 1.795}}


@pytest.mark.parametrize("reverse", [False, True])
def test_output_values_keep_outputs_apart(reverse):
    vectors = [sweep("Y", 0.004, 1.795), sweep("Z", 0.001, 1.799)]
    if reverse:
        vectors.reverse()
    assert bench.output_values({"A": {"vectors": vectors}}) == {
        "Y": {"vol": 0.004, "voh": 1.795},
        "Z": {"vol": 0.001, "voh": 1.799},
    }


# Refinement on a stand-in runner


def pin_bench(project, runner, tmp_path):
    cell = project.cell("inv_svt_r2")
    return bench.PinBench(project, runner, cell, project.corner(CORNER), cell.pins["A"], tmp_path / "A")


def drifting(shift_v):
    """Return a curve whose centre moves by shift_v at every ngspice run."""

    def curve(sweep_inputs, side, calls):
        return inverting(sweep_inputs, centre=0.8 + shift_v * calls)

    return curve


@pytest.mark.kit
def test_refinement_of_a_still_curve_converges(project, tmp_path):
    print("bench: inv_svt_r2 pin A on a still logistic curve")
    runner = FakeSessions(lambda sweep_inputs, side, calls: inverting(sweep_inputs))
    vectors = pin_bench(project, runner, tmp_path).run()
    assert len(vectors) == 1
    vil, vih = unity_points()
    assert vectors[0]["vil"] == pytest.approx(vil, abs=1e-6)
    assert vectors[0]["vih"] == pytest.approx(vih, abs=1e-6)
    assert vectors[0]["vm"] == pytest.approx(brentq(lambda vin: inverting(vin) - vin, 0.0, VDD), abs=1e-6)
    assert vectors[0]["vol"] == pytest.approx(float(inverting(VDD)), abs=1e-12)
    assert vectors[0]["voh"] == pytest.approx(float(inverting(0.0)), abs=1e-12)
    assert 1 <= vectors[0]["passes"] <= bench.REFINE_PASSES
    assert runner.calls == 1 + vectors[0]["passes"]


@pytest.mark.kit
def test_session_loads_a_circuit_without_sweeps(project, tmp_path):
    print("bench: the circuit that the session of inv_svt_r2 A loads")
    sessions = FakeSessions(lambda sweep_inputs, side, calls: inverting(sweep_inputs))
    pin_bench(project, sessions, tmp_path).run()
    (circuit,) = sessions.circuits
    assert circuit.startswith("* DC transfer circuit of inv_svt_r2 input A")
    assert not any(line.split()[:1] in (["dc"], ["wrdata"], [".control"]) for line in circuit.splitlines())
    assert (tmp_path / "A" / "A.sp").read_text() == circuit


@pytest.mark.kit
@pytest.mark.parametrize("shift_mv", [0.03, -0.03])
def test_refinement_that_never_converges_fails_after_its_passes(project, tmp_path, shift_mv):
    print(f"bench: curve moving {shift_mv} mV at every run")
    runner = FakeSessions(drifting(shift_mv * 1e-3))
    message = re.escape(f"inv_svt_r2 A at {CORNER}: ") + ".*" + re.escape(
        f"still moved by 0.02 mV or more after {bench.REFINE_PASSES} passes"
    )
    with pytest.raises(BenchError, match=message):
        pin_bench(project, runner, tmp_path).run()
    assert runner.calls == 1 + bench.REFINE_PASSES


@pytest.mark.kit
@pytest.mark.parametrize("shift_mv, converges", [(0.019, True), (0.021, False)])
def test_refinement_either_side_of_the_limit(project, tmp_path, shift_mv, converges):
    print(f"bench: curve moving {shift_mv} mV at every run")
    runner = FakeSessions(drifting(shift_mv * 1e-3))
    if converges:
        vectors = pin_bench(project, runner, tmp_path).run()
        assert runner.calls == 1 + vectors[0]["passes"] <= 1 + bench.REFINE_PASSES
    else:
        with pytest.raises(BenchError, match="inv_svt_r2 A at .*still moved"):
            pin_bench(project, runner, tmp_path).run()
        assert runner.calls == 1 + bench.REFINE_PASSES


@pytest.mark.kit
def test_root_leaving_its_window_fails_naming_the_pin(project, tmp_path):
    print("bench: curve jumping 50 mV after the coarse sweep")
    runner = FakeSessions(lambda sweep_inputs, side, calls: inverting(sweep_inputs, centre=0.8 if calls == 1 else 0.85))
    with pytest.raises(BenchError, match=r"inv_svt_r2 A at tt_025C_1v80: v\w+ pass 1: no"):
        pin_bench(project, runner, tmp_path).run()
    assert runner.calls == 2


# Side vectors on a stand-in runner

# Three vectors of a21oi's B1, each with its own curve centre
B1_VECTORS = [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
SIDE_WIDTH = 0.01


def side_centre(side):
    """Place the curve's centre by the side levels that the deck gives A1 and A2."""
    return 0.70 + 0.10 * side["A2"] / VDD + 0.05 * side["A1"] / VDD


def side_curve(sweep_inputs, side, calls):
    return inverting(sweep_inputs, centre=side_centre(side), width=SIDE_WIDTH)


def a21oi_b1(vectors):
    """The kit's a21oi_1 with B1 swept under the given vectors."""
    pins = {
        "A1": Pin("A1", "input", [{"A2": 1, "B1": 0}]),
        "A2": Pin("A2", "input", [{"A1": 1, "B1": 0}]),
        "B1": Pin("B1", "input", vectors),
        "Y": Pin("Y", "output", function="!((A1&A2) | B1)"),
    }
    return Cell("sky130_fd_sc_hd__a21oi_1", "hd", "a21oi", "1v8", pins)


def closed_form(centre):
    """Return VM, VIL, VIH, VOL and VOH of the logistic curve at a centre."""
    curve = lambda vin: inverting(vin, centre=centre, width=SIDE_WIDTH)
    vil, vih = unity_points(centre=centre, width=SIDE_WIDTH)
    vm = brentq(lambda vin: curve(vin) - vin, 0.0, VDD, xtol=1e-12)
    return {"vm": vm, "vil": vil, "vih": vih, "vol": float(curve(VDD)), "voh": float(curve(0.0))}


@pytest.mark.kit
@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_each_side_vector_gets_its_own_levels(project, tmp_path, order):
    vectors = B1_VECTORS if order == "as listed" else list(reversed(B1_VECTORS))
    cell = a21oi_b1(vectors)
    runner = FakeSessions(side_curve)
    found = bench.PinBench(project, runner, cell, project.corner(CORNER), cell.pins["B1"], tmp_path / "B1").run()
    assert [vector["side"] for vector in found] == vectors
    for vector in found:
        centre = side_centre({name: level * VDD for name, level in vector["side"].items()})
        expected = closed_form(centre)
        print(f"bench: B1 with {vector['side']} centred at {centre:.3f} V, VM {vector['vm']:.6f} V")

        # Hold the refined roots to 2 uV, well inside the coarse spline's 14 to 25 uV error on this curve
        for name in ("vm", "vil", "vih"):
            assert vector[name] == pytest.approx(expected[name], abs=2e-6), name
        assert vector["vol"] == pytest.approx(expected["vol"], abs=1e-12)
        assert vector["voh"] == pytest.approx(expected["voh"], abs=1e-12)
        assert vector["nml"] == pytest.approx(expected["vil"] - expected["vol"], abs=2e-6)
        assert vector["nmh"] == pytest.approx(expected["voh"] - expected["vih"], abs=2e-6)


@pytest.mark.kit
def test_each_deck_sets_every_side_input(project, tmp_path):
    print("bench: every coarse and refinement deck of B1 sets A1 and A2 for each vector")
    cell = a21oi_b1(B1_VECTORS)
    runner = FakeSessions(side_curve)
    bench.PinBench(project, runner, cell, project.corner(CORNER), cell.pins["B1"], tmp_path / "B1").run()
    expected = []
    for vector in B1_VECTORS:
        expected += [f"alter VA1 dc = {vector['A1'] * VDD:g}", f"alter VA2 dc = {vector['A2'] * VDD:g}"]
    coarse = [line for line in runner.decks[0].splitlines() if line.startswith("alter")]
    assert coarse == expected


@pytest.mark.kit
def test_vector_without_a_side_input_fails_naming_it(project, tmp_path):
    print("bench: B1 vector that gives A2 no level")
    cell = a21oi_b1([{"A1": 0}])
    with pytest.raises(DeckError, match=r"sky130_fd_sc_hd__a21oi_1 B1 side vector \{A1=0\} gives no level to A2"):
        bench.PinBench(project, FakeSessions(side_curve), cell, project.corner(CORNER), cell.pins["B1"], tmp_path).run()


# Result files


def test_write_json_writes_the_file_and_no_staging(tmp_path):
    path = tmp_path / "runs" / "dc.json"
    bench.write_json({"cell": "inv_svt_r2", "vil": 0.7076}, path)
    assert json.loads(path.read_text()) == {"cell": "inv_svt_r2", "vil": 0.7076}
    assert sorted(item.name for item in path.parent.iterdir()) == ["dc.json"]


def test_write_json_replaces_a_whole_file(tmp_path):
    path = tmp_path / "dc.json"
    bench.write_json({"pins": {"A": list(range(200))}}, path)
    bench.write_json({"pins": {}}, path)
    assert json.loads(path.read_text()) == {"pins": {}}


@pytest.mark.parametrize(
    "data, error",
    [({"vil": float("nan")}, ValueError), ({"vil": math.inf}, ValueError), ({"vil": object()}, TypeError)],
    ids=["nan", "infinity", "not a number"],
)
def test_write_json_refuses_what_json_cannot_hold(tmp_path, data, error):
    path = tmp_path / "dc.json"
    path.write_text('{"vil": 0.7}\n')
    with pytest.raises(error):
        bench.write_json(data, path)
    assert path.read_text() == '{"vil": 0.7}\n'
    assert sorted(item.name for item in tmp_path.iterdir()) == ["dc.json"]


@pytest.mark.parametrize("step", ["write", "replace"])
def test_write_json_failure_keeps_the_old_file(tmp_path, monkeypatch, step):
    print(f"bench: write_json fails at the {step}")
    path = tmp_path / "dc.json"
    path.write_text('{"vil": 0.7}\n')
    if step == "write":
        real_write = Path.write_text

        def failing_write(target, text, *arguments, **options):
            real_write(target, text[: len(text) // 2], *arguments, **options)
            raise OSError(28, "No space left on device")

        monkeypatch.setattr(Path, "write_text", failing_write)
    else:

        def failing_replace(source, target):
            raise OSError(28, "No space left on device")

        monkeypatch.setattr(Path, "replace", failing_replace)

    with pytest.raises(OSError, match="No space left"):
        bench.write_json({"vil": 0.6}, path)
    monkeypatch.undo()
    assert path.read_text() == '{"vil": 0.7}\n'
    assert sorted(item.name for item in tmp_path.iterdir()) == ["dc.json"]

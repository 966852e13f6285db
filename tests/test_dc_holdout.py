"""Holdout sweep and its gate"""

import json
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from synthetic import (
    VDD,
    FakeRunner,
    buffer_meeting_rails,
    buffer_unity_points,
    centred_gains,
    dyadic_grid,
    inverting,
    logistic,
    on_quantum,
    pin_unity_gain,
    shouldered_inverter,
    unity_points,
    write_library,
)
from unfurl_margins.cells.catalogue import Cell, Pin, Project
from unfurl_margins.dc import holdout
from unfurl_margins.dc.holdout import HoldoutError
from unfurl_margins.spice.deck import DeckError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "holdout"
CORNER = "tt_025C_1v80"

# Centres of the made-up aoi21's B1 sweeps under each side vector
B1_CENTRES = {(0.0, 0.0): 0.86, (VDD, 0.0): 0.78}
AOI_CENTRE = 0.80


def holdout_grid(vdd=VDD):
    return np.arange(round(vdd / holdout.HOLDOUT_STEP_V) + 1) * holdout.HOLDOUT_STEP_V


def inverter_vm(centre=0.8):
    return brentq(lambda x: inverting(x, centre=centre) - x, 0.0, VDD)


def write_dc(path, cell, vectors_by_pin, corner=CORNER):
    """Write a dc.json of the fields that the holdout reads."""
    pins = {}
    for pin, vectors in vectors_by_pin.items():
        pins[pin] = {"vectors": [{"output": "Y", **vector} for vector in vectors]}
    path = Path(path)
    path.write_text(json.dumps({"cell": cell, "corner": corner, "pins": pins}, indent=2))
    return path


# Allowance of the gate


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize(
    "direct, error_mv, allowed_mv, passed",
    [
        (0.8, 39.9, 40.0, True),
        (0.8, 40.1, 40.0, False),
        (0.1, 9.9, 10.0, True),
        (0.1, 10.1, 10.0, False),
    ],
)
def test_allowance_either_side_of_each_limit(direct, error_mv, allowed_mv, passed, sign):
    print(f"holdout: {error_mv} mV against {direct} V, fit {'above' if sign > 0 else 'below'}")
    items, worst = holdout.judge([("A", "vil", direct + sign * error_mv * 1e-3, direct)])
    assert worst is items[0]
    assert worst["allowed_mv"] == pytest.approx(allowed_mv, abs=1e-9)
    assert worst["error_mv"] == pytest.approx(error_mv, abs=1e-9)
    assert worst["passed"] is passed


def test_allowance_takes_the_larger_of_share_and_floor():
    assert holdout.allowance(0.8) == pytest.approx(0.040)
    assert holdout.allowance(-0.8) == pytest.approx(0.040)
    assert holdout.allowance(0.1) == pytest.approx(0.010)
    assert holdout.allowance(0.2) == pytest.approx(0.010)


# Worst item of the judge


@pytest.mark.parametrize("reverse", [False, True])
def test_judge_picks_the_worst_by_ratio_in_either_order(reverse):
    # The larger error is the smaller share of its allowance
    larger_error = ("A", "vil", 0.620, 0.600)
    larger_ratio = ("A", "vm", 0.108, 0.100)
    rows = [larger_error, larger_ratio]
    if reverse:
        rows.reverse()
    items, worst = holdout.judge(rows)
    assert len(items) == 2
    assert (worst["pin"], worst["figure"]) == ("A", "vm")
    assert worst["error_mv"] == pytest.approx(8.0)
    assert all(item["passed"] for item in items)


@pytest.mark.parametrize("reverse", [False, True])
def test_one_failed_item_fails_in_either_order(reverse):
    rows = [("A", "vil", 0.600, 0.600), ("A", "vih", 1.0 + 0.0501, 1.0)]
    if reverse:
        rows.reverse()
    items, worst = holdout.judge(rows)
    assert worst["figure"] == "vih" and not worst["passed"]
    assert [item["passed"] for item in items if item["figure"] == "vil"] == [True]


def test_judge_of_nothing_fails():
    with pytest.raises(HoldoutError, match="nothing to judge"):
        holdout.judge([])


# Levels of a direct sweep


def test_direct_levels_of_the_logistic_inverter():
    print("holdout: logistic inverter on the 0.1 mV grid against its closed form")
    vin = holdout_grid()
    levels = holdout.direct_levels(vin, inverting(vin), VDD)
    vil, vih = unity_points()
    assert levels["sense"] == "inverting"
    assert levels["vil"] == pytest.approx(vil, abs=1e-5)
    assert levels["vih"] == pytest.approx(vih, abs=1e-5)
    assert levels["vm"] == pytest.approx(inverter_vm(), abs=1e-5)


def test_direct_levels_of_a_buffer_take_gain_plus_one():
    print("holdout: buffer meeting both rails, gain target +1")
    vin = holdout_grid()
    levels = holdout.direct_levels(vin, buffer_meeting_rails(vin), VDD)
    vil, vih = buffer_unity_points()
    assert levels["sense"] == "non-inverting"
    assert levels["vil"] == pytest.approx(vil, abs=1e-5)
    assert levels["vih"] == pytest.approx(vih, abs=1e-5)
    assert levels["vm"] == pytest.approx(brentq(lambda x: buffer_meeting_rails(x) - x, 0.6, 1.0), abs=1e-5)


@pytest.mark.parametrize("swing, judged", [(0.89, False), (0.91, True)])
def test_swing_either_side_of_half_vdd(swing, judged):
    vin = holdout_grid()
    vout = 1.4 - swing * logistic((vin - 0.8) / 0.02)
    if judged:
        levels = holdout.direct_levels(vin, vout, VDD)
        assert levels["vil"] < levels["vm"] < levels["vih"]
    else:
        with pytest.raises(HoldoutError, match="less than VDD/2"):
            holdout.direct_levels(vin, vout, VDD)


@pytest.mark.parametrize("fault", ["repeated", "reversed"])
def test_input_that_does_not_rise_fails(fault):
    vin = holdout_grid()
    if fault == "repeated":
        vin[5000] = vin[4999]
    else:
        vin = vin[::-1].copy()
    with pytest.raises(HoldoutError, match="does not rise strictly"):
        holdout.direct_levels(vin, inverting(vin), VDD)


def test_two_regenerative_zeros_fail():
    print("holdout: a curve that meets Vout = Vin steeply twice")
    vin = holdout_grid()
    vout = VDD * (1.0 - logistic((vin - 0.5) / 0.02)) + logistic((vin - 0.9) / 0.02) - logistic((vin - 1.4) / 0.02)
    with pytest.raises(HoldoutError, match="found 2"):
        holdout.direct_levels(vin, vout, VDD)


def test_second_gain_crossing_below_vm_fails():
    vin = holdout_grid()
    step = 0.03 * (1.0 + np.tanh((vin - 0.3) / 0.02))
    vout = inverting(vin) - step + step[-1]
    with pytest.raises(HoldoutError, match="found 3 below and 1 above"):
        holdout.direct_levels(vin, vout, VDD)


def test_short_or_uneven_columns_fail():
    vin = holdout_grid()
    with pytest.raises(HoldoutError, match="too short"):
        holdout.direct_levels(vin[:4], inverting(vin[:4]), VDD)
    with pytest.raises(HoldoutError, match="columns differ"):
        holdout.direct_levels(vin, inverting(vin)[:-1], VDD)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
@pytest.mark.parametrize("column", ["vin", "vout"])
def test_sweep_with_a_value_that_is_not_finite_fails(column, bad):
    vin = holdout_grid()
    vout = inverting(vin)
    (vin if column == "vin" else vout)[9000] = bad
    with pytest.raises(HoldoutError, match="not finite"):
        holdout.direct_levels(vin, vout, VDD)


# Roots on samples at zero


@pytest.mark.parametrize(
    "values, roots",
    [
        ([1.0, -1.0], [0.5]),
        ([1.0, 0.0, -1.0], [1.0]),
        ([-2.0, 0.0, 1.0], [1.0]),
        ([1.0, 0.0, 0.0, -1.0], [1.5]),
        ([1.0, 0.0, 1.0], []),
        ([-1.0, 0.0, 0.0, -3.0], []),
        ([0.0, 1.0, -1.0], [1.5]),
        ([1.0, -1.0, 0.0], [0.5]),
        ([0.0, 1.0, 1.0, 0.0], []),
    ],
    ids=[
        "between samples",
        "on a sample falling",
        "on a sample rising",
        "on a run of two",
        "touch from above",
        "touch from below over two",
        "zero at the first sample",
        "zero at the last sample",
        "zeros at both ends",
    ],
)
def test_roots_count_a_sample_at_zero_once(values, roots):
    print(f"holdout: roots of {values}")
    found = holdout._roots(np.arange(len(values), dtype=float), values)
    assert [root for root, _, _ in found] == pytest.approx(roots)


def test_vm_on_a_sample_exactly_at_zero():
    vin = holdout_grid()
    vout = inverting(vin)

    # Put Vout = Vin exactly on the sample nearest VM
    index = int(np.argmin(np.abs(vout - vin)))
    vout[index] = vin[index]
    print(f"holdout: Vout - Vin exactly zero at {vin[index]:.4f} V")
    assert vout[index] - vin[index] == 0.0 and vout[index - 1] > vin[index - 1] and vout[index + 1] < vin[index + 1]
    levels = holdout.direct_levels(vin, vout, VDD)
    assert levels["vm"] == vin[index]
    vil, vih = unity_points()
    assert levels["vil"] == pytest.approx(vil, abs=1e-5)
    assert levels["vih"] == pytest.approx(vih, abs=1e-5)


@pytest.mark.parametrize("figure", ["vil", "vih"])
def test_gain_crossing_on_a_sample_exactly_at_minus_one(figure):
    vin = dyadic_grid()
    vout = on_quantum(inverting(vin))

    # Pin the gain to exactly -1 on the sample nearest the crossing
    target = dict(zip(("vil", "vih"), unity_points()))[figure]
    index = int(np.argmin(np.abs(vin - target)))
    vout = pin_unity_gain(vin, vout, index)
    offset = centred_gains(vin, vout) + 1.0
    print(f"holdout: gain exactly -1 at {vin[index]:.6f} V for {figure.upper()}")
    assert offset[index - 1] == 0.0 and offset[index - 2] * offset[index] < 0
    levels = holdout.direct_levels(vin, vout, VDD)
    assert levels[figure] == vin[index]
    other = "vih" if figure == "vil" else "vil"
    assert levels[other] == pytest.approx(dict(zip(("vil", "vih"), unity_points()))[other], abs=1e-5)


@pytest.mark.parametrize("depth, below", [(1.0, 1), (1.001, 3)], ids=["touches -1", "dips past -1"])
def test_gain_that_touches_minus_one_is_no_crossing(depth, below):
    # A small early step whose gain peaks at -depth on one sample near 0.2 V
    vin = dyadic_grid()
    index = int(round(0.2 / (vin[1] - vin[0])))
    vout = shouldered_inverter(vin, index, depth=depth)
    if depth == 1.0:
        vout = pin_unity_gain(vin, vout, index)
    offset = centred_gains(vin, vout) + 1.0
    print(f"holdout: early gain peak of {offset[index - 1] - 1.0:.6f} at {vin[index]:.4f} V")
    if below == 1:
        assert offset[index - 1] == 0.0 and offset[index - 2] > 0 and offset[index] > 0
        levels = holdout.direct_levels(vin, vout, VDD)
        assert levels["vil"] > 0.5
    else:
        with pytest.raises(HoldoutError, match="found 3 below and 1 above"):
            holdout.direct_levels(vin, vout, VDD)


# Step and span of a holdout sweep


@pytest.mark.parametrize(
    "factor, passed",
    [(0.98, False), (0.989, False), (0.991, True), (1.0, True), (1.009, True), (1.011, False), (1.02, False)],
)
def test_check_sweep_with_a_step_either_side_of_its_limit(factor, passed):
    step = holdout.HOLDOUT_STEP_V * factor
    vin = np.arange(round(VDD / step) + 1) * step
    print(f"holdout: sweep at {step * 1e3:.5f} mV, limit {holdout.ALLOWED_STEP_FRACTION:.0%}")
    if passed:
        holdout.check_sweep(vin, VDD, "A")
    else:
        with pytest.raises(HoldoutError, match="A: holdout step"):
            holdout.check_sweep(vin, VDD, "A")


@pytest.mark.parametrize("fault", ["dropped", "repeated"])
def test_check_sweep_with_a_row_dropped_or_repeated_fails(fault):
    vin = holdout_grid()
    vin = np.delete(vin, 9000) if fault == "dropped" else np.insert(vin, 9000, vin[9000])
    with pytest.raises(HoldoutError, match="holdout step"):
        holdout.check_sweep(vin, VDD, "A")


# Reading dc.json


def test_read_dc_of_a_missing_file_fails(tmp_path):
    with pytest.raises(HoldoutError, match="does not exist"):
        holdout.read_dc(tmp_path / "dc.json")


def test_read_dc_of_garbled_json_fails():
    with pytest.raises(HoldoutError, match="not a dc result"):
        holdout.read_dc(CASES / "dc_truncated.json")


@pytest.mark.parametrize("figure", holdout.FIGURES)
def test_read_dc_without_a_figure_fails(tmp_path, figure):
    vector = {"side": {}, "vil": 0.6, "vih": 1.0, "vm": 0.8}
    del vector[figure]
    path = write_dc(tmp_path / "dc.json", "inv_svt_r2", {"A": [vector]})
    with pytest.raises(HoldoutError, match=figure):
        holdout.read_dc(path)


@pytest.mark.parametrize(
    "case, message",
    [("dc_no_side.json", "not a dc result .'side'."), ("dc_side_not_a_table.json", "pin A has a side vector that is not a table")],
    ids=["no side", "side not a table"],
)
def test_read_dc_without_a_good_side_vector_fails(case, message):
    with pytest.raises(HoldoutError, match=message):
        holdout.read_dc(CASES / case)


def test_read_dc_with_a_figure_that_is_not_a_number_fails(tmp_path):
    path = write_dc(tmp_path / "dc.json", "inv_svt_r2", {"A": [{"side": {}, "vil": "low", "vih": 1.0, "vm": 0.8}]})
    with pytest.raises(HoldoutError, match="not a dc result"):
        holdout.read_dc(path)


@pytest.mark.parametrize("figure", holdout.FIGURES)
@pytest.mark.parametrize("value", ["0.6", False, True, None], ids=["quoted number", "false", "true", "null"])
def test_read_dc_refuses_a_figure_of_another_type(tmp_path, figure, value):
    print(f"holdout: dc.json with {figure} = {value!r}")
    vector = {"side": {}, "vil": 0.6, "vih": 1.0, "vm": 0.8, figure: value}
    path = write_dc(tmp_path / "dc.json", "inv_svt_r2", {"A": [vector]})
    with pytest.raises(HoldoutError, match=f"not a dc result .{figure} of pin A is {value!r}, not a finite number"):
        holdout.read_dc(path)


# Reading the Liberty


def test_read_liberty_levels_of_a_missing_file_fails(tmp_path):
    with pytest.raises(HoldoutError, match="does not exist"):
        holdout.read_liberty_levels(tmp_path / "cell.lib", "inv_svt_r2")


def test_read_liberty_levels_of_a_broken_brace_fails():
    with pytest.raises(HoldoutError, match="missing '}'"):
        holdout.read_liberty_levels(CASES / "missing_brace.lib", "inv_svt_r2")


def test_read_liberty_levels_of_a_pin_without_input_voltage_fails():
    with pytest.raises(HoldoutError, match="pin A of inv_svt_r2 has no input_voltage"):
        holdout.read_liberty_levels(CASES / "no_input_voltage.lib", "inv_svt_r2")


def test_read_liberty_levels_of_an_absent_cell_fails():
    with pytest.raises(HoldoutError, match="inv_hv_r2"):
        holdout.read_liberty_levels(CASES / "inv_levels.lib", "inv_hv_r2")


@pytest.mark.parametrize("figure", ["vil", "vih"])
@pytest.mark.parametrize("text", ["false", '"0.6"', "nan", "inf"])
def test_read_liberty_levels_refuses_a_level_that_is_not_a_finite_number(tmp_path, figure, text):
    print(f"holdout: Liberty with {figure} : {text}")
    good = (CASES / "inv_levels.lib").read_text()
    line = {"vil": "vil : 0.600144;", "vih": "vih : 0.999856;"}[figure]
    path = tmp_path / "cell.lib"
    path.write_text(good.replace(line, f"{figure} : {text};"))
    with pytest.raises(HoldoutError, match=f"{figure}|could not convert"):
        holdout.read_liberty_levels(path, "inv_svt_r2")


def test_read_liberty_levels_refuses_a_pin_given_twice(tmp_path):
    good = (CASES / "inv_levels.lib").read_text()
    pin = '        pin ("A") {\n            direction : "input";\n            input_voltage : "inv_svt_r2__A";\n        }\n'
    assert pin in good
    path = tmp_path / "cell.lib"
    path.write_text(good.replace(pin, pin + pin))
    with pytest.raises(HoldoutError, match="pin A of inv_svt_r2 is given more than once"):
        holdout.read_liberty_levels(path, "inv_svt_r2")


def test_read_liberty_levels_of_a_good_file():
    levels = holdout.read_liberty_levels(CASES / "inv_levels.lib", "inv_svt_r2")
    assert levels == {"A": {"vil": pytest.approx(0.600144), "vih": pytest.approx(0.999856)}}


@pytest.mark.parametrize("quote_direction", [True, False])
def test_read_liberty_levels_of_a_written_file(tmp_path, quote_direction):
    path = write_library(
        tmp_path / "cell.lib",
        CORNER,
        VDD,
        {"aoi21_test": {"inputs": {"A1": (0.61, 1.01), "B1": (0.58, 1.04)}, "outputs": {"Y": (0.001, 1.799)}}},
        quote_direction=quote_direction,
    )
    levels = holdout.read_liberty_levels(path, "aoi21_test")
    assert levels == {
        "A1": {"vil": pytest.approx(0.61), "vih": pytest.approx(1.01)},
        "B1": {"vil": pytest.approx(0.58), "vih": pytest.approx(1.04)},
    }


# Whole holdout on a stand-in runner


@pytest.fixture(scope="module")
def project():
    return Project.load(ROOT)


def inverter_curve(sweep, side, calls):
    return inverting(sweep)


def inverter_fit():
    vil, vih = unity_points()
    return {"side": {}, "vil": vil, "vih": vih, "vm": inverter_vm()}


def inverter_files(tmp_path, fit=None, liberty=None):
    fit = fit or inverter_fit()
    liberty = liberty or (fit["vil"], fit["vih"])
    dc_path = write_dc(tmp_path / "dc.json", "inv_svt_r2", {"A": [fit]})
    cells = {"inv_svt_r2": {"inputs": {"A": liberty}, "outputs": {"Y": (0.0, VDD)}}}
    liberty_path = write_library(tmp_path / "inv_svt_r2.lib", CORNER, VDD, cells)
    return dc_path, liberty_path


@pytest.mark.kit
def test_run_holdout_passes_when_the_fit_is_the_curve(project, tmp_path):
    print("holdout: inv_svt_r2 on the logistic curve, fit in closed form")
    cell, corner = project.cell("inv_svt_r2"), project.corner(CORNER)
    dc_path, liberty_path = inverter_files(tmp_path)
    runner = FakeRunner(inverter_curve)
    result = holdout.run_holdout(project, runner, cell, corner, dc_path, liberty_path, tmp_path / "holdout")
    assert result["passed"] is True
    assert result["worst"]["error_mv"] < 0.01
    assert len(result["items"]) == 5
    assert runner.calls == 1
    assert "dc VA 0 1.80005 0.0001" in runner.decks[0]
    assert result["holdout"]["A"][0]["sense"] == "inverting"

    # Expect a batch run of the holdout's own deck
    assert runner.decks[0].startswith("* DC holdout sweeps of inv_svt_r2 input A")
    assert "pre_set strict_errorhandling" in runner.decks[0]


@pytest.mark.kit
@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("margin_mv, passed", [(-0.1, True), (0.1, False)])
def test_run_holdout_with_vil_either_side_of_its_allowance(project, tmp_path, sign, margin_mv, passed):
    cell, corner = project.cell("inv_svt_r2"), project.corner(CORNER)
    vin = holdout_grid()
    direct = holdout.direct_levels(vin, inverting(vin), VDD)
    allowed = holdout.allowance(direct["vil"])
    fit = inverter_fit()
    fit["vil"] = direct["vil"] + sign * (allowed + margin_mv * 1e-3)
    print(f"holdout: fit VIL {fit['vil']:.6f} V against {direct['vil']:.6f} V, {allowed * 1e3:.3f} mV allowed")
    dc_path, liberty_path = inverter_files(tmp_path, fit=fit, liberty=(direct["vil"], direct["vih"]))
    result = holdout.run_holdout(project, FakeRunner(inverter_curve), cell, corner, dc_path, liberty_path, tmp_path / "run")
    assert result["passed"] is passed
    assert (result["worst"]["pin"], result["worst"]["figure"]) == ("A", "vil")
    assert result["worst"]["error_mv"] == pytest.approx(allowed * 1e3 + margin_mv, abs=0.005)


def aoi21_cell(b1_side):
    pins = {
        "A1": Pin("A1", "input", [{"A2": 1, "B1": 0}]),
        "A2": Pin("A2", "input", [{"A1": 1, "B1": 0}]),
        "B1": Pin("B1", "input", [dict(vector) for vector in b1_side]),
        "Y": Pin("Y", "output", [], "!((A1&A2)|B1)"),
    }
    return Cell("aoi21_test", "own", "aoi21", "1v8", pins)


def aoi21_curve(sweep, side, calls):
    # The B1 sweep holds A1 and A2, whose levels pick its centre
    if "B1" in side:
        return inverting(sweep, centre=AOI_CENTRE)
    return inverting(sweep, centre=B1_CENTRES[(side["A1"], side["A2"])])


def aoi21_fit(centre, side):
    vil, vih = unity_points(centre=centre)
    return {"side": side, "vil": vil, "vih": vih, "vm": inverter_vm(centre)}


B1_LOW_CENTRE_SIDE = {"A1": 1, "A2": 0}
B1_HIGH_CENTRE_SIDE = {"A1": 0, "A2": 0}


def aoi21_files(tmp_path, b1_side, b1_liberty):
    fits = {
        "A1": [aoi21_fit(AOI_CENTRE, {"A2": 1, "B1": 0})],
        "A2": [aoi21_fit(AOI_CENTRE, {"A1": 1, "B1": 0})],
        "B1": [aoi21_fit(B1_CENTRES[(side["A1"] * VDD, side["A2"] * VDD)], side) for side in b1_side],
    }
    dc_path = write_dc(tmp_path / "dc.json", "aoi21_test", fits)
    inputs = {pin: (vectors[0]["vil"], vectors[0]["vih"]) for pin, vectors in fits.items() if pin != "B1"}
    inputs["B1"] = b1_liberty
    cells = {"aoi21_test": {"inputs": inputs, "outputs": {"Y": (0.0, VDD)}}}
    return dc_path, write_library(tmp_path / "aoi21_test.lib", CORNER, VDD, cells)


SIDE_ORDERS = {
    "low centre first": [B1_LOW_CENTRE_SIDE, B1_HIGH_CENTRE_SIDE],
    "high centre first": [B1_HIGH_CENTRE_SIDE, B1_LOW_CENTRE_SIDE],
}


@pytest.mark.kit
@pytest.mark.parametrize("order", SIDE_ORDERS)
def test_run_holdout_judges_the_least_vil_and_greatest_vih(project, tmp_path, order):
    print(f"holdout: aoi21_test B1 with two side vectors, {order}")
    b1_side = SIDE_ORDERS[order]
    least_vil = unity_points(centre=B1_CENTRES[(VDD, 0.0)])[0]
    greatest_vih = unity_points(centre=B1_CENTRES[(0.0, 0.0)])[1]
    dc_path, liberty_path = aoi21_files(tmp_path, b1_side, (least_vil, greatest_vih))
    test_project = Project(CASES, project.corners, {})
    runner = FakeRunner(aoi21_curve)
    result = holdout.run_holdout(
        test_project, runner, aoi21_cell(b1_side), project.corner(CORNER), dc_path, liberty_path, tmp_path / "run"
    )
    assert result["passed"] is True
    assert runner.calls == 3
    liberty = {item["figure"]: item for item in result["items"] if item["pin"] == "B1 liberty"}
    assert liberty["vil"]["holdout"] == pytest.approx(least_vil, abs=1e-5)
    assert liberty["vih"]["holdout"] == pytest.approx(greatest_vih, abs=1e-5)
    assert [vector["side"] for vector in result["holdout"]["B1"]] == b1_side
    assert len(result["items"]) == 5 + 5 + 8


@pytest.mark.kit
@pytest.mark.parametrize("order", SIDE_ORDERS)
@pytest.mark.parametrize("wrong", ["vil", "vih"])
def test_run_holdout_fails_a_liberty_value_from_the_other_vector(project, tmp_path, order, wrong):
    b1_side = SIDE_ORDERS[order]
    low_centre = unity_points(centre=B1_CENTRES[(VDD, 0.0)])
    high_centre = unity_points(centre=B1_CENTRES[(0.0, 0.0)])

    # Give the Liberty the greatest VIL or the least VIH
    liberty = (high_centre[0], high_centre[1]) if wrong == "vil" else (low_centre[0], low_centre[1])
    print(f"holdout: aoi21_test B1 Liberty {wrong} from the wrong vector, {order}")
    dc_path, liberty_path = aoi21_files(tmp_path, b1_side, liberty)
    result = holdout.run_holdout(
        Project(CASES, project.corners, {}),
        FakeRunner(aoi21_curve),
        aoi21_cell(b1_side),
        project.corner(CORNER),
        dc_path,
        liberty_path,
        tmp_path / "run",
    )
    assert result["passed"] is False
    assert (result["worst"]["pin"], result["worst"]["figure"]) == ("B1 liberty", wrong)
    failed = [(item["pin"], item["figure"]) for item in result["items"] if not item["passed"]]
    assert failed == [("B1 liberty", wrong)]


@pytest.mark.kit
def test_run_holdout_of_a_vector_without_a_side_input_fails_naming_it(project, tmp_path):
    print("holdout: aoi21_test B1 vector that gives A2 no level")
    dc_path, liberty_path = aoi21_files(tmp_path, [B1_LOW_CENTRE_SIDE], (0.6, 1.0))
    with pytest.raises(DeckError, match=r"aoi21_test B1 side vector \{A1=1\} gives no level to A2"):
        holdout.run_holdout(
            Project(CASES, project.corners, {}),
            FakeRunner(aoi21_curve),
            aoi21_cell([{"A1": 1}]),
            project.corner(CORNER),
            dc_path,
            liberty_path,
            tmp_path / "run",
        )


class ClippedRunner(FakeRunner):
    """A stand-in runner whose sweeps keep only the rows from first to last."""

    def __init__(self, curve, first, last):
        super().__init__(curve)
        self.first = first
        self.last = last

    def run(self, deck_text, run_dir, outputs, deck_name="deck.sp"):
        result = super().run(deck_text, run_dir, outputs, deck_name)
        for name, text in result.outputs.items():
            rows = [line for line in text.splitlines() if self.first - 1e-9 <= float(line.split()[0]) <= self.last + 1e-9]
            result.outputs[name] = "\n".join(rows) + "\n"
        return result


@pytest.mark.kit
@pytest.mark.parametrize(
    "first, last",
    [(0.0, 1.7), (0.0, VDD - holdout.HOLDOUT_STEP_V), (holdout.HOLDOUT_STEP_V, VDD)],
    ids=["stops at 1.7 V", "stops one step short", "starts one step late"],
)
def test_run_holdout_of_a_sweep_short_of_a_rail_fails(project, tmp_path, first, last):
    cell, corner = project.cell("inv_svt_r2"), project.corner(CORNER)
    dc_path, liberty_path = inverter_files(tmp_path)
    runner = ClippedRunner(inverter_curve, first, last)
    with pytest.raises(HoldoutError, match="holdout sweep covers"):
        holdout.run_holdout(project, runner, cell, corner, dc_path, liberty_path, tmp_path / "run")


class ResteppedRunner(FakeRunner):
    """A stand-in runner whose sweeps take a step scaled by a factor and still reach the rail."""

    def __init__(self, curve, factor):
        super().__init__(curve)
        self.factor = factor

    def run(self, deck_text, run_dir, outputs, deck_name="deck.sp"):
        lines = []
        for line in deck_text.splitlines():
            words = line.split()
            if words[:1] == ["dc"]:
                stop, step = float(words[3]), float(words[4])
                rail = stop - step / 2
                step *= self.factor
                words[3:5] = [f"{rail + step / 2:.12g}", f"{step:.12g}"]
                line = " ".join(words)
            lines.append(line)
        return super().run("\n".join(lines), run_dir, outputs, deck_name)


@pytest.mark.kit
@pytest.mark.parametrize("factor, passed", [(1.02, False), (0.995, True)])
def test_run_holdout_of_a_sweep_at_another_step(project, tmp_path, factor, passed):
    print(f"holdout: inv_svt_r2 swept at {factor} times the holdout step")
    cell, corner = project.cell("inv_svt_r2"), project.corner(CORNER)
    dc_path, liberty_path = inverter_files(tmp_path)
    runner = ResteppedRunner(inverter_curve, factor)
    if passed:
        result = holdout.run_holdout(project, runner, cell, corner, dc_path, liberty_path, tmp_path / "run")
        assert result["passed"] is True
    else:
        with pytest.raises(HoldoutError, match="inv_svt_r2 A: holdout step"):
            holdout.run_holdout(project, runner, cell, corner, dc_path, liberty_path, tmp_path / "run")


@pytest.mark.kit
def test_run_holdout_of_another_cells_dc_fails(project, tmp_path):
    dc_path, liberty_path = inverter_files(tmp_path)
    with pytest.raises(HoldoutError, match="not inv_hv_r2"):
        holdout.run_holdout(
            project,
            FakeRunner(inverter_curve),
            project.cell("inv_hv_r2"),
            project.corner(CORNER),
            dc_path,
            liberty_path,
            tmp_path / "run",
        )


@pytest.mark.kit
def test_run_holdout_of_a_dc_without_a_side_vector_fails(project, tmp_path):
    b1_side = SIDE_ORDERS["low centre first"]
    dc_path, liberty_path = aoi21_files(tmp_path, b1_side[:1], (0.6, 1.0))
    with pytest.raises(HoldoutError, match="no result for side vector"):
        holdout.run_holdout(
            Project(CASES, project.corners, {}),
            FakeRunner(aoi21_curve),
            aoi21_cell(b1_side),
            project.corner(CORNER),
            dc_path,
            liberty_path,
            tmp_path / "run",
        )

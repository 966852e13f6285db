"""Square-law estimate of a cell's levels"""

import shutil
from pathlib import Path

import pytest

from synthetic import FakeRunner
from unfurl_margins.analytic import squarelaw
from unfurl_margins.analytic.estimate import EstimateError, PinEstimate, estimate, summary_lines
from unfurl_margins.analytic.squarelaw import Devices
from unfurl_margins.cells.catalogue import Project
from unfurl_margins.spice import deck as deck_module
from unfurl_margins.spice.deck import DeckError, cell_values
from unfurl_margins.spice.models import section_text
from unfurl_margins.spice.runner import RunResult, Runner

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TT = "tt_025C_1v80"
HV = "tt_025C_5v00"


@pytest.fixture(scope="module")
def project():
    return Project.load(ROOT)


def held_current(devices, sign_down=-1.0, sign_up=1.0):
    """Answer the held output's current from square-law devices, as ngspice gives it.

    With the output held at VDD the source delivers the pull-down current, so
    ngspice reports it below zero. With the output held at 0 V it takes in the pull-up current.
    """

    def curve(sweep_inputs, side, calls):
        if side["Y"] == devices.vdd:
            drive = sweep_inputs - devices.vtn
            return sign_down * devices.kn / 2 * drive**2
        assert side["Y"] == 0.0
        drive = devices.vdd - sweep_inputs - devices.vtp
        return sign_up * devices.kp / 2 * drive**2

    return curve


def run_pin(project, runner, tmp_path, cell="inv_svt_r2", corner=TT):
    cell, corner = project.cell(cell), project.corner(corner)
    return PinEstimate(project, runner, cell, corner, cell.pins["A"], tmp_path / "A").run()


# Device figures and levels on a stand-in runner


def test_estimate_recovers_square_law_devices(project, tmp_path):
    devices = Devices(341e-6, 307e-6, 0.483, 0.731, 1.8)
    (vector,) = run_pin(project, FakeRunner(held_current(devices)), tmp_path)
    print(f"estimate: {vector}")

    # At 0.9 V of drive the pull-down carries 341e-6 / 2 * (0.9 - 0.483)^2 = 29.648 uA
    assert vector["pull_down"]["points"][0] == pytest.approx([0.9, 29.648e-6], rel=1e-4)
    assert vector["pull_up"]["points"][1] == pytest.approx([1.8, 307e-6 / 2 * (1.8 - 0.731) ** 2], rel=1e-12)
    assert vector["pull_down"]["k"] == pytest.approx(341e-6, rel=1e-9)
    assert vector["pull_down"]["vt"] == pytest.approx(0.483, abs=1e-9)
    assert vector["pull_up"]["k"] == pytest.approx(307e-6, rel=1e-9)
    assert vector["pull_up"]["vt"] == pytest.approx(0.731, abs=1e-9)
    expected = squarelaw.levels(devices)
    for name in ("vm", "vil", "vih"):
        assert vector["levels"][name] == pytest.approx(expected[name], abs=1e-9)


@pytest.mark.parametrize(
    "network, signs",
    [("pull_down0_0", (1.0, 1.0)), ("pull_up0_0", (-1.0, -1.0)), ("pull_down0_0", (0.0, 1.0)), ("pull_up0_0", (-1.0, 0.0))],
    ids=["pull-down reversed", "pull-up reversed", "pull-down zero", "pull-up zero"],
)
def test_current_of_the_wrong_sign_fails(project, tmp_path, network, signs):
    devices = Devices(341e-6, 307e-6, 0.483, 0.731, 1.8)
    runner = FakeRunner(held_current(devices, *signs))
    with pytest.raises(EstimateError, match=f"inv_svt_r2 A at {TT}: {network}.txt gives -?[0-9.e-]+ A into the network"):
        run_pin(project, runner, tmp_path)


def test_current_that_does_not_rise_with_drive_fails(project, tmp_path):
    runner = FakeRunner(lambda sweep_inputs, side, calls: 0 * sweep_inputs + (-1e-4 if side["Y"] else 1e-4))
    with pytest.raises(EstimateError, match="pull_down: device currents .* do not rise from above zero"):
        run_pin(project, runner, tmp_path)


def test_depletion_fit_gives_no_levels_and_says_why(project, tmp_path):
    devices = Devices(92e-6, 61e-6, 1.0, 0.24, 5.0)
    curve = held_current(devices)

    # Shift the pull-down so that its fitted threshold lies below zero
    shifted = lambda sweep_inputs, side, calls: curve(sweep_inputs + (1.2 if side["Y"] else 0.0), side, calls)
    (vector,) = run_pin(project, FakeRunner(shifted), tmp_path, "inv_hv_r2", HV)
    assert vector["pull_down"]["vt"] == pytest.approx(-0.2, abs=1e-9)
    assert vector["levels"] is None
    reason = "the square law of an enhancement device does not hold at these drives, as vtn is -0.2, not above zero"
    assert vector["reason"] == reason
    lines = summary_lines({"cell": "inv_hv_r2", "corner": HV, "pins": {"A": {"vectors": [vector]}}})
    assert lines[0].endswith(f"; no estimate, {reason}")


def test_depletion_fit_of_both_devices_names_both(project, tmp_path):
    devices = Devices(92e-6, 61e-6, 1.0, 1.0, 5.0)
    curve = held_current(devices)

    # Shift both networks so that each fitted threshold lies below zero
    shifted = lambda sweep_inputs, side, calls: curve(sweep_inputs + (1.5 if side["Y"] else -1.5), side, calls)
    (vector,) = run_pin(project, FakeRunner(shifted), tmp_path, "inv_hv_r2", HV)
    assert vector["levels"] is None
    assert vector["reason"].endswith("as vtn is -0.5 and vtp is -0.5, not above zero")


def test_hd_cell_is_refused(project, tmp_path):
    with pytest.raises(EstimateError, match="sky130_fd_sc_hd__inv_2: the square-law estimate is made for own cells only"):
        run_pin(project, FakeRunner(None), tmp_path, "sky130_fd_sc_hd__inv_2")


class FixedRunner:
    """Hand back the same text for every output file."""

    version_line = "ngspice-fixed"

    def __init__(self, text):
        self.text = text

    def run(self, deck_text, run_dir, outputs, deck_name="deck.sp"):
        return RunResult(Path(run_dir) / deck_name, {name: self.text for name in outputs}, "", False, 0.0)


@pytest.mark.parametrize(
    "text, error, message",
    [
        ("0.9 not-a-number\n", DeckError, "could not convert"),
        ("", DeckError, "no data"),
        ("0.9 -1e-5 7\n", DeckError, "expected 2 columns"),
        ("0.9 -1e-5\n1.8 -2e-5\n", EstimateError, "holds inputs"),
        ("0.5 -1e-5\n", EstimateError, "holds inputs"),
    ],
    ids=["garbled", "empty", "extra column", "two points", "other input"],
)
def test_garbled_output_fails(project, tmp_path, text, error, message):
    with pytest.raises(error, match=message):
        run_pin(project, FixedRunner(text), tmp_path)


# Level 1 devices in ngspice


@pytest.fixture
def level1_project(tmp_path, monkeypatch):
    """Make a project root whose cells are level 1 inverters, read without the kit's models."""
    root = tmp_path / "project"
    (root / "config").mkdir(parents=True)
    (root / "netlists").mkdir()
    shutil.copy(ROOT / "config" / "corners.toml", root / "config")
    shutil.copy(CASES / "squarelaw" / "cells.toml", root / "config")
    for name in ("level1_inverter", "level1_strong_pfet", "level1_nand2"):
        shutil.copy(CASES / "squarelaw" / f"{name}.sp", root / "netlists")

    # Read the empty model library of the session stubs in place of the kit's
    def stub_values(*arguments):
        return {**cell_values(*arguments), "models": section_text(CASES / "session" / "models.lib", "typical")}

    monkeypatch.setattr(deck_module, "cell_values", stub_values)
    return Project.load(root)


@pytest.mark.ngspice
def test_level1_inverter_gives_the_closed_form_levels(level1_project, tmp_path):
    cell, corner = level1_project.cell("level1_inverter"), level1_project.corner(HV)
    result = estimate(level1_project, Runner(tmp_path / "cache"), cell, corner, tmp_path / "run")
    (vector,) = result["pins"]["A"]["vectors"]
    for line in summary_lines(result):
        print(f"estimate: {line}")

    # kp W/L = 40 uA/V^2 and VTO = 0.75 V, so 61.25 uA at 2.5 V of drive
    assert vector["pull_down"]["points"][0] == pytest.approx([2.5, 61.25e-6], rel=1e-6)
    for network in ("pull_down", "pull_up"):
        assert vector[network]["k"] == pytest.approx(40e-6, rel=1e-6)
        assert vector[network]["vt"] == pytest.approx(0.75, abs=1e-6)

    # VIL = (3 VDD + 2 VT) / 8 and VIH = (5 VDD - 2 VT) / 8
    assert vector["levels"]["vil"] == pytest.approx(2.0625, abs=1e-5)
    assert vector["levels"]["vih"] == pytest.approx(2.9375, abs=1e-5)
    assert vector["levels"]["vm"] == pytest.approx(2.5, abs=1e-5)


@pytest.mark.ngspice
def test_level1_strong_pfet_raises_vm(level1_project, tmp_path):
    cell, corner = level1_project.cell("level1_strong_pfet"), level1_project.corner(HV)
    result = estimate(level1_project, Runner(tmp_path / "cache"), cell, corner, tmp_path / "run")
    (vector,) = result["pins"]["A"]["vectors"]
    print(f"estimate: {summary_lines(result)[0]}")
    assert vector["pull_up"]["k"] == pytest.approx(80e-6, rel=1e-6)

    # VM = (0.75 + sqrt(2) 4.25) / (1 + sqrt(2)) for kp = 2 kn
    assert vector["levels"]["vm"] == pytest.approx((0.75 + 2**0.5 * 4.25) / (1 + 2**0.5), abs=1e-5)
    assert vector["levels"]["vm"] > 2.5


@pytest.mark.ngspice
def test_level1_nand2_holds_each_side_input(level1_project, tmp_path):
    from scipy.optimize import brentq

    cell, corner = level1_project.cell("level1_nand2"), level1_project.corner(HV)
    result = estimate(level1_project, Runner(tmp_path / "cache"), cell, corner, tmp_path / "run")
    for line in summary_lines(result):
        print(f"estimate: {line}")
    assert [vector["side"] for vector in result["pins"]["A"]["vectors"]] == [{"B": 1}]
    assert [vector["side"] for vector in result["pins"]["B"]["vectors"]] == [{"A": 1}]
    (vector,) = result["pins"]["A"]["vectors"]

    # With B at 5 V, the pfet of B is off, so the pull-up is the pfet of A alone
    assert vector["pull_up"]["k"] == pytest.approx(40e-6, rel=1e-6)
    assert vector["pull_up"]["vt"] == pytest.approx(0.75, abs=1e-6)

    # The pull-down is A's nfet saturated over B's nfet in its linear region,
    # which carry k/2 (drive - Vmid - VT)^2 = k ((5 - VT) Vmid - Vmid^2 / 2)
    k, vt = 40e-6, 0.75
    for drive, current in vector["pull_down"]["points"]:
        middle = brentq(lambda vmid: (drive - vmid - vt) ** 2 / 2 - ((5.0 - vt) * vmid - vmid**2 / 2), 0.0, drive - vt)
        assert current == pytest.approx(k / 2 * (drive - middle - vt) ** 2, rel=1e-6), drive

    # A series stack is not one square-law device. Seen from B, the lower nfet,
    # the stack's current grows so slowly with drive that the fit gives a
    # threshold below zero, so B has no estimate even with ideal devices.
    (lower,) = result["pins"]["B"]["vectors"]
    assert lower["levels"] is None
    assert lower["pull_down"]["vt"] < 0.0
    assert "as vtn is -0.985" in lower["reason"]


def test_devices_that_the_solver_can_not_solve_stop_the_estimate(project, tmp_path, monkeypatch):
    # Make the solver fail on devices that it takes, as a fault of its own would
    def failing(devices):
        raise squarelaw.AnalyticError("VIH: expected one root between 0 and VDD = 1.8 V, found none")

    monkeypatch.setattr(squarelaw, "levels", failing)
    devices = Devices(341e-6, 307e-6, 0.483, 0.731, 1.8)
    with pytest.raises(EstimateError, match=f"^inv_svt_r2 A at {TT}: VIH: expected one root"):
        run_pin(project, FakeRunner(held_current(devices)), tmp_path)

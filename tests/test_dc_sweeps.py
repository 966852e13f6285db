"""Real DC sweeps of the own inverters"""

import sys
from pathlib import Path

import numpy as np
import pytest

from unfurl_margins.cells.catalogue import Project
from unfurl_margins.dc import bench
from unfurl_margins.spice.deck import DC_OPTIONS, cell_values, node, read_columns, render
from unfurl_margins.spice.runner import Runner
from unfurl_margins.spice.session import Sessions

ROOT = Path(__file__).resolve().parents[1]
FINE_STEP_V = 1e-4
GAIN = -1.0
JOBS = [("inv_svt_r2", "tt_025C_1v80"), ("inv_hv_r2", "tt_025C_5v00")]

pytestmark = [pytest.mark.ngspice, pytest.mark.kit]


@pytest.fixture(scope="module")
def project():
    return Project.load(ROOT)


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    # Start from an empty cache so that every sweep runs ngspice
    return Runner(tmp_path_factory.mktemp("cache"))


@pytest.fixture(scope="module")
def sessions(tmp_path_factory):
    return Sessions(tmp_path_factory.mktemp("session-cache"))


def report(text):
    print(f"sweeps: {text}", file=sys.stderr)


def gain_crossings(vin, vout, target=GAIN):
    """Return the inputs where the centred-difference gain crosses target."""
    centres = vin[1:-1]
    offset = (vout[2:] - vout[:-2]) / (vin[2:] - vin[:-2]) - target
    index = np.nonzero(np.sign(offset[:-1]) * np.sign(offset[1:]) < 0)[0]
    return centres[index] - offset[index] * (centres[index + 1] - centres[index]) / (offset[index + 1] - offset[index])


def switching_point(vin, vout):
    """Return the steep zero of Vout - Vin."""
    difference = vout - vin
    index = np.nonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)[0]
    steep = [i for i in index if abs((vout[i + 1] - vout[i]) / (vin[i + 1] - vin[i])) > 1.0]
    assert len(steep) == 1, f"zeros of Vout - Vin at {vin[index]}"
    i = steep[0]
    return vin[i] - difference[i] * (vin[i + 1] - vin[i]) / (difference[i + 1] - difference[i])


def check_two_crossings(vin, vout, label):
    crossings = gain_crossings(vin, vout)
    vm = switching_point(vin, vout)
    found = ", ".join(f"{value:.5f}" for value in crossings)
    report(f"{label}: {len(vin)} points, VM {vm:.5f} V, gain -1 at {found} V")
    assert len(crossings) == 2, f"{label}: gain crosses -1 at {found} V"
    assert crossings[0] < vm < crossings[1]


@pytest.mark.parametrize("cell_name, corner_name", JOBS)
def test_coarse_sweep_crosses_unity_gain_twice(project, sessions, tmp_path, cell_name, corner_name):
    cell, corner = project.cell(cell_name), project.corner(corner_name)
    pin = cell.pins["A"]
    report(f"{cell_name} at {corner_name}: coarse sweep at VDD/{bench.COARSE_DIVISIONS}")
    pin_bench = bench.PinBench(project, sessions, cell, corner, pin, tmp_path / "A")
    with pin_bench.open():
        levels, step = pin_bench.coarse()
    assert step == pytest.approx(corner.vdd / bench.COARSE_DIVISIONS)

    # Read the sweep that the bench fitted
    deck = pin_bench.deck.read_text()
    assert f"reltol={DC_OPTIONS['reltol']} vntol={DC_OPTIONS['vntol']}" in deck
    vin, vout = read_columns((tmp_path / "A" / "coarse0.txt").read_text(), "coarse0.txt")
    assert len(vin) == bench.COARSE_DIVISIONS
    assert 0.0 < vin[0] and vin[-1] <= corner.vdd
    holdout_grid = vin / FINE_STEP_V
    assert np.abs(holdout_grid - np.round(holdout_grid)).min() * FINE_STEP_V > 1e-9
    check_two_crossings(vin, vout, f"{cell_name} coarse")
    report(f"{cell_name} coarse: spline VIL {levels[0].vil:.5f} V, VIH {levels[0].vih:.5f} V")


@pytest.mark.parametrize("cell_name, corner_name", JOBS)
def test_fine_sweep_crosses_unity_gain_twice(project, runner, tmp_path, cell_name, corner_name):
    cell, corner = project.cell(cell_name), project.corner(corner_name)
    vdd = corner.vdd
    report(f"{cell_name} at {corner_name}: 0.1 mV sweep")

    # Render the project's deck at the project's tolerances
    output = node(bench.output_pin(cell).name)
    analyses = [f"dc VA 0 {vdd + FINE_STEP_V / 2:.12g} {FINE_STEP_V:.12g}", f"wrdata fine.txt v({output})"]
    text = render("holdout.sp", pin="A", inputs=f"VA {node('A')} 0 0", analyses="\n".join(analyses), **cell_values(project, cell, corner))
    assert float(DC_OPTIONS["reltol"]) <= 1e-6 and float(DC_OPTIONS["vntol"]) <= 1e-9
    result = runner.run(text, tmp_path / "A", ["fine.txt"], deck_name="A_fine.sp")
    assert not result.cached
    report(f"{cell_name} 0.1 mV sweep took {result.core_seconds:.1f} core-seconds")

    vin, vout = read_columns(result.outputs["fine.txt"], "fine.txt")
    assert len(vin) == round(vdd / FINE_STEP_V) + 1
    assert vin[0] == 0.0 and vin[-1] == pytest.approx(vdd, abs=1e-9)
    check_two_crossings(vin, vout, f"{cell_name} 0.1 mV")

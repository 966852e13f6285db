"""DC extraction on the square-law curve"""

from pathlib import Path

import numpy as np
import pytest

from synthetic import FakeSessions, square_law_inverter
from unfurl_margins.analytic import squarelaw
from unfurl_margins.analytic.squarelaw import Devices
from unfurl_margins.cells.catalogue import Project
from unfurl_margins.dc import bench, extract
from unfurl_margins.dc.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]

# The 5 V inverter of the sample gives the bench its cell, pin and corner
CELL = "inv_hv_r2"
CORNER = "tt_025C_5v00"

# Symmetric inverter of the specification, whose levels are known in closed form
SYMMETRIC = Devices(40e-6, 40e-6, 0.75, 0.75, 5.0)
CLOSED_FORM = {"vil": (3 * 5.0 + 2 * 0.75) / 8, "vih": (5 * 5.0 - 2 * 0.75) / 8, "vm": 2.5}

# The fit must land within 1 mV of the closed form
ALLOWED_V = 1e-3


@pytest.fixture(scope="module")
def project():
    return Project.load(ROOT)


def pin_bench(project, sessions, tmp_path):
    cell, corner = project.cell(CELL), project.corner(CORNER)
    return bench.PinBench(project, sessions, cell, corner, cell.pins["A"], tmp_path / "A")


def curve_of(devices):
    return lambda sweep_inputs, side, calls: square_law_inverter(sweep_inputs, devices)


def coarse_inputs(vdd):
    """Return the inputs of the bench's coarse sweep."""
    step = vdd / bench.COARSE_DIVISIONS
    return (bench.COARSE_OFFSET + np.arange(bench.COARSE_DIVISIONS)) * step, step


def branch_levels(devices):
    """Find VM, VIL and VIH on the coarse samples of each side of the step at VM.

    VM is bracketed by the sign change of Vout - Vin on the samples, and each side
    is fitted apart with the bench's spline and gain crossings.
    """
    vin, step = coarse_inputs(devices.vdd)
    vout = square_law_inverter(vin, devices)
    above = vout - vin > 0
    (changes,) = np.nonzero(above[:-1] & ~above[1:])
    assert changes.size == 1, f"Vout - Vin changes sign {changes.size} times on the coarse samples"
    last = changes[0]

    # Place VM on the line between the two samples around it
    low_gap, high_gap = vout[last] - vin[last], vout[last + 1] - vin[last + 1]
    vm = vin[last] + step * low_gap / (low_gap - high_gap)

    # Fit each side and take the crossings nearest VM
    target = extract.gain_target("inverting")
    crossings = extract.gain_crossings(extract.fit(vin[: last + 1], vout[: last + 1]), target)
    crossings += extract.gain_crossings(extract.fit(vin[last + 1 :], vout[last + 1 :]), target)
    vil, vih = extract.unity_gain_points(crossings, vm)
    return extract.Levels("inverting", vm, vil, vih, float(vout[-1]), float(vout[0])), step


@pytest.mark.kit
@pytest.mark.parametrize(
    "devices",
    [SYMMETRIC, Devices(40e-6, 80e-6, 0.75, 0.75, 5.0)],
    ids=["symmetric", "kp = 2 kn"],
)
def test_fit_finds_the_closed_form_levels_of_the_square_law_vtc(project, tmp_path, devices):
    expected = squarelaw.levels(devices)
    if devices == SYMMETRIC:
        for name, value in CLOSED_FORM.items():
            assert expected[name] == pytest.approx(value, abs=1e-12)

    # Refine from the coarse estimates with the bench's own windows and passes
    coarse, step = branch_levels(devices)
    sessions = FakeSessions(curve_of(devices))
    pin = pin_bench(project, sessions, tmp_path)
    with pin.open():
        (refined,), passes = pin.refine([coarse], step)
    print(f"square law: {devices}: fit VIL {refined.vil:.7f} V, VIH {refined.vih:.7f} V, VM {refined.vm:.7f} V in {passes} passes")

    for name in ("vil", "vih", "vm"):
        found = getattr(refined, name)
        assert abs(found - expected[name]) < ALLOWED_V, (
            f"{name.upper()} of the fit is {found:.6f} V against {expected[name]:.6f} V in closed form"
        )


# The coarse stage fits one spline through the whole sweep. The square-law curve
# steps at VM from VM + |VTp| to VM - VTn between two coarse samples, and the
# spline rings beside the step, so the bench finds gain crossings that the curve
# does not have. Bracketing on the coarse samples (design review, third round, F1)
# is not built yet, and signoff/pending lists it.
@pytest.mark.kit
@pytest.mark.xfail(raises=BenchError, strict=True, reason="listed miss: the coarse spline rings at the step at VM")
def test_bench_finds_the_closed_form_levels_of_the_square_law_vtc(project, tmp_path):
    sessions = FakeSessions(curve_of(SYMMETRIC))
    (vector,) = pin_bench(project, sessions, tmp_path).run()
    print(f"square law: bench VIL {vector['vil']:.6f} V, VIH {vector['vih']:.6f} V")
    for name, value in CLOSED_FORM.items():
        assert abs(vector[name] - value) < ALLOWED_V, name


# The curve itself


def test_square_law_curve_refuses_a_sample_on_vm():
    with pytest.raises(ValueError, match="lies on VM"):
        square_law_inverter(np.array([2.5]), SYMMETRIC)


def test_square_law_curve_holds_the_rails_outside_the_thresholds():
    vout = square_law_inverter(np.array([0.0, 0.75, 4.25, 5.0]), SYMMETRIC)
    assert list(vout) == [5.0, 5.0, 0.0, 0.0]

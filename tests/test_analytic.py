"""Square-law noise levels"""

import math

import numpy as np
import pytest

from unfurl_margins.analytic import squarelaw
from unfurl_margins.analytic.squarelaw import AnalyticError, Devices, fit_device, quadratic_roots
from unfurl_margins.dc.extract import Levels

# Symmetric inverter of the specification
K = 40e-6
VT = 0.75
VDD = 5.0


# Noise margins of Example 3.2


def test_margins_of_example_3_2():
    levels = Levels("inverting", vm=1.64, vil=0.66, vih=2.35, vol=0.45, voh=3.5)

    # NMH = 3.5 - 2.35 and NML = 0.66 - 0.45
    assert levels.nmh == pytest.approx(1.15, abs=1e-12)
    assert levels.nml == pytest.approx(0.21, abs=1e-12)


# Symmetric inverter


def test_symmetric_inverter_matches_closed_form():
    found = squarelaw.levels(Devices(K, K, VT, VT, VDD))
    print(f"analytic: symmetric inverter {found}")

    # VIL = (3 VDD + 2 VT) / 8 and VIH = (5 VDD - 2 VT) / 8
    assert found["vil"] == pytest.approx(2.0625, abs=1e-12)
    assert found["vih"] == pytest.approx(2.9375, abs=1e-12)
    assert found["vil"] + found["vih"] == pytest.approx(VDD, abs=1e-12)
    assert found["vm"] == pytest.approx(VDD / 2, abs=1e-12)


# Unsymmetric inverter in both orders

# With kp = 2 kn, Eq. 3.11 gives Vout = 1.5 VIH - 4.625, and Eq. 3.12 over kn becomes
# -0.625 VIH^2 + 9.6875 VIH - 25.2890625 = 0, so VIH^2 - 15.5 VIH + 40.4625 = 0.
# Eq. 3.14 gives Vout = 0.75 VIL + 2.6875, and Eq. 3.15 over kp becomes
# 0.21875 VIL^2 - 3.390625 VIL + 7.013671875 = 0, so VIL^2 - 15.5 VIL + 32.0625 = 0.
# VM = (VTn + sqrt(2) (VDD - |VTp|)) / (1 + sqrt(2)).
STRONG_PFET = {
    "vil": (15.5 - math.sqrt(15.5**2 - 4 * 32.0625)) / 2,
    "vih": (15.5 - math.sqrt(15.5**2 - 4 * 40.4625)) / 2,
    "vm": (VT + math.sqrt(2) * (VDD - VT)) / (1 + math.sqrt(2)),
}

# Swapping the devices mirrors the curve about VDD / 2
STRONG_NFET = {
    "vil": VDD - STRONG_PFET["vih"],
    "vih": VDD - STRONG_PFET["vil"],
    "vm": VDD - STRONG_PFET["vm"],
}


@pytest.mark.parametrize(
    "kn, kp, expected, vm_moves",
    [(K, 2 * K, STRONG_PFET, "up"), (2 * K, K, STRONG_NFET, "down")],
    ids=["kp = 2 kn", "kn = 2 kp"],
)
def test_unsymmetric_inverter_matches_hand_calculation(kn, kp, expected, vm_moves):
    found = squarelaw.levels(Devices(kn, kp, VT, VT, VDD))
    print(f"analytic: kn = {kn:g}, kp = {kp:g}: {found}")
    for name in ("vil", "vih", "vm"):
        assert found[name] == pytest.approx(expected[name], abs=1e-9), name

    # A stronger pfet raises VM, a stronger nfet lowers it
    assert (found["vm"] > VDD / 2) is (vm_moves == "up")
    assert (found["vm"] < VDD / 2) is (vm_moves == "down")
    assert abs(found["vil"] + found["vih"] - VDD) > 0.2
    assert found["vil"] < found["vm"] < found["vih"]


def test_hand_values_of_the_unsymmetric_inverter():
    # Guard the worked figures themselves against a slip in the comments above
    assert STRONG_PFET["vih"] == pytest.approx(3.322811, abs=1e-6)
    assert STRONG_PFET["vil"] == pytest.approx(2.458497, abs=1e-6)
    assert STRONG_PFET["vm"] == pytest.approx(2.800253, abs=1e-6)


def spread_of_devices(count=40):
    """Return a fixed spread of device figures, each pair with VTn + |VTp| below VDD."""
    generator = np.random.default_rng(20261222)
    cases = []
    for _ in range(count):
        vdd = float(generator.uniform(1.2, 5.5))
        vtn, vtp = (float(value) for value in generator.uniform(0.1, 0.45, 2) * vdd)
        kn, kp = (float(value) for value in 10.0 ** generator.uniform(-6, -3, 2))
        cases.append(Devices(kn, kp, vtn, vtp, vdd))
    return cases


@pytest.mark.parametrize("devices", spread_of_devices())
def test_swapped_devices_mirror_the_levels(devices):
    mirrored = Devices(devices.kp, devices.kn, devices.vtp, devices.vtn, devices.vdd)
    found, other = squarelaw.levels(devices), squarelaw.levels(mirrored)
    assert found["vil"] == pytest.approx(devices.vdd - other["vih"], abs=1e-9)
    assert found["vih"] == pytest.approx(devices.vdd - other["vil"], abs=1e-9)
    assert found["vm"] == pytest.approx(devices.vdd - other["vm"], abs=1e-9)
    assert devices.vtn < found["vil"] < found["vm"] < found["vih"] < devices.vdd - devices.vtp


@pytest.mark.parametrize("devices", spread_of_devices(10))
def test_levels_have_unity_gain_on_the_square_law_curve(devices):
    from synthetic import square_law_inverter

    # Take the gain of the curve itself by centred differences
    for name in ("vil", "vih"):
        point = squarelaw.levels(devices)[name]
        step = 1e-6 * devices.vdd
        low, high = square_law_inverter(np.array([point - step, point + step]), devices)
        assert (high - low) / (2 * step) == pytest.approx(-1.0, abs=1e-4), name


# Refusals


@pytest.mark.parametrize("field", ["kn", "kp", "vtn", "vtp", "vdd"])
@pytest.mark.parametrize("value", [0.0, -1e-6, math.nan, math.inf, True, "40e-6", None])
def test_devices_refuse_a_figure_that_is_not_a_positive_number(field, value):
    figures = {"kn": K, "kp": K, "vtn": VT, "vtp": VT, "vdd": VDD}
    figures[field] = value
    with pytest.raises(AnalyticError, match=field):
        Devices(**figures)


def test_devices_name_every_figure_at_or_below_zero():
    with pytest.raises(AnalyticError, match=r"^vtn is -0\.2 and vtp is 0, not above zero$"):
        Devices(K, K, -0.2, 0.0, VDD)


@pytest.mark.parametrize("margin, accepted", [(1e-3, True), (0.0, False), (-1e-9, False)])
def test_devices_that_are_never_on_together_are_refused(margin, accepted):
    vtp = VDD - VT - margin
    if accepted:
        found = squarelaw.levels(Devices(K, K, VT, vtp, VDD))
        assert VT < found["vil"] < found["vih"] < VDD - vtp
    else:
        with pytest.raises(AnalyticError, match="never on together"):
            Devices(K, K, VT, vtp, VDD)


@pytest.mark.parametrize("solver, name", [(squarelaw.vih, "VIH"), (squarelaw.vil, "VIL")])
@pytest.mark.parametrize(
    "roots",
    [[], [-1.0, 6.0], [0.0], [VDD], [2.2, 2.3]],
    ids=["none", "outside", "at 0", "at VDD", "two"],
)
def test_input_without_one_root_is_an_error(monkeypatch, solver, name, roots):
    # Hand the solver root sets that its equations can't give, to reach the refusal
    monkeypatch.setattr(squarelaw, "quadratic_roots", lambda coefficients: roots)
    with pytest.raises(AnalyticError, match=f"{name}: expected one root between 0 and VDD"):
        solver(Devices(K, K, VT, VT, VDD))


def test_root_in_the_wrong_region_is_passed_over(monkeypatch):
    # Add the quadratic's root whose nfet would be saturated, not linear
    true_roots = squarelaw.quadratic_roots
    monkeypatch.setattr(squarelaw, "quadratic_roots", lambda coefficients: true_roots(coefficients) + [0.9])
    assert squarelaw.vih(Devices(K, K, VT, VT, VDD)) == pytest.approx(2.9375, abs=1e-12)


# Quadratic roots


@pytest.mark.parametrize(
    "coefficients, expected",
    [
        ([6.0, -5.0, 1.0], [2.0, 3.0]),
        ([-6.0, 5.0, -1.0], [2.0, 3.0]),
        ([3.0, -1.5], [2.0]),
        ([1.0, 0.0, 1.0], []),
        ([1.0, 0.0, 0.0], []),
        ([-2.0, 1.0, 1e-18], [2.0, -1e18]),
    ],
    ids=["two", "two negated", "linear", "complex", "constant", "nearly linear"],
)
def test_quadratic_roots(coefficients, expected):
    found = quadratic_roots(coefficients)
    assert len(found) == len(expected)
    for root, value in zip(sorted(found), sorted(expected)):
        assert root == pytest.approx(value, rel=1e-12)


def test_quadratic_roots_refuse_a_cubic():
    with pytest.raises(AnalyticError, match="not those of a quadratic"):
        quadratic_roots([1.0, 0.0, 0.0, 1.0])


# Device figures from two points


def test_fit_device_matches_hand_calculation():
    # k = 200 uA/V^2 and VT = 0.5 V give 25 uA at 1.0 V and 100 uA at 1.5 V
    k, vt = fit_device((1.0, 25e-6), (1.5, 100e-6))
    assert k == pytest.approx(200e-6, rel=1e-12)
    assert vt == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize(
    "first, second, message",
    [
        ((1.5, 25e-6), (1.0, 100e-6), "do not rise in gate drive"),
        ((1.0, 25e-6), (1.0, 100e-6), "do not rise in gate drive"),
        ((1.0, 100e-6), (1.5, 25e-6), "do not rise from above zero"),
        ((1.0, 25e-6), (1.5, 25e-6), "do not rise from above zero"),
        ((1.0, 0.0), (1.5, 25e-6), "do not rise from above zero"),
        ((1.0, -25e-6), (1.5, 25e-6), "do not rise from above zero"),
        ((1.0, math.nan), (1.5, 25e-6), "not a finite number"),
        ((1.0, 25e-6), (math.inf, 25e-6), "not a finite number"),
        ((True, 25e-6), (1.5, 100e-6), "not a finite number"),
    ],
    ids=["drives reversed", "drives equal", "currents reversed", "currents equal", "zero", "negative", "nan", "inf", "bool"],
)
def test_fit_device_refuses_points_without_a_square_law(first, second, message):
    with pytest.raises(AnalyticError, match=message):
        fit_device(first, second)

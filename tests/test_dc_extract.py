"""Extraction rules of the DC fit"""

import numpy as np
import pytest
from scipy.optimize import brentq

from synthetic import VDD, buffer_meeting_rails, inverting, unity_points
from unfurl_margins.dc import extract
from unfurl_margins.dc.bench import COARSE_DIVISIONS, COARSE_OFFSET


def coarse_grid(vdd=VDD):
    step = vdd / COARSE_DIVISIONS
    return np.arange(COARSE_OFFSET * step, vdd, step)


def test_inverting_curve_matches_closed_form():
    print("fit: logistic inverter on the coarse offset grid")
    vin = coarse_grid()
    levels = extract.coarse_levels(vin, inverting(vin), float(inverting(0.0)), float(inverting(VDD)), VDD)
    vil, vih = unity_points()
    vm = brentq(lambda x: inverting(x) - x, 0.0, VDD)
    assert levels.sense == "inverting"
    assert levels.vil == pytest.approx(vil, abs=0.5e-3)
    assert levels.vih == pytest.approx(vih, abs=0.5e-3)
    assert levels.vm == pytest.approx(vm, abs=1e-6)

    # Take VOL from the high input rail and VOH from the low one
    assert levels.vol == pytest.approx(1.04e-7, abs=1e-9)
    assert levels.voh == pytest.approx(1.7999971, abs=1e-7)

    # Check the margins against the closed form, NML = 600.144 - 0.0001 mV and NMH = 1799.997 - 999.856 mV
    assert levels.nml == pytest.approx(0.6001443, abs=1e-6)
    assert levels.nmh == pytest.approx(0.8001415, abs=1e-6)


def test_coarse_grid_stays_off_the_holdout_grid():
    vin = coarse_grid()
    tenths_of_millivolt = vin / 1e-4
    assert np.min(np.abs(tenths_of_millivolt - np.round(tenths_of_millivolt))) > 1e-3


def test_buffer_meeting_both_rails_takes_the_regenerative_zero():
    print("fit: non-inverting curve with Vout = Vin at both rails and once between (review R2)")
    vin = np.concatenate([[0.0], coarse_grid(), [VDD]])
    vout = buffer_meeting_rails(vin)
    assert vout[0] == pytest.approx(0.0, abs=1e-12) and vout[-1] == pytest.approx(VDD, abs=1e-12)
    levels = extract.coarse_levels(vin, vout, float(vout[0]), float(vout[-1]), VDD)
    assert levels.sense == "non-inverting"
    middle = brentq(lambda x: buffer_meeting_rails(x) - x, 0.6, 1.0)
    assert levels.vm == pytest.approx(middle, abs=0.5e-3)
    assert levels.vil < levels.vm < levels.vih

    # Take VOL from the low input rail, as the output follows the input
    assert (levels.vol, levels.voh) == (pytest.approx(0.0, abs=1e-12), pytest.approx(VDD, abs=1e-12))


def straight_line(gain, crossing=0.8):
    """A transfer line of constant gain that meets Vout = Vin at crossing."""
    vin = coarse_grid()
    return vin, crossing + gain * (vin - crossing)


@pytest.mark.parametrize("gain", [-1.01, 1.01])
def test_zero_just_steeper_than_unity_is_regenerative(gain):
    print(f"fit: line of gain {gain} through Vout = Vin at 0.8 V")
    vin, vout = straight_line(gain)
    assert extract.switching_point(extract.fit(vin, vout)) == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("gain", [-0.99, 0.99])
def test_zero_just_flatter_than_unity_is_not_regenerative(gain):
    print(f"fit: line of gain {gain} through Vout = Vin at 0.8 V")
    vin, vout = straight_line(gain)
    with pytest.raises(extract.ExtractionError, match="found none"):
        extract.switching_point(extract.fit(vin, vout))


def test_no_regenerative_zero_fails():
    vin = coarse_grid()
    flat = np.full_like(vin, 0.9) - 0.01 * vin
    with pytest.raises(extract.ExtractionError, match="found none"):
        extract.switching_point(extract.fit(vin, flat))


def test_two_regenerative_zeros_fail():
    vin = coarse_grid()
    steep = inverting(vin, centre=0.45, width=0.02) * 0.5 + inverting(vin, centre=1.35, width=0.02) * 0.5
    with pytest.raises(extract.ExtractionError, match="expected one zero"):
        extract.switching_point(extract.fit(vin, steep))


def test_second_crossing_between_vil_and_rail_fails():
    print("fit: a bump of gain below VIL must be an error")
    vin = coarse_grid()
    step = 0.03 * (1.0 + np.tanh((vin - 0.3) / 0.02))
    vout = inverting(vin) - step + step[-1]
    spline = extract.fit(vin, vout)
    vm = extract.switching_point(spline)
    with pytest.raises(extract.ExtractionError, match="low rail"):
        extract.unity_gain_points(extract.gain_crossings(spline, -1.0), vm)


def test_second_crossing_between_vih_and_rail_fails():
    with pytest.raises(extract.ExtractionError, match="high rail"):
        extract.unity_gain_points([0.7, 0.9, 1.5], 0.8)


@pytest.mark.parametrize("crossings", [[0.7, 0.9], [0.9, 0.7]])
def test_nearest_crossings_in_either_order(crossings):
    assert extract.unity_gain_points(crossings, 0.8) == (0.7, 0.9)


@pytest.mark.parametrize("crossings, side", [([0.9], "below"), ([0.7], "above")])
def test_side_without_crossing_fails(crossings, side):
    with pytest.raises(extract.ExtractionError, match=f"no gain crossing {side}"):
        extract.unity_gain_points(crossings, 0.8)


def test_spline_never_extrapolates():
    vin = coarse_grid()
    spline = extract.fit(vin, inverting(vin))
    assert np.isnan(spline(VDD + 0.1))
    assert np.isnan(spline(-0.1))


@pytest.mark.parametrize(
    "vin, vout, message",
    [
        ([0.0, 0.1, 0.2], [1.8, 1.7, 1.6], "too short"),
        ([0.0, 0.2, 0.1, 0.3], [1.8, 1.7, 1.6, 1.5], "does not rise"),
        ([0.0, 0.1, 0.2, 0.3], [1.8, float("nan"), 1.6, 1.5], "not finite"),
        ([0.0, 0.1, 0.2, 0.3], [1.8, 1.7, 1.6], "differ"),
    ],
)
def test_garbled_sweep_fails(vin, vout, message):
    with pytest.raises(extract.ExtractionError, match=message):
        extract.fit(vin, vout)


def test_sweep_without_swing_fails():
    with pytest.raises(extract.ExtractionError, match="less than half"):
        extract.sense_of(0.5, 1.3, VDD)


@pytest.mark.parametrize("low, high, sense", [(1.3505, 0.45, "inverting"), (0.45, 1.3505, "non-inverting")])
def test_swing_just_over_half_of_vdd_gives_its_sense(low, high, sense):
    print(f"fit: output {low} V at the low input rail and {high} V at the high one")
    assert extract.sense_of(low, high, VDD) == sense


@pytest.mark.parametrize("low, high", [(1.3495, 0.45), (0.45, 1.3495)])
def test_swing_just_under_half_of_vdd_fails(low, high):
    print(f"fit: output {low} V at the low input rail and {high} V at the high one")
    with pytest.raises(extract.ExtractionError, match="less than half of VDD"):
        extract.sense_of(low, high, VDD)


def test_gain_target_follows_sense():
    assert extract.gain_target("inverting") == -1.0
    assert extract.gain_target("non-inverting") == 1.0
    with pytest.raises(extract.ExtractionError):
        extract.gain_target("sideways")

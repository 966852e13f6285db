"""Delay and transition measurement"""

import dataclasses
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from unfurl_margins.liberty import read_header
from unfurl_margins.spice.deck import DeckError, read_columns
from unfurl_margins.spice.measure import MeasureError, Thresholds, crossing, delay, transition
from unfurl_margins.spice.runner import Runner

CASES = Path(__file__).resolve().parent / "cases" / "measure"

NANOSECOND = 1e-9

# Rails of the hand-made waveforms and of both steps in rc_step.sp
LOW = 0.0
HIGH = 1.8

# RC net of rc_step.sp, Digital Integrated Circuits, Example 3.3
RESISTANCE = 10e3
CAPACITANCE = 100e-15

# Largest relative error of an RC figure
TOLERANCE = 0.005

# Columns that rc_step.sp writes to rc.txt
RC_COLUMNS = ("time", "in_rise", "out_rise", "in_fall", "out_fall")


def case_thresholds(name):
    """Read the thresholds of a test header under tests/cases/measure."""
    return Thresholds.from_header(read_header(CASES / name))


def kit_thresholds():
    """Read the thresholds of the kit's typical hd library, failing when it is absent."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's Liberty header cannot be read"
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert path.is_file(), f"{path} is missing"
    return Thresholds.from_header(read_header(path))


def swapped(thresholds):
    """Exchange every rise threshold with its fall threshold."""
    return dataclasses.replace(
        thresholds,
        input_rise=thresholds.input_fall,
        input_fall=thresholds.input_rise,
        output_rise=thresholds.output_fall,
        output_fall=thresholds.output_rise,
        slew_lower_rise=thresholds.slew_lower_fall,
        slew_lower_fall=thresholds.slew_lower_rise,
        slew_upper_rise=thresholds.slew_upper_fall,
        slew_upper_fall=thresholds.slew_upper_rise,
    )


def nanoseconds(*values):
    return np.array(values) * NANOSECOND


# Crossings of hand-made waveforms


@pytest.mark.parametrize(
    "voltage, level, edge, expected",
    [
        # Reach 0.9 V at 1 ns + (0.9 - 0.4) / (1.2 - 0.4) ns
        ((0.0, 0.4, 1.2, 1.8), 0.9, "rise", 1.625),
        # Reach 0.6 V at 1 ns + (1.5 - 0.6) / (1.5 - 0.3) ns
        ((1.8, 1.5, 0.3, 0.0), 0.6, "fall", 1.75),
        # Pass through the level on a sample
        ((0.0, 0.9, 1.8, 1.8), 0.9, "rise", 1.0),
        ((1.8, 0.9, 0.0, 0.0), 0.9, "fall", 1.0),
        # Leave the level from the first sample
        ((0.9, 1.8, 1.8, 1.8), 0.9, "rise", 0.0),
    ],
)
def test_crossing_interpolates_between_samples(voltage, level, edge, expected):
    time = nanoseconds(0, 1, 2, 3)
    assert crossing(time, np.array(voltage), level, edge, "probe") == pytest.approx(expected * NANOSECOND, rel=1e-12)


@pytest.mark.parametrize(
    "voltage, level, edge",
    [
        ((0.0, 0.6, 1.8), 1.8, "rise"),
        ((1.8, 1.2, 0.0), 0.0, "fall"),
    ],
)
def test_last_sample_on_the_level_crosses_there(voltage, level, edge):
    time = nanoseconds(0, 1, 2)
    assert crossing(time, np.array(voltage), level, edge, "probe") == 2 * NANOSECOND


@pytest.mark.parametrize(
    "voltage, level, edge",
    [
        ((0.0, 0.6, 1.8), np.nextafter(1.8, math.inf), "rise"),
        ((1.8, 1.2, 0.0), np.nextafter(0.0, -math.inf), "fall"),
    ],
)
def test_level_just_past_the_extreme_is_not_crossed(voltage, level, edge):
    time = nanoseconds(0, 1, 2)
    with pytest.raises(MeasureError, match=rf"^probe: {edge} crossing of .* V, found none"):
        crossing(time, np.array(voltage), level, edge, "probe")


# Waveforms that a search for a rise through 0.9 V refuses, with the end of each message.
# A fall from 1.8 V to 0.6 V in 1 ns passes 0.9 V after 0.75 ns.
REFUSALS = {
    "unequal lengths": ((0, 1, 2), (0.0, 1.8), "time has 3 samples and voltage 2"),
    "one sample": ((0,), (0.0,), "a waveform of 1 samples can't cross it"),
    "voltage not a number": ((0, 1, 2), (0.0, math.nan, 1.8), "voltage sample 1 is nan, not a finite number"),
    "time infinite": ((0, 1, math.inf), (0.0, 0.9, 1.8), "time sample 2 is inf, not a finite number"),
    "time repeated": ((0, 1, 1), (0.0, 0.6, 1.8), "time does not rise strictly, 1e-09 s is followed by 1e-09 s"),
    "time falling": ((0, 2, 1), (0.0, 0.6, 1.8), "time does not rise strictly, 2e-09 s is followed by 1e-09 s"),
    "no crossing": ((0, 1, 2), (0.0, 0.3, 0.6), "found none as the waveform spans 0 V to 0.6 V"),
    "other direction only": ((0, 1, 2), (1.8, 0.6, 0.0), "found only a fall at 7.5e-10 s"),
    "pulse": ((0, 1, 2), (0.0, 1.8, 0.0), "found 2 crossings, a rise at 5e-10 s, a fall at 1.5e-09 s"),
    "touch and turn back": ((0, 1, 2), (0.0, 0.9, 0.0), "found 2 crossings, a rise at 1e-09 s, a fall at 1e-09 s"),
}


@pytest.mark.parametrize("time, voltage, message", REFUSALS.values(), ids=REFUSALS.keys())
def test_crossing_refuses(time, voltage, message):
    with pytest.raises(MeasureError, match=rf"^probe: rise crossing of 0\.9 V, {re.escape(message)}$"):
        crossing(nanoseconds(*time), np.array(voltage), 0.9, "rise", "probe")


def test_crossing_refuses_an_unknown_edge():
    with pytest.raises(MeasureError, match=r"^probe: unknown edge 'up'"):
        crossing(nanoseconds(0, 1), np.array([0.0, 1.8]), 0.9, "up", "probe")


# Delay and transition of hand-made waveforms


def test_thresholds_from_header_are_fractions():
    thresholds = case_thresholds("split_slew.lib")
    assert (thresholds.input_rise, thresholds.input_fall) == (0.5, 0.5)
    assert (thresholds.output_rise, thresholds.output_fall) == (0.5, 0.5)
    assert thresholds.slew("rise") == (0.1, 0.9)
    assert thresholds.slew("fall") == (0.2, 0.8)
    assert thresholds.derate == 1.0
    assert case_thresholds("half_derate.lib").derate == 0.5


def test_delay_takes_levels_from_the_rails():
    # Cross 0.9 V at 0.5 ns on the input and at 1 + 0.9 / 1.2 ns on an output that stops at 1.2 V.
    # Levels from the output's own extremes would put its crossing at 1.5 ns.
    time = nanoseconds(0, 1, 2, 3)
    vin = np.array([0.0, 1.8, 1.8, 1.8])
    vout = np.array([0.0, 0.0, 1.2, 1.2])
    measured = delay(time, vin, vout, "rise", "rise", case_thresholds("split_slew.lib"), LOW, HIGH)
    assert measured == pytest.approx(1.25 * NANOSECOND, rel=1e-12)


def test_delay_of_a_slow_input_may_be_negative():
    # Cross 0.9 V at 2 ns on a 4 ns input ramp and at 0.5 ns on the output
    time = nanoseconds(0, 1, 2, 3, 4)
    vin = np.array([0.0, 0.45, 0.9, 1.35, 1.8])
    vout = np.array([0.0, 1.8, 1.8, 1.8, 1.8])
    measured = delay(time, vin, vout, "rise", "rise", case_thresholds("split_slew.lib"), LOW, HIGH)
    assert measured == pytest.approx(-1.5 * NANOSECOND, rel=1e-12)


# Ramps of the split-threshold cases: each input edge runs from 1 to 2 ns and each output edge from 2 to 4 ns
SPLIT_TIME = nanoseconds(0, 1, 2, 4, 5)
SPLIT_RAMPS = {
    "rise": np.array([LOW, LOW, HIGH, HIGH, HIGH]),
    "fall": np.array([HIGH, HIGH, LOW, LOW, LOW]),
}
SPLIT_OUTPUTS = {
    "rise": np.array([LOW, LOW, LOW, HIGH, HIGH]),
    "fall": np.array([HIGH, HIGH, HIGH, LOW, LOW]),
}


@pytest.mark.parametrize(
    "input_edge, output_edge, expected",
    [
        # Input rise crosses 40% at 1.4 ns and input fall 60% at 1.4 ns.
        # Output rise crosses 30% at 2.6 ns and output fall 60% at 2.8 ns.
        ("rise", "rise", 1.2),
        ("rise", "fall", 1.4),
        ("fall", "rise", 1.2),
        ("fall", "fall", 1.4),
    ],
)
def test_delay_takes_each_edge_its_own_thresholds(input_edge, output_edge, expected):
    thresholds = case_thresholds("split_thresholds.lib")
    vin, vout = SPLIT_RAMPS[input_edge], SPLIT_OUTPUTS[output_edge]
    measured = delay(SPLIT_TIME, vin, vout, input_edge, output_edge, thresholds, LOW, HIGH)
    print(f"measure: {input_edge} to {output_edge} {measured / NANOSECOND:.6f} ns, by hand {expected} ns")
    assert measured == pytest.approx(expected * NANOSECOND, rel=1e-12)

    # Show that swapping either pair moves the delay, by 0.2 ns on the input and 0.6 ns on the output
    swapped_input = dataclasses.replace(thresholds, input_rise=thresholds.input_fall, input_fall=thresholds.input_rise)
    swapped_output = dataclasses.replace(thresholds, output_rise=thresholds.output_fall, output_fall=thresholds.output_rise)
    for name, other, shift in (("input", swapped_input, -0.2), ("output", swapped_output, 0.6)):
        moved = delay(SPLIT_TIME, vin, vout, input_edge, output_edge, other, LOW, HIGH)
        print(f"measure: with the {name} pair swapped {moved / NANOSECOND:.6f} ns")
        assert moved == pytest.approx((expected + shift) * NANOSECOND, rel=1e-12)


@pytest.mark.parametrize("low, high", [(1.8, 1.8), (1.8, 0.0), (0.0, math.nan)])
def test_rails_without_swing_are_refused(low, high):
    time = nanoseconds(0, 1)
    ramp = np.array([0.0, 1.8])
    thresholds = case_thresholds("split_slew.lib")
    with pytest.raises(MeasureError, match="give no swing"):
        delay(time, ramp, ramp, "rise", "rise", thresholds, low, high)
    with pytest.raises(MeasureError, match="give no swing"):
        transition(time, ramp, "rise", thresholds, low, high)


@pytest.mark.parametrize(
    "header, edge, expected",
    [
        # Cross 0.18 V and 1.62 V on a 1 V/ns ramp
        ("split_slew.lib", "rise", 1.44),
        # Cross 1.44 V and 0.36 V
        ("split_slew.lib", "fall", 1.08),
        # Divide 1.08 ns by the derate of 0.5
        ("half_derate.lib", "rise", 2.16),
        ("half_derate.lib", "fall", 2.16),
    ],
)
def test_transition_of_a_ramp(header, edge, expected):
    time = nanoseconds(0, 1.8)
    ramp = np.array([LOW, HIGH] if edge == "rise" else [HIGH, LOW])
    measured = transition(time, ramp, edge, case_thresholds(header), LOW, HIGH)
    assert measured == pytest.approx(expected * NANOSECOND, rel=1e-12)


def test_unknown_edge_is_refused():
    time = nanoseconds(0, 1)
    ramp = np.array([0.0, 1.8])
    thresholds = case_thresholds("split_slew.lib")
    with pytest.raises(MeasureError, match="unknown edge 'up'"):
        delay(time, ramp, ramp, "up", "rise", thresholds, LOW, HIGH)
    with pytest.raises(MeasureError, match="unknown edge 'down'"):
        delay(time, ramp, ramp, "rise", "down", thresholds, LOW, HIGH)
    with pytest.raises(MeasureError, match="unknown edge 'Rise'"):
        transition(time, ramp, "Rise", thresholds, LOW, HIGH)


# RC net in ngspice


@pytest.fixture(scope="module")
def rc_text(tmp_path_factory):
    """Run rc_step.sp once and return the text of its rc.txt."""
    print("\nrc: running rc_step.sp in ngspice")
    runner = Runner(tmp_path_factory.mktemp("cache"))
    result = runner.run((CASES / "rc_step.sp").read_text(), tmp_path_factory.mktemp("rc"), ["rc.txt"], deck_name="rc.sp")
    assert not result.cached
    return result.outputs["rc.txt"]


@pytest.fixture(scope="module")
def rc(rc_text):
    """Read the waveforms of both RC nets by name."""
    columns = dict(zip(RC_COLUMNS, read_columns(rc_text, "rc.txt", columns=len(RC_COLUMNS))))
    print(f"rc: {columns['time'].size} samples up to {columns['time'][-1] / NANOSECOND:g} ns")
    return columns


def check(label, measured, expected):
    """Print one RC figure and hold it within TOLERANCE of its closed form."""
    error = measured / expected - 1
    print(f"rc: {label} {measured / NANOSECOND:.6f} ns, expected {expected / NANOSECOND:.6f} ns ({error * 1e6:+.1f} ppm)")
    assert measured == pytest.approx(expected, rel=TOLERANCE)


def check_delays(rc, thresholds, name):
    """Check the 50 percent delay of both nets and of both inverting pairs."""
    expected = math.log(2) * RESISTANCE * CAPACITANCE
    pairs = [
        ("in_rise", "out_rise", "rise", "rise"),
        ("in_fall", "out_fall", "fall", "fall"),
        ("in_rise", "out_fall", "rise", "fall"),
        ("in_fall", "out_rise", "fall", "rise"),
    ]
    for source, load, input_edge, output_edge in pairs:
        measured = delay(rc["time"], rc[source], rc[load], input_edge, output_edge, thresholds, LOW, HIGH)
        check(f"{name} delay {source} to {load}", measured, expected)


@pytest.mark.ngspice
@pytest.mark.kit
def test_rc_net_with_kit_thresholds(rc):
    thresholds = kit_thresholds()
    check_delays(rc, thresholds, "kit")
    for edge in ("rise", "fall"):
        measured = transition(rc["time"], rc[f"out_{edge}"], edge, thresholds, LOW, HIGH)
        check(f"kit 20-80 {edge}", measured, math.log(4) * RESISTANCE * CAPACITANCE)


@pytest.mark.ngspice
def test_rc_net_with_split_slew_thresholds(rc):
    thresholds = case_thresholds("split_slew.lib")
    check_delays(rc, thresholds, "split slew")
    rise = transition(rc["time"], rc["out_rise"], "rise", thresholds, LOW, HIGH)
    check("split slew 10-90 rise", rise, math.log(9) * RESISTANCE * CAPACITANCE)
    fall = transition(rc["time"], rc["out_fall"], "fall", thresholds, LOW, HIGH)
    check("split slew 20-80 fall", fall, math.log(4) * RESISTANCE * CAPACITANCE)


@pytest.mark.ngspice
def test_rc_net_with_half_derate(rc):
    # A derate multiplied in place of divided would come out 4 times short
    thresholds = case_thresholds("half_derate.lib")
    for edge in ("rise", "fall"):
        measured = transition(rc["time"], rc[f"out_{edge}"], edge, thresholds, LOW, HIGH)
        check(f"half derate 20-80 {edge} / 0.5", measured, math.log(4) * RESISTANCE * CAPACITANCE / 0.5)


@pytest.mark.ngspice
@pytest.mark.parametrize(
    "edge, expected",
    [
        ("rise", math.log(9) * RESISTANCE * CAPACITANCE),
        ("fall", math.log(4) * RESISTANCE * CAPACITANCE),
    ],
)
def test_swapped_thresholds_miss_the_rc_figure(rc, edge, expected):
    thresholds = swapped(case_thresholds("split_slew.lib"))
    measured = transition(rc["time"], rc[f"out_{edge}"], edge, thresholds, LOW, HIGH)
    error = measured / expected - 1
    print(f"rc: swapped {edge} {measured / NANOSECOND:.6f} ns against {expected / NANOSECOND:.6f} ns ({error:+.2%})")
    assert abs(error) > TOLERANCE


@pytest.mark.ngspice
@pytest.mark.parametrize(
    "source, load, input_edge, output_edge, fraction",
    [
        ("in_rise", "out_rise", "rise", "rise", 0.3),
        ("in_fall", "out_fall", "fall", "fall", 0.6),
        ("in_rise", "out_fall", "rise", "fall", 0.6),
        ("in_fall", "out_rise", "fall", "rise", 0.3),
    ],
)
def test_rc_net_with_split_output_thresholds(rc, source, load, input_edge, output_edge, fraction):
    # An RC step response crosses a share f of its swing after RC ln(1 / (1 - f)) on a rise,
    # and after RC ln(1 / f) of the falling swing on a fall, which lies f of the swing above the low rail
    thresholds = case_thresholds("split_thresholds.lib")
    share = fraction if output_edge == "rise" else 1 - fraction
    expected = math.log(1 / (1 - share)) * RESISTANCE * CAPACITANCE
    measured = delay(rc["time"], rc[source], rc[load], input_edge, output_edge, thresholds, LOW, HIGH)
    check(f"split thresholds delay {source} to {load}", measured, expected)


@pytest.mark.ngspice
@pytest.mark.parametrize(
    "source, load, input_edge, output_edge, side",
    [
        # Swap both edges of each pair
        ("in_rise", "out_rise", "fall", "fall", "input"),
        ("in_fall", "out_fall", "rise", "rise", "input"),
        ("in_rise", "out_fall", "fall", "rise", "input"),
        ("in_fall", "out_rise", "rise", "fall", "input"),
        # Swap the output edge alone
        ("in_rise", "out_rise", "rise", "fall", "output"),
        ("in_rise", "out_fall", "rise", "rise", "output"),
    ],
)
def test_swapped_edges_fail_on_the_rc_net(rc, source, load, input_edge, output_edge, side):
    print(f"rc: delay from {source} as {input_edge} to {load} as {output_edge}")
    edge = input_edge if side == "input" else output_edge
    with pytest.raises(MeasureError, match=rf"^delay {side}: {edge} crossing of 0\.9 V, found only a"):
        delay(rc["time"], rc[source], rc[load], input_edge, output_edge, case_thresholds("split_slew.lib"), LOW, HIGH)


def test_missing_header_fails():
    with pytest.raises(FileNotFoundError):
        case_thresholds("absent.lib")


def test_garbled_waveform_file_fails():
    text = (CASES / "garbled_rc.txt").read_text()
    with pytest.raises(DeckError, match=r"^garbled_rc\.txt:7: expected 5 columns, found 3"):
        read_columns(text, "garbled_rc.txt", columns=len(RC_COLUMNS))


@pytest.mark.ngspice
def test_cut_waveform_file_fails(rc_text):
    lines = rc_text.splitlines()
    cut = "\n".join(lines[:-1] + [lines[-1][:40]])
    print(f"rc: reading rc.txt cut to {lines[-1][:40].split()}")
    with pytest.raises(DeckError, match=rf"^rc\.txt:{len(lines)}: expected 5 columns"):
        read_columns(cut, "rc.txt", columns=len(RC_COLUMNS))

"""Delay and transition of sampled waveforms"""

import math
from dataclasses import dataclass

import numpy as np

EDGES = ("rise", "fall")

# Liberty gives thresholds in percent of the swing
PERCENT = 100.0


class MeasureError(ValueError):
    """A waveform whose delay or transition can't be measured."""


@dataclass(frozen=True)
class Thresholds:
    """The measurement thresholds of one library, as fractions of the swing."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    derate: float

    @classmethod
    def from_header(cls, header):
        """Take the thresholds and slew derate of a Liberty header.

        The header has already refused thresholds outside 0 to 100 percent, a lower
        slew threshold at or above the upper one, and a derate that is not above zero.
        """
        return cls(
            input_rise=header.input_threshold_pct_rise / PERCENT,
            input_fall=header.input_threshold_pct_fall / PERCENT,
            output_rise=header.output_threshold_pct_rise / PERCENT,
            output_fall=header.output_threshold_pct_fall / PERCENT,
            slew_lower_rise=header.slew_lower_threshold_pct_rise / PERCENT,
            slew_lower_fall=header.slew_lower_threshold_pct_fall / PERCENT,
            slew_upper_rise=header.slew_upper_threshold_pct_rise / PERCENT,
            slew_upper_fall=header.slew_upper_threshold_pct_fall / PERCENT,
            derate=header.slew_derate_from_library,
        )

    def input(self, edge):
        """Return the input threshold of an edge."""
        return self.input_rise if check_edge(edge) == "rise" else self.input_fall

    def output(self, edge):
        """Return the output threshold of an edge."""
        return self.output_rise if check_edge(edge) == "rise" else self.output_fall

    def slew(self, edge):
        """Return the lower and upper slew thresholds of an edge."""
        if check_edge(edge) == "rise":
            return self.slew_lower_rise, self.slew_upper_rise
        return self.slew_lower_fall, self.slew_upper_fall


def check_edge(edge, where="edge"):
    """Return the edge name, refusing any but rise and fall."""
    if edge not in EDGES:
        raise MeasureError(f"{where}: unknown edge {edge!r}, expected rise or fall")
    return edge


def _samples(time, voltage, context):
    """Return the waveform as float arrays, refusing one that can't be searched."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.ndim != 1 or time.size != voltage.size:
        raise MeasureError(f"{context}, time has {time.size} samples and voltage {voltage.size}")
    if time.size < 2:
        raise MeasureError(f"{context}, a waveform of {time.size} samples can't cross it")
    for name, values in (("time", time), ("voltage", voltage)):
        if not np.all(np.isfinite(values)):
            index = int(np.argmin(np.isfinite(values)))
            raise MeasureError(f"{context}, {name} sample {index} is {values[index]}, not a finite number")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise MeasureError(
            f"{context}, time does not rise strictly, {time[index]:.6g} s is followed by {time[index + 1]:.6g} s"
        )
    return time, voltage


def _sides(voltage, level):
    """Return +1 for each sample taken as above the level and -1 for each below it."""
    signs = np.sign(voltage - level)
    off = np.flatnonzero(signs)
    if off.size == 0:
        return signs

    # A sample exactly on the level counts as past it, seen from the last sample off the
    # level, so a waveform that reaches the level crosses it there and one that turns back crosses twice
    last_off = np.maximum.accumulate(np.where(signs != 0, np.arange(signs.size), off[0]))
    return np.where(signs != 0, signs, -signs[last_off])


def _interpolate(time, voltage, index, level):
    """Return the time of the level between sample index and the next."""
    if voltage[index] == level:
        return float(time[index])
    if voltage[index + 1] == level:
        return float(time[index + 1])
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def crossing(time, voltage, level, edge, where):
    """Return the time at which a waveform crosses a level in the edge's direction.

    The crossing is interpolated linearly between the two samples around it. The
    waveform must cross the level exactly once, counting both directions.
    """
    check_edge(edge, where)
    context = f"{where}: {edge} crossing of {level:.6g} V"
    if not math.isfinite(level):
        raise MeasureError(f"{context}, the level is not finite")
    time, voltage = _samples(time, voltage, context)

    # Find every change of side
    sides = _sides(voltage, level)
    changes = np.flatnonzero(sides[:-1] != sides[1:])
    found = [("rise" if sides[index] < 0 else "fall", _interpolate(time, voltage, index, level)) for index in changes]

    # Accept one crossing in the stated direction
    if not found:
        raise MeasureError(
            f"{context}, found none as the waveform spans {voltage.min():.6g} V to {voltage.max():.6g} V"
        )
    if len(found) > 1:
        listed = ", ".join(f"a {direction} at {moment:.6g} s" for direction, moment in found)
        raise MeasureError(f"{context}, found {len(found)} crossings, {listed}")
    direction, moment = found[0]
    if direction != edge:
        raise MeasureError(f"{context}, found only a {direction} at {moment:.6g} s")
    return moment


def _level(fraction, low, high):
    """Return the voltage of a threshold between the caller's rails."""
    return low + fraction * (high - low)


def _check_rails(low, high, where):
    """Refuse rails that give no swing."""
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise MeasureError(f"{where}: the rails {low:.6g} V and {high:.6g} V give no swing")


def delay(time, vin, vout, input_edge, output_edge, thresholds, low, high, where="delay"):
    """Return the time from the input threshold crossing to the output threshold crossing.

    Levels lie between the rails low and high, never between the waveform's own
    extremes. A slow input on a fast cell can give a negative delay, which is kept.
    """
    check_edge(input_edge, where)
    check_edge(output_edge, where)
    _check_rails(low, high, where)

    # Cross the input, then the output
    input_level = _level(thresholds.input(input_edge), low, high)
    output_level = _level(thresholds.output(output_edge), low, high)
    start = crossing(time, vin, input_level, input_edge, f"{where} input")
    end = crossing(time, vout, output_level, output_edge, f"{where} output")
    return end - start


def transition(time, voltage, edge, thresholds, low, high, where="transition"):
    """Return the time between the slew thresholds of an edge, divided by the slew derate.

    A rise runs from the lower to the upper threshold and a fall from the upper to
    the lower, each crossing in the edge's own direction.
    """
    check_edge(edge, where)
    _check_rails(low, high, where)

    # Cross both slew thresholds
    lower, upper = thresholds.slew(edge)
    lower_time = crossing(time, voltage, _level(lower, low, high), edge, f"{where} lower")
    upper_time = crossing(time, voltage, _level(upper, low, high), edge, f"{where} upper")

    # Scale the measured time to the library's
    measured = upper_time - lower_time if edge == "rise" else lower_time - upper_time
    return measured / thresholds.derate

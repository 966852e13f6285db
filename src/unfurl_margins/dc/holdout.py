"""Holdout sweep and its gate"""

import json
import math
import sys
from pathlib import Path

import numpy as np

from ..cells.catalogue import side_label, side_text
from ..reading import read_json
from ..results import is_level
from ..spice.deck import node, read_columns, render_pin, side_alters

# The holdout keeps its own copy of the method's figures and never imports the fit's
HOLDOUT_STEP_V = 1e-4
HOLDOUT_GAIN = -1.0

# Each step of a sweep may differ from HOLDOUT_STEP_V by this share of it
ALLOWED_STEP_FRACTION = 0.01

# Allowance of the gate: 5% of the holdout value or 10 mV, whichever is larger
ALLOWED_FRACTION = 0.05
ALLOWED_FLOOR_V = 0.010

FIGURES = ("vil", "vih", "vm")


class HoldoutError(RuntimeError):
    """A holdout that can't be run or judged."""


def allowance(holdout_value):
    """Return the error allowed against one holdout value."""
    return max(ALLOWED_FRACTION * abs(holdout_value), ALLOWED_FLOOR_V)


def _interpolate_zero(x0, x1, f0, f1):
    return x0 - f0 * (x1 - x0) / (f1 - f0)


def _roots(x, values):
    """Return (root, left, right) for each place where values cross zero.

    left and right are the nearest samples on either side whose values are not zero.
    A sample exactly at zero between two samples of opposite sign is one root, placed
    on it. A zero between two samples of the same sign touches without crossing and
    is no root, as a curve passing just short of zero gives none. A zero at the first
    or last sample has no far side and is no root either.
    """
    values = np.asarray(values, dtype=float)
    x = np.asarray(x, dtype=float)

    # Pair each sample off zero with the next one off zero
    nonzero = np.flatnonzero(values)
    left, right = nonzero[:-1], nonzero[1:]
    opposite = np.sign(values[left]) != np.sign(values[right])

    # Place each root on its zero samples or between its pair
    roots = []
    for first, last in zip(left[opposite], right[opposite]):
        if last == first + 1:
            root = _interpolate_zero(x[first], x[last], values[first], values[last])
        else:
            # Take the middle of a run of zero samples
            root = 0.5 * (x[first + 1] + x[last - 1])
        roots.append((float(root), int(first), int(last)))
    return roots


def direct_levels(vin, vout, vdd):
    """Find VM, VIL and VIH on a direct sweep by centred differences."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.size < 5 or vin.shape != vout.shape:
        raise HoldoutError("holdout sweep is too short or its columns differ")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise HoldoutError("holdout sweep holds a value that is not finite")
    if np.any(np.diff(vin) <= 0):
        raise HoldoutError("holdout sweep input does not rise strictly")
    swing = vout[-1] - vout[0]
    if abs(swing) < vdd / 2:
        raise HoldoutError(f"holdout output moves {swing:.4g} V across the sweep, less than VDD/2")
    target = HOLDOUT_GAIN if swing < 0 else -HOLDOUT_GAIN

    # Take the regenerative zero of Vout - Vin
    difference = vout - vin
    zeros = []
    for root, left, right in _roots(vin, difference):
        slope = (vout[right] - vout[left]) / (vin[right] - vin[left])
        if abs(slope) > 1.0:
            zeros.append(root)
    if len(zeros) != 1:
        raise HoldoutError(f"expected one zero of Vout - Vin with |gain| > 1, found {len(zeros)}")
    vm = zeros[0]

    # Take the gain crossings nearest VM on each side
    centres = vin[1:-1]
    gain = (vout[2:] - vout[:-2]) / (vin[2:] - vin[:-2])
    offset = gain - target
    crossings = [root for root, _, _ in _roots(centres, offset)]
    below = [root for root in crossings if root < vm]
    above = [root for root in crossings if root > vm]
    if len(below) != 1 or len(above) != 1:
        raise HoldoutError(
            f"expected one gain crossing on each side of VM = {vm:.5f} V, found {len(below)} below and {len(above)} above"
        )
    return {"vm": float(vm), "vil": float(below[0]), "vih": float(above[0]), "sense": "inverting" if swing < 0 else "non-inverting"}


def check_sweep(vin, vdd, where):
    """Fail a holdout sweep that misses a rail or strays from the holdout step."""
    vin = np.asarray(vin, dtype=float)
    if vin.size < 2:
        raise HoldoutError(f"{where}: holdout sweep holds {vin.size} point(s)")

    # Check that the sweep reaches both rails
    if vin[0] > HOLDOUT_STEP_V / 2 or vin[-1] < vdd - HOLDOUT_STEP_V / 2:
        raise HoldoutError(f"{where}: holdout sweep covers {vin[0]:g} to {vin[-1]:g} V only")

    # Check every step, so that a dropped or repeated row fails as well as a wrong step
    steps = np.diff(vin)
    strays = np.abs(steps / HOLDOUT_STEP_V - 1.0)
    worst = int(np.argmax(strays))
    if strays[worst] > ALLOWED_STEP_FRACTION:
        raise HoldoutError(
            f"{where}: holdout step {steps[worst]:.6g} V at {vin[worst]:.6g} V is more than"
            f" {ALLOWED_STEP_FRACTION:.0%} from {HOLDOUT_STEP_V:g} V"
        )


def read_dc(path):
    """Read a dc.json and fail on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise HoldoutError(f"{path} does not exist")
    data = read_json(path, HoldoutError, "a dc result")
    try:
        for name, pin in data["pins"].items():
            for vector in pin["vectors"]:
                # Check the side vector, which keys each result to its sweep
                if not isinstance(vector["side"], dict):
                    raise HoldoutError(f"{path}: pin {name} has a side vector that is not a table")
                for figure in FIGURES:
                    if not is_level(vector[figure]):
                        raise ValueError(f"{figure} of pin {name} is {vector[figure]!r}, not a finite number")
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise HoldoutError(f"{path}: not a dc result ({error})") from error
    return data


def read_liberty_levels(path, cell):
    """Read the vil and vih that a cell's Liberty gives each input."""
    from ..liberty import LibertyError, parse_file
    from ..liberty.tree import unquote

    path = Path(path)
    if not path.is_file():
        raise HoldoutError(f"{path} does not exist")
    try:
        library = parse_file(path)
        group = library.group("cell", cell)
        levels = {}
        for pin in group.groups("pin"):
            # Compare the direction without quotes, which the assembler and the kit write
            if unquote(pin.get("direction", "")) != "input":
                continue
            name = pin.get("input_voltage")
            if name is None:
                raise HoldoutError(f"{path}: pin {pin.name} of {cell} has no input_voltage")
            if pin.name in levels:
                raise HoldoutError(f"{path}: pin {pin.name} of {cell} is given more than once")
            voltage = library.group("input_voltage", unquote(name))
            levels[pin.name] = {figure: float(voltage.attribute(figure)) for figure in ("vil", "vih")}
            for figure, value in levels[pin.name].items():
                if not math.isfinite(value):
                    raise HoldoutError(f"{path}: {figure} of pin {pin.name} of {cell} is not a finite number")
    except (LibertyError, KeyError, ValueError) as error:
        raise HoldoutError(f"{path}: {error}") from error
    if not levels:
        raise HoldoutError(f"{path}: {cell} has no input pin")
    return levels


def judge(pairs):
    """Judge (where, figure, fit, holdout) rows and return every item and the worst."""
    items = []
    for where, figure, fitted, direct in pairs:
        error = abs(fitted - direct)
        allowed = allowance(direct)
        items.append(
            {
                "pin": where,
                "figure": figure,
                "fit": fitted,
                "holdout": direct,
                "error_mv": error * 1e3,
                "allowed_mv": allowed * 1e3,
                "passed": error <= allowed,
            }
        )
    if not items:
        raise HoldoutError("nothing to judge")
    worst = max(items, key=lambda item: item["error_mv"] / item["allowed_mv"])
    return items, worst


def run_holdout(project, runner, cell, corner, dc_path, liberty_path, run_dir):
    """Sweep every pin and side vector at 0.1 mV and judge the fit and the Liberty."""
    dc = read_dc(dc_path)
    if dc.get("cell") != cell.name or dc.get("corner") != corner.name:
        raise HoldoutError(f"{dc_path} holds {dc.get('cell')} at {dc.get('corner')}, not {cell.name} at {corner.name}")
    liberty = read_liberty_levels(liberty_path, cell.name)
    vdd = corner.vdd
    pairs, direct_by_pin, core_seconds = [], {}, 0.0

    for pin in cell.inputs:
        if pin.name not in dc["pins"] or pin.name not in liberty:
            raise HoldoutError(f"{cell.name} pin {pin.name} is missing from dc.json or the Liberty")
        print(f"holdout: {cell.name} {corner.name} pin {pin.name}", file=sys.stderr)
        outputs = [output.name for output in cell.outputs]
        if len(outputs) != 1:
            raise HoldoutError(f"{cell.name}: the holdout drives one output, found {len(outputs)}")

        # Sweep each side vector directly
        analyses, files = [], []
        for index, vector in enumerate(pin.side):
            analyses += side_alters(cell, pin, vector, vdd)
            analyses.append(f"dc V{pin.name} 0 {vdd + HOLDOUT_STEP_V / 2:.12g} {HOLDOUT_STEP_V:.12g}")
            analyses.append(f"wrdata holdout{index}.txt v({node(outputs[0])})")
            files.append(f"holdout{index}.txt")
        text = render_pin("holdout.sp", project, cell, corner, pin, analyses="\n".join(analyses))
        result = runner.run(text, Path(run_dir) / pin.name, files, deck_name=f"{pin.name}_holdout.sp")
        core_seconds += result.core_seconds

        # Compare the fit of each vector
        fitted_vectors = {json.dumps(vector["side"], sort_keys=True): vector for vector in dc["pins"][pin.name]["vectors"]}
        direct_vectors = []
        for index, vector in enumerate(pin.side):
            vin, vout = read_columns(result.outputs[files[index]], files[index])
            check_sweep(vin, vdd, f"{cell.name} {pin.name}")
            direct = direct_levels(vin, vout, vdd)
            key = json.dumps(vector, sort_keys=True)
            if key not in fitted_vectors:
                raise HoldoutError(f"{dc_path}: pin {pin.name} has no result for side vector {{{side_text(vector)}}}")
            where = side_label(pin.name, vector)
            for figure in FIGURES:
                pairs.append((where, figure, float(fitted_vectors[key][figure]), direct[figure]))
            direct_vectors.append({"side": vector, **direct})
        direct_by_pin[pin.name] = direct_vectors

        # Compare the Liberty's worst values
        least_vil = min(vector["vil"] for vector in direct_vectors)
        greatest_vih = max(vector["vih"] for vector in direct_vectors)
        pairs.append((f"{pin.name} liberty", "vil", liberty[pin.name]["vil"], least_vil))
        pairs.append((f"{pin.name} liberty", "vih", liberty[pin.name]["vih"], greatest_vih))

    items, worst = judge(pairs)
    return {
        "cell": cell.name,
        "corner": corner.name,
        "step_v": HOLDOUT_STEP_V,
        "holdout": direct_by_pin,
        "items": items,
        "worst": worst,
        "passed": all(item["passed"] for item in items),
        "core_seconds": round(core_seconds, 2),
    }

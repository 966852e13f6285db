"""Synthetic transfer curves and a stand-in runner"""

import math
import os
import shutil
from pathlib import Path

import numpy as np

VDD = 1.8
CENTRE = 0.8
WIDTH = 0.06

# A grid and output quantum whose sums and differences are exact in binary
DYADIC_STEP_V = 2.0**-13
DYADIC_QUANTUM_V = 2.0**-40


def logistic(value):
    return 1.0 / (1.0 + np.exp(-value))


def inverting(vin, centre=CENTRE, width=WIDTH, vdd=VDD):
    """An inverter-like curve whose gain is -vdd/width * s * (1 - s)."""
    return vdd * (1.0 - logistic((np.asarray(vin) - centre) / width))


def unity_points(centre=CENTRE, width=WIDTH, vdd=VDD):
    """Return the closed-form gain = -1 points of the logistic curve.

    The gain is -1 where s (1 - s) = width / vdd, so s = (1 -+ sqrt(1 - 4 width / vdd)) / 2
    and Vin = centre + width ln(s / (1 - s)).
    """
    root = math.sqrt(1.0 - 4.0 * width / vdd)
    low, high = (1.0 - root) / 2.0, (1.0 + root) / 2.0
    # Vout falls as s rises, so the low input has the high s
    return centre - width * math.log(high / low), centre + width * math.log(high / low)


def buffer_meeting_rails(vin, centre=0.807, width=0.05, vdd=VDD):
    """A non-inverting curve scaled so that Vout = Vin at both rails (review R2)."""
    raw = logistic((np.asarray(vin) - centre) / width)
    low, high = logistic((0.0 - centre) / width), logistic((vdd - centre) / width)
    return vdd * (raw - low) / (high - low)


def answer_lines(lines, levels, curve, calls):
    """Answer dc and wrdata lines from a curve, as ngspice would, and return the files.

    Each source's level comes from its element line, as ngspice does, until an
    alter moves it. levels maps upper-case source names to volts and is updated.
    """
    files = {}
    sweep = swept = None
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0].upper().startswith("V") and words[2] == "0":
            levels[words[0][1:].upper()] = float(words[3])
        elif words[:1] == ["alter"]:
            levels[words[1][1:].upper()] = float(words[-1])
        elif words[:1] == ["dc"]:
            swept = words[1][1:].upper()
            start, stop, step = (float(word) for word in words[2:5])
            count = int(math.floor((stop - start) / step + 1e-9)) + 1 if step > 0 else 1
            sweep = start + step * np.arange(max(count, 1))
        elif words[:1] == ["wrdata"]:
            # Hand the curve every other source's level, the swept one left out
            side = {name: level for name, level in levels.items() if name != swept}
            vout = curve(sweep, side, calls)
            files[words[1]] = "\n".join(f"{x:.12e} {y:.12e}" for x, y in zip(sweep, vout)) + "\n"
    return files


class FakeRunner:
    """Answer the holdout's batch decks from a Python curve, without ngspice."""

    version = "ngspice-fake"
    version_line = "ngspice-fake"

    def __init__(self, curve):
        self.curve = curve
        self.calls = 0
        self.decks = []

    def run(self, deck_text, run_dir, outputs, deck_name="deck.sp"):
        from unfurl_margins.spice.runner import RunResult

        self.calls += 1
        self.decks.append(deck_text)
        files = answer_lines(deck_text.splitlines(), {}, self.curve, self.calls)
        missing = [name for name in outputs if name not in files]
        assert not missing, f"deck wrote no {missing}"
        Path(run_dir).mkdir(parents=True, exist_ok=True)
        return RunResult(Path(run_dir) / deck_name, {name: files[name] for name in outputs}, "", False, 0.0)


class FakeSessions:
    """Answer the bench's session steps from a Python curve, without ngspice.

    The circuit's element lines set each source's level, and an alter holds
    until the next one moves it, as in an ngspice session. `calls` counts steps.
    """

    version = "ngspice-fake"
    version_line = "ngspice-fake"

    def __init__(self, curve):
        self.curve = curve
        self.calls = 0
        self.decks = []
        self.circuits = []

    def open(self, circuit_text, run_dir, deck_name, settings):
        self.circuits.append(circuit_text)
        return FakeSession(self, circuit_text, Path(run_dir), deck_name)


class FakeSession:
    def __init__(self, sessions, circuit_text, run_dir, deck_name):
        self.sessions = sessions
        self.run_dir = run_dir
        self.core_seconds = 0.0
        self.levels = {}
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / deck_name).write_text(circuit_text)
        answer_lines(circuit_text.splitlines(), self.levels, sessions.curve, sessions.calls)

    def run(self, commands, outputs, label):
        self.sessions.calls += 1
        self.sessions.decks.append("\n".join(commands))
        files = answer_lines(commands, self.levels, self.sessions.curve, self.sessions.calls)
        missing = [name for name in outputs if name not in files]
        assert not missing, f"step wrote no {missing}"
        return {name: files[name] for name in outputs}

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        return False


def sample_text(vin, vout):
    return "\n".join(f"{x:.12e} {y:.12e}" for x, y in zip(vin, vout)) + "\n"


def dyadic_grid(vdd=VDD):
    """Return a sweep from 0 to vdd at 2**-13 V (0.122 mV), every sample exact in binary."""
    return np.arange(math.floor(vdd / DYADIC_STEP_V) + 1) * DYADIC_STEP_V


def on_quantum(values):
    """Round values to whole multiples of 2**-40 V, so that differences of them are exact."""
    return np.round(np.asarray(values, dtype=float) / DYADIC_QUANTUM_V) * DYADIC_QUANTUM_V


def centred_gains(vin, vout):
    """Return the centred-difference gain at each inner sample, as the holdout takes it."""
    return (vout[2:] - vout[:-2]) / (vin[2:] - vin[:-2])


def pin_unity_gain(vin, vout, index, sign=-1.0):
    """Move vout[index + 1] so that the centred gain at vin[index] is exactly sign * 1.

    vin must be a dyadic grid and vout on the quantum, so that no step rounds.
    """
    pinned = np.array(vout, dtype=float)
    pinned[index + 1] = pinned[index - 1] + sign * (vin[index + 1] - vin[index - 1])
    return pinned


def shouldered_inverter(vin, index, depth=1.0, width=0.005, vdd=VDD):
    """An inverter with a small early step on vin[index], on the quantum.

    The step's height is solved so that the centred gain at vin[index] is -depth to
    rounding. The gain has its local extreme there, so depth 1 touches gain = -1.
    """
    centre = vin[index]
    main = inverting(vin, vdd=1.0)
    step = 1.0 - logistic((np.asarray(vin) - centre) / width)

    # Solve the gain, which is linear in the height, at the step's centre
    main_gain = centred_gains(vin, main)[index - 1]
    step_gain = centred_gains(vin, step)[index - 1]
    height = (-depth - vdd * main_gain) / (step_gain - main_gain)
    return on_quantum((vdd - height) * main + height * step)


def buffer_unity_points(centre=0.807, width=0.05, vdd=VDD):
    """Return the closed-form gain = +1 points of buffer_meeting_rails.

    The gain is vdd / (high - low) * s (1 - s) / width, so it is +1 where
    s (1 - s) = width (high - low) / vdd.
    """
    low, high = logistic((0.0 - centre) / width), logistic((vdd - centre) / width)
    root = math.sqrt(1.0 - 4.0 * width * (high - low) / vdd)
    below, above = (1.0 - root) / 2.0, (1.0 + root) / 2.0
    return centre + width * math.log(below / above), centre + width * math.log(above / below)


def write_library(path, corner, vdd, cells, quote_direction=True):
    """Write a small Liberty file with the project's writer.

    cells maps each cell name to {"inputs": {pin: (vil, vih)}, "outputs": {pin: (vol, voh)}};
    a level given as None leaves that pin without its voltage group.
    """
    from unfurl_margins.liberty import Attribute, Group, write_file

    def quoted(text):
        return f'"{text}"'

    def direction(text):
        return quoted(text) if quote_direction else text

    library = Group("library", [quoted(f"synthetic__{corner}")], [])
    library.items.append(Attribute("voltage_unit", quoted("1V")))
    library.items.append(Attribute("default_operating_conditions", quoted(corner)))
    for cell_name, pins in cells.items():
        cell = Group("cell", [quoted(cell_name)], [])

        # Add each input with its vil and vih
        for pin_name, levels in pins.get("inputs", {}).items():
            items = [Attribute("direction", direction("input"))]
            if levels is not None:
                voltage_name = f"{cell_name}__{pin_name}"
                items.append(Attribute("input_voltage", quoted(voltage_name)))
                library.items.append(
                    Group(
                        "input_voltage",
                        [quoted(voltage_name)],
                        [
                            Attribute("vil", f"{levels[0]:.6f}"),
                            Attribute("vih", f"{levels[1]:.6f}"),
                            Attribute("vimin", "0"),
                            Attribute("vimax", f"{vdd:g}"),
                        ],
                    )
                )
            cell.items.append(Group("pin", [quoted(pin_name)], items))

        # Add each output with its vol and voh
        for pin_name, levels in pins.get("outputs", {}).items():
            items = [Attribute("direction", direction("output"))]
            if levels is not None:
                voltage_name = f"{cell_name}__{pin_name}"
                items.append(Attribute("output_voltage", quoted(voltage_name)))
                library.items.append(
                    Group(
                        "output_voltage",
                        [quoted(voltage_name)],
                        [
                            Attribute("vol", f"{levels[0]:.6f}"),
                            Attribute("voh", f"{levels[1]:.6f}"),
                            Attribute("vomin", "0"),
                            Attribute("vomax", f"{vdd:g}"),
                        ],
                    )
                )
            cell.items.append(Group("pin", [quoted(pin_name)], items))
        library.items.append(cell)
    write_file(library, path)
    return Path(path)


def square_law_inverter(vin, devices):
    """Return the square-law transfer curve of an inverter, channel-length modulation ignored.

    Each output solves the equality of the two device currents in their regions.
    At VM both devices are saturated over a range of outputs, so the curve is
    vertical there and a sample exactly on VM is refused.
    """
    from scipy.optimize import brentq

    from unfurl_margins.analytic.squarelaw import vm

    kn, kp, vtn, vtp, vdd = devices.kn, devices.kp, devices.vtn, devices.vtp, devices.vdd

    def pull_down(level, vout):
        drive = level - vtn
        if drive <= 0.0:
            return 0.0
        return kn * (drive * vout - vout**2 / 2.0) if vout < drive else kn / 2.0 * drive**2

    def pull_up(level, vout):
        drive, drop = vdd - level - vtp, vdd - vout
        if drive <= 0.0:
            return 0.0
        return kp * (drive * drop - drop**2 / 2.0) if drop < drive else kp / 2.0 * drive**2

    outputs = []
    for level in np.atleast_1d(np.asarray(vin, dtype=float)):
        if level <= vtn:
            outputs.append(vdd)
        elif level >= vdd - vtp:
            outputs.append(0.0)
        else:
            if level == vm(devices):
                raise ValueError(f"{level!r} V lies on VM, where the square-law curve is vertical")
            balance = lambda vout: pull_down(level, vout) - pull_up(level, vout)
            outputs.append(brentq(balance, 0.0, vdd, xtol=1e-15, rtol=4 * np.finfo(float).eps))
    return np.array(outputs)


def stub_root(tmp_path, cases, netlists):
    """Make a project root with the checkout's corners, a case cell list and stub netlists."""
    root = tmp_path / "project"
    (root / "config").mkdir(parents=True)
    (root / "netlists").mkdir()
    shutil.copy(Path(__file__).resolve().parents[1] / "config" / "corners.toml", root / "config")
    shutil.copy(Path(cases) / "cells.toml", root / "config")
    for name in netlists:
        shutil.copy(Path(cases) / name, root / "netlists")
    return root


def kit_liberty(name):
    """Return the path of a shipped hd Liberty file, failing when it is absent."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's Liberty files cannot be read"
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / name
    assert path.is_file(), f"{path} is missing"
    return path


def tables(text):
    """Return the rows of each Markdown table under its heading, without the head and rule."""
    found, heading = {}, None
    for line in text.splitlines():
        if line.startswith("#"):
            heading = line.lstrip("# ")
        elif line.startswith("|") and not line.startswith("|---"):
            found.setdefault(heading, []).append([cell.strip() for cell in line.strip("|").split("|")])
    return {name: rows[1:] for name, rows in found.items()}

"""DC transfer bench"""

import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

from ..cells.catalogue import side_phrase
from ..spice.deck import node, read_columns, render_pin, side_alters
from ..spice.runner import SimulationError
from . import extract

# Coarse grid of the fit; the offset keeps fit points off the 0.1 mV holdout grid
COARSE_DIVISIONS = 180
COARSE_OFFSET = 0.0371

# Refinement by count, not by time
WINDOW_STEPS = 4
REFINE_FACTOR = 10
REFINE_PASSES = 4
CONVERGED_V = 0.02e-3

# A fresh offset for each refinement pass, as a share of that pass's step
PASS_OFFSETS = (0.0613, 0.0829, 0.0457, 0.0719)

ROOTS = ("vil", "vm", "vih")


class BenchError(RuntimeError):
    """A pin whose levels the bench could not find."""


def has_converged(previous, found):
    """Tell whether a refined root moved by less than 0.02 mV."""
    return abs(found - previous) < CONVERGED_V


def settings():
    """Return the bench's constants, which the session cache key carries."""
    return {
        "coarse_divisions": COARSE_DIVISIONS,
        "coarse_offset": COARSE_OFFSET,
        "window_steps": WINDOW_STEPS,
        "refine_factor": REFINE_FACTOR,
        "refine_passes": REFINE_PASSES,
        "converged_v": CONVERGED_V,
        "pass_offsets": list(PASS_OFFSETS),
    }


def _sweep(source, start, stop, step, output, file_name):
    return [
        f"dc {source} {start:.12g} {stop:.12g} {step:.12g}",
        f"wrdata {file_name} v({node(output)})",
    ]


def output_pin(cell):
    """Return the single output that every input drives."""
    outputs = cell.outputs
    if len(outputs) != 1:
        raise BenchError(f"{cell.name}: the DC bench drives one output, found {len(outputs)}")
    return outputs[0]


def window_grid(centre, step, offset, vdd):
    """Return start, stop and step of a refinement window around a root."""
    finer = step / REFINE_FACTOR
    start = (int((centre - WINDOW_STEPS * step) // finer) + offset) * finer
    stop = centre + WINDOW_STEPS * step
    return max(start, offset * finer), min(stop, vdd), finer


class PinBench:
    """The sweeps of one input pin under each of its side vectors, in one session."""

    def __init__(self, project, sessions, cell, corner, pin, run_dir):
        self.project = project
        self.sessions = sessions
        self.cell = cell
        self.corner = corner
        self.pin = pin
        self.run_dir = Path(run_dir)
        self.output = output_pin(cell)
        self.source = f"v{node(pin.name)}"
        self.session = None
        self.core_seconds = 0.0
        self.deck = None

    def circuit(self):
        """Render the circuit that the session loads once."""
        return render_pin("dc.sp", self.project, self.cell, self.corner, self.pin)

    def _run(self, commands, outputs, label):
        """Run one step, naming the cell, input and pass when it fails."""
        try:
            return self.session.run(commands, outputs, label)
        except SimulationError as error:
            raise BenchError(f"{self.cell.name} {self.pin.name} at {self.corner.name}: {label}: {error}") from error

    def coarse(self):
        """Run the rails and the coarse sweep of every side vector."""
        vdd = self.corner.vdd
        step = vdd / COARSE_DIVISIONS
        source = self.source
        analyses, outputs = [], []
        for index, vector in enumerate(self.pin.side):
            analyses += side_alters(self.cell, self.pin, vector, vdd)
            analyses += _sweep(source, 0.0, 0.0, 1.0, self.output.name, f"low{index}.txt")
            analyses += _sweep(source, vdd, vdd, 1.0, self.output.name, f"high{index}.txt")
            analyses += _sweep(source, COARSE_OFFSET * step, vdd, step, self.output.name, f"coarse{index}.txt")
            outputs += [f"low{index}.txt", f"high{index}.txt", f"coarse{index}.txt"]
        files = self._run(analyses, outputs, "coarse")

        levels = []
        for index in range(len(self.pin.side)):
            _, low = read_columns(files[f"low{index}.txt"], f"low{index}.txt")
            _, high = read_columns(files[f"high{index}.txt"], f"high{index}.txt")
            vin, vout = read_columns(files[f"coarse{index}.txt"], f"coarse{index}.txt")
            try:
                levels.append(extract.coarse_levels(vin, vout, float(low[0]), float(high[0]), vdd))
            except extract.ExtractionError as error:
                raise BenchError(f"{self._where(index)}: coarse sweep: {error}") from error
        return levels, step

    def refine(self, levels, step):
        """Refine VIL, VM and VIH of every vector until each moves by less than 0.02 mV."""
        vdd = self.corner.vdd
        source = self.source
        current = [{root: getattr(level, root) for root in ROOTS} for level in levels]
        open_roots = {(index, root) for index in range(len(levels)) for root in ROOTS}
        passes = 0
        for pass_index in range(REFINE_PASSES):
            if not open_roots:
                break
            passes += 1
            offset = PASS_OFFSETS[pass_index]
            analyses, outputs, windows = [], [], []
            for index, vector in enumerate(self.pin.side):
                roots = [root for root in ROOTS if (index, root) in open_roots]
                if not roots:
                    continue
                analyses += side_alters(self.cell, self.pin, vector, vdd)
                for root in roots:
                    start, stop, finer = window_grid(current[index][root], step, offset, vdd)
                    name = f"pass{pass_index + 1}_{root}{index}.txt"
                    analyses += _sweep(source, start, stop, finer, self.output.name, name)
                    outputs.append(name)
                    windows.append((index, root, name))
            files = self._run(analyses, outputs, f"pass {pass_index + 1}")

            # Move each root to the window's estimate
            for index, root, name in windows:
                vin, vout = read_columns(files[name], name)
                previous = current[index][root]
                try:
                    if root == "vm":
                        found = extract.refine_switching_point(vin, vout, previous)
                    else:
                        target = extract.gain_target(levels[index].sense)
                        found = extract.refine_gain_crossing(vin, vout, previous, target)
                except extract.ExtractionError as error:
                    raise BenchError(f"{self._where(index)}: {root} pass {pass_index + 1}: {error}") from error
                current[index][root] = found
                if has_converged(previous, found):
                    open_roots.discard((index, root))
            step /= REFINE_FACTOR

        if open_roots:
            moving = ", ".join(f"{root} of vector {index}" for index, root in sorted(open_roots))
            raise BenchError(
                f"{self.cell.name} {self.pin.name} at {self.corner.name}: {moving} still moved"
                f" by 0.02 mV or more after {REFINE_PASSES} passes"
            )
        refined = []
        for level, roots in zip(levels, current):
            refined.append(extract.Levels(level.sense, roots["vm"], roots["vil"], roots["vih"], level.vol, level.voh))
        return refined, passes

    def _where(self, index):
        return f"{self.cell.name} {self.pin.name}{side_phrase(self.pin.side[index])} at {self.corner.name}"

    def open(self):
        """Open the pin's session, which loads the circuit at its first live step."""
        deck_name = f"{self.pin.name}.sp"
        try:
            self.session = self.sessions.open(self.circuit(), self.run_dir, deck_name, settings())
        except SimulationError as error:
            raise BenchError(f"{self.cell.name} {self.pin.name} at {self.corner.name}: load: {error}") from error
        self.deck = self.run_dir / deck_name
        return self.session

    def run(self):
        """Run the pin's session and return the levels of each side vector."""
        with self.open() as session:
            levels, step = self.coarse()
            refined, passes = self.refine(levels, step)
        self.core_seconds = session.core_seconds
        vectors = []
        for vector, level in zip(self.pin.side, refined):
            figures = asdict(level)
            figures.update(nml=level.nml, nmh=level.nmh)
            vectors.append({"side": vector, "output": self.output.name, "passes": passes, **figures})
        return vectors


def pin_values(vectors):
    """Return a pin's Liberty values: the least VIL and the greatest VIH over its vectors."""
    if not vectors:
        raise BenchError("a pin without swept vectors has no Liberty values")
    return {
        "vil": min(vector["vil"] for vector in vectors),
        "vih": max(vector["vih"] for vector in vectors),
    }


def output_values(pins):
    """Return each output's VOL (the greatest) and VOH (the least) over every sweep driving it."""
    outputs = {}
    for pin in pins.values():
        for vector in pin["vectors"]:
            entry = outputs.setdefault(vector["output"], {"vol": vector["vol"], "voh": vector["voh"]})
            entry["vol"] = max(entry["vol"], vector["vol"])
            entry["voh"] = min(entry["voh"], vector["voh"])
    return outputs


def characterise(project, sessions, cell, corner, run_dir):
    """Run the DC bench of every input pin of a cell at a corner."""
    pins = {}
    core_seconds = 0.0
    decks = []
    for pin in cell.inputs:
        print(f"dc: {cell.name} {corner.name} pin {pin.name}: {len(pin.side)} side vector(s)", file=sys.stderr)
        bench = PinBench(project, sessions, cell, corner, pin, Path(run_dir) / pin.name)
        vectors = bench.run()
        pins[pin.name] = {"vectors": vectors, **pin_values(vectors)}
        core_seconds += bench.core_seconds
        decks.append(os.path.relpath(bench.deck, project.root))
    return {
        "cell": cell.name,
        "corner": corner.name,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "process": corner.process,
        "ngspice": sessions.version_line,
        "pins": pins,
        "outputs": output_values(pins),
        "core_seconds": round(core_seconds, 2),
        "decks": decks,
    }


def write_json(data, path):
    """Write a result file under a temporary name, then rename it.

    A figure that is not finite is refused, because JSON has no such number.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(data, indent=2, sort_keys=False, allow_nan=False) + "\n"
    staging = path.with_name(f".{path.name}.partial")
    try:
        staging.write_text(text)
        staging.replace(path)
    except BaseException:
        staging.unlink(missing_ok=True)
        raise

"""Square-law estimate of an own cell's levels"""

import sys
from pathlib import Path

from ..cells.catalogue import side_phrase
from ..dc.bench import output_pin
from ..spice.deck import node, read_columns, render_pin, side_alters
from . import squarelaw

# Gate drives of the two points of each network, as shares of VDD
#
# VDD/2 is the gate drive of both devices at the switching threshold of a
# balanced inverter, and VDD is full drive. The held output gives each device a
# drain voltage of VDD, so both points are in saturation.
DRIVE_FRACTIONS = (0.5, 1.0)


class EstimateError(RuntimeError):
    """A cell whose square-law estimate can't be made."""


class PinEstimate:
    """The device points of one input pin under each of its side vectors, in one batch run."""

    def __init__(self, project, runner, cell, corner, pin, run_dir):
        if not cell.is_own:
            raise EstimateError(f"{cell.name}: the square-law estimate is made for own cells only")
        self.project = project
        self.runner = runner
        self.cell = cell
        self.corner = corner
        self.pin = pin
        self.run_dir = Path(run_dir)
        self.output = output_pin(cell)
        self.held = f"v{node(self.output.name)}"
        self.core_seconds = 0.0

    def drives(self):
        """Return the gate drives of the two points in volts."""
        return [fraction * self.corner.vdd for fraction in DRIVE_FRACTIONS]

    def analyses(self):
        """Return the sweeps of every vector and the files they write."""
        vdd = self.corner.vdd
        source = f"v{node(self.pin.name)}"
        lines, files = [], []
        for index, vector in enumerate(self.pin.side):
            lines += side_alters(self.cell, self.pin, vector, vdd)

            # Hold the output at VDD and drive the pull-down network's gates
            lines.append(f"alter {self.held} dc = {vdd:.6g}")
            for point, drive in enumerate(self.drives()):
                name = f"pull_down{index}_{point}.txt"
                lines += [f"dc {source} {drive:.12g} {drive:.12g} 1", f"wrdata {name} i({self.held})"]
                files.append(name)

            # Hold the output at ground and drive the pull-up network's gates
            lines.append(f"alter {self.held} dc = 0")
            for point, drive in enumerate(self.drives()):
                name = f"pull_up{index}_{point}.txt"
                lines += [f"dc {source} {vdd - drive:.12g} {vdd - drive:.12g} 1", f"wrdata {name} i({self.held})"]
                files.append(name)
        return lines, files

    def render(self):
        """Render the pin's deck."""
        held = f"V{self.output.name} {node(self.output.name)} 0 {self.corner.vdd:.6g}"
        analyses, _ = self.analyses()
        return render_pin(
            "squarelaw.sp", self.project, self.cell, self.corner, self.pin, held=held, analyses="\n".join(analyses)
        )

    def _where(self, vector):
        return f"{self.cell.name} {self.pin.name}{side_phrase(vector)} at {self.corner.name}"

    def _current(self, text, name, expected_input, sign, vector):
        # Read one point and turn the held source's current into the network's
        vin, current = read_columns(text, name)
        if len(vin) != 1 or abs(vin[0] - expected_input) > 1e-9:
            raise EstimateError(f"{self._where(vector)}: {name} holds inputs {list(vin)}, not {expected_input:.6g} V")
        value = sign * float(current[0])
        if not value > 0.0:
            raise EstimateError(
                f"{self._where(vector)}: {name} gives {value:.6g} A into the network, not a current above zero"
            )
        return value

    def run(self):
        """Run the deck and return the device figures and levels of each side vector."""
        _, files = self.analyses()
        deck_name = f"{self.pin.name}_squarelaw.sp"
        result = self.runner.run(self.render(), self.run_dir, files, deck_name=deck_name)
        self.core_seconds = result.core_seconds
        vdd = self.corner.vdd

        vectors = []
        for index, vector in enumerate(self.pin.side):
            # The held source delivers the pull-down current and takes in the pull-up current
            networks = {}
            for network, sign in (("pull_down", -1.0), ("pull_up", 1.0)):
                points = []
                for point, drive in enumerate(self.drives()):
                    name = f"{network}{index}_{point}.txt"
                    expected_input = drive if network == "pull_down" else vdd - drive
                    points.append((drive, self._current(result.outputs[name], name, expected_input, sign, vector)))
                try:
                    k, vt = squarelaw.fit_device(*points)
                except squarelaw.AnalyticError as error:
                    raise EstimateError(f"{self._where(vector)}: {network}: {error}") from error
                networks[network] = {"points": [list(point) for point in points], "k": k, "vt": vt}

            # Solve the square-law levels, or say why the square law has none
            entry = {"side": vector, "output": self.output.name, **networks}
            try:
                devices = squarelaw.Devices(
                    networks["pull_down"]["k"], networks["pull_up"]["k"],
                    networks["pull_down"]["vt"], networks["pull_up"]["vt"], vdd,
                )
            except squarelaw.AnalyticError as error:
                entry["levels"] = None
                entry["reason"] = f"the square law of an enhancement device does not hold at these drives, as {error}"
            else:
                # Fail on devices that the solver takes but can't solve, which would be its own fault
                try:
                    entry["levels"] = squarelaw.levels(devices)
                except squarelaw.AnalyticError as error:
                    raise EstimateError(f"{self._where(vector)}: {error}") from error
            vectors.append(entry)
        return vectors


def estimate(project, runner, cell, corner, run_dir):
    """Make the square-law estimate of every input pin of an own cell at a corner."""
    pins = {}
    core_seconds = 0.0
    for pin in cell.inputs:
        print(f"squarelaw: {cell.name} {corner.name} pin {pin.name}: {len(pin.side)} side vector(s)", file=sys.stderr)
        pin_estimate = PinEstimate(project, runner, cell, corner, pin, Path(run_dir) / pin.name)
        pins[pin.name] = {"vectors": pin_estimate.run()}
        core_seconds += pin_estimate.core_seconds
    return {
        "cell": cell.name,
        "corner": corner.name,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "process": corner.process,
        "ngspice": runner.version_line,
        "drive_fractions": list(DRIVE_FRACTIONS),
        "pins": pins,
        "core_seconds": round(core_seconds, 2),
    }


def summary_lines(result):
    """Return one printed line for each pin and side vector of an estimate."""
    lines = []
    for pin, entry in result["pins"].items():
        for vector in entry["vectors"]:
            side = side_phrase(vector["side"])
            down, up = vector["pull_down"], vector["pull_up"]
            devices = (
                f"kn {down['k'] * 1e6:.1f} uA/V^2, VTn {down['vt'] * 1e3:.1f} mV,"
                f" kp {up['k'] * 1e6:.1f} uA/V^2, VTp {-up['vt'] * 1e3:.1f} mV"
            )
            if vector["levels"] is None:
                figures = f"no estimate, {vector['reason']}"
            else:
                figures = ", ".join(f"{name.upper()} {vector['levels'][name] * 1e3:.1f} mV" for name in ("vm", "vil", "vih"))
            lines.append(f"{result['corner']}/{result['cell']} {pin}{side}: {devices}; {figures}")
    return lines

"""Pin capacitance bench"""

import ast
import operator
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import epsilon_0

from unfurl_margins.cells.catalogue import CatalogueError, Cell, Pin, Project, model_library
from unfurl_margins.liberty import parse_file, read_header
from unfurl_margins.spice.deck import read_columns
from unfurl_margins.spice.measure import Thresholds, transition
from unfurl_margins.spice.runner import Runner, RunResult, SimulationError
from unfurl_margins.tran import capacitance
from unfurl_margins.tran.capacitance import (
    RAMP_SLEW,
    CapacitanceError,
    Ramp,
    charge,
    edge_capacitance,
    measure_capacitance,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "capacitance"
MEASURE_CASES = Path(__file__).resolve().parent / "cases" / "measure"
CORNER = "tt_025C_1v80"
VDD = 1.8

PICOSECOND = 1e-12
FEMTOFARAD = 1e-15

# Capacitor of the synthetic runs, and the ramp time over which its current flows
SYNTHETIC_CAPACITANCE = 2e-15
SYNTHETIC_RAMP = Ramp("rise", 0.0, VDD, 50e-12, 200e-12, 1.25e-9)

# Band of the simulated inv_svt_r2 capacitance around the hand value; a factor of 2 either way leaves it
HAND_BAND = (0.7, 1.4)

# Files of the kit's combined models that the hand calculation reads, under libs.tech/combined
TT_SECTION = "tt"
FET_PARAMETERS = Path("continuous") / "parameters_fet_tt.spice"
GLOBAL_PARAMETERS = Path("continuous") / "models_global.spice"
FET_MODELS = Path("continuous") / "models_fet.spice"

# Liberty gives capacitance in its capacitive_load_unit
LOAD_UNITS = {"ff": 1e-15, "pf": 1e-12}


@pytest.fixture(scope="module")
def project():
    return Project.load(ROOT)


def edge_ramp(edge):
    """Return the synthetic ramp of either edge."""
    start_level, end_level = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    return Ramp(edge, start_level, end_level, SYNTHETIC_RAMP.lead, SYNTHETIC_RAMP.time, SYNTHETIC_RAMP.stop)


def triangle_run(ramp, capacitance=SYNTHETIC_CAPACITANCE, vdd=VDD, scale=1.0, output_offset=0.0):
    """Write the file of a run that charges a capacitor, as wrdata would.

    The current into the pin ramps in a straight line from zero to its peak at
    mid-ramp and back to zero at the ramp's end, so the charge is
    peak * ramp.time / 2. The peak makes that capacitance * VDD. The pin follows
    the capacitor's voltage, and the output moves from the pin's end level to its
    start level during the ramp. scale multiplies the current alone, and
    output_offset moves the output after the ramp away from its final rail,
    towards the other.
    """
    sign = 1.0 if ramp.edge == "rise" else -1.0
    middle = ramp.lead + ramp.time / 2
    end = ramp.lead + ramp.time
    time = np.unique(
        np.concatenate(
            [
                np.linspace(0.0, ramp.lead, 6),
                np.linspace(ramp.lead, middle, 17),
                np.linspace(middle, end, 29),
                np.linspace(end, ramp.stop, 40),
            ]
        )
    )

    # Ramp the current up and down
    peak = 2 * capacitance * vdd / ramp.time
    shape = np.interp(time, [0.0, ramp.lead, middle, end, ramp.stop], [0.0, 0.0, 1.0, 0.0, 0.0])
    into_pin = sign * peak * shape

    # Charge the capacitor, landing the pin on its end level exactly
    collected = np.concatenate([[0.0], np.cumsum(np.diff(time) * (into_pin[1:] + into_pin[:-1]) / 2)])
    progress = collected / collected[-1]
    pin = ramp.start_level + (ramp.end_level - ramp.start_level) * progress
    output = ramp.end_level + (ramp.start_level - ramp.end_level) * progress
    output = np.where(time > end, output + sign * output_offset, output)

    # Write ngspice's source current, which flows from + through the source
    rows = zip(time, -scale * into_pin, output, pin)
    return "".join(f" {t:.12e}  {i:.12e}  {y:.12e}  {a:.12e} \n" for t, i, y, a in rows)


# Ramp timing


@pytest.mark.parametrize(
    "header, edge, expected_ps",
    [
        # 10 to 90 percent in 100 ps gives 100 / 0.8 ps from rail to rail
        ("split_slew.lib", "rise", 125.0),
        # 20 to 80 percent in 100 ps gives 100 / 0.6 ps
        ("split_slew.lib", "fall", 100.0 / 0.6),
        # A derate of 0.5 halves the ramp
        ("half_derate.lib", "rise", 50.0 / 0.6),
        ("half_derate.lib", "fall", 50.0 / 0.6),
    ],
)
def test_ramp_spans_the_slew_thresholds(header, edge, expected_ps):
    thresholds = Thresholds.from_header(read_header(MEASURE_CASES / header))
    ramp = capacitance.ramp(thresholds, edge, VDD)
    print(f"cap: {header} {edge} ramp {ramp.time / PICOSECOND:.4f} ps, stop {ramp.stop / PICOSECOND:.4f} ps")
    assert ramp.time == pytest.approx(expected_ps * PICOSECOND, rel=1e-12)
    assert ramp.stop == pytest.approx(capacitance.RAMP_LEAD + ramp.time + capacitance.SETTLE_TIME, rel=1e-12)
    assert (ramp.start_level, ramp.end_level) == ((0.0, VDD) if edge == "rise" else (VDD, 0.0))


# Charge of synthetic runs


@pytest.mark.parametrize("edge, sign", [("rise", 1.0), ("fall", -1.0)])
def test_charge_of_a_triangle_current(edge, sign):
    # Peak 2 * 2 fF * 1.8 V / 200 ps = 36 uA, charge 36 uA * 200 ps / 2 = 3.6 fC, and 3.6 fC / 1.8 V = 2 fF
    ramp = edge_ramp(edge)
    time, source_current, _, _ = read_columns(triangle_run(ramp), "probe.txt", columns=4)
    delivered = charge(time, -source_current)
    print(f"cap: synthetic {edge} delivers {delivered / FEMTOFARAD:.9f} fC")
    assert delivered == pytest.approx(sign * 3.6e-15, rel=1e-9)

    measured = edge_capacitance(triangle_run(ramp), "probe.txt", ramp, VDD, "probe")
    assert measured == pytest.approx(2e-15, rel=1e-9)


def test_charge_of_hand_samples():
    # Trapezoids of 1 ps: (0 + 2) / 2 + (2 + 4) / 2 + (4 + 0) / 2 = 6 uA ps = 6 aC
    time = np.array([0.0, 1.0, 2.0, 3.0]) * PICOSECOND
    current = np.array([0.0, 2.0, 4.0, 0.0]) * 1e-6
    assert charge(time, current) == pytest.approx(6e-18, rel=1e-12)
    assert charge(time, -current) == pytest.approx(-6e-18, rel=1e-12)


@pytest.mark.parametrize(
    "edge, scale, message",
    [
        ("rise", -1.0, r"takes -3\.6e-15 C, the wrong sign for a rise"),
        ("rise", 0.0, r"takes no charge"),
        ("fall", -1.0, r"takes 3\.6e-15 C, the wrong sign for a fall"),
        ("fall", 0.0, r"takes no charge"),
    ],
    ids=["rise below zero", "rise zero", "fall above zero", "fall zero"],
)
def test_charge_of_the_wrong_sign_is_refused(edge, scale, message):
    ramp = edge_ramp(edge)
    text = triangle_run(ramp, scale=scale)
    print(f"cap: synthetic {edge} with its current scaled by {scale}")
    with pytest.raises(CapacitanceError, match=rf"^probe: the pin {message}$"):
        edge_capacitance(text, "probe.txt", ramp, VDD, "probe")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("share, settled", [(0.0099, True), (0.0101, False)])
def test_settle_limit(edge, share, settled):
    ramp = edge_ramp(edge)
    text = triangle_run(ramp, output_offset=share * VDD)
    print(f"cap: synthetic {edge} output ends {share:.2%} of VDD from its rail")
    if settled:
        assert edge_capacitance(text, "probe.txt", ramp, VDD, "probe") == pytest.approx(2e-15, rel=1e-9)
        return
    with pytest.raises(CapacitanceError, match=r"not within 1% of VDD of its final rail at .* V, so the run has not settled"):
        edge_capacitance(text, "probe.txt", ramp, VDD, "probe")


@pytest.mark.parametrize("edge, rail", [("rise", 0.0), ("fall", VDD)])
def test_output_that_stays_at_its_first_rail_is_refused(edge, rail):
    print(f"cap: synthetic {edge} whose output stays at its first rail")
    ramp = edge_ramp(edge)
    text = triangle_run(ramp, output_offset=VDD)
    with pytest.raises(CapacitanceError, match=rf"of its final rail at {rail:g} V, so the run has not settled"):
        edge_capacitance(text, "probe.txt", ramp, VDD, "probe")


def refused_file(change):
    """Apply a change to the rows of a synthetic rise and return its text."""
    rows = [line.split() for line in triangle_run(SYNTHETIC_RAMP).splitlines()]
    rows = change(rows)
    return "".join(" ".join(row) + "\n" for row in rows)


def set_cell(rows, index, column, value):
    rows[index][column] = value
    return rows


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda rows: rows[:-1], r"the run ends at 1\.2\d*e-09 s, before its stop time of 1\.25e-09 s"),
        (lambda rows: rows[1:], r"the run starts at 1e-11 s, not at 0 s"),
        (lambda rows: set_cell(rows, 2, 0, rows[1][0]), r"time does not rise strictly, 1e-11 s is followed by 1e-11 s"),
        (lambda rows: set_cell(rows, 0, 2, "0.9"), r"the output starts at 0\.9 V, not within 1% of VDD of a rail"),
        (lambda rows: set_cell(rows, -1, 3, "1.7"), r"the pin runs from 0 V to 1\.7 V, not from 0 V to 1\.8 V as a rise does"),
    ],
    ids=["short of its stop time", "late start", "repeated time", "output off a rail", "pin short of its level"],
)
def test_malformed_run_is_refused(change, message):
    print(f"cap: synthetic rise refused with {message}")
    with pytest.raises(CapacitanceError, match=rf"^probe: {message}$"):
        edge_capacitance(refused_file(change), "probe.txt", SYNTHETIC_RAMP, VDD, "probe")


# Largest distance from a rail that a run's first sample may have
START_ALLOWANCE = capacitance.SETTLE_SHARE * VDD


def started_off(edge, column, level):
    """Return the text of a synthetic run whose first sample of one column is moved to a level.

    The level is written in full, as the 12 digits of the other samples would round a level
    exactly at the allowance to one inside it.
    """
    rows = [line.split() for line in triangle_run(edge_ramp(edge)).splitlines()]
    rows[0][capacitance.COLUMNS.index(column)] = repr(level)
    return "".join(" ".join(row) + "\n" for row in rows)


# Starts on the ground rail, where a level exactly 1% of VDD away is a float.
# No float lies exactly 1% of 1.8 V from 1.8 V, so the VDD rail has no case at the limit.
STARTS = {
    "output of a fall at the allowance": ("fall", "output", START_ALLOWANCE, None),
    "output of a fall past the allowance": ("fall", "output", float(np.nextafter(START_ALLOWANCE, 1.0)), r"the output starts at 0\.018 V, not within 1% of VDD of a rail"),
    "pin of a rise at the allowance": ("rise", "pin", START_ALLOWANCE, None),
    "pin of a rise past the allowance": ("rise", "pin", float(np.nextafter(START_ALLOWANCE, 1.0)), r"the pin runs from 0\.018 V to 1\.8 V, not from 0 V to 1\.8 V as a rise does"),
    "pin of a rise below ground at the allowance": ("rise", "pin", -START_ALLOWANCE, None),
    "pin of a rise below ground past the allowance": ("rise", "pin", -float(np.nextafter(START_ALLOWANCE, 1.0)), r"the pin runs from -0\.018 V to 1\.8 V"),
}


@pytest.mark.parametrize("edge, column, level, message", STARTS.values(), ids=STARTS.keys())
def test_start_limit(edge, column, level, message):
    ramp = edge_ramp(edge)
    text = started_off(edge, column, level)
    print(f"cap: synthetic {edge} whose {column} starts at {level!r} V, {abs(level) - START_ALLOWANCE:.3g} V past the allowance")

    # Check the premise that the level sits exactly at the allowance or just past it
    if message is None:
        assert abs(level) == START_ALLOWANCE
        assert edge_capacitance(text, "probe.txt", ramp, VDD, "probe") == pytest.approx(2e-15, rel=1e-9)
        return
    assert abs(level) > START_ALLOWANCE
    with pytest.raises(CapacitanceError, match=rf"^probe: {message}"):
        edge_capacitance(text, "probe.txt", ramp, VDD, "probe")


def test_file_of_the_other_edge_is_refused():
    print("cap: synthetic fall read as a rise")
    text = triangle_run(edge_ramp("fall"))
    with pytest.raises(CapacitanceError, match=r"the pin runs from 1\.8 V to 0 V, not from 0 V to 1\.8 V as a rise does"):
        edge_capacitance(text, "probe.txt", SYNTHETIC_RAMP, VDD, "probe")


def test_cut_file_is_refused():
    print("cap: reading cut_rise.txt")
    text = (CASES / "cut_rise.txt").read_text()
    with pytest.raises(CapacitanceError, match=r"^probe: cut_rise\.txt:6: expected 4 columns, found 2$"):
        edge_capacitance(text, "cut_rise.txt", SYNTHETIC_RAMP, VDD, "probe")


def test_empty_file_is_refused():
    print("cap: reading an empty file")
    with pytest.raises(CapacitanceError, match=r"^probe: A_rise\.txt: no data$"):
        edge_capacitance("", "A_rise.txt", SYNTHETIC_RAMP, VDD, "probe")


# Whole bench on a stand-in runner


class ScriptedRunner:
    """Answer the capacitance deck with file texts given beforehand, as a batch run would."""

    version_line = "ngspice-scripted"

    def __init__(self, files, failure=None):
        self.files = files
        self.failure = failure
        self.decks = []

    def run(self, deck_text, run_dir, outputs, deck_name="deck.sp"):
        run_dir = Path(run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        deck = run_dir / deck_name
        deck.write_text(deck_text)
        self.decks.append(deck_text)

        # Write what the run got to, then fail as the runner would
        for name in outputs:
            if name in self.files:
                (run_dir / name).write_text(self.files[name])
        if self.failure:
            raise SimulationError(f"{deck}: {self.failure}")
        missing = [name for name in outputs if name not in self.files]
        if missing:
            raise SimulationError(f"{deck}: ngspice wrote no {missing[0]}")
        return RunResult(deck, {name: self.files[name] for name in outputs}, "", False, 0.0)


def kit_ramps(project):
    """Return the ramps of both edges at the kit's tt thresholds."""
    thresholds = Thresholds.from_header(read_header(project.corner(CORNER).header_path()))
    return {edge: capacitance.ramp(thresholds, edge, VDD) for edge in ("rise", "fall")}


def synthetic_files(project, **changes):
    """Return both files of inv_svt_r2 pin A, with some replaced by other texts."""
    ramps = kit_ramps(project)
    files = {f"A_{edge}.txt": triangle_run(ramps[edge]) for edge in ("rise", "fall")}
    files.update(changes)
    return files


def measure_inverter(project, runner, tmp_path):
    return measure_capacitance(project, runner, project.cell("inv_svt_r2"), project.corner(CORNER), tmp_path / "cap")


@pytest.mark.kit
def test_bench_reads_each_run(project, tmp_path):
    runner = ScriptedRunner(synthetic_files(project))
    result = measure_inverter(project, runner, tmp_path)
    print(f"cap: scripted inv_svt_r2 gives {result['pins']}")

    figures = result["pins"]["A"]
    assert list(result["pins"]) == ["A"]
    assert figures == {"rise_capacitance": pytest.approx(2e-15, rel=1e-9), "fall_capacitance": pytest.approx(2e-15, rel=1e-9)}
    assert (result["cell"], result["corner"], result["vdd"], result["slew"]) == ("inv_svt_r2", CORNER, VDD, RAMP_SLEW)
    assert result["ngspice"] == "ngspice-scripted"
    assert [(ROOT / deck).resolve() for deck in result["decks"]] == [(tmp_path / "cap" / "cap.sp").resolve()]

    # Check that one deck runs both edges single-threaded at the 1 ps step
    (deck,) = runner.decks
    ramps = kit_ramps(project)
    assert "num_threads=1" in deck
    for edge in ("rise", "fall"):
        assert f"tran 1e-12 {ramps[edge].stop:.12g} 0 1e-12" in deck
        assert f"wrdata A_{edge}.txt i(va) v(y) v(a)" in deck


# Files that replace one run's file, each with the end of the bench's refusal
REPLACEMENTS = {
    "cut fall": ("fall", lambda ramp: (CASES / "cut_rise.txt").read_text(), r"A_fall\.txt:6: expected 4 columns, found 2"),
    "empty rise": ("rise", lambda ramp: "", r"A_rise\.txt: no data"),
    "empty fall": ("fall", lambda ramp: "", r"A_fall\.txt: no data"),
    "fall not settled": (
        "fall",
        lambda ramp: triangle_run(ramp, output_offset=0.02 * VDD),
        r"the output ends at 1\.764 V, not within 1% of VDD of its final rail at 1\.8 V",
    ),
}


@pytest.mark.kit
@pytest.mark.parametrize("edge, replacement, message", REPLACEMENTS.values(), ids=REPLACEMENTS.keys())
def test_bench_refusal_names_cell_pin_edge_and_deck(project, tmp_path, edge, replacement, message):
    print(f"cap: scripted inv_svt_r2 with A_{edge}.txt replaced")
    text = replacement(kit_ramps(project)[edge])
    runner = ScriptedRunner(synthetic_files(project, **{f"A_{edge}.txt": text}))
    deck = re.escape(str(tmp_path / "cap" / "cap.sp"))
    with pytest.raises(CapacitanceError, match=rf"^inv_svt_r2 pin A {edge} at {CORNER} \({deck}, A_{edge}\.txt\): {message}"):
        measure_inverter(project, runner, tmp_path)


def test_missing_kit_fails(project, tmp_path, monkeypatch):
    print("cap: inv_svt_r2 with PDK_ROOT at a folder that holds no kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    runner = ScriptedRunner({})
    with pytest.raises(CatalogueError, match=r"nokit/sky130A does not exist"):
        measure_inverter(project, runner, tmp_path)
    assert runner.decks == []


@pytest.mark.kit
def test_failed_run_names_the_first_run_without_its_file(project, tmp_path):
    print("cap: scripted run that stops before A_fall.txt")
    files = synthetic_files(project)
    del files["A_fall.txt"]
    deck = re.escape(str(tmp_path / "cap" / "cap.sp"))
    with pytest.raises(
        CapacitanceError,
        match=rf"^inv_svt_r2 at {CORNER}: {deck}: ngspice stopped before pin A fall wrote A_fall\.txt: {deck}: ngspice wrote no A_fall\.txt$",
    ):
        measure_inverter(project, ScriptedRunner(files), tmp_path)


@pytest.mark.kit
def test_failure_after_every_file_names_every_run(project, tmp_path):
    print("cap: scripted run that fails after writing every file")
    runner = ScriptedRunner(synthetic_files(project), failure="ngspice reported: Error: unknown parameter")
    with pytest.raises(CapacitanceError, match=r"ngspice failed after every run had written its file \(A rise, A fall\)"):
        measure_inverter(project, runner, tmp_path)


@pytest.mark.kit
def test_failure_ignores_files_of_an_earlier_run(project, tmp_path):
    # Leave the earlier run's file in place, which the bench must clear
    print("cap: scripted run that writes nothing beside an earlier A_rise.txt")
    (tmp_path / "cap").mkdir()
    (tmp_path / "cap" / "A_rise.txt").write_text("earlier")
    runner = ScriptedRunner({}, failure="ngspice exited with 1")
    with pytest.raises(CapacitanceError, match=r"ngspice stopped before pin A rise wrote A_rise\.txt"):
        measure_inverter(project, runner, tmp_path)


def nand2_cell():
    """Return the made-up NAND2 of tests/cases/capacitance, each input sensitised by the other at 1."""
    pins = {
        "A": Pin("A", "input", [{"B": 1}]),
        "B": Pin("B", "input", [{"A": 1}]),
        "Y": Pin("Y", "output", function="!(A&B)"),
    }
    return Cell("nand2_test", "own", "nand2", "1v8", pins)


@pytest.mark.kit
def test_deck_holds_the_other_input_at_its_side_level(project):
    test_project = Project(CASES, project.corners, {})
    ramps = kit_ramps(project)
    deck = capacitance.render_deck(test_project, nand2_cell(), project.corner(CORNER), ramps)
    analyses = deck.split("set numdgt=12\n", 1)[1].split("\nquit\n", 1)[0]
    runs = re.split(r"^\* ", analyses, flags=re.MULTILINE)[1:]
    print(f"cap: nand2_test deck holds {len(runs)} runs")
    assert [run.splitlines()[0] for run in runs] == ["A rise", "A fall", "B rise", "B fall"]
    for run in runs:
        pin, edge = run.splitlines()[0].split()
        other = "b" if pin == "A" else "a"
        start, end = ("0", "1.8") if edge == "rise" else ("1.8", "0")
        ramp = ramps[edge]
        lead, ramp_end = f"{ramp.lead:.12g}", f"{ramp.lead + ramp.time:.12g}"
        assert f"alter @v{pin.lower()}[pwl] = [ 0 {start} {lead} {start} {ramp_end} {end} ]" in run
        assert f"alter @v{other}[pwl] = [ 0 1.8 {lead} 1.8 {ramp_end} 1.8 ]" in run
        assert f"wrdata {pin}_{edge}.txt i(v{pin.lower()}) v(y) v({pin.lower()})" in run


# Kit model files for the hand calculation


def logical_lines(path):
    """Return a SPICE file's lines with continuations joined and comments left out."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")


def parameters(lines):
    """Return the .param assignments of some lines by lower-case name."""
    found = {}
    for line in lines:
        if line.lower().startswith(".param"):
            found.update((name.lower(), value) for name, value in ASSIGNMENT.findall(line[len(".param") :]))
    return found


def section_lines(path, section):
    """Return the lines of one `.lib SECTION` block of the kit's library."""
    lines = logical_lines(path)
    start = lines.index(f".lib {section}")
    return lines[start + 1 : lines.index(f".endl {section}", start)]


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(text, names):
    """Evaluate a SPICE parameter value of numbers, names and + - * /."""
    expression = text.strip().strip("{}'").lower()

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            assert node.id in names, f"{node.id} in {text} is set by none of the files read"
            return evaluate(names[node.id], names)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise AssertionError(f"{text} is not plain arithmetic")

    return value(ast.parse(expression, mode="eval"))


def model_of(lines, device):
    """Return the model that the kit's subcircuit of a device instantiates."""
    inside = False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == device
        elif inside and words[0].lower().startswith("m"):
            return words[5]
    raise AssertionError(f"no subcircuit {device} with a device line")


def picometres(metres):
    return round(metres * 1e12)


def binned_card(lines, model, width, length):
    """Return the name and parameters of the one bin of a model that holds a device's width and length.

    Sizes are compared in whole picometres, so that a length of 0.15 um meets a
    bin edge of 1.5E-7 m exactly.
    """
    found = []
    for line in lines:
        words = line.split()
        if words[0].lower() != ".model" or not words[1].startswith(f"{model}."):
            continue
        card = {name.lower(): value for name, value in ASSIGNMENT.findall(line)}
        lengths = picometres(float(card["lmin"])), picometres(float(card["lmax"]))
        widths = picometres(float(card["wmin"])), picometres(float(card["wmax"]))
        if lengths[0] <= picometres(length) < lengths[1] and widths[0] <= picometres(width) < widths[1]:
            found.append((words[1], card))
    assert len(found) == 1, f"{len(found)} bins of {model} hold W {width} m and L {length} m"
    return found[0]


def hand_capacitance(cell):
    """Add up W L Cox and W (cgso + cgdo) of each device of an own cell at tt, printing each step."""
    combined = model_library().parent

    # Take corner_factor from the tt section of sky130.lib.spice, sw_tox_lv_corner from
    # parameters_fet_tt.spice, and sw_tox_lv_nom, sw_tox_lv_mc and sw_func_tox_lv_ratio
    # from models_global.spice
    names = parameters(section_lines(model_library(), TT_SECTION))
    names.update(parameters(logical_lines(combined / GLOBAL_PARAMETERS)))
    names.update(parameters(logical_lines(combined / FET_PARAMETERS)))
    models = logical_lines(combined / FET_MODELS)

    total = 0.0
    for device in (cell.nfet, cell.pfet):
        width, length = device.w * 1e-6, device.l * 1e-6
        model = model_of(models, device.model)
        name, card = binned_card(models, model, width, length)

        # Read toxe, epsrox, cgso and cgdo of the bin's card in models_fet.spice
        toxe, epsrox, cgso, cgdo = (evaluate(card[key], names) for key in ("toxe", "epsrox", "cgso", "cgdo"))
        oxide = epsrox * epsilon_0 / toxe
        gate = width * length * oxide
        overlap = width * (cgso + cgdo)
        print(
            f"cap: {device.model} bin {name}: toxe {toxe:.4g} m, Cox {oxide * 1e3:.4f} fF/um^2,"
            f" W L Cox {gate / FEMTOFARAD:.4f} fF, cgso {cgso:.4g} F/m, cgdo {cgdo:.4g} F/m,"
            f" W (cgso + cgdo) {overlap / FEMTOFARAD:.4f} fF"
        )
        total += gate + overlap
    return total


# Runs in ngspice


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return Runner(tmp_path_factory.mktemp("cache"))


@pytest.fixture(scope="module")
def inverter_run(project, runner, tmp_path_factory):
    """Measure inv_svt_r2 at tt in ngspice and return the result and its run folder."""
    run_dir = tmp_path_factory.mktemp("inv_svt_r2")
    result = measure_capacitance(project, runner, project.cell("inv_svt_r2"), project.corner(CORNER), run_dir)
    return result, run_dir


@pytest.mark.ngspice
@pytest.mark.kit
def test_inv_svt_r2_against_the_hand_calculation(project, inverter_run):
    # nfet_01v8 W 0.65 um L 0.15 um, bin nshort_model.40 at tt
    #   Cox = epsrox eps0 / toxe = 3.9 * 8.854e-12 F/m / 4.148e-9 m = 8.325e-3 F/m^2
    #   W L Cox = 0.65e-6 m * 0.15e-6 m * 8.325e-3 F/m^2 = 0.8117 fF
    #   W (cgso + cgdo) = 0.65e-6 m * (2.449e-10 + 2.449e-10) F/m = 0.3184 fF
    # pfet_01v8_hvt W 1.30 um L 0.15 um, bin phighvt_model.32 at tt
    #   Cox = 3.9 * 8.854e-12 F/m / 4.23e-9 m = 8.163e-3 F/m^2
    #   W L Cox = 1.30e-6 m * 0.15e-6 m * 8.163e-3 F/m^2 = 1.5919 fF
    #   W (cgso + cgdo) = 1.30e-6 m * (5.932e-11 + 5.932e-11) F/m = 0.1542 fF
    # C = 0.8117 + 0.3184 + 1.5919 + 0.1542 fF = 2.876 fF
    # sw_func_tox_lv_ratio is 1 at tt, so cgso and cgdo are the cards' own figures.
    hand = hand_capacitance(project.cell("inv_svt_r2"))
    result, _ = inverter_run
    figures = result["pins"]["A"]
    low, high = HAND_BAND
    for edge in ("rise", "fall"):
        simulated = figures[f"{edge}_capacitance"]
        print(
            f"cap: inv_svt_r2 A {edge} {simulated / FEMTOFARAD:.4f} fF, hand {hand / FEMTOFARAD:.4f} fF,"
            f" ratio {simulated / hand:.3f}"
        )
        assert low * hand <= simulated <= high * hand


@pytest.mark.ngspice
@pytest.mark.kit
def test_inverter_run_result(project, runner, inverter_run):
    result, run_dir = inverter_run
    assert result["ngspice"] == runner.version_line
    assert result["core_seconds"] > 0
    assert [(ROOT / deck).resolve() for deck in result["decks"]] == [(run_dir / "cap.sp").resolve()]


@pytest.mark.ngspice
@pytest.mark.kit
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_input_ramp_measures_the_slew(project, inverter_run, edge):
    # The kit header's derate and thresholds give back RAMP_SLEW from the pin's own waveform
    _, run_dir = inverter_run
    thresholds = Thresholds.from_header(read_header(project.corner(CORNER).header_path()))
    time, _, _, pin = read_columns((run_dir / f"A_{edge}.txt").read_text(), f"A_{edge}.txt", columns=4)
    measured = transition(time, pin, edge, thresholds, 0.0, VDD)
    print(f"cap: inv_svt_r2 A {edge} input transition {measured / PICOSECOND:.6f} ps")
    assert measured == pytest.approx(RAMP_SLEW, rel=1e-6)


def kit_pin_capacitance(corner, cell, pin):
    """Read a pin's rise and fall capacitance in farads from the kit's Liberty of a corner."""
    path = corner.header_path()
    unit = re.fullmatch(r"([0-9.]+)([a-z]+)", read_header(path).capacitive_load_unit.lower())
    assert unit and unit.group(2) in LOAD_UNITS, f"{path}: capacitive_load_unit is not in fF or pF"
    scale = float(unit.group(1)) * LOAD_UNITS[unit.group(2)]
    group = parse_file(path).group("cell", cell).group("pin", pin)
    return {edge: float(group.attribute(f"{edge}_capacitance")) * scale for edge in ("rise", "fall")}


@pytest.mark.ngspice
@pytest.mark.kit
def test_inv_2_beside_the_kit_figures(project, runner, tmp_path):
    # A printed comparison only; the kit's figures come from another characterisation
    cell, corner = project.cell("sky130_fd_sc_hd__inv_2"), project.corner(CORNER)
    result = measure_capacitance(project, runner, cell, corner, tmp_path / "inv_2")
    kit = kit_pin_capacitance(corner, cell.name, "A")
    for edge in ("rise", "fall"):
        simulated = result["pins"]["A"][f"{edge}_capacitance"]
        print(
            f"cap: inv_2 A {edge} {simulated / FEMTOFARAD:.4f} fF, kit {kit[edge] / FEMTOFARAD:.4f} fF,"
            f" ratio {simulated / kit[edge]:.3f}"
        )
        assert simulated > 0


@pytest.mark.ngspice
@pytest.mark.kit
def test_nand2_measures_each_input_with_the_other_held(project, runner, tmp_path):
    # The output switches only when the other input is held at VDD, so the settle check catches a wrong level
    test_project = Project(CASES, project.corners, {})
    result = measure_capacitance(test_project, runner, nand2_cell(), project.corner(CORNER), tmp_path / "nand2")
    for pin, figures in result["pins"].items():
        print(
            f"cap: nand2_test {pin} rise {figures['rise_capacitance'] / FEMTOFARAD:.4f} fF,"
            f" fall {figures['fall_capacitance'] / FEMTOFARAD:.4f} fF"
        )
    assert sorted(result["pins"]) == ["A", "B"]


@pytest.mark.ngspice
@pytest.mark.kit
def test_nand2_with_the_other_input_low_does_not_settle(project, runner, tmp_path):
    pins = {
        "A": Pin("A", "input", [{"B": 0}]),
        "B": Pin("B", "input", [{"A": 1}]),
        "Y": Pin("Y", "output", function="!(A&B)"),
    }
    test_project = Project(CASES, project.corners, {})
    cell = Cell("nand2_test", "own", "nand2", "1v8", pins)
    with pytest.raises(CapacitanceError, match=r"^nand2_test pin A rise .* of its final rail at 0 V, so the run has not settled"):
        measure_capacitance(test_project, runner, cell, project.corner(CORNER), tmp_path / "nand2")


@pytest.mark.ngspice
@pytest.mark.kit
def test_run_stopped_at_the_ramp_end_does_not_settle(project, runner, tmp_path, monkeypatch):
    # At the end of the fall ramp the unloaded output of inv_svt_r2 is still rising towards VDD
    monkeypatch.setattr(capacitance, "SETTLE_TIME", 0.0)
    with pytest.raises(CapacitanceError, match=r"^inv_svt_r2 pin A fall at .* of its final rail at 1\.8 V, so the run has not settled"):
        measure_inverter(project, runner, tmp_path)

"""Hand check of a21oi_2 B1"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import pytest

from unfurl_margins.cells.catalogue import Project, side_text
from unfurl_margins.liberty import LibertyError, read_header
from unfurl_margins.liberty.parse import parse_file
from unfurl_margins.liberty.table import read_table, read_templates
from unfurl_margins.liberty.tree import unquote
from unfurl_margins.spice.session import Sessions
from unfurl_margins.tran.bench import ArcBench, Point
from unfurl_margins.tran.grid import GridError, kit_grid

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "hand_check"
DECK = CASES / "a21oi_2_b1.sp"
TABLES_CASE = CASES / "a21oi_2_tables.lib"

CELL = "sky130_fd_sc_hd__a21oi_2"
CORNER = "tt_025C_1v80"
PIN = "B1"
OUTPUT = "Y"
SAMPLE = ROOT / "samples" / CORNER / f"{CELL}.lib"

# Supply of the corner, which the deck writes as it stands
VDD = 1.8

# Side vectors of B1, as (A1, A2) = 00, 01 and 10
VECTORS = ({"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0})

# Output edge and tables of each input edge, as Y is negative unate in B1
EDGES = {
    "fall": ("rise", "cell_rise", "rise_transition"),
    "rise": ("fall", "cell_fall", "fall_transition"),
}

# Third value of each kit axis, which refinement keeps
POINT_POSITION = 2

# Agreement of delays, and of transitions the larger of the two
DELAY_ALLOWANCE = 1e-12
TRANSITION_SHARE = 0.02

# Deck timing
TIME_STEP = 1e-12
RAMP_START = 50e-12

# Time after the ramp, several times the slowest output edge at this point
TAIL = 1e-9

# The output must end within this share of the supply of its rail
SETTLE_SHARE = 0.01

# Two index values are the same point within this share
INDEX_MATCH = 1e-9

MEASURES = ("delay", "slew", "final")


class HandCheckError(ValueError):
    """A direct deck or a table that the hand check can't read."""


# Direct decks


def kit_paths():
    """Return the kit's model library and hd netlist, failing when either is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models and netlist can't be found")
    models = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    netlist = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    for path in (models, netlist):
        if not path.is_file():
            pytest.fail(f"{path} does not exist")
    return models, netlist


def vector_label(vector):
    """Name a side vector as the bench's tables do, such as `A1=0 A2=1`."""
    return side_text(vector)


def deck_text(header, vector, input_edge, slew, load, models, netlist):
    """Render the direct deck of one side vector and input edge at one point."""
    output_edge = EDGES[input_edge][0]
    derate = header.slew_derate_from_library

    # Stretch the ramp so that its slew thresholds lie slew times derate apart
    lower = getattr(header, f"slew_lower_threshold_pct_{input_edge}") / 100
    upper = getattr(header, f"slew_upper_threshold_pct_{input_edge}") / 100
    ramp_time = slew * derate / (upper - lower)

    # Order the output slew thresholds by the output edge
    output_lower = getattr(header, f"slew_lower_threshold_pct_{output_edge}") / 100 * VDD
    output_upper = getattr(header, f"slew_upper_threshold_pct_{output_edge}") / 100 * VDD
    slew_from, slew_to = (output_lower, output_upper) if output_edge == "rise" else (output_upper, output_lower)

    start_level, end_level = (0.0, VDD) if input_edge == "rise" else (VDD, 0.0)
    values = {
        "models": models,
        "netlist": netlist,
        "vdd": f"{VDD:g}",
        "a1": f"{vector['A1'] * VDD:g}",
        "a2": f"{vector['A2'] * VDD:g}",
        "start_level": f"{start_level:g}",
        "end_level": f"{end_level:g}",
        "ramp_start": f"{RAMP_START:.12g}",
        "ramp_end": f"{RAMP_START + ramp_time:.12g}",
        "load": f"{load:.12g}",
        "time_step": f"{TIME_STEP:.12g}",
        "stop": f"{RAMP_START + ramp_time + TAIL:.12g}",
        "input_level": f"{getattr(header, f'input_threshold_pct_{input_edge}') / 100 * VDD:.12g}",
        "output_level": f"{getattr(header, f'output_threshold_pct_{output_edge}') / 100 * VDD:.12g}",
        "input_edge": input_edge.upper(),
        "output_edge": output_edge.upper(),
        "slew_from": f"{slew_from:.12g}",
        "slew_to": f"{slew_to:.12g}",
    }
    return Template(DECK.read_text()).substitute(values)


def run_deck(folder, text):
    """Run one deck in batch ngspice in its own folder and return its log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    completed = subprocess.run(
        ["ngspice", "-b", "-n", deck.name],
        cwd=folder,
        capture_output=True,
        text=True,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
    )
    log = completed.stdout + completed.stderr
    (folder / "ngspice.log").write_text(log)
    if completed.returncode != 0:
        raise HandCheckError(f"{deck}: ngspice ended with status {completed.returncode}")
    return deck, log


def read_measures(log, deck):
    """Read the .meas results of a deck's log, refusing an error or a failed or missing measure.

    ngspice ends with status 0 when a measure fails, so the log decides.
    """
    for line in log.splitlines():
        if line.lstrip().lower().startswith("error") or line.rstrip().endswith("failed!"):
            raise HandCheckError(f"{deck}: ngspice reports {line.strip()!r}")
    found = {}
    for name in MEASURES:
        matches = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if len(matches) != 1:
            raise HandCheckError(f"{deck}: measure {name} is given {len(matches)} times in the log, not once")
        try:
            value = float(matches[0])
        except ValueError:
            raise HandCheckError(f"{deck}: measure {name} is {matches[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise HandCheckError(f"{deck}: measure {name} is {matches[0]!r}, not a finite number")
        found[name] = value
    return found


def check_settled(final, output_edge, deck):
    """Refuse an output that ends further than SETTLE_SHARE of the supply from its rail."""
    rail = VDD if output_edge == "rise" else 0.0
    if abs(final - rail) > SETTLE_SHARE * VDD:
        raise HandCheckError(
            f"{deck}: the output ends at {final:.6g} V, not within {SETTLE_SHARE:.0%} of the supply of {rail:g} V"
        )


def direct_figures(folder, header, vector, input_edge, slew, load, models, netlist):
    """Run the direct deck of one vector and input edge and return its delay and transition."""
    text = deck_text(header, vector, input_edge, slew, load, models, netlist)
    deck, log = run_deck(folder, text)
    measures = read_measures(log, deck)
    check_settled(measures["final"], EDGES[input_edge][0], deck)
    return {"delay": measures["delay"], "transition": measures["slew"] / header.slew_derate_from_library}


def ranked(figures):
    """Return (label, value) pairs from the greatest value down, keeping the given order among equal ones."""
    return sorted(figures.items(), key=lambda item: -item[1])


def transition_allowance(reference):
    """Return the larger of DELAY_ALLOWANCE and TRANSITION_SHARE of a transition."""
    return max(DELAY_ALLOWANCE, TRANSITION_SHARE * abs(reference))


def agrees(value, reference, allowance):
    """Tell whether a value lies within an allowance of its reference."""
    return abs(value - reference) <= allowance


# Committed tables


def position(index, value, axis, where):
    """Return the position of a grid value on an index, refusing a value that the index lacks."""
    found = [number for number, entry in enumerate(index) if abs(entry - value) <= INDEX_MATCH * abs(value)]
    if len(found) != 1:
        raise HandCheckError(f"{where}: {axis} holds {value:.6g} {len(found)} times, not once")
    return found[0]


def sample_entry(path, table_name, slew, load):
    """Return one entry of the cell's B1 to Y table at a grid point, in seconds."""
    try:
        header = read_header(path)
        time_scale = float(header.time_unit_seconds)
        load_scale = float(header.capacitive_load_unit_farads)
        library = parse_file(path)
        cell = library.group("cell", CELL)
        timings = [
            timing
            for timing in cell.group("pin", OUTPUT).groups("timing")
            if PIN in unquote(timing.get("related_pin", "")).split()
        ]
        if len(timings) != 1:
            raise HandCheckError(f"{path}: {CELL} pin {OUTPUT} has {len(timings)} timing groups of {PIN}, not one")
        where = f"{path}: {CELL} {PIN} to {OUTPUT} {table_name}"
        table = read_table(timings[0].group(table_name), read_templates(library), where)
    except (LibertyError, GridError, KeyError, OSError) as error:
        raise HandCheckError(f"{path}: {error}") from error

    # Find the point on each axis in seconds and farads
    row = position([value * time_scale for value in table.index_1], slew, "index_1", where)
    column = position([value * load_scale for value in table.index_2], load, "index_2", where)
    return table.values[row][column] * time_scale


# Fixtures


@pytest.fixture(scope="module")
def project():
    return Project.load(ROOT)


@pytest.fixture(scope="module")
def point(project):
    """Return the slew and load of the checked point, the third value of each kit axis."""
    path = project.corner(CORNER).header_path()
    index_1, index_2 = kit_grid(path, CELL, PIN, OUTPUT)
    slew, load = index_1[POINT_POSITION], index_2[POINT_POSITION]
    print(f"\nhand check: {CELL} {PIN} to {OUTPUT} at {CORNER}, slew {slew * 1e12:.6g} ps load {load * 1e15:.6g} fF")
    print(f"hand check: kit grid from {path}")
    return slew, load


@pytest.fixture(scope="module")
def direct(project, point, tmp_path_factory):
    """Run the direct deck of every side vector and input edge and return their figures by edge and vector."""
    slew, load = point
    header = read_header(project.corner(CORNER).header_path())
    models, netlist = kit_paths()
    runs = tmp_path_factory.mktemp("hand_check")
    figures = {}
    for input_edge in EDGES:
        figures[input_edge] = {}
        for vector in VECTORS:
            label = vector_label(vector)
            folder = runs / f"{PIN}_{input_edge}_A1_{vector['A1']}_A2_{vector['A2']}"
            found = direct_figures(folder, header, vector, input_edge, slew, load, models, netlist)
            figures[input_edge][label] = found
            print(
                f"hand check: deck {PIN} {input_edge} {label}: delay {found['delay'] * 1e12:.4f} ps,"
                f" transition {found['transition'] * 1e12:.4f} ps"
            )
    return figures


# Hand checks


@pytest.mark.ngspice
@pytest.mark.kit
def test_bench_picks_the_slowest_vector_of_the_direct_decks(project, point, direct, tmp_path):
    slew, load = point
    cell, corner = project.cell(CELL), project.corner(CORNER)
    arc = ArcBench(project, Sessions(tmp_path / "cache"), cell, corner, cell.pins[PIN], cell.pins[OUTPUT], tmp_path / "run")

    # Check that the bench runs the same vectors
    if set(arc.sides) != {vector_label(vector) for vector in VECTORS}:
        pytest.fail(f"the bench's side vectors of {PIN} are {sorted(arc.sides)}, not the hand check's")

    # Run the bench at the point
    print(f"hand check: bench run folder {tmp_path / 'run'}")
    with arc.open():
        entries = arc.entries(slew, load)

    for input_edge, (_, delay_table, transition_table) in EDGES.items():
        decks = direct[input_edge]
        order = ranked({label: figures["delay"] for label, figures in decks.items()})
        (slowest, slowest_delay), (second, second_delay) = order[0], order[1]
        side, value = entries[delay_table]
        bench_runs = {label: arc.measured[Point(input_edge, label, slew, load)] for label in decks}
        bench_delays = {label: figures["delay"] for label, figures in bench_runs.items()}
        print(
            f"hand check: {delay_table} (B1 {input_edge}): decks "
            + ", ".join(f"{label} {delay * 1e12:.4f} ps" for label, delay in order)
        )
        for label, _ in order:
            print(
                f"hand check: bench {PIN} {input_edge} {label}: delay {bench_runs[label]['delay'] * 1e12:.4f} ps,"
                f" transition {bench_runs[label]['transition'] * 1e12:.4f} ps"
            )
        print(
            f"hand check: {delay_table}: bench entry {side} {value * 1e12:.4f} ps,"
            f" deck {decks[side]['delay'] * 1e12:.4f} ps, slowest deck {slowest},"
            f" gap to {second} {(slowest_delay - second_delay) * 1e12:.4f} ps"
        )

        # Compare the slowest vector and its delay
        assert side == slowest, f"{delay_table}: the bench records {side}, the decks' slowest is {slowest}"
        assert agrees(value, decks[side]["delay"], DELAY_ALLOWANCE), (
            f"{delay_table}: bench {value * 1e12:.4f} ps, deck {decks[side]['delay'] * 1e12:.4f} ps"
        )

        # Tell the two slowest apart where the decks part them by more than the allowance
        if slowest_delay - second_delay > DELAY_ALLOWANCE:
            assert bench_delays[slowest] > bench_delays[second], (
                f"{delay_table}: the bench gives {second} {bench_delays[second] * 1e12:.4f} ps"
                f" at or above {slowest} {bench_delays[slowest] * 1e12:.4f} ps"
            )
        else:
            print(f"hand check: {delay_table}: {slowest} and {second} lie within 1 ps, so neither order is asked")

        # Compare the transition entry with the decks' slowest transition
        side, value = entries[transition_table]
        slowest, reference = ranked({label: figures["transition"] for label, figures in decks.items()})[0]
        print(
            f"hand check: {transition_table}: bench entry {side} {value * 1e12:.4f} ps,"
            f" slowest deck {slowest} {reference * 1e12:.4f} ps,"
            f" allowed {transition_allowance(reference) * 1e12:.4f} ps"
        )
        assert agrees(value, reference, transition_allowance(reference)), (
            f"{transition_table}: bench {value * 1e12:.4f} ps, deck {reference * 1e12:.4f} ps"
        )


def timing_count(path):
    """Count the timing groups of the cell's output that name B1, failing on a file that can't be read."""
    try:
        cell = parse_file(path).group("cell", CELL)
        timings = cell.group("pin", OUTPUT).groups("timing")
    except (LibertyError, KeyError, OSError) as error:
        pytest.fail(f"{path}: {error}")
    return sum(1 for timing in timings if PIN in unquote(timing.get("related_pin", "")).split())


@pytest.mark.ngspice
@pytest.mark.kit
def test_committed_sample_holds_the_direct_delays(point, direct):
    slew, load = point
    if not SAMPLE.is_file():
        pytest.fail(f"{SAMPLE} is not committed, so its {PIN} tables can't be checked")
    count = timing_count(SAMPLE)
    print(f"hand check: {SAMPLE.name} holds {count} timing group(s) of {PIN}")
    assert count == 1, f"{SAMPLE}: pin {OUTPUT} holds {count} timing groups of {PIN}, not one"
    for input_edge, (_, delay_table, _) in EDGES.items():
        slowest, reference = ranked({label: figures["delay"] for label, figures in direct[input_edge].items()})[0]
        value = sample_entry(SAMPLE, delay_table, slew, load)
        print(
            f"hand check: sample {delay_table} {value * 1e12:.4f} ps,"
            f" slowest deck {slowest} {reference * 1e12:.4f} ps"
        )
        assert agrees(value, reference, DELAY_ALLOWANCE), (
            f"{SAMPLE}: {delay_table} {value * 1e12:.4f} ps, deck {reference * 1e12:.4f} ps"
        )


# Helpers of the hand check


def test_ranked_puts_the_slowest_first_in_either_order():
    assert ranked({"A1=0 A2=0": 2e-12, "A1=0 A2=1": 3e-12})[0] == ("A1=0 A2=1", 3e-12)
    assert ranked({"A1=0 A2=1": 3e-12, "A1=0 A2=0": 2e-12})[0] == ("A1=0 A2=1", 3e-12)
    assert ranked({"A1=0 A2=0": 5e-12, "A1=1 A2=0": 4e-12, "A1=0 A2=1": 6e-12}) == [
        ("A1=0 A2=1", 6e-12),
        ("A1=0 A2=0", 5e-12),
        ("A1=1 A2=0", 4e-12),
    ]


def test_agreement_stops_just_past_each_allowance():
    assert agrees(50.999e-12, 50e-12, DELAY_ALLOWANCE)
    assert not agrees(51.001e-12, 50e-12, DELAY_ALLOWANCE)
    assert not agrees(48.999e-12, 50e-12, DELAY_ALLOWANCE)

    # Take 1 ps below 50 ps and 2% above it
    assert transition_allowance(40e-12) == DELAY_ALLOWANCE
    assert transition_allowance(80e-12) == pytest.approx(1.6e-12)
    assert agrees(81.599e-12, 80e-12, transition_allowance(80e-12))
    assert not agrees(81.601e-12, 80e-12, transition_allowance(80e-12))


LOG = """\
  Measurements for Transient Analysis

delay               =  8.550263e-11 targ=  1.797800e-10 trig=  9.427740e-11
slew                =  6.917935e-11 targ=  2.159709e-10 trig=  1.467916e-10
final               =  1.799806e+00
"""


def test_measures_are_read_from_the_log():
    assert read_measures(LOG, "deck.sp") == {"delay": 8.550263e-11, "slew": 6.917935e-11, "final": 1.799806}


@pytest.mark.parametrize(
    "log, reason",
    [
        (LOG.replace("slew                =  6.917935e-11 targ=  2.159709e-10 trig=  1.467916e-10\n", ""), "slew is given 0 times"),
        (LOG + "final = 1.8\n", "final is given 2 times"),
        (LOG.replace("8.550263e-11", "8.55x63e-11"), "'8.55x63e-11', not a number"),
        (LOG.replace("1.799806e+00", "nan"), "'nan', not a finite number"),
        (LOG + "Error: measure  slew  trig(TRIG) : out of interval\n", "Error: measure"),
        (LOG + " .meas tran slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1 failed!\n", "failed!"),
    ],
)
def test_a_garbled_or_failed_log_is_refused_naming_the_deck(log, reason):
    with pytest.raises(HandCheckError) as caught:
        read_measures(log, "B1_fall/deck.sp")
    message = str(caught.value)
    print(f"hand check: refused: {message}")
    assert message.startswith("B1_fall/deck.sp: ") and reason in message


@pytest.mark.parametrize("output_edge, final", [("rise", 1.7821), ("fall", 0.0179)])
def test_an_output_just_inside_its_rail_is_settled(output_edge, final):
    check_settled(final, output_edge, "deck.sp")


@pytest.mark.parametrize("output_edge, final", [("rise", 1.7819), ("fall", 0.0181)])
def test_an_output_just_past_its_rail_is_refused(output_edge, final):
    with pytest.raises(HandCheckError, match=r"deck\.sp: the output ends at"):
        check_settled(final, output_edge, "deck.sp")


def test_sample_entry_reads_the_b1_table_at_a_grid_point():
    assert sample_entry(TABLES_CASE, "cell_rise", 5.31329e-11, 3.17632e-15) == pytest.approx(22e-12, rel=1e-12)
    assert sample_entry(TABLES_CASE, "cell_fall", 5.31329e-11, 3.17632e-15) == pytest.approx(122e-12, rel=1e-12)
    assert sample_entry(TABLES_CASE, "cell_rise", 1e-11, 8.00574e-15) == pytest.approx(13e-12, rel=1e-12)
    assert sample_entry(TABLES_CASE, "cell_fall", 1.22474e-10, 5e-16) == pytest.approx(131e-12, rel=1e-12)


@pytest.mark.parametrize(
    "slew, load, axis",
    [(5.4e-11, 3.17632e-15, "index_1"), (5.31329e-11, 3.2e-15, "index_2")],
)
def test_sample_entry_refuses_a_point_off_the_grid(slew, load, axis):
    with pytest.raises(HandCheckError) as caught:
        sample_entry(TABLES_CASE, "cell_rise", slew, load)
    message = str(caught.value)
    print(f"hand check: refused: {message}")
    assert str(TABLES_CASE) in message and f"{axis} holds" in message


@pytest.mark.parametrize(
    "old, new, reason",
    [
        ('related_pin : "B1" ;', 'related_pin : "A2" ;', "0 timing groups of B1"),
        ('cell ("sky130_fd_sc_hd__a21oi_2")', 'cell ("sky130_fd_sc_hd__a21oi_1")', "sky130_fd_sc_hd__a21oi_2"),
        ('"0.021, 0.022, 0.023"', '"0.021, 0.022"', "values row"),
        ('time_unit : "1ns" ;', 'time_unit : "1nV" ;', "1nV"),
    ],
)
def test_sample_entry_refuses_a_garbled_table_naming_the_file(tmp_path, old, new, reason):
    text = TABLES_CASE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(HandCheckError) as caught:
        sample_entry(path, "cell_rise", 5.31329e-11, 3.17632e-15)
    message = str(caught.value)
    print(f"hand check: refused: {message}")
    assert str(path) in message and reason in message


def test_sample_entry_refuses_a_missing_file(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(HandCheckError, match=re.escape(str(path))):
        sample_entry(path, "cell_rise", 5.31329e-11, 3.17632e-15)

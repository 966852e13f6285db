"""Timing and pin capacitance assembly tests"""

import json
import math
import re
import shutil
from fractions import Fraction
from pathlib import Path

import pytest

from opensta import run_script
from test_assemble import EXTRA_CELL, merge_cells, project_with
from unfurl_margins.assemble.cell import AssemblyError, assemble_cell
from unfurl_margins.assemble.timing import (
    TABLES,
    LibraryUnits,
    TimingError,
    in_units,
    number_text,
    read_tran,
    timing_group,
)
from unfurl_margins.liberty import LibertyError, merge, parse_file, parse_text, write
from unfurl_margins.liberty.header import CAPACITANCE_UNITS, TIME_UNITS, header_of
from unfurl_margins.liberty.limits import slew_limit_misses
from unfurl_margins.liberty.tree import Complex, Group, unquote

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "assemble"
TT = "tt_025C_1v80"

# SI size of the kit's time_unit and capacitive_load_unit, 1ns and 1pf
NANOSECOND = 1e-9
PICOFARAD = 1e-12

# Largest relative error of a written value
RELATIVE = 1e-9

# Own cells beside the catalogue's, whose cases sit under tests/cases/assemble/timing
EXTRA_CELLS = EXTRA_CELL + """
[cell.nand2_svt_r2]
family = "own"
kind = "nand2"
supply = "1v8"
nfet = { model = "sky130_fd_pr__nfet_01v8", w = 0.65, l = 0.15 }
pfet = { model = "sky130_fd_pr__pfet_01v8_hvt", w = 1.30, l = 0.15 }
pins.A = { direction = "input" }
pins.B = { direction = "input" }
pins.Y = { direction = "output", function = "!(A&B)" }
"""


@pytest.fixture
def project(tmp_path):
    """A project root in tmp_path with the checkout's config and two more own cells."""
    return project_with(tmp_path, EXTRA_CELLS)


def run_folder(project, cell):
    return Path(project.root) / "build" / "runs" / TT / cell


def output_of(project, cell):
    return Path(project.root) / "build" / "cells" / TT / f"{cell}.lib"


def place(project, cell):
    """Copy a cell's dc, tran and cap cases to its run folder and return the folder."""
    run = run_folder(project, cell)
    run.mkdir(parents=True, exist_ok=True)
    for path in (CASES / "timing" / TT / cell).glob("*.json"):
        shutil.copy(path, run / path.name)
    if not (run / "dc.json").exists():
        shutil.copy(CASES / TT / cell / "dc.json", run / "dc.json")
    return run


def edit(path, change):
    """Apply a change to a JSON result file in place."""
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def place_passing_nand2(project):
    """Place the nand2 case with its B arc, which the case marks as missed, set to pass."""
    run = place(project, "nand2_svt_r2")
    edit(run / "tran_B_Y.json", lambda data: data.update(status="pass"))
    return run


def case(cell, name):
    return json.loads((CASES / "timing" / TT / cell / name).read_text())


def assemble(project, cell, arcs=("A_Y",), cap=True):
    """Assemble one cell from its run folder and parse the written file."""
    run = run_folder(project, cell)
    tran_paths = [run / f"tran_{arc}.json" for arc in arcs]
    cap_path = run / "cap.json" if cap else None
    output = output_of(project, cell)
    print(f"assemble: {cell} with arcs {', '.join(arcs) or 'none'} and {'a' if cap else 'no'} cap file")
    assemble_cell(project, project.cell(cell), project.corner(TT), run / "dc.json", output, tran_paths, cap_path)
    return parse_file(output)


def written_nothing(project):
    """Tell whether the project holds no cell file and no temporary file."""
    cells = Path(project.root) / "build" / "cells"
    return not cells.exists() or not any(path.is_file() for path in cells.rglob("*"))


def numbers(item):
    """Read the numbers of a quoted index or table row."""
    return [float(text) for text in unquote(item).split(",")]


def complex_of(group, name):
    found = [item for item in group.items if type(item) is Complex and item.name == name]
    assert len(found) == 1, f"{name} is given {len(found)} times in {group.label()}"
    return found[0]


def timings(library, cell, output="Y"):
    return library.group("cell", cell).group("pin", output).groups("timing")


def item_names(group):
    """List the names of a group's attributes and the kinds of its child groups, in order."""
    return [item.kind if type(item) is Group else item.name for item in group.items]


# Written tables


@pytest.mark.kit
def test_written_library_parses_back(project):
    place(project, "inv_svt_r2")
    assemble(project, "inv_svt_r2")
    path = output_of(project, "inv_svt_r2")
    text = path.read_text()

    # Parse it and write it again unchanged
    assert write(parse_text(text, str(path))) == text

    # Print every number without an exponent
    assert not re.search(r"[0-9][eE][+-]?[0-9]", text)


@pytest.mark.kit
def test_tables_are_in_nanoseconds_and_picofarads(project):
    place(project, "inv_svt_r2")
    library = assemble(project, "inv_svt_r2")
    arc = case("inv_svt_r2", "tran_A_Y.json")
    (timing,) = timings(library, "inv_svt_r2")

    # Compare each table's indices and values with the arc file
    for name in TABLES:
        table = timing.group(name)
        print(f"assemble: checking {name} of A to Y")
        assert numbers(complex_of(table, "index_1").args[0]) == pytest.approx(
            [value / NANOSECOND for value in arc["index_1"]], rel=RELATIVE
        )
        assert numbers(complex_of(table, "index_2").args[0]) == pytest.approx(
            [value / PICOFARAD for value in arc["index_2"]], rel=RELATIVE
        )
        rows = [numbers(row) for row in complex_of(table, "values").args]
        expected = [[value / NANOSECOND for value in row] for row in arc["tables"][name]["values"]]
        assert len(rows) == len(expected)
        for row, wanted in zip(rows, expected):
            assert row == pytest.approx(wanted, rel=RELATIVE)


@pytest.mark.kit
def test_timing_group_names_its_arc(project):
    place(project, "inv_svt_r2")
    library = assemble(project, "inv_svt_r2")
    (timing,) = timings(library, "inv_svt_r2")

    # List the attributes, then the tables in their fixed order
    assert timing.args == []
    assert item_names(timing) == ["related_pin", "timing_sense", "timing_type", *TABLES]
    assert unquote(timing.attribute("related_pin")) == "A"
    assert unquote(timing.attribute("timing_sense")) == "negative_unate"
    assert unquote(timing.attribute("timing_type")) == "combinational"


@pytest.mark.kit
def test_template_is_named_by_its_size(project):
    place(project, "inv_svt_r2")
    library = assemble(project, "inv_svt_r2")

    # Check the variables and placeholder indices
    (template,) = library.groups("lu_table_template")
    assert template.name == "unfurl_delay_2_3"
    assert unquote(template.attribute("variable_1")) == "input_net_transition"
    assert unquote(template.attribute("variable_2")) == "total_output_net_capacitance"
    assert complex_of(template, "index_1").args == ['"1, 2"']
    assert complex_of(template, "index_2").args == ['"1, 2, 3"']

    # Place it before the first input_voltage group
    position = library.items.index(template)
    first_voltage = library.items.index(library.groups("input_voltage")[0])
    assert position < first_voltage

    # Refer to it from every table
    (timing,) = timings(library, "inv_svt_r2")
    assert [timing.group(name).args for name in TABLES] == [['"unfurl_delay_2_3"']] * 4


@pytest.mark.kit
def test_two_table_sizes_give_two_templates(project):
    place_passing_nand2(project)
    library = assemble(project, "nand2_svt_r2", arcs=("A_Y", "B_Y"))

    # Write each size once, smallest first
    assert [group.name for group in library.groups("lu_table_template")] == ["unfurl_delay_2_3", "unfurl_delay_2_4"]
    by_pin = {unquote(timing.attribute("related_pin")): timing for timing in timings(library, "nand2_svt_r2")}
    assert sorted(by_pin) == ["A", "B"]
    assert by_pin["A"].group("cell_rise").args == ['"unfurl_delay_2_3"']
    assert by_pin["B"].group("cell_rise").args == ['"unfurl_delay_2_4"']
    assert complex_of(library.group("lu_table_template", "unfurl_delay_2_4"), "index_2").args == ['"1, 2, 3, 4"']


@pytest.mark.kit
def test_max_capacitance_is_the_largest_load(project):
    place(project, "inv_svt_r2")
    library = assemble(project, "inv_svt_r2")
    pin = library.group("cell", "inv_svt_r2").group("pin", "Y")
    largest = max(case("inv_svt_r2", "tran_A_Y.json")["index_2"])
    assert float(pin.attribute("max_capacitance")) == pytest.approx(largest / PICOFARAD, rel=RELATIVE)


@pytest.mark.kit
@pytest.mark.parametrize("larger", ["A", "B"])
def test_max_capacitance_takes_the_larger_arc_in_either_order(project, larger):
    run = place_passing_nand2(project)

    # Give one arc a last load of 6 fF and leave the other at 4.35958 fF
    edit(run / f"tran_{larger}_Y.json", lambda data: data["index_2"].__setitem__(-1, 6e-15))
    library = assemble(project, "nand2_svt_r2", arcs=("A_Y", "B_Y"))
    pin = library.group("cell", "nand2_svt_r2").group("pin", "Y")
    assert float(pin.attribute("max_capacitance")) == pytest.approx(0.006, rel=RELATIVE)


@pytest.mark.kit
def test_slew_limit_is_the_kit_header_limit_and_the_arcs_cover_it(project):
    place(project, "inv_svt_r2")
    library = assemble(project, "inv_svt_r2")
    kit = parse_file(project.corner(TT).header_path())
    assert library.attribute("default_max_transition") == kit.attribute("default_max_transition") == "1.5000000000"
    assert slew_limit_misses(library) == []


@pytest.mark.kit
def test_slew_index_past_the_limit_is_accepted(project):
    run = place(project, "inv_svt_r2")
    edit(run / "tran_A_Y.json", lambda data: data["index_1"].__setitem__(-1, 1.6e-9))
    library = assemble(project, "inv_svt_r2")
    assert slew_limit_misses(library) == []


@pytest.mark.kit
@pytest.mark.parametrize("short", ["A", "B"])
def test_slew_index_just_short_of_the_limit_is_refused(project, short):
    run = place_passing_nand2(project)

    # End one arc's slew index 0.1 fs short of the kit's 1.5 ns and leave the other at 1.5 ns
    edit(run / f"tran_{short}_Y.json", lambda data: data["index_1"].__setitem__(-1, 1.4999999e-9))
    message = rf"cell_rise table of {short} to Y ends its input slew index at 1.4999999, but {short} allows slews up to 1.5000000000; 4 tables miss"
    with pytest.raises(AssemblyError, match=message):
        assemble(project, "nand2_svt_r2", arcs=("A_Y", "B_Y"))
    assert written_nothing(project)


@pytest.mark.kit
def test_input_capacitance_is_the_mean(project):
    place(project, "inv_svt_r2")
    library = assemble(project, "inv_svt_r2")
    pin = library.group("cell", "inv_svt_r2").group("pin", "A")
    rise, fall = case("inv_svt_r2", "cap.json")["pins"]["A"].values()

    # Convert each edge and their mean to picofarads
    assert float(pin.attribute("rise_capacitance")) == pytest.approx(rise / PICOFARAD, rel=RELATIVE)
    assert float(pin.attribute("fall_capacitance")) == pytest.approx(fall / PICOFARAD, rel=RELATIVE)
    assert float(pin.attribute("capacitance")) == pytest.approx((rise + fall) / 2 / PICOFARAD, rel=RELATIVE)
    assert rise != fall


@pytest.mark.kit
def test_pin_attributes_keep_their_order(project):
    place(project, "inv_svt_r2")
    library = assemble(project, "inv_svt_r2")
    cell = library.group("cell", "inv_svt_r2")
    assert item_names(cell.group("pin", "A")) == [
        "direction",
        "capacitance",
        "rise_capacitance",
        "fall_capacitance",
        "input_voltage",
        "related_ground_pin",
        "related_power_pin",
    ]
    assert item_names(cell.group("pin", "Y")) == [
        "direction",
        "function",
        "max_capacitance",
        "output_voltage",
        "related_ground_pin",
        "related_power_pin",
        "timing",
    ]


@pytest.mark.kit
def test_arc_file_order_does_not_change_the_output(project):
    place_passing_nand2(project)
    assemble(project, "nand2_svt_r2", arcs=("A_Y", "B_Y"))
    forward = output_of(project, "nand2_svt_r2").read_text()
    assemble(project, "nand2_svt_r2", arcs=("B_Y", "A_Y"))
    assert output_of(project, "nand2_svt_r2").read_text() == forward


# Missed arcs


@pytest.mark.kit
def test_missed_arc_is_left_out(project, capsys):
    place(project, "nand2_svt_r2")
    library = assemble(project, "nand2_svt_r2", arcs=("A_Y", "B_Y"))

    # Write A to Y and leave B to Y out
    assert [unquote(timing.attribute("related_pin")) for timing in timings(library, "nand2_svt_r2")] == ["A"]
    assert [group.name for group in library.groups("lu_table_template")] == ["unfurl_delay_2_3"]
    pin = library.group("cell", "nand2_svt_r2").group("pin", "Y")
    assert float(pin.attribute("max_capacitance")) == pytest.approx(4.35958e-3, rel=RELATIVE)

    # Say so on stderr
    error = capsys.readouterr().err
    assert "nand2_svt_r2 at tt_025C_1v80: arc B to Y missed its midpoint rule and is left out" in error
    assert "tran_B_Y.json" in error


@pytest.mark.kit
def test_cell_whose_only_arc_missed_has_no_timing(project, capsys):
    run = place(project, "inv_svt_r2")
    edit(run / "tran_A_Y.json", lambda data: data.update(status="miss"))
    library = assemble(project, "inv_svt_r2")
    pin = library.group("cell", "inv_svt_r2").group("pin", "Y")
    assert pin.groups("timing") == []
    assert pin.get("max_capacitance") is None
    assert library.groups("lu_table_template") == []
    assert library.group("cell", "inv_svt_r2").group("pin", "A").get("capacitance") is not None
    assert "arc A to Y missed" in capsys.readouterr().err


# Merge of two cells


@pytest.mark.kit
def test_merge_keeps_one_template_of_two_cells(project):
    for cell in ("inv_svt_r2", "inv_lvt_r2"):
        place(project, cell)
        assemble(project, cell)
    files = [output_of(project, "inv_svt_r2"), output_of(project, "inv_lvt_r2")]
    status, output = merge_cells(project, "own", files)
    assert status == 0
    merged = parse_file(output)
    assert [group.name for group in merged.groups("lu_table_template")] == ["unfurl_delay_2_3"]
    assert [cell.name for cell in merged.groups("cell")] == ["inv_svt_r2", "inv_lvt_r2"]
    for cell in ("inv_svt_r2", "inv_lvt_r2"):
        assert len(timings(merged, cell)) == 1


@pytest.mark.kit
@pytest.mark.parametrize(
    "name, args",
    [("index_2", ['"1, 2, 4"']), ("variable_1", None)],
    ids=["placeholders", "variable"],
)
def test_merge_refuses_two_templates_of_one_name_that_differ(project, name, args):
    for cell in ("inv_svt_r2", "inv_lvt_r2"):
        place(project, cell)
        assemble(project, cell)
    first = parse_file(output_of(project, "inv_svt_r2"))
    second = parse_file(output_of(project, "inv_lvt_r2"))

    # Change one statement of the second cell's template
    template = second.group("lu_table_template", "unfurl_delay_2_3")
    if args is None:
        template.set(name, '"related_pin_transition"')
    else:
        complex_of(template, name).args = args
    with pytest.raises(LibertyError, match=r"lu_table_template \(\"unfurl_delay_2_3\"\)"):
        merge([first, second], "unfurl_own__tt_025C_1v80")


# Output without timing


@pytest.mark.kit
def test_no_tran_and_no_cap_writes_the_expected_file(project):
    place(project, "inv_svt_r2")
    assemble(project, "inv_svt_r2", arcs=(), cap=False)
    expected = CASES / "expected" / TT / "inv_svt_r2.lib"
    assert output_of(project, "inv_svt_r2").read_bytes() == expected.read_bytes()


@pytest.mark.kit
def test_cap_alone_writes_no_template_and_no_timing(project):
    place(project, "inv_svt_r2")
    library = assemble(project, "inv_svt_r2", arcs=())
    assert library.groups("lu_table_template") == []
    assert timings(library, "inv_svt_r2") == []
    assert library.group("cell", "inv_svt_r2").group("pin", "A").get("capacitance") is not None


# Broken inputs


def set_entry(table, row, column, value):
    return lambda data: data["tables"][table]["values"][row].__setitem__(column, value)


# Each broken tran file, with the end of its message
TRAN_REFUSALS = {
    "another cell": (lambda data: data.update(cell="inv_lvt_r2"), "holds inv_lvt_r2 at tt_025C_1v80, not inv_svt_r2"),
    "another corner": (lambda data: data.update(corner="ss_100C_1v60"), "holds inv_svt_r2 at ss_100C_1v60, not"),
    "fewer rows": (lambda data: data["tables"]["cell_fall"]["values"].pop(), "cell_fall values has 1 rows for 2 index_1"),
    "short row": (
        lambda data: data["tables"]["rise_transition"]["values"][1].pop(),
        "rise_transition values row 1 has 2 entries for 3 index_2 values",
    ),
    "longer index_2": (lambda data: data["index_2"].append(8e-15), "cell_rise values row 0 has 3 entries for 4 index_2"),
    "longer index_1": (lambda data: data["index_1"].append(2e-9), "cell_rise values has 2 rows for 3 index_1"),
    "side shape": (lambda data: data["tables"]["cell_rise"]["side"][0].pop(), "cell_rise side row 0 has 2 entries"),
    "side not text": (
        lambda data: data["tables"]["fall_transition"]["side"][1].__setitem__(2, 1),
        "fall_transition side[1][2] is 1, not a side vector text",
    ),
    "not a number": (set_entry("cell_rise", 0, 1, float("nan")), "cell_rise values[0][1] is nan, not a finite number"),
    "infinite": (set_entry("fall_transition", 1, 2, float("inf")), "fall_transition values[1][2] is inf"),
    "null": (set_entry("cell_fall", 1, 0, None), "cell_fall values[1][0] is None"),
    "boolean": (set_entry("rise_transition", 0, 0, True), "rise_transition values[0][0] is True"),
    "quoted": (set_entry("cell_rise", 1, 1, "2.7e-11"), "cell_rise values[1][1] is '2.7e-11'"),
    "table missing": (lambda data: data["tables"].pop("cell_fall"), "tables are ['cell_rise', 'fall_transition'"),
    "table extra": (
        lambda data: data["tables"].update(rise_power=data["tables"]["cell_rise"]),
        "tables are ['cell_fall', 'cell_rise', 'fall_transition', 'rise_power'",
    ),
    "index_1 equal": (lambda data: data.update(index_1=[1e-11, 1e-11]), "index_1 is not strictly increasing at index_1[1]"),
    "index_1 falls": (
        lambda data: data.update(index_1=[2.30506e-11, 1e-11]),
        "index_1 is not strictly increasing at index_1[1] (2.30506e-11 then 1e-11)",
    ),
    "index_2 equal": (
        lambda data: data["index_2"].__setitem__(2, 1.47641e-15),
        "index_2 is not strictly increasing at index_2[2]",
    ),
    "index_2 falls": (
        lambda data: data["index_2"].__setitem__(1, 4e-16),
        "index_2 is not strictly increasing at index_2[1]",
    ),
    "index_1 negative": (lambda data: data["index_1"].__setitem__(0, -1e-18), "index_1[0] is -1e-18"),
    "index_2 infinite": (lambda data: data["index_2"].__setitem__(2, float("inf")), "index_2[2] is inf"),
    "index_2 empty": (lambda data: data.update(index_2=[]), "index_2 is [], not a list of values"),
    "unknown status": (lambda data: data.update(status="fail"), "status 'fail' is not one of pass, miss"),
    "no status": (lambda data: data.pop("status"), "status None is not one of pass, miss"),
    "unknown sense": (lambda data: data.update(timing_sense="inverting"), "timing_sense 'inverting' is not one of"),
    "unknown type": (lambda data: data.update(timing_type="setup_rising"), "timing_type 'setup_rising' is not one of"),
    "pin is an output": (lambda data: data.update(pin="Y"), "pin 'Y' is not an input of inv_svt_r2"),
    "pin unknown": (lambda data: data.update(pin="C"), "pin 'C' is not an input of inv_svt_r2"),
    "output is an input": (lambda data: data.update(output="A"), "output 'A' is not an output of inv_svt_r2"),
    "output unknown": (lambda data: data.update(output="Z"), "output 'Z' is not an output of inv_svt_r2"),
    "missed arc of another cell": (
        lambda data: data.update(status="miss", cell="nand2_svt_r2"),
        "holds nand2_svt_r2 at tt_025C_1v80, not inv_svt_r2",
    ),
}


# Each broken cap file, with the end of its message
CAP_REFUSALS = {
    "another cell": (lambda data: data.update(cell="inv_lvt_r2"), "holds inv_lvt_r2 at tt_025C_1v80, not inv_svt_r2"),
    "another corner": (lambda data: data.update(corner="ss_100C_1v60"), "holds inv_svt_r2 at ss_100C_1v60, not"),
    "rise zero": (
        lambda data: data["pins"]["A"].update(rise_capacitance=0.0),
        "rise_capacitance of A is 0.0, not a capacitance above zero",
    ),
    "fall negative": (lambda data: data["pins"]["A"].update(fall_capacitance=-2.7e-15), "fall_capacitance of A is -2.7e-15"),
    "rise not a number": (lambda data: data["pins"]["A"].update(rise_capacitance=float("nan")), "rise_capacitance of A is nan"),
    "fall missing": (lambda data: data["pins"]["A"].pop("fall_capacitance"), "fall_capacitance of A is None"),
    "input missing": (lambda data: data["pins"].pop("A"), "input A of inv_svt_r2 has no capacitance"),
    "output given": (
        lambda data: data["pins"].update(Y={"rise_capacitance": 2e-15, "fall_capacitance": 2e-15}),
        "pin 'Y' is not an input of inv_svt_r2",
    ),
    "pins not a table": (lambda data: data.update(pins=[]), "pins is [], not a table of pins"),
}


# Each broken result file, by the file that it breaks
REFUSALS = [
    pytest.param(name, change, message, id=f"{name} {case}")
    for name, cases in (("tran_A_Y.json", TRAN_REFUSALS), ("cap.json", CAP_REFUSALS))
    for case, (change, message) in cases.items()
]


@pytest.mark.parametrize("name, change, message", REFUSALS)
def test_broken_result_fails_and_writes_nothing(project, name, change, message):
    run = place(project, "inv_svt_r2")
    path = run / name
    edit(path, change)
    with pytest.raises(AssemblyError, match=f"^{re.escape(str(path))}: .*{re.escape(message)}") as caught:
        assemble(project, "inv_svt_r2")
    print(f"assemble: refused with {caught.value}")
    assert written_nothing(project)


def test_cap_of_a_two_input_cell_without_one_input_fails(project):
    run = place(project, "nand2_svt_r2")
    edit(run / "cap.json", lambda data: data["pins"].pop("B"))
    with pytest.raises(AssemblyError, match=re.escape(f"{run / 'cap.json'}: input B of nand2_svt_r2 has no capacitance")):
        assemble(project, "nand2_svt_r2")
    assert written_nothing(project)


@pytest.mark.parametrize("name", ["tran_A_Y.json", "cap.json"])
def test_missing_file_fails(project, name):
    run = place(project, "inv_svt_r2")
    (run / name).unlink()
    with pytest.raises(AssemblyError, match=re.escape(f"{run / name} does not exist")):
        assemble(project, "inv_svt_r2")
    assert written_nothing(project)


@pytest.mark.parametrize("name, kind", [("tran_A_Y.json", "tran"), ("cap.json", "cap")])
@pytest.mark.parametrize("text", ['{"cell": "inv_svt_r2",', "[1, 2]", '"tran"', ""])
def test_garbled_file_fails(project, name, kind, text):
    run = place(project, "inv_svt_r2")
    (run / name).write_text(text)
    with pytest.raises(AssemblyError, match=re.escape(f"{run / name}: not a {kind} result")):
        assemble(project, "inv_svt_r2")
    assert written_nothing(project)


def test_arc_given_twice_fails(project):
    run = place(project, "inv_svt_r2")
    shutil.copy(run / "tran_A_Y.json", run / "tran_A_Y_again.json")
    with pytest.raises(AssemblyError, match=re.escape(f"{run / 'tran_A_Y_again.json'}: arc A to Y is also given by")):
        assemble(project, "inv_svt_r2", arcs=("A_Y", "A_Y_again"))
    assert written_nothing(project)


@pytest.mark.kit
def test_limits_that_are_met_are_accepted(project):
    run = place(project, "inv_svt_r2")

    # Start the load index at zero and give the smallest capacitance a plain decimal holds to ten digits
    edit(run / "tran_A_Y.json", lambda data: data["index_2"].__setitem__(0, 0.0))
    edit(run / "cap.json", lambda data: data["pins"]["A"].update(rise_capacitance=1e-21))
    library = assemble(project, "inv_svt_r2")
    (timing,) = timings(library, "inv_svt_r2")
    assert numbers(complex_of(timing.group("cell_rise"), "index_2").args[0])[0] == 0.0
    pin = library.group("cell", "inv_svt_r2").group("pin", "A")
    assert pin.attribute("rise_capacitance") == "0.000000001"


# Units and numbers


# The header's reader sizes the units, and its tests hold the cases of the parser this module had
def test_library_units_take_the_header_sizes():
    header = header_of(parse_file(ROOT / "tests" / "cases" / "liberty" / "cell_library.lib"), "cell_library.lib")
    units = LibraryUnits.from_header(header)
    print(f"assemble: units of {units.time} s and {units.capacitance} F")
    assert (units.time, units.capacitance) == (Fraction(1, 10**9), Fraction(1, 10**12))
    assert (float(units.time), float(units.capacitance)) == (NANOSECOND, PICOFARAD)


@pytest.mark.parametrize(
    "value, text",
    [
        (0.0005, "0.0005"),
        (1e-05, "0.00001"),
        (1.23456789012e-2, "0.0123456789"),
        (-0.0275597, "-0.0275597"),
        (1234567890123.0, "1234567890000"),
        (-0.0, "0"),
        (0.0, "0"),
        (1.5, "1.5"),
    ],
)
def test_numbers_are_plain_decimals(value, text):
    assert number_text(value) == text


@pytest.mark.parametrize("value", [3.14159265358979e-9, 2.718281828459045e-4, 9.99999999999e-3, 1.00000000049, 7.123456789012e5])
def test_numbers_keep_ten_digits(value):
    text = number_text(value)
    print(f"assemble: {value!r} is written as {text}")
    assert "e" not in text.lower()
    assert math.isclose(float(text), value, rel_tol=RELATIVE)


def test_tables_follow_the_library_units(project):
    place(project, "inv_svt_r2")
    arc = read_tran(run_folder(project, "inv_svt_r2") / "tran_A_Y.json", project.cell("inv_svt_r2"), project.corner(TT))

    # Write the arc in picoseconds and femtofarads
    units = LibraryUnits(TIME_UNITS["1ps"], CAPACITANCE_UNITS["ff"])
    group = timing_group(arc, units)
    table = group.group("cell_rise")
    assert numbers(complex_of(table, "index_1").args[0]) == pytest.approx([10.0, 1500.0], rel=RELATIVE)
    assert numbers(complex_of(table, "index_2").args[0]) == pytest.approx([0.5, 1.47641, 4.35958], rel=RELATIVE)
    assert numbers(complex_of(table, "values").args[0]) == pytest.approx([18.1234, 22.0417, 32.8861], rel=RELATIVE)


# OpenSTA


@pytest.mark.kit
def test_opensta_reads_a_written_cell(project, tmp_path):
    place(project, "nand2_svt_r2")
    assemble(project, "nand2_svt_r2", arcs=("A_Y", "B_Y"))
    path = output_of(project, "nand2_svt_r2")

    # Read the library and list the cell's arcs
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell [get_lib_cells */nand2_svt_r2]\n")
    output = run_script(script)
    assert "A -> Y" in output
    assert "B -> Y" not in output


@pytest.mark.parametrize("value", [1e308, -1e308])
def test_value_past_a_float_in_the_library_unit_is_refused(value):
    # 1e308 s is 1e317 ns, past a float
    with pytest.raises(TimingError, match="outside the range of a floating-point number in a unit of 1e-09"):
        in_units(value, Fraction(1, 10**9))
    assert in_units(1.5e-9, Fraction(1, 10**9)) == pytest.approx(1.5)

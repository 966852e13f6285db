"""Kit comparison report tests"""

import json
import shutil
import sys
from pathlib import Path

import pytest

from synthetic import tables
from unfurl_margins.cells.catalogue import Project
from unfurl_margins.cli import main
from unfurl_margins.report.reference import (
    compare_corner,
    csv_path,
    kit_lines,
    kit_section,
    kit_summary,
    read_entries,
    read_signoff_median,
)
from unfurl_margins.report.summary import ReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "reference"
TT = "tt_025C_1v80"
A21 = "sky130_fd_sc_hd__a21oi_2"
INV = "sky130_fd_sc_hd__inv_2"
CSV = Path("models") / f"reference.{TT}.csv"
FIGURE = f"kit_median_error_{TT}_plain_pct"

# Errors of the case csv, |own - kit| / kit in percent, worked out by hand
#
#   A1-Y cell_fall 1 1        28 against 20    40
#   A1-Y cell_rise 0 0        11 against 10    10
#   A1-Y cell_rise 1 0        48 against 50     4
#   A1-Y fall_transition 1 1  88 against 80    10
#   A1-Y rise_transition 0 0  21 against 20     5
#   B1-Y cell_fall 0 0        12 against 10    20
#   B1-Y cell_rise 1 0        65 against 50    30
#   B1-Y fall_transition 0 1  25 against 20    25
#   B1-Y rise_transition 1 1  60 against 50    20
ERRORS = [40, 10, 4, 10, 5, 20, 30, 25, 20]


@pytest.fixture(scope="module")
def cells():
    """The sample's hd cells of the case, a21oi_2 with arcs A1, A2 and B1 to Y and inv_2."""
    project = Project.load(ROOT)
    return [project.cell(A21), project.cell(INV)]


@pytest.fixture
def signoff(tmp_path):
    """A copy of the case's signoff folder, to edit."""
    folder = tmp_path / "signoff"
    shutil.copytree(CASES / "signoff", folder)
    return folder


@pytest.fixture
def runs(tmp_path):
    """A copy of the case's tran results, to edit."""
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "runs", folder)
    return folder


def compare(signoff, cells, runs=CASES / "runs"):
    print(f"report: comparing {signoff} with the runs in {runs}")
    return compare_corner(signoff, TT, cells, runs)


def cell_of(corner, name):
    return next(cell for cell in corner.cells if cell.cell == name)


def csv_lines(signoff):
    return (signoff / CSV).read_text().splitlines()


def write_csv(signoff, lines):
    (signoff / CSV).write_text("\n".join(lines) + "\n")


def set_signoff_median(signoff, value):
    path = signoff / "report.json"
    data = json.loads(path.read_text())
    data["checks"]["reference"]["figures"][FIGURE]["value"] = value
    path.write_text(json.dumps(data))


# Errors and medians


def test_entry_errors_by_hand(cells):
    entries = read_entries(CASES / "signoff" / CSV, TT, cells)
    print(f"report: {len(entries)} entries")
    assert [entry.error_pct for entry in entries] == pytest.approx(ERRORS, rel=1e-12)
    assert [(entry.pin, entry.table, entry.row, entry.column) for entry in entries[:2]] == [
        ("A1", "cell_fall", 1, 1),
        ("A1", "cell_rise", 0, 0),
    ]


def test_arc_medians_on_odd_and_even_counts(cells):
    arcs = {arc.pin: arc for arc in cell_of(compare(CASES / "signoff", cells), A21).arcs}
    assert sorted(arcs) == ["A1", "B1"]

    # A1 holds five entries, 4 5 10 10 40, of which three are delays, 4 10 40, and two slews, 5 10
    assert (arcs["A1"].entries, arcs["A1"].median_pct) == (5, pytest.approx(10))
    assert arcs["A1"].delay_median_pct == pytest.approx(10)
    assert arcs["A1"].slew_median_pct == pytest.approx(7.5)

    # B1 holds four, 20 20 25 30, with delays 20 30 and slews 20 25
    assert (arcs["B1"].entries, arcs["B1"].median_pct) == (4, pytest.approx(22.5))
    assert arcs["B1"].delay_median_pct == pytest.approx(25)
    assert arcs["B1"].slew_median_pct == pytest.approx(22.5)


def test_cell_and_corner_medians_on_odd_and_even_counts(cells):
    corner = compare(CASES / "signoff", cells)
    cell = cell_of(corner, A21)

    # Delays 4 10 20 30 40 have the middle 20, and slews 5 10 20 25 the mean of 10 and 20
    assert cell.entries == 9
    assert cell.delay_median_pct == pytest.approx(20)
    assert cell.slew_median_pct == pytest.approx(15)

    # All nine, 4 5 10 10 20 20 25 30 40, have the middle 20, and the corner quotes signoff
    assert cell.median_pct == pytest.approx(20)
    assert (corner.entries, corner.signoff_median_pct) == (9, 20.00004)


# Worst arc and its entry


def lowered_b1(lines):
    """Give every B1 row the kit value of its own value, so that B1's median falls to 0 below A1's 10."""
    changed = []
    for line in lines:
        fields = line.split(",")
        if fields[1] == "B1-Y":
            fields[6] = fields[5]
        changed.append(",".join(fields))
    return changed


@pytest.mark.parametrize("order", ["as written", "reversed"])
@pytest.mark.parametrize("worse", ["B1", "A1"])
def test_worst_arc_in_both_orders(cells, signoff, order, worse):
    lines = csv_lines(signoff)
    if worse == "A1":
        lines = lowered_b1(lines)

        # Nine errors 0 0 0 0 4 5 10 10 40 give the corner 4
        set_signoff_median(signoff, 4.0)
    rows = lines[1:] if order == "as written" else lines[:0:-1]
    write_csv(signoff, [lines[0]] + rows)
    cell = cell_of(compare(signoff, cells), A21)
    worst = cell.worst

    # B1's 30% cell_rise entry, or A1's 40% cell_fall entry
    if worse == "B1":
        assert (cell.worst_arc.pin, cell.worst_arc.median_pct) == ("B1", pytest.approx(22.5))
        assert (worst.entry.table, worst.entry.row, worst.entry.column) == ("cell_rise", 1, 0)
        assert worst.entry.error_pct == pytest.approx(30)
    else:
        assert (cell.worst_arc.pin, cell.worst_arc.median_pct) == ("A1", pytest.approx(10))
        assert (worst.entry.table, worst.entry.row, worst.entry.column) == ("cell_fall", 1, 1)
        assert worst.entry.error_pct == pytest.approx(40)


def test_worst_arc_is_by_median_not_by_worst_entry(cells):
    # A1 holds the cell's worst entry, 40%, but B1 the greater median
    cell = cell_of(compare(CASES / "signoff", cells), A21)
    assert max(ERRORS) == 40
    assert cell.worst_arc.pin == "B1"


def test_vector_of_the_worst_entry(cells):
    worst = cell_of(compare(CASES / "signoff", cells), A21).worst

    # B1's cell_rise side is A1=1 A2=0 at row 1, column 0 only, a slew of 1e-10 s and a load of 1e-15 F
    assert worst.vector == "A1=1 A2=0"
    assert (worst.slew_ps, worst.load_ff) == (pytest.approx(100), pytest.approx(1))
    assert (worst.entry.own_ps, worst.entry.kit_ps) == (65, 50)


# Report text


def test_section_and_summary_of_a_compared_cell(cells):
    corner = compare(CASES / "signoff", cells)
    section = kit_section(cell_of(corner, A21), "build/signoff/hd-sample")
    assert tables(section)["Kit comparison"] == [
        ["A1 to Y", "5", "10.00", "7.50"],
        ["B1 to Y", "4", "25.00", "22.50"],
        ["all arcs", "9", "20.00", "15.00"],
    ]
    assert (
        "The worst arc is B1 to Y, with a median error of 22.50% over 4 entries. Its worst entry is cell_rise at a slew of"
        " 100 ps and a load of 1 fF, where the own table gives 65 ps against the kit's 50 ps, an error of 30.00%."
        " The side vector A1=1 A2=0 gave that entry."
    ) in section
    assert "The signoff run compared no table of arc A2 to Y, which missed the midpoint rule and is left out of the library." in section

    # One row per hd cell, and signoff's median quoted
    summary = kit_summary([corner])
    assert tables(summary)["Kit comparison of the hd cells"] == [
        [A21, TT, "9", "20.00", "15.00", "B1 to Y", "A1=1 A2=0"],
        [INV, TT, "none", "none", "none", "none", "none"],
    ]
    assert f"gives a kit median of 20.0000% at {TT} over the 9 entries of its csv." in summary


def test_cell_that_signoff_did_not_compare_says_why(cells):
    corner = compare(CASES / "signoff", cells)
    cell = cell_of(corner, INV)
    assert (cell.entries, cell.median_pct, cell.arcs, cell.worst) == (0, None, (), None)

    # Its only arc missed, so a sentence stands in place of figures
    reason = (
        f"The signoff run compared none of the tables of {INV}, as the library holds no arc of it."
        " Its only arc, A to Y, missed the midpoint rule and is left out."
    )
    section = kit_section(cell, "build/signoff/hd-sample")
    assert reason in section
    assert "Kit comparison" not in tables(section)
    assert "not compared, for want of a shipped table" in section
    assert reason in kit_summary([corner])
    assert f"kit median {INV} at {TT}: none, signoff compared none of its tables" in kit_lines(corner)


def test_printed_lines(cells):
    lines = kit_lines(compare(CASES / "signoff", cells))
    assert lines == [
        f"kit median at {TT}: signoff 20.0000% over 9 entries",
        f"kit median {A21} at {TT}: delay 20.00%, slew 15.00%, worst arc B1 to Y (A1=1 A2=0)",
        f"kit median {INV} at {TT}: none, signoff compared none of its tables",
    ]


@pytest.mark.parametrize(
    "change, match",
    [
        (lambda data: data["checks"]["reference"]["figures"].pop(FIGURE), f"holds no {FIGURE}"),
        (lambda data: data["checks"].pop("reference"), f"holds no {FIGURE}"),
        (lambda data: data["checks"]["reference"]["figures"][FIGURE].update(value="20"), "not a number"),
        (lambda data: data["checks"]["reference"]["figures"][FIGURE].update(value=None), "not a number"),
        (lambda data: data["checks"]["reference"]["figures"][FIGURE].update(value=True), "not a number"),
        (lambda data: data["checks"]["reference"].update(notes="none"), "not a list of texts"),
    ],
    ids=["no figure", "no reference check", "text", "null", "boolean", "notes"],
)
def test_garbled_signoff_report_fails(signoff, change, match):
    path = signoff / "report.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match=match) as error:
        read_signoff_median(signoff, TT)
    assert "report.json" in str(error.value)


def test_signoff_report_that_is_not_json_fails(signoff):
    (signoff / "report.json").write_text("{ verdict")
    with pytest.raises(ReportError, match="report.json: not a signoff report"):
        read_signoff_median(signoff, TT)


def test_missing_signoff_report_fails(cells, signoff):
    (signoff / "report.json").unlink()
    with pytest.raises(ReportError, match="report.json does not exist"):
        compare(signoff, cells)


# Refusals of the csv


def test_missing_csv_fails(cells, signoff):
    (signoff / CSV).unlink()
    with pytest.raises(ReportError, match=f"reference.{TT}.csv does not exist"):
        compare(signoff, cells)


@pytest.mark.parametrize("column", ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"])
def test_missing_column_fails(cells, signoff, column):
    lines = csv_lines(signoff)
    header = lines[0].split(",")
    position = header.index(column)
    rows = [",".join(field for number, field in enumerate(line.split(",")) if number != position) for line in lines]
    write_csv(signoff, rows)
    with pytest.raises(ReportError, match=f"csv: no column {column} in its header"):
        compare(signoff, cells)


def replace_field(signoff, line, column, value):
    """Set one field of one line of the csv, counting the header as line 1."""
    lines = csv_lines(signoff)
    fields = lines[line - 1].split(",")
    fields[column] = value
    lines[line - 1] = ",".join(fields)
    write_csv(signoff, lines)


@pytest.mark.parametrize(
    "column, value, match",
    [
        (5, "fast", "line 3: own_ps 'fast' is not a number"),
        (5, "", "line 3: own_ps '' is not a number"),
        (6, "nan", "line 3: kit_ps 'nan' is not a finite number"),
        (6, "0", "line 3: kit_ps 0 is zero"),
        (6, "-0.0", "line 3: kit_ps -0.0 is zero"),
        (0, "sky130_fd_sc_hd__o22ai_4", "line 3: 'sky130_fd_sc_hd__o22ai_4' is not an hd cell of the sample"),
        (3, "rise_power", "line 3: table 'rise_power' is not one of"),
        (1, "A3-Y", f"line 3: 'A3-Y' is not an arc of {A21}"),
        (1, "A1Y", f"line 3: 'A1Y' is not an arc of {A21}"),
        (4, "1", "line 3: index '1' is not two grid positions"),
        (4, "a b", "line 3: index 'a b' is not two grid positions"),
        (4, "0 -1", "line 3: index '0 -1' is not two grid positions"),
        (4, "\u0663 7", "line 3: index '\u0663 7' is not two grid positions"),
    ],
)
def test_garbled_row_fails(cells, signoff, column, value, match):
    replace_field(signoff, 3, column, value)
    with pytest.raises(ReportError, match=match) as error:
        compare(signoff, cells)
    assert f"reference.{TT}.csv" in str(error.value)


@pytest.mark.parametrize("index", ["1" + "0" * 5000 + " 7", f"7 {sys.maxsize + 1}"])
def test_grid_position_past_any_grid_is_refused(cells, signoff, index):
    # Python's int refuses a text of over 4300 digits, so the position is read through Decimal
    print(f"reference: an index of {len(index)} characters")
    replace_field(signoff, 3, 4, index)
    with pytest.raises(ReportError, match="line 3: index of .* digits is past any grid position"):
        read_entries(csv_path(signoff, TT), TT, cells)


@pytest.mark.parametrize(
    "index, match",
    [
        (f"{sys.maxsize} 0", f"cell_rise at index {sys.maxsize} 0 of line 3 of signoff's csv lies off its 2 x 2 grid"),
        (f"{sys.maxsize + 1} 0", "line 3: index of 19 digits is past any grid position"),
        (f"0 {sys.maxsize + 1}", "line 3: index of 19 digits is past any grid position"),
    ],
    ids=["largest int", "row past it", "column past it"],
)
def test_comparison_refuses_a_19_digit_index_where_it_reads_it(cells, signoff, index, match):
    # Leave the largest int to the grid lookup, and refuse one more in the position reader
    print(f"reference: comparing with index {index} on line 3")
    replace_field(signoff, 3, 4, index)
    with pytest.raises(ReportError, match=match):
        compare(signoff, cells)


def test_negative_kit_delay_takes_its_magnitude(cells, signoff):
    # Put the kit's a21oi_2 B1 cell_fall at 1.075 ns and 0.5 fF, -15.0773 ps, against an own -27.1309 ps
    replace_field(signoff, 3, 5, "-27.1309")
    replace_field(signoff, 3, 6, "-15.0773")
    entry = next(entry for entry in read_entries(csv_path(signoff, TT), TT, cells) if entry.line == 3)
    print(f"reference: own {entry.own_ps} ps against kit {entry.kit_ps} ps: {entry.error_pct:.4f}%")
    assert entry.error_pct == pytest.approx(12.0536 / 15.0773 * 100, rel=1e-9)
    assert entry.error_pct == pytest.approx(79.9452, abs=1e-3)


def test_csv_without_rows_fails(cells, signoff):
    write_csv(signoff, csv_lines(signoff)[:1])
    with pytest.raises(ReportError, match=f"reference.{TT}.csv: no rows"):
        compare(signoff, cells)


def test_empty_csv_fails(cells, signoff):
    (signoff / CSV).write_text("")
    with pytest.raises(ReportError, match="no column cell, arc"):
        compare(signoff, cells)


def test_row_given_twice_fails(cells, signoff):
    lines = csv_lines(signoff)
    write_csv(signoff, lines + [lines[4]])
    with pytest.raises(ReportError, match="line 11 gives the entry of line 5 again"):
        compare(signoff, cells)


@pytest.mark.parametrize("cut", ["short", "long"])
def test_row_of_another_length_fails(cells, signoff, cut):
    lines = csv_lines(signoff)
    lines[2] = lines[2].rsplit(",", 1)[0] if cut == "short" else lines[2] + ",7"
    write_csv(signoff, lines)
    with pytest.raises(ReportError, match="line 3 has not the 7 fields of its header"):
        compare(signoff, cells)


# Refusals of the tran results


@pytest.mark.parametrize("index", ["2 0", "0 2"], ids=["off index_1", "off index_2"])
def test_index_off_the_grid_fails(cells, signoff, index):
    replace_field(signoff, 3, 4, index)
    with pytest.raises(ReportError, match=f"tran_A1_Y.json: cell_rise at index {index} of line 3 of signoff's csv lies off its 2 x 2 grid"):
        compare(signoff, cells)


@pytest.mark.parametrize("arc", ["A1_Y", "A2_Y"], ids=["compared", "absent"])
def test_missing_tran_result_fails(cells, signoff, runs, arc):
    (runs / TT / A21 / f"tran_{arc}.json").unlink()
    with pytest.raises(ReportError, match=f"tran_{arc}.json does not exist"):
        compare(signoff, cells, runs)


def edit_tran(runs, cell, arc, change):
    path = runs / TT / cell / f"tran_{arc}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


@pytest.mark.parametrize(
    "arc, change, match",
    [
        ("A1_Y", lambda data: data.update(pin="A2"), "holds A2 to Y of .* not A1 to Y"),
        ("A1_Y", lambda data: data.update(corner="tt_025C_5v00"), "at tt_025C_5v00, not A1 to Y"),
        ("B1_Y", lambda data: data.pop("status"), "garbled tran result"),
        ("A2_Y", lambda data: data.update(status="maybe"), "status 'maybe' is not pass or miss"),
        ("B1_Y", lambda data: data.update(status="miss"), "has status 'miss', which the library leaves out"),
        ("B1_Y", lambda data: data["tables"].pop("cell_rise"), "garbled tran result"),
        ("B1_Y", lambda data: data["tables"]["fall_transition"]["side"][1].pop(), "fall_transition side is not a 2 x 2 grid"),
        ("B1_Y", lambda data: data["tables"]["cell_fall"]["values"].pop(), "cell_fall values is not a 2 x 2 grid"),
        ("B1_Y", lambda data: data["tables"]["cell_rise"]["side"][1].__setitem__(0, {"A1": 1}), "not a text"),
        ("B1_Y", lambda data: data.update(timing_type="setup_rising"), "timing_type 'setup_rising' differs"),
    ],
    ids=["other pin", "other corner", "no status", "bad status", "missed", "no table", "short side row", "short values", "side object", "timing type"],
)
def test_garbled_tran_result_fails(cells, runs, arc, change, match):
    edit_tran(runs, A21, arc, change)
    with pytest.raises(ReportError, match=match) as error:
        compare(CASES / "signoff", cells, runs)
    assert f"tran_{arc}.json" in str(error.value)


def test_tran_result_that_is_not_json_fails(cells, runs):
    (runs / TT / A21 / "tran_B1_Y.json").write_text("{ tables")
    with pytest.raises(ReportError, match="tran_B1_Y.json: not a tran result"):
        compare(CASES / "signoff", cells, runs)


@pytest.mark.parametrize("factor", [1.00002, 0.99998], ids=["above", "below"])
def test_own_value_of_another_build_fails(cells, runs, factor):
    # B1's cell_rise at 1 0 is 65 ps in the csv, and 2e-5 off it is past the 1e-5 allowed
    edit_tran(runs, A21, "B1_Y", lambda data: data["tables"]["cell_rise"]["values"][1].__setitem__(0, 65e-12 * factor))
    with pytest.raises(ReportError, match="come from different builds"):
        compare(CASES / "signoff", cells, runs)


def test_own_value_within_the_csv_rounding_passes(cells, runs):
    # Six significant digits of 65.0003 ps give the csv's 65
    edit_tran(runs, A21, "B1_Y", lambda data: data["tables"]["cell_rise"]["values"][1].__setitem__(0, 65.0003e-12))
    assert cell_of(compare(CASES / "signoff", cells, runs), A21).worst.entry.own_ps == 65


# Command line


@pytest.fixture
def checkout(tmp_path):
    """A project root with the checkout's config and the command line case's results of inv_2."""
    shutil.copytree(ROOT / "config", tmp_path / "config")
    shutil.copytree(CASES / "cli" / "runs", tmp_path / "build" / "runs")
    return tmp_path


def report(checkout, *extra):
    arguments = ["--root", str(checkout), "report", "--sample", str(CASES / "cli" / "sample.toml"), *extra]
    print(f"report: unfurl {' '.join(arguments)}")
    return main(arguments)


def test_command_line_adds_the_kit_comparison(checkout, capsys):
    reference = str(CASES / "cli" / "signoff")
    assert report(checkout, "--reference", reference) == 0
    printed = capsys.readouterr().out.splitlines()

    # inv_2 holds 25 10 10 20, delays 25 10 and slews 10 20, and its worst entry is cell_fall at 0 0
    assert f"report: kit median at {TT}: signoff 15.0000% over 4 entries" in printed
    assert f"report: kit median {INV} at {TT}: delay 17.50%, slew 15.00%, worst arc A to Y (none)" in printed
    text = (checkout / "build" / "report" / TT / f"{INV}.md").read_text()
    assert tables(text)["Kit comparison"] == [["A to Y", "4", "17.50", "15.00"], ["all arcs", "4", "17.50", "15.00"]]
    assert (
        "Its worst entry is cell_fall at a slew of 10 ps and a load of 1 fF, where the own table gives 15 ps against"
        " the kit's 12 ps, an error of 25.00%. The arc has no side input to set."
    ) in text
    summary = (checkout / "build" / "report" / "summary.md").read_text()
    assert tables(summary)["Kit comparison of the hd cells"] == [[INV, TT, "4", "17.50", "15.00", "A to Y", "none"]]


def test_command_line_without_reference_names_its_source(checkout, capsys):
    assert report(checkout) == 0
    assert "kit median" not in capsys.readouterr().out
    for path in (checkout / "build" / "report" / TT / f"{INV}.md", checkout / "build" / "report" / "summary.md"):
        text = path.read_text()
        assert "The comparison with the kit's tables comes from a signoff run" in text
        assert "Median delay error" not in text


def test_command_line_refusal_writes_nothing(checkout, tmp_path, capsys):
    reference = tmp_path / "signoff"
    shutil.copytree(CASES / "cli" / "signoff", reference)
    (reference / CSV).unlink()
    assert report(checkout, "--reference", str(reference)) == 2
    assert f"reference.{TT}.csv does not exist" in capsys.readouterr().err
    assert not (checkout / "build" / "report").exists()

"""Cell report and summary tests"""

import ast
import copy
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from synthetic import tables
from unfurl_margins.cells.catalogue import Project
from unfurl_margins.report.summary import ReportError, cell_report, summary_report, write_reports

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "report"
TT = "tt_025C_1v80"
HV = "tt_025C_5v00"
JOBS = [(TT, "inv_svt_r2"), (TT, "sky130_fd_sc_hd__inv_2"), (HV, "inv_hv_r2")]
LEVELS = ("vm", "vil", "vih", "vol", "voh", "nml", "nmh")


@pytest.fixture
def project(tmp_path):
    """A project root in tmp_path with the checkout's config, the case sample and every case job's results."""
    shutil.copytree(ROOT / "config", tmp_path / "config")

    # List the case jobs in place of the live sample
    shutil.copy(CASES / "sample.toml", tmp_path / "config" / "sample.toml")

    # Copy each case job's results
    for corner, cell in JOBS:
        shutil.copytree(CASES / corner / cell, tmp_path / "build" / "runs" / corner / cell)
    return Project.load(tmp_path)


def case(corner, cell, name):
    return json.loads((CASES / corner / cell / f"{name}.json").read_text())


def run_file(project, corner, cell, name):
    return Path(project.root) / "build" / "runs" / corner / cell / f"{name}.json"


def report_of(project, corner, cell):
    return (Path(project.root) / "build" / "report" / corner / f"{cell}.md").read_text()


def nothing_written(project):
    return not (Path(project.root) / "build" / "report").exists()


# Tables against the input files


def test_write_reports_writes_each_job_and_the_summary(project):
    written = write_reports(project, project.sample())
    expected = [Path("build/report") / corner / f"{cell}.md" for corner, cell in JOBS] + [Path("build/report/summary.md")]
    assert sorted(written) == sorted(expected)
    for path in expected:
        assert (Path(project.root) / path).is_file()


@pytest.mark.parametrize("corner, cell", JOBS)
def test_level_table_equals_dc(project, corner, cell):
    write_reports(project, project.sample())
    rows = tables(report_of(project, corner, cell))["Levels of each input and side vector"]
    dc = case(corner, cell, "dc")
    vectors = [(pin, vector) for pin, entry in sorted(dc["pins"].items()) for vector in entry["vectors"]]
    assert len(rows) == len(vectors)
    for row, (pin, vector) in zip(rows, vectors):
        assert row[:2] == [pin, "none"]
        for text, name in zip(row[2:], LEVELS):
            assert float(text) == pytest.approx(vector[name] * 1e3, abs=0.005), name


def test_vil_in_millivolts_by_hand(project):
    write_reports(project, project.sample())
    rows = tables(report_of(project, TT, "inv_svt_r2"))["Levels of each input and side vector"]

    # VIL of 0.71234 V in the case file, VOL 12 uV
    assert rows == [["A", "none", "842.12", "712.34", "963.48", "0.01", "1799.99", "712.33", "836.51"]]


@pytest.mark.parametrize("corner, cell", JOBS)
def test_holdout_table_equals_holdout(project, corner, cell):
    write_reports(project, project.sample())
    rows = tables(report_of(project, corner, cell))["Holdout error of each input and side vector"]
    items = case(corner, cell, "holdout")["items"]
    assert len(rows) == len(items)
    by_label = {(item["pin"], item["figure"].upper()): item for item in items}
    for row in rows:
        pin, side, figure = row[:3]
        item = by_label[(f"{pin} liberty" if side == "Liberty value" else pin, figure)]
        assert float(row[3]) == pytest.approx(item["fit"] * 1e3, abs=0.005)
        assert float(row[4]) == pytest.approx(item["holdout"] * 1e3, abs=0.005)
        assert float(row[5]) == pytest.approx(item["error_mv"], abs=0.00005)
        assert float(row[6]) == pytest.approx(item["allowed_mv"], abs=0.0005)
        assert row[7] == ("pass" if item["passed"] else "FAIL")


def test_holdout_error_by_hand(project):
    write_reports(project, project.sample())
    rows = tables(report_of(project, TT, "inv_svt_r2"))["Holdout error of each input and side vector"]

    # Fit 712.34 mV less holdout 707.34 mV is 5 mV; 5% of 707.34 mV allows 35.367 mV
    assert ["A", "none", "VIL", "712.34", "707.34", "5.0000", "35.367", "pass"] in rows
    assert ["A", "Liberty value", "VIL", "712.34", "707.34", "5.0000", "35.367", "pass"] in rows


def test_output_table_equals_dc(project):
    write_reports(project, project.sample())
    rows = tables(report_of(project, HV, "inv_hv_r2"))["Output levels in the Liberty"]
    assert rows == [["Y", "0.03", "4999.97"]]


def test_fail_marks_the_failed_item_only(project):
    write_reports(project, project.sample())
    rows = tables(report_of(project, HV, "inv_hv_r2"))["Holdout error of each input and side vector"]
    results = {(row[1], row[2]): row[7] for row in rows}

    # VIH of 2620.84 mV against 2480.84 mV misses its 124.042 mV allowance
    assert results == {
        ("none", "VIL"): "pass",
        ("none", "VIH"): "FAIL",
        ("none", "VM"): "pass",
        ("Liberty value", "VIL"): "pass",
        ("Liberty value", "VIH"): "FAIL",
    }
    for corner, cell in [(TT, "inv_svt_r2"), (TT, "sky130_fd_sc_hd__inv_2")]:
        rows = tables(report_of(project, corner, cell))["Holdout error of each input and side vector"]
        assert {row[7] for row in rows} == {"pass"}


def summary_rows(project):
    text = (Path(project.root) / "build" / "report" / "summary.md").read_text()
    return {(row[0], row[1]): row for row in tables(text)["DC noise sample summary"]}


def test_summary_gives_each_job_its_worst_and_result(project):
    write_reports(project, project.sample())
    rows = summary_rows(project)
    assert sorted(rows) == sorted(JOBS)

    # The worst of inv_svt_r2 is VIL (5 mV of 35.367), not VM with the larger 5.5 mV of 41.831
    assert rows[(TT, "inv_svt_r2")] == [TT, "inv_svt_r2", "842.12", "5.00000", "VIL of A", "35.367", "pass", "1.5", "3.4"]
    assert rows[(HV, "inv_hv_r2")][3:7] == ["140.00000", "VIH of A", "124.042", "FAIL"]
    assert rows[(TT, "sky130_fd_sc_hd__inv_2")][6] == "pass"


def test_summary_takes_the_given_worst(project):
    # Name another item as the worst; the summary does not pick its own
    path = run_file(project, TT, "inv_svt_r2", "holdout")
    holdout = json.loads(path.read_text())
    holdout["worst"] = next(item for item in holdout["items"] if item["figure"] == "vm")
    path.write_text(json.dumps(holdout))
    write_reports(project, project.sample())
    assert summary_rows(project)[(TT, "inv_svt_r2")][3:6] == ["5.50000", "VM of A", "41.831"]


@pytest.mark.parametrize(
    "change",
    [("error_mv", 4.99), ("pin", "B"), ("figure", "vih")],
    ids=["another error", "another pin", "another figure"],
)
def test_summary_refuses_a_worst_item_outside_the_items(change):
    print(f"report: worst item with {change[0]} changed to {change[1]!r}")
    dc, holdout = case(TT, "inv_svt_r2", "dc"), case(TT, "inv_svt_r2", "holdout")
    holdout["worst"] = dict(holdout["worst"], **{change[0]: change[1]})
    with pytest.raises(ReportError, match="not one of its items"):
        summary_report([(dc, holdout)])


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_summary_vm_is_the_least_in_either_order(order):
    dc, holdout = case(TT, "a21oi_test", "dc"), case(TT, "a21oi_test", "holdout")
    if order == "reversed":
        dc["pins"]["B1"]["vectors"].reverse()
        dc["pins"] = dict(reversed(list(dc["pins"].items())))
    rows = tables(summary_report([(dc, holdout)]))["DC noise sample summary"]

    # B1 with A1 high switches lowest, at 781.50 mV
    assert rows[0][2] == "781.50"


def test_cell_report_lists_every_side_vector():
    text = cell_report(case(TT, "a21oi_test", "dc"), case(TT, "a21oi_test", "holdout"))
    levels = tables(text)["Levels of each input and side vector"]
    assert [row[:2] for row in levels] == [
        ["A1", "A2=1 B1=0"],
        ["A2", "A1=1 B1=0"],
        ["B1", "A1=0 A2=0"],
        ["B1", "A1=1 A2=0"],
    ]
    errors = tables(text)["Holdout error of each input and side vector"]
    assert len(errors) == 4 * 3 + 3 * 2
    assert [row[:3] for row in errors[:3]] == [["A1", "A2=1 B1=0", figure] for figure in ("VM", "VIL", "VIH")]
    assert ["B1", "Liberty value", "VIL", "652.30", "651.30", "1.0000", "32.565", "pass"] in errors


# Broken results


def expect_failure(project, match):
    with pytest.raises(ReportError, match=match):
        write_reports(project, project.sample())
    assert nothing_written(project)


@pytest.mark.parametrize("name", ["dc", "holdout"])
@pytest.mark.parametrize("corner, cell", [(TT, "inv_svt_r2"), (HV, "inv_hv_r2")])
def test_missing_result_fails(project, corner, cell, name):
    run_file(project, corner, cell, name).unlink()
    expect_failure(project, "does not exist")


@pytest.mark.parametrize("name", ["dc", "holdout"])
def test_garbled_json_fails(project, name):
    shutil.copy(CASES / "garbled.json", run_file(project, HV, "inv_hv_r2", name))
    expect_failure(project, "not a result")


@pytest.mark.parametrize("name, text", [("dc", "[]"), ("holdout", '"holdout"'), ("dc", "")])
def test_json_of_another_shape_fails(project, name, text):
    run_file(project, TT, "inv_svt_r2", name).write_text(text)
    expect_failure(project, "not a result")


def drop(data, path):
    """Remove the key at the end of a path of keys and indices."""
    for key in path[:-1]:
        data = data[key]
    del data[path[-1]]


KEY_PATHS = [
    ("dc", ("cell",)),
    ("dc", ("corner",)),
    ("dc", ("vdd",)),
    ("dc", ("temp",)),
    ("dc", ("ngspice",)),
    ("dc", ("pins",)),
    ("dc", ("outputs",)),
    ("dc", ("core_seconds",)),
    ("dc", ("pins", "A", "vectors")),
    ("dc", ("pins", "A", "vectors", 0, "vm")),
    ("dc", ("pins", "A", "vectors", 0, "nmh")),
    ("dc", ("pins", "A", "vectors", 0, "side")),
    ("dc", ("outputs", "Y", "voh")),
    ("holdout", ("cell",)),
    ("holdout", ("corner",)),
    ("holdout", ("step_v",)),
    ("holdout", ("items",)),
    ("holdout", ("worst",)),
    ("holdout", ("passed",)),
    ("holdout", ("core_seconds",)),
    ("holdout", ("items", 0, "error_mv")),
    ("holdout", ("items", 1, "passed")),
    ("holdout", ("items", 2, "figure")),
    ("holdout", ("worst", "allowed_mv")),
    ("holdout", ("worst", "pin")),
]


@pytest.mark.parametrize("name, path", KEY_PATHS, ids=lambda value: "-".join(map(str, value)) if isinstance(value, tuple) else value)
def test_missing_key_fails(project, name, path):
    file = run_file(project, TT, "inv_svt_r2", name)
    data = json.loads(file.read_text())
    drop(data, path)
    file.write_text(json.dumps(data))
    expect_failure(project, "garbled result")


def both_reports(dc, holdout):
    """Write the cell report, then the summary, as write_reports does."""
    cell_report(dc, holdout)
    summary_report([(dc, holdout)])


@pytest.mark.parametrize("name, path", KEY_PATHS, ids=lambda value: "-".join(map(str, value)) if isinstance(value, tuple) else value)
def test_missing_key_fails_in_the_report_functions(name, path):
    files = {"dc": case(TT, "inv_svt_r2", "dc"), "holdout": case(TT, "inv_svt_r2", "holdout")}
    drop(files[name], path)
    with pytest.raises(ReportError):
        both_reports(files["dc"], files["holdout"])


@pytest.mark.parametrize(
    "name, path",
    [("dc", ("vdd",)), ("dc", ("pins", "A", "vectors", 0, "nml")), ("holdout", ("step_v",)), ("holdout", ("items", 0, "fit"))],
)
def test_missing_key_fails_in_cell_report(name, path):
    files = {"dc": case(TT, "inv_svt_r2", "dc"), "holdout": case(TT, "inv_svt_r2", "holdout")}
    drop(files[name], path)
    with pytest.raises(ReportError):
        cell_report(files["dc"], files["holdout"])


@pytest.mark.parametrize(
    "name, path",
    [("holdout", ("worst", "error_mv")), ("holdout", ("worst", "figure")), ("holdout", ("passed",)), ("dc", ("ngspice",)), ("dc", ("pins",))],
)
def test_missing_key_fails_in_summary_report(name, path):
    files = {"dc": case(TT, "inv_svt_r2", "dc"), "holdout": case(TT, "inv_svt_r2", "holdout")}
    drop(files[name], path)
    with pytest.raises(ReportError):
        summary_report([(files["dc"], files["holdout"])])


@pytest.mark.parametrize("other", [(TT, "sky130_fd_sc_hd__inv_2"), (HV, "inv_hv_r2")])
def test_holdout_of_another_job_fails(project, other):
    shutil.copy(CASES / other[0] / other[1] / "holdout.json", run_file(project, TT, "inv_svt_r2", "holdout"))
    expect_failure(project, re.escape(f"meets holdout of {other[1]} at {other[0]}"))
    with pytest.raises(ReportError, match="meets holdout"):
        cell_report(case(TT, "inv_svt_r2", "dc"), case(*other, "holdout"))


def test_results_of_another_job_fail(project):
    # Both files agree with each other but belong to another cell
    for name in ("dc", "holdout"):
        shutil.copy(CASES / TT / "sky130_fd_sc_hd__inv_2" / f"{name}.json", run_file(project, TT, "inv_svt_r2", name))
    expect_failure(project, "holds sky130_fd_sc_hd__inv_2 at tt_025C_1v80, not inv_svt_r2")


def edit_holdout(project, change):
    path = run_file(project, TT, "inv_svt_r2", "holdout")
    holdout = json.loads(path.read_text())
    change(holdout)
    path.write_text(json.dumps(holdout))


def test_holdout_without_the_liberty_vil_fails(project):
    edit_holdout(project, lambda holdout: holdout["items"].remove(
        next(item for item in holdout["items"] if (item["pin"], item["figure"]) == ("A liberty", "vil"))
    ))
    expect_failure(project, "no vil for A liberty")


def test_holdout_without_a_fitted_figure_fails(project):
    edit_holdout(project, lambda holdout: holdout["items"].remove(
        next(item for item in holdout["items"] if (item["pin"], item["figure"]) == ("A", "vm"))
    ))
    expect_failure(project, "no vm for A")


def test_holdout_item_given_twice_fails(project):
    edit_holdout(project, lambda holdout: holdout["items"].append(copy.deepcopy(holdout["items"][0])))
    expect_failure(project, "twice")


def test_holdout_item_of_a_pin_the_dc_lacks_fails(project):
    def add(holdout):
        item = copy.deepcopy(holdout["items"][0])
        item["pin"] = "B"
        holdout["items"].append(item)

    edit_holdout(project, add)
    expect_failure(project, "vil for B, which its dc result does not hold")


@pytest.mark.parametrize("where", ["item", "holdout"])
@pytest.mark.parametrize("value", ["false", 0, None])
def test_pass_flag_that_is_not_true_or_false_fails(project, where, value):
    def change(holdout):
        (holdout["items"][0] if where == "item" else holdout)["passed"] = value

    edit_holdout(project, change)
    expect_failure(project, "not true or false")


@pytest.mark.parametrize("corner, cell, passed", [(TT, "inv_svt_r2", False), (HV, "inv_hv_r2", True)])
def test_pass_flag_against_its_items_fails(project, corner, cell, passed):
    path = run_file(project, corner, cell, "holdout")
    holdout = json.loads(path.read_text())
    holdout["passed"] = passed
    path.write_text(json.dumps(holdout))
    expect_failure(project, "against its items")


def test_empty_sample_fails(project):
    with pytest.raises(ReportError, match="no job"):
        write_reports(project, [])
    assert nothing_written(project)


# Square-law estimate of the own cells


def test_square_law_tables_by_hand(project):
    write_reports(project, project.sample())
    found = tables(report_of(project, TT, "inv_svt_r2"))
    assert found["Square-law estimate"][0] == ["A", "none", "341.0", "483.00", "307.0", "-731.00"]

    # The estimate lies 40, 10 and 50 mV below the bench's 842.12, 712.34 and 963.48 mV
    assert found["Square-law estimate"][2:] == [
        ["A", "none", "VM", "842.12", "802.12", "-40.00"],
        ["A", "none", "VIL", "712.34", "702.34", "-10.00"],
        ["A", "none", "VIH", "963.48", "913.48", "-50.00"],
    ]


def test_square_law_without_levels_says_why(project):
    write_reports(project, project.sample())
    text = report_of(project, HV, "inv_hv_r2")
    assert tables(text)["Square-law estimate"][2] == ["A", "none", "VM", "2310.47", "none", "none"]
    assert "A without side inputs has no estimate, because the square law of an enhancement device does not hold at these drives, as vtn is -1.317, not above zero." in text


def test_hd_cell_report_has_no_square_law_section(project):
    write_reports(project, project.sample())
    assert "Square-law estimate" not in report_of(project, TT, "sky130_fd_sc_hd__inv_2")


def test_square_law_lines_are_printed(project, capsys):
    write_reports(project, project.sample())
    printed = capsys.readouterr().out
    assert (
        "report: square law of inv_svt_r2 A at tt_025C_1v80: VM 802.12 mV against 842.12 mV (-40.00),"
        " VIL 702.34 mV against 712.34 mV (-10.00), VIH 913.48 mV against 963.48 mV (-50.00)"
    ) in printed
    assert "report: square law of inv_hv_r2 A at tt_025C_5v00: no estimate, the square law of an enhancement device does not hold" in printed


@pytest.mark.parametrize("corner, cell", [(TT, "inv_svt_r2"), (HV, "inv_hv_r2")])
def test_missing_square_law_estimate_fails(project, corner, cell):
    run_file(project, corner, cell, "squarelaw").unlink()
    expect_failure(project, "squarelaw.json does not exist")


def test_garbled_square_law_estimate_fails(project):
    shutil.copy(CASES / "garbled.json", run_file(project, TT, "inv_svt_r2", "squarelaw"))
    expect_failure(project, "not a result")


ESTIMATE_PATHS = [
    ("cell",),
    ("drive_fractions",),
    ("pins",),
    ("pins", "A"),
    ("pins", "A", "vectors", 0, "side"),
    ("pins", "A", "vectors", 0, "levels"),
    ("pins", "A", "vectors", 0, "levels", "vih"),
    ("pins", "A", "vectors", 0, "pull_up", "k"),
]


@pytest.mark.parametrize("path", ESTIMATE_PATHS, ids=lambda value: "-".join(map(str, value)))
def test_square_law_estimate_without_a_key_fails(project, path):
    file = run_file(project, TT, "inv_svt_r2", "squarelaw")
    data = json.loads(file.read_text())
    drop(data, path)
    file.write_text(json.dumps(data))
    expect_failure(project, "garbled")


def test_square_law_estimate_without_its_reason_fails(project):
    file = run_file(project, HV, "inv_hv_r2", "squarelaw")
    data = json.loads(file.read_text())
    del data["pins"]["A"]["vectors"][0]["reason"]
    file.write_text(json.dumps(data))
    expect_failure(project, "garbled")


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda data: data.update(cell="inv_hv_r2"), "meets square-law estimate of inv_hv_r2"),
        (lambda data: data["pins"]["A"]["vectors"][0].update(side={"B": 1}), "other side vectors"),
        (lambda data: data["pins"]["A"]["vectors"].append(data["pins"]["A"]["vectors"][0]), "other side vectors"),
        (lambda data: data["pins"].update(B=data["pins"]["A"]), "other pins"),
    ],
    ids=["other cell", "other vector", "vector twice", "extra pin"],
)
def test_square_law_estimate_of_other_vectors_fails(project, change, message):
    file = run_file(project, TT, "inv_svt_r2", "squarelaw")
    data = json.loads(file.read_text())
    change(data)
    file.write_text(json.dumps(data))
    expect_failure(project, message)


def test_summary_lists_each_own_cell_estimate(project):
    write_reports(project, project.sample())
    text = (Path(project.root) / "build" / "report" / "summary.md").read_text()
    assert tables(text)["Square-law estimate of the own cells"] == [
        [TT, "inv_svt_r2", "A", "none", "-40.00", "-10.00", "-50.00"],
        [HV, "inv_hv_r2", "A", "none", "none", "none", "none"],
    ]


# Transient arcs and pin capacitance in the summary


def test_summary_lists_each_arc_and_pin_capacitance(project):
    write_reports(project, project.sample())
    found = tables((Path(project.root) / "build" / "report" / "summary.md").read_text())
    arcs, capacitances = found["Transient arcs"], found["Pin capacitance"]
    print(f"report: {len(arcs)} arcs, {len(capacitances)} pins")
    for corner, cell in JOBS:
        arc = case(corner, cell, "tran_A_Y")
        worst = arc["midpoints"]["worst"]
        row = next(row for row in arcs if row[:2] == [corner, cell])
        assert row[2:] == [
            "A to Y",
            f"{len(arc['index_1'])} x {len(arc['index_2'])}",
            str(arc["grid"]["passes"]),
            worst["table"],
            f"{worst['error'] * 1e12:.3f}",
            f"{worst['allowed'] * 1e12:.3f}",
            arc["status"],
            str(arc["runs"]),
            f"{arc['core_seconds']:.1f}",
        ]
        cap = case(corner, cell, "cap")["pins"]["A"]
        row = next(row for row in capacitances if row[:2] == [corner, cell])
        assert row[3:5] == [f"{cap['rise_capacitance'] * 1e15:.4f}", f"{cap['fall_capacitance'] * 1e15:.4f}"]


def test_error_in_picoseconds_by_hand(project):
    # The hv inverter's worst midpoint error is 9.614608571291958e-13 s in its case file
    write_reports(project, project.sample())
    arcs = tables((Path(project.root) / "build" / "report" / "summary.md").read_text())["Transient arcs"]
    assert next(row for row in arcs if row[1] == "inv_hv_r2")[6] == "0.961"


@pytest.mark.parametrize("name", ["tran_A_Y", "cap"])
def test_missing_transient_result_fails(project, name):
    run_file(project, TT, "inv_svt_r2", name).unlink()
    expect_failure(project, f"{name}.json does not exist")


@pytest.mark.parametrize(
    "name, change, match",
    [
        ("tran_A_Y", lambda data: data.update(status="maybe"), "status 'maybe'"),
        ("tran_A_Y", lambda data: data["midpoints"].pop("worst"), "garbled transient"),
        ("tran_A_Y", lambda data: data.pop("runs"), "garbled result"),
        ("cap", lambda data: data["pins"]["A"].pop("fall_capacitance"), "garbled transient"),
    ],
)
def test_garbled_transient_result_fails(project, name, change, match):
    path = run_file(project, HV, "inv_hv_r2", name)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    expect_failure(project, match)


# Imports of the report modules

PACKAGE = ROOT / "src" / "unfurl_margins"
REPORT_MODULES = ["unfurl_margins.report.error", "unfurl_margins.report.reference", "unfurl_margins.report.summary"]


@pytest.mark.parametrize("module", REPORT_MODULES)
def test_each_report_module_imports_alone_in_a_fresh_interpreter(module):
    # Import the module first of all, as a circle fails only from one side
    result = subprocess.run([sys.executable, "-c", f"import {module}"], capture_output=True, text=True, cwd=ROOT)
    print(f"report imports: {module} alone exits with {result.returncode}")
    assert result.returncode == 0, result.stderr


def module_imports(folder):
    """Map each module of a package folder to the package's modules that it imports anywhere, inside functions too."""
    folder = Path(folder)
    found = {}
    for path in sorted(folder.rglob("*.py")):
        parts = list(path.relative_to(folder.parent).with_suffix("").parts)
        package = parts[:-1]
        if parts[-1] == "__init__":
            parts = package = parts[:-1]
        names = set()
        for statement in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(statement, ast.Import):
                names.update(alias.name for alias in statement.names)
            elif isinstance(statement, ast.ImportFrom):
                # Resolve a relative import against the module's package
                base = statement.module
                if statement.level:
                    base = ".".join(package[: len(package) - statement.level + 1] + ([base] if base else []))
                names.add(base)
                names.update(f"{base}.{alias.name}" for alias in statement.names)
        found[".".join(parts)] = names
    return {module: sorted(name for name in names if name in found and name != module) for module, names in found.items()}


def circle_through(imports, module):
    """Return the shortest circle of imports from a module back to itself, as the modules in order, or None."""
    came_from = {}
    queue = [module]
    for current in queue:
        for imported in imports[current]:
            if imported == module:
                circle = [current]
                while circle[0] != module:
                    circle.insert(0, came_from[circle[0]])
                return circle + [module]
            if imported not in came_from:
                came_from[imported] = current
                queue.append(imported)
    return None


def test_no_circle_of_imports_holds_a_report_module():
    imports = module_imports(PACKAGE)
    print(f"report imports: {len(imports)} modules, reference imports {imports['unfurl_margins.report.reference']}")

    # Check the premise that the walk sees the report modules and summary's import of reference
    assert set(REPORT_MODULES) <= set(imports)
    assert "unfurl_margins.report.reference" in imports["unfurl_margins.report.summary"]

    found = {module: circle_through(imports, module) for module in REPORT_MODULES}
    assert found == dict.fromkeys(REPORT_MODULES), found


def test_a_circle_through_an_import_inside_a_function_is_found(tmp_path):
    # Make a package whose second module imports the first only when called
    package = tmp_path / "made"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "first.py").write_text("from .second import value\n")
    (package / "second.py").write_text("def value():\n    from . import first\n    return first\n")
    (package / "third.py").write_text("from .first import value\n")
    imports = module_imports(package)
    print(f"report imports: made-up package {imports}")
    assert imports == {"made": [], "made.first": ["made.second"], "made.second": ["made", "made.first"], "made.third": ["made.first"]}
    assert circle_through(imports, "made.first") == ["made.first", "made.second", "made.first"]
    assert circle_through(imports, "made.second") == ["made.second", "made.first", "made.second"]
    assert circle_through(imports, "made.third") is None

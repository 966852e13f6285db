"""Readers that refuse bad input"""

import json
import re
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from unfurl_margins.assemble.cell import AssemblyError
from unfurl_margins.assemble.cell import read_dc as read_assembly_dc
from unfurl_margins.assemble.timing import TimingError, read_tran
from unfurl_margins.cells.catalogue import CatalogueError, Project, load_cells, load_corners, load_sample
from unfurl_margins.dc.holdout import HoldoutError
from unfurl_margins.dc.holdout import read_dc as read_holdout_dc
from unfurl_margins.pending import PendingError, arc_results, check_misses, check_pending
from unfurl_margins.reading import read_json, read_text, read_toml
from unfurl_margins.report.error import ReportError
from unfurl_margins.report.summary import read_result
from unfurl_margins.tran.bench import TranError, committed_grid, read_final_grid, read_grids, write_grids

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config"

# Nesting of the review's inputs, and one far past any recursion limit
TOML_DEPTHS = (495, 5000)
JSON_DEPTHS = (991, 100000)

# One arc result of the form that the bench writes
RESULT = {
    "corner": "tt_025C_1v80",
    "cell": "sky130_fd_sc_hd__inv_2",
    "pin": "A",
    "output": "Y",
    "status": "pass",
    "index_1": [1e-11, 1e-10, 1.5e-09],
    "index_2": [5e-16, 1e-14, 1e-13],
}

# A committed grid entry that every garbled grids.toml starts from
GRID = """[grid."tt_025C_1v80/sky130_fd_sc_hd__inv_2/A/Y"]
index_1 = [1e-11, 1e-10, 1.5e-09]
index_2 = [5e-16, 1e-14, 1e-13]
"""


def copy_config(tmp_path, name):
    """Copy one committed list into tmp_path and return its path."""
    path = tmp_path / name
    shutil.copy(CONFIG / name, path)
    return path


def replace_once(path, old, new):
    """Replace one piece of a committed list, failing when the piece is not there."""
    text = path.read_text()
    assert text.count(old) >= 1, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


# Shared file reading


def test_read_text_names_the_byte_that_is_not_utf8(tmp_path):
    print("reading: a file with 0xff at byte 3")
    path = tmp_path / "list.toml"
    path.write_bytes(b"x =\xff 1\n")
    with pytest.raises(CatalogueError, match=re.escape(f"{path}: not UTF-8 text at byte 3")):
        read_text(path, CatalogueError)


def test_read_text_refuses_a_missing_file_or_a_folder(tmp_path):
    print("reading: a missing file and a folder")
    with pytest.raises(TranError, match="does not exist"):
        read_text(tmp_path / "missing.toml", TranError)
    with pytest.raises(TranError, match="does not exist"):
        read_text(tmp_path, TranError)


@pytest.mark.parametrize("depth", TOML_DEPTHS)
def test_read_toml_refuses_deep_nesting(tmp_path, depth):
    print(f"reading: TOML of {depth} brackets")
    path = tmp_path / "list.toml"
    path.write_text("x = " + "[" * depth)
    with pytest.raises(CatalogueError, match=re.escape(str(path))):
        read_toml(path, CatalogueError)


def test_read_toml_refuses_an_integer_past_the_digits_that_python_reads(tmp_path):
    # Read an integer of as many digits as Python's int reads from a text
    limit = sys.get_int_max_str_digits()
    path = tmp_path / "list.toml"
    print(f"reading: TOML of an integer of {limit} digits")
    path.write_text("x = 1" + "0" * (limit - 1) + "\n")
    assert read_toml(path, CatalogueError) == {"x": 10 ** (limit - 1)}

    # Refuse one of a digit more, and one of 5001 digits
    for digits in (limit + 1, 5001):
        print(f"reading: TOML of an integer of {digits} digits")
        path.write_text("x = 1" + "0" * (digits - 1) + "\n")
        with pytest.raises(CatalogueError, match=re.escape(f"{path}: ")):
            read_toml(path, CatalogueError)


@pytest.mark.parametrize("depth", JSON_DEPTHS)
def test_read_json_refuses_deep_nesting(tmp_path, depth):
    print(f"reading: JSON of {depth} brackets")
    path = tmp_path / "dc.json"
    path.write_text('{"pins": ' + "[" * depth)
    with pytest.raises(TimingError, match=re.escape(f"{path}: not a dc result")):
        read_json(path, TimingError, "a dc result")


@pytest.mark.parametrize("text", ["[1, 2]", '"pins"', "null", "3"])
def test_read_json_refuses_a_top_that_is_not_an_object(tmp_path, text):
    print(f"reading: JSON whose top is {text}")
    path = tmp_path / "dc.json"
    path.write_text(text)
    with pytest.raises(TimingError, match="not an object"):
        read_json(path, TimingError)


def test_read_json_and_toml_read_a_good_file(tmp_path):
    print("reading: a good TOML and JSON file")
    toml_path, json_path = tmp_path / "list.toml", tmp_path / "result.json"
    toml_path.write_text('x = [[1]]\nname = "é"\n')
    json_path.write_text('{"x": [[1]]}')
    assert read_toml(toml_path, CatalogueError) == {"x": [[1]], "name": "é"}
    assert read_json(json_path, CatalogueError) == {"x": [[1]]}


# Catalogue, corner and sample lists


@pytest.mark.parametrize("name", ["cells.toml", "corners.toml", "sample.toml"])
def test_catalogue_lists_that_are_not_utf8_are_refused(tmp_path, name):
    print(f"catalogue: {name} with a byte 0xff")
    path = copy_config(tmp_path, name)
    path.write_bytes(b"\xff" + path.read_bytes())
    project = Project.load(ROOT)
    readers = {
        "cells.toml": lambda: load_cells(path),
        "corners.toml": lambda: load_corners(path),
        "sample.toml": lambda: load_sample(path, project.cells, project.corners),
    }
    with pytest.raises(CatalogueError, match=re.escape(f"{path}: not UTF-8 text at byte 0")):
        readers[name]()


@pytest.mark.parametrize("depth", TOML_DEPTHS)
@pytest.mark.parametrize("name", ["cells.toml", "corners.toml", "sample.toml"])
def test_catalogue_lists_that_nest_deeply_are_refused(tmp_path, name, depth):
    print(f"catalogue: {name} ending in {depth} brackets")
    path = copy_config(tmp_path, name)
    path.write_text(path.read_text() + "\nx = " + "[" * depth)
    project = Project.load(ROOT)
    readers = {
        "cells.toml": lambda: load_cells(path),
        "corners.toml": lambda: load_corners(path),
        "sample.toml": lambda: load_sample(path, project.cells, project.corners),
    }
    with pytest.raises(CatalogueError, match=re.escape(str(path))):
        readers[name]()


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("vdd = 1.80", 'vdd = "x"', "vdd is 'x', not a finite number"),
        ("vdd = 1.80", "vdd = true", "vdd is True, not a finite number"),
        ("temp = 25", "temp = nan", "temp is nan, not a finite number"),
        ("temp = 25", "temp = inf", "temp is inf, not a finite number"),
        ("temp = 25", "temp = -inf", "temp is -inf, not a finite number"),
        ("own_conditions = false", 'own_conditions = "false"', "own_conditions is 'false', not true or false"),
        ("own_conditions = false", "own_conditions = 0", "own_conditions is 0, not true or false"),
        ('process = "tt"', "process = 1", "process is 1, not a string"),
        ('process = "tt"', "process = []", "process is [], not a string"),
        ('header = "sky130_fd_sc_hd__tt_025C_1v80"', "header = 1", "header is 1, not a string"),
        ('header = "sky130_fd_sc_hd__tt_025C_1v80"', "header = { a = 1 }", "header is {'a': 1}, not a string"),
        ("vdd = 1.80\n", "", "corner tt_025C_1v80 has no vdd"),
        ("[corner.tt_025C_1v80]", '[corner."tt_025C\\"1v80"]', "corner 'tt_025C\"1v80' is not a name"),
        ("[corner.tt_025C_1v80]", '[corner."tt_025C\\n1v80"]', "corner 'tt_025C\\n1v80' is not a name"),
    ],
)
def test_corner_list_refuses_a_value_of_the_wrong_type(tmp_path, old, new, message):
    print(f"catalogue: corners.toml with {new!r}")
    path = copy_config(tmp_path, "corners.toml")
    replace_once(path, old, new)
    with pytest.raises(CatalogueError, match=re.escape(message)):
        load_corners(path)


@pytest.mark.parametrize(
    "text, message", [("corner = 1\n", "corner is 1, not a table"), ("[corner]\ntt = 1\n", "corner tt is 1, not a table")]
)
def test_corner_list_refuses_a_corner_that_is_not_a_table(tmp_path, text, message):
    print(f"catalogue: corners.toml of {text!r}")
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(CatalogueError, match=re.escape(message)):
        load_corners(path)


# One hd cell and one own cell, each written whole by the cases below
HD_CELL = """[cell.sky130_fd_sc_hd__inv_2]
family = "hd"
kind = "inv"
supply = "1v8"
{pins}
"""
OWN_CELL = """[cell.inv_svt_r2]
family = "own"
kind = "inv"
supply = "1v8"
nfet = {{ model = "sky130_fd_pr__nfet_01v8", w = {w}, l = {l} }}
pfet = {{ model = "sky130_fd_pr__pfet_01v8_hvt", w = 1.30, l = 0.15 }}
pins.A = {{ direction = "input" }}
pins.Y = {{ direction = "output", function = "!A" }}
"""
NFET = 'nfet = { model = "sky130_fd_pr__nfet_01v8", w = 0.65, l = 0.15 }'
INV_PINS = 'pins.A = { direction = "input" }\npins.Y = { direction = "output", function = "!A" }'


@pytest.mark.parametrize(
    "text, message",
    [
        (HD_CELL.format(pins="pins = []"), "pins is [], not a table"),
        (HD_CELL.format(pins='pins = "A"'), "pins is 'A', not a table"),
        (HD_CELL.format(pins="pins.A = 1\n" + INV_PINS.split("\n")[1]), "pin A is 1, not a table"),
        (HD_CELL.format(pins=INV_PINS).replace('family = "hd"', "family = []"), "family [] is not one of"),
        (HD_CELL.format(pins=INV_PINS).replace('kind = "inv"', "kind = {}"), "kind {} is not one of"),
        (HD_CELL.format(pins=INV_PINS).replace('supply = "1v8"', "supply = []"), "supply []"),
        (HD_CELL.format(pins=INV_PINS.replace('"input"', "[]")), "pin A: direction []"),
        (HD_CELL.format(pins=INV_PINS.replace('"!A"', "1")), "pin Y: function is 1, not a string"),
        (HD_CELL.format(pins=INV_PINS.replace('"!A"', '"!A", three_state = []')), "pin Y: three_state is [], not a string"),
        (HD_CELL.format(pins=INV_PINS).replace("[cell.sky130_fd_sc_hd__inv_2]", '[cell."sky130_fd_sc_hd__inv\\"2"]'), "is not a name"),
        (HD_CELL.format(pins=INV_PINS.replace("pins.A", 'pins."A\\""').replace("!A", '!A\\"')), "pin 'A\"' is not a name"),
        (HD_CELL.format(pins=INV_PINS.replace("pins.Y", 'pins."Y\\n"')), "pin 'Y\\n' is not a name"),
        ("cell = 1\n", "cell is 1, not a table"),
        ("[cell]\nsky130_fd_sc_hd__inv_2 = []\n", "cell sky130_fd_sc_hd__inv_2 is [], not a table"),
        (OWN_CELL.format(w="inf", l=0.15), "nfet: w is inf, not a finite number"),
        (OWN_CELL.format(w="nan", l=0.15), "nfet: w is nan, not a finite number"),
        (OWN_CELL.format(w=0.65, l="inf"), "nfet: l is inf, not a finite number"),
        (OWN_CELL.format(w=0.65, l="nan"), "nfet: l is nan, not a finite number"),
        (OWN_CELL.format(w=0.65, l="true"), "nfet: l is True, not a finite number"),
        (OWN_CELL.format(w=0.65, l=0.15).replace('"sky130_fd_pr__nfet_01v8"', "1"), "nfet: model is 1, not a string"),
        (OWN_CELL.format(w=0.65, l=0.15).replace(NFET, "nfet = [1, 2]"), "nfet needs model, w and l"),
    ],
)
def test_cell_list_refuses_a_value_of_the_wrong_type(tmp_path, text, message):
    print(f"catalogue: cells.toml expecting {message!r}")
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(CatalogueError, match=re.escape(message)) as caught:
        load_cells(path)
    assert str(path) in str(caught.value)


def test_cell_list_reads_the_committed_catalogue_and_a_good_own_cell(tmp_path):
    print("catalogue: the committed cells.toml and one own cell")
    assert "sky130_fd_sc_hd__inv_2" in load_cells(CONFIG / "cells.toml")
    path = tmp_path / "cells.toml"
    path.write_text(OWN_CELL.format(w=0.65, l=0.15))
    cell = load_cells(path)["inv_svt_r2"]
    assert (cell.nfet.w, cell.nfet.l, cell.pfet.w) == (0.65, 0.15, 1.30)


@pytest.mark.parametrize(
    "text, message",
    [
        ("corner = 1\n", "corner is 1, not a table"),
        ("[corner]\ntt_025C_1v80 = 1\n", "corner tt_025C_1v80 is 1, not a table"),
        ("[corner.tt_025C_1v80]\ncells = [[]]\n", "[] is not a cell name"),
        ("[corner.tt_025C_1v80]\ncells = [{}]\n", "{} is not a cell name"),
        ('[corner.tt_025C_1v80]\ncells = "inv_svt_r2"\n', "cells is 'inv_svt_r2', not a list of cell names"),
    ],
)
def test_sample_list_refuses_a_value_of_the_wrong_type(tmp_path, text, message):
    print(f"catalogue: sample.toml of {text!r}")
    project = Project.load(ROOT)
    path = tmp_path / "sample.toml"
    path.write_text(text)
    with pytest.raises(CatalogueError, match=re.escape(message)):
        load_sample(path, project.cells, project.corners)


# Grids


def grid_arc(tmp_path):
    """Return a project in tmp_path and the corner, cell, pin and output of its grid entry."""
    (tmp_path / "config").mkdir(exist_ok=True)
    project = SimpleNamespace(root=tmp_path)
    return project, SimpleNamespace(name="tt_025C_1v80"), SimpleNamespace(name="sky130_fd_sc_hd__inv_2"), "A", "Y"


GARBLED_GRIDS = [
    (b"\xff" + GRID.encode(), "not UTF-8 text at byte 0"),
    (b"[\n" + GRID.encode(), "grids.toml"),
    (b"grid = 1\n", "grid is 1, not a table of arcs"),
    (GRID.replace("index_1 = [1e-11, 1e-10, 1.5e-09]\n", "").encode(), "holds ['index_2'], not index_1 and index_2"),
    (GRID.replace("[1e-11, 1e-10, 1.5e-09]", '["Y", 1e-10]').encode(), "index_1 value 0 is 'Y', not a finite number"),
    (GRID.replace("[1e-11, 1e-10, 1.5e-09]", '["Y"]').encode(), "index_1 holds 1 values, fewer than 2"),
    (GRID.replace("[1e-11, 1e-10, 1.5e-09]", "[1e-11, 1e-10, true]").encode(), "index_1 value 2 is True"),
    (GRID.replace("[1e-11, 1e-10, 1.5e-09]", "[1e-11, nan, 1.5e-09]").encode(), "index_1 value 1 is nan"),
    (GRID.replace("[1e-11, 1e-10, 1.5e-09]", "[1e-11, 1e-10, inf]").encode(), "index_1 value 2 is inf"),
    (GRID.replace("[1e-11, 1e-10, 1.5e-09]", "[]").encode(), "index_1 holds 0 values"),
    (GRID.replace("[1e-11, 1e-10, 1.5e-09]", "[1e-10, 1e-11]").encode(), "index_1 does not rise strictly"),
    (GRID.replace("[5e-16, 1e-14, 1e-13]", "[-5e-16, 1e-14, 1e-13]").encode(), "index_2 starts at -5e-16, below zero"),
    (GRID.replace("[5e-16, 1e-14, 1e-13]", "1e-13").encode(), "index_2 is 1e-13, not a list of values"),
    (GRID.replace("index_2 =", "index_3 = 1\nindex_2 =").encode(), "not index_1 and index_2"),
    (GRID.replace("sky130_fd_sc_hd__inv_2/A/Y", 'inv/A\\"/Y').encode(), "is not a key CORNER/CELL/PIN/OUTPUT"),
    (GRID.replace("/A/Y", "/A").encode(), "is not a key CORNER/CELL/PIN/OUTPUT"),
    (GRID.encode() + b"\nx = " + b"[" * 5000, "nest too deeply"),
    (b"other = 1\n" + GRID.encode(), "holds other"),
]


@pytest.mark.parametrize("data, message", GARBLED_GRIDS)
def test_committed_grid_refuses_a_garbled_grids_file(tmp_path, data, message):
    print(f"grids: committed_grid on {data[:40]!r}, expecting {message!r}")
    project, corner, cell, pin, output = grid_arc(tmp_path)
    (tmp_path / "config" / "grids.toml").write_bytes(data)
    with pytest.raises(TranError, match=re.escape(message)):
        committed_grid(project, corner, cell, pin, output)


@pytest.mark.parametrize("data, message", GARBLED_GRIDS)
def test_write_grids_refuses_a_garbled_grids_file_and_keeps_it(tmp_path, data, message):
    print(f"grids: write_grids over {data[:40]!r}, expecting {message!r}")
    project, *_ = grid_arc(tmp_path)
    path = tmp_path / "config" / "grids.toml"
    path.write_bytes(data)
    result = write_json(tmp_path / "runs" / "tran_A_Y.json", RESULT)
    with pytest.raises(TranError, match=re.escape(message)):
        write_grids(project, [result])
    assert path.read_bytes() == data


def test_write_grids_rewrites_a_good_file_that_committed_grid_reads_back(tmp_path):
    print("grids: write_grids then committed_grid")
    project, corner, cell, pin, output = grid_arc(tmp_path)
    path = tmp_path / "config" / "grids.toml"
    path.write_text(GRID.replace("/A/Y", "/B/Y"))
    result = write_json(tmp_path / "runs" / "tran_A_Y.json", dict(RESULT, index_2=[0.0, 1e-14]))
    write_grids(project, [result])
    assert committed_grid(project, corner, cell, pin, output) == (RESULT["index_1"], [0.0, 1e-14])
    assert sorted(read_grids(path)) == ["tt_025C_1v80/sky130_fd_sc_hd__inv_2/A/Y", "tt_025C_1v80/sky130_fd_sc_hd__inv_2/B/Y"]


def test_committed_grid_reads_the_committed_file():
    print("grids: every entry of config/grids.toml")
    grids = read_grids(CONFIG / "grids.toml")
    assert grids and all(len(axes["index_1"]) >= 2 and len(axes["index_2"]) >= 2 for axes in grids.values())


@pytest.mark.parametrize(
    "change, message",
    [
        ({"index_1": []}, "index_1 holds 0 values"),
        ({"index_1": [1e-10, 1e-11]}, "index_1 does not rise strictly"),
        ({"index_2": [-1e-15, 1e-14]}, "index_2 starts at -1e-15, below zero"),
        ({"index_2": [1e-15, float("inf")]}, "index_2 value 1 is inf"),
        ({"index_2": [float("nan"), 1e-14]}, "index_2 value 0 is nan"),
        ({"index_1": None}, "index_1 is None, not a list of values"),
        ({"pin": {"name": "A"}}, "its corner, cell, pin and output are"),
        ({"output": ["Y"]}, "its corner, cell, pin and output are"),
        ({"pin": 'A"'}, "is not a key CORNER/CELL/PIN/OUTPUT"),
        ({"output": "Y\n"}, "is not a key CORNER/CELL/PIN/OUTPUT"),
        ({"cell": "a/b"}, "is not a key CORNER/CELL/PIN/OUTPUT"),
    ],
)
def test_read_final_grid_refuses_a_garbled_result(tmp_path, change, message):
    print(f"grids: a result with {change}")
    path = write_json(tmp_path / "tran_A_Y.json", dict(RESULT, **change))
    with pytest.raises(TranError, match=re.escape(message)):
        read_final_grid(path)


def test_read_final_grid_refuses_a_result_without_an_axis_or_too_deep(tmp_path):
    print("grids: a result without index_2, and one too deep")
    data = dict(RESULT)
    del data["index_2"]
    path = write_json(tmp_path / "tran_A_Y.json", data)
    with pytest.raises(TranError, match="has no index_2"):
        read_final_grid(path)
    path.write_text('{"pins": ' + "[" * 100000)
    with pytest.raises(TranError, match="not a tran result"):
        read_final_grid(path)


# Pending list and arc results


def test_pending_list_that_is_not_utf8_is_refused(tmp_path):
    print("pending: a list with a byte 0xff")
    path = tmp_path / "pending"
    path.write_bytes(b"unbuilt:cell:x three words here\n\xff\n")
    with pytest.raises(PendingError, match=re.escape(f"{path}: not UTF-8 text at byte 32")):
        check_pending(path)


@pytest.mark.parametrize("status", ["mis", None, "PASS", ["miss"], {"miss": 1}, True])
def test_arc_results_refuse_a_status_that_is_neither_pass_nor_miss(tmp_path, status):
    print(f"pending: an arc result of status {status!r}")
    write_json(tmp_path / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_2" / "tran_A_Y.json", dict(RESULT, status=status))
    with pytest.raises(PendingError, match=re.escape(f"status is {status!r}, not one of pass, miss")):
        arc_results(tmp_path)
    with pytest.raises(PendingError, match="not one of pass, miss"):
        check_misses([], tmp_path)


@pytest.mark.parametrize("change", [{"pin": {"A": 1}}, {"output": ["Y"]}, {"cell": None}, {"corner": 'tt"'}])
def test_arc_results_refuse_a_garbled_name(tmp_path, change):
    print(f"pending: an arc result with {change}")
    write_json(tmp_path / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_2" / "tran_A_Y.json", dict(RESULT, **change))
    with pytest.raises(PendingError, match="not a name"):
        arc_results(tmp_path)


def test_arc_results_refuse_deep_nesting_and_read_good_results(tmp_path):
    print("pending: a result too deep, then two good ones of unequal status in both orders")
    folder = tmp_path / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_2"
    write_json(folder / "tran_A_Y.json", RESULT)
    (folder / "tran_B_Y.json").write_text('{"pins": ' + "[" * 100000)
    with pytest.raises(PendingError, match="tran_B_Y.json: not a tran result"):
        arc_results(tmp_path)
    write_json(folder / "tran_B_Y.json", dict(RESULT, pin="B", status="miss"))
    statuses = {key: status for key, (status, _) in arc_results(tmp_path).items()}
    assert statuses == {
        "miss:arc:tt_025C_1v80/sky130_fd_sc_hd__inv_2/A_Y": "pass",
        "miss:arc:tt_025C_1v80/sky130_fd_sc_hd__inv_2/B_Y": "miss",
    }


# Result files of assembly and holdout


@pytest.mark.parametrize("change", [{"pin": {"A": 1}}, {"pin": ["A"]}, {"output": {"Y": 1}}, {"output": ["Y"]}])
def test_read_tran_refuses_a_pin_or_output_that_is_not_a_name(tmp_path, change):
    print(f"assembly: a tran result with {change}")
    project = Project.load(ROOT)
    cell, corner = project.cell("sky130_fd_sc_hd__inv_2"), project.corner("tt_025C_1v80")
    path = write_json(tmp_path / "tran_A_Y.json", dict(RESULT, **change))
    with pytest.raises(TimingError, match="is not an (input|output) of sky130_fd_sc_hd__inv_2"):
        read_tran(path, cell, corner)


@pytest.mark.parametrize(
    "reader, error",
    [
        (lambda path: read_tran(path, Project.load(ROOT).cell("sky130_fd_sc_hd__inv_2"), Project.load(ROOT).corner("tt_025C_1v80")), TimingError),
        (read_assembly_dc, AssemblyError),
        (read_holdout_dc, HoldoutError),
        (lambda path: read_result(path, ["cell"]), ReportError),
    ],
)
@pytest.mark.parametrize("data", [b'{"pins": ' + b"[" * 100000, b"\xff{}", b"[]"])
def test_result_readers_refuse_deep_nesting_bad_bytes_and_a_list(tmp_path, reader, error, data):
    print(f"results: {data[:12]!r} to {error.__name__}")
    path = tmp_path / "result.json"
    path.write_bytes(data)
    with pytest.raises(error, match=re.escape(f"{path}: not")):
        reader(path)


def test_the_command_prints_one_line_for_each_reader_error():
    # A reader's own error that the command does not list would print a traceback
    from unfurl_margins.cells.function import FunctionError
    from unfurl_margins.cli import project_errors

    print("cli: the error types that stop a command with one line")
    errors = project_errors()
    for error in (CatalogueError, TimingError, AssemblyError, HoldoutError, PendingError, TranError, ReportError, FunctionError):
        assert issubclass(error, errors), error.__name__

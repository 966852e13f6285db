"""Liberty subset tests"""

import time
from pathlib import Path

import pytest

from opensta import run_script
from synthetic import kit_liberty
from unfurl_margins.liberty.header import THRESHOLDS, UNITS
from unfurl_margins.liberty.parse import parse_file, parse_text
from unfurl_margins.liberty.subset import subset
from unfurl_margins.liberty.tree import Complex, Group, LibertyError, unquote
from unfurl_margins.liberty.write import write, write_file

CASES = Path(__file__).parent / "cases" / "liberty"
BASE = (CASES / "subset_library.lib").read_text()
KIT_CELLS = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3_1"]


def library(text=BASE):
    """Parse the three-cell case library, or a changed copy of its text."""
    return parse_text(text, "subset_library.lib")


def referable(item):
    """Tell whether a library-level statement is a template or a noise group."""
    return type(item) is Group and (item.kind.endswith("_template") or item.kind in ("input_voltage", "output_voltage"))


def header(tree):
    """Return the library-level statements that subset keeps whole."""
    return [item for item in tree.items if not (type(item) is Group and item.kind == "cell") and not referable(item)]


def kept(tree):
    """Name the templates and noise groups of a library, in order."""
    return [f"{item.kind} {item.name}" for item in tree.items if referable(item)]


def refused(tree, cells):
    """Subset a library in a way that must fail, and return the message."""
    with pytest.raises(LibertyError) as caught:
        subset(tree, cells)
    print(caught.value)
    return str(caught.value)


# Case library


WAVEFORM = "lu_table_template waveform_2x2"
NOISE = ["input_voltage INV__A", "output_voltage INV__Y"]


@pytest.mark.parametrize(
    "cells, expected",
    [
        (["INV"], ["lu_table_template delay_2x2", WAVEFORM] + NOISE),
        (["BUF"], ["power_lut_template power_2", WAVEFORM]),
        (["TIEHI"], [WAVEFORM]),
        (["INV", "BUF"], ["lu_table_template delay_2x2", "power_lut_template power_2", WAVEFORM] + NOISE),
        (["BUF", "TIEHI"], ["power_lut_template power_2", WAVEFORM]),
        (["TIEHI", "BUF", "INV"], ["lu_table_template delay_2x2", "power_lut_template power_2", WAVEFORM] + NOISE),
    ],
)
def test_templates_and_noise_groups_follow_the_kept_cells(cells, expected):
    tree = library()
    result = subset(tree, cells)
    print(f"{', '.join(cells)}: {', '.join(kept(result))}")

    # Keep exactly the named groups and cells, in the library's order
    assert kept(result) == expected
    order = [cell.name for cell in tree.groups("cell")]
    assert [cell.name for cell in result.groups("cell")] == sorted(cells, key=order.index)
    for cell in result.groups("cell"):
        assert cell == tree.group("cell", cell.name)
    for item in result.items:
        if referable(item):
            assert item == tree.group(item.kind, item.name)

    # Keep the header whole and leave the input as it was
    assert result.kind == "library" and result.args == tree.args
    assert header(result) == header(tree)
    assert tree == library()
    assert parse_text(write(result)) == result


def test_result_is_a_copy():
    tree = library()
    result = subset(tree, ["INV"])
    result.group("cell", "INV").set("area", "9.0")
    result.group("operating_conditions", "unit_tt").set("temperature", "85.0")
    assert tree == library()


def test_quoted_names_are_accepted():
    assert subset(library(), ['"INV"', "BUF"]) == subset(library(), ["INV", "BUF"])


@pytest.mark.parametrize(
    "cells, reason",
    [
        ([], "subset of library unit_subset needs at least one cell"),
        (["INV", "INV"], "cell INV is named twice"),
        (["INV", '"INV"'], "cell INV is named twice"),
        (["NAND2"], "library unit_subset holds no cell NAND2"),
        (["NAND2", "INV", "NOR2"], "library unit_subset holds no cell NAND2, NOR2"),
        ("INV", "a list of cell names, not the one text 'INV'"),
    ],
)
def test_bad_cell_list_is_refused(cells, reason):
    assert reason in refused(library(), cells)


def test_cell_held_twice_is_refused():
    tree = library()
    tree.items.append(tree.group("cell", "BUF"))
    assert "cell BUF is given 2 times in library unit_subset" in refused(tree, ["INV", "BUF"])
    assert len(subset(tree, ["INV"]).groups("cell")) == 1


# Hold each cell twice in turn, at each place of the list, so that no other name can stand in the message
@pytest.mark.parametrize("held_twice", ["BUF", "INV", "TIEHI"])
@pytest.mark.parametrize("position", [0, 1, 2])
@pytest.mark.parametrize("copies", [2, 3])
def test_duplicate_message_names_the_cell_held_twice(held_twice, position, copies):
    others = [name for name in ("BUF", "INV", "TIEHI") if name != held_twice]
    cells = others[:position] + [held_twice] + others[position:]
    tree = library()
    tree.items += [tree.group("cell", held_twice)] * (copies - 1)
    assert refused(tree, cells) == f"cell {held_twice} is given {copies} times in library unit_subset"


def test_top_group_that_is_not_a_library_is_refused():
    assert "the top group is cell, not library" in refused(library().group("cell", "INV"), ["INV"])
    assert "subset takes a library group, not a str" in refused("library", ["INV"])


def test_undefined_template_is_refused():
    tree = library(BASE.replace('cell_rise ("delay_2x2")', 'cell_rise ("delay_4x4")'))
    message = refused(tree, ["INV"])
    assert 'cell ("INV") / pin ("Y") / timing () / cell_rise ("delay_4x4")' in message
    assert "names template delay_4x4, which library unit_subset does not define" in message

    # Accept it while the cell that names it is left out
    assert kept(subset(tree, ["BUF"])) == ["power_lut_template power_2", WAVEFORM]


def test_undefined_template_of_a_header_group_is_refused():
    waveform = 'normalized_driver_waveform ("waveform_2x2")'
    tree = library(BASE.replace(waveform, waveform.replace("2x2", "3x3")))
    message = refused(tree, ["TIEHI"])
    assert 'library unit_subset / normalized_driver_waveform ("waveform_3x3") names template waveform_3x3' in message


@pytest.mark.parametrize(
    "old, new, group",
    [
        ('input_voltage : "INV__A"', 'input_voltage : "INV__B"', 'pin ("A"): input_voltage : "INV__B"'),
        ('output_voltage : "INV__Y"', 'output_voltage : "INV__Z"', 'pin ("Y"): output_voltage : "INV__Z"'),
        ('input_voltage : "INV__A"', 'input_voltage : "INV__Y"', 'pin ("A"): input_voltage : "INV__Y"'),
    ],
)
def test_undefined_noise_group_is_refused(old, new, group):
    tree = library(BASE.replace(old, new))
    message = refused(tree, ["BUF", "INV"])
    assert f'cell ("INV") / {group}' in message and "which library unit_subset does not define" in message


# Kit


def opensta_output(path, cells, folder):
    """Read a library in OpenSTA, report two cells, and return the output of a clean run."""
    script = folder / "read.tcl"
    reports = "".join(f"report_lib_cell [get_lib_cells */{cell}]\n" for cell in cells)
    script.write_text(f"read_liberty {path}\n{reports}")
    output = run_script(script)
    for cell in cells:
        assert f"Cell {cell}\n" in output, output
    return output


@pytest.fixture(scope="module")
def kit_tt():
    """Parse the kit's tt file once, and subset it to the two kit cells."""
    path = kit_liberty("sky130_fd_sc_hd__tt_025C_1v80.lib")
    start = time.perf_counter()
    tree = parse_file(path)
    result = subset(tree, KIT_CELLS)
    print(f"\nparse and subset of {path.name}  {time.perf_counter() - start:.2f} s")
    return path, tree, result


def tables(group):
    """Yield a group and every group within it that holds a values table."""
    if any(type(item) is Complex and item.name == "values" for item in group.items):
        yield group
    for item in group.items:
        if type(item) is Group:
            yield from tables(item)


@pytest.mark.kit
def test_opensta_reads_the_whole_kit_file(tmp_path):
    opensta_output(kit_liberty("sky130_fd_sc_hd__tt_025C_1v80.lib"), KIT_CELLS, tmp_path)


@pytest.mark.kit
def test_kit_subset_keeps_the_templates_its_tables_use(kit_tt):
    path, tree, result = kit_tt
    assert [cell.name for cell in result.groups("cell")] == KIT_CELLS
    for name in KIT_CELLS:
        assert result.group("cell", name) == tree.group("cell", name)

    # Gather the template names of the kept tables, in the cells and in the header
    used = set()
    for item in result.items:
        if type(item) is Group and not item.kind.endswith("_template"):
            used |= {unquote(table.args[0]) for table in tables(item)}
    print(f"templates used: {', '.join(sorted(used))}")
    assert "scalar" not in used

    # Keep exactly those templates, each as the input defines it
    templates = [item for item in result.items if type(item) is Group and item.kind.endswith("_template")]
    assert sorted(template.name for template in templates) == sorted(used)
    for template in templates:
        assert template == tree.group(template.kind, template.name)
    defined = [item for item in tree.items if type(item) is Group and item.kind.endswith("_template")]
    assert len(templates) < len(defined)


@pytest.mark.kit
def test_kit_subset_keeps_units_thresholds_and_conditions(kit_tt):
    path, tree, result = kit_tt
    for name in UNITS + THRESHOLDS + ("slew_derate_from_library", "default_operating_conditions"):
        assert result.attribute(name) == tree.attribute(name), name

    # Compare the complex unit and the operating conditions whole
    def units(library):
        return [item for item in library.items if type(item) is Complex and item.name == "capacitive_load_unit"]

    assert units(result) == units(tree) and len(units(tree)) == 1
    assert result.groups("operating_conditions") == tree.groups("operating_conditions")
    assert len(tree.groups("operating_conditions")) == 1
    assert header(result) == header(tree)


@pytest.mark.kit
def test_opensta_reads_the_kit_subset(kit_tt, tmp_path):
    path, tree, result = kit_tt
    written = tmp_path / "subset.lib"
    write_file(result, written)
    print(f"{written.name}: {written.stat().st_size} bytes")
    output = opensta_output(written, KIT_CELLS, tmp_path)
    assert output.count("A -> Y") == 2 and "C -> Y" in output

"""Slew limits against the slew index of each arc"""

import os
import re
from collections import defaultdict
from pathlib import Path

import pytest

from opensta import run_script
from unfurl_margins.liberty import LibertyError, merge, parse_file, parse_text
from unfurl_margins.liberty.limits import slew_limit_misses
from unfurl_margins.liberty.tree import Attribute, Complex, Group

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "liberty" / "slew_limits.lib"
SAMPLES = sorted((ROOT / "samples").glob("*/*.lib"))
STA_CASES = ROOT / "tests" / "cases" / "sta"

# Tables of the case whose slew index ends at 1.5, by related pin
ALL_TABLES = [("A", "cell_fall"), ("A", "cell_rise"), ("B", "cell_fall"), ("B", "cell_rise")]


def case_library():
    return parse_file(CASE)


def cell_of(library):
    return library.group("cell", "nand2")


def timing_of(library, number):
    return cell_of(library).group("pin", "Y").groups("timing")[number]


def set_complex(group, name, text):
    """Replace the one list of a complex attribute such as index_1."""
    found = [item for item in group.items if type(item) is Complex and item.name == name]
    assert len(found) == 1
    found[0].args = [f'"{text}"']


def misses_of(library):
    """Run the check and return its misses as sorted pin and table pairs."""
    misses = slew_limit_misses(library)
    for miss in misses:
        print(f"slew limit: {miss.message()}")
    print(f"slew limit: {len(misses)} tables miss")
    return sorted((miss.pin, miss.table) for miss in misses)


# Written libraries


def test_six_sample_libraries_are_committed():
    print(f"slew limit: {len(SAMPLES)} sample libraries")
    assert len(SAMPLES) == 6


@pytest.mark.parametrize("path", SAMPLES, ids=[f"{path.parent.name}/{path.stem}" for path in SAMPLES])
def test_every_slew_that_a_sample_allows_lies_within_its_arcs(path):
    print(f"slew limit: reading {path.relative_to(ROOT)}")
    library = parse_file(path)
    assert misses_of(library) == []


def test_every_slew_that_a_corner_library_allows_lies_within_its_arcs():
    # Merge the samples of each family and corner as make does
    families = defaultdict(list)
    for path in SAMPLES:
        library = parse_file(path)
        families[library.name].append(library)
    assert len(families) == 3
    for name, libraries in sorted(families.items()):
        print(f"slew limit: merging {len(libraries)} samples into {name}")
        assert misses_of(merge(libraries, name)) == []


def test_opensta_reports_a_slew_past_the_limit_of_the_samples():
    print("slew limit: timing inv_svt_r2 into inv_2 through 0.32 pF in OpenSTA")
    environment = dict(os.environ, SAMPLES=str(ROOT / "samples"), CASES=str(STA_CASES))
    output = run_script(STA_CASES / "slew_limit.tcl", environment)

    # Find the driver pin past the limit of 1.5 ns
    found = re.search(r"^u1/Y\s+(\S+)\s+(\S+)\s+(\S+) \(VIOLATED\)$", output, re.MULTILINE)
    assert found, output
    limit, slew, slack = (float(text) for text in found.groups())
    assert limit == 1.5
    assert 2.5 < slew < 2.7
    assert slack == pytest.approx(limit - slew, abs=2e-3)


# Limits and indices


def test_limit_equal_to_the_last_slew_is_met():
    assert misses_of(case_library()) == []


def test_limit_written_with_more_digits_is_met():
    library = case_library()
    library.set("default_max_transition", "1.5000000000")
    assert misses_of(library) == []


def test_limit_just_past_the_last_slew_misses_every_table():
    library = case_library()
    library.set("default_max_transition", "1.5000000001")
    assert misses_of(library) == ALL_TABLES


@pytest.mark.parametrize("short", ["cell_rise", "cell_fall"])
def test_index_just_short_of_the_limit_misses_in_its_own_table_only(short):
    library = case_library()
    set_complex(timing_of(library, 0).group(short), "index_1", "0.01, 0.2, 1.4999999999")
    misses = slew_limit_misses(library)
    assert [(miss.pin, miss.output, miss.table) for miss in misses] == [("A", "Y", short)]
    assert misses[0].last == pytest.approx(1.4999999999, rel=1e-12)
    assert misses[0].limit == "1.5"


def test_pin_limit_below_the_library_limit_takes_its_place():
    library = case_library()
    library.set("default_max_transition", "2.0")
    cell_of(library).group("pin", "A").set("max_transition", "1.0")
    assert misses_of(library) == [("B", "cell_fall"), ("B", "cell_rise")]


def test_pin_limit_above_the_library_limit_takes_its_place():
    library = case_library()
    library.set("default_max_transition", "1.0")
    cell_of(library).group("pin", "A").set("max_transition", "2.0")
    assert misses_of(library) == [("A", "cell_fall"), ("A", "cell_rise")]


def test_library_without_a_limit_misses_every_table_with_a_slew_axis():
    library = case_library()
    library.remove("default_max_transition")
    misses = slew_limit_misses(library)
    assert sorted((miss.pin, miss.table) for miss in misses) == ALL_TABLES
    assert all(miss.limit is None for miss in misses)
    assert "allows any slew" in misses[0].message()


def test_table_without_its_own_index_takes_the_template_index():
    library = case_library()
    template = library.group("lu_table_template", "delay_3_2")
    set_complex(template, "index_1", "0.01, 0.2, 1.2")
    assert misses_of(library) == [("B", "cell_rise")]


def test_slew_on_the_second_axis_is_read_there():
    library = case_library()
    template = library.group("lu_table_template", "load_then_slew")
    set_complex(template, "index_2", "0.01, 0.2, 1.2")
    assert misses_of(library) == [("B", "cell_fall")]


def test_load_axis_is_not_taken_for_a_slew():
    library = case_library()
    template = library.group("lu_table_template", "load_then_slew")
    set_complex(template, "index_1", "0.001, 0.002")
    assert misses_of(library) == []


def test_table_without_a_slew_axis_is_not_checked():
    library = case_library()
    library.remove("default_max_transition")
    table = Group("rise_transition", ['"load_only"'], [Complex("values", ['"0.01, 0.02"'])])
    timing_of(library, 1).items.append(table)
    assert misses_of(library) == ALL_TABLES


def test_arc_of_two_related_pins_is_checked_against_each():
    library = case_library()
    timing_of(library, 0).set("related_pin", '"A B"')
    cell_of(library).group("pin", "B").set("max_transition", "1.6")
    assert misses_of(library) == [("B", "cell_fall"), ("B", "cell_fall"), ("B", "cell_rise"), ("B", "cell_rise")]


# Refusals


@pytest.mark.parametrize("text", ["fast", "0", "-1.5", '"1.5"'])
def test_garbled_library_limit_fails(text):
    library = case_library()
    library.set("default_max_transition", text)
    with pytest.raises(LibertyError, match=r"default_max_transition is .*, not a number above zero"):
        slew_limit_misses(library)


def test_garbled_pin_limit_fails():
    library = case_library()
    cell_of(library).group("pin", "A").set("max_transition", "1.5.0")
    with pytest.raises(LibertyError, match=r"pin \(\"A\"\): max_transition is 1.5.0"):
        slew_limit_misses(library)


def test_pin_limit_given_twice_fails():
    library = case_library()
    cell_of(library).group("pin", "A").items += [Attribute("max_transition", "1.5"), Attribute("max_transition", "2")]
    with pytest.raises(LibertyError, match="max_transition is given 2 times"):
        slew_limit_misses(library)


def test_pin_given_twice_fails():
    library = case_library()
    cell_of(library).items.append(Group("pin", ['"A"'], [Attribute("direction", '"input"')]))
    with pytest.raises(LibertyError, match=r"pin \(\"A\"\): the pin is given twice"):
        slew_limit_misses(library)


def test_arc_without_a_related_pin_fails():
    library = case_library()
    timing_of(library, 1).remove("related_pin")
    with pytest.raises(LibertyError, match="the arc has no related_pin"):
        slew_limit_misses(library)


def test_related_pin_that_the_cell_lacks_fails():
    library = case_library()
    timing_of(library, 1).set("related_pin", '"C"')
    with pytest.raises(LibertyError, match="related_pin C is not a pin of the cell"):
        slew_limit_misses(library)


def test_table_of_an_undefined_template_fails():
    library = case_library()
    timing_of(library, 0).group("cell_rise").args = ['"delay_9_9"']
    with pytest.raises(LibertyError, match="template delay_9_9 is not defined"):
        slew_limit_misses(library)


@pytest.mark.parametrize(
    "index, message",
    [("0.01, 0.2, x", "entry 2 is 'x'"), ("1.5, 0.2, 0.01", "does not rise strictly"), ("", "index_1 is empty")],
)
def test_garbled_index_fails(index, message):
    library = case_library()
    set_complex(timing_of(library, 0).group("cell_fall"), "index_1", index)
    with pytest.raises(LibertyError, match=message):
        slew_limit_misses(library)


def test_group_other_than_a_library_fails():
    with pytest.raises(LibertyError, match="needs a library group"):
        slew_limit_misses(cell_of(case_library()))


def test_cut_file_fails():
    text = CASE.read_text()
    with pytest.raises(LibertyError):
        slew_limit_misses(parse_text(text[: len(text) // 2], "slew_limits.lib"))

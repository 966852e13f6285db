"""Liberty header tests"""

import re
import time
from fractions import Fraction
from pathlib import Path

import pytest

from synthetic import kit_liberty
from test_liberty_round_trip import listed_files
from unfurl_margins.liberty import LibertyError, read_header
from unfurl_margins.liberty.header import (
    THRESHOLDS,
    capacitive_load_unit_size,
    time_unit_size,
)

CASES = Path(__file__).parent / "cases" / "liberty"
BASE = (CASES / "cell_library.lib").read_text()

NANOSECOND = Fraction(1, 10**9)
PICOFARAD = Fraction(1, 10**12)


def edited(tmp_path, name, value):
    """Write the case library with one header attribute set to a value, or removed when None."""
    pattern = re.compile(rf"^    {name} : [^;]*;\n", re.MULTILINE)
    assert len(pattern.findall(BASE)) == 1, name
    line = "" if value is None else f"    {name} : {value};\n"
    path = tmp_path / "edited.lib"
    path.write_text(pattern.sub(line, BASE))
    return path


@pytest.mark.kit
def test_kit_tt_header():
    path = kit_liberty("sky130_fd_sc_hd__tt_025C_1v80.lib")

    # Read the header alone
    start = time.perf_counter()
    header = read_header(path)
    seconds = time.perf_counter() - start
    print(f"\nheader of {path.name} read in {seconds:.3f} s")

    # Expect the parse to have stopped before the first cell, counted rather than timed
    assert header.library.groups("cell") == []
    assert header.library.groups("lu_table_template")

    # Check thresholds, derate and conditions
    assert [getattr(header, name) for name in THRESHOLDS] == [50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0]
    assert header.slew_derate_from_library == 1.0
    assert header.nom_voltage == 1.8
    assert header.nom_temperature == 25.0
    assert header.nom_process == 1.0
    assert header.default_operating_conditions == "tt_025C_1v80"
    assert header.operating_conditions.name == "tt_025C_1v80"
    assert header.operating_conditions.attribute("voltage") == "1.8000000000"

    # Check units and the cell-free library
    assert (header.time_unit, header.voltage_unit, header.current_unit) == ("1ns", "1V", "1mA")
    assert (header.leakage_power_unit, header.pulling_resistance_unit) == ("1nW", "1kohm")
    assert header.capacitive_load_unit == "1pf"
    assert (header.time_unit_seconds, header.capacitive_load_unit_farads) == (NANOSECOND, PICOFARAD)
    assert header.library.kind == "library"
    assert header.library.groups("cell") == []
    assert header.library.groups("lu_table_template")


@pytest.mark.kit
@pytest.mark.parametrize("name", listed_files())
def test_kit_header_units_are_1ns_and_1pf(name):
    header = read_header(kit_liberty(name))
    print(f"header: {name} has {header.time_unit} and {header.capacitive_load_unit}")
    assert (header.time_unit, header.capacitive_load_unit) == ("1ns", "1pf")
    assert (header.time_unit_seconds, header.capacitive_load_unit_farads) == (NANOSECOND, PICOFARAD)


@pytest.mark.kit
def test_kit_ss_header():
    header = read_header(kit_liberty("sky130_fd_sc_hd__ss_100C_1v60.lib"))
    assert header.nom_voltage == 1.6
    assert header.nom_temperature == 100.0
    assert header.default_operating_conditions == "ss_100C_1v60"


def test_case_header():
    header = read_header(CASES / "cell_library.lib")
    assert header.capacitive_load_unit == "1pf"
    assert (header.time_unit_seconds, header.capacitive_load_unit_farads) == (NANOSECOND, PICOFARAD)
    assert header.nom_voltage == 1.8
    assert header.library.groups("cell") == []
    assert header.library.find("input_voltage", "CELL__A") is not None


def test_cells_are_not_read(tmp_path):
    path = tmp_path / "garbled_cell.lib"
    path.write_text(BASE.replace("area : 1.25;", "area : 1.25; #"))
    assert read_header(path).nom_voltage == 1.8


def test_garbled_header_names_line_and_column(tmp_path):
    path = edited(tmp_path, "nom_voltage", "1.8 @")
    with pytest.raises(LibertyError) as caught:
        read_header(path)
    assert (caught.value.line, caught.value.column) == (22, 23)


@pytest.mark.parametrize("name", THRESHOLDS + ("slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process"))
def test_missing_number_is_named(tmp_path, name):
    path = edited(tmp_path, name, None)
    with pytest.raises(LibertyError, match=rf"edited.lib: library attribute {name} is missing"):
        read_header(path)


@pytest.mark.parametrize("name", THRESHOLDS + ("slew_derate_from_library", "nom_voltage"))
@pytest.mark.parametrize("value", ["5O.0", '"50.0"', "fifty", "nan", "inf"])
def test_garbled_number_is_named(tmp_path, name, value):
    path = edited(tmp_path, name, value)
    with pytest.raises(LibertyError, match=rf"edited.lib: library attribute {name} is .*, not a number"):
        read_header(path)


@pytest.mark.parametrize("name", ["input_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library", "nom_voltage", "nom_temperature"])
@pytest.mark.parametrize("value", ["1e99999999999999999999", "1e999", "-1.8e308", "1e-400", "-1e-99999999999999999999"])
def test_number_beyond_a_float_is_refused(tmp_path, name, value):
    path = edited(tmp_path, name, value)
    reason = f"library attribute {name} is {value}, outside the range of a floating-point number"
    with pytest.raises(LibertyError, match=rf"edited.lib: {re.escape(reason)}"):
        read_header(path)


@pytest.mark.parametrize("value", ["1.7e308", "5e-324", "-5e-324"])
def test_number_at_the_ends_of_a_float_is_read(tmp_path, value):
    header = read_header(edited(tmp_path, "nom_voltage", value))
    print(f"header: nom_voltage {value} reads as {header.nom_voltage!r}")
    assert header.nom_voltage == float(value) != 0


@pytest.mark.parametrize("name", ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit", "default_operating_conditions"])
def test_missing_unit_is_named(tmp_path, name):
    path = edited(tmp_path, name, None)
    with pytest.raises(LibertyError, match=rf"library attribute {name} is missing"):
        read_header(path)


def test_missing_capacitive_load_unit_fails(tmp_path):
    path = tmp_path / "edited.lib"
    path.write_text(BASE.replace('    capacitive_load_unit (1.0, "pf");\n', ""))
    with pytest.raises(LibertyError, match="capacitive_load_unit is given 0 times"):
        read_header(path)


@pytest.mark.parametrize("scale", ["1e1000000", "1e-1000030", "1e400", "1e-400", "1e99999999999999999999"])
def test_capacitive_load_unit_beyond_a_float_is_refused(tmp_path, scale):
    path = tmp_path / "edited.lib"
    path.write_text(BASE.replace('capacitive_load_unit (1.0, "pf");', f'capacitive_load_unit ({scale}, "pf");'))
    reason = f"capacitive_load_unit scale is {scale}, outside the range of a floating-point number"
    with pytest.raises(LibertyError, match=rf"edited.lib: {re.escape(reason)}"):
        read_header(path)


@pytest.mark.parametrize(
    "scale, text",
    [
        ("1.0000000000", "1pf"),
        ("1.00000000000000000000000000001", "1.00000000000000000000000000001pf"),
        ("1e2", "100pf"),
        ("0.0010", "0.001pf"),
    ],
)
def test_capacitive_load_unit_scale_is_written_exactly(tmp_path, scale, text):
    path = tmp_path / "edited.lib"
    path.write_text(BASE.replace('capacitive_load_unit (1.0, "pf");', f'capacitive_load_unit ({scale}, "pf");'))
    assert read_header(path).capacitive_load_unit == text


def test_missing_operating_conditions_fail(tmp_path):
    path = edited(tmp_path, "default_operating_conditions", '"unit_ss"')
    with pytest.raises(LibertyError, match=r"operating_conditions \(unit_ss\) is absent"):
        read_header(path)


@pytest.mark.parametrize("name", THRESHOLDS)
@pytest.mark.parametrize("value, accepted", [("0", False), ("0.001", True), ("99.999", True), ("100", False)])
def test_threshold_limits(tmp_path, name, value, accepted):
    # Keep the slew pair in order while its one side moves
    text = BASE
    if name.startswith("slew_lower") and float(value) >= 80:
        text = re.sub(rf"({name.replace('lower', 'upper')} : )[^;]*", r"\g<1>99.9995", text)
    if name.startswith("slew_upper") and float(value) <= 20:
        text = re.sub(rf"({name.replace('upper', 'lower')} : )[^;]*", r"\g<1>0.0005", text)
    text = re.sub(rf"({name} : )[^;]*", rf"\g<1>{value}", text)
    path = tmp_path / "edited.lib"
    path.write_text(text)

    if accepted:
        assert getattr(read_header(path), name) == float(value)
    else:
        with pytest.raises(LibertyError, match=rf"{name} is .*, outside 0 to 100 percent"):
            read_header(path)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, accepted", [("79.999", True), ("80.0", False), ("80.001", False)])
def test_slew_thresholds_in_order(tmp_path, edge, lower, accepted):
    path = edited(tmp_path, f"slew_lower_threshold_pct_{edge}", lower)
    if accepted:
        assert getattr(read_header(path), f"slew_lower_threshold_pct_{edge}") == float(lower)
    else:
        with pytest.raises(LibertyError, match=rf"slew_lower_threshold_pct_{edge} \(.*\) is not below"):
            read_header(path)


@pytest.mark.parametrize("value, accepted", [("0.001", True), ("0", False), ("-0.001", False)])
def test_slew_derate_above_zero(tmp_path, value, accepted):
    path = edited(tmp_path, "slew_derate_from_library", value)
    if accepted:
        assert read_header(path).slew_derate_from_library == float(value)
    else:
        with pytest.raises(LibertyError, match="slew_derate_from_library is .*, not above zero"):
            read_header(path)


def test_top_group_must_be_a_library(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text('cell ("x") { area : 1 ; }\n')
    with pytest.raises(LibertyError, match="top group is cell, not library"):
        read_header(path)



# Units


@pytest.mark.parametrize(
    "text, seconds",
    [
        ("1ps", Fraction(1, 10**12)),
        ("10ps", Fraction(1, 10**11)),
        ("100ps", Fraction(1, 10**10)),
        ("1ns", Fraction(1, 10**9)),
        ('"1ns"', Fraction(1, 10**9)),
    ],
)
def test_time_unit_size_is_exact(text, seconds):
    print(f"header: time_unit {text} is {time_unit_size(text)} s")
    assert time_unit_size(text) == seconds


# Units that other readers took once, such as 1us, which Liberty does not define
@pytest.mark.parametrize(
    "text",
    ["1fs", "1us", "1ms", "1s", "1ks", "2ns", "1000ps", "ns", "1 ns", " 1ns", "1 nanosecond", "1nss", "1nsec",
     "1.0.0ns", "1NS", "0ns", "-1ns", "1V", "1nV", "1pf", "1nf", "", None, 1],
)
def test_time_unit_that_is_not_liberty_s_is_refused(text):
    with pytest.raises(LibertyError, match=r"is not one of 1ps, 10ps, 100ps, 1ns$"):
        time_unit_size(text)


@pytest.mark.parametrize(
    "scale, unit, farads",
    [
        ("1.0", '"pf"', Fraction(1, 10**12)),
        ("1.0000000000", "pf", Fraction(1, 10**12)),
        ("1", "ff", Fraction(1, 10**15)),
        ("1", "pF", Fraction(1, 10**12)),
        ("1", "PF", Fraction(1, 10**12)),
        ("0.5", "pf", Fraction(1, 2 * 10**12)),
        ("0.001", "pf", Fraction(1, 10**15)),
        ("1.5", "ff", Fraction(3, 2 * 10**15)),
        ("1e2", "ff", Fraction(1, 10**13)),
        ("5e-324", "ff", Fraction(5, 10**339)),
    ],
)
def test_capacitive_load_unit_size_is_exact(scale, unit, farads):
    print(f"header: capacitive_load_unit ({scale}, {unit}) is {float(capacitive_load_unit_size(scale, unit))} F")
    assert capacitive_load_unit_size(scale, unit) == farads


@pytest.mark.parametrize(
    "scale, unit",
    [("1", "nf"), ("1", "uf"), ("1", "mf"), ("1", "f"), ("1", "ns"), ("1", ""), ("0", "pf"), ("-0.0", "ff"),
     ("-1", "pf"), ("x", "pf"), ("", "pf"), ("1 ", "pf"), (None, "pf"), ("1", None), (1, "pf")],
)
def test_capacitive_load_unit_that_is_not_liberty_s_is_refused(scale, unit):
    with pytest.raises(LibertyError, match=r"is not a scale above zero and a unit of ff or pf$"):
        capacitive_load_unit_size(scale, unit)


@pytest.mark.parametrize(
    "time_unit, load_unit, seconds, farads",
    [
        ('"1ns"', '1.0, "pf"', Fraction(1, 10**9), Fraction(1, 10**12)),
        ('"100ps"', '10, "ff"', Fraction(1, 10**10), Fraction(1, 10**14)),
        ('"1ps"', "1, pF", Fraction(1, 10**12), Fraction(1, 10**12)),
    ],
)
def test_header_sizes_its_units(tmp_path, time_unit, load_unit, seconds, farads):
    path = tmp_path / "edited.lib"
    path.write_text(
        edited(tmp_path, "time_unit", time_unit).read_text().replace('capacitive_load_unit (1.0, "pf")', f"capacitive_load_unit ({load_unit})")
    )
    header = read_header(path)
    assert (header.time_unit_seconds, header.capacitive_load_unit_farads) == (seconds, farads)


@pytest.mark.parametrize(
    "old, new, reason",
    [
        ('time_unit : "1ns";', 'time_unit : "1us";', 'time_unit "1us" is not one of 1ps, 10ps, 100ps, 1ns'),
        ('time_unit : "1ns";', 'time_unit : "1nV";', 'time_unit "1nV" is not one of 1ps, 10ps, 100ps, 1ns'),
        ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (1.0, "nf");', 'capacitive_load_unit (1.0, "nf") is not a scale above zero'),
        ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (0, "pf");', 'capacitive_load_unit (0, "pf") is not a scale above zero'),
        ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (1.0);', "capacitive_load_unit (1.0) is not a scale and a unit"),
        ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (1.0, "pf", 2);', 'capacitive_load_unit (1.0, "pf", 2) is not a scale'),
    ],
)
def test_header_refuses_a_unit_that_is_not_liberty_s(tmp_path, old, new, reason):
    path = tmp_path / "edited.lib"
    assert BASE.count(old) == 1, old
    path.write_text(BASE.replace(old, new))
    with pytest.raises(LibertyError, match=rf"^{re.escape(str(path))}: {re.escape(reason)}"):
        read_header(path)

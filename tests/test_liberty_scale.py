"""Liberty unit conversion and derating tests"""

import math
import time
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

import pytest

from synthetic import kit_liberty
from unfurl_margins.liberty.parse import parse_file, parse_text
from unfurl_margins.liberty.scale import Factor, conditions_name, convert_units, derate, scale_number
from unfurl_margins.liberty.tree import Complex, Group, LibertyError, unquote
from unfurl_margins.liberty.write import write

CASES = Path(__file__).parent / "cases" / "liberty"
UNITS = (CASES / "scale_units.lib").read_text()
HOT = (CASES / "scale_hot.lib").read_text()
COLD = (CASES / "scale_cold.lib").read_text()

INV_2 = "sky130_fd_sc_hd__inv_2"


def edited(text, *replacements):
    """Parse a case text with each old text, found once, replaced by a new one."""
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return parse_text(text)


def complexes(group, name):
    """Return the arguments of each complex attribute of a name in a group."""
    return [item.args for item in group.items if type(item) is Complex and item.name == name]


def table(group, kind):
    """Return the first table of a kind in a pin, looking in its timing and internal_power groups."""
    for parent in group.groups("timing") + group.groups("internal_power"):
        found = parent.find(kind)
        if found is not None:
            return found
    raise AssertionError(f"no {kind} table in {group.label()}")


def rows_of(group):
    """Return a table's values as lists of floats, read with plain string handling."""
    (values,) = complexes(group, "values")
    return [[float(entry) for entry in unquote(row).split(",")] for row in values]


def index_of(group, axis):
    """Return a table's own index as floats."""
    (index,) = complexes(group, axis)
    return [float(entry) for entry in unquote(index[0]).split(",")]


def refused(call, *args, **keywords):
    """Run a call that must fail and return its message."""
    with pytest.raises(LibertyError) as caught:
        call(*args, **keywords)
    message = str(caught.value)
    print(f"  refused: {message}")
    return message


# Unit conversion


def test_ns_to_ps_and_back_is_byte_for_byte():
    library = parse_text(UNITS)
    picoseconds = convert_units(library, time_unit="1ps")
    assert write(convert_units(picoseconds, time_unit="1ns")) == write(library)
    assert library == parse_text(UNITS), "the input must not change"


def test_pf_to_ff_and_back_is_byte_for_byte():
    library = parse_text(UNITS)
    femtofarads = convert_units(library, capacitive_load_unit=(1, "ff"))
    assert write(convert_units(femtofarads, capacitive_load_unit=(1, "pf"))) == write(library)


def test_same_units_leave_the_text():
    library = parse_text(UNITS)
    assert write(convert_units(library, time_unit="1ns", capacitive_load_unit=(1, "pf"))) == write(library)
    assert write(convert_units(library)) == write(library)


def test_time_quantities():
    library = convert_units(parse_text(UNITS), time_unit="1ps")
    cell = library.group("cell", "DFF")
    clock, data, output = (cell.group("pin", name) for name in ("CLK", "D", "Q"))
    templates = {group.name: group for group in library.groups("lu_table_template") + library.groups("power_lut_template")}
    waveform = library.group("normalized_driver_waveform")

    # Check the header and the pin limits
    assert library.attribute("time_unit") == '"1ps"'
    assert library.attribute("default_max_transition") == "1500.0000000000"
    assert clock.attribute("min_pulse_width_high") == "250.00"
    assert clock.attribute("min_pulse_width_low") == "300.00"
    assert data.attribute("max_transition") == "1500.0"
    assert output.attribute("min_transition") == "5.000"

    # Check delay, transition and constraint tables
    cell_rise = table(output, "cell_rise")
    assert complexes(cell_rise, "index_1") == [['"10.00, 1500.0"']]
    assert complexes(cell_rise, "index_2") == [['"0.0005, 0.3"']]
    assert complexes(cell_rise, "values") == [['"200.0, 750.00"', '"350.00, 1250.00"']]
    assert complexes(table(output, "rise_transition"), "values") == [['"20.00, 1.1e+03"', '"40.00, 1150.00"']]
    constraint = table(data, "rise_constraint")
    assert complexes(constraint, "index_1") == [['"10.00, 500.0"']]
    assert complexes(constraint, "index_2") == [['"20.00, 600.0"']]
    assert complexes(constraint, "values") == [['"125.000, 250.00"', '"-62.5000, 5000."']]
    assert complexes(table(data, "fall_constraint"), "values") == [['"75.000"']]

    # Check the driver waveform, whose voltage axis has no unit
    assert complexes(waveform, "index_1") == [['"10.0000000000, 1500.0000000000"']]
    assert complexes(waveform, "index_2") == [['"0.0000000000, 1.0000000000"']]
    assert complexes(waveform, "values") == [['"0.0000000000, 16.6666670000"', '"0.0000000000, 2500.0000000000"']]

    # Check each template variable
    assert complexes(templates["delay_2x2"], "index_1") == [['"1000, 2000"']]
    assert complexes(templates["delay_2x2"], "index_2") == [['"1, 2"']]
    assert complexes(templates["constraint_2x2"], "index_2") == [['"1000, 2000"']]
    assert complexes(templates["output_load_2"], "index_1") == [['"1000, 2000"']]
    assert complexes(templates["power_2"], "index_1") == [['"1000, 2000"']]

    # Leave power and capacitance as they were
    power = table(data, "rise_power")
    assert complexes(power, "index_1") == [['"10.00, 1500.0"']]
    assert complexes(power, "values") == [['"0.0030, 0.0045"']]
    assert data.attribute("capacitance") == "0.0017"
    assert complexes(library, "capacitive_load_unit") == [["1.0", '"pf"']]


def test_capacitance_quantities():
    library = convert_units(parse_text(UNITS), capacitive_load_unit=(1, "ff"))
    cell = library.group("cell", "DFF")
    clock, data, output = (cell.group("pin", name) for name in ("CLK", "D", "Q"))
    templates = {group.name: group for group in library.groups("lu_table_template") + library.groups("power_lut_template")}

    # Check the header
    assert complexes(library, "capacitive_load_unit") == [["1.0", '"ff"']]
    assert library.attribute("default_input_pin_cap") == "2.5000"
    assert library.attribute("default_output_pin_cap") == "3.5000"
    assert library.attribute("default_inout_pin_cap") == "1.5000"
    assert library.attribute("default_max_capacitance") == "450.00"
    assert library.group("wire_load", "Small").attribute("capacitance") == "1.42e-02"

    # Check the pins
    assert clock.attribute("capacitance") == "1.8000"
    assert (data.attribute("rise_capacitance"), data.attribute("fall_capacitance")) == ("1.6000", "1.8000")
    assert complexes(data, "rise_capacitance_range") == [["1.5000", "1.7000"]]
    assert complexes(data, "fall_capacitance_range") == [["1.7000", "1.9000"]]
    assert (output.attribute("max_capacitance"), output.attribute("min_capacitance")) == ("300.0", "0.5000")

    # Check the load axes and the internal energy
    cell_rise = table(output, "cell_rise")
    assert complexes(cell_rise, "index_1") == [['"0.01, 1.5"']]
    assert complexes(cell_rise, "index_2") == [['"0.5000, 300.0"']]
    assert complexes(cell_rise, "values") == [['"0.2, 0.75"', '"0.35, 1.25"']]
    assert complexes(table(output, "rise_power"), "values") == [['"4.0000, 5.0000"', '"6.0000, 7.0000"']]
    assert complexes(table(data, "rise_power"), "values") == [['"3.0000, 4.5000"']]
    assert complexes(table(data, "fall_power"), "values") == [['"2.5e+0"']]
    assert complexes(templates["delay_2x2"], "index_2") == [['"1000, 2000"']]
    assert complexes(templates["output_load_2"], "index_2") == [['"1000, 2000"']]
    assert complexes(templates["output_load_2"], "index_1") == [['"1, 2"']]

    # Leave the numbers that carry neither unit
    assert cell.attribute("area") == "12.5"
    assert cell.group("leakage_power").attribute("value") == "0.0017"
    assert library.group("input_voltage", "CELL__A").attribute("vil") == "0.70"
    assert complexes(library, "voltage_map") == [['"VPWR"', "1.8"]]
    assert library.attribute("time_unit") == '"1ns"'


def test_capacitance_scale_that_is_not_a_power_of_ten():
    # One unit of 2 fF is 0.002 pF, so 0.0018 pF is 0.9 units and 1.42e-05 pF is 7.1e-03
    library = convert_units(parse_text(UNITS), capacitive_load_unit=("2", "ff"))
    assert complexes(library, "capacitive_load_unit") == [["2.0", '"ff"']]
    assert library.group("cell", "DFF").group("pin", "CLK").attribute("capacitance") == "0.9000"
    assert library.group("wire_load", "Small").attribute("capacitance") == "7.10e-03"


# Number texts and their product, as written
FORMS = [
    ("0.0100000000", Fraction(1000), "10.0000000000"),
    ("10.0000000000", Fraction(1, 1000), "0.0100000000"),
    ("5", Fraction(1, 1000), "0.005"),
    ("5.", Fraction(1000), "5000."),
    (".5", Fraction(1, 1000), ".0005"),
    (".3", Fraction(1000), "300.0"),
    ("1.50", Fraction(1, 1000), "0.00150"),
    ("-0.0000", Fraction(1000), "-0.0000"),
    ("1.42e-05", Fraction(1000), "1.42e-02"),
    ("1.42e-05", Fraction(10**6), "1.42e+01"),
    ("1E5", Fraction(1, 1000), "1E2"),
    ("+3e+02", Fraction(1, 2), "+1.5e+02"),
    ("2.5", Fraction(500), "1250.0"),
]


@pytest.mark.parametrize("text, factor, expected", FORMS)
def test_number_form(text, factor, expected):
    assert scale_number(text, Factor.of(factor), "case") == expected


# A listed miss, which signoff/pending names: ".3" comes back as "0.3". No hd
# file writes a number without its leading zero, so their round trips are exact.
@pytest.mark.xfail(raises=AssertionError, strict=True, reason="listed miss: a number without a leading zero gains one")
def test_leading_point_number_comes_back_as_it_was():
    there = scale_number(".3", Factor.of(Fraction(1000)), "case")
    back = scale_number(there, Factor.of(Fraction(1, 1000)), "case")
    print(f"scale: .3 ns is {there} ps, and back {back} ns")
    assert back == ".3"


def test_number_that_is_not_one_is_refused():
    for text in ("", ".", "1.2.3", "e5", "0x10"):
        assert "is not a number" in refused(scale_number, text, Factor.of(Fraction(1000)), "case")


def test_inexact_conversion_is_refused():
    # 0.0025 pF is 0.8333... units of 3 fF
    message = refused(convert_units, parse_text(UNITS), capacitive_load_unit=(3, "ff"))
    assert "default_input_pin_cap" in message and "not exact" in message


@pytest.mark.parametrize(
    "replacements, reason",
    [
        (
            [("violation_delay_degrade_pct : 10.0;", "violation_delay_degrade_pct : 10.0;\n intrinsic_rise : 0.1;")],
            "intrinsic_rise is a number whose unit the converter does not know",
        ),
        (
            [
                (
                    'function : "IQ";',
                    'function : "IQ";\n output_current_rise () { vector ("ccs_4") { index_1 ("0.01"); index_2 ("0.001");'
                    ' index_3 ("0.1, 0.2"); values ("0.1, 0.2"); } }',
                )
            ],
            'vector ("ccs_4"): table kind vector has an index',
        ),
        (
            [('function : "IQ";', 'function : "IQ";\n ccsn_first_stage () { is_needed : true; miller_cap_rise : 0.0001; }')],
            "miller_cap_rise is a number whose unit",
        ),
        ([('variable_2 : "normalized_voltage";', 'variable_2 : "input_voltage";')], "template variable input_voltage"),
        ([("slope : 8.3631;", 'slope : 8.3631;\n piece_define ("0, 10, 20");')], "piece_define: the attribute holds numbers"),
        ([("capacitance : 0.0017;", "capacitance : high;")], "capacitance is high, not a number"),
        ([('values ("0.2, 0.75", \\', 'values ("0.2, x", \\')], "entry 1 of \"0.2, x\" is 'x', not a number"),
        ([('values ("0.2, 0.75", \\', 'values ("0.2,, 0.75", \\')], "entry 1 of \"0.2,, 0.75\" is '', not a number"),
        ([('cell_rise ("delay_2x2")', 'cell_rise ("nokit_2x2")')], "template nokit_2x2 is not defined"),
    ],
)
def test_unknown_or_garbled_number_is_refused(replacements, reason):
    library = edited(UNITS, *replacements)
    for units in ({"time_unit": "1ps"}, {"capacitive_load_unit": (1, "ff")}, {}):
        assert reason in refused(convert_units, library, **units)


# Numbers beyond a float

OUTSIDE = "outside the range of a floating-point number"


@pytest.mark.parametrize(
    "replacements, reason",
    [
        ([("capacitance : 0.0017;", "capacitance : 1e99999999999999999999;")], 'pin ("D") / capacitance is 1e99999999999999999999'),
        ([("capacitance : 0.0017;", "capacitance : 1e-400;")], 'pin ("D") / capacitance is 1e-400'),
        ([('values ("0.2, 0.75", \\', 'values ("0.2, 1e400", \\')], 'values: entry 1 of "0.2, 1e400" is 1e400'),
        ([("rise_capacitance_range (0.0015, 0.0017);", "rise_capacitance_range (0.0015, -1e400);")], "entry 0 of -1e400 is -1e400"),
        (
            [("violation_delay_degrade_pct : 10.0;", "violation_delay_degrade_pct : 1e99999999999999999999;")],
            "violation_delay_degrade_pct is 1e99999999999999999999",
        ),
        ([("slope : 8.3631;", 'slope : 8.3631;\n piece_define ("0, 1e400");')], 'piece_define: entry 1 of "0, 1e400" is 1e400'),
        ([('voltage_map ("VPWR", 1.8);', 'voltage_map ("VPWR", 1e400);')], "voltage_map: entry 0 of 1e400 is 1e400"),
    ],
)
def test_number_beyond_a_float_is_refused_by_the_converter(replacements, reason):
    library = edited(UNITS, *replacements)
    for units in ({"time_unit": "1ps"}, {"capacitive_load_unit": (1, "ff")}, {}):
        assert f"{reason}, {OUTSIDE}" in refused(convert_units, library, **units)


@pytest.mark.parametrize(
    "value, unit, product",
    [
        ("1e308", (1, "ff"), "1e308 times 1e3 is 1e311"),
        ("1.7e305", (1, "ff"), "1.7e305 times 1e3 is 1.7e308"),
        ("5e-322", (1000, "pf"), "5e-322 times 1e-3 is 5e-325"),
    ],
)
def test_product_beyond_a_float_is_refused(value, unit, product):
    library = edited(UNITS, ("capacitance : 0.0017;", f"capacitance : {value};"))
    if product.endswith("1.7e308"):
        pin = convert_units(library, capacitive_load_unit=unit).group("cell", "DFF").group("pin", "D")
        assert pin.attribute("capacitance") == "1.7e308"
        return
    assert f'pin ("D") / capacitance: {product}, {OUTSIDE}' in refused(convert_units, library, capacitive_load_unit=unit)


def test_long_number_keeps_the_digits_that_the_precision_holds():
    # 254 digits do not fit the converter's 200, so the product keeps 46 after the point
    text = "1" + "0" * 150 + "." + "0" * 100
    assert scale_number(text, Factor.of(Fraction(1000)), "case") == "1" + "0" * 153 + "." + "0" * 46


def test_exponent_of_more_digits_than_an_int_reads_is_scaled():
    # 5001 digits of exponent that hold the value 1, so the number is 10
    exponent = "0" * 5000 + "1"
    assert scale_number(f"1e{exponent}", Factor.of(Fraction(1000)), "case") == "1e" + "0" * 5000 + "4"


@pytest.mark.parametrize(
    "scale, text",
    [
        ("1e400", "1e400"),
        ("1e99999999999999999999", "1e99999999999999999999"),
        (Decimal("1e-400"), "1E-400"),
        (10**400, "1" + "0" * 400),
        (10**5000, "1" + "0" * 5000),
    ],
    ids=["1e400", "1e99999999999999999999", "Decimal 1e-400", "10**400", "10**5000"],
)
def test_new_capacitive_load_unit_beyond_a_float_is_refused(scale, text):
    message = refused(convert_units, parse_text(UNITS), capacitive_load_unit=(scale, "ff"))
    assert f"capacitive_load_unit scale is {text}, {OUTSIDE}" in message


@pytest.mark.parametrize("scale", ["1e400", "1e-400", "1e99999999999999999999"])
def test_library_capacitive_load_unit_beyond_a_float_is_refused(scale):
    library = edited(UNITS, ('capacitive_load_unit (1.0, "pf");', f'capacitive_load_unit ({scale}, "pf");'))
    message = refused(convert_units, library, capacitive_load_unit=(1, "ff"))
    assert f"library (unit_scale): capacitive_load_unit scale is {scale}, {OUTSIDE}" in message


@pytest.mark.parametrize("time_unit", ["2ns", "1us", "1 ps", 1])
def test_bad_time_unit_is_refused(time_unit):
    assert "is not one of 1ps, 10ps, 100ps, 1ns" in refused(convert_units, parse_text(UNITS), time_unit=time_unit)


def test_library_time_unit_must_be_known():
    library = edited(UNITS, ('time_unit : "1ns";', 'time_unit : "1us";'))
    assert 'time_unit "1us" is not one of' in refused(convert_units, library, time_unit="1ps")
    library = edited(UNITS, ('time_unit : "1ns";', ""))
    assert "time_unit is missing" in refused(convert_units, library, time_unit="1ps")


@pytest.mark.parametrize(
    "unit",
    [(0, "ff"), (-1, "ff"), (1, "nf"), ("x", "ff"), (True, "ff"), (math.nan, "ff"), (math.inf, "pf"), "1ff", (1, "ff", 2)],
)
def test_bad_capacitive_load_unit_is_refused(unit):
    assert "capacitive_load_unit" in refused(convert_units, parse_text(UNITS), capacitive_load_unit=unit)


@pytest.mark.parametrize("unit", [(True, "ff"), ("1", 1), ("ff", 1)], ids=["bool scale", "unit not text", "swapped pair"])
def test_capacitive_load_unit_refusal_names_the_pair_as_given(unit):
    # Refuse a pair whose scale is no number or whose unit is no text before the header's reader sees it
    message = refused(convert_units, parse_text(UNITS), capacitive_load_unit=unit)
    assert message.endswith(f"capacitive_load_unit {unit!r} is not a scale above zero and a unit of ff or pf")


def test_library_capacitive_load_unit_must_be_once():
    unit = 'capacitive_load_unit (1.0, "pf");'
    library = edited(UNITS, (unit, unit + '\n capacitive_load_unit (1.0, "ff");'))
    assert "given 2 times" in refused(convert_units, library, capacitive_load_unit=(1, "ff"))
    library = edited(UNITS, (unit, 'capacitive_load_unit (1.0, "nf");'))
    assert 'capacitive_load_unit (1.0, "nf") is not a scale above zero and a unit of ff or pf' in refused(
        convert_units, library, capacitive_load_unit=(1, "ff")
    )


def test_input_that_is_not_a_library_is_refused():
    assert "not a library" in refused(convert_units, Group("cell", ['"x"'], []), time_unit="1ps")


@pytest.mark.kit
def test_kit_tt_ns_to_ps_and_back():
    path = kit_liberty("sky130_fd_sc_hd__tt_025C_1v80.lib")
    print(f"\nns to ps and back on {path.name}")
    library = parse_file(path)

    # Convert there and back
    start = time.perf_counter()
    picoseconds = convert_units(library, time_unit="1ps")
    back = convert_units(picoseconds, time_unit="1ns")
    print(f"  two conversions in {time.perf_counter() - start:.2f} s")
    assert write(back) == write(library)

    # Check one value that moved
    inverter = picoseconds.group("cell", "sky130_fd_sc_hd__inv_1").group("pin", "Y")
    original = library.group("cell", "sky130_fd_sc_hd__inv_1").group("pin", "Y")
    assert float(inverter.attribute("max_transition")) == pytest.approx(1000 * float(original.attribute("max_transition")))


# Derating between two temperatures


def pair():
    """Parse the case pair, hot first."""
    return parse_text(HOT, "scale_hot.lib"), parse_text(COLD, "scale_cold.lib")


def test_hand_worked_value():
    hot, cold = pair()
    library, report = derate(hot, cold, 30, "unit_ss_030C_1v60")
    rows = rows_of(table(library.group("cell", "INV").group("pin", "Y"), "cell_rise"))

    # Weigh the cold table at the hot grid point (0.1 ns, 0.01 pF), in the middle of its first cell
    t = (0.1 - 0.01) / (0.19 - 0.01)
    u = (0.01 - 0.001) / (0.019 - 0.001)
    near = 0.020 + (0.040 - 0.020) * u
    far = 0.030 + (0.062 - 0.030) * u
    cold_value = near + (far - near) * t
    blended = 0.050 + (cold_value - 0.050) * (30 - 100) / (-40 - 100)
    print(f"\n  t {t:.6g}, u {u:.6g}, cold {cold_value:.6g}, blend {blended:.6g}, derated {rows[1][1]:.10g}")
    assert (t, u) == pytest.approx((0.5, 0.5))
    assert cold_value == pytest.approx(0.038)
    assert blended == pytest.approx(0.044)
    assert rows[1][1] == pytest.approx(blended, rel=1e-9)

    # Check the last load column, which lies beyond the cold grid
    u = (0.3 - 0.019) / (0.2 - 0.019)
    cold_value = 0.140 + (0.450 - 0.140) * u
    blended = 0.800 + (cold_value - 0.800) * 0.5
    print(f"  extrapolated u {u:.6g}, cold {cold_value:.6g}, blend {blended:.6g}, derated {rows[2][2]:.10g}")
    assert rows[2][2] == pytest.approx(blended, rel=1e-9)
    assert report.extrapolated


def test_attributes_that_differ_are_blended():
    library, _ = derate(*pair(), 30, "unit_ss_030C_1v60")
    cell = library.group("cell", "INV")
    pin_a, pin_y = cell.group("pin", "A"), cell.group("pin", "Y")
    capacitances = [pin_a.attribute(name) for name in ("capacitance", "rise_capacitance", "fall_capacitance")]
    assert capacitances == ["0.0019", "0.002", "0.0018"]
    assert pin_y.attribute("max_capacitance") == "0.25"
    assert cell.attribute("cell_leakage_power") == "1.2"
    assert [group.attribute("value") for group in cell.groups("leakage_power")] == ["1.75", "0.65"]

    # Keep equal values as the first writes them
    assert cell.attribute("area") == "1.25"
    assert pin_a.attribute("max_transition") == "1.5"


def test_one_axis_and_scalar_tables():
    library, _ = derate(*pair(), 30, "unit_ss_030C_1v60")
    pin = library.group("cell", "INV").group("pin", "A")

    # The hot slew 0.1 lies halfway between the cold 0.01 and 0.19, where the cold power is 0.0013
    assert rows_of(table(pin, "rise_power")) == [pytest.approx([0.0009, 0.00165, 0.0035], rel=1e-9)]
    assert complexes(table(pin, "rise_power"), "index_1") == [['"0.01, 0.1, 1.0"']]
    assert rows_of(table(pin, "fall_power")) == [pytest.approx([0.0005], rel=1e-9)]


def test_header_of_the_output():
    hot, cold = pair()
    library, _ = derate(hot, cold, 30, "unit_ss_030C_1v60")
    assert library.args == ['"unit_ss_030C_1v60"']
    assert library.attribute("nom_temperature") == "30"
    assert library.attribute("default_operating_conditions") == '"ss_030C_1v60"'
    conditions = library.group("operating_conditions", "ss_030C_1v60")
    assert (conditions.attribute("temperature"), conditions.attribute("voltage")) == ("30", "1.6")
    assert library.attribute("unfurl_derated_from") == '"unit_ss_100C_1v60 at 100 C and unit_ss_n40C_1v60 at -40 C"'
    defines = complexes(library, "define")
    assert ["unfurl_derated_from", "library", "string"] in defines

    # Keep the first's grids, and write a text that parses back
    output = library.group("cell", "INV").group("pin", "Y")
    assert index_of(table(output, "cell_rise"), "index_2") == [0.001, 0.01, 0.3]
    assert library.group("lu_table_template", "delay_3x3") == hot.group("lu_table_template", "delay_3x3")
    assert parse_text(write(library)) == library

    # Leave the inputs as they were
    assert (hot, cold) == pair()


def test_points_beyond_the_second_grid_are_reported_and_marked():
    library, report = derate(*pair(), 30, "unit_ss_030C_1v60")
    for point in report.points:
        print(f"  {point}")
    assert [(point.table, point.index) for point in report.points] == [
        (kind, (slew, 0.3)) for kind in ("cell_rise", "cell_fall") for slew in (0.01, 0.1, 1.0)
    ]
    assert {(point.cell, point.pin, point.group, point.library) for point in report.points} == {
        ("INV", "Y", "timing (A, combinational)", "unit_ss_n40C_1v60")
    }
    assert report.reasons == ["6 table points lie outside the grids of unit_ss_n40C_1v60"]
    assert library.attribute("unfurl_extrapolated") == '"6 table points lie outside the grids of unit_ss_n40C_1v60"'
    assert ["unfurl_extrapolated", "library", "string"] in complexes(library, "define")


def test_cold_first_extrapolates_nothing():
    cold, hot = reversed(pair())
    library, report = derate(cold, hot, 30, "unit_ss_030C_1v60")
    assert not report.extrapolated and report.points == [] and report.reasons == []
    assert library.get("unfurl_extrapolated") is None
    assert all(args[0] != "unfurl_extrapolated" for args in complexes(library, "define"))
    assert library.attribute("default_operating_conditions") == '"ss_030C_1v60"'


# Targets with the reasons expected, the pair spanning -40 to 100 C
RANGE = "outside -40 to 125 C"
SPAN = "outside the pair's span of -40 to 100 C"
TARGETS = [
    (130, [RANGE, SPAN]),
    (-50, [RANGE, SPAN]),
    (125, [SPAN]),
    (125.5, [RANGE, SPAN]),
    (110, [SPAN]),
    (100, []),
    (100.5, [SPAN]),
    (-40, []),
    (-40.5, [RANGE, SPAN]),
    (30, []),
]


@pytest.mark.parametrize("target, reasons", TARGETS)
def test_target_temperature_limits(target, reasons):
    cold, hot = reversed(pair())
    library, report = derate(cold, hot, target, "unit_derated")
    print(f"  {target} C: {report.reasons}")
    assert [next(reason for reason in reasons if reason in given) for given in report.reasons] == reasons
    mark = library.get("unfurl_extrapolated")
    assert (mark is not None) == bool(reasons)
    if reasons:
        assert all(reason in mark for reason in reasons)


def test_target_on_an_input_temperature_gives_its_values():
    hot, cold = pair()
    library, _ = derate(hot, cold, 100, "unit_ss_100C_1v60")
    for kind in ("cell_rise", "cell_fall"):
        expected = rows_of(table(hot.group("cell", "INV").group("pin", "Y"), kind))
        assert rows_of(table(library.group("cell", "INV").group("pin", "Y"), kind)) == expected
    assert library.group("operating_conditions", "ss_100C_1v60").attribute("temperature") == "100"


def test_equal_temperatures_are_refused():
    hot, _ = pair()
    other = edited(HOT, ('library ("unit_ss_100C_1v60")', 'library ("unit_other")'))
    assert "both inputs are at nom_temperature 100" in refused(derate, hot, other, 30, "unit_derated")


# Each header line of the cold case, the name in the refusal, its value and another value
DIFFERENCES = [
    ("nom_voltage : 1.6;", "nom_voltage", "1.6", "1.8"),
    ("nom_process : 1.0;", "nom_process", "1.0", "1.1"),
    ("        voltage : 1.6;", "operating_conditions voltage", "1.6", "1.8"),
    ("        process : 1.0;", "operating_conditions process", "1.0", "1.1"),
    ('time_unit : "1ns";', "time_unit", '"1ns"', '"1ps"'),
    ("slew_derate_from_library : 1.0;", "slew_derate_from_library", "1.0", "0.5"),
    ("output_threshold_pct_rise : 50.0;", "output_threshold_pct_rise", "50.0", "40.0"),
]


@pytest.mark.parametrize("line, name, value, other_value", DIFFERENCES)
def test_pair_that_differs_beyond_temperature_is_refused(line, name, value, other_value):
    hot, _ = pair()
    other = edited(COLD, (line, line.replace(value, other_value)))
    hot_library, other_library = "(library unit_ss_100C_1v60)", "(library unit_ss_n40C_1v60)"

    # Name the attribute and both values, in both orders
    message = refused(derate, hot, other, 30, "unit_derated")
    assert f"{name} is {value} in the first input {hot_library} and {other_value} in the second input {other_library}" in message
    message = refused(derate, other, hot, 30, "unit_derated")
    assert f"{name} is {other_value} in the first input {other_library} and {value} in the second input {hot_library}" in message


def test_pair_with_one_capacitive_load_unit_written_two_ways_is_derated():
    hot = parse_text(HOT)
    other = edited(COLD, ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (1000, "FF");'))
    for first, second in ((hot, other), (other, hot)):
        library, _ = derate(first, second, 30, "unit_derated")
        assert complexes(library, "capacitive_load_unit") == complexes(first, "capacitive_load_unit")


@pytest.mark.parametrize(
    "old, new, reason",
    [
        ('time_unit : "1ns";', 'time_unit : "1us";', 'time_unit "1us" is not one of 1ps, 10ps, 100ps, 1ns'),
        ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (1.0, "nf");', 'capacitive_load_unit (1.0, "nf") is not a scale above zero'),
    ],
)
def test_pair_whose_units_are_not_liberty_s_is_refused(old, new, reason):
    hot, cold = edited(HOT, (old, new)), edited(COLD, (old, new))
    assert reason in refused(derate, hot, cold, 30, "unit_derated")
    assert "in the first input (library unit_ss_100C_1v60)" in refused(derate, hot, cold, 30, "unit_derated")
    assert "in the first input (library unit_ss_n40C_1v60)" in refused(derate, cold, hot, 30, "unit_derated")


def test_pair_with_other_capacitive_load_units_is_refused():
    hot, _ = pair()
    other = edited(COLD, ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (1.0, "ff");'))
    message = refused(derate, hot, other, 30, "unit_derated")
    assert 'capacitive_load_unit is (1.0, "pf") in the first input' in message and '(1.0, "ff") in the second' in message
    message = refused(derate, other, hot, 30, "unit_derated")
    assert 'capacitive_load_unit is (1.0, "ff") in the first input' in message and '(1.0, "pf") in the second' in message


@pytest.mark.parametrize(
    "replacements, reason",
    [
        (
            [('        leakage_power () {\n            value : 0.3;\n            when : "!A";\n        }\n', "")],
            'leakage_power () with when "!A" stands in the first input (library unit_ss_100C_1v60) but not in the second',
        ),
        (
            [("            timing () {", '            timing () {\n timing_type : "combinational";\n }\n timing () {')],
            "stands in the second input (library unit_ss_n40C_1v60) but not in the first",
        ),
        ([('cell_rise ("delay_3x3")', 'cell_rise ("power_3")')], "the template is delay_3x3 in the first input"),
        (
            [
                ('index_1 ("1, 2, 3");', 'variable_2 : "total_output_net_capacitance";\n index_1 ("1, 2, 3");\n index_2 ("1, 2");'),
                ('values ("0.0008, 0.0018, 0.0030");', 'values ("0.0008, 0.0009", "0.0018, 0.0019", "0.0030, 0.0031");'),
            ],
            "rise_power (\"power_3\"): the count of axes is 1 in the first input",
        ),
        ([('function : "!A";', 'function : "A";')], 'pin ("Y"): function is "!A" in the first input'),
        ([("area : 1.25;", "area : 1.30;")], "area, which derating does not blend, is 1.25 in the first input"),
        ([("            max_transition : 1.5;\n", "")], "max_transition is a number that stands in the first input"),
        ([('values ("0.0004");', 'values ("0.0004, x");')], "entry 1 is 'x', not a finite number"),
    ],
)
def test_structure_difference_is_refused(replacements, reason):
    hot, _ = pair()
    message = refused(derate, hot, edited(COLD, *replacements), 30, "unit_derated")
    assert reason in message
    assert 'cell ("INV")' in message


def test_sibling_groups_that_share_a_key_pair_in_source_order():
    # Without when, both leakage_power groups of INV have the same key, so only their order pairs them
    keyless = (('            when : "A";\n', ""), ('            when : "!A";\n', ""))
    hot, cold = edited(HOT, *keyless), edited(COLD, *keyless)
    for first, second in ((hot, cold), (cold, hot)):
        library, _ = derate(first, second, 30, "unit_derated")
        groups = library.group("cell", "INV").groups("leakage_power")
        values = [float(group.attribute("value")) for group in groups]
        print(f"  leakage_power values at 30 C: {values}")

        # Blend 3.0 at 100 C with 0.5 at -40 C, and 1.0 with 0.3, each half of the way from -40 C
        assert values == pytest.approx([0.5 + (3.0 - 0.5) * 70 / 140, 0.3 + (1.0 - 0.3) * 70 / 140], rel=1e-12)


def test_text_in_one_input_only_is_kept_as_the_first_has_it():
    hot, cold = pair()
    library, report = derate(hot, cold, 30, "unit_derated")
    assert library.group("cell", "INV").group("pin", "A").get("input_voltage") is None
    assert report.one_sided == [
        'cell ("INV") / pin ("A") / input_voltage stands in the second input (library unit_ss_n40C_1v60) only'
    ]

    # Keep it with the cold library first
    library, report = derate(cold, hot, 30, "unit_derated")
    assert library.group("cell", "INV").group("pin", "A").get("input_voltage") == '"GENERAL"'
    assert len(report.one_sided) == 1


def test_chosen_cells():
    hot = edited(HOT, ('    cell ("INV") {', '    cell ("BUF") {\n        area : 2.5;\n    }\n    cell ("INV") {'))
    cold = parse_text(COLD)

    # Keep only the chosen cell
    library, _ = derate(hot, cold, 30, "unit_derated", cells=["INV"])
    assert [cell.name for cell in library.groups("cell")] == ["INV"]

    # Refuse a cell that either input lacks
    assert "cell BUF is not in the second input" in refused(derate, hot, cold, 30, "unit_derated")
    assert "cell BUF is not in the first input" in refused(derate, cold, hot, 30, "unit_derated", cells=["BUF"])
    assert "cell NAND is not in the first input" in refused(derate, hot, cold, 30, "unit_derated", cells=["NAND"])


def test_input_marked_extrapolated_stays_marked():
    technology = 'technology ("cmos");'
    hot = edited(HOT, (technology, technology + '\n unfurl_extrapolated : "an earlier derating";'))
    cold = parse_text(COLD)
    library, report = derate(cold, hot, 30, "unit_derated")
    assert report.reasons == ["the second input (library unit_ss_100C_1v60) is marked extrapolated"]
    assert "is marked extrapolated" in library.attribute("unfurl_extrapolated")


def test_conditions_name_clash_is_refused():
    template = 'lu_table_template ("delay_3x3") {'
    hot = edited(HOT, (template, 'operating_conditions ("ss_030C_1v60") {\n }\n ' + template))
    assert "operating_conditions ss_030C_1v60 already stands" in refused(derate, hot, parse_text(COLD), 30, "unit_derated")


@pytest.mark.parametrize(
    "name, temperature, expected",
    [
        ("ss_100C_1v60", "30", "ss_030C_1v60"),
        ("ss_100C_1v60", "-10", "ss_n10C_1v60"),
        ("ss_100C_1v60", "-40.0", "ss_n40C_1v60"),
        ("tt_025C_1v80", "27.5", "tt_027p5C_1v80"),
        ("ff_n40C_1v95", "125", "ff_125C_1v95"),
        ("unit_tt", "30", "unit_tt_030C"),
    ],
)
def test_conditions_name(name, temperature, expected):
    assert conditions_name(name, temperature) == expected


@pytest.mark.parametrize(
    "temperature, name, reason",
    [
        ("30", "unit_derated", "temperature '30' is not a number"),
        (True, "unit_derated", "is not a number"),
        (math.nan, "unit_derated", "not a finite number"),
        (30, 'unit"derated', "cannot name a library"),
        (30, "unit\\derated", "cannot name a library"),
    ],
)
def test_bad_arguments_are_refused(temperature, name, reason):
    assert reason in refused(derate, *pair(), temperature, name)


@pytest.mark.parametrize(
    "line, value, reason",
    [
        ("nom_temperature : 100.0;", "nom_temperature : 1e99999999999999999999;", "nom_temperature in the first input (library unit_ss_100C_1v60) is 1e99999999999999999999"),
        ("nom_voltage : 1.6;", "nom_voltage : 1e400;", "nom_voltage in the first input (library unit_ss_100C_1v60) is 1e400"),
        ("max_capacitance : 0.3;", "max_capacitance : 1e-400;", 'pin ("Y") / max_capacitance in the first input (library unit_ss_100C_1v60) is 1e-400'),
        ("value : 3.0;", "value : -1e400;", 'leakage_power () / value in the first input (library unit_ss_100C_1v60) is -1e400'),
    ],
)
def test_derate_refuses_a_number_beyond_a_float(line, value, reason):
    hot, cold = edited(HOT, (line, value)), parse_text(COLD)
    assert f"{reason}, {OUTSIDE}" in refused(derate, hot, cold, 30, "unit_derated")
    assert f"{reason.replace('first', 'second')}, {OUTSIDE}" in refused(derate, cold, hot, 30, "unit_derated")


@pytest.mark.parametrize(
    "temperature",
    [Decimal("1e400"), Decimal("-1e99999999999"), Decimal("1e-400"), 10**400, 10**5000, 1e308 * 10],
    ids=["1e400", "-1e99999999999", "1e-400", "10**400", "10**5000", "inf"],
)
def test_derate_refuses_a_target_beyond_a_float(temperature):
    message = refused(derate, *pair(), temperature, "unit_derated")
    assert "temperature" in message and ("not a finite number" in message or OUTSIDE in message)


@pytest.mark.parametrize(
    "line, value, reason",
    [
        ("max_capacitance : 0.3;", "max_capacitance : 1.7e308;", 'cell ("INV") / pin ("Y"): max_capacitance blends to -inf'),
        ('values ("0.030, 0.045, 0.600", \\', 'values ("1.7e308, 0.045, 0.600", \\', 'cell_rise ("delay_3x3"): a values entry blends to -inf'),
    ],
)
def test_derate_refuses_a_blend_beyond_a_float(line, value, reason):
    hot = edited(HOT, (line, value))
    assert f"{reason}, {OUTSIDE}" in refused(derate, hot, parse_text(COLD), -180, "unit_derated")


def test_input_that_is_not_a_library_is_refused_by_derate():
    hot, _ = pair()
    assert "input 2 is not a library" in refused(derate, hot, Group("cell", ['"x"'], []), 30, "unit_derated")


# Derating the kit's ss pair


@pytest.fixture(scope="module")
def kit_pair():
    """Parse the kit's ss libraries at 100 C and -40 C once for the module."""
    paths = [kit_liberty(f"sky130_fd_sc_hd__{corner}.lib") for corner in ("ss_100C_1v60", "ss_n40C_1v60")]
    start = time.perf_counter()
    libraries = [parse_file(path) for path in paths]
    print(f"\nparsed the ss pair in {time.perf_counter() - start:.1f} s")
    return libraries


def output_pin(library):
    return library.group("cell", INV_2).group("pin", "Y")


@pytest.mark.kit
def test_kit_inv_2_hand_worked(kit_pair):
    hot, cold = kit_pair
    library, _ = derate(hot, cold, 30, "unit_ss_030C_1v60", cells=[INV_2])

    # Read the first's grid point and entry
    first = table(output_pin(hot), "cell_rise")
    x = index_of(first, "index_1")[2]
    y = index_of(first, "index_2")[2]
    v1 = rows_of(first)[2][2]
    print(f"\n  first: slew {x}, load {y}, cell_rise {v1}")

    # Find the second's cell around the point
    second = table(output_pin(cold), "cell_rise")
    slews, loads, rows = index_of(second, "index_1"), index_of(second, "index_2"), rows_of(second)
    i = max(k for k in range(len(slews) - 1) if slews[k] <= x)
    j = max(k for k in range(len(loads) - 1) if loads[k] <= y)
    assert slews[i] <= x <= slews[i + 1] and loads[j] <= y <= loads[j + 1]
    print(f"  second: slews {slews[i]} to {slews[i + 1]}, loads {loads[j]} to {loads[j + 1]}")
    print(f"  corners {rows[i][j]}, {rows[i][j + 1]}, {rows[i + 1][j]}, {rows[i + 1][j + 1]}")

    # Interpolate the second's table bilinearly
    t = (x - slews[i]) / (slews[i + 1] - slews[i])
    u = (y - loads[j]) / (loads[j + 1] - loads[j])
    near = rows[i][j] + (rows[i][j + 1] - rows[i][j]) * u
    far = rows[i + 1][j] + (rows[i + 1][j + 1] - rows[i + 1][j]) * u
    v2 = near + (far - near) * t
    print(f"  t {t}, u {u}, near {near}, far {far}, second at the point {v2}")

    # Blend in temperature
    t1 = float(hot.attribute("nom_temperature"))
    t2 = float(cold.attribute("nom_temperature"))
    expected = v1 + (v2 - v1) * (30 - t1) / (t2 - t1)
    derated = rows_of(table(output_pin(library), "cell_rise"))[2][2]
    print(f"  T1 {t1}, T2 {t2}, blend {expected}, derated {derated}")
    assert abs(derated - expected) <= 1e-9 * abs(expected)


@pytest.mark.kit
def test_kit_last_load_column_is_extrapolated_with_the_hot_library_first(kit_pair):
    hot, cold = kit_pair
    library, report = derate(hot, cold, 30, "unit_ss_030C_1v60", cells=[INV_2])
    print(f"\n  {report.summary()}")

    # Expect every slew of every table at the hot library's last load, and nothing else
    expected = set()
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        group = table(output_pin(hot), kind)
        last = index_of(group, "index_2")[-1]
        assert last > index_of(table(output_pin(cold), kind), "index_2")[-1]
        expected |= {(kind, (slew, last)) for slew in index_of(group, "index_1")}
    found = {(point.table, point.index) for point in report.points}
    assert found == expected
    assert len(report.points) == len(expected)
    assert {point.library for point in report.points} == {cold.name}
    assert f"{len(expected)} table points lie outside the grids of {cold.name}" in library.attribute("unfurl_extrapolated")


@pytest.mark.kit
def test_kit_cold_library_first_extrapolates_nothing_on_the_load_axis(kit_pair):
    hot, cold = kit_pair
    library, report = derate(cold, hot, 30, "unit_ss_030C_1v60", cells=[INV_2])
    print(f"\n  reasons {report.reasons}")
    assert report.points == [] and not report.extrapolated
    assert library.get("unfurl_extrapolated") is None


@pytest.mark.kit
@pytest.mark.parametrize("target", [130, -50])
def test_kit_target_outside_the_range(kit_pair, target):
    cold, hot = reversed(kit_pair)
    library, report = derate(cold, hot, target, "unit_ss_derated", cells=[INV_2])
    print(f"\n  {report.summary()}")
    assert report.reasons == [
        f"target {target} C is outside -40 to 125 C",
        f"target {target} C is outside the pair's span of -40 to 100 C",
    ]
    assert library.attribute("unfurl_extrapolated") == f'"{report.summary()}"'

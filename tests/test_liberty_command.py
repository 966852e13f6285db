"""unfurl lib command tests"""

from pathlib import Path

import pytest

from unfurl_margins.cli import main
from unfurl_margins.liberty import Complex, command, parse_file, parse_text, write

CASES = Path(__file__).parent / "cases" / "liberty"
BASE = (CASES / "cell_library.lib").read_text()


def run(capsys, *arguments):
    """Run unfurl lib and return its status, output and error text."""
    status = main(["lib", *map(str, arguments)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured.out, captured.err


def case(tmp_path, cell, file=None, **replacements):
    """Write the case library for one cell, with texts replaced."""
    text = BASE.replace("CELL", cell)
    for old, new in replacements.items():
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / f"{file or cell}.lib"
    path.write_text(text)
    return path


# Round trip


def test_check_passes_on_a_case_file(capsys):
    status, out, _ = run(capsys, "check", CASES / "cell_library.lib")
    assert status == 0
    assert "round trip holds (1 cells" in out
    assert "the round trip holds on all 1 files" in out


@pytest.mark.parametrize("name", ["truncated.lib", "unterminated_string.lib", "stray_character.lib"])
def test_check_fails_on_a_garbled_file(capsys, name):
    path = CASES / name
    with pytest.raises(SystemExit, match="FAIL 1 of 2 files"):
        run(capsys, "check", CASES / "cell_library.lib", path)
    out = capsys.readouterr().out
    assert f"lib check: FAIL {path}:" in out


def test_check_fails_when_the_written_text_parses_into_another_tree(capsys, monkeypatch):
    monkeypatch.setattr(command, "parse_text", lambda text, name: parse_text(text.replace("1.25", "1.5"), name))
    with pytest.raises(SystemExit, match="FAIL 1 of 1 files"):
        run(capsys, "check", CASES / "cell_library.lib")
    assert "parses into another tree" in capsys.readouterr().out


def test_check_fails_when_the_second_write_differs(capsys, monkeypatch):
    writes = []

    # Add a blank line to the second write only
    def drifting(tree):
        writes.append(tree)
        return write(tree) + ("\n" if len(writes) == 2 else "")

    monkeypatch.setattr(command, "write", drifting)
    with pytest.raises(SystemExit, match="FAIL 1 of 1 files"):
        run(capsys, "check", CASES / "cell_library.lib")
    assert "the second write differs from the first" in capsys.readouterr().out


def test_check_of_a_missing_file_fails(capsys, tmp_path):
    status, _, err = run(capsys, "check", tmp_path / "absent.lib")
    assert status == 2
    assert "unfurl lib check: " in err and "absent.lib" in err


# Merge


def test_merge_writes_one_library(capsys, tmp_path):
    inverter = case(tmp_path, "INV")
    buffer = case(tmp_path, "BUF")
    output = tmp_path / "out" / "unit.lib"
    output.parent.mkdir()
    status, out, _ = run(capsys, "merge", "--name", "unit_tt", "-o", output, inverter, buffer)
    assert status == 0
    assert f"lib: wrote {output} (2 cells)" in out

    # Hold both cells under the new name
    merged = parse_file(output)
    assert merged.name == "unit_tt"
    assert [cell.name for cell in merged.groups("cell")] == ["INV", "BUF"]
    assert write(parse_text(output.read_text())) == output.read_text()


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_merge_takes_the_least_vil(capsys, tmp_path, order):
    low = case(tmp_path, "INV", "low", **{"vil : 0.70": "vil : 0.68"})
    high = case(tmp_path, "INV", "high", **{"vil : 0.70": "vil : 0.72"})
    paths = [low, high] if order == "low first" else [high, low]
    output = tmp_path / "merged.lib"
    status, _, _ = run(capsys, "merge", "--name", "unit_tt", "-o", output, *paths)
    assert status == 0
    assert parse_file(output).group("input_voltage", "INV__A").attribute("vil") == "0.68"


@pytest.mark.parametrize(
    "old, new, named",
    [
        ('time_unit : "1ns"', 'time_unit : "1ps"', 'time_unit is "1ns" in input 1'),
        ("nom_voltage : 1.8", "nom_voltage : 1.6", "nom_voltage is 1.8 in input 1"),
        ("slew_derate_from_library : 1.0", "slew_derate_from_library : 0.5", "slew_derate_from_library is 1.0"),
        ("input_threshold_pct_rise : 50.0", "input_threshold_pct_rise : 40.0", "input_threshold_pct_rise is 50.0"),
    ],
)
def test_merge_refusal_writes_nothing(capsys, tmp_path, old, new, named):
    first = case(tmp_path, "INV")
    second = case(tmp_path, "BUF", **{old: new})
    output = tmp_path / "out" / "unit.lib"
    output.parent.mkdir()
    status, _, err = run(capsys, "merge", "--name", "unit_tt", "-o", output, first, second)
    assert status == 2
    assert err.startswith("unfurl lib merge: ") and named in err
    assert list(output.parent.iterdir()) == []


def test_merge_of_a_garbled_input_writes_nothing(capsys, tmp_path):
    output = tmp_path / "unit.lib"
    status, _, err = run(capsys, "merge", "--name", "unit_tt", "-o", output, case(tmp_path, "INV"), CASES / "truncated.lib")
    assert status == 2
    assert f"{CASES / 'truncated.lib'}:68:45: " in err
    assert not output.exists()


def test_merge_into_a_missing_folder_fails(capsys, tmp_path):
    status, _, err = run(capsys, "merge", "--name", "unit_tt", "-o", tmp_path / "absent" / "unit.lib", case(tmp_path, "INV"))
    assert status == 2
    assert "does not exist" in err


# Edit


def test_edit_applies_every_edit_in_order(capsys, tmp_path):
    output = tmp_path / "edited.lib"
    status, out, _ = run(
        capsys,
        "edit", CASES / "cell_library.lib", "-o", output,
        "--set", "cell(CELL)/area", "2.5",
        "--remove", "cell(CELL)/pin(A)/capacitance",
        "--set", "cell(CELL)/pin(A)/capacitance", "0.004",
    )
    assert status == 0
    assert out.index("set cell(CELL)/area") < out.index("removed cell(CELL)/pin(A)/capacitance")
    cell = parse_file(output).group("cell", "CELL")
    assert cell.attribute("area") == "2.5"
    assert cell.group("pin", "A").attribute("capacitance") == "0.004"


def test_edit_sets_a_complex_value_with_a_blank_before_its_parenthesis(capsys, tmp_path):
    output = tmp_path / "edited.lib"
    status, out, _ = run(capsys, "edit", CASES / "cell_library.lib", "-o", output, "--set", "capacitive_load_unit", ' (1.0, "ff")')
    assert status == 0
    assert 'lib edit: set capacitive_load_unit to  (1.0, "ff")' in out
    units = [item.args for item in parse_file(output).items if type(item) is Complex and item.name == "capacitive_load_unit"]
    assert units == [["1.0", '"ff"']]


@pytest.mark.parametrize(
    "edits, reason",
    [
        (["--set", "cell(ABSENT)/area", "2.5"], "holds no group cell (ABSENT)"),
        (["--set", "cell(CELL)/area", "1 ; b"], "area"),
        (["--remove", "cell(CELL)/leakage"], "leakage"),
        (["--set", "cell(CELL/area", "2.5"], "cell(CELL/area"),
        (["--set", "cell(CELL)/area", "1e99999999999999999999"], "outside the range of a floating-point number"),
        ([], "at least one --set or --remove"),
    ],
)
def test_edit_refusal_writes_nothing(capsys, tmp_path, edits, reason):
    output = tmp_path / "edited.lib"

    # Lead with a good edit, which must not reach the file either
    edits = ["--set", "cell(CELL)/area", "3.5"] + edits if edits else edits
    status, _, err = run(capsys, "edit", CASES / "cell_library.lib", "-o", output, *edits)
    assert status == 2
    assert err.startswith("unfurl lib edit: ") and reason in err
    assert not output.exists()


# Subset


def test_subset_keeps_the_named_cell(capsys, tmp_path):
    output = tmp_path / "subset.lib"
    status, out, _ = run(capsys, "subset", CASES / "subset_library.lib", "INV", "-o", output)
    assert status == 0
    assert "kept 1 cells and 2 templates (delay_2x2, waveform_2x2)" in out
    assert [cell.name for cell in parse_file(output).groups("cell")] == ["INV"]


def test_subset_of_an_absent_cell_writes_nothing(capsys, tmp_path):
    output = tmp_path / "subset.lib"
    status, _, err = run(capsys, "subset", CASES / "subset_library.lib", "INV", "ABSENT", "-o", output)
    assert status == 2
    assert err.startswith("unfurl lib subset: ") and "ABSENT" in err
    assert not output.exists()


# Scale


def test_scale_converts_units_and_back(capsys, tmp_path):
    picoseconds = tmp_path / "ps.lib"
    back = tmp_path / "ns.lib"
    status, out, _ = run(capsys, "scale", CASES / "scale_units.lib", "--time-unit", "1ps", "--capacitive-load-unit", "1,ff", "-o", picoseconds)
    assert status == 0
    assert 'lib scale: time_unit is "1ps", capacitive_load_unit (1.0, "ff")' in out
    assert parse_file(picoseconds).attribute("time_unit") == '"1ps"'
    status, _, _ = run(capsys, "scale", picoseconds, "--time-unit", "1ns", "--capacitive-load-unit", "1,pf", "-o", back)
    assert status == 0
    assert back.read_text() == write(parse_file(CASES / "scale_units.lib"))


def test_scale_derates_and_reports_the_extrapolation(capsys, tmp_path):
    output = tmp_path / "derated.lib"
    status, out, _ = run(
        capsys, "scale", CASES / "scale_hot.lib", "--pair", CASES / "scale_cold.lib",
        "--temperature", "130", "--name", "unit_130", "-o", output,
    )
    assert status == 0
    assert "lib scale: EXTRAPOLATED target 130 C is outside -40 to 125 C" in out
    derated = parse_file(output)
    assert derated.attribute("nom_temperature") == "130"
    assert "target 130 C is outside -40 to 125 C" in derated.attribute("unfurl_extrapolated")


@pytest.mark.parametrize(
    "options, reason",
    [
        ([], "needs --time-unit"),
        (["--temperature", "30"], "needs --temperature, --pair and --name together"),
        (["--time-unit", "2ns"], "2ns"),
        (["--capacitive-load-unit", "ff"], "SCALE,UNIT"),
        (["--pair", str(CASES / "scale_hot.lib"), "--temperature", "30", "--name", "unit_30"], "nothing to derate"),
    ],
)
def test_scale_refusal_writes_nothing(capsys, tmp_path, options, reason):
    output = tmp_path / "scaled.lib"
    status, _, err = run(capsys, "scale", CASES / "scale_hot.lib", "-o", output, *options)
    assert status == 2
    assert err.startswith("unfurl lib scale: ") and reason in err
    assert not output.exists()


@pytest.mark.parametrize("temperature", ["warm", "nan", "inf", "1e400", "-1e99999999999", "1e99999999999999999999"])
def test_scale_refuses_a_temperature_that_is_not_a_number(capsys, tmp_path, temperature):
    output = tmp_path / "scaled.lib"
    arguments = ["--pair", CASES / "scale_cold.lib", "--temperature", temperature, "--name", "unit_30"]
    with pytest.raises(SystemExit) as caught:
        run(capsys, "scale", CASES / "scale_hot.lib", "-o", output, *arguments)
    assert caught.value.code == 2
    assert "temperature" in capsys.readouterr().err
    assert not output.exists()

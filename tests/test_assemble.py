"""Liberty assembly tests"""

import json
import os
import re
import shutil
from pathlib import Path

import pytest

from unfurl_margins.assemble.cell import AssemblyError, assemble_cell, conservative
from unfurl_margins.assemble.library import make_rules
from unfurl_margins.cli import main
from unfurl_margins.cells.catalogue import Project
from unfurl_margins.dc.holdout import read_liberty_levels
from unfurl_margins.liberty import LibertyError, parse_file, parse_text, read_header, write
from unfurl_margins.liberty.tree import unquote

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "assemble"
TT = "tt_025C_1v80"
HV = "tt_025C_5v00"

# Header attributes that the brief names: units, thresholds and slew derate
UNITS = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit")
THRESHOLDS = (
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
)
COPIED = ("delay_model",) + UNITS + THRESHOLDS + ("slew_derate_from_library", "default_max_transition")
NOMINALS = ("nom_process", "nom_voltage", "nom_temperature")

# A second own cell for the merge, beside the catalogue's
EXTRA_CELL = """
[cell.inv_lvt_r2]
family = "own"
kind = "inv"
supply = "1v8"
nfet = { model = "sky130_fd_pr__nfet_01v8_lvt", w = 0.65, l = 0.15 }
pfet = { model = "sky130_fd_pr__pfet_01v8_lvt", w = 1.30, l = 0.35 }
pins.A = { direction = "input" }
pins.Y = { direction = "output", function = "!A" }
"""


def kit_header(name="sky130_fd_sc_hd__tt_025C_1v80"):
    """Read a shipped hd header from $PDK_ROOT, failing when the kit is absent."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit header cannot be read"
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"{name}.lib"
    assert path.is_file(), f"{path} is missing"
    return read_header(path)


def project_with(tmp_path, cells):
    """Make a project root in tmp_path with the checkout's config and more cells."""
    shutil.copytree(ROOT / "config", tmp_path / "config")
    with open(tmp_path / "config" / "cells.toml", "a") as handle:
        handle.write(cells)
    return Project.load(tmp_path)


@pytest.fixture
def project(tmp_path):
    """A project root in tmp_path with the checkout's config and a second own cell."""
    return project_with(tmp_path, EXTRA_CELL)


def place(project, corner, cell, case):
    """Copy a case dc.json to the job's run folder and return its path."""
    path = Path(project.root) / "build" / "runs" / corner / cell / "dc.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case / "dc.json", path)
    return path


def output_of(project, corner, cell):
    return Path(project.root) / "build" / "cells" / corner / f"{cell}.lib"


def assemble(project, corner, cell, case=None):
    """Assemble one job from a case, as `unfurl assemble` does, and parse the result."""
    dc_path = place(project, corner, cell, case or f"{corner}/{cell}")
    output = output_of(project, corner, cell)
    assemble_cell(project, project.cell(cell), project.corner(corner), dc_path, output)
    return parse_file(output)


def dc_case(case):
    return json.loads((CASES / case / "dc.json").read_text())


def written_nothing(project):
    """Tell whether the project holds no cell file and no temporary file."""
    cells = Path(project.root) / "build" / "cells"
    return not cells.exists() or not any(path.is_file() for path in cells.rglob("*"))


def complexes(library, name):
    return [item for item in library.items if type(item).__name__ == "Complex" and item.name == name]


# Header from the corner's kit header


@pytest.mark.kit
@pytest.mark.parametrize("cell", ["inv_svt_r2", "sky130_fd_sc_hd__inv_2"])
def test_header_of_a_1v8_corner_is_the_kit_header(project, cell):
    library = assemble(project, TT, cell)
    kit = kit_header()

    # Compare units, thresholds, derate, slew limit and nominals as the kit writes them
    for name in COPIED + NOMINALS:
        assert library.attribute(name) == kit.library.attribute(name), name
    for name in ("technology", "capacitive_load_unit"):
        assert complexes(library, name) == complexes(kit.library, name), name

    # Compare the operating conditions
    assert unquote(library.attribute("default_operating_conditions")) == kit.default_operating_conditions == TT
    assert library.group("operating_conditions", TT) == kit.operating_conditions


@pytest.mark.kit
def test_header_of_the_5v_corner_writes_its_own_conditions(project):
    library = assemble(project, HV, "inv_hv_r2")
    kit = kit_header()

    # Take units, thresholds, derate and slew limit of the hd tt header
    for name in COPIED:
        assert library.attribute(name) == kit.library.attribute(name), name
    for name in ("technology", "capacitive_load_unit"):
        assert complexes(library, name) == complexes(kit.library, name), name

    # Write the corner's own conditions and nominals
    assert unquote(library.attribute("default_operating_conditions")) == HV
    conditions = library.group("operating_conditions", HV)
    assert float(conditions.attribute("voltage")) == 5.0
    assert float(conditions.attribute("temperature")) == 25.0
    assert conditions.attribute("process") == kit.operating_conditions.attribute("process")
    assert library.find("operating_conditions", TT) is None
    assert float(library.attribute("nom_voltage")) == 5.0
    assert float(library.attribute("nom_temperature")) == 25.0
    assert library.attribute("nom_process") == kit.library.attribute("nom_process")


@pytest.mark.kit
@pytest.mark.parametrize("field, value", [("vdd", 1.81), ("vdd", 1.79), ("temp", 26), ("temp", 24)])
def test_1v8_corner_off_the_kit_nominals_fails(tmp_path, field, value):
    shutil.copytree(ROOT / "config", tmp_path / "config")
    corners = tmp_path / "config" / "corners.toml"
    pattern = re.compile(rf"(\[corner\.{TT}\][^\[]*?\n{field} = )[^\n]*")
    text, count = pattern.subn(rf"\g<1>{value}", corners.read_text())
    assert count == 1
    corners.write_text(text)
    project = Project.load(tmp_path)
    with pytest.raises(AssemblyError, match="do not match"):
        assemble(project, TT, "inv_svt_r2")
    assert written_nothing(project)


def test_missing_kit_header_fails(tmp_path):
    shutil.copytree(ROOT / "config", tmp_path / "config")
    corners = tmp_path / "config" / "corners.toml"
    corners.write_text(corners.read_text().replace('header = "sky130_fd_sc_hd__tt_025C_1v80"', 'header = "nokit"'))
    project = Project.load(tmp_path)
    with pytest.raises(AssemblyError, match="nokit"):
        assemble(project, TT, "inv_svt_r2")
    assert written_nothing(project)


def test_unset_pdk_root_fails(project, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(AssemblyError, match="PDK_ROOT"):
        assemble(project, TT, "inv_svt_r2")
    assert written_nothing(project)


# Cell group


def lef_area(cell):
    """Read a hd cell's SIZE from the kit's LEF, apart from the catalogue's reader."""
    lef = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    match = re.search(rf"MACRO {cell}\n.*?SIZE ([0-9.]+) BY ([0-9.]+)", lef.read_text(), re.DOTALL)
    assert match, f"no SIZE of {cell} in {lef}"
    return float(match.group(1)) * float(match.group(2))


@pytest.mark.kit
@pytest.mark.parametrize(
    "corner, cell, by_hand",
    [
        # Width (1 + 2) x (0.15 + 0.31) = 1.38, height max(2.72, 0.65 + 1.30 + 1.07) = 3.02
        (TT, "inv_svt_r2", 4.1676),
        # Width (1 + 2) x (0.50 + 0.31) = 2.43, height max(2.72, 1.0 + 2.0 + 1.07) = 4.07
        (HV, "inv_hv_r2", 9.8901),
        (TT, "sky130_fd_sc_hd__inv_2", None),
    ],
)
def test_area_is_the_catalogue_area(project, corner, cell, by_hand):
    library = assemble(project, corner, cell)
    area = float(library.group("cell", cell).attribute("area"))
    assert area == project.cell(cell).area()
    if by_hand is None:
        by_hand = round(lef_area(cell), 4)
    assert area == pytest.approx(by_hand, abs=1e-9)


def test_area_keeps_every_digit(project, monkeypatch):
    # A wide cell's area has more than six significant digits
    monkeypatch.setattr(type(project.cell("inv_svt_r2")), "area", lambda self: 274.0128)
    library = assemble(project, TT, "inv_svt_r2")
    assert library.group("cell", "inv_svt_r2").attribute("area") == "274.0128"


@pytest.mark.kit
@pytest.mark.parametrize("corner, cell", [(TT, "inv_svt_r2"), (HV, "inv_hv_r2"), (TT, "sky130_fd_sc_hd__inv_2")])
def test_pg_pins_and_voltage_map(project, corner, cell):
    library = assemble(project, corner, cell)
    group = library.group("cell", cell)

    # Check each supply pin
    expected = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
    pg_pins = group.groups("pg_pin")
    assert [pin.name for pin in pg_pins] == sorted(expected)
    for pin in pg_pins:
        assert unquote(pin.attribute("pg_type")) == expected[pin.name]
        assert unquote(pin.attribute("voltage_name")) == pin.name

    # Map every voltage name once, at the corner's rails
    vdd = project.corner(corner).vdd
    mapped = {unquote(item.args[0]): float(item.args[1]) for item in complexes(library, "voltage_map")}
    assert len(mapped) == len(complexes(library, "voltage_map"))
    assert {unquote(pin.attribute("voltage_name")) for pin in pg_pins} <= set(mapped)
    assert mapped == {"VGND": 0.0, "VNB": 0.0, "VPB": vdd, "VPWR": vdd}


@pytest.mark.kit
@pytest.mark.parametrize("corner, cell", [(TT, "inv_svt_r2"), (HV, "inv_hv_r2"), (TT, "sky130_fd_sc_hd__inv_2")])
def test_signal_pins_and_voltage_groups(project, corner, cell):
    library = assemble(project, corner, cell)
    group = library.group("cell", cell)
    dc = dc_case(f"{corner}/{cell}")
    vdd = project.corner(corner).vdd

    # Check the input pin and its levels
    pin = group.group("pin", "A")
    assert unquote(pin.attribute("direction")) == "input"
    assert unquote(pin.attribute("related_power_pin")) == "VPWR"
    assert unquote(pin.attribute("related_ground_pin")) == "VGND"
    assert pin.get("function") is None
    levels = library.group("input_voltage", unquote(pin.attribute("input_voltage")))
    assert float(levels.attribute("vil")) == dc["pins"]["A"]["vil"]
    assert float(levels.attribute("vih")) == dc["pins"]["A"]["vih"]
    assert (float(levels.attribute("vimin")), float(levels.attribute("vimax"))) == (0.0, vdd)

    # Check the output pin and its levels
    pin = group.group("pin", "Y")
    assert unquote(pin.attribute("direction")) == "output"
    assert unquote(pin.attribute("function")) == "!A"
    assert unquote(pin.attribute("related_power_pin")) == "VPWR"
    assert unquote(pin.attribute("related_ground_pin")) == "VGND"
    levels = library.group("output_voltage", unquote(pin.attribute("output_voltage")))
    assert float(levels.attribute("vol")) == dc["outputs"]["Y"]["vol"]
    assert float(levels.attribute("voh")) == dc["outputs"]["Y"]["voh"]
    assert (float(levels.attribute("vomin")), float(levels.attribute("vomax"))) == (0.0, vdd)


@pytest.mark.kit
def test_every_voltage_reference_has_its_group(project):
    library = assemble(project, TT, "inv_svt_r2")
    named = {
        (kind, unquote(pin.attribute(kind)))
        for pin in library.group("cell", "inv_svt_r2").groups("pin")
        for kind in ("input_voltage", "output_voltage")
        if pin.get(kind) is not None
    }
    defined = {(kind, group.name) for kind in ("input_voltage", "output_voltage") for group in library.groups(kind)}
    assert named == defined
    assert len(named) == 2


@pytest.mark.kit
def test_levels_are_written_to_one_microvolt(project, tmp_path):
    dc = dc_case(f"{TT}/inv_svt_r2")
    dc["pins"]["A"]["vil"] = 0.71234567
    dc["pins"]["A"]["vih"] = 0.96348249
    case = tmp_path / "cases" / "rounded"
    case.mkdir(parents=True)
    (case / "dc.json").write_text(json.dumps(dc))
    library = assemble(project, TT, "inv_svt_r2", case=case)
    levels = library.group("input_voltage", "inv_svt_r2__A")

    # Round VIL down and VIH up, each towards the narrower margin
    assert (levels.attribute("vil"), levels.attribute("vih")) == ("0.712345", "0.963483")


# Each level just past a 1 uV step, either side, and on it
ROUNDING = [
    ("vil", 0.6000001, "0.600000"),
    ("vil", 0.5999999, "0.599999"),
    ("voh", 1.7980001, "1.798000"),
    ("voh", 1.7979999, "1.797999"),
    ("vih", 1.0000001, "1.000001"),
    ("vih", 0.9999999, "1.000000"),
    ("vol", 0.0020001, "0.002001"),
    ("vol", 0.0019999, "0.002000"),
    ("vil", 0.7, "0.700000"),
    ("vih", 0.7, "0.700000"),
    ("vol", -1e-9, "0.000000"),
]


@pytest.mark.parametrize("level, value, text", ROUNDING, ids=[f"{level}={value}" for level, value, _ in ROUNDING])
def test_levels_round_towards_the_narrower_margin(level, value, text):
    print(f"assemble: {level} = {value!r} V is written as {text}")
    assert conservative(level, value) == text


@pytest.mark.parametrize("value, text", [(1e21, "1000000000000000000000.000000"), (1e308, None), (-1e308, None)])
def test_level_of_more_digits_than_a_level_holds_is_refused(value, text):
    # The decimal context holds 28 digits, so 1e21 V with its six places is written and 1e308 V is refused
    print(f"assemble: vil = {value!r} V")
    if text is None:
        with pytest.raises(AssemblyError, match="more digits than a level can be written with"):
            conservative("vil", value)
    else:
        assert conservative("vil", value) == text


@pytest.mark.kit
@pytest.mark.parametrize("corner, cell", [(TT, "inv_svt_r2"), (HV, "inv_hv_r2"), (TT, "sky130_fd_sc_hd__inv_2")])
def test_written_file_parses_again(project, corner, cell):
    assemble(project, corner, cell)
    path = output_of(project, corner, cell)
    text = path.read_text()
    assert write(parse_text(text, str(path))) == text

    # Read it as the holdout does
    dc = dc_case(f"{corner}/{cell}")
    assert read_liberty_levels(path, cell) == {"A": {"vil": dc["pins"]["A"]["vil"], "vih": dc["pins"]["A"]["vih"]}}


@pytest.mark.kit
@pytest.mark.parametrize("corner, cell", [(TT, "inv_svt_r2"), (HV, "inv_hv_r2"), (TT, "sky130_fd_sc_hd__inv_2")])
def test_file_without_timing_matches_the_expected_file(project, corner, cell):
    # Without arcs and pin capacitance the file holds the header and the noise levels only
    assemble(project, corner, cell)
    expected = CASES / "expected" / corner / f"{cell}.lib"
    print(f"assemble: comparing {corner}/{cell}.lib with {expected.relative_to(ROOT)}")
    assert output_of(project, corner, cell).read_bytes() == expected.read_bytes()


# Broken results


@pytest.mark.kit
@pytest.mark.parametrize(
    "case, message",
    [
        (None, "does not exist"),
        ("garbled", "not a dc result"),
        ("not_a_number", "vil of A is 'low'"),
        (f"{TT}/sky130_fd_sc_hd__inv_2", "holds sky130_fd_sc_hd__inv_2 at tt_025C_1v80, not inv_svt_r2"),
        ("other_corner", "holds inv_svt_r2 at ss_100C_1v60, not inv_svt_r2 at tt_025C_1v80"),
        ("no_input", "has no input A"),
        ("no_output", "has no output Y"),
    ],
)
def test_broken_dc_fails_and_writes_nothing(project, case, message):
    dc_path = Path(project.root) / "build" / "runs" / TT / "inv_svt_r2" / "dc.json"
    if case is not None:
        place(project, TT, "inv_svt_r2", case)
    output = output_of(project, TT, "inv_svt_r2")
    with pytest.raises(AssemblyError, match=re.escape(message)):
        assemble_cell(project, project.cell("inv_svt_r2"), project.corner(TT), dc_path, output)
    assert not output.exists()
    assert written_nothing(project)


@pytest.mark.parametrize(
    "text",
    ["[1, 2]", '"dc"', "", '{"cell": "inv_svt_r2", "corner": "tt_025C_1v80", "pins": [], "outputs": {}}'],
)
def test_dc_of_another_shape_fails(project, text):
    dc_path = Path(project.root) / "dc.json"
    dc_path.write_text(text)
    with pytest.raises(AssemblyError, match="not a dc result"):
        assemble_cell(project, project.cell("inv_svt_r2"), project.corner(TT), dc_path, output_of(project, TT, "inv_svt_r2"))
    assert written_nothing(project)


@pytest.mark.parametrize("pin, name, value", [("A", "vih", float("nan")), ("Y", "voh", float("inf")), ("Y", "vol", True)])
def test_level_that_is_not_a_finite_number_fails(project, pin, name, value):
    dc = dc_case(f"{TT}/inv_svt_r2")
    (dc["pins"] if pin == "A" else dc["outputs"])[pin][name] = value
    dc_path = Path(project.root) / "dc.json"
    dc_path.write_text(json.dumps(dc))
    with pytest.raises(AssemblyError, match=f"{name} of {pin}"):
        assemble_cell(project, project.cell("inv_svt_r2"), project.corner(TT), dc_path, output_of(project, TT, "inv_svt_r2"))
    assert written_nothing(project)


def test_cell_at_a_corner_of_another_supply_fails(project):
    dc_path = place(project, HV, "inv_hv_r2", f"{HV}/inv_hv_r2")
    with pytest.raises(AssemblyError, match="can't be assembled"):
        assemble_cell(project, project.cell("inv_hv_r2"), project.corner(TT), dc_path, output_of(project, TT, "inv_hv_r2"))
    assert written_nothing(project)


# Make rules and the corner merge


def rules_of(text):
    """Split generated make text into its variables and its rules."""
    variables, rules, target = {}, {}, None
    for line in text.splitlines():
        if line.startswith("#") or not line:
            continue
        if line.startswith("\t"):
            rules[target]["recipe"].append(line[1:])
        elif " := " in line:
            name, value = line.split(" := ")
            variables[name] = value.split()
        else:
            target, prerequisites = line.split(": ")
            rules[target] = {"prerequisites": prerequisites.split(), "recipe": []}
    return variables, rules


def test_make_rules_of_the_sample():
    project = Project.load(ROOT)
    sample = project.sample(ROOT / "config" / "sample.toml")
    variables, rules = rules_of(make_rules(project, sample))

    # Name every job
    assert variables["JOBS"] == [
        "tt_025C_1v80/sky130_fd_sc_hd__o22ai_4",
        "tt_025C_1v80/sky130_fd_sc_hd__a21oi_2",
        "tt_025C_1v80/sky130_fd_sc_hd__nand3_1",
        "tt_025C_1v80/sky130_fd_sc_hd__inv_2",
        "tt_025C_1v80/inv_svt_r2",
        "tt_025C_5v00/inv_hv_r2",
    ]
    assert {f"{corner.name}/{cell.name}" for corner, cell in sample} == set(variables["JOBS"])

    # Name every library with its cell files and merge recipe
    expected = {
        "build/lib/tt_025C_1v80/unfurl_own__tt_025C_1v80.lib": ("own", ["inv_svt_r2"]),
        "build/lib/tt_025C_1v80/unfurl_hd__tt_025C_1v80.lib": (
            "hd",
            ["sky130_fd_sc_hd__o22ai_4", "sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__inv_2"],
        ),
        "build/lib/tt_025C_5v00/unfurl_hv__tt_025C_5v00.lib": ("hv", ["inv_hv_r2"]),
    }
    assert sorted(variables["LIBRARIES"]) == sorted(expected)
    for library, (family, cells) in expected.items():
        corner = library.split("/")[2]
        assert rules[library]["prerequisites"] == [f"build/cells/{corner}/{cell}.lib" for cell in cells]
        name = library.split("/")[3].removesuffix(".lib")
        assert rules[library]["recipe"] == ["@mkdir -p $(@D)", f"$(UNFURL) lib merge --name {name} -o $@ $^"]

    # Tie own cells, and only those, to their netlists
    netlist_rules = {target: rule["prerequisites"] for target, rule in rules.items() if target.endswith("dc.json")}
    assert netlist_rules == {
        "build/runs/tt_025C_1v80/inv_svt_r2/dc.json": ["netlists/inv_svt_r2.sp"],
        "build/runs/tt_025C_5v00/inv_hv_r2/dc.json": ["netlists/inv_hv_r2.sp"],
    }

    # Estimate own cells, and only those, by the square law
    estimates = [
        "build/runs/tt_025C_1v80/inv_svt_r2/squarelaw.json",
        "build/runs/tt_025C_5v00/inv_hv_r2/squarelaw.json",
    ]
    assert variables["ESTIMATES"] == estimates
    for estimate in estimates:
        assert rules[estimate]["prerequisites"] == [f"netlists/{estimate.split('/')[3]}.sp"]


def test_make_rules_merge_two_cells_of_one_family(project, tmp_path):
    sample = tmp_path / "two.toml"
    sample.write_text('[corner.tt_025C_1v80]\ncells = ["inv_svt_r2", "inv_lvt_r2"]\n')
    variables, rules = rules_of(make_rules(project, project.sample(sample)))
    library = "build/lib/tt_025C_1v80/unfurl_own__tt_025C_1v80.lib"
    assert variables["LIBRARIES"] == [library]
    assert rules[library]["prerequisites"] == [
        "build/cells/tt_025C_1v80/inv_svt_r2.lib",
        "build/cells/tt_025C_1v80/inv_lvt_r2.lib",
    ]


def merge_cells(project, family, files):
    """Merge cell files as make does, with unfurl lib merge, and return the output path."""
    corner = project.corner(TT)
    name = f"unfurl_{family}__{corner.name}"
    output = Path(project.root) / "build" / "lib" / corner.name / f"{name}.lib"
    output.parent.mkdir(parents=True, exist_ok=True)
    status = main(["lib", "merge", "--name", name, "-o", str(output), *map(str, files)])
    return status, output


@pytest.mark.kit
def test_merge_of_two_cell_files(project):
    assemble(project, TT, "inv_svt_r2")
    assemble(project, TT, "inv_lvt_r2")
    files = [output_of(project, TT, "inv_svt_r2"), output_of(project, TT, "inv_lvt_r2")]
    status, output = merge_cells(project, "own", files)
    assert status == 0
    assert output == Path(project.root) / "build/lib/tt_025C_1v80/unfurl_own__tt_025C_1v80.lib"
    merged = parse_file(output)

    # Keep the header once and both cells with their own levels
    assert merged.name == "unfurl_own__tt_025C_1v80"
    assert [cell.name for cell in merged.groups("cell")] == ["inv_svt_r2", "inv_lvt_r2"]
    assert [group.name for group in merged.groups("operating_conditions")] == [TT]
    assert sorted(unquote(item.args[0]) for item in complexes(merged, "voltage_map")) == ["VGND", "VNB", "VPB", "VPWR"]
    for cell in ("inv_svt_r2", "inv_lvt_r2"):
        dc = dc_case(f"{TT}/{cell}")
        levels = merged.group("input_voltage", f"{cell}__A")
        assert float(levels.attribute("vil")) == dc["pins"]["A"]["vil"]
        assert float(levels.attribute("vih")) == dc["pins"]["A"]["vih"]
        levels = merged.group("output_voltage", f"{cell}__Y")
        assert float(levels.attribute("vol")) == dc["outputs"]["Y"]["vol"]


@pytest.mark.kit
def test_merge_of_two_supplies_fails_and_writes_nothing(project, capsys):
    assemble(project, TT, "inv_svt_r2")
    assemble(project, HV, "inv_hv_r2")
    files = [output_of(project, TT, "inv_svt_r2"), output_of(project, HV, "inv_hv_r2")]
    status, output = merge_cells(project, "own", files)
    message = capsys.readouterr().err
    print(message)
    assert status == 2
    assert message.startswith("unfurl lib merge: ") and "nom_voltage is 1.8" in message
    assert list(output.parent.iterdir()) == []

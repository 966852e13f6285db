"""Pin-order check"""

import json
import shutil
from pathlib import Path

import pytest

from synthetic import VDD, write_library
from unfurl_margins.dc.order import ORDER, OrderError, check_library, order_failures

CASES = Path(__file__).resolve().parent / "cases" / "order"
CORNER = "tt_025C_1v80"
CELL = "inv_test"

GOOD = {"vol": 0.002, "vil": 0.600, "vm": 0.800, "vih": 1.000, "voh": 1.798}
PAIRS = list(zip(ORDER, ORDER[1:]))


class Checkout:
    """A project folder with nothing but its root."""

    def __init__(self, root):
        self.root = Path(root)


# Order of one set of levels


def test_good_levels_pass():
    assert order_failures("A", GOOD) == []


@pytest.mark.parametrize("lower, upper", PAIRS, ids=[f"{lower}<{upper}" for lower, upper in PAIRS])
@pytest.mark.parametrize("gap, fails", [(1e-6, False), (0.0, True), (-1e-6, True)], ids=["above", "equal", "below"])
def test_each_inequality_either_side(lower, upper, gap, fails):
    # Move only the upper level, so no other pair changes
    levels = dict(GOOD)
    levels[upper] = levels[lower] + gap
    print(f"order: {upper.upper()} = {lower.upper()} {gap * 1e6:+.0f} uV")
    failures = order_failures("A", levels)
    if fails:
        assert len(failures) == 1
        assert f"{lower.upper()} = " in failures[0] and f"not below {upper.upper()} = " in failures[0]
    else:
        assert failures == []


def test_vil_and_vih_swapped_fail_twice():
    levels = dict(GOOD, vil=GOOD["vih"], vih=GOOD["vil"])
    failures = order_failures("A", levels)
    assert len(failures) == 2


@pytest.mark.parametrize("name", ORDER)
def test_missing_level_fails(name):
    levels = dict(GOOD)
    del levels[name]
    with pytest.raises(OrderError, match=f"no {name}"):
        order_failures("A", levels)
    with pytest.raises(OrderError, match=f"no {name}"):
        order_failures("A", dict(GOOD, **{name: None}))


# Check of a written library


def vector(side=None, **changes):
    return {"side": side or {}, "output": "Y", **GOOD, **changes}


def write_dc(root, cell, vectors_by_pin, corner=CORNER):
    path = Path(root) / "build" / "runs" / corner / cell / "dc.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    pins = {pin: {"vectors": vectors} for pin, vectors in vectors_by_pin.items()}
    path.write_text(json.dumps({"cell": cell, "corner": corner, "pins": pins}, indent=2))
    return path


def write_cell_library(root, inputs=None, outputs=None, quote_direction=True):
    inputs = inputs or {"A": (GOOD["vil"], GOOD["vih"])}
    outputs = outputs or {"Y": (GOOD["vol"], GOOD["voh"])}
    path = Path(root) / "library.lib"
    cells = {CELL: {"inputs": inputs, "outputs": outputs}}
    return write_library(path, CORNER, VDD, cells, quote_direction=quote_direction)


@pytest.mark.parametrize("quote_direction", [True, False])
def test_good_library_passes(tmp_path, quote_direction):
    print("order: written library of one inverter against its dc.json")
    library = write_cell_library(tmp_path, quote_direction=quote_direction)
    write_dc(tmp_path, CELL, {"A": [vector()]})
    assert check_library(Checkout(tmp_path), library) == []


@pytest.mark.parametrize("gap, fails", [(1e-6, False), (0.0, True)], ids=["below", "equal"])
def test_liberty_vil_against_the_sweeps_vm(tmp_path, gap, fails):
    library = write_cell_library(tmp_path, inputs={"A": (GOOD["vm"] - gap, GOOD["vih"])})
    write_dc(tmp_path, CELL, {"A": [vector()]})
    failures = check_library(Checkout(tmp_path), library)
    if fails:
        assert len(failures) == 1
        assert failures[0].startswith(f"{CELL} A liberty: VIL = ")
    else:
        assert failures == []


@pytest.mark.parametrize("gap, fails", [(1e-6, False), (0.0, True)], ids=["above", "equal"])
def test_liberty_voh_against_vih(tmp_path, gap, fails):
    library = write_cell_library(tmp_path, outputs={"Y": (GOOD["vol"], GOOD["vih"] + gap)})
    write_dc(tmp_path, CELL, {"A": [vector()]})
    failures = check_library(Checkout(tmp_path), library)
    assert len(failures) == (1 if fails else 0)
    if fails:
        assert "VIH" in failures[0] and "VOH" in failures[0]


def test_sweep_out_of_order_fails(tmp_path):
    library = write_cell_library(tmp_path)
    write_dc(tmp_path, CELL, {"A": [vector(vm=0.95, vih=0.94)]})
    failures = check_library(Checkout(tmp_path), library)
    assert failures == [f"{CELL} A sweep: VM = 0.950000 V is not below VIH = 0.940000 V"]


@pytest.mark.parametrize("reverse", [False, True])
def test_one_bad_vector_of_two_fails_in_either_order(tmp_path, reverse):
    # The second vector's VM lies above the Liberty's VIH
    good = vector({"B": 1})
    bad = vector({"B": 0}, vm=1.001, vih=1.05)
    vectors = [bad, good] if reverse else [good, bad]
    library = write_cell_library(tmp_path, inputs={"A": (GOOD["vil"], GOOD["vih"]), "B": (0.61, 0.99)})
    write_dc(tmp_path, CELL, {"A": vectors, "B": [vector({"A": 1}, vil=0.61, vih=0.99)]})
    failures = check_library(Checkout(tmp_path), library)
    assert failures == [f"{CELL} A with B=0 liberty: VM = 1.001000 V is not below VIH = 1.000000 V"]


def test_missing_dc_fails(tmp_path):
    library = write_cell_library(tmp_path)
    with pytest.raises(OrderError, match="dc.json does not exist"):
        check_library(Checkout(tmp_path), library)


@pytest.mark.parametrize(
    "text",
    ['{"cell": "inv_test", "pins": {"A": {"vectors": [', "[1, 2]", '{"cell": "inv_test"}'],
    ids=["truncated", "list", "no pins"],
)
def test_garbled_dc_fails(tmp_path, text):
    library = write_cell_library(tmp_path)
    path = write_dc(tmp_path, CELL, {"A": [vector()]})
    path.write_text(text)
    with pytest.raises(OrderError, match="not a dc result"):
        check_library(Checkout(tmp_path), library)


@pytest.mark.parametrize("name", ["side", "output", *ORDER])
def test_dc_without_a_field_fails(tmp_path, name):
    library = write_cell_library(tmp_path)
    broken = vector()
    del broken[name]
    write_dc(tmp_path, CELL, {"A": [broken]})
    with pytest.raises(OrderError, match="not a dc result"):
        check_library(Checkout(tmp_path), library)


@pytest.mark.parametrize("name", ORDER)
@pytest.mark.parametrize("value", ["0.6", False, True, None], ids=["quoted number", "false", "true", "null"])
def test_dc_with_a_level_of_another_type_fails(tmp_path, name, value):
    print(f"order: dc.json with {name} = {value!r}")
    library = write_cell_library(tmp_path)
    write_dc(tmp_path, CELL, {"A": [vector(**{name: value})]})
    with pytest.raises(OrderError, match=f"not a dc result .{name} is {value!r}, not a finite number"):
        check_library(Checkout(tmp_path), library)


@pytest.mark.parametrize("name", ["vil", "vih", "vol", "voh"])
@pytest.mark.parametrize("text", ["false", '"0.6"', "nan", "inf"])
def test_library_with_a_level_that_is_not_a_finite_number_fails(tmp_path, name, text):
    print(f"order: Liberty with {name} : {text}")
    library = write_cell_library(tmp_path)
    written = library.read_text()
    line = next(line for line in written.splitlines() if line.strip().startswith(f"{name} :"))
    library.write_text(written.replace(line, f"    {name} : {text};"))
    write_dc(tmp_path, CELL, {"A": [vector()]})
    with pytest.raises(OrderError, match=f"{name} is (not a number|{text}, not a finite number)"):
        check_library(Checkout(tmp_path), library)


@pytest.mark.parametrize(
    "case, message",
    [
        ("duplicate_cell.lib", r"duplicate_cell.lib: cell inv_test is given more than once"),
        ("duplicate_pin.lib", r"duplicate_pin.lib: cell inv_test: pin A is given more than once"),
    ],
    ids=["cell", "pin"],
)
def test_library_with_a_cell_or_pin_given_twice_fails(tmp_path, case, message):
    print(f"order: {case}")
    write_dc(tmp_path, CELL, {"A": [vector()]})
    with pytest.raises(OrderError, match=message):
        check_library(Checkout(tmp_path), CASES / case)


def test_dc_of_another_cell_fails(tmp_path):
    library = write_cell_library(tmp_path)
    path = write_dc(tmp_path, CELL, {"A": [vector()]})
    data = json.loads(path.read_text())
    data["cell"] = "inv_other"
    path.write_text(json.dumps(data))
    with pytest.raises(OrderError, match="holds inv_other"):
        check_library(Checkout(tmp_path), library)


def test_missing_library_fails(tmp_path):
    with pytest.raises(OrderError, match="does not exist"):
        check_library(Checkout(tmp_path), tmp_path / "library.lib")


def test_garbled_library_fails(tmp_path):
    library = tmp_path / "library.lib"
    shutil.copy(CASES / "missing_brace.lib", library)
    with pytest.raises(OrderError, match="missing '}'"):
        check_library(Checkout(tmp_path), library)


def test_input_without_input_voltage_fails(tmp_path):
    library = write_cell_library(tmp_path, inputs={"A": None})
    write_dc(tmp_path, CELL, {"A": [vector()]})
    with pytest.raises(OrderError, match="no input_voltage"):
        check_library(Checkout(tmp_path), library)


def test_output_without_output_voltage_fails(tmp_path):
    library = write_cell_library(tmp_path, outputs={"Y": None})
    write_dc(tmp_path, CELL, {"A": [vector()]})
    with pytest.raises(OrderError, match="no output_voltage"):
        check_library(Checkout(tmp_path), library)


def test_sweep_driving_an_absent_output_fails(tmp_path):
    library = write_cell_library(tmp_path)
    write_dc(tmp_path, CELL, {"A": [vector(output="X")]})
    with pytest.raises(OrderError, match="drives X"):
        check_library(Checkout(tmp_path), library)


@pytest.mark.parametrize(
    "case, message",
    [
        ("duplicate_vil.lib", r"inv_test A: attribute vil is given 2 times in input_voltage"),
        ("duplicate_voh.lib", r"inv_test Y: attribute voh is given 2 times in output_voltage"),
        ("duplicate_direction.lib", r'inv_test A: attribute direction is given 2 times in pin \("A"\)'),
        ("duplicate_input_voltage.lib", r'inv_test A: attribute input_voltage is given 2 times in pin \("A"\)'),
        ("duplicate_output_voltage_group.lib", r"inv_test Y: group output_voltage \(inv_test__Y\) is given 2 times"),
    ],
    ids=["vil", "voh", "direction", "input_voltage", "output_voltage group"],
)
def test_library_with_a_duplicated_attribute_or_group_fails(tmp_path, case, message):
    print(f"order: {case}")
    write_dc(tmp_path, CELL, {"A": [vector()]})
    with pytest.raises(OrderError, match=message):
        check_library(Checkout(tmp_path), CASES / case)

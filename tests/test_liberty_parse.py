"""Liberty parser and tree tests"""

import ast
from decimal import Decimal
from pathlib import Path

import pytest

import unfurl_margins.liberty
from unfurl_margins.liberty import Attribute, Complex, Group, LibertyError, parse_file, parse_text
from unfurl_margins.liberty.tree import decimal

CASES = Path(__file__).parent / "cases" / "liberty"


def test_library_parses_into_groups_and_attributes():
    library = parse_file(CASES / "cell_library.lib")

    # Check the top group
    assert library.kind == "library"
    assert library.args == ['"unit_tt"']
    assert library.name == "unit_tt"

    # Check define and complex attributes
    assert library.items[0] == Complex("define", ["unit_flag", "library", "string"])
    assert Complex("capacitive_load_unit", ["1.0", '"pf"']) in library.items
    assert Complex("voltage_map", ['"VPWR"', "1.8"]) in library.items

    # Check a table
    table = library.group("cell", "CELL").group("pin", "Y").group("timing").group("cell_rise")
    assert table.args == ['"delay_2x2"']
    assert table.items[-1] == Complex("values", ['"0.011, 0.022"', '"0.033, 0.044"'])


def test_source_text_is_kept():
    library = parse_text(
        'library (x) {\n'
        '    a : 1.0000000000 ;\n'
        '    b : 1.42e-05;\n'
        '    c : top;\n'
        '    d : "50.0";\n'
        '    e : 0.3 * VDD ;\n'
        '    f (1.0, "pf", -2.50E+3);\n'
        '}\n'
    )
    assert library.items == [
        Attribute("a", "1.0000000000"),
        Attribute("b", "1.42e-05"),
        Attribute("c", "top"),
        Attribute("d", '"50.0"'),
        Attribute("e", "0.3 * VDD"),
        Complex("f", ["1.0", '"pf"', "-2.50E+3"]),
    ]


def test_comments_and_continuations_are_dropped():
    library = parse_text(
        '/* head */ library (x) { /* one\n two */\n'
        '    values ("1, 2", \\\n'
        '            "3, 4"); a : 1 /* after */ ;\n'
        '}\n'
    )
    assert library == Group("library", ["x"], [Complex("values", ['"1, 2"', '"3, 4"']), Attribute("a", "1")])


def test_empty_arguments_and_nested_groups():
    library = parse_text("library () { timing () { cell_rise (t) { } } }")
    assert library == Group("library", [], [Group("timing", [], [Group("cell_rise", ["t"], [])])])
    assert library.name is None


GARBLED = [
    ("truncated.lib", 68, 45, "ends inside a group"),
    ("missing_brace.lib", 74, 2, "ends inside a group"),
    ("extra_brace.lib", 76, 1, "unbalanced brace"),
    ("unterminated_string.lib", 61, 24, "unterminated string"),
    ("stray_character.lib", 53, 22, "unexpected character '#'"),
]


@pytest.mark.parametrize("name, line, column, reason", GARBLED)
def test_garbled_file_names_file_line_and_column(name, line, column, reason):
    path = CASES / name
    with pytest.raises(LibertyError) as caught:
        parse_file(path)
    error = caught.value
    print(f"{name}: {error}")
    assert (error.file, error.line, error.column) == (str(path), line, column)
    assert str(error).startswith(f"{path}:{line}:{column}: ")
    assert reason in str(error)


@pytest.mark.parametrize(
    "text, line, column, reason",
    [
        ("", 1, 1, "ends inside a group"),
        ("library (x) {\n  a : 1 ;\n", 2, 10, "ends inside a group"),
        ("library (x) {\n  a : 1\n}\n", 3, 1, "expected ';'"),
        ("library (x) {\n  a : 1 ;\n}\n}\n", 4, 1, "unbalanced brace"),
        ('library (x) {\n  a : "abc ;\n}\n', 2, 7, "unterminated string"),
        ("library (x) {\n  a : 1 ;\n  @\n}\n", 3, 3, "unexpected character '@'"),
        ("library (x) {\n  /* open\n}\n", 2, 3, "unterminated comment"),
        ("library (x) {\n  f (1,) ;\n}\n", 2, 8, "unexpected ')'"),
        ("library (x) { a : 1 ; } library (y) { }", 1, 25, "expected the end of the text"),
    ],
)
def test_garbled_text_names_line_and_column(text, line, column, reason):
    with pytest.raises(LibertyError) as caught:
        parse_text(text, "inline.lib")
    error = caught.value
    assert (error.file, error.line, error.column) == ("inline.lib", line, column)
    assert reason in str(error)


def test_file_that_is_not_utf8_fails(tmp_path):
    path = tmp_path / "latin.lib"
    path.write_bytes(b"library (x) { a : \"\xe9\" ; }\n")
    with pytest.raises(LibertyError, match="not UTF-8"):
        parse_file(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        parse_file(tmp_path / "absent.lib")


def small_library():
    return parse_text(
        'library (x) {\n'
        '    a : 1 ;\n'
        '    pin ("A") { b : 2 ; }\n'
        '    pin (B) { b : 3 ; }\n'
        '    pin ("C") { }\n'
        '    pin ("C") { }\n'
        '    c : "s" ;\n'
        '    d : 4 ;\n'
        '    d : 5 ;\n'
        '}\n'
    )


def test_group_lookup():
    library = small_library()

    # Compare names without quotes
    assert [pin.name for pin in library.groups("pin")] == ["A", "B", "C", "C"]
    assert library.group("pin", "A").items == [Attribute("b", "2")]
    assert library.group("pin", '"B"').items == [Attribute("b", "3")]
    assert library.find("pin", "Z") is None
    assert library.find("cell") is None

    # Refuse absent and ambiguous groups
    with pytest.raises(KeyError, match=r"group pin \(Z\) is absent"):
        library.group("pin", "Z")
    with pytest.raises(KeyError, match=r"group pin \(C\) is given 2 times"):
        library.group("pin", "C")
    with pytest.raises(KeyError, match="group pin is given 4 times"):
        library.find("pin")


def test_attribute_lookup():
    library = small_library()
    assert library.attribute("a") == "1"
    assert library.attribute("c") == '"s"'
    assert library.get("absent") is None
    assert library.get("absent", "7") == "7"

    # Refuse absent and ambiguous attributes
    with pytest.raises(KeyError, match="attribute absent is absent"):
        library.attribute("absent")
    with pytest.raises(KeyError, match="attribute d is given 2 times"):
        library.attribute("d")
    with pytest.raises(KeyError, match="attribute d is given 2 times"):
        library.get("d")


def test_attribute_edits():
    library = small_library()

    # Replace where it stands
    library.set("a", "1.5")
    assert library.items[0] == Attribute("a", "1.5")

    # Append a new one
    library.set("e", '"new"')
    assert library.items[-1] == Attribute("e", '"new"')

    # Remove every copy
    library.remove("d")
    assert library.get("d") is None
    with pytest.raises(KeyError, match="attribute d is absent"):
        library.remove("d")

    # Refuse text that would not parse back as one value
    for bad in ["1 ; b : 2", '"open', "", "a\nb", "{"]:
        with pytest.raises(LibertyError):
            library.set("a", bad)
    with pytest.raises(LibertyError):
        library.set("bad name", "1")
    assert library.attribute("a") == "1.5"


def test_equality_is_by_value():
    first = parse_file(CASES / "cell_library.lib")
    second = parse_file(CASES / "cell_library.lib")
    assert first == second

    # Change one table entry deep inside
    table = second.group("cell", "CELL").group("pin", "Y").group("timing").group("cell_rise")
    table.items[-1].args[1] = '"0.033, 0.045"'
    assert first != second


# Numbers


@pytest.mark.parametrize(
    "text, expected",
    [
        ("1.5", Decimal("1.5")),
        ("-0.0", Decimal("0")),
        ("1.7e308", Decimal("1.7e308")),
        ("-1.7e308", Decimal("-1.7e308")),
        ("5e-324", Decimal("5e-324")),
        ("0e-99999", Decimal("0")),
        ("1.5x", None),
        ("nan", None),
        ('"1.5"', None),
        (None, None),
    ],
)
def test_decimal_reads_what_a_float_holds(text, expected):
    print(f"\ntree: {text!r} reads as {decimal(text)!r}")
    assert decimal(text) == expected


@pytest.mark.parametrize("text", ["1.8e308", "-1.8e308", "2e-324", "-2e-324", "1e99999999999999999999", "1e-99999999999999999999"])
def test_decimal_refuses_what_a_float_cannot_hold(text):
    with pytest.raises(LibertyError, match=rf"^area is {text}, outside the range of a floating-point number$"):
        decimal(text, "area")
    with pytest.raises(LibertyError, match=rf"^{text} is outside the range of a floating-point number$"):
        decimal(text)


# Module layout


def local_imports(path):
    """Return the sibling modules that a Liberty module imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            found.add(node.module.split(".")[0] if node.module else None)
    return found - {None}


def test_liberty_modules_import_no_circle():
    folder = Path(unfurl_margins.liberty.__file__).parent
    graph = {path.stem: local_imports(path) for path in folder.glob("*.py") if path.stem != "__init__"}
    print(f"parse: imports {sorted((name, sorted(targets)) for name, targets in graph.items())}")

    # Walk every path from each module and refuse one that comes back
    def reaches(start, name, seen):
        for target in graph.get(name, ()):
            if target == start:
                return True
            if target not in seen:
                seen.add(target)
                if reaches(start, target, seen):
                    return True
        return False

    assert [name for name in graph if reaches(name, name, set())] == []

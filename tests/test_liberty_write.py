"""Liberty writer and round trip tests"""

import os
from pathlib import Path

import pytest

from unfurl_margins.liberty import Attribute, Complex, Group, LibertyError, parse_file, parse_text, write, write_file

CASES = Path(__file__).parent / "cases" / "liberty"


def test_canonical_format():
    library = Group(
        "library",
        ['"x"'],
        [
            Complex("define", ["f", "library", "string"]),
            Attribute("time_unit", '"1ns"'),
            Group(
                "cell",
                ['"inv"'],
                [
                    Attribute("area", "1.25"),
                    Group("leakage_power", [], [Attribute("value", "0.5")]),
                    Complex("index_1", ['"1, 2"']),
                    Complex("values", ['"1, 2"', '"3, 4"']),
                    Complex("values", ['"5, 6"']),
                ],
            ),
        ],
    )
    assert write(library) == (
        'library ("x") {\n'
        "    define (f, library, string);\n"
        '    time_unit : "1ns" ;\n'
        '    cell ("inv") {\n'
        "        area : 1.25 ;\n"
        "        leakage_power () {\n"
        "            value : 0.5 ;\n"
        "        }\n"
        '        index_1 ("1, 2");\n'
        '        values ("1, 2", \\\n'
        '            "3, 4");\n'
        '        values ("5, 6");\n'
        "    }\n"
        "}\n"
    )


def test_case_round_trip():
    tree = parse_file(CASES / "cell_library.lib")
    first = write(tree)
    assert parse_text(first) == tree
    assert write(parse_text(first)) == first


@pytest.mark.parametrize(
    "item",
    [
        Attribute("a", "1 ; b : 2"),
        Attribute("a", '"open'),
        Attribute("a", ""),
        Attribute("a b", "1"),
        Complex("f", ["1)"]),
        Complex("values", ['"1"', "{"]),
        Group("bad kind", [], []),
        Group("g", ['"a" "b"'], []),
        "loose text",
    ],
)
def test_write_refuses_a_node_that_would_not_parse_back(item):
    library = Group("library", ['"x"'], [Group("cell", ['"c"'], [item])])
    with pytest.raises(LibertyError, match="cannot be written"):
        write(library)


def test_write_refuses_a_node_that_is_not_a_group():
    with pytest.raises(LibertyError, match="only a Group"):
        write(Attribute("a", "1"))


def test_write_file_replaces_whole_file(tmp_path):
    path = tmp_path / "out.lib"
    path.write_text("old text\n")
    tree = parse_file(CASES / "cell_library.lib")

    write_file(tree, path)
    assert path.read_text() == write(tree)
    assert parse_file(path) == tree
    assert sorted(p.name for p in tmp_path.iterdir()) == ["out.lib"]


def test_interrupted_write_file_leaves_old_file(tmp_path, monkeypatch):
    path = tmp_path / "out.lib"
    path.write_text("old text\n")
    tree = parse_file(CASES / "cell_library.lib")

    # Fail the rename as an interrupt would
    def interrupted(source, target):
        raise KeyboardInterrupt

    monkeypatch.setattr(os, "replace", interrupted)
    with pytest.raises(KeyboardInterrupt):
        write_file(tree, path)
    assert path.read_text() == "old text\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["out.lib"]


def test_write_file_refusal_writes_nothing(tmp_path):
    path = tmp_path / "out.lib"
    with pytest.raises(LibertyError):
        write_file(Group("library", ['"x"'], [Attribute("a", "1 ; b")]), path)
    assert list(tmp_path.iterdir()) == []



@pytest.mark.parametrize("depth", [3, 1000, 5000])
def test_groups_nested_past_the_recursion_limit_are_written(depth):
    # Nest groups as deep as the parser reads them, each holding one attribute after its child
    print(f"write: {depth} nested groups")
    text = "".join(f"g{level} () {{ " for level in range(depth)) + "".join(f"a : {level} ; }} " for level in reversed(range(depth)))
    tree = parse_text(text)
    written = write(tree)
    lines = written.splitlines()
    assert len(lines) == 3 * depth
    assert lines[depth - 1] == "    " * (depth - 1) + f"g{depth - 1} () {{"
    assert lines[depth] == "    " * depth + f"a : {depth - 1} ;"
    assert lines[-2:] == ["    a : 0 ;", "}"]

    # Compare texts, because comparing the trees would itself recurse
    assert write(parse_text(written)) == written

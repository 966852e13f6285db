"""Seeded input mutations"""

import copy
import json
import re
import tomllib
from dataclasses import dataclass

from . import FuzzError

# Number texts past the range of a float or of Decimal, and texts that are no number
NUMBERS = (
    "1e99999999999999999999",
    "1e1000000",
    "1e-1000030",
    "1e308",
    "-1e308",
    "5e-324",
    "nan",
    "inf",
    "-inf",
    "NaN",
    "Infinity",
    "-Infinity",
    "-1",
    "0",
    "-0",
    "9" * 5000,
)

# Words in place of a name or a value
WORDS = ("", " ", "x", '"', 'A"B', "A\nB", "'", "\\", "true", "null", "[]", "{}", "()", "[0]", "[99999999999999999999]")

# Characters and pairs inserted anywhere
TOKENS = ('"', "'", "\n", "\r", "\\", ",", ";", ":", "=", "(", ")", "[", "]", "{", "}", "#", "/*", "*/", "\t", "-", ".", "e", "\x00")

# Marks inserted into a name
NAME_MARKS = ('"', "\n", "'")

# Nesting depths of each form. The first is just past the depth at which a reader that takes one
# or more Python frames a level meets the limit of 1000 frames, and the second is deeper still.
DEPTHS = {
    "toml": (495, 4950),
    "json": (991, 9910),
    "negation": (989, 9890),
    "bracket": (198, 1980),
    "liberty": (1000, 3000),
}

# Share of the inputs that take a second mutation on top of the first
STACKED_SHARE = 0.3

# Mutators tried before an input falls back to an inserted byte
ATTEMPTS = 8

# Longest text that a description quotes whole
SHOWN_CHARACTERS = 40

# Numbers and lists of numbers, whose quantifiers never give back what they took, so that a
# run of 5000 digits is scanned once rather than split every way
_NUMBER = rb"[-+]?+(?:[0-9]++(?:\.[0-9]*+)?+|\.[0-9]++)(?:[eE][-+]?+[0-9]++)?+"
_STANDS = rb"(?<![A-Za-z0-9_.])"
_NUMBER_LIST = re.compile(_STANDS + _NUMBER + rb"(?:\s*+,\s*+" + _NUMBER + rb")++")
_STANDING_NUMBER = re.compile(_STANDS + _NUMBER + rb"(?![A-Za-z0-9_.])")
_SEPARATOR = re.compile(rb"\s*,\s*")
_WORD = re.compile(rb"[A-Za-z0-9_.+-]+")
_NAME = re.compile(rb"[A-Za-z_][A-Za-z0-9_]*")


@dataclass(frozen=True)
class Seed:
    """One real input of a reader, with the file it stands for in the reader's folder, its bytes and its form.

    The form is toml, json, liberty, text, function or edit, and picks the
    mutations that understand it.
    """

    path: str
    data: bytes
    form: str


@dataclass(frozen=True)
class Raw:
    """Text that a written tree holds as it stands, such as a number no float can carry."""

    text: str


# Node values of the wrong type, size or spelling
TOML_VALUES = (
    1,
    0,
    -1,
    "x",
    "",
    [],
    [[]],
    {},
    True,
    'A"B',
    "A\nB",
    Raw("nan"),
    Raw("inf"),
    Raw("-inf"),
    Raw("1e99999999999999999999"),
    Raw("1e1000000"),
    Raw("1e-1000030"),
    Raw("1e308"),
    Raw("9" * 5000),
)
JSON_VALUES = (
    {},
    [],
    None,
    "x",
    "",
    True,
    False,
    0,
    -1,
    [[]],
    'A"B',
    "A\nB",
    Raw("NaN"),
    Raw("Infinity"),
    Raw("-Infinity"),
    Raw("1e99999999999999999999"),
    Raw("1e1000000"),
    Raw("1e-1000030"),
    Raw("1e308"),
    Raw("9" * 5000),
)


def shown(text):
    """Quote a text for a description, shortening a long one."""
    if isinstance(text, bytes):
        text = text.decode("utf-8", errors="replace")
    if len(text) <= SHOWN_CHARACTERS:
        return repr(text)
    return f"{text[:12]!r}... ({len(text)} characters)"


def _lines(data):
    return data.splitlines(keepends=True)


def _insert_line(data, rng, line):
    """Insert a line at a random line boundary and return the text and the line's number."""
    lines = _lines(data)
    at = rng.randrange(len(lines) + 1)
    before = b"".join(lines[:at])
    if before and not before.endswith(b"\n"):
        before += b"\n"
    return before + line + b"\n" + b"".join(lines[at:]), at + 1


# Byte and line mutations


def replace_byte(rng, data, form):
    if not data:
        return None
    position, value = rng.randrange(len(data)), rng.randrange(256)
    return data[:position] + bytes([value]) + data[position + 1 :], f"byte {position} set to 0x{value:02x}"


def insert_byte(rng, data, form):
    position, value = rng.randrange(len(data) + 1), rng.randrange(256)
    return data[:position] + bytes([value]) + data[position:], f"byte 0x{value:02x} inserted at byte {position}"


def insert_invalid(rng, data, form):
    # Break UTF-8 with one byte that no UTF-8 text holds
    position = rng.randrange(len(data) + 1)
    return data[:position] + b"\xff" + data[position:], f"byte 0xff inserted at byte {position}"


def delete_span(rng, data, form):
    if not data:
        return None
    start = rng.randrange(len(data))
    length = rng.randint(1, 16)
    return data[:start] + data[start + length :], f"bytes {start} to {min(start + length, len(data)) - 1} deleted"


def truncate(rng, data, form):
    if not data:
        return None
    cut = rng.randrange(len(data))
    return data[:cut], f"cut to its first {cut} bytes"


def empty(rng, data, form):
    return b"", "emptied"


def duplicate_line(rng, data, form):
    lines = _lines(data)
    if not lines:
        return None
    at = rng.randrange(len(lines))
    line = lines[at] if lines[at].endswith(b"\n") else lines[at] + b"\n"
    return b"".join(lines[:at] + [line] + lines[at:]), f"line {at + 1} given twice"


def delete_line(rng, data, form):
    lines = _lines(data)
    if not lines:
        return None
    at = rng.randrange(len(lines))
    return b"".join(lines[:at] + lines[at + 1 :]), f"line {at + 1} deleted"


def swap_lines(rng, data, form):
    lines = _lines(data)
    if len(lines) < 2:
        return None
    first, second = sorted(rng.sample(range(len(lines)), 2))
    lines = [line if line.endswith(b"\n") else line + b"\n" for line in lines]
    lines[first], lines[second] = lines[second], lines[first]
    return b"".join(lines), f"lines {first + 1} and {second + 1} swapped"


def insert_token(rng, data, form):
    position, token = rng.randrange(len(data) + 1), rng.choice(TOKENS)
    return data[:position] + token.encode() + data[position:], f"{token!r} inserted at byte {position}"


def replace_word(rng, data, form):
    words = list(_WORD.finditer(data))
    if not words:
        return None
    word = rng.choice(words)
    new = rng.choice(NUMBERS + WORDS)
    return data[: word.start()] + new.encode() + data[word.end() :], f"{shown(word.group())} at byte {word.start()} set to {shown(new)}"


def replace_number(rng, data, form):
    # Put a number past a float's range, or no number, where a number stands
    numbers = list(_STANDING_NUMBER.finditer(data))
    if not numbers:
        return None
    number = rng.choice(numbers)
    new = rng.choice(NUMBERS)
    return data[: number.start()] + new.encode() + data[number.end() :], f"number {shown(number.group())} at byte {number.start()} set to {shown(new)}"


def break_name(rng, data, form):
    # Put a quote or a line break inside a name
    names = list(_NAME.finditer(data))
    if not names:
        return None
    name = rng.choice(names)
    position = rng.randint(name.start(), name.end())
    mark = rng.choice(NAME_MARKS)
    return data[:position] + mark.encode() + data[position:], f"name {shown(name.group())} at byte {name.start()} given {mark!r}"


def reverse_list(rng, data, form):
    # Make a list of numbers fall, go negative, hold one value or none
    lists = list(_NUMBER_LIST.finditer(data))
    if not lists:
        return None
    found = rng.choice(lists)
    values = _SEPARATOR.split(found.group())
    change = rng.choice(("falling", "negated", "single", "empty"))
    if change == "falling":
        values = values[::-1]
    elif change == "negated":
        values = [value[1:] if value.startswith(b"-") else b"-" + value.lstrip(b"+") for value in values]
    elif change == "single":
        values = values[:1]
    else:
        values = []
    return data[: found.start()] + b", ".join(values) + data[found.end() :], f"number list at byte {found.start()} made {change}"


# Tree mutations of TOML and JSON


def toml_key(key):
    return json.dumps(str(key), ensure_ascii=False)


def toml_text(value):
    """Write a value as TOML, tables inline, so that a whole file is one line per top-level key."""
    if isinstance(value, Raw):
        return value.text
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(toml_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_text(item)}" for key, item in value.items()) + "}"
    return value.isoformat()


def toml_document(top):
    return "".join(f"{toml_key(key)} = {toml_text(value)}\n" for key, value in top.items())


def json_text(value):
    """Write a value as JSON, with Raw texts as they stand."""
    if isinstance(value, Raw):
        return value.text
    if isinstance(value, list):
        return "[" + ", ".join(json_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{json.dumps(str(key))}: {json_text(item)}" for key, item in value.items()) + "}"
    return json.dumps(value)


def _nodes(value, path=()):
    # List every node below the top with its path
    if isinstance(value, dict):
        items = list(value.items())
    elif isinstance(value, list):
        items = list(enumerate(value))
    else:
        return []
    found = []
    for key, child in items:
        found.append((path + (key,), child))
        found += _nodes(child, path + (key,))
    return found


def _at(top, path):
    for key in path:
        top = top[key]
    return top


def _nest(rng, form):
    # Build a deep list, closed or left open
    depth = rng.choice(DEPTHS[form])
    closed = rng.random() < 0.5
    text = "[" * depth + ("]" * depth if closed else "")
    return Raw(text), f"{depth} `[`" + (" and as many `]`" if closed else "")


def _negated(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return value
    return -value


def tree(rng, data, form, change=None):
    """Change one node of a TOML or JSON tree and write the tree again.

    A depth is drawn first and then a node at that depth, so that a top-level
    table is changed as often as one deep inside it.
    """
    try:
        text = data.decode("utf-8")
        top = tomllib.loads(text) if form == "toml" else json.loads(text)
    except (ValueError, RecursionError):
        return None
    nodes = _nodes(top)
    if not nodes:
        return None
    depth = rng.choice(sorted({len(path) for path, _ in nodes}))
    path, value = rng.choice([node for node in nodes if len(node[0]) == depth])
    parent, key = _at(top, path[:-1]), path[-1]
    where = ".".join(str(part) for part in path)

    # Offer the changes that fit the node
    if change is None:
        changes = ["swap", "swap", "drop", "nest"]
        if isinstance(parent, dict):
            changes.append("rename")
        if isinstance(value, list):
            changes += ["empty", "falling", "negative", "single"]
        if isinstance(value, str):
            changes.append("mark")
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            changes.append("negative")
        change = rng.choice(changes)

    # Apply the change
    if change == "swap":
        new = copy.deepcopy(rng.choice(TOML_VALUES if form == "toml" else JSON_VALUES))
        parent[key] = new
        what = f"{where} set to {shown(toml_text(new) if form == 'toml' else json_text(new))}"
    elif change == "drop":
        del parent[key]
        what = f"{where} dropped"
    elif change == "nest":
        parent[key], depth_text = _nest(rng, form)
        what = f"{where} set to {depth_text}"
    elif change == "rename":
        new_key = rng.choice(("", f'{key}"', f"{key}\n", f"{key} "))
        items = [(new_key if name == key else name, item) for name, item in parent.items()]
        parent.clear()
        parent.update(items)
        what = f"key {where} renamed to {new_key!r}"
    elif change == "empty":
        parent[key] = []
        what = f"{where} emptied"
    elif change == "falling":
        parent[key] = value[::-1]
        what = f"{where} reversed"
    elif change == "negative":
        parent[key] = [_negated(item) for item in value] if isinstance(value, list) else _negated(value)
        what = f"{where} negated"
    elif change == "single":
        parent[key] = value[:1]
        what = f"{where} cut to its first value"
    else:
        position = rng.randint(0, len(value))
        mark = rng.choice(NAME_MARKS)
        parent[key] = value[:position] + mark + value[position:]
        what = f"{where} given {mark!r}"
    written = toml_document(top) if form == "toml" else json_text(top)
    return written.encode("utf-8"), what


def tree_node(rng, data, form):
    return tree(rng, data, form)


# Deep nesting


def deep_toml(rng, data, form):
    raw, depth_text = _nest(rng, "toml")
    written, number = _insert_line(data, rng, b"x = " + raw.text.encode())
    return written, f"line {number} is `x = ` then {depth_text}"


def deep_json(rng, data, form):
    return tree(rng, data, form, change="nest")


def deep_function(rng, data, form):
    if rng.random() < 0.5:
        depth = rng.choice(DEPTHS["negation"])
        return b"!" * depth + data, f"{depth} `!` put before it"
    depth = rng.choice(DEPTHS["bracket"])
    return b"(" * depth + data + b")" * depth, f"{depth} brackets put around it"


def deep_liberty(rng, data, form):
    depth = rng.choice(DEPTHS["liberty"])
    closed = rng.random() < 0.5
    line = b"g () { " * depth + (b"} " * depth if closed else b"")
    written, number = _insert_line(data, rng, line)
    return written, f"line {number} opens {depth} groups" + (" and closes them" if closed else "")


BYTE_MUTATORS = (
    replace_byte,
    insert_byte,
    insert_invalid,
    delete_span,
    truncate,
    empty,
    duplicate_line,
    delete_line,
    swap_lines,
    insert_token,
    replace_word,
    replace_number,
    break_name,
    reverse_list,
)

# Mutations of each form on top of the byte and line mutations, the tree's given four times its share
FORM_MUTATORS = {
    "toml": (tree_node, tree_node, tree_node, tree_node, deep_toml),
    "json": (tree_node, tree_node, tree_node, tree_node, deep_json),
    "liberty": (deep_liberty,),
    "edit": (deep_liberty,),
    "function": (deep_function, deep_function),
    "text": (),
}


def mutators(form):
    """Return the mutators of an input form."""
    if form not in FORM_MUTATORS:
        raise FuzzError(f"no mutations for the input form {form!r}")
    return BYTE_MUTATORS + FORM_MUTATORS[form]


def mutate(rng, seed):
    """Return a mutation of a seed's bytes and a description of what changed."""
    data, steps = seed.data, []
    rounds = 2 if rng.random() < STACKED_SHARE else 1
    for _ in range(rounds):
        # Draw mutators until one applies to the text
        for _ in range(ATTEMPTS):
            result = rng.choice(mutators(seed.form))(rng, data, seed.form)
            if result is not None:
                break
        else:
            result = insert_byte(rng, data, seed.form)
        data, step = result
        steps.append(step)
    return data, " then ".join(steps)


def inputs(rng, seeds, count):
    """Yield count mutated inputs as (seed, bytes, description), each of a seed drawn from seeds."""
    for _ in range(count):
        seed = rng.choice(seeds)
        data, description = mutate(rng, seed)
        yield seed, data, description

"""Liberty edit by path"""

import re
import sys
from dataclasses import dataclass
from decimal import Decimal

from .lexicon import is_argument, is_name
from .parse import parse_text
from .tree import Attribute, Complex, Group, LibertyError, check_value, decimal, unquote

_WHOLE_NUMBER = re.compile(r"[0-9]+")
_SEPARATOR = re.compile(r"\s*,\s*")


@dataclass(frozen=True, slots=True)
class Step:
    """One step of an edit path.

    A group step has `args`, the source text of each argument as given, and may have a
    1-based `index`. An attribute step has neither.
    """

    number: int
    text: str
    name: str
    args: tuple | None = None
    index: int | None = None

    @property
    def is_group(self):
        """Tell whether the step names a group rather than an attribute."""
        return self.args is not None

    def matches(self, item):
        """Tell whether an item is a group of this step's kind and arguments."""
        return (
            type(item) is Group
            and item.kind == self.name
            and [unquote(arg) for arg in item.args] == [unquote(arg) for arg in self.args]
        )


def _error(path, step, reason):
    # Name the path and the step in the message
    if step is None:
        return LibertyError(f"edit path {path!r}: {reason}")
    return LibertyError(f"edit path {path!r}, step {step.number} {step.text!r}: {reason}")


def _split(text):
    """Split a path at each slash outside quotes and parentheses."""
    pieces = []
    start = 0
    depth = 0
    quoted = False
    for position, character in enumerate(text):
        if character == '"':
            quoted = not quoted
        elif quoted:
            continue
        elif character == "(":
            depth += 1
        elif character == ")":
            depth = max(depth - 1, 0)
        elif character == "/" and depth == 0:
            pieces.append(text[start:position])
            start = position + 1
    pieces.append(text[start:])
    return pieces, quoted


def _arguments(inner, fail):
    """Split an argument list at each comma outside quotes."""
    if not inner.strip():
        return ()
    args = []
    start = 0
    quoted = False
    for position, character in enumerate(inner + ","):
        if character == '"':
            quoted = not quoted
        elif character == "," and not quoted:
            args.append(inner[start:position].strip())
            start = position + 1

    # Check each argument
    for arg in args:
        if not arg:
            fail("an argument is empty")
        if not is_argument(arg):
            fail(f"{arg!r} is not a Liberty argument")
    return tuple(args)


def _step(text, number, path):
    """Parse one step of a path."""
    body = text.strip()
    step = Step(number, body, body)

    def fail(reason):
        raise _error(path, step, reason)

    # Refuse an empty step
    if not body:
        fail("the step is empty")

    # Count the parentheses outside quotes
    outside = re.sub(r'"[^"]*"', '""', body)
    if outside.count("(") != outside.count(")"):
        fail("unbalanced parenthesis")

    # Read the name
    head = re.match(r"[^(\[]*", body).group()
    name = head.strip()
    rest = body[len(head) :]
    if not is_name(name):
        fail(f"{name!r} is not a group kind or attribute name")
    if not rest:
        return Step(number, body, name)
    if rest.startswith("["):
        fail("[N] follows only a group step, written kind(args)[N]")

    # Find the parenthesis that closes the argument list
    close = None
    quoted = False
    for position, character in enumerate(rest[1:], 1):
        if character == '"':
            quoted = not quoted
        elif quoted:
            continue
        elif character == "(":
            fail("a parenthesis stands inside the argument list")
        elif character == ")":
            close = position
            break
    if close is None:
        fail("unbalanced parenthesis")
    inner = rest[1:close]
    args = _arguments(inner, fail)

    # Read the pick among several matches
    tail = rest[close + 1 :].strip()
    if not tail:
        return Step(number, body, name, args)
    picked = re.fullmatch(r"\[\s*(.*?)\s*\]", tail)
    if not picked:
        fail(f"{tail!r} follows the argument list, where only [N] may stand")
    if not _WHOLE_NUMBER.fullmatch(picked.group(1)):
        fail(f"[{picked.group(1)}] is not a whole number")
    # Read through Decimal, because Python's int refuses a text of over 4300 digits
    index = int(Decimal(picked.group(1)))
    if index > sys.maxsize:
        fail(f"[N] of {len(picked.group(1))} digits is past any count of matches")
    if index == 0:
        fail("[0] picks nothing, because [N] counts from 1")
    return Step(number, body, name, args, index)


def parse_path(text):
    """Parse an edit path into its steps.

    Steps are separated by `/` and start below the top library group. A group step is
    `kind(args)`, such as `cell(sky130_fd_sc_hd__inv_2)`, `pin(A)` or `leakage_power()`.
    It matches each child group of that kind whose arguments equal the given ones, with
    quotes and the blanks around commas ignored. When several groups match, `[N]` after
    the step picks the N-th of them, counting from 1, such as `timing()[2]`. The last step
    may instead be a bare name, which means the attribute of that name in the group
    reached so far.
    """
    # Split the path into steps
    if not isinstance(text, str) or not text.strip():
        raise _error(text, None, "the path is empty")
    pieces, quoted = _split(text)
    if quoted:
        raise _error(text, None, "a quote is not closed")

    # Parse each step and allow an attribute only at the end
    steps = [_step(piece, number, text) for number, piece in enumerate(pieces, 1)]
    for step in steps[:-1]:
        if not step.is_group:
            raise _error(text, step, "only the last step may be an attribute name, and a group step is kind(args)")
    return steps


def _pick(group, step, path):
    """Return the one group that a step matches in a group, or None when none does."""
    found = [item for item in group.items if step.matches(item)]
    wanted = f"{step.name} ({', '.join(step.args)})"
    if step.index is None:
        if len(found) > 1:
            raise _error(path, step, f"{group.label()} holds {len(found)} groups {wanted}, so add [N] to pick one")
        return found[0] if found else None
    if step.index > len(found):
        held = f"{len(found)} groups" if found else "no group"
        raise _error(path, step, f"{group.label()} holds {held} {wanted}, so there is no [{step.index}]")
    return found[step.index - 1]


def _walk(library, steps, path):
    """Follow every step but the last, and return the group it reaches."""
    if type(library) is not Group or library.kind != "library":
        raise _error(path, None, "the top group is not a library group")

    # Match each group step in turn
    group = library
    for step in steps[:-1]:
        found = _pick(group, step, path)
        if found is None:
            raise _error(path, step, f"{group.label()} holds no group {step.name} ({', '.join(step.args)})")
        group = found
    return group


def _parse_items(text, wrapper, path, step, what):
    """Parse statements inside a wrapping group, naming the path when they do not parse."""
    if not isinstance(text, str):
        raise _error(path, step, f"{what} {text!r} is not text")
    try:
        return parse_text(wrapper).items
    except LibertyError as error:
        raise _error(path, step, f"{what} {text!r} does not parse ({error.reason})") from None


def _check_numbers(items, path, step):
    """Refuse a number that a float can't hold in new statements and everything in them.

    A simple value is read when it stands bare, and a complex argument when it is a
    number or a quoted list of them, as the table reader and the converter read them.
    """
    # Walk the groups with a stack, because the parser reads nesting deeper than Python's recursion limit
    pending = list(reversed(items))
    while pending:
        item = pending.pop()
        if type(item) is Group:
            pending.extend(reversed(item.items))
            continue
        texts = [unquote(arg).strip() for arg in item.args] if type(item) is Complex else [item.value]
        try:
            for text in texts:
                for piece in _SEPARATOR.split(text):
                    decimal(piece, item.name)
        except LibertyError as error:
            raise _error(path, step, error.reason) from None


def _set_simple(group, step, text, path):
    """Set a simple attribute of a group."""
    name = step.name

    # Refuse a simple value for a complex attribute
    forms = {type(item) for item in group.items if type(item) in (Attribute, Complex) and item.name == name}
    if forms == {Complex}:
        raise _error(path, step, f"{name} is a complex attribute of {group.label()}, so its value starts with '('")

    # Check the value as the writer would, and its number as a reader would
    try:
        check_value(name, text)
    except LibertyError as error:
        raise _error(path, step, error.reason) from None
    _check_numbers([Attribute(name, text)], path, step)

    # Replace it where it stands or append it
    try:
        group.set(name, text)
    except KeyError as error:
        raise _error(path, step, error.args[0]) from None


def _set_complex(group, step, text, path):
    """Set a complex attribute of a group."""
    name = step.name

    # Refuse an argument list for a simple attribute
    if any(type(item) is Attribute and item.name == name for item in group.items):
        raise _error(path, step, f"{name} is a simple attribute of {group.label()}, so its value has no parentheses")

    # Parse the argument list inside a one-statement library
    items = _parse_items(text, f"library (edit) {{\n{name} {text} ;\n}}\n", path, step, "argument list")
    if len(items) != 1 or type(items[0]) is not Complex or items[0].name != name:
        raise _error(path, step, f"argument list {text!r} is not one list of arguments")
    _check_numbers(items, path, step)

    # Replace the first and drop the others, or append it
    places = [index for index, item in enumerate(group.items) if type(item) is Complex and item.name == name]
    if not places:
        group.items.append(items[0])
        return
    group.items[places[0]] = items[0]
    for index in reversed(places[1:]):
        del group.items[index]


def _set_group(group, step, text, path):
    """Set the body of a child group, or append the group."""
    items = _parse_items(text, f"{step.name} () {{\n{text}\n}}\n", path, step, "group body")
    _check_numbers(items, path, step)

    # Replace the body of the matched group, or append a new group
    found = _pick(group, step, path)
    if found is None:
        group.items.append(Group(step.name, list(step.args), items))
    else:
        found.items[:] = items


def set_at(library, path, text):
    """Set the attribute or group that a path names, changing the library in place.

    The path is read by parse_path. For an attribute, `text` is the value of a simple
    attribute, which replaces the attribute where it stands or is appended to the group.
    Text that starts with `(` is instead the argument list of a complex attribute, which
    replaces every complex attribute of that name or is appended. For a group, `text` is
    the body of Liberty statements that replaces the matched group's items, or a new group
    `kind (args) { text }` is appended when none matches.
    """
    steps = parse_path(path)
    group = _walk(library, steps, path)
    last = steps[-1]

    # Set the group, or the attribute in the form that the text takes
    if last.is_group:
        _set_group(group, last, text, path)
    elif isinstance(text, str) and text.lstrip().startswith("("):
        _set_complex(group, last, text, path)
    else:
        _set_simple(group, last, text, path)


def remove_at(library, path):
    """Remove the attribute or group that a path names, changing the library in place.

    For an attribute, every simple attribute of the name goes, or when there is none,
    every complex attribute of the name. For a group, the matched group goes.
    """
    steps = parse_path(path)
    group = _walk(library, steps, path)
    last = steps[-1]

    # Remove the matched group
    if last.is_group:
        found = _pick(group, last, path)
        if found is None:
            raise _error(path, last, f"{group.label()} holds no group {last.name} ({', '.join(last.args)})")
        group.items[:] = [item for item in group.items if item is not found]
        return

    # Remove the simple attributes, else the complex ones
    for kind in (Attribute, Complex):
        kept = [item for item in group.items if not (type(item) is kind and item.name == last.name)]
        if len(kept) < len(group.items):
            group.items[:] = kept
            return
    raise _error(path, last, f"{group.label()} holds no attribute {last.name}")

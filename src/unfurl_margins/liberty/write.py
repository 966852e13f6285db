"""Liberty writer"""

import os
import tempfile
from pathlib import Path

from .lexicon import is_argument, is_name, is_value
from .tree import Attribute, Complex, Group, LibertyError

INDENT = "    "


def _check(ok, what, path):
    # Refuse a node that would not parse back as itself
    if not ok:
        raise LibertyError(f"{what} cannot be written, in {' / '.join(path)}")


def _arguments(args, path):
    for arg in args:
        _check(is_argument(arg), f"argument {arg!r}", path)
    return ", ".join(args)


def _open_group(group, depth, lines, path):
    # Write a group's head and return what its body needs
    _check(is_name(group.kind), f"group kind {group.kind!r}", path)
    path = path + [f"{group.kind} ({', '.join(map(str, group.args))})"]
    lines.append(f"{INDENT * depth}{group.kind} ({_arguments(group.args, path)}) {{")
    return iter(group.items), depth, path


def _write_attribute(item, inner, lines, path):
    kind = type(item)

    # Write a simple attribute
    if kind is Attribute:
        _check(is_name(item.name), f"attribute name {item.name!r}", path)
        _check(is_value(item.value), f"value {item.value!r} of attribute {item.name}", path)
        lines.append(f"{inner}{item.name} : {item.value} ;")

    # Write a complex attribute, one table row a line
    elif kind is Complex:
        _check(is_name(item.name), f"attribute name {item.name!r}", path)
        if item.name == "values" and len(item.args) > 1:
            _arguments(item.args, path + [item.name])
            rows = f", \\\n{inner}{INDENT}".join(item.args)
            lines.append(f"{inner}{item.name} ({rows});")
        else:
            lines.append(f"{inner}{item.name} ({_arguments(item.args, path + [item.name])});")

    else:
        raise LibertyError(f"{type(item).__name__} item {item!r} cannot be written, in {' / '.join(path)}")


def write(group):
    """Return the canonical Liberty text of a group and everything in it."""
    if type(group) is not Group:
        raise LibertyError(f"only a Group can be written, not {type(group).__name__}")
    lines = []

    # Walk the groups with a stack of open bodies, because the parser reads nesting
    # deeper than Python's recursion limit
    end = object()
    stack = [_open_group(group, 0, lines, [])]
    while stack:
        items, depth, path = stack[-1]
        item = next(items, end)
        if item is end:
            lines.append(f"{INDENT * depth}}}")
            stack.pop()
        elif type(item) is Group:
            stack.append(_open_group(item, depth + 1, lines, path))
        else:
            _write_attribute(item, INDENT * (depth + 1), lines, path)
    lines.append("")
    return "\n".join(lines)


def write_file(group, path):
    """Write a group to a file through a temporary name in the same folder.

    An interrupted write leaves the old file, or none, but never half a file.
    """
    path = Path(path)
    text = write(group)

    # Write the temporary file
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())

        # Move it into place
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise

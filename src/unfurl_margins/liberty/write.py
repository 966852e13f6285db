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


def _write_group(group, depth, lines, path):
    _check(is_name(group.kind), f"group kind {group.kind!r}", path)
    path = path + [f"{group.kind} ({', '.join(map(str, group.args))})"]
    pad = INDENT * depth
    inner = pad + INDENT
    lines.append(f"{pad}{group.kind} ({_arguments(group.args, path)}) {{")

    for item in group.items:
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

        # Write a child group
        elif kind is Group:
            _write_group(item, depth + 1, lines, path)

        else:
            raise LibertyError(f"{type(item).__name__} item {item!r} cannot be written, in {' / '.join(path)}")

    lines.append(f"{pad}}}")


def write(group):
    """Return the canonical Liberty text of a group and everything in it."""
    if type(group) is not Group:
        raise LibertyError(f"only a Group can be written, not {type(group).__name__}")
    lines = []
    _write_group(group, 0, lines, [])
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

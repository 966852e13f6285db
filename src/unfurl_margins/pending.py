"""Pending list"""

import re
from pathlib import Path

# Accuracy gates never stand on the list: signoff's kit median, arc and rebuilt checks, and the own gates.
# rebuilt holds a committed Liberty to 1% of a fresh build, which is how a planted model fault is caught.
SIGNOFF_GATES = ("reference", "arcs", "rebuilt")
OWN_GATES = ("holdout", "order", "timed_paths")

# The arcs check fails its run item when a library holds no table at all; that absence may be listed
ABSENCE_ITEMS = {"arcs": ("run",)}

KEY = re.compile(r"^[A-Za-z0-9_.*/-]+(:[A-Za-z0-9_.*/=-]+)+$")
UNBUILT_KINDS = ("cell", "corner", "arc", "part", "check", "config", "fault")


class PendingError(ValueError):
    """A pending list that can't be read or that lists a gate."""


def read_pending(path):
    """Read the rows of a pending list as (line, key, reason)."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} does not exist")
    rows, seen = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        where = f"{path}:{number}"
        if len(parts) < 2 or len(parts[1].split()) < 3:
            raise PendingError(f"{where}: a row needs a key and a reason of three words or more")
        key, reason = parts
        if not KEY.match(key):
            raise PendingError(f"{where}: {key!r} is not a key of the form NAME:CHECK or NAME:CHECK:ITEM")
        if key in seen:
            raise PendingError(f"{where}: {key} is listed already on line {seen[key]}")
        seen[key] = number
        rows.append((number, key, reason))
    return rows


def gate_of(key):
    """Return the accuracy gate that a key lists, or None."""
    fields = key.split(":")
    if fields[0] == "unbuilt":
        if len(fields) != 3 or fields[1] not in UNBUILT_KINDS:
            raise PendingError(f"{key}: an unbuilt row is unbuilt:KIND:NAME with KIND one of {', '.join(UNBUILT_KINDS)}")
        return None
    check = fields[1]
    item = ":".join(fields[2:])
    if check in OWN_GATES:
        return check
    if check in SIGNOFF_GATES:
        if item in ABSENCE_ITEMS.get(check, ()):
            return None
        return check
    return None


def check_pending(path):
    """Return the rows of a pending list, or fail when one lists an accuracy gate."""
    rows = read_pending(path)
    listed = []
    for number, key, reason in rows:
        gate = gate_of(key)
        if gate is not None:
            listed.append(f"{path}:{number}: {key} lists the accuracy gate '{gate}', which must pass instead")
    if listed:
        raise PendingError("\n".join(listed))
    return rows

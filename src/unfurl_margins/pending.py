"""Pending list"""

import re
from pathlib import Path

from .cells.catalogue import NAME
from .reading import read_json, read_text

# Accuracy gates never stand on the list: signoff's kit median, arc and rebuilt checks, and the own gates.
# rebuilt holds a committed Liberty to 1% of a fresh build, which is how a planted model fault is caught.
SIGNOFF_GATES = ("reference", "arcs", "rebuilt")
OWN_GATES = ("holdout", "order", "timed_paths")

# The arcs check fails its run item when a library holds no table at all; that absence may be listed
ABSENCE_ITEMS = {"arcs": ("run",)}

KEY = re.compile(r"^[A-Za-z0-9_.*/-]+(:[A-Za-z0-9_.*/=-]+)+$")
UNBUILT_KINDS = ("cell", "corner", "arc", "part", "check", "config", "fault")

# Parts left out of the written library because their model misses, such as miss:arc:CORNER/CELL/PIN_OUTPUT,
# test cases that fail and stay in the suite as strict expected failures, such as miss:test:TEST_NAME,
# and benchmarks over their limit, such as miss:bench:NAME
MISS_KINDS = ("arc", "test", "bench")

# Statuses of an arc result
STATUSES = ("pass", "miss")


class PendingError(ValueError):
    """A pending list that can't be read or that lists a gate."""


def read_pending(path):
    """Read the rows of a pending list as (line, key, reason)."""
    path = Path(path)
    rows, seen = [], {}
    for number, line in enumerate(read_text(path, PendingError).splitlines(), 1):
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
    if fields[0] == "miss":
        if len(fields) != 3 or fields[1] not in MISS_KINDS:
            raise PendingError(f"{key}: a miss row is miss:KIND:NAME with KIND one of {', '.join(MISS_KINDS)}")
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


def arc_results(runs_dir):
    """Return the status of every built arc, keyed as its miss row names it."""
    statuses = {}
    for path in sorted(Path(runs_dir).glob("*/*/tran_*.json")):
        data = read_json(path, PendingError, "a tran result")

        # Refuse a garbled name or status, which would drop a miss from the gate
        for name in ("corner", "cell", "pin", "output"):
            if not isinstance(data.get(name), str) or not NAME.fullmatch(data[name]):
                raise PendingError(f"{path}: not a tran result ({name} is {data.get(name)!r}, not a name)")
        if data.get("status") not in STATUSES:
            raise PendingError(
                f"{path}: not a tran result (status is {data.get('status')!r}, not one of {', '.join(STATUSES)})"
            )
        key = f"miss:arc:{data['corner']}/{data['cell']}/{data['pin']}_{data['output']}"
        statuses[key] = (data["status"], path)
    return statuses


def check_misses(rows, runs_dir):
    """Require a miss row for every built arc that missed, and a missed arc under every miss row.

    A row whose arc was not built this run can't be judged, so it fails too, and
    so does a folder that holds no arc result at all.
    """
    statuses = arc_results(runs_dir)
    if not statuses:
        raise PendingError(f"no arc result tran_*.json under {runs_dir}, so no miss row can be judged; run make first")
    listed = {key for _, key, _ in rows if key.startswith("miss:arc:")}
    problems = []
    for key, (status, path) in statuses.items():
        if status == "miss" and key not in listed:
            problems.append(f"{path} missed its midpoint rule, but the pending list has no row {key}")
    for key in sorted(listed):
        if key not in statuses:
            problems.append(f"{key}: no such arc was built under {runs_dir}, so the row can't be judged")
        elif statuses[key][0] != "miss":
            problems.append(f"{key}: {statuses[key][1]} passes now, so remove the row")
    if problems:
        raise PendingError("\n".join(problems))
    return statuses

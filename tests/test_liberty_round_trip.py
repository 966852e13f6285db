"""Liberty round trip on every shipped hd file"""

import gc
import os
import resource
import time
from pathlib import Path

import pytest

from unfurl_margins.liberty.parse import parse_file, parse_text
from unfurl_margins.liberty.write import write

# Names of the kit's hd Liberty files, so that a file that goes missing fails its case
KIT_FILES = Path(__file__).parent / "cases" / "liberty" / "kit_files.txt"


def listed_files():
    """Return the file names of the list, refusing a line that is not one new name."""
    names = []
    for number, line in enumerate(KIT_FILES.read_text().splitlines(), start=1):
        name = line.strip()
        if not name or name.startswith("#"):
            continue
        if "/" in name or not name.endswith(".lib") or name in names:
            raise ValueError(f"{KIT_FILES}:{number}: {name!r} is not a new name of a .lib file")
        names.append(name)
    if not names:
        raise ValueError(f"{KIT_FILES} lists no file")
    return names


def kit_folder():
    """Return the kit's hd Liberty folder, failing when it is absent."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's Liberty files cannot be read"
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    assert folder.is_dir(), f"{folder} is missing"
    return folder


def text_difference(first, second):
    """Name the first line where two texts differ, without diffing the whole of them."""
    for number, (line, other) in enumerate(zip(first.splitlines(), second.splitlines()), start=1):
        if line != other:
            return f"line {number} is {line!r} in the first write and {other!r} in the second"
    return f"the first write has {len(first)} characters and the second {len(second)}"


def tree_difference(first, second):
    """Name the first top-level item where two trees differ."""
    if (first.kind, first.args) != (second.kind, second.args):
        return f"the top group is {first.label()} in one tree and {second.label()} in the other"
    for index, (item, other) in enumerate(zip(first.items, second.items)):
        if item != other:
            name = item.label() if hasattr(item, "label") else item.name
            return f"top-level item {index} ({name}) differs"
    return f"the trees hold {len(first.items)} and {len(second.items)} top-level items"


def peak_megabytes():
    """Return the peak resident memory of this process so far, in MB."""
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024


@pytest.mark.kit
def test_kit_folder_holds_the_listed_files():
    folder = kit_folder()
    listed = set(listed_files())
    present = {path.name for path in folder.iterdir()}
    print(f"round trip: {folder} holds {len(present)} files, {KIT_FILES.name} lists {len(listed)}")
    assert not present - listed, f"{folder} holds {sorted(present - listed)}, which {KIT_FILES} does not list"
    assert not listed - present, f"{KIT_FILES} lists {sorted(listed - present)}, which {folder} does not hold"


@pytest.mark.kit
@pytest.mark.parametrize("name", listed_files())
def test_kit_round_trip(name):
    path = kit_folder() / name
    assert path.is_file(), f"{path} is missing, though {KIT_FILES} lists it"
    print(f"\nround trip: {name}, {path.stat().st_size / 1e6:.1f} MB")

    # Parse the kit file in place
    start = time.perf_counter()
    tree = parse_file(path)
    cells = len(tree.groups("cell"))
    print(f"round trip: {name}: parse {time.perf_counter() - start:.2f} s, {cells} cells")
    assert cells > 0

    # Write it
    start = time.perf_counter()
    first = write(tree)
    print(f"round trip: {name}: write {time.perf_counter() - start:.2f} s, {len(first) / 1e6:.1f} MB")

    # Parse the output, which must give the same tree
    start = time.perf_counter()
    again = parse_text(first, f"write of {name}")
    print(f"round trip: {name}: parse of the output {time.perf_counter() - start:.2f} s")
    same = again == tree
    assert same, tree_difference(tree, again)

    # Write it again, which must give the same text
    del tree
    start = time.perf_counter()
    second = write(again)
    print(f"round trip: {name}: second write {time.perf_counter() - start:.2f} s")
    same = second == first
    assert same, text_difference(first, second)

    # Free both trees and texts before the next file
    del again, first, second
    gc.collect()
    print(f"round trip: {name}: peak memory of the process so far {peak_megabytes():.0f} MB")

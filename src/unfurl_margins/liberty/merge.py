"""Liberty merge of one corner"""

from .header import THRESHOLDS, UNITS
from .lexicon import is_argument
from .tree import Attribute, Complex, Group, LibertyError, copy_node, decimal, unquote

# Header attributes that every input must carry with one value
REQUIRED = UNITS + THRESHOLDS + ("slew_derate_from_library", "nom_voltage")

# Noise values that take the conservative bound instead of agreeing
BOUNDS = {
    "input_voltage": {"vil": min, "vih": max},
    "output_voltage": {"vol": max, "voh": min},
}

# Arguments that tell two complex attributes of one name apart; other names are kept once
KEY_ARGUMENTS = {"define": 2, "define_cell_area": 1, "define_group": 1, "voltage_map": 1}


def _same(left, right, what):
    # Compare two source texts, as numbers where both are numbers
    left_number = decimal(left, what)
    right_number = decimal(right, what)
    if left_number is not None and right_number is not None:
        return left_number == right_number
    return left == right


def _show(item):
    # Print one node as a line of Liberty
    if type(item) is Attribute:
        return f"{item.name} : {item.value} ;"
    if type(item) is Complex:
        return f"{item.name} ({', '.join(item.args)})"
    if type(item) is Group:
        return item.label()
    return str(item)


class _Difference:
    """The first place where two nodes differ."""

    def __init__(self, where, left, right):
        self.where = where
        self.left = left
        self.right = right

    def message(self, left_source, right_source):
        # Name the attribute once when only its value differs
        left, right = self.left, self.right
        if type(left) is Attribute and type(right) is Attribute and left.name == right.name:
            return (
                f"{self.where}: {left.name} is {left.value} in {left_source} "
                f"and {right.value} in {right_source}"
            )
        return f"{self.where}: {_show(left)} in {left_source}, but {_show(right)} in {right_source}"


def _difference(left, right, where):
    """Find the first place where two nodes differ, or return None."""
    if type(left) is not type(right):
        return _Difference(where, left, right)

    if type(left) is Attribute:
        if left.name != right.name or not _same(left.value, right.value, f"{where} / {left.name}"):
            return _Difference(where, left, right)
        return None

    if type(left) is Complex:
        if (
            left.name != right.name
            or len(left.args) != len(right.args)
            or not all(_same(a, b, f"{where} / {left.name}") for a, b in zip(left.args, right.args))
        ):
            return _Difference(where, left, right)
        return None

    # Compare groups item by item
    if left.kind != right.kind or left.args != right.args:
        return _Difference(where, left, right)
    where = f"{where} / {left.label()}"
    for left_item, right_item in zip(left.items, right.items):
        found = _difference(left_item, right_item, where)
        if found:
            return found
    if len(left.items) != len(right.items):
        return _Difference(where, f"{len(left.items)} statements", f"{len(right.items)} statements")
    return None


def _key(item):
    # Key one library-level statement
    if type(item) is Attribute:
        return ("attribute", item.name)
    if type(item) is Complex:
        return ("complex", item.name, *(unquote(arg) for arg in item.args[: KEY_ARGUMENTS.get(item.name, 0)]))
    return ("group", item.kind, *(unquote(arg) for arg in item.args))


def _bound(kept, other, sources):
    """Fold another input's noise group into the kept one, taking each bound."""
    rules = BOUNDS[kept.kind]
    where = f"library / {kept.label()}"
    if len(kept.items) != len(other.items):
        raise LibertyError(
            f"{where}: {len(kept.items)} statements in {sources[0]} and {len(other.items)} in {sources[1]}"
        )

    for index, (mine, theirs) in enumerate(zip(kept.items, other.items)):
        # Agree on everything but the bound values
        if not (type(mine) is Attribute and type(theirs) is Attribute and mine.name == theirs.name and mine.name in rules):
            found = _difference(mine, theirs, where)
            if found:
                raise LibertyError(found.message(*sources))
            continue

        # Take the conservative bound
        mine_number = decimal(mine.value, f"{where} / {mine.name} in {sources[0]}")
        theirs_number = decimal(theirs.value, f"{where} / {theirs.name} in {sources[1]}")
        if mine_number is None or theirs_number is None:
            raise LibertyError(
                f"{where}: {mine.name} is {mine.value} in {sources[0]} and {theirs.value} in {sources[1]}, "
                "and both must be numbers to take a bound"
            )
        if rules[mine.name](mine_number, theirs_number) != mine_number:
            kept.items[index] = Attribute(mine.name, theirs.value)


def _check_required(libraries, sources):
    # Refuse inputs that lack a header attribute
    for library, source in zip(libraries, sources):
        for name in REQUIRED:
            try:
                value = library.get(name)
            except KeyError as error:
                raise LibertyError(f"{error.args[0]}, in {source}") from None
            if value is None:
                raise LibertyError(f"library attribute {name} is missing from {source}")
        units = [item for item in library.items if type(item) is Complex and item.name == "capacitive_load_unit"]
        if len(units) != 1:
            raise LibertyError(f"capacitive_load_unit is given {len(units)} times in {source}, not once")


def merge(libraries, name):
    """Join the libraries of one corner into one library of the given name.

    Header attributes, templates, operating conditions and complex attributes must agree
    and are kept once. A cell given twice must agree. Library-level `input_voltage` and
    `output_voltage` groups given twice take the conservative bound of each value.
    """
    libraries = list(libraries)
    if not libraries:
        raise LibertyError("merge needs at least one library")
    for position, library in enumerate(libraries, 1):
        if type(library) is not Group or library.kind != "library":
            raise LibertyError(f"input {position} is not a library group")
    if not is_argument(f'"{name}"') or '"' in name or "\\" in name:
        raise LibertyError(f"{name!r} cannot name a library")
    sources = [f"input {position} (library {library.name})" for position, library in enumerate(libraries, 1)]
    _check_required(libraries, sources)

    header = []
    cells = []
    kept = {}
    for library, source in zip(libraries, sources):
        for item in library.items:
            key = _key(item)

            # Keep the first statement under each key
            if key not in kept:
                copy = copy_node(item)
                kept[key] = (copy, source)
                (cells if key[:2] == ("group", "cell") else header).append(copy)
                continue

            # Fold a noise group given twice
            first, first_source = kept[key]
            if type(item) is Group and item.kind in BOUNDS:
                _bound(first, item, (first_source, source))
                continue

            # Refuse two definitions that differ
            found = _difference(first, item, "library")
            if found:
                raise LibertyError(found.message(first_source, source))

    return Group("library", [f'"{name}"'], header + cells)

"""Liberty subset of named cells"""

from copy import deepcopy

from .table import is_table
from .tree import Attribute, Group, LibertyError, unquote

# Library-level noise groups, each named by the pin attribute of the same name
NOISE = ("input_voltage", "output_voltage")

# Liberty predefines this template for a table of one value, so no library defines it
PREDEFINED = {"scalar"}


def _is_template(item):
    """Tell whether a statement is a template that tables name."""
    return type(item) is Group and item.kind.endswith("_template")


def _is_noise(item):
    """Tell whether a statement is a noise group that pins name."""
    return type(item) is Group and item.kind in NOISE


def _wanted(library, cells, source):
    """Check the cell names and return them without quotes."""
    # Refuse an empty list or one text in place of a list
    if isinstance(cells, str):
        raise LibertyError(f"subset takes a list of cell names, not the one text {cells!r}")
    names = [unquote(str(name)) for name in cells]
    if not names:
        raise LibertyError(f"subset of {source} needs at least one cell")

    # Refuse a name given twice
    for position, name in enumerate(names):
        if name in names[:position]:
            raise LibertyError(f"cell {name} is named twice")

    # Refuse a cell that the library holds never or twice
    held = {}
    for cell in library.groups("cell"):
        held[cell.name] = held.get(cell.name, 0) + 1
    missing = [name for name in names if name not in held]
    if missing:
        raise LibertyError(f"{source} holds no cell {', '.join(missing)}")
    for name in names:
        if held[name] > 1:
            raise LibertyError(f"cell {name} is given {held[name]} times in {source}")
    return set(names)


def _references(group, where, templates, noise, used, source):
    """Collect the templates and noise groups that a group and everything in it name."""
    where = f"{where} / {group.label()}" if where else group.label()

    # Take the first argument as a template name
    if group.args:
        name = unquote(group.args[0])
        if name in templates:
            used.add(("template", name))
        elif is_table(group) and name not in PREDEFINED:
            raise LibertyError(f"{where} names template {name}, which {source} does not define")

    for item in group.items:
        # Follow a pin's noise attribute to its library-level group
        if type(item) is Attribute and item.name in NOISE:
            name = unquote(item.value)
            if (item.name, name) not in noise:
                raise LibertyError(
                    f"{where}: {item.name} : {item.value} names a group {item.name} ({name}), "
                    f"which {source} does not define"
                )
            used.add((item.name, name))

        elif type(item) is Group:
            _references(item, where, templates, noise, used, source)


def subset(library, cells):
    """Return a new library that holds the named cells and the header they need.

    Cell names may be given with or without quotes, and the cells keep the library's
    order. Every library-level statement that is not a cell is kept, except that a
    template (a group whose kind ends in `_template`) is kept only when a kept group
    names it as its first argument, and an `input_voltage` or `output_voltage` group is
    kept only when a kept pin names it in an attribute of that name. The input library
    is never changed.
    """
    # Refuse a top group that is not a library
    if type(library) is not Group:
        raise LibertyError(f"subset takes a library group, not a {type(library).__name__}")
    if library.kind != "library":
        raise LibertyError(f"the top group is {library.kind}, not library")
    source = f"library {library.name}"
    names = _wanted(library, cells, source)

    # Index the groups that others refer to by name
    templates = {item.name for item in library.items if _is_template(item)}
    noise = {(item.kind, item.name) for item in library.items if _is_noise(item)}

    # Collect the references of every kept cell and header group
    used = set()
    for item in library.items:
        if type(item) is not Group or _is_template(item) or _is_noise(item):
            continue
        if item.kind == "cell" and item.name not in names:
            continue
        where = "" if item.kind == "cell" else f"library {library.name}"
        _references(item, where, templates, noise, used, source)

    # Copy what is kept, in the library's order
    kept = []
    for item in library.items:
        if type(item) is Group:
            if item.kind == "cell" and item.name not in names:
                continue
            if _is_template(item) and ("template", item.name) not in used:
                continue
            if _is_noise(item) and (item.kind, item.name) not in used:
                continue
        kept.append(deepcopy(item))
    return Group("library", list(library.args), kept)

"""Slew limits against table indices"""

from typing import NamedTuple

from .table import is_table, read_table, read_templates, table_variables
from .tree import Group, LibertyError, decimal, unquote

# Template variable of the input slew axis
INPUT_SLEW = "input_net_transition"


class SlewMiss(NamedTuple):
    """One table whose input slew index ends below the slew that its related pin allows.

    limit is the source text of the pin's max_transition or the library's
    default_max_transition, or None where the library allows any slew. last is the
    table's last input slew value, in the library's time unit.
    """

    cell: str
    pin: str
    output: str
    table: str
    last: float
    limit: str | None

    def message(self):
        """Describe the miss in one line."""
        allowed = "any slew, since no max_transition applies" if self.limit is None else f"slews up to {self.limit}"
        return (
            f"cell {self.cell}: the {self.table} table of {self.pin} to {self.output} ends its input slew index"
            f" at {self.last!r}, but {self.pin} allows {allowed}"
        )


def _limit(group, name, where):
    # Read a slew limit as its source text, refusing one that is not a number above zero
    try:
        text = group.get(name)
    except KeyError as error:
        raise LibertyError(f"{where}: {error.args[0]}") from None
    if text is None:
        return None
    value = decimal(text, f"{where} / {name}")
    if value is None or value <= 0:
        raise LibertyError(f"{where}: {name} is {text}, not a number above zero")
    return text


def slew_limit_misses(library):
    """List the tables whose input slew index does not reach the slew that their related pin allows.

    A pin allows slews up to its max_transition, else up to the library's
    default_max_transition, else any slew. Each table of a timing group that has an
    input_net_transition axis must end that axis at or past the allowed slew of each
    of the group's related pins. An unreadable limit, template or table raises
    LibertyError.
    """
    if type(library) is not Group or library.kind != "library":
        raise LibertyError("the slew limit check needs a library group")
    default = _limit(library, "default_max_transition", library.label())
    templates = read_templates(library)
    misses = []
    for cell in library.groups("cell"):
        # Read each pin's allowed slew
        pins = {}
        allowed = {}
        for pin in cell.groups("pin"):
            name = pin.name
            where = f"{cell.label()} / {pin.label()}"
            if name in pins:
                raise LibertyError(f"{where}: the pin is given twice")
            pins[name] = pin
            own = _limit(pin, "max_transition", where)
            allowed[name] = default if own is None else own

        # Compare every table of every arc with its related pins
        for output, pin in pins.items():
            for timing in pin.groups("timing"):
                where = f"{cell.label()} / {pin.label()} / {timing.label()}"
                try:
                    related = timing.get("related_pin")
                except KeyError as error:
                    raise LibertyError(f"{where}: {error.args[0]}") from None
                if related is None:
                    raise LibertyError(f"{where}: the arc has no related_pin")
                for table_group in timing.items:
                    if not is_table(table_group):
                        continue

                    # Find the input slew axis of the table, where it has one
                    table = read_table(table_group, templates, where)
                    variables = table_variables(table_group, templates, where)
                    if INPUT_SLEW not in variables:
                        continue
                    last = (table.index_1, table.index_2)[variables.index(INPUT_SLEW)][-1]
                    for name in unquote(related).split():
                        if name not in allowed:
                            raise LibertyError(f"{where}: related_pin {name} is not a pin of the cell")
                        limit = allowed[name]
                        if limit is None or last < float(decimal(limit)):
                            misses.append(SlewMiss(cell.name, name, output, table_group.kind, last, limit))
    return misses

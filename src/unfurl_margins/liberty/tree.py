"""Liberty tree nodes"""

import math
import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation

from .lexicon import is_name, is_value

_NUMBER = re.compile(r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")


class LibertyError(ValueError):
    """A Liberty text or tree that the toolkit cannot accept.

    The message starts with the file, line and column where they are known.
    """

    def __init__(self, message, file=None, line=None, column=None):
        self.file = file
        self.line = line
        self.column = column
        self.reason = message

        # Prefix the location
        where = [str(part) for part in (file, line, column) if part is not None]
        if where:
            message = ":".join(where) + ": " + message
        super().__init__(message)


def unquote(text):
    """Return the text inside a pair of double quotes, or the text unchanged."""
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        return text[1:-1]
    return text


def decimal(text, what=None):
    """Return the exact value of a bare decimal number's source text, or None when it is not one.

    A number that a float can't hold, because it overflows or because it is not zero
    and underflows to zero, raises LibertyError. what names the number in the message,
    such as `library attribute nom_voltage`.
    """
    if not (isinstance(text, str) and _NUMBER.fullmatch(text)):
        return None

    # Refuse an exponent past the decimal module's own limit as well as past a float's
    try:
        value = Decimal(text)
    except InvalidOperation:
        value = None
    if value is None or math.isinf(float(value)) or (value != 0 and float(value) == 0):
        subject = f"{what} is {text}," if what else f"{text} is"
        raise LibertyError(f"{subject} outside the range of a floating-point number")
    return value


@dataclass(slots=True)
class Attribute:
    """A simple attribute, `name : value ;`, with the value's source text."""

    name: str
    value: str


@dataclass(slots=True)
class Complex:
    """A complex attribute, `name (a, b) ;`, with each argument's source text."""

    name: str
    args: list[str] = field(default_factory=list)


@dataclass(slots=True)
class Group:
    """A group, `kind (args) { items }`, with each argument's source text."""

    kind: str
    args: list[str] = field(default_factory=list)
    items: list = field(default_factory=list)

    @property
    def name(self):
        """The first argument without quotes, or None."""
        if not self.args:
            return None
        return unquote(self.args[0])

    def label(self):
        """Name the group for a message, as `kind (args)`."""
        return f"{self.kind} ({', '.join(self.args)})"

    def groups(self, kind):
        """Return the child groups of one kind, in source order."""
        return [item for item in self.items if type(item) is Group and item.kind == kind]

    def find(self, kind, name=None):
        """Return the one child group of a kind and name, or None when there is none.

        Two or more matches raise KeyError, because picking one would hide the other.
        """
        matches = self._matches(kind, name)
        if not matches:
            return None
        if len(matches) > 1:
            raise KeyError(f"{self._wanted(kind, name)} is given {len(matches)} times in {self.label()}")
        return matches[0]

    def group(self, kind, name=None):
        """Return the one child group of a kind and name, or raise KeyError."""
        found = self.find(kind, name)
        if found is None:
            raise KeyError(f"{self._wanted(kind, name)} is absent from {self.label()}")
        return found

    def attribute(self, name):
        """Return the source text of a simple attribute, or raise KeyError."""
        index = self._attribute_index(name)
        if index is None:
            raise KeyError(f"attribute {name} is absent from {self.label()}")
        return self.items[index].value

    def get(self, name, default=None):
        """Return the source text of a simple attribute, or the default."""
        index = self._attribute_index(name)
        if index is None:
            return default
        return self.items[index].value

    def set(self, name, value_text):
        """Replace a simple attribute's value where it stands, or append the attribute."""
        check_value(name, value_text)
        index = self._attribute_index(name)
        if index is None:
            self.items.append(Attribute(name, value_text))
        else:
            self.items[index] = Attribute(name, value_text)

    def remove(self, name):
        """Remove every simple attribute of a name, or raise KeyError when there is none."""
        kept = [item for item in self.items if not (type(item) is Attribute and item.name == name)]
        if len(kept) == len(self.items):
            raise KeyError(f"attribute {name} is absent from {self.label()}")
        self.items[:] = kept

    def _matches(self, kind, name):
        wanted = None if name is None else unquote(name)
        return [group for group in self.groups(kind) if wanted is None or group.name == wanted]

    def _wanted(self, kind, name):
        return f"group {kind}" if name is None else f"group {kind} ({unquote(name)})"

    def _attribute_index(self, name):
        # Find the one simple attribute of this name
        indices = [i for i, item in enumerate(self.items) if type(item) is Attribute and item.name == name]
        if len(indices) > 1:
            raise KeyError(f"attribute {name} is given {len(indices)} times in {self.label()}")
        return indices[0] if indices else None


def check_value(name, text):
    """Raise LibertyError unless a name and value text make one simple attribute."""
    if not is_name(name):
        raise LibertyError(f"{name!r} is not an attribute name")
    if not is_value(text):
        raise LibertyError(f"{text!r} is not a value of attribute {name}")


def copy_node(item):
    """Copy a node and everything in it, so that a new tree never shares a list with its source."""
    if type(item) is Group:
        return Group(item.kind, list(item.args), [copy_node(child) for child in item.items])
    if type(item) is Complex:
        return Complex(item.name, list(item.args))
    if type(item) is Attribute:
        return Attribute(item.name, item.value)
    raise LibertyError(f"{type(item).__name__} item {item!r} is not a Liberty statement")

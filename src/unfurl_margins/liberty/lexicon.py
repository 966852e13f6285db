"""Liberty terminals"""

import re
from functools import cache
from importlib import resources

from lark import Lark


@cache
def _grammar():
    # Load the grammar's terminals once, without the parser's tree builder
    text = resources.files(__package__).joinpath("grammar.lark").read_text(encoding="utf-8")
    return Lark(text, parser="lalr", lexer="contextual", maybe_placeholders=False)


@cache
def _pattern(terminal):
    # Compile one terminal of the grammar for a whole-text match
    return re.compile(_grammar().get_terminal(terminal).pattern.to_regexp())


def is_name(text):
    """Tell whether a text is a group kind or an attribute name."""
    return isinstance(text, str) and _pattern("NAME").fullmatch(text) is not None


def is_value(text):
    """Tell whether a text is the source of a simple attribute's value."""
    return isinstance(text, str) and (
        _pattern("STRING").fullmatch(text) is not None or _pattern("VALUE").fullmatch(text) is not None
    )


def is_argument(text):
    """Tell whether a text is the source of one argument of a group or complex attribute."""
    return isinstance(text, str) and (
        _pattern("STRING").fullmatch(text) is not None or _pattern("ARG").fullmatch(text) is not None
    )

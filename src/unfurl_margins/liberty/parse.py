"""Liberty parser"""

from functools import cache
from importlib import resources
from pathlib import Path

from lark import Lark, Token, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from .tree import Attribute, Complex, Group, LibertyError


class _Build(Transformer):
    """Build tree nodes as the LALR parser reduces, with plain strings in place of tokens.

    Statement and argument lists grow by appending in place, so no lark tree is built.
    """

    def start(self, children):
        return children[0]

    def group(self, children):
        return Group(str(children[0]), children[1], children[2])

    def simple(self, children):
        return Attribute(str(children[0]), str(children[1]))

    def complex(self, children):
        return Complex(str(children[0]), children[1])

    def no_statements(self, children):
        return []

    def more_statements(self, children):
        children[0].append(children[1])
        return children[0]

    def args(self, children):
        return children[0] if children else []

    def one_argument(self, children):
        return [str(children[0])]

    def more_arguments(self, children):
        children[0].append(str(children[1]))
        return children[0]


@cache
def _parser():
    # Load the grammar once
    grammar = resources.files(__package__).joinpath("grammar.lark").read_text(encoding="utf-8")
    return Lark(
        grammar,
        parser="lalr",
        lexer="contextual",
        transformer=_Build(),
        maybe_placeholders=False,
        propagate_positions=False,
    )


_TERMINAL_WORDS = {
    "NAME": "a name",
    "STRING": "a string",
    "VALUE": "a value",
    "ARG": "an argument",
    "$END": "the end of the text",
}


def _describe(terminal):
    # Name a terminal the way a reader of the file sees it
    if terminal in _TERMINAL_WORDS:
        return _TERMINAL_WORDS[terminal]
    return repr(_parser().get_terminal(terminal).pattern.value)


def _end_position(text):
    # Point just past the last character that is not blank
    end = len(text.rstrip())
    line = text.count("\n", 0, end) + 1
    column = end - text.rfind("\n", 0, end)
    return line, column


def _error(error, text, filename):
    # Translate a lark error into one that names the file, line and column
    if isinstance(error, UnexpectedEOF) or (
        isinstance(error, UnexpectedToken) and error.token.type == "$END"
    ):
        line, column = _end_position(text)
        return LibertyError("the text ends inside a group (truncated file or missing '}')", filename, line, column)

    if isinstance(error, UnexpectedCharacters):
        position = error.pos_in_stream
        if text.startswith('"', position):
            reason = "unterminated string"
        elif text.startswith("/*", position):
            reason = "unterminated comment"
        else:
            reason = f"unexpected character {text[position]!r}"
        return LibertyError(reason, filename, error.line, error.column)

    if isinstance(error, UnexpectedToken):
        token = error.token
        reason = f"unexpected {str(token)!r}"
        if token.type == "_RBRACE" and error.expected == {"$END"}:
            reason += " after the top group closed (unbalanced brace)"
        elif error.expected:
            reason += ", expected " + " or ".join(sorted(_describe(name) for name in error.expected))
        return LibertyError(reason, filename, token.line, token.column)

    return LibertyError(str(error), filename, getattr(error, "line", None), getattr(error, "column", None))


def parse_text(text, filename="<text>"):
    """Parse Liberty text into its top group."""
    try:
        return _parser().parse(text)
    except UnexpectedInput as error:
        raise _error(error, text, filename) from None


def read_text(path):
    """Read a Liberty file as text, naming the file when it is not UTF-8."""
    data = Path(path).read_bytes()
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise LibertyError(f"not UTF-8 text at byte {error.start}", str(path)) from None


def parse_file(path):
    """Parse a Liberty file into its top group."""
    return parse_text(read_text(path), str(path))


def parse_until(text, kind, filename="<text>"):
    """Parse the top group's statements that come before its first child group of a kind.

    The text after that group's name is never lexed, so the header of a large library
    costs only its own length. The whole text is parsed when no such group comes.
    """
    interactive = _parser().parse_interactive(text)
    depth = 0
    try:
        for token in interactive.iter_parse():
            # Track the brace depth
            if token.type == "_LBRACE":
                depth += 1
            elif token.type == "_RBRACE":
                depth -= 1

            # Close the top group at the first statement of that kind
            elif depth == 1 and token.type == "NAME" and token == kind:
                close = Token.new_borrow_pos("_RBRACE", "}", token)
                interactive.feed_token(close)
                return interactive.feed_eof(close)

        return interactive.feed_eof()
    except UnexpectedInput as error:
        raise _error(error, text, filename) from None

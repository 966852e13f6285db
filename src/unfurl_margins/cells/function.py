"""Liberty function strings"""

import itertools
import re

# Tokens of a Liberty Boolean expression
TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])|(?P<operator>[!'&*|+^()]))")


class FunctionError(ValueError):
    """A function string that can't be read or evaluated."""


def tokens(expression):
    """Split a function string into names, constants and operators.

    Juxtaposed operands, such as `A B`, are an AND in Liberty, so an explicit
    `&` is put between them.
    """
    found = []
    position = 0
    text = expression.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            raise FunctionError(f"function {expression!r}: can't read {text[position:]!r}")
        position = match.end()
        kind = match.lastgroup
        token = (kind, match.group(kind))

        # Insert the implied AND between two operands
        if found and _ends_operand(found[-1]) and _starts_operand(token):
            found.append(("operator", "&"))
        found.append(token)
    if not found:
        raise FunctionError(f"function {expression!r} is empty")
    return found


def _ends_operand(token):
    kind, text = token
    return kind in ("name", "constant") or text in (")", "'")


def _starts_operand(token):
    kind, text = token
    return kind in ("name", "constant") or text in ("(", "!")


# Binding of the binary operators, by the Liberty Reference Manual, the function attribute
BINDING = {"|": 1, "+": 1, "&": 2, "*": 2, "^": 3}


def _postfix(expression):
    """Order the tokens of a function string for a stack machine, in postfix.

    Inversion binds first, then XOR, then AND, then OR, so `A&B^C` is
    `A&(B^C)`. The tokens are ordered with a stack instead of by recursion, so
    that no depth of brackets or of `!` runs out of Python's call stack.
    """
    order = []
    pending = []
    wanted = True
    for kind, text in tokens(expression):

        # Take an operand, an opening bracket or a prefix inversion
        if wanted:
            if kind in ("name", "constant"):
                order.append((kind, text))
                wanted = False
            elif text in ("(", "!"):
                pending.append(text)
            else:
                raise FunctionError(f"function {expression!r}: unexpected {text!r}")

        # Invert the operand just read
        elif text == "'":
            order.append(("operator", "!"))

        # Close a bracket, with what it holds
        elif text == ")":
            while pending and pending[-1] != "(":
                order.append(("operator", pending.pop()))
            if not pending:
                raise FunctionError(f"function {expression!r}: unexpected {text!r}")
            pending.pop()

        # Apply the operators that bind as tightly or more, then wait for the right operand
        else:
            # Only a binary operator is left here, as tokens put an AND between two operands
            while pending and pending[-1] != "(" and (pending[-1] == "!" or BINDING[pending[-1]] >= BINDING[text]):
                order.append(("operator", pending.pop()))
            pending.append(text)
            wanted = True

    # Refuse a missing operand or bracket
    if wanted:
        raise FunctionError(f"function {expression!r} ends early")
    while pending:
        operator = pending.pop()
        if operator == "(":
            raise FunctionError(f"function {expression!r}: a bracket is not closed")
        order.append(("operator", operator))
    return order


def evaluate(expression, levels):
    """Return 0 or 1, the value of a function string at the given input levels."""
    for name, level in levels.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise FunctionError(f"function {expression!r}: level of {name} is {level!r}, not 0 or 1")

    # Run the postfix order on a stack of values
    values = []
    for kind, text in _postfix(expression):
        if kind == "constant":
            values.append(int(text))
        elif kind == "name":
            if text not in levels:
                raise FunctionError(f"function {expression!r}: no level for {text}")
            values.append(levels[text])
        elif text == "!":
            values.append(1 - values.pop())
        else:
            right, left = values.pop(), values.pop()
            if text in ("|", "+"):
                values.append(left | right)
            elif text in ("&", "*"):
                values.append(left & right)
            else:
                values.append(left ^ right)
    return values.pop()


def names(expression):
    """Return the input names that a function string reads, in order of first use."""
    found = []
    for kind, text in tokens(expression):
        if kind == "name" and text not in found:
            found.append(text)
    return found


def timing_sense(expression, pin, vector):
    """Return the Liberty timing sense of pin under one side vector.

    The output must follow the pin under that vector, or the vector does not
    sensitise it and is an error.
    """
    low = evaluate(expression, {**vector, pin: 0})
    high = evaluate(expression, {**vector, pin: 1})
    if low == high:
        raise FunctionError(f"function {expression!r} does not follow {pin} with {vector}")
    return "positive_unate" if high > low else "negative_unate"


def _enabled(three_state, levels):
    # An output with no three_state expression is always driven
    return not three_state or evaluate(three_state, levels) == 0


def side_vectors(function, pin, inputs, three_state=""):
    """Return every side vector of pin with its sense, as (vector, sense) pairs.

    A side vector gives 0 or 1 to each input but pin, and sensitises pin when the
    output follows it there (the Boolean difference). Where a three_state
    expression is given, a data input is sensitised only with the driver
    enabled at both of its levels, and an input that the expression reads is
    also sensitised where it turns the driver on and off. The sense of such a
    vector is that of the expression, so `positive_unate` for `TE_B`. Vectors
    come in binary order of the other inputs sorted by name, the first name
    the most significant.
    """
    inputs = sorted(inputs)
    if pin not in inputs:
        raise FunctionError(f"function {function!r}: {pin} is not an input")

    # Refuse an expression that names no input of the cell
    read = set(names(function)) | (set(names(three_state)) if three_state else set())
    unknown = sorted(read - set(inputs))
    if unknown:
        raise FunctionError(f"function {function!r}: {', '.join(unknown)} is not an input of the cell")
    if pin not in read:
        raise FunctionError(f"function {function!r}: neither it nor the three_state expression names {pin}")

    # Try every assignment of the other inputs
    others = [name for name in inputs if name != pin]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        vector = dict(zip(others, levels))
        low, high = {**vector, pin: 0}, {**vector, pin: 1}
        if _enabled(three_state, low) and _enabled(three_state, high):
            if evaluate(function, low) != evaluate(function, high):
                found.append((vector, timing_sense(function, pin, vector)))
        elif three_state and evaluate(three_state, low) != evaluate(three_state, high):
            sense = "positive_unate" if evaluate(three_state, high) > evaluate(three_state, low) else "negative_unate"
            found.append((vector, sense))
    if not found:
        raise FunctionError(f"function {function!r}: no side vector makes the output follow {pin}")
    return found

import re
from pathlib import Path

from wilt.logic.network import dual, pull_down, stack

# The reference advises against more than four devices in a stack (EE-429
# lecture "Complex Logic Gates", slide "Delay Scaling with Number of Inputs").
MAX_STACK = 4

TOKEN = re.compile(r"\s*(?:([A-Z][A-Z0-9_]*)|([!&|()])|(\S))")


class ExpressionError(ValueError):
    pass


# TOKENS
def tokenize(text):
    tokens = []
    for match in TOKEN.finditer(text):
        pin, operator, other = match.groups()
        if other is not None:
            column = match.start(3) + 1
            raise ExpressionError(
                f"unexpected character {other!r} at column {column} in {text!r}")
        if pin or operator:
            start = match.start(1) if pin else match.start(2)
            tokens.append((pin or operator, start, match.end()))
    return tokens


# PARSER
# A term is a tuple (operator, operands, text) with operator "pin", "!", "&" or "|".
def parse(text):
    tokens = tokenize(text)
    position = 0

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def span(first, last):
        return text[tokens[first][1]:tokens[last][2]]

    def empty_term():
        before = repr(tokens[position - 1][0]) if position else "the start"
        after = repr(peek()) if peek() else "the end"
        raise ExpressionError(f"empty term between {before} and {after} in {text!r}")

    def chain(operator, operand):
        nonlocal position
        first = position
        terms = [operand()]
        while peek() == operator:
            position += 1
            terms.append(operand())
        if len(terms) == 1:
            return terms[0]
        return (operator, terms, span(first, position - 1))

    def unary():
        nonlocal position
        if peek() != "!":
            return primary()
        first = position
        position += 1
        operand = unary()
        return ("!", [operand], span(first, position - 1))

    def primary():
        nonlocal position
        token = peek()
        if token in (None, "&", "|", ")"):
            empty_term()
        first = position
        position += 1
        if token != "(":
            return ("pin", token, token)
        inner = chain("|", lambda: chain("&", unary))
        if peek() is None:
            raise ExpressionError(
                f"unbalanced parenthesis, {span(first, position - 1)!r} is not closed in {text!r}")
        if peek() != ")":
            missing_operator()
        position += 1
        return inner

    def missing_operator():
        token, start, _ = tokens[position]
        raise ExpressionError(f"missing operator before {token!r} at column {start + 1} in {text!r}")

    term = chain("|", lambda: chain("&", unary))
    if position < len(tokens):
        token, start, _ = tokens[position]
        if token == ")":
            raise ExpressionError(
                f"unbalanced parenthesis, ')' at column {start + 1} closes nothing in {text!r}")
        missing_operator()
    return term


# CHECKS
def pins_of(term):
    operator, operands, _ = term
    if operator == "pin":
        return [operands]
    return [pin for operand in operands for pin in pins_of(operand)]


def inversions(term):
    operator, operands, text = term
    if operator == "pin":
        return []
    found = [text] if operator == "!" else []
    return found + [inner for operand in operands for inner in inversions(operand)]


def evaluate(term, values):
    """Truth of a parsed term, values mapping each pin to a bool."""
    operator, operands, _ = term
    if operator == "pin":
        return bool(values[operands])
    if operator == "!":
        return not evaluate(operands[0], values)
    results = [evaluate(operand, values) for operand in operands]
    return all(results) if operator == "&" else any(results)


def parse_expression(text, pins=None):
    """Parse one cell expression, returning (inputs, pdn).

    inputs lists the pins in order of first appearance and pdn is the
    flattened pull-down tree of the expression under its single inversion.
    """
    operator, operands, outer = parse(text)
    if operator != "!":
        raise ExpressionError(f"{outer!r} is not a single inversion of an AND/OR expression")
    inner = operands[0]
    inverted = inversions(inner)
    if inverted:
        raise ExpressionError(f"inner inversion {inverted[0]!r} in {text!r}")

    inputs = []
    for pin in pins_of(inner):
        if pins is not None and pin not in pins:
            raise ExpressionError(f"unknown pin {pin!r} in {text!r}, the cell has {', '.join(pins)}")
        if pin in inputs:
            raise ExpressionError(f"pin {pin!r} used twice in {text!r}")
        inputs.append(pin)

    pdn = pull_down(inner)
    for name, tree in (("pull-down", pdn), ("pull-up", dual(pdn))):
        longest = stack(tree)
        if len(longest) > MAX_STACK:
            raise ExpressionError(
                f"{len(longest)} devices in series in the {name} network "
                f"({' '.join(longest)}) of {text!r}, at most {MAX_STACK}")
    return inputs, pdn


# CELL FILES
def read_expression_file(path, pins=None):
    """Expressions of a cell file, one a line, '#' starting a comment."""
    path = Path(path)
    try:
        lines = path.read_bytes().decode("utf-8").splitlines()
    except UnicodeDecodeError as error:
        raise ExpressionError(f"{path} is not UTF-8 text ({error.reason} at byte {error.start})") from None
    expressions = []
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            parse_expression(text, pins)
        except ExpressionError as error:
            raise ExpressionError(f"{path}:{number}: {error}") from None
        expressions.append(text)
    if not expressions:
        raise ExpressionError(f"{path} holds no expression")
    return expressions

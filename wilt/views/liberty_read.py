import re
from dataclasses import dataclass


class LibertyError(ValueError):
    pass


def _closing(text, start):
    depth = 0
    for position in range(start, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return position
    raise LibertyError(f"unbalanced braces after {text[start - 40:start]!r}")


def groups(text, kind):
    """(argument, body) of each group 'kind (argument) { ... }' at any depth, in order."""
    found = []
    for match in re.finditer(rf"\b{re.escape(kind)}\s*\(([^)]*)\)\s*\{{", text):
        end = _closing(text, match.end() - 1)
        found.append((match.group(1).strip().strip('"'), text[match.end():end]))
    return found


def group(text, kind, argument):
    found = [body for name, body in groups(text, kind) if name == argument]
    if len(found) != 1:
        raise LibertyError(f"{len(found)} groups {kind} ({argument}), expected one")
    return found[0]


def attribute(body, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*:\s*\"?([^\";]*)\"?\s*;", body, flags=re.MULTILINE)
    if len(found) != 1:
        raise LibertyError(f"{len(found)} attributes {name}, expected one")
    return found[0].strip()


def numbers(text):
    try:
        return [float(item) for item in text.replace("\\", " ").replace('"', " ").replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"garbled numbers {text!r}") from None


def _list(inner, name, pattern):
    found = re.search(pattern, inner, flags=re.DOTALL)
    if not found:
        raise LibertyError(f"table without {name}")
    return numbers(found.group(1))


def _one_table(body, name):
    found = groups(body, name)
    if len(found) != 1:
        raise LibertyError(f"{len(found)} tables {name}, expected one")
    return found[0][1]


def table(body, name):
    """index_1, index_2 and the rows of a 2-D table group in body."""
    inner = _one_table(body, name)
    first = _list(inner, "index_1", r"index_1\s*\(([^)]*)\)")
    second = _list(inner, "index_2", r"index_2\s*\(([^)]*)\)")
    values = _list(inner, "values", r"values\s*\((.*?)\)\s*;")
    if len(values) != len(first) * len(second):
        raise LibertyError(f"table {name} holds {len(values)} values for "
                           f"{len(first)} by {len(second)} indices")
    return first, second, [values[row * len(second):(row + 1) * len(second)] for row in range(len(first))]


def scalar(body, name):
    """The one value of a table group on the scalar template."""
    inner = _one_table(body, name)
    if re.search(r"\bindex_\d", inner):
        raise LibertyError(f"scalar table {name} has an index")
    values = _list(inner, "values", r"values\s*\((.*?)\)\s*;")
    if len(values) != 1:
        raise LibertyError(f"scalar table {name} holds {len(values)} values, expected one")
    return values[0]


def arc(text, cell, related, kind):
    """A timing or internal_power group of a cell's output, by related pin."""
    body = group(text, "cell", cell)
    found = [inner for _, inner in groups(body, kind) if attribute(inner, "related_pin") == related]
    if len(found) != 1:
        raise LibertyError(f"{cell} has {len(found)} {kind} groups related to {related}")
    return found[0]


# STATEMENTS

@dataclass(frozen=True)
class Statement:
    name: str
    value: str          # a simple attribute's value, or the arguments of a complex attribute or group
    body: str | None    # a group's inside; None for an attribute


def uncommented(text):
    return re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)


_NAME = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*([:(])")
_SIMPLE = re.compile(r'\s*(?:"([^"\n]*)"|([^";{}\n]*?))\s*;')
_ARGUMENTS = re.compile(r"([^(){}]*)\)\s*")


def statements(body):
    """The attributes and groups directly inside body, in order; any other text is refused."""
    found, position = [], 0
    while body[position:].strip():
        head = _NAME.match(body, position)
        if not head:
            raise LibertyError(f"unparsed text {body[position:].strip()[:60]!r}")
        name = head.group(1)
        if head.group(2) == ":":
            simple = _SIMPLE.match(body, head.end())
            if not simple:
                raise LibertyError(f"unparsed attribute {body[head.start():].strip()[:60]!r}")
            value = simple.group(1) if simple.group(1) is not None else simple.group(2)
            found.append(Statement(name, value.strip(), None))
            position = simple.end()
            continue
        arguments = _ARGUMENTS.match(body, head.end())
        after = arguments.end() if arguments else head.end()
        if arguments and body.startswith("{", after):
            end = _closing(body, after)
            found.append(Statement(name, arguments.group(1).strip().strip('"'), body[after + 1:end]))
            position = end + 1
        elif arguments and body.startswith(";", after):
            found.append(Statement(name, arguments.group(1).strip(), None))
            position = after + 1
        else:
            raise LibertyError(f"unparsed statement {body[head.start():].strip()[:60]!r}")
    return found

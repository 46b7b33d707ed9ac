import re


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


def _numbers(text):
    try:
        return [float(item) for item in text.replace("\\", " ").replace('"', " ").replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"garbled numbers {text!r}") from None


def _list(inner, name, pattern):
    found = re.search(pattern, inner, flags=re.DOTALL)
    if not found:
        raise LibertyError(f"table without {name}")
    return _numbers(found.group(1))


def table(body, name):
    """index_1, index_2 and the rows of a 2-D table group in body."""
    found = groups(body, name)
    if len(found) != 1:
        raise LibertyError(f"{len(found)} tables {name}, expected one")
    inner = found[0][1]
    first = _list(inner, "index_1", r"index_1\s*\(([^)]*)\)")
    second = _list(inner, "index_2", r"index_2\s*\(([^)]*)\)")
    values = _list(inner, "values", r"values\s*\((.*?)\)\s*;")
    if len(values) != len(first) * len(second):
        raise LibertyError(f"table {name} holds {len(values)} values for "
                           f"{len(first)} by {len(second)} indices")
    return first, second, [values[row * len(second):(row + 1) * len(second)] for row in range(len(first))]


def arc(text, cell, related, kind):
    """A timing or internal_power group of a cell's output, by related pin."""
    body = group(text, "cell", cell)
    found = [inner for _, inner in groups(body, kind) if attribute(inner, "related_pin") == related]
    if len(found) != 1:
        raise LibertyError(f"{cell} has {len(found)} {kind} groups related to {related}")
    return found[0]

import ast
import itertools
import re
import sys

from wilt.tech import RAILS

PIN = re.compile(r"[A-Z][A-Z0-9_]*")
WORD = re.compile(r"\w+")
CHARACTER = re.compile(r"[^A-Z0-9_!&|() ]")
MAX_PINS = 6

# Python's own grammar of not, and, or and names, nothing else
ALLOWED = (ast.Expression, ast.BoolOp, ast.And, ast.Or, ast.UnaryOp, ast.Not, ast.Name, ast.Load)


class SwitchError(ValueError):
    pass


# FUNCTION
def function_of(expression):
    """(pins, evaluate) of an expression, read by Python and not by our parser.

    Pins are in order of first appearance. The text is screened before eval
    so that nothing but pin names and Boolean operators reach it.
    """
    for word in WORD.findall(expression):
        if not PIN.fullmatch(word):
            raise SwitchError(f"{word!r} is not a pin name in {expression!r}")
    character = CHARACTER.search(expression)
    if character:
        raise SwitchError(f"unexpected character {character.group()!r} in {expression!r}")
    pins = list(dict.fromkeys(WORD.findall(expression)))
    if not pins:
        raise SwitchError(f"{expression!r} has no pin")
    if len(pins) > MAX_PINS:
        raise SwitchError(f"{expression!r} has {len(pins)} pins, at most {MAX_PINS}")

    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ").strip()
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise SwitchError(f"{expression!r} is not a Boolean expression") from None
    for node in ast.walk(tree):
        if not isinstance(node, ALLOWED):
            raise SwitchError(f"{expression!r} is not an AND/OR expression of pins")
    code = compile(tree, "<expression>", "eval")

    def evaluate(levels):
        return bool(eval(code, {"__builtins__": {}}, dict(levels)))
    return pins, evaluate


# NETWORK GRAPH
def reached(devices, start, stop=()):
    nets, grown = {start}, True
    while grown:
        grown = False
        for device in devices:
            touched = {device.upper, device.lower}
            if touched & (nets - set(stop)) and not touched <= nets:
                nets |= touched
                grown = True
    return nets


def on_paths(devices, rail):
    """Indices of devices on some simple path from Y to the rail."""
    # Parallel devices share one edge, so the path count stays small
    edges = {}
    for index, device in enumerate(devices):
        edges.setdefault((device.upper, device.lower), []).append(index)
    used = set()

    def walk(net, visited, path):
        if net == rail:
            used.update(index for pair in path for index in edges[pair])
            return
        for pair in edges:
            if pair in path or net not in pair:
                continue
            other = pair[1] if pair[0] == net else pair[0]
            if other not in visited:
                walk(other, visited | {other}, path + [pair])

    walk("Y", {"Y"}, [])
    return used


def check_structure(devices, pins, expression):
    for device in devices:
        if device.kind not in RAILS:
            raise SwitchError(f"{expression!r}: {device.name} is {device.kind!r}, not nmos or pmos")
        if device.gate not in pins:
            raise SwitchError(
                f"{expression!r}: gate {device.gate!r} of {device.name} is not a pin, "
                f"the pins are {' '.join(pins)}")
        other = RAILS["pmos" if device.kind == "nmos" else "nmos"]
        if other in (device.upper, device.lower):
            raise SwitchError(f"{expression!r}: {device.kind} {device.name} touches {other}")

    for kind, rail in RAILS.items():
        network = [device for device in devices if device.kind == kind]
        used = on_paths(network, rail)
        for index, device in enumerate(network):
            if index in used:
                continue
            loose = [net for net in (device.upper, device.lower) if net not in ("Y", rail)]
            for net in loose:
                if not {"Y", rail} & reached(network, net):
                    raise SwitchError(f"{expression!r}: net {net!r} of {device.name} reaches neither {rail} nor Y")
            for net in loose:
                if sum((d.upper, d.lower).count(net) for d in network) == 1:
                    raise SwitchError(f"{expression!r}: net {net!r} of {device.name} is dangling")
            raise SwitchError(
                f"{expression!r}: {device.name} ({device.upper} to {device.lower}) "
                f"lies on no path from Y to {rail}")


# CONDUCTION
def conducts(devices, kind, levels):
    on = [device for device in devices
          if device.kind == kind and levels[device.gate] == (kind == "nmos")]
    return RAILS[kind] in reached(on, "Y", stop=RAILS.values())


def check_switch_level(cell, expression=None):
    """Compare the cell's networks with its expression for every input vector.

    Vectors run from the lowest binary value up, the first pin of the
    expression being the most significant bit. Returns the vector count.
    """
    expression = cell.expression if expression is None else expression
    pins, evaluate = function_of(expression)
    check_structure(cell.devices, pins, expression)
    vectors = list(itertools.product((False, True), repeat=len(pins)))
    for values in vectors:
        levels = dict(zip(pins, values))
        high = evaluate(levels)
        down = conducts(cell.devices, "nmos", levels)
        up = conducts(cell.devices, "pmos", levels)
        if down and up:
            fault = "PDN and PUN both conduct"
        elif not down and not up:
            fault = "neither conducts"
        elif up and not high:
            fault = "PUN conducts where the function is 0"
        elif down and high:
            fault = "PDN conducts where the function is 1"
        else:
            continue
        vector = " ".join(f"{pin}={int(level)}" for pin, level in levels.items())
        raise SwitchError(f"{expression!r} at {vector}: {fault}")
    return len(vectors)


# CATALOGUE
def main():
    from wilt.build import compile_entry
    from wilt.catalogue import CELLS
    for entry in CELLS:
        try:
            count = check_switch_level(compile_entry(entry), entry.expression)
        except ValueError as error:
            print(f"{entry.name}  {error}", file=sys.stderr)
            return 1
        print(f"{entry.name}  {count} vectors  ok")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
from dataclasses import dataclass

from wilt.logic.network import Leaf, Parallel, Series, stack
from wilt.tech import GRID, rule


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    gate: str
    upper: str
    lower: str
    units: float
    width: float
    fingers: int
    finger_width: float


# STACK MATCHING
def size(tree, target):
    """Widths in units of Wn that give every conducting path the drive target.

    The EE-429 lecture "Complex Logic Gates", slide "Strategy for Transistor
    Sizing for Complex Gates", written as a recursion. The longest stack of N
    devices gets N times the target. A series child takes a share of the
    stack's resistance in proportion to its own longest stack, and a branch in
    parallel with part of a stack gets that part's drive as its new target.
    """
    if isinstance(tree, Leaf):
        return {tree.pin: target}
    units = {}
    depth = len(stack(tree))
    for child in tree.children:
        share = depth / len(stack(child)) if isinstance(tree, Series) else 1.0
        units.update(size(child, target * share))
    return units


def resistance(tree, units):
    if isinstance(tree, Leaf):
        return 1.0 / units[tree.pin]
    parts = [resistance(child, units) for child in tree.children]
    return sum(parts) if isinstance(tree, Series) else max(parts)


# PROGRESSIVE SIZING
def progressive(tree, units, taper, factor=1.0):
    # Widths grow by (1 + taper) per position toward the rail at an unchanged sum of 1/w.
    if isinstance(tree, Leaf):
        return {tree.pin: units[tree.pin] * factor}
    if isinstance(tree, Parallel):
        scales = [1.0] * len(tree.children)
    else:
        parts = [resistance(child, units) for child in tree.children]
        steps = [(1.0 + taper) ** k for k in range(len(parts))]
        norm = sum(part / step for part, step in zip(parts, steps)) / sum(parts)
        scales = [norm * step for step in steps]
    tapered = {}
    for child, scale in zip(tree.children, scales):
        tapered.update(progressive(child, units, taper, factor * scale))
    return tapered


# FOLDING
def fold(name, width, band):
    """(fingers, finger_width, width) of a device in a band, all in um."""
    fingers = math.ceil(width / band - 1e-9)
    # round half up on the grid, not Python's round half to even
    steps = math.floor(width / fingers / GRID + 0.5 + 1e-9)
    finger_width = round(steps * GRID, 6)
    narrowest = rule("Act_a")
    if finger_width < narrowest - 1e-9:
        raise ValueError(
            f"{name}: finger of {finger_width:.3f} um is narrower than Act_a ({narrowest} um)")
    return fingers, finger_width, round(fingers * finger_width, 6)

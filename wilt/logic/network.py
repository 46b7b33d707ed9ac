from dataclasses import dataclass


@dataclass(frozen=True)
class Leaf:
    pin: str


# Children run from the output Y (first) to the rail (last).
@dataclass(frozen=True)
class Series:
    children: tuple


@dataclass(frozen=True)
class Parallel:
    children: tuple


# TREES
def join(kind, children):
    flat = []
    for child in children:
        flat.extend(child.children if type(child) is kind else [child])
    return flat[0] if len(flat) == 1 else kind(tuple(flat))


def pull_down(term):
    """Pull-down tree of an AND/OR term: AND is series, OR is parallel.

    The term is the parser's tuple (operator, operands, text). The EE-429
    lecture "Complex Logic Gates", slide "General CMOS Gate Design".
    """
    operator, operands, _ = term
    if operator == "pin":
        return Leaf(operands)
    kind = {"&": Series, "|": Parallel}[operator]
    return join(kind, [pull_down(operand) for operand in operands])


def dual(tree):
    if isinstance(tree, Leaf):
        return tree
    kind = Parallel if isinstance(tree, Series) else Series
    return join(kind, [dual(child) for child in tree.children])


def stack(tree):
    """Pins of the longest series chain, the first one found on a tie."""
    if isinstance(tree, Leaf):
        return [tree.pin]
    chains = [stack(child) for child in tree.children]
    if isinstance(tree, Series):
        return [pin for chain in chains for pin in chain]
    return max(chains, key=len)


# NETS
def wire(tree, upper, lower, prefix, nets):
    """Connections (pin, upper, lower) in tree order.

    A series node names its internal nets, output side first, before its
    children name theirs. New nets are appended to nets.
    """
    if isinstance(tree, Leaf):
        return [(tree.pin, upper, lower)]
    if isinstance(tree, Parallel):
        return [link for child in tree.children
                for link in wire(child, upper, lower, prefix, nets)]
    inner = [f"{prefix}{len(nets) + k + 1}" for k in range(len(tree.children) - 1)]
    nets.extend(inner)
    ends = [upper] + inner + [lower]
    return [link for k, child in enumerate(tree.children)
            for link in wire(child, ends[k], ends[k + 1], prefix, nets)]

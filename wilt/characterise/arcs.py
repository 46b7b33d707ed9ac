import itertools
import re
from dataclasses import dataclass

from wilt.logic.expression import evaluate, parse, pins_of

OUTPUT = "Y"


@dataclass(frozen=True)
class Arc:
    pin: str
    sense: str
    states: tuple       # side states, each a tuple of (pin, bool)


def input_states(inputs):
    """Every assignment of the inputs, first pin most significant."""
    return [tuple(zip(inputs, bits)) for bits in itertools.product((False, True), repeat=len(inputs))]


def arcs_of(expression):
    """One arc a pin, at each side state in which the pin moves the output."""
    term = parse(expression)
    inputs = list(dict.fromkeys(pins_of(term)))
    found = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        states, senses = [], set()
        for state in input_states(others):
            values = dict(state)
            low = evaluate(term, {**values, pin: False})
            high = evaluate(term, {**values, pin: True})
            if low != high:
                states.append(state)
                senses.add("positive_unate" if high else "negative_unate")
        if not states:
            raise ValueError(f"pin {pin} never moves the output of {expression!r}")
        if len(senses) > 1:
            raise ValueError(f"pin {pin} of {expression!r} is not unate")
        found.append(Arc(pin, senses.pop(), tuple(states)))
    return found


# LIBERTY TEXT

def liberty_function(expression):
    return re.sub(r"\s+", "", expression).replace("&", "*").replace("|", "+")


def when(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state)


def describe(state):
    return " ".join(f"{pin}={int(value)}" for pin, value in state) or "no side input"

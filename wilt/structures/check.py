import re
from dataclasses import dataclass
from pathlib import Path

from wilt import catalogue
from wilt.characterise import CharacteriseError
from wilt.characterise.bench import read_ports
from wilt.logic.expression import evaluate, parse

ROOT = Path(__file__).resolve().parents[2]
FLIPFLOP = "wilt_dfrbp_1"
LEVELS = {"VDD": True, "VSS": False}
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", flags=re.IGNORECASE)


class StructureError(ValueError):
    pass


@dataclass(frozen=True)
class Placed:
    name: str
    cell: str
    nodes: dict         # port: node


@dataclass(frozen=True)
class Schematic:
    name: str
    ports: tuple
    instances: tuple


# READING

def read_schematic(path, name=None):
    """The first subcircuit of a structure netlist, its cells' ports read from its includes."""
    path = Path(path)
    if not path.is_file():
        raise StructureError(f"no structure netlist at {path}")
    lines = path.read_text().splitlines()
    includes = [ROOT / match.group(1) for match in map(INCLUDE.match, lines) if match]
    header = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if not header or (name and header[0][1] != name):
        raise StructureError(f"{path}: no subcircuit {name or ''}".rstrip())
    top, ports = header[0][1], tuple(header[0][2:])
    instances, inside = [], False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if line.lower().startswith(".subckt"):
            inside = words[1] == top
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and words and words[0][0] in "Xx":
            cell = words[-1]
            pins = _ports(cell, includes, path)
            if len(pins) != len(words) - 2:
                raise StructureError(f"{path}, line {number}: {len(words) - 2} nodes for {cell}'s "
                                     f"{len(pins)} ports")
            instances.append(Placed(words[0][1:], cell, dict(zip(pins, words[1:-1]))))
        elif inside and words and not words[0].startswith("*"):
            raise StructureError(f"{path}, line {number}: not an instance of a cell: {line.strip()}")
    if not instances:
        raise StructureError(f"{path}: {top} holds no instance")
    return Schematic(top, ports, tuple(instances))


def _ports(cell, includes, path):
    for include in includes:
        try:
            return read_ports(include, cell)
        except CharacteriseError:
            continue
    raise StructureError(f"{path}: no subcircuit of {cell} in its includes")


# RING

def _function(cell):
    try:
        entry = catalogue.entry(cell)
    except KeyError:
        return None
    return parse(entry.expression)


def _output(instance):
    return instance.nodes["Y"]


def ring_stages(schematic, held=None):
    """The loop's stages in order from the enable, as (instance, ring input, inverting).

    The enable is the gate with an input on a held port (EN high). Every
    other input of a stage must sit on a rail or a held port.
    """
    held = dict({"EN": True} if held is None else held)
    gates = [i for i in schematic.instances if _function(i.cell) is not None]
    enables = [i for i in gates if set(i.nodes.values()) & set(held)]
    if len(enables) != 1:
        raise StructureError(f"{schematic.name}: {len(enables)} gates on {', '.join(held)}, "
                             f"the loop needs one enable")
    levels = dict(LEVELS, **held)
    stages, instance, seen = [], enables[0], set()
    while instance.name not in seen:
        seen.add(instance.name)
        stages.append(instance)
        following = [g for g in gates if _output(instance) in
                     [node for pin, node in g.nodes.items() if pin != "Y" and pin not in LEVELS]]
        if len(following) != 1:
            raise StructureError(f"{schematic.name}: {_output(instance)} of {instance.name} drives "
                                 f"{len(following)} gates, the loop needs one")
        instance = following[0]
    if instance is not stages[0]:
        raise StructureError(f"{schematic.name}: the loop from {stages[0].name} closes at {instance.name}, "
                             f"not at the enable")
    found = []
    for index, stage in enumerate(stages):
        driver = _output(stages[index - 1])
        ring_pins = [pin for pin, node in stage.nodes.items() if node == driver and pin != "Y"]
        found.append((stage, ring_pins[0], _inverting(schematic, stage, ring_pins[0], levels)))
    return found


def _inverting(schematic, stage, ring_pin, levels):
    function = _function(stage.cell)
    values = {}
    for pin, node in stage.nodes.items():
        if pin in ("Y", ring_pin) or pin in LEVELS:
            continue
        if node not in levels:
            raise StructureError(f"{schematic.name}: side input {stage.name}.{pin} is on {node}, "
                                 f"not on a rail or a held port")
        values[pin] = levels[node]
    low = evaluate(function, dict(values, **{ring_pin: False}))
    high = evaluate(function, dict(values, **{ring_pin: True}))
    if low == high:
        raise StructureError(f"{schematic.name}: {stage.name}'s side inputs hold Y at {int(low)}, "
                             f"so {ring_pin} does not reach it")
    return high < low


def check_ring(schematic, held=None):
    """The loop's stages; an even number of inversions latches, and is refused."""
    stages = ring_stages(schematic, held)
    count = sum(inverting for _, _, inverting in stages)
    if count % 2 == 0:
        raise StructureError(f"{schematic.name}: {count} inversions around the loop of {len(stages)} "
                             f"stages; an even count latches instead of oscillating")
    return stages


# DIVIDER

def divider_chain(schematic):
    """The flip-flops in clock order, the first on a ring node."""
    flops = [i for i in schematic.instances if i.cell == FLIPFLOP]
    if not flops:
        raise StructureError(f"{schematic.name}: no {FLIPFLOP}")
    outputs = {flop.nodes["Q"]: flop for flop in flops}
    firsts = [flop for flop in flops if flop.nodes["CLK"] not in outputs]
    if len(firsts) != 1:
        raise StructureError(f"{schematic.name}: {len(firsts)} flip-flops clocked from outside the "
                             f"divider, it needs one")
    chain = [firsts[0]]
    while True:
        following = [f for f in flops if f.nodes["CLK"] == chain[-1].nodes["Q"]]
        if not following:
            break
        if len(following) > 1 or following[0] in chain:
            raise StructureError(f"{schematic.name}: {chain[-1].name}'s Q clocks "
                                 f"{', '.join(f.name for f in following)}")
        chain.append(following[0])
    if len(chain) != len(flops):
        left = sorted(f.name for f in flops if f not in chain)
        raise StructureError(f"{schematic.name}: {', '.join(left)} not in the divider's chain")
    return chain


def check_divider(schematic, reset="RESET_B", outputs=None):
    """Every stage toggles (D on its own Q_N), clears on the divider's reset and
    sits on the ring's supplies; named outputs hang on their stages' Q."""
    chain = divider_chain(schematic)
    gates = [i for i in schematic.instances if i.cell != FLIPFLOP]
    supplies = {(g.nodes.get("VDD"), g.nodes.get("VSS")) for g in gates}
    if len(supplies) != 1:
        raise StructureError(f"{schematic.name}: the ring's gates sit on {len(supplies)} pairs of supplies")
    vdd, vss = supplies.pop()
    for number, flop in enumerate(chain, 1):
        where = f"{schematic.name}: divider stage {number} ({flop.name})"
        if flop.nodes["D"] != flop.nodes["Q_N"]:
            raise StructureError(f"{where} has D on {flop.nodes['D']}, not on its own Q_N")
        if flop.nodes["RESET_B"] != reset:
            raise StructureError(f"{where} has RESET_B on {flop.nodes['RESET_B']}, not on {reset}")
        if (flop.nodes["VDD"], flop.nodes["VSS"]) != (vdd, vss):
            raise StructureError(f"{where} sits on {flop.nodes['VDD']} and {flop.nodes['VSS']}, "
                                 f"not on the ring's {vdd} and {vss}")
    for stage, name in (outputs or {}).items():
        if stage > len(chain) or chain[stage - 1].nodes["Q"] != name:
            raise StructureError(f"{schematic.name}: {name} is not the Q of divider stage {stage}")
    if reset not in schematic.ports:
        raise StructureError(f"{schematic.name}: {reset} is not a port")
    return chain

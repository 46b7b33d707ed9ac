import argparse
import random
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from wilt import catalogue  # noqa: E402
from wilt.checks import CheckError, one_macro  # noqa: E402

INSTANCES = 360
# flip-flops in the shift register, which a NAND of its last two stages feeds
REGISTER = 4
FANOUT = 4
FIRST_INPUTS = 16
# at least this many outputs leave the block; unloaded ones always do
OUTPUTS = 16
SEED = 1
# share of inputs that take a net nobody loads yet, which keeps the outputs few
UNLOADED_SHARE = 0.7
SUPPLIES = ("VDD", "VSS")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple


@dataclass
class Block:
    seed: int
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    instances: list = field(default_factory=list)     # (name, cell, {pin: net})


# CELLS

def read_cell(name, lef_folder):
    path = Path(lef_folder) / f"{name}.lef"
    if not path.is_file():
        raise NetlistError(f"catalogue cell {name} has no LEF at {path}")
    try:
        macro = one_macro(path)
    except CheckError as error:
        raise NetlistError(str(error)) from None
    if macro.name != name:
        raise NetlistError(f"{path} has no MACRO {name}")
    if macro.cell_class != "CORE":
        raise NetlistError(f"{name} is not a row cell (no CLASS CORE in {path})")
    inputs, outputs = [], []
    for pin in macro.pins.values():
        if pin.name in SUPPLIES:
            continue
        if pin.direction not in ("INPUT", "OUTPUT"):
            raise NetlistError(f"{name} pin {pin.name} has no INPUT or OUTPUT direction in {path}")
        (inputs if pin.direction == "INPUT" else outputs).append(pin.name)
    if not inputs or not outputs:
        raise NetlistError(f"{name} needs an input and an output, {path} gives {inputs} and {outputs}")
    return Cell(name, tuple(inputs), tuple(outputs))


def row_cells(lef_folder):
    return [read_cell(entry.name, lef_folder) for entry in catalogue.CELLS]


def register_cells(lef_folder):
    return [read_cell(entry.name, lef_folder) for entry in catalogue.STAGE_CELLS]


# NETLIST

def shift_register(block, loads, flipflop, feedback, length=REGISTER):
    """Flip-flops in a chain on their own clock and reset, the first fed by a NAND of the last two."""
    if length < 2:
        raise NetlistError(f"a shift register of {length} flip-flops has no last two stages")
    for pin in ("CLK", "D", "RESET_B", "Q", "Q_N"):
        if pin not in flipflop.inputs + flipflop.outputs:
            raise NetlistError(f"{flipflop.name} has no pin {pin}")
    block.inputs += ["clk", "reset_b"]
    first = len(block.instances)
    data = f"n_{first}_y"
    for stage in range(length):
        number = first + 1 + stage
        connections = {"CLK": "clk", "D": data, "RESET_B": "reset_b",
                       "Q": f"n_{number}_q", "Q_N": f"n_{number}_q_n"}
        block.instances.append((f"u_{number}", flipflop, connections))
        if stage:
            loads[data] += 1
        data = connections["Q"]
        loads[connections["Q"]] = 0
        loads[connections["Q_N"]] = 0
    last, before = f"n_{first + length}_q", f"n_{first + length - 1}_q"
    a, b = feedback.inputs[:2]
    block.instances.insert(first, (f"u_{first}", feedback, {a: last, b: before, feedback.outputs[0]: f"n_{first}_y"}))
    loads[last] += 1
    loads[before] += 1


def generate(cells, seed=SEED, instances=INSTANCES, fanout=FANOUT, register=None):
    """Acyclic apart from the shift register: every other input takes a primary input or an
    output of an earlier instance. register is (flip-flop, feedback gate)."""
    if instances < len(cells):
        raise NetlistError(f"{instances} instances cannot hold all {len(cells)} cells")
    random_ = random.Random(seed)
    block = Block(seed)
    loads = {}
    if register is not None:
        shift_register(block, loads, *register)

    def new_input():
        net = f"in_{sum(1 for name in block.inputs if name.startswith('in_'))}"
        block.inputs.append(net)
        loads[net] = 0
        return net

    for _ in range(FIRST_INPUTS):
        new_input()
    kinds = list(cells)
    random_.shuffle(kinds)
    kinds += [random_.choice(cells) for _ in range(instances - len(cells))]

    first = len(block.instances)
    for number, cell in enumerate(kinds, start=first):
        connections = {}
        for pin in cell.inputs:
            taken = set(connections.values())
            free = [net for net, count in loads.items() if count < fanout and net not in taken]
            unloaded = [net for net in free if loads[net] == 0]
            if unloaded and random_.random() < UNLOADED_SHARE:
                net = random_.choice(unloaded)
            elif free:
                net = random_.choice(free)
            else:
                net = new_input()
            loads[net] += 1
            connections[pin] = net
        for pin in cell.outputs:
            net = f"n_{number}_{pin.lower()}"
            connections[pin] = net
            loads[net] = 0
        block.instances.append((f"u_{number}", cell, connections))

    # unloaded outputs leave the block, and some loaded ones with them
    driven = [net for net in loads if net.startswith("n_")]
    leaving = [net for net in driven if loads[net] == 0]
    loaded = [net for net in driven if loads[net] > 0]
    leaving += random_.sample(loaded, max(0, min(len(loaded), OUTPUTS - len(leaving))))
    renamed = {net: f"out_{number}" for number, net in enumerate(sorted(leaving, key=driven.index))}
    block.outputs = list(renamed.values())
    block.inputs = [net for net in block.inputs if loads.get(net, 1) > 0]
    block.instances = [(name, cell, {pin: renamed.get(net, net) for pin, net in connections.items()})
                       for name, cell, connections in block.instances]
    return block


def write_verilog(block):
    ports = block.inputs + block.outputs
    wires = sorted({net for _, _, connections in block.instances for net in connections.values()}
                   - set(ports), key=lambda net: [int(part) if part.isdigit() else part
                                                  for part in re.split(r"(\d+)", net)])
    lines = [f"// generated by flow/block/netlist.py from the catalogue, seed {block.seed}; do not edit",
             f"module block ({', '.join(ports)});"]
    lines += [f"  input {net};" for net in block.inputs]
    lines += [f"  output {net};" for net in block.outputs]
    lines += [f"  wire {net};" for net in wires]
    for name, cell, connections in block.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in connections.items())
        lines.append(f"  {cell.name} {name} ({pins});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/block/netlist.py",
                                     description="structural netlist of every catalogue row cell")
    parser.add_argument("--lef", default=ROOT / "cells" / "lef", type=Path)
    parser.add_argument("--seed", default=SEED, type=int)
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        cells = row_cells(args.lef)
        feedback = next(cell for cell in cells if cell.name == "wilt_nand2_1")
        block = generate(cells, args.seed, register=(register_cells(args.lef)[0], feedback))
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(write_verilog(block))
    counts = {}
    for _, cell, _ in block.instances:
        counts[cell.name] = counts.get(cell.name, 0) + 1
    print(f"{args.out}: {len(block.instances)} instances, {len(block.inputs)} inputs, "
          f"{len(block.outputs)} outputs; " + ", ".join(f"{name} {count}" for name, count in counts.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

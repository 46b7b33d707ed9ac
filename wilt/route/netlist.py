from dataclasses import dataclass, field

from wilt.route import RouteError
from wilt.route.library import SUPPLIES

SIDES = ("left", "right")


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str


@dataclass(frozen=True)
class Port:
    name: str
    side: str = "left"


@dataclass
class Structure:
    """Rows of instances, left to right, with nets by terminal ("stage1.Q") and ports.

    A port is a net of the same name that leaves the structure at a channel's end.
    Every instance's VDD and VSS pins are on the structure's VDD and VSS, and
    ties hold inputs on a rail ({"stage2.B": "VDD"}). The rows numbered in
    back_rows run back from the right, so their cells are mirrored about
    their vertical axis and each output faces the next cell's input. The
    trunks of spaced nets keep the tracks beside them free, as a
    double-spacing rule does for a net with sharp edges.
    """
    name: str
    rows: list
    nets: dict
    ports: list = field(default_factory=list)
    ties: dict = field(default_factory=dict)
    back_rows: tuple = ()
    spaced: tuple = ()

    @property
    def instances(self):
        return [instance for row in self.rows for instance in row]

    @property
    def port_order(self):
        return [port.name for port in self.ports] + list(SUPPLIES)


def split_terminal(terminal):
    instance, dot, pin = terminal.partition(".")
    if not dot or not instance or not pin:
        raise RouteError(f"terminal '{terminal}' is not INSTANCE.PIN")
    return instance, pin


def check(structure, library):
    """Refuse what the router can't build, naming it; returns {terminal: net}."""
    instances = {}
    for instance in structure.instances:
        if instance.name in instances:
            raise RouteError(f"{structure.name}: instance {instance.name} appears twice")
        if instance.cell not in library:
            raise RouteError(f"{structure.name}: instance {instance.name} is a {instance.cell}, "
                             f"which is not in the library")
        instances[instance.name] = library[instance.cell]
    for row in structure.back_rows:
        if row not in range(len(structure.rows)):
            raise RouteError(f"{structure.name}: back row {row} is not one of its {len(structure.rows)} rows")
    for net in structure.spaced:
        if net not in structure.nets:
            raise RouteError(f"{structure.name}: spaced net {net} is not one of its nets")
    ports = {}
    for port in structure.ports:
        if port.side not in SIDES:
            raise RouteError(f"{structure.name}: port {port.name} on side '{port.side}', not one of {SIDES}")
        if port.name in SUPPLIES or port.name in ports:
            raise RouteError(f"{structure.name}: port {port.name} is listed twice or is a supply")
        if port.name not in structure.nets:
            raise RouteError(f"{structure.name}: port {port.name} is on no net")
        ports[port.name] = port
    # SPICE folds case, so y and Y would be one node in the schematic
    for names, kind in ((list(structure.nets), "nets"), ([i.name for i in structure.instances], "instances")):
        folded = {}
        for name in names:
            if name.lower() in folded and folded[name.lower()] != name:
                raise RouteError(f"{structure.name}: {kind} {folded[name.lower()]} and {name} differ only "
                                 f"in case, and SPICE reads them as one")
            folded[name.lower()] = name
    owner = {}
    for net, terminals in structure.nets.items():
        if net in SUPPLIES:
            raise RouteError(f"{structure.name}: net {net} is a supply; rails join every cell's {net}")
        for terminal in terminals:
            instance, pin = split_terminal(terminal)
            if instance not in instances:
                raise RouteError(f"{structure.name}: net {net} names {terminal}, and there is no "
                                 f"instance {instance}")
            cell = instances[instance]
            if pin not in cell.pins:
                raise RouteError(f"{structure.name}: net {net} names {terminal}, and {cell.name} "
                                 f"has no signal pin {pin}")
            if terminal in owner:
                raise RouteError(f"{structure.name}: {terminal} is on nets {owner[terminal]} and {net}")
            owner[terminal] = net
        count = len(set(terminals)) + (net in ports)
        if count < 2:
            raise RouteError(f"{structure.name}: net {net} has one pin ({', '.join(terminals) or net})")
    for terminal, supply in structure.ties.items():
        instance, pin = split_terminal(terminal)
        if supply not in SUPPLIES:
            raise RouteError(f"{structure.name}: {terminal} is tied to {supply}, not to one of {SUPPLIES}")
        if instance not in instances or pin not in instances[instance].pins:
            raise RouteError(f"{structure.name}: tie {terminal} names no pin of an instance")
        if instances[instance].pins[pin].direction != "INPUT":
            raise RouteError(f"{structure.name}: tie {terminal} is an output")
        if terminal in owner:
            raise RouteError(f"{structure.name}: {terminal} is tied to {supply} and on net {owner[terminal]}")
    for name, cell in instances.items():
        for pin, found in cell.pins.items():
            terminal = f"{name}.{pin}"
            if found.direction == "INPUT" and terminal not in owner and terminal not in structure.ties:
                raise RouteError(f"{structure.name}: input {terminal} is on no net")
    return owner


# VIEWS

def _node(structure, owner, instance, pin):
    if pin in SUPPLIES:
        return pin
    terminal = f"{instance}.{pin}"
    return structure.ties.get(terminal) or owner.get(terminal, f"{instance}_{pin}")


def write_spice(structure, library, includes=()):
    """The structure netlist around the cells' own subcircuits; the schematic for LVS."""
    owner = check(structure, library)
    lines = ["* generated by wilt.structures from the structure netlist; do not edit"]
    lines += [f".include {path}" for path in includes]
    lines.append(f".subckt {structure.name} {' '.join(structure.port_order)}")
    for instance in structure.instances:
        cell = library[instance.cell]
        nodes = " ".join(_node(structure, owner, instance.name, port) for port in cell.ports)
        lines.append(f"X{instance.name} {nodes} {cell.name}")
    lines += [".ends", ""]
    return "\n".join(lines)


def port_directions(structure, library):
    """A port is an output where it meets a cell's output, else an input."""
    cells = {instance.name: library[instance.cell] for instance in structure.instances}
    directions = {}
    for port in structure.ports:
        kinds = {cells[instance].pins[pin].direction
                 for instance, pin in map(split_terminal, structure.nets[port.name])}
        directions[port.name] = "output" if "OUTPUT" in kinds else "input"
    return directions


def _verilog_node(structure, owner, terminal):
    if terminal in structure.ties:
        return "1'b1" if structure.ties[terminal] == "VDD" else "1'b0"
    return owner.get(terminal, "")


def write_verilog(structure, library, summary):
    owner = check(structure, library)
    directions = port_directions(structure, library)
    signal_ports = [port.name for port in structure.ports]
    lines = [f"// {summary}",
             "// generated by wilt.structures from the structure netlist; do not edit",
             f"module {structure.name} ({', '.join(signal_ports)});"]
    lines += [f"  {directions[name]} {name};" for name in signal_ports]
    inner = [net for net in structure.nets if net not in signal_ports]
    lines += [f"  wire {net};" for net in inner]
    for instance in structure.instances:
        cell = library[instance.cell]
        connections = ", ".join(f".{pin}({_verilog_node(structure, owner, f'{instance.name}.{pin}')})"
                                for pin in cell.ports if pin not in SUPPLIES)
        lines.append(f"  {cell.name} {instance.name} ({connections});")
    lines += ["endmodule", ""]
    return "\n".join(lines)

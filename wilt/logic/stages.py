from dataclasses import dataclass, field

from wilt.logic.expression import parse_expression
from wilt.logic.network import Leaf, Series, dual, join, wire
from wilt.logic.sizing import Device, fold, size
from wilt.tech import RAILS

KINDS = ("static", "clocked", "transmission")
# clock pins of a clocked stage: the nMOS one enables with a high level, the pMOS one with a low
CLOCK_N, CLOCK_P = "K", "KB"


class StageError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    """One gate of a multi-stage cell.

    nets maps the stage's pins to the cell's nets, Y being its output. A
    transmission stage joins A and Y. clock holds the gate nets of the
    clocked or pass devices, nMOS first.
    """
    name: str
    kind: str
    expression: str
    nets: dict
    clock: tuple = ()


@dataclass(frozen=True)
class StageCell:
    name: str
    inputs: tuple
    outputs: tuple
    stages: tuple
    r: float
    drive: float = 1.0
    devices: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)      # stage name to its devices


# CHECKS

def drivers(stages):
    found = {}
    for stage in stages:
        found.setdefault(stage.nets["Y"], []).append(stage)
    return found


def reads(stage):
    if stage.kind == "transmission":
        return [stage.nets["A"], *stage.clock]
    return [net for pin, net in stage.nets.items() if pin != "Y"] + list(stage.clock)


def check_stages(name, inputs, outputs, stages):
    """Refuse a stage list with an undriven net, a fight or an unread output."""
    for stage in stages:
        if stage.kind not in KINDS:
            raise StageError(f"{name} stage {stage.name}: kind {stage.kind!r} is not one of {KINDS}")
        if "Y" not in stage.nets:
            raise StageError(f"{name} stage {stage.name} has no output Y")
        if (len(stage.clock) == 2) != (stage.kind != "static"):
            raise StageError(f"{name} stage {stage.name}: a {stage.kind} stage takes "
                             f"{'two clock nets' if stage.kind != 'static' else 'no clock'}")
    driven = drivers(stages)
    for net, found in driven.items():
        static = [stage.name for stage in found if stage.kind == "static"]
        if static and len(found) > 1:
            raise StageError(f"{name}: net {net} is driven by {len(found)} stages "
                             f"({', '.join(stage.name for stage in found)}), "
                             f"and static {', '.join(static)} would fight the others")
        if net in inputs:
            raise StageError(f"{name}: input {net} is driven by stage {found[0].name}")
    for stage in stages:
        for net in reads(stage):
            if net not in driven and net not in inputs:
                raise StageError(f"{name}: net {net}, read by stage {stage.name}, is not driven")
    read = {net for stage in stages for net in reads(stage)}
    for net in outputs:
        if net not in driven:
            raise StageError(f"{name}: output {net} is not driven")
    for net in driven:
        if net not in read and net not in outputs:
            raise StageError(f"{name}: net {net} drives nothing")


# NETWORKS

def stage_devices(stage, r, drive, wn, band_n, band_p):
    """Sized, folded devices of one stage on the cell's nets."""
    def net_of(pin):
        if pin in RAILS.values():
            return pin
        return stage.nets.get(pin, pin)

    if stage.kind == "transmission":
        devices = []
        for kind, gate, units, band in (("nmos", stage.clock[0], drive, band_n),
                                        ("pmos", stage.clock[1], r * drive, band_p)):
            name = f"M{kind[0].upper()}_{stage.name}"
            fingers, finger_width, width = fold(name, units * wn, band)
            devices.append(Device(name, kind, gate, stage.nets["Y"], stage.nets["A"], units,
                                  width, fingers, finger_width))
        return devices

    pins = [pin for pin in stage.nets if pin != "Y"]
    _, pdn = parse_expression(stage.expression, pins)
    pun = dual(pdn)
    gates = {pin: stage.nets[pin] for pin in pins}
    if stage.kind == "clocked":
        # the clock devices sit next to the output
        pdn = join(Series, [Leaf(CLOCK_N), pdn])
        pun = join(Series, [Leaf(CLOCK_P), pun])
        gates.update({CLOCK_N: stage.clock[0], CLOCK_P: stage.clock[1]})
    devices, internal = [], []
    for kind, tree, unit, band in (("nmos", pdn, 1.0, band_n), ("pmos", pun, r, band_p)):
        units = size(tree, unit * drive)
        for pin, upper, lower in wire(tree, "Y", RAILS[kind], f"{stage.name}_{kind[0]}", internal):
            name = f"M{kind[0].upper()}_{stage.name}_{pin}"
            fingers, finger_width, width = fold(name, units[pin] * wn, band)
            devices.append(Device(name, kind, gates[pin], net_of(upper), net_of(lower), units[pin],
                                  width, fingers, finger_width))
    return devices


def compile_stages(name, inputs, outputs, stages, r, drive=1.0, wn=0.74, band_n=0.85, band_p=1.16):
    check_stages(name, inputs, outputs, stages)
    devices, groups = [], {}
    for stage in stages:
        found = stage_devices(stage, r, drive, wn, band_n, band_p)
        groups[stage.name] = found
        devices += found
    return StageCell(name, tuple(inputs), tuple(outputs), tuple(stages), r, drive, devices, groups)

import math
import re
from dataclasses import dataclass
from pathlib import Path

from wilt import tech
from wilt.characterise import CharacteriseError
from wilt.characterise.arcs import OUTPUT, describe
from wilt.characterise.corners import Corner
from wilt.ngspice import SimulationError, parse_times

SUPPLIES = ("VDD", "VSS")

# thresholds of the kit's Liberty
DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# A window holds one input edge and the output's settling. The output must end
# within SETTLED of its rail; the drive resistance is a generous estimate at
# drive 1 and the first corner, scaled like the slews.
SETTLED = 0.01
DRIVE_RESISTANCE = 6e3
SETTLING_CONSTANTS = 5
INNER_CAPACITANCE = 5e-15
LEAD_TIME = 0.1e-9
# 400 steps keep delays and slews within 0.3 % or 0.1 ps of a run with 0.2 ps steps
STEPS_PER_WINDOW = 400


def models_path():
    path = tech.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not path.is_file():
        raise CharacteriseError(f"no model file at {path}")
    return path


# OUTPUT EDGES
# The step of a table run is set before the run, and every output edge must
# then hold EDGE_STEPS timepoints between its 20 % and 80 % crossings. Where
# the step is too coarse for that, the run is repeated with breakpoints
# (marks) across the edge. A coarse run overestimates a slew up to threefold,
# so the marks go MARK_SHARE of the slew it measured apart.
EDGE_STEPS = 3
MARK_SHARE = 1 / 9
MARK_REACH = 1.0
TABLE_PASSES = 3


def coarse_edges(edges, step, marks=()):
    """Names of the edges, each (20 % time, 80 % time), that the step and marks sample too coarsely."""
    found = []
    for name, (start, end) in edges.items():
        low, high = min(start, end), max(start, end)
        need = (high - low) / EDGE_STEPS
        if step <= need:
            continue
        inside = [mark for mark in marks if low - need <= mark <= high + need]
        covered = (len(inside) >= 2 and inside[0] <= low and inside[-1] >= high
                   and all(b - a <= need for a, b in zip(inside, inside[1:])))
        if not covered:
            found.append(name)
    return found


def edge_marks(edges):
    """Breakpoints across each edge, MARK_SHARE of its slew apart, from MARK_REACH slews before it to as far after."""
    marks = set()
    for start, end in edges.values():
        low, high = min(start, end), max(start, end)
        slew = high - low
        if not slew > 0:
            raise CharacteriseError(f"an output edge from {start:g} s to {end:g} s has no slew")
        pitch = slew * MARK_SHARE
        first = low - MARK_REACH * slew
        count = int(math.ceil((high + MARK_REACH * slew - first) / pitch))
        marks.update(round(first + k * pitch, 15) for k in range(count + 1))
    return tuple(sorted(mark for mark in marks if mark > 0))


def sampled_run(simulate, deck_of, slews, step, what):
    """Output of a table run whose output edges are sampled finely enough.

    deck_of(marks) writes the deck; slews names its trig-targ slew measures.
    """
    marks = ()
    for _ in range(TABLE_PASSES):
        output = simulate(deck_of(marks))
        try:
            edges = parse_times(output, slews)
        except SimulationError as error:
            raise CharacteriseError(f"{what}: {error}") from None
        coarse = coarse_edges(edges, step, marks)
        if not coarse:
            return output
        marks = edge_marks(edges)
    raise CharacteriseError(f"{what}: {', '.join(coarse)} still under {EDGE_STEPS} steps "
                            f"after {TABLE_PASSES} runs")


def marks_source(marks):
    return f"vmarks marks 0 pwl(0 0{''.join(f' {mark!r} 0' for mark in marks)})"


# NETLIST

def read_ports(netlist, cell):
    """Port order of the cell's subcircuit in an extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"{cell}: no extracted netlist at {path} (run signoff extract)")
    text = path.read_text(errors="replace")
    # ports end with their line; Magic writes no continuation lines
    found = re.findall(rf"^\.subckt[ \t]+{re.escape(cell)}((?:[ \t]+[^\s=]+)*)[ \t]*$", text,
                       flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise CharacteriseError(f"{cell}: {path} holds {len(found)} subcircuits named {cell}, "
                                f"expected one")
    if not re.search(r"^\.ends\b", text, flags=re.MULTILINE | re.IGNORECASE):
        raise CharacteriseError(f"{cell}: {path} has no .ends")
    return tuple(found[0].split())


def check_ports(cell, ports, inputs):
    expected = set(inputs) | {OUTPUT, *SUPPLIES}
    if set(ports) != expected or len(ports) != len(expected):
        raise CharacteriseError(f"{cell}: netlist ports {' '.join(ports)} differ from the cell's "
                                f"{' '.join(sorted(expected))}")


# ARC POINT

@dataclass(frozen=True)
class Point:
    cell: str
    netlist: str
    ports: tuple
    corner: Corner
    pin: str
    sense: str
    state: tuple
    slew: float         # ns, 20 % to 80 %
    load: float         # pF
    index: tuple
    scale: float
    drive: float

    def name(self):
        i, j = self.index
        return (f"{self.cell} {self.pin}->{OUTPUT} ({describe(self.state)}) at {self.corner.name}, "
                f"slew {i} ({self.slew:g} ns), load {j} ({self.load:g} pF)")


def edges(sense):
    """Output edges after the input's rise and after its fall."""
    return ("fall", "rise") if sense == "negative_unate" else ("rise", "fall")


# Each input edge drives its own instance from that instance's operating
# point. The inner nodes of a stack leak to rest over nanoseconds, so an edge
# a window after the opposite one starts with them still charged and runs
# fast.
INSTANCES = {"up": "rise", "down": "fall"}   # instance: its input edge


def schedule(point):
    ramp = point.slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    resistance = DRIVE_RESISTANCE * point.scale / point.drive
    settle = SETTLING_CONSTANTS * resistance * (point.load * 1e-12 + INNER_CAPACITANCE)
    window = 2 * ramp + settle + LEAD_TIME * point.scale
    start = LEAD_TIME * point.scale
    step = window / STEPS_PER_WINDOW
    # the run goes two steps past the window, so that its end is a timepoint
    return dict(ramp=ramp, window=window, start=start, end=start + window,
                stop=start + window + 2 * step, step=step)


def arc_deck(point, models, marks=()):
    vdd = point.corner.vdd
    times = schedule(point)
    ramp, start, end = times["ramp"], times["start"], times["end"]
    sides = dict(point.state)
    outputs = dict(zip(INSTANCES, edges(point.sense)))
    half, low, high = DELAY_SHARE * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd

    def net(instance, port):
        return port if port in sides or port == "VSS" else f"{instance}_{port}"

    lines = [
        f"* {point.name()}",
        f".lib {models} mos_{point.corner.process}",
        f".temp {point.corner.temp!r}",
        f".include {point.netlist}",
        "",
        "* SUPPLIES AND INPUTS",
        "vss VSS 0 0",
    ]
    lines += [f"vside_{pin} {pin} 0 {vdd if value else 0.0!r}" for pin, value in sides.items()]
    for instance, edge in INSTANCES.items():
        before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        lines += [f"vdd_{instance} {instance}_VDD 0 {vdd!r}",
                  f"vin_{instance} {instance}_{point.pin} 0 pwl(0 {before!r} {start!r} {before!r} "
                  f"{start + ramp!r} {after!r})",
                  f"cload_{instance} {instance}_{OUTPUT} 0 {point.load!r}p",
                  f"x{instance} {' '.join(net(instance, port) for port in point.ports)} {point.cell}"]
    lines += [marks_source(marks),
              "",
              "* EDGES",
              ".control",
              "set num_threads=1",
              f"tran {times['step']!r} {times['stop']!r} 0 {times['step']!r}"]
    for instance, edge in INSTANCES.items():
        output, out_edge = f"{instance}_{OUTPUT}", outputs[instance]
        first, last = (low, high) if out_edge == "rise" else (high, low)
        lines += [f"meas tran delay_{instance} trig v({instance}_{point.pin}) val={half!r} {edge}=1 "
                  f"targ v({output}) val={half!r} {out_edge}=1",
                  f"meas tran slew_{instance} trig v({output}) val={first!r} {out_edge}=1 "
                  f"targ v({output}) val={last!r} {out_edge}=1",
                  f"meas tran charge_{instance} integ i(vin_{instance}) from={start!r} to={end!r}",
                  f"meas tran supply_{instance} integ i(vdd_{instance}) from={start!r} to={end!r}",
                  f"meas tran out_{instance} find v({output}) at={end!r}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


ARC_SLEWS = ("slew_up", "slew_down")
ARC_VALUES = ("delay_up", "delay_down", "slew_up", "slew_down", "charge_up", "charge_down",
              "supply_up", "supply_down", "out_up", "out_down")


def arc_figures(point, values, leakage):
    """Delays, slews, energies and input capacitance of both output edges, in s, J and F.

    Keys name the output edge (cell_rise, rise_transition, rise_energy) or the
    input edge (input_rise_capacitance). leakage
    holds the supply current with the pin low and with it high, from the
    leakage run; the transient's own supply current is too noisy between edges.
    """
    vdd = point.corner.vdd
    times = schedule(point)
    window, load = times["window"], point.load * 1e-12
    out_up, out_down = edges(point.sense)
    low, high = leakage
    figures = {}
    for input_edge, out_edge, before, after, sign in (("up", out_up, low, high, 1),
                                                      ("down", out_down, high, low, -1)):
        rail = vdd if out_edge == "rise" else 0.0
        level = values[f"out_{input_edge}"]
        if abs(level - rail) > SETTLED * vdd:
            raise CharacteriseError(f"{point.name()}: output at {level:.4g} V at the end of the "
                                    f"{window * 1e9:.3g} ns window, not within {SETTLED:.0%} "
                                    f"of {rail:g} V")
        delay = values[f"delay_{input_edge}"]
        slew = values[f"slew_{input_edge}"]
        if not slew > 0:
            raise CharacteriseError(f"{point.name()}: output {out_edge} slew {slew:g} s is not positive")
        charge = values[f"charge_{input_edge}"]
        capacitance = -sign * charge / vdd
        if not capacitance > 0:
            raise CharacteriseError(f"{point.name()}: input charge {charge:g} C on the input's "
                                    f"{'rise' if sign > 0 else 'fall'} has the wrong sign")
        # leakage of the state before the output's 50 % crossing, then of the state after
        switched = times["ramp"] / 2 + delay
        leaked = before * switched + after * (window - switched)
        energy = vdd * (-values[f"supply_{input_edge}"] - leaked)
        if out_edge == "rise":
            energy -= load * vdd ** 2
        figures[f"cell_{out_edge}"] = delay
        figures[f"{out_edge}_transition"] = slew
        figures[f"{out_edge}_energy"] = energy
        figures[f"input_{'rise' if sign > 0 else 'fall'}_capacitance"] = capacitance
    return figures


# LEAKAGE

def leakage_deck(cell, netlist, ports, corner, states, models):
    """One instance a state, each with its own supply and its own sources for high inputs,
    so that the gate current of a high input counts as leakage too."""
    lines = [f"* {cell} leakage in every input state at {corner.name}",
             f".lib {models} mos_{corner.process}",
             f".temp {corner.temp!r}",
             f".include {netlist}",
             "",
             "vlow low 0 0",
             "vss VSS 0 0"]
    for number, state in enumerate(states):
        nodes = {pin: f"high{number}" if value else "low" for pin, value in state}
        nodes.update({OUTPUT: f"out{number}", "VDD": f"supply{number}", "VSS": "VSS"})
        lines += [f"vdd{number} supply{number} 0 {corner.vdd!r}",
                  f"vhigh{number} high{number} 0 {corner.vdd!r}",
                  f"x{number} {' '.join(nodes[port] for port in ports)} {cell}"]
    lines += ["", ".control", "set num_threads=1", "op"]
    for number in range(len(states)):
        lines += [f"let supply{number} = -i(vdd{number})", f"let inputs{number} = -i(vhigh{number})",
                  f"print supply{number}", f"print inputs{number}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)

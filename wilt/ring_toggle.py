import argparse
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from wilt import catalogue, divider, tech
from wilt.characterise import CharacteriseError
from wilt.characterise.bench import models_path, read_ports
from wilt.characterise.corners import Corner
from wilt.flipflop import ROOT, BenchError, period_at
from wilt.ngspice import SimulationError, parse_values, run_deck
from wilt.structures.check import StructureError, read_schematic

RING = "ring_central"
STRUCTURE = ROOT / "build" / "structures" / "spice" / f"{RING}.spice"
EXTRACTED = ROOT / "build" / "extracted"
TABLE = ROOT / "benches" / "ring_toggle_limits.toml"
COMMAND = "python -m wilt.ring_toggle"
# the study's supplies, and the die's lowest from the sharp-edge table
SUPPLIES = tuple(vdd for vdd in divider.SUPPLIES if vdd != 0.2)
JOBS = 6
FIRST_DIVIDER = "divider1"
# ring stages between the clock source and the tap
DRIVING_STAGES = 3
GATES = {entry.name for entry in catalogue.CELLS}
GATE_OUTPUT = "Y"
CLOCK, _, RESET = catalogue.DFRBP.inputs
Q, Q_N = catalogue.DFRBP.outputs
# one tap edge more than the divider bench's clock, since Q is sampled at an edge
EDGES = divider.PERIODS + 1
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", flags=re.IGNORECASE)


# WIRE CAPACITANCE

def wire_capacitances(netlist, nets):
    """{net: farads} of a flat extracted netlist, each the sum of every capacitor with one terminal on the net.

    Coupling capacitors count as grounded. Net names compare without case, as
    in SPICE.
    """
    path = Path(netlist)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"no extracted netlist at {path}") from None
    wanted = {net.lower(): net for net in nets}
    sums = {}
    capacitor = False
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and capacitor:
            raise BenchError(f"{path}, line {number}: a capacitor continues on a second line")
        if not line.strip() or line.startswith("+"):
            continue
        capacitor = line.lstrip()[0] in "Cc"
        if not capacitor:
            continue
        match = CAPACITOR.match(line.strip())
        try:
            value = float(match.group(3)) if match else math.nan
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value >= 0):
            raise BenchError(f"{path}, line {number}: not a capacitor between two nodes with a value "
                             f"in farads: {line.strip()!r}")
        first, second = match.group(1).lower(), match.group(2).lower()
        if first == second:
            continue
        for node in (first, second):
            if node in wanted:
                sums[node] = sums.get(node, 0.0) + value
    missing = [net for key, net in wanted.items() if key not in sums]
    if missing:
        raise BenchError(f"{path}: no capacitor on {', '.join(missing)}")
    return {net: sums[key] for key, net in wanted.items()}


# TAP CIRCUIT

@dataclass(frozen=True)
class Part:
    name: str
    cell: str
    pins: dict


@dataclass(frozen=True)
class TapCircuit:
    """The ring's instances around its first divider stage's clock."""
    source: str         # the net the clock source drives
    reset: str
    stages: tuple       # the driving stages, source first
    beside: tuple       # the tap's other loads
    after: tuple        # the loads of their outputs
    divider: Part
    following: Part     # the divider stage that Q clocks

    @property
    def tap(self):
        return self.divider.pins[CLOCK]

    @property
    def output(self):
        return self.divider.pins[Q]

    @property
    def parts(self):
        return self.stages + self.beside + self.after + (self.divider, self.following)

    @property
    def wires(self):
        """Nets with their wire capacitance, the driving stages' and tap loads' outputs and both Qs."""
        return tuple(part.pins[GATE_OUTPUT] for part in self.stages + self.beside) + (
            self.output, self.following.pins[Q])

    @property
    def inverted(self):
        # every catalogue gate inverts with its side inputs at their non-controlling level
        return len(self.stages) % 2 == 1


def read_structure(path):
    """{instance: Part} of a structure schematic, pins named from the cells' included subcircuits."""
    try:
        schematic = read_schematic(path)
    except StructureError as error:
        raise BenchError(str(error)) from None
    return {i.name: Part(i.name, i.cell, dict(i.nodes)) for i in schematic.instances}


def outputs(part):
    return (GATE_OUTPUT,) if part.cell in GATES else (Q, Q_N)


def inputs(part):
    return [pin for pin in part.pins if pin not in outputs(part) and pin not in tech.SUPPLIES]


def tap_circuit(parts, flipflop=FIRST_DIVIDER, driving=DRIVING_STAGES):
    """The first divider stage with the ring's instances around it, connected as in the ring.

    They are the driving stages back from its clock, the tap's other loads and
    theirs, and the next divider stage on Q.
    """
    def driver(net):
        found = [part for part in parts.values() if net in (part.pins.get(pin) for pin in outputs(part))]
        if len(found) != 1:
            raise BenchError(f"net {net} has {len(found)} drivers, expected one")
        return found[0]

    def loads(net):
        return [part for part in parts.values() if any(part.pins[pin] == net for pin in inputs(part))]

    if flipflop not in parts:
        raise BenchError(f"the structure has no {flipflop}")
    first = parts[flipflop]
    tap = net = first.pins[CLOCK]
    stages = []
    for _ in range(driving):
        stage = driver(net)
        signal = [pin for pin in inputs(stage) if stage.pins[pin] not in tech.SUPPLIES]
        if stage.cell not in GATES or len(signal) != 1:
            raise BenchError(f"{stage.name} ({stage.cell}) ahead of the tap is not a gate with one "
                             f"input off the rails")
        stages.insert(0, stage)
        net = stage.pins[signal[0]]
    beside = [part for part in loads(tap) if part is not first]
    if not all(part.cell in GATES for part in beside):
        raise BenchError(f"the tap {tap} drives more than gates and {flipflop}")
    after = [load for part in beside for load in loads(part.pins[GATE_OUTPUT])]
    following = loads(first.pins[Q])
    if [(part.cell, part.pins[CLOCK]) for part in following] != [(first.cell, first.pins[Q])]:
        raise BenchError(f"{flipflop}'s Q {first.pins[Q]} does not clock exactly one more divider stage")
    if following[0].pins[RESET] != first.pins[RESET]:
        raise BenchError(f"{flipflop} and {following[0].name} are reset from different nets")
    circuit = TapCircuit(net, first.pins[RESET], tuple(stages), tuple(beside), tuple(after), first,
                         following[0])
    driven = {circuit.source, circuit.reset, *tech.SUPPLIES}
    driven.update(part.pins[pin] for part in circuit.parts for pin in outputs(part))
    floating = sorted({part.pins[pin] for part in circuit.parts for pin in inputs(part)} - driven)
    if floating:
        raise BenchError(f"inputs around the tap on {', '.join(floating)}, which nothing in the bench "
                         f"drives")
    return circuit


# BENCH

def ring_deck(circuit, cells, wires, corner, period, models):
    """The first divider clocked through the ring's own stages, sampled at the tap's rising edges.

    cells maps each cell to its extracted netlist and wires each net to its
    capacitance. Reset is released with the tap low, then EDGES tap edges
    follow, and Q is sampled at the tap's rising VDD/2 crossings from the
    second on, just before that edge's clock-to-Q.
    """
    vdd, edge = corner.vdd, divider.EDGE_SHARE * period
    rest, active = (vdd, 0.0) if circuit.inverted else (0.0, vdd)
    clock = [(0.0, rest)]
    for k in range(EDGES):
        start = (2 + k) * period
        clock += [(start, rest), (start + edge, active), (start + period / 2, active),
                  (start + period / 2 + edge, rest)]
    release = 1.25 * period
    reset = [(0.0, 0.0), (release, 0.0), (release + edge, vdd)]
    # a period after the last edge, which reaches the tap late by the stages' delay
    stop = (3 + EDGES) * period
    half = vdd / 2
    lines = [f"* {circuit.divider.cell} clocked through {', '.join(s.name for s in circuit.stages)} "
             f"at {corner.name}, clock period {period:.4g} s",
             f".lib {models} mos_{corner.process}",
             f".temp {corner.temp!r}"]
    lines += [f".include {cells[cell]}" for cell in sorted({part.cell for part in circuit.parts})]
    lines += [f"vdd VDD 0 {vdd!r}",
              "vss VSS 0 0",
              f"vclock {circuit.source} 0 pwl(" + " ".join(f"{t!r} {v!r}" for t, v in clock) + ")",
              f"vreset {circuit.reset} 0 pwl(" + " ".join(f"{t!r} {v!r}" for t, v in reset) + ")"]
    for part in circuit.parts:
        ports = read_ports(cells[part.cell], part.cell)
        if sorted(ports) != sorted(part.pins):
            raise BenchError(f"{part.name}: {cells[part.cell]} has pins {' '.join(ports)}, the structure "
                             f"{' '.join(part.pins)}")
        lines.append(f"x{part.name} {' '.join(part.pins[port] for port in ports)} {part.cell}")
    lines += [f"c{net} {net} 0 {wires[net]!r}" for net in circuit.wires]
    lines += [".control",
              "set num_threads=1",
              # as in the divider bench
              "option method=gear abstol=1e-16 chgtol=1e-18",
              f"tran {period / divider.STEPS_PER_PERIOD!r} {stop!r} 0 {period / divider.STEPS_PER_PERIOD!r}"]
    for k in range(divider.PERIODS):
        lines.append(f"meas tran sample{k} find v({circuit.output}) when v({circuit.tap})={half!r} "
                     f"rise={k + 2}")
    lines += [f"meas tran tap_last when v({circuit.tap})={half!r} rise={EDGES}",
              f"meas tran tap_slew trig v({circuit.tap}) val={SLEW_LOW * vdd!r} rise={EDGES} "
              f"targ v({circuit.tap}) val={SLEW_HIGH * vdd!r} rise={EDGES}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def optional_value(output, name):
    """A measure's value, or None where ngspice reports the measure failed."""
    if not re.search(rf"^\s*{re.escape(name)}\s*=", output, flags=re.MULTILINE):
        return None
    return parse_values(output, [name])[name]


def ring_run(circuit, cells, wires, corner, period, workdir):
    """(Q samples, the tap's 20-80 % rise time in s), with no samples where the tap missed an edge."""
    deck = ring_deck(circuit, cells, wires, corner, period, models_path())
    names = [f"sample{k}" for k in range(divider.PERIODS)]
    try:
        output = run_deck(deck, workdir)
        # the stages swallow a clock pulse that is too short for them
        if optional_value(output, "tap_last") is None:
            return None, None
        values = parse_values(output, names)
        return [values[name] for name in names], optional_value(output, "tap_slew")
    except SimulationError as error:
        raise BenchError(f"{circuit.tap} dividing at {corner.name}, period {period:.4g} s: {error}") from None


def ring_limit(circuit, cells, wires, corner, workdir, slow=None):
    """((passing, failing) clock periods, the tap's rise time at passing), None where it fails even at slow."""
    workdir = Path(workdir)
    slow = slow or divider.SLOWER * period_at(corner, workdir / "scale")
    slews = {}

    def divides_at(period):
        samples, slews[period] = ring_run(circuit, cells, wires, corner, period, workdir)
        return samples is not None and divider.samples_divide(samples, corner.vdd)

    found = divider.search_limit(divides_at, slow, f"{circuit.divider.name} clocked from {circuit.tap} "
                                                   f"at {corner.name}")
    return None if found is None else (found, slews[found[0]])


# STUDY

def _ring_job(circuit, cells, wires, process, vdd, workdir):
    corner = Corner(f"{process}_{vdd:g}V", process, vdd, divider.TEMPERATURE)
    return ring_limit(circuit, cells, wires, corner, Path(workdir) / f"ring_{process}_{vdd:g}")


def study(circuit, cells, wires, points, workdir, jobs=JOBS):
    """{(process, vdd): ring_limit's result}, the lowest supplies first since they run longest."""
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for process, vdd in sorted(points, key=lambda point: (point[1], divider.PROCESSES.index(point[0]))):
            futures[process, vdd] = pool.submit(_ring_job, circuit, cells, wires, process, vdd, workdir)
            futures[process, vdd].add_done_callback(
                divider.announce(f"ring toggle limit at {process} and {vdd:g} V", describe))
        return {point: future.result() for point, future in futures.items()}


def describe(result):
    if result is None:
        return divider.describe_limit(None)
    found, slew = result
    return f"{divider.describe_limit(found)}, tap edge {in_ns(slew, '.3g')} ns"


def in_ns(seconds, form):
    return "-" if seconds is None else format(seconds * 1e9, form)


def points_of(lowest):
    supplies = SUPPLIES + (() if lowest in SUPPLIES else (lowest,))
    return [(process, vdd) for vdd in supplies for process in divider.PROCESSES]


# REPORT

def named(parts):
    return " and ".join(f"{part.name} ({part.cell})" for part in parts)


def report(circuit, results, sharp, wires, lowest):
    first, *rest = circuit.stages
    lines = [f"{circuit.divider.cell} as {circuit.divider.name} of {RING}, {divider.TEMPERATURE:g} C. A PWL "
             f"clock with a {divider.EDGE_SHARE:.0%} edge drives {circuit.source}, the input of "
             f"{named([first])}, and reaches {circuit.divider.name}'s CLK on the tap {circuit.tap} through "
             f"{named(rest)}. The tap also drives {named(circuit.beside)}, whose output drives "
             f"{named(circuit.after)}. Q ({circuit.output}) clocks {circuit.following.name}, a second "
             f"{circuit.following.cell} with D on its Q_N.",
             "",
             "All cells are extracted. Each net below carries a grounded capacitor, the sum of every "
             "capacitor on that net in the extracted ring, coupling included. Those sums also hold the "
             "pins' own geometry, which the extracted cells carry too, so the wire loads err on the heavy "
             "side.",
             "",
             f"{'net':8s}  {'wire fF':>8s}"]
    lines += [f"{net:8s}  {wires[net] * 1e15:8.3g}" for net in circuit.wires]
    lines += ["",
              f"The ring column is the shortest clock period that still divides by two (passing end of "
              f"{divider.TOGGLE_STEPS} log-bisection steps), and the tap column the tap's {SLEW_LOW:.0%} to "
              f"{SLEW_HIGH:.0%} rise time at that period. The sharp column is the divider bench of "
              f"benches/toggle_limits.toml, with a {divider.EDGE_SHARE:.0%} edge on CLK and Q unloaded. "
              f"The ring bench samples Q at the tap's 50% crossing, the sharp bench "
              f"{2.5 * divider.EDGE_SHARE:.0%} of the period before its edge's middle, so where Q's settling "
              f"sets the limit the ring bench gains up to that share.",
              "",
              f"{'supply V':>8s}  {'corner':6s}  {'ring ns':>10s}  {'tap ns':>8s}  {'sharp ns':>10s}  "
              f"{'ratio':>6s}"]
    for process, vdd in sorted(results, key=lambda key: (-key[1], divider.PROCESSES.index(key[0]))):
        found, slew = results[process, vdd] or (None, None)
        reference = sharp.get((process, round(vdd, 4)))
        ring = "fails" if found is None else in_ns(found[0], ".4g")
        ratio = "-" if found is None or reference is None else f"{found[0] / reference:.3f}"
        note = "  die's lowest" if vdd == lowest else ""
        lines.append(f"{vdd:8g}  {process:6s}  {ring:>10s}  {in_ns(slew, '.3g'):>8s}  "
                     f"{in_ns(reference, '.4g'):>10s}  {ratio:>6s}{note}")
    lines += ["", f"'fails' means no exact division even at the study's clock, {divider.SLOWER:g} times the "
                  f"function bench's period."]
    return "\n".join(lines) + "\n"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="toggle limit of the ring's first divider stage, clocked "
                                                 "through the ring's stages with Q loaded by the next stage")
    parser.add_argument("--structure", type=Path, default=STRUCTURE, help="the ring's structure schematic")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED / f"{RING}.spice",
                        help="the extracted ring, for wire capacitances")
    parser.add_argument("--cells", type=Path, default=EXTRACTED, help="folder of the extracted cells")
    parser.add_argument("--sharp", type=Path, default=divider.TOGGLE_LIMITS,
                        help="the sharp-edge table, for its lowest supply and the comparison")
    parser.add_argument("--points", type=divider.parse_point, nargs="+", metavar="PROCESS:VDD",
                        help="default: every corner at every study supply and the die's lowest")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "ring_toggle")
    parser.add_argument("--table", type=Path)
    parser.add_argument("--report", type=Path)
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        cell, lowest, sharp = divider.read_toggle_table(args.sharp)
        circuit = tap_circuit(read_structure(args.structure))
        wires = wire_capacitances(args.extracted, circuit.wires)
        cells = {}
        for part in circuit.parts:
            cells[part.cell] = (args.cells / f"{part.cell}.spice").resolve()
            read_ports(cells[part.cell], part.cell)
        points = args.points or points_of(lowest)
        results = study(circuit, cells, wires, points, args.out, args.jobs)
    except (BenchError, CharacteriseError, tech.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = report(circuit, results, sharp, wires, lowest)
    print(text, end="")
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(f"generated by {COMMAND}; do not edit\n\n" + text)
    if args.table:
        args.table.parent.mkdir(parents=True, exist_ok=True)
        limits = {point: None if result is None else result[0] for point, result in results.items()}
        args.table.write_text(divider.limit_table(f"# generated by {COMMAND}; do not edit", cell, lowest,
                                                  limits))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys
from pathlib import Path

import numpy

from chain import signoff_point
from wilt import divider
from wilt.characterise import CharacteriseError
from wilt.characterise.bench import read_ports
from wilt.flipflop import BenchError
from wilt.ngspice import SimulationError, run_deck
from wilt.structures.check import StructureError, check_ring, divider_chain, read_schematic
from wilt.structures import ring
from wilt.structures.ring import OUTPUTS

ROOT = Path(__file__).resolve().parent.parent
CELL = "ring_central"
SCHEMATIC = ROOT / "structures" / "spice" / f"{CELL}.spice"
TOGGLE_TABLE = ROOT / "benches" / "ring_toggle_limits.toml"

# SEQUENCE
# Times in estimated ring periods. EN and RESET_B start low; RESET_B rises at
# RELEASE and EN at ENABLE, and the ring runs RUN periods after that. No ring
# node may cross VDD/2 between QUIET and ENABLE.
QUIET = 0.1
RELEASE = 0.3
ENABLE = 0.6
RUN = 5.6
# EN takes about one stage delay, as from an input inverter. RESET_B takes
# 10 ps at every supply, the die's input inverter at its sharpest, since a
# 7 ps edge coupled divider Qs beside its trunk up to 0.72 V (design review 29).
EDGE_SHARE = 0.04
RESET_EDGE = 10e-12
FIRST_TWO = 2

# TIME STEP
# The function rows run at the coarser step. A period that a prediction is
# compared with runs at the reference step (doc/reports/ring_convergence.txt).
STEPS_PER_PERIOD = 100
METHOD = "gear"
REFERENCE_STEPS = 200
REFERENCE_METHOD = "trap"

# LIMITS
SWING_LOW_PCT = ring.SWING_LOW_PCT
SWING_HIGH_PCT = ring.SWING_HIGH_PCT
LEVEL_SHARE = 0.1
RELEASE_PCT = 30.0
LEAST_PERIODS = 4
FIGURES = ("periods", "swing_low_pct", "swing_high_pct", "divider_level_pct", "release_pct", "edges_disabled",
           "divide_errors", "ripple_misses", "period_ns", "toggle_margin")


# STRUCTURE

def nodes_of(schematic_path=SCHEMATIC):
    """(ring nodes in loop order from the enable's output, tap, divider Q nodes in clock order).

    The divider's wiring is left to the rows and to the netlist test, so that
    a stage held in reset is simulated and seen by the ripple row.
    """
    try:
        schematic = read_schematic(schematic_path, CELL)
        stages = check_ring(schematic)
        chain = divider_chain(schematic)
    except StructureError as error:
        raise BenchError(str(error)) from None
    nodes = [stage.nodes["Y"] for stage, _, _ in stages]
    return nodes, chain[0].nodes["CLK"], [flop.nodes["Q"] for flop in chain]


# TABLES

def estimated_period(process, vdd, path=ring.PERIODS_TABLE):
    try:
        return ring.read_periods(path).points[process, round(vdd, 4)].period
    except ring.RuleError as error:
        raise BenchError(str(error)) from None
    except KeyError:
        raise BenchError(f"no ring period for {process} at {vdd:g} V in {path}; make ring-study "
                         f"measures it") from None


# DECK

def deck(header, netlist, ports, probes, process, vdd, period, waves, run=RUN, steps=STEPS_PER_PERIOD,
         method=METHOD):
    connections = {"EN": "EN", "RESET_B": "RESET_B", "VDD": "VDD", "VSS": "VSS", **{o: o for o in OUTPUTS.values()}}
    if sorted(ports) != sorted(connections):
        raise BenchError(f"{CELL} ports {' '.join(ports)} differ from {' '.join(sorted(connections))}")
    if method not in ("gear", "trap"):
        raise BenchError(f"integration method {method!r} is neither gear nor trap")
    edge = EDGE_SHARE * period
    stop = (ENABLE + run) * period
    step = period / steps
    vectors = " ".join(f"v({_probe(node, ports)})" for node in probes)
    return "\n".join([
        f"* {CELL} at {process}, {vdd!r} V, estimated period {period!r} s",
        f".include {header}",
        f".include {netlist}",
        f"vdd VDD 0 {vdd!r}",
        "vss VSS 0 0",
        f"ven EN 0 pwl(0 0 {ENABLE * period!r} 0 {ENABLE * period + edge!r} {vdd!r})",
        f"vreset RESET_B 0 pwl(0 0 {RELEASE * period!r} 0 {RELEASE * period + RESET_EDGE!r} {vdd!r})",
        f"xring {' '.join(connections[port] for port in ports)} {CELL}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"option method={method}",
        f"tran {step!r} {stop!r} 0 {step!r}",
        f"wrdata {waves} {vectors}",
        ".endc",
        ".end",
        ""])


def _probe(node, ports):
    return node if node in ports else f"xring.{node}"


def read_waves(path, probes):
    """Time and one row of levels per probe, from ngspice's wrdata with a single scale."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"waveforms {path} unreadable: {error}") from None
    if data.shape[1] != len(probes) + 1 or data.shape[0] < 2:
        raise BenchError(f"waveforms {path}: {data.shape[1]} columns and {data.shape[0]} rows "
                         f"for {len(probes)} probes")
    return data[:, 0], {probe: data[:, k + 1] for k, probe in enumerate(probes)}


# MEASURES

def crossings(times, levels, threshold, rising=True):
    """Times where the level crosses threshold in one direction, linearly interpolated."""
    above = levels > threshold
    found = numpy.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = times[found], times[found + 1], levels[found], levels[found + 1]
    return list(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))


def level_at(times, levels, time):
    return float(numpy.interp(time, times, levels))


def expected_count(edges, stages):
    """Q of each stage after some rising edges of a cleared ripple divider clocked
    on Q: a down count from zero, so the first edge gives all ones."""
    value = (-edges) % (1 << stages)
    return [(value >> bit) & 1 for bit in range(stages)]


def measure(times, waves, nodes, tap, divided, vdd, enable_at, quiet_from, release_at):
    """Every figure of one run, from its waveforms."""
    half = vdd / 2
    edges = [t for t in crossings(times, waves[tap], half) if t > enable_at]
    if len(edges) < 3:
        raise BenchError(f"the tap {tap} rose {len(edges)} times after EN; the ripple needs three")
    # a divider Q lifted past the next stage's clock threshold at release miscounts
    released = (times >= release_at) & (times <= edges[0])
    release = max(float(waves[q][released].max()) for q in divided) / vdd * 100
    windows = list(zip(edges, edges[1:]))
    lows, highs = [], []
    for node in nodes:
        for start, end in windows:
            window = waves[node][(times >= start) & (times <= end)]
            lows.append(float(window.min()) / vdd * 100)
            highs.append(float(window.max()) / vdd * 100)
    # an undershoot below VSS counts as reaching it
    low, high = max(0.0, max(lows)), min(highs)
    quiet = (times >= quiet_from) & (times <= enable_at)
    disabled = sum(len(crossings(times[quiet], waves[node][quiet], half, rising))
                   for node in nodes for rising in (True, False))
    # levels just at each tap edge, before that edge's clock-to-Q
    errors = 0
    for count, edge in enumerate(edges[1:], 1):
        expected = expected_count(count, len(divided))
        for stage in range(FIRST_TWO):
            level = level_at(times, waves[divided[stage]], edge)
            errors += (level > half) != bool(expected[stage])
    # Stage k stays high from the first edge until edge 2^(k-1) + 1, so it is
    # read at that edge's crossing, or at the last edge, when the ripple has long settled.
    ripple = [edges[min(1 << stage, len(edges) - 1)] for stage in range(len(divided))]
    misses = sum(level_at(times, waves[q], at) <= half for q, at in zip(divided, ripple))
    outputs = [(q, at) for q, at in zip(divided, ripple) if q in OUTPUTS.values()]
    distance = max([level_at(times, waves[q], enable_at) / vdd * 100 for q, _ in outputs]
                   + [(vdd - level_at(times, waves[q], at)) / vdd * 100 for q, at in outputs])
    # the first period starts the ring from rest
    intervals = numpy.diff(edges[1:])
    return {"periods": len(windows), "swing_low_pct": low, "swing_high_pct": high,
            "divider_level_pct": distance, "release_pct": release, "edges_disabled": disabled,
            "divide_errors": errors, "ripple_misses": misses, "period_ns": float(numpy.mean(intervals)) * 1e9}


def stage_delays(times, waves, nodes, vdd, start, end):
    """Each stage's tpLH plus tpHL in ring order, each the mean over the input's
    crossings of VDD/2 in a window.

    A stage's output edge is the crossing of the opposite direction nearest its
    input's, since in weak inversion at a skewed corner a gate's output can
    cross VDD/2 before its input does. The first stage's input is the last output.
    """
    half = vdd / 2
    found = {node: {rising: numpy.array(crossings(times, waves[node], half, rising)) for rising in (True, False)}
             for node in nodes}
    delays = []
    for index, node in enumerate(nodes):
        total = 0.0
        for rising in (True, False):
            pairs = []
            for t in found[nodes[index - 1]][rising]:
                target = found[node][not rising]
                if start <= t <= end and len(target):
                    pairs.append(target[numpy.argmin(abs(target - t))] - t)
            if not pairs:
                raise BenchError(f"the stage driving {node} has no {'rising' if rising else 'falling'} "
                                 f"input edge in the window")
            total += float(numpy.mean(pairs))
        delays.append(total)
    return delays


# RUN

def run_point(header, netlist, process, vdd, folder, period=None, toggles=TOGGLE_TABLE, steps=STEPS_PER_PERIOD,
              method=METHOD, run=RUN):
    """Figures of one corner and supply, simulated in folder."""
    nodes, tap, divided = nodes_of()
    period = period or estimated_period(process, vdd)
    limit = divider.toggle_period(process, vdd, toggles)
    ports = read_ports(netlist, CELL)
    probes = list(dict.fromkeys(nodes + divided))
    folder = Path(folder)
    text = deck(Path(header).resolve(), Path(netlist).resolve(), ports, probes, process, vdd, period, "waves.txt",
                run, steps, method)
    try:
        run_deck(text, folder, name="ring.sp")
    except SimulationError as error:
        raise BenchError(f"{CELL} at {process} and {vdd:g} V: {error}") from None
    times, waves = read_waves(folder / "waves.txt", probes)
    values = measure(times, waves, nodes, tap, divided, vdd, ENABLE * period, QUIET * period, RELEASE * period)
    values["toggle_margin"] = values["period_ns"] * 1e-9 / limit
    return values, (times, waves, nodes)


def format_figures(values):
    return "\n".join(f"{name} = {values[name]:.6g}" if isinstance(values[name], float)
                     else f"{name} = {values[name]:d}" for name in FIGURES) + "\n"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/ring.py",
                                     description="ring_central and its divider, at signoff's corner and supply")
    parser.parse_args(argv)
    try:
        header, netlist, folder, process, vdd = signoff_point()
        values, _ = run_point(header, netlist, process, vdd, folder)
    except (BenchError, CharacteriseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(format_figures(values), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import re
from dataclasses import dataclass
from pathlib import Path

from wilt.characterise import CharacteriseError
from wilt.characterise.bench import (DELAY_SHARE, DRIVE_RESISTANCE, INNER_CAPACITANCE, SETTLED,
                                     SETTLING_CONSTANTS, SLEW_HIGH, SLEW_LOW)
from wilt.ngspice import SimulationError, parse_values, run_deck

CLOCK, DATA, CLEAR = "CLK", "D", "RESET_B"
INPUTS = (CLOCK, DATA, CLEAR)
OUTPUTS = ("Q", "Q_N")
PORTS = INPUTS + OUTPUTS + ("VDD", "VSS")

# A constraint holds while the clock-to-output delay stays within 10 % of its
# own, and the output ends within SETTLED of its rail.
PUSH_OUT = 1.1
# A first scan brackets the constraint within half the two edges' ramps and
# REACH, a second scan splits that bracket, and the bisection splits the last.
REACH = 0.5e-9
SCAN_OFFSETS = 8
SCANS = 2
BISECTIONS = 4
# the scan only brackets, so it takes steps this many times longer than the bisection
SCAN_COARSER = 2
# times are rounded to this, and edges of one pin must lie at least this far apart
RESOLUTION = 1e-15
# room between events, 0.2 ns at the first corner, scaled like the slews
SPACING = 0.2e-9
# The time step is 5 ps at the first corner, scaled like the slews, and never
# finer than a RAMP_STEPS-th of the sharpest edge under test: a 2.7 ns ramp
# at 5 ps took 50,000 steps a search.
STEP = 5e-12
RAMP_STEPS = 50
# constraint tables take these slews of the delay grid
CONSTRAINT_SLEWS = (0, 2, 4)
# data, reset and clock edges that are not under test use this slew of the grid
QUIET_SLEW = 2
# pulse widths are taken with the sharpest edges, so that even a short pulse keeps its shape
PULSE_SLEW = 0


@dataclass(frozen=True)
class Run:
    """What one flip-flop deck needs besides its events."""
    cell: str
    netlist: str
    ports: tuple
    corner: object
    scale: float
    load: float         # pF on each output
    quiet_slew: float   # ns, of edges not under test

    def ramp(self, slew):
        """Full ramp of a 20 % to 80 % slew in ns, in s."""
        return slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)

    @property
    def settle(self):
        """Time for the outputs to settle on their load."""
        return self.settle_on(self.load)

    @property
    def inner_settle(self):
        """Time for the latch nets to settle when no output moves."""
        return self.settle_on(0.0)

    def settle_on(self, load):
        resistance = DRIVE_RESISTANCE * self.scale
        return (SETTLING_CONSTANTS * resistance * (load * 1e-12 + INNER_CAPACITANCE)
                + SPACING * self.scale)

    @property
    def spacing(self):
        return SPACING * self.scale

    def describe(self):
        return f"{self.cell} at {self.corner.name}, load {self.load:g} pF"


# WAVEFORMS

class Sources:
    """Piecewise-linear inputs built from edges; every pin starts low."""

    def __init__(self):
        self.edges = {pin: [] for pin in INPUTS}

    def edge(self, pin, start, level, ramp):
        self.edges[pin].append((start, level, ramp))
        return start + ramp / 2

    def pwl(self, pin, vdd):
        points, level, last = [(0.0, 0.0)], 0, 0.0
        for start, target, ramp in sorted(self.edges[pin]):
            if start < last + RESOLUTION:
                raise CharacteriseError(f"{pin} edges overlap at {start * 1e9:.4g} ns")
            points += [(start, level * vdd), (start + ramp, target * vdd)]
            level, last = target, start + ramp
        return " ".join(f"{t!r} {v!r}" for t, v in points)


def time_step(run, *slews):
    return max(STEP * run.scale, min(run.ramp(slew) for slew in slews) / RAMP_STEPS)


def deck(run, sources, stop, measures, models, step):
    vdd = run.corner.vdd
    lines = [f"* {run.describe()}",
             f".lib {models} mos_{run.corner.process}",
             f".temp {run.corner.temp!r}",
             f".include {run.netlist}",
             "",
             "* SUPPLIES AND INPUTS",
             f"vdd VDD 0 {vdd!r}",
             "vss VSS 0 0"]
    lines += [f"v{pin.lower()} {pin} 0 pwl({sources.pwl(pin, vdd)})" for pin in INPUTS]
    lines += [f"cload_{pin.lower()} {pin} 0 {run.load!r}p" for pin in OUTPUTS]
    lines += [f"xdut {' '.join(run.ports)} {run.cell}",
              "",
              "* EVENTS",
              ".control",
              "set num_threads=1",
              f"tran {step!r} {stop + 2 * step!r} 0 {step!r}"]
    lines += measures
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_ports(cell, ports):
    if set(ports) != set(PORTS) or len(ports) != len(PORTS):
        raise CharacteriseError(f"{cell}: netlist ports {' '.join(ports)} differ from the "
                                f"flip-flop's {' '.join(PORTS)}")


# DELAY DECKS
# Each window opens with one event and is long enough for the cell to settle,
# so the tail of a window gives the leakage of the state it leaves.

def window_measures(name, start, end, vdd, input_pin=None):
    tail = end - (end - start) / 4
    lines = [f"meas tran {name}_supply integ i(vdd) from={start!r} to={end!r}",
             f"meas tran {name}_quiet avg i(vdd) from={tail!r} to={end!r}"]
    if input_pin:
        lines.append(f"meas tran {name}_charge integ i(v{input_pin.lower()}) from={start!r} to={end!r}")
    return lines


def edge_measures(name, trigger, trigger_edge, trigger_count, output, edge, vdd):
    half, low, high = DELAY_SHARE * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    first, last = (low, high) if edge == "rise" else (high, low)
    return [f"meas tran {name}_delay trig v({trigger}) val={half!r} {trigger_edge}={trigger_count} "
            f"targ v({output}) val={half!r} {edge}=1",
            f"meas tran {name}_slew trig v({output}) val={first!r} {edge}=1 "
            f"targ v({output}) val={last!r} {edge}=1"]


CAPTURE_WINDOWS = ("capture1", "clock_fall", "clock_rise", "idle", "data_fall", "capture0",
                   "clock_fall0", "data_rise")
# the windows in which an output moves wait for it to settle on its load
MOVING = ("capture1", "capture0", "clear")


def windows(run, names, ramp):
    """(start, length) of each window in turn, from the first event on."""
    quiet = run.ramp(run.quiet_slew)
    start, found = 4 * run.spacing + quiet, {}
    for name in names:
        length = ramp + quiet + (run.settle if name in MOVING else run.inner_settle)
        found[name] = (start, length)
        start += length
    return found


def capture_plan(run, clock_slew):
    """Windows of the capture deck: capture 1, clock edges with no change, capture 0."""
    return windows(run, CAPTURE_WINDOWS, run.ramp(clock_slew))


def capture_deck(run, clock_slew, models):
    vdd = run.corner.vdd
    plan = capture_plan(run, clock_slew)
    at = {name: start for name, (start, _) in plan.items()}
    first = at["capture1"]
    clock, quiet = run.ramp(clock_slew), run.ramp(run.quiet_slew)
    sources = Sources()
    sources.edge(CLEAR, run.spacing, 1, quiet)
    sources.edge(DATA, 2 * run.spacing, 1, quiet)
    for name, level in (("capture1", 1), ("clock_fall", 0), ("clock_rise", 1), ("idle", 0),
                        ("capture0", 1), ("clock_fall0", 0)):
        sources.edge(CLOCK, at[name], level, clock)
    sources.edge(DATA, at["data_fall"], 0, quiet)
    sources.edge(DATA, at["data_rise"], 1, quiet)
    stop = sum(plan["data_rise"])
    measures = []
    measures += edge_measures("q_rise", CLOCK, "rise", 1, "Q", "rise", vdd)
    measures += edge_measures("qn_fall", CLOCK, "rise", 1, "Q_N", "fall", vdd)
    measures += edge_measures("q_fall", CLOCK, "rise", 3, "Q", "fall", vdd)
    measures += edge_measures("qn_rise", CLOCK, "rise", 3, "Q_N", "rise", vdd)
    pins = {"capture1": CLOCK, "clock_fall": CLOCK, "clock_rise": CLOCK, "idle": None,
            "data_fall": DATA, "capture0": CLOCK, "clock_fall0": None, "data_rise": DATA}
    for name, (start, length) in plan.items():
        measures += window_measures(name, start, start + length, vdd, pins[name])
    measures += [f"meas tran before_quiet avg i(vdd) from={first - run.spacing!r} to={first!r}",
                 f"meas tran q_one find v(Q) at={at['clock_fall']!r}",
                 f"meas tran q_zero find v(Q) at={at['clock_fall0']!r}"]
    return deck(run, sources, stop, measures, models, time_step(run, clock_slew)), plan


CAPTURE_VALUES = tuple(f"{name}_{kind}" for name in ("q_rise", "qn_fall", "q_fall", "qn_rise")
                       for kind in ("delay", "slew")) + tuple(
    f"{window}_{kind}" for window in CAPTURE_WINDOWS for kind in ("supply", "quiet")) + (
    "capture1_charge", "clock_fall_charge", "clock_rise_charge", "data_fall_charge",
    "capture0_charge", "data_rise_charge", "before_quiet", "q_one", "q_zero")


def checked_edges(run, values, levels, edges, what):
    """Delays and slews of edges, once Q has settled on each rail it should hold."""
    vdd = run.corner.vdd
    for name, rail in levels:
        if abs(values[name] - rail * vdd) > SETTLED * vdd:
            raise CharacteriseError(f"{run.describe()}, {what}: {name} is {values[name]:.4g} V, not "
                                    f"within {SETTLED:.0%} of {rail * vdd:g} V")
    figures = {}
    for name in edges:
        delay, slew = values[f"{name}_delay"], values[f"{name}_slew"]
        if not (delay > 0 and slew > 0):
            raise CharacteriseError(f"{run.describe()}, {what}: {name} delay {delay:g} s and slew "
                                    f"{slew:g} s must be positive")
        figures[f"{name}_delay"], figures[f"{name}_slew"] = delay, slew
    return figures


def event_energy(values, window, previous, length, delay, vdd, load_charge):
    """Supply energy of one window less the leakage of the states before and after it.

    The state changes at the output's 50 % crossing, delay after the window opens.
    """
    before, after = -values[f"{previous}_quiet"], -values[f"{window}_quiet"]
    leaked = before * delay + after * (length - delay)
    return vdd * (-values[f"{window}_supply"] - leaked) - load_charge * vdd


def capture_figures(run, values, plan, clock_slew):
    vdd, load = run.corner.vdd, run.load * 1e-12
    figures = checked_edges(run, values, (("q_one", 1), ("q_zero", 0)),
                            ("q_rise", "qn_fall", "q_fall", "qn_rise"), f"clock slew {clock_slew:g} ns")
    clock = run.ramp(clock_slew)
    previous = {"capture1": "before", "clock_fall": "capture1", "clock_rise": "clock_fall",
                "data_fall": "idle", "capture0": "data_fall", "data_rise": "clock_fall0"}
    crossing = {"capture1": clock / 2 + values["q_rise_delay"],
                "capture0": clock / 2 + values["q_fall_delay"]}
    for window, before in previous.items():
        # one output rises at each capture, and its load's charge is not the cell's
        charge = load * vdd if window in crossing else 0.0
        figures[f"{window}_energy"] = event_energy(values, window, before, plan[window][1],
                                                   crossing.get(window, clock / 2), vdd, charge)
    figures["clock_rise_capacitance"] = -values["clock_rise_charge"] / vdd
    figures["clock_fall_capacitance"] = values["clock_fall_charge"] / vdd
    figures["data_rise_capacitance"] = -values["data_rise_charge"] / vdd
    figures["data_fall_capacitance"] = values["data_fall_charge"] / vdd
    return figures


# CLK and D while RESET_B clears a stored 1; the slowest takes each table point
CLEAR_SIDES = ((0, 0), (0, 1), (1, 0), (1, 1))


def clear_deck(run, clear_slew, models, side=(0, 1)):
    """Capture 1, set CLK and D to side, then RESET_B falls (Q falls, Q_N rises) and rises again."""
    vdd = run.corner.vdd
    clock, data = side
    clear, quiet = run.ramp(clear_slew), run.ramp(run.quiet_slew)
    setting = ("capture1",) + (("clock_fall",) if not clock else ()) + (("data_fall",) if not data else ())
    plan = windows(run, setting, quiet)
    start = sum(plan[setting[-1]])
    for name in ("clear", "release"):
        plan[name] = (start, clear + quiet + (run.settle if name in MOVING else run.inner_settle))
        start = sum(plan[name])
    sources = Sources()
    sources.edge(DATA, run.spacing / 2, 1, quiet)
    sources.edge(CLEAR, run.spacing + quiet, 1, quiet)
    sources.edge(CLOCK, plan["capture1"][0], 1, quiet)
    if not clock:
        sources.edge(CLOCK, plan["clock_fall"][0], 0, quiet)
    if not data:
        sources.edge(DATA, plan["data_fall"][0], 0, quiet)
    sources.edge(CLEAR, plan["clear"][0], 0, clear)
    sources.edge(CLEAR, plan["release"][0], 1, clear)
    stop = sum(plan["release"])
    held = plan["clear"][0]
    measures = []
    measures += edge_measures("q_clear", CLEAR, "fall", 1, "Q", "fall", vdd)
    measures += edge_measures("qn_clear", CLEAR, "fall", 1, "Q_N", "rise", vdd)
    measures += [f"meas tran held_quiet avg i(vdd) from={held - plan[setting[-1]][1] / 4!r} to={held!r}",
                 f"meas tran q_held find v(Q) at={held!r}",
                 f"meas tran q_cleared find v(Q) at={stop!r}"]
    for name in ("clear", "release"):
        start, length = plan[name]
        measures += window_measures(name, start, start + length, vdd, CLEAR)
    return deck(run, sources, stop, measures, models, time_step(run, clear_slew)), plan


CLEAR_VALUES = ("q_clear_delay", "q_clear_slew", "qn_clear_delay", "qn_clear_slew", "held_quiet",
                "q_held", "q_cleared", "clear_supply", "clear_quiet", "clear_charge",
                "release_supply", "release_quiet", "release_charge")


def clear_figures(run, values, plan, clear_slew):
    vdd, load = run.corner.vdd, run.load * 1e-12
    figures = checked_edges(run, values, (("q_held", 1), ("q_cleared", 0)), ("q_clear", "qn_clear"),
                            f"RESET_B slew {clear_slew:g} ns")
    ramp = run.ramp(clear_slew)
    figures["clear_energy"] = event_energy(values, "clear", "held", plan["clear"][1],
                                           ramp / 2 + values["q_clear_delay"], vdd, load * vdd)
    figures["release_energy"] = event_energy(values, "release", "clear", plan["release"][1], ramp / 2,
                                             vdd, 0.0)
    figures["clear_fall_capacitance"] = values["clear_charge"] / vdd
    figures["clear_rise_capacitance"] = -values["release_charge"] / vdd
    return figures


# LEAKAGE
# (CLK, D, RESET_B, Q); Q is 0 while RESET_B is low
LEAKAGE_STATES = tuple((clock, data, clear, stored)
                       for clear in (0, 1) for clock in (0, 1) for data in (0, 1)
                       for stored in ((0, 1) if clear else (0,)))


def stored_levels(state):
    """Levels of the flip-flop's latch nets in a state, for .nodeset.

    The slave holds Q. With CLK high the master drives the slave through its
    pass gate, so master_b is Q too; with CLK low the master follows the data
    NAND. Stack nets between series devices settle in microseconds through
    leakage alone, which is why leakage comes from an operating point and not
    from the tail of a transient.
    """
    clock, data, clear, stored = state
    data_n = int(not (data and clear))
    master_b = stored if clock else int(not data_n)
    return {"clk_n": int(not clock), "clk_p": clock, "data_n": data_n,
            "master": int(not master_b), "master_b": master_b,
            "slave": stored, "slave_b": int(not stored), "Q": stored, "Q_N": int(not stored)}


def leakage_deck(run, models):
    """One instance a state, each with its own supply and sources for its high inputs.

    A netlist without our latch nets, such as the kit's flip-flop, walks into
    its states in a transient instead (leakage_walk_deck).
    """
    vdd = run.corner.vdd
    text = Path(run.netlist).read_text(errors="replace") if Path(run.netlist).is_file() else ""
    inner = {net for net in stored_levels((0, 0, 0, 0))
             if net not in PORTS and re.search(rf"\s{re.escape(net)}\s", text)}
    if not inner:
        return leakage_walk_deck(run, models)
    lines = [f"* {run.cell} leakage in {len(LEAKAGE_STATES)} states at {run.corner.name}",
             f".lib {models} mos_{run.corner.process}",
             f".temp {run.corner.temp!r}",
             f".include {run.netlist}",
             "",
             "vlow low 0 0",
             "vss VSS 0 0"]
    for number, state in enumerate(LEAKAGE_STATES):
        nodes = {pin: f"high{number}" if level else "low" for pin, level in zip(INPUTS, state)}
        nodes.update({"Q": f"q{number}", "Q_N": f"qn{number}", "VDD": f"supply{number}", "VSS": "VSS"})
        lines += [f"vdd{number} supply{number} 0 {vdd!r}",
                  f"vhigh{number} high{number} 0 {vdd!r}",
                  f"x{number} {' '.join(nodes[port] for port in run.ports)} {run.cell}"]
        levels = {net: level for net, level in stored_levels(state).items() if net in nodes or net in inner}
        sets = [f"v({nodes[net]})={level * vdd!r}" if net in nodes else f"v(x{number}.{net})={level * vdd!r}"
                for net, level in levels.items()]
        lines.append(".nodeset " + " ".join(sets))
    lines += ["", ".control", "set num_threads=1", "op"]
    for number in range(len(LEAKAGE_STATES)):
        lines += [f"let supply{number} = -i(vdd{number})", f"let inputs{number} = -i(vhigh{number})",
                  f"let level{number} = v(q{number})",
                  f"print supply{number}", f"print inputs{number}", f"print level{number}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# a flip-flop without our latch nets holds each state this long, so that its stack nets settle
WALK_HOLD = 20e-6


def leakage_walk_deck(run, models):
    """One instance a state, each walked into it by its own inputs and held for WALK_HOLD.

    Reset, release, take the stored value on a clock edge, then set CLK and D;
    with CLK high the master is shut, with CLK low the slave holds.
    """
    vdd = run.corner.vdd
    quiet = run.ramp(run.quiet_slew)
    gap = quiet + run.settle
    hold = WALK_HOLD * run.scale
    stop = 6 * gap + hold
    lines = [f"* {run.cell} leakage in {len(LEAKAGE_STATES)} states at {run.corner.name}, walked",
             f".lib {models} mos_{run.corner.process}",
             f".temp {run.corner.temp!r}",
             f".include {run.netlist}",
             "",
             "vss VSS 0 0"]
    for number, (clock, data, clear, stored) in enumerate(LEAKAGE_STATES):
        sources = Sources()
        if clear:
            sources.edge(CLEAR, gap, 1, quiet)
            if stored:
                sources.edge(DATA, 2 * gap, 1, quiet)
            sources.edge(CLOCK, 3 * gap, 1, quiet)
            if not clock:
                sources.edge(CLOCK, 4 * gap, 0, quiet)
            if data != stored:
                sources.edge(DATA, 5 * gap, data, quiet)
        else:
            if clock:
                sources.edge(CLOCK, gap, 1, quiet)
            if data:
                sources.edge(DATA, 2 * gap, 1, quiet)
        nodes = {pin: f"{pin.lower()}{number}" for pin in INPUTS}
        nodes.update({"Q": f"q{number}", "Q_N": f"qn{number}", "VDD": f"supply{number}", "VSS": "VSS"})
        lines.append(f"vdd{number} supply{number} 0 {vdd!r}")
        lines += [f"v{pin.lower()}{number} {nodes[pin]} 0 pwl({sources.pwl(pin, vdd)})" for pin in INPUTS]
        lines.append(f"x{number} {' '.join(nodes[port] for port in run.ports)} {run.cell}")
    tail = stop - hold / 10
    lines += ["", ".control", "set num_threads=1", "option method=gear",
              f"tran {gap / 20!r} {stop + gap!r} 0 {hold / 200!r}"]
    for number, state in enumerate(LEAKAGE_STATES):
        highs = [pin.lower() for pin, level in zip(INPUTS, state) if level]
        lines += [f"meas tran drawn{number} avg i(vdd{number}) from={tail!r} to={stop!r}",
                  f"meas tran level{number} find v(q{number}) at={stop!r}"]
        lines += [f"meas tran taken{number}{pin} avg i(v{pin}{number}) from={tail!r} to={stop!r}"
                  for pin in highs]
        taken = " + ".join(f"taken{number}{pin}" for pin in highs) or "0"
        lines += [f"let supply{number} = -drawn{number}", f"let inputs{number} = -({taken})",
                  f"print supply{number}", f"print inputs{number}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_values():
    return tuple(f"{kind}{number}" for number in range(len(LEAKAGE_STATES))
                 for kind in ("supply", "inputs", "level"))


def leakage_figures(run, values):
    """(state, power in W), the high inputs' current counted, each state's Q checked."""
    vdd = run.corner.vdd
    found = []
    for number, state in enumerate(LEAKAGE_STATES):
        level = values[f"level{number}"]
        if abs(level - state[3] * vdd) > SETTLED * vdd:
            raise CharacteriseError(f"{run.describe()}: leakage state {describe_state(state)} should "
                                    f"hold Q = {state[3]} but Q is at {level:.4g} V")
        current = values[f"supply{number}"] + values[f"inputs{number}"]
        if not current > 0:
            raise CharacteriseError(f"{run.describe()}: leakage state {describe_state(state)} draws "
                                    f"{current:g} A")
        found.append((state, current * vdd))
    return found


def describe_state(state):
    return " ".join(f"{pin}={level}" for pin, level in zip(INPUTS + ("Q",), state))


# CONSTRAINTS
# Each kind is a cycle of events around one test clock edge at t. The margin
# grows as the constraint is met: a setup margin is how long the data settles
# before the clock's 50 % crossing, a hold margin how long it stays after it.

@dataclass(frozen=True)
class Kind:
    name: str
    pin: str            # the constrained pin
    output: str         # Q edge that must come on time, or "low" where Q must stay low

    @property
    def pulse(self):
        return self.name.startswith("pulse")


KINDS = {kind.name: kind for kind in (
    Kind("setup_rise", DATA, "rise"),
    Kind("setup_fall", DATA, "fall"),
    Kind("hold_rise", DATA, "fall"),
    Kind("hold_fall", DATA, "rise"),
    Kind("recovery", CLEAR, "rise"),
    Kind("removal", CLEAR, "low"),
    Kind("pulse_clock_high", CLOCK, "rise"),
    Kind("pulse_clock_low", CLOCK, "rise"),
    Kind("pulse_clear_low", CLEAR, "fall"),
)}


@dataclass(frozen=True)
class Search:
    kind: Kind
    clock_slew: float   # ns
    pin_slew: float     # ns, of the constrained pin
    reference: float    # clock-to-Q of the edge the kind watches, s

    def name(self, run):
        return (f"{run.cell} {self.kind.name} at {run.corner.name}, clock slew {self.clock_slew:g} ns, "
                f"{self.kind.pin} slew {self.pin_slew:g} ns")


def cycle_length(run, search):
    clock, pin = run.ramp(search.clock_slew), run.ramp(search.pin_slew)
    half = clock + pin + REACH * run.scale + run.settle
    return half, 4 * half


def reach(run, search):
    """Margins scanned run from -reach to +reach; pulse widths from about the pin's ramp to 2 reach more."""
    return (run.ramp(search.clock_slew) + run.ramp(search.pin_slew)) / 2 + REACH * run.scale


def add_cycle(sources, run, search, start, margin):
    """Events of one cycle from start; returns the test edge's 50 % time and the cycle's end."""
    kind = search.kind
    half, length = cycle_length(run, search)
    clock, pin = run.ramp(search.clock_slew), run.ramp(search.pin_slew)
    test = start + 2 * half
    crossing = test + clock / 2
    if kind.name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        before = {"setup_rise": 0, "setup_fall": 1, "hold_rise": 1, "hold_fall": 0}[kind.name]
        sources.edge(CLOCK, start, 1, clock)
        sources.edge(CLOCK, start + half, 0, clock)
        if kind.name.startswith("setup"):
            sources.edge(DATA, crossing - margin - pin / 2, 1 - before, pin)
        else:
            # The data takes the value to capture as soon as the first capture is
            # over, while the high clock shuts the master, then leaves it margin
            # after the test edge.
            sources.edge(DATA, start + clock, 1 - before, pin)
            sources.edge(DATA, crossing + margin - pin / 2, before, pin)
        sources.edge(CLOCK, test, 1, clock)
        sources.edge(CLOCK, test + half, 0, clock)
        if kind.name.startswith("setup"):
            sources.edge(DATA, test + half, before, pin)
    elif kind.name in ("recovery", "removal"):
        sources.edge(CLEAR, start, 0, pin)
        sources.edge(CLEAR, crossing + (-margin if kind.name == "recovery" else margin) - pin / 2, 1, pin)
        sources.edge(CLOCK, test, 1, clock)
        sources.edge(CLOCK, test + half, 0, clock)
    elif kind.name == "pulse_clock_high":
        # a 0 is captured first, then a 1 is taken by a short high pulse
        sources.edge(CLOCK, start, 1, clock)
        sources.edge(CLOCK, start + half, 0, clock)
        sources.edge(DATA, start + 1.5 * half, 1, pin)
        sources.edge(CLOCK, test, 1, clock)
        sources.edge(CLOCK, test + margin, 0, clock)
        sources.edge(DATA, test + half, 0, pin)
    elif kind.name == "pulse_clock_low":
        # a 0 is captured, D rises while the master is shut, and a short low pulse lets it in
        sources.edge(CLOCK, start, 1, clock)
        sources.edge(DATA, start + half, 1, pin)
        sources.edge(CLOCK, test - margin, 0, clock)
        sources.edge(CLOCK, test, 1, clock)
        sources.edge(CLOCK, test + half, 0, clock)
        sources.edge(DATA, test + 1.5 * half, 0, pin)
    elif kind.name == "pulse_clear_low":
        # a 1 is captured, then RESET_B falls for the pulse
        sources.edge(CLOCK, start, 1, clock)
        sources.edge(CLOCK, start + half, 0, clock)
        sources.edge(CLEAR, test, 0, pin)
        sources.edge(CLEAR, test + margin, 1, pin)
        crossing = test + pin / 2
    else:
        raise CharacteriseError(f"unknown constraint kind {kind.name}")
    return crossing, start + length


def constraint_deck(run, search, margins, models, coarser=1):
    """One cycle for each margin; each prints whether the flip-flop met it."""
    sources = Sources()
    # D starts where each cycle's first capture wants it
    if search.kind.name in ("setup_fall", "hold_rise", "recovery", "removal", "pulse_clear_low"):
        sources.edge(DATA, run.spacing / 2, 1, run.ramp(search.pin_slew))
    if search.kind.name not in ("recovery", "removal"):
        sources.edge(CLEAR, run.spacing / 2, 1, run.ramp(search.pin_slew))
    start = run.spacing + run.ramp(search.pin_slew)
    measures = []
    for number, margin in enumerate(margins):
        crossing, end = add_cycle(sources, run, search, start, margin)
        measures += cycle_measures(run, search, number, crossing, end)
        start = end
    step = coarser * time_step(run, search.clock_slew, search.pin_slew)
    return deck(run, sources, start, measures, models, step)


def cycle_measures(run, search, number, crossing, end):
    output = search.kind.output
    if output == "low":
        return [f"meas tran peak{number} max v(Q) from={crossing!r} to={end!r}",
                f"meas tran last{number} find v(Q) at={end!r}"]
    on_time = crossing + PUSH_OUT * search.reference
    return [f"meas tran due{number} find v(Q) at={on_time!r}",
            f"meas tran last{number} find v(Q) at={end!r}"]


def constraint_values(search, count):
    kinds = ("peak", "last") if search.kind.output == "low" else ("due", "last")
    return tuple(f"{kind}{number}" for number in range(count) for kind in kinds)


def verdicts(run, search, values, count):
    """Whether the flip-flop met each cycle's margin."""
    vdd = run.corner.vdd
    found = []
    for number in range(count):
        last = values[f"last{number}"]
        if search.kind.output == "low":
            found.append(values[f"peak{number}"] < SETTLED * 10 * vdd and last < SETTLED * vdd)
        elif search.kind.output == "rise":
            found.append(values[f"due{number}"] > DELAY_SHARE * vdd and last > (1 - SETTLED) * vdd)
        else:
            found.append(values[f"due{number}"] < DELAY_SHARE * vdd and last < SETTLED * vdd)
    return found


def margins_of(run, search):
    span = reach(run, search)
    # the narrowest pulse is a triangle a little wider than its ramp
    ramp = 1.05 * run.ramp(search.pin_slew)
    return spread(*((ramp, ramp + 2 * span) if search.kind.pulse else (-span, span)))


def spread(low, high):
    return [round(low + (high - low) * k / (SCAN_OFFSETS - 1), 15) for k in range(SCAN_OFFSETS)]


def bracket(margins, met, name):
    """(failing, passing) margins around the last failure; every larger margin passes."""
    failed = [k for k, ok in enumerate(met) if not ok]
    if not failed:
        raise CharacteriseError(f"{name}: the flip-flop meets even the smallest margin "
                                f"{margins[0] * 1e12:.4g} ps, so the scan holds no bound")
    last = failed[-1]
    if last == len(margins) - 1:
        raise CharacteriseError(f"{name}: the flip-flop fails even the largest margin "
                                f"{margins[-1] * 1e12:.4g} ps")
    return margins[last], margins[last + 1]


def search_constraint(run, search, models, simulate):
    """The least margin met, to within the last scan's spacing over 2 ** BISECTIONS.

    simulate(deck, values) runs one deck and returns its values. The result
    is the passing end of the last bracket, so it never claims less margin
    than the flip-flop needs.
    """
    name = search.name(run)
    margins = margins_of(run, search)
    for scan in range(SCANS):
        values = simulate(constraint_deck(run, search, margins, models, SCAN_COARSER),
                          constraint_values(search, len(margins)))
        low, high = bracket(margins, verdicts(run, search, values, len(margins)), name)
        margins = spread(low, high)
    for _ in range(BISECTIONS):
        middle = round((low + high) / 2, 15)
        values = simulate(constraint_deck(run, search, [middle], models), constraint_values(search, 1))
        if verdicts(run, search, values, 1)[0]:
            high = middle
        else:
            low = middle
    return high



# JOBS
# Each runs in a worker of the characteriser's pool, in the worker's own folder.

def simulate(deck_text, names, folder, what):
    try:
        return parse_values(run_deck(deck_text, folder), names)
    except SimulationError as error:
        raise CharacteriseError(f"{what}: {error}") from None


def capture_job(run, clock_slew, models, folder):
    text, plan = capture_deck(run, clock_slew, models)
    values = simulate(text, CAPTURE_VALUES, folder, f"{run.describe()}, clock slew {clock_slew:g} ns")
    return capture_figures(run, values, plan, clock_slew)


def clear_job(run, clear_slew, models, side, folder):
    text, plan = clear_deck(run, clear_slew, models, side)
    values = simulate(text, CLEAR_VALUES, folder,
                      f"{run.describe()}, RESET_B slew {clear_slew:g} ns, CLK={side[0]} D={side[1]}")
    return clear_figures(run, values, plan, clear_slew)


def leakage_job(run, models, folder):
    values = simulate(leakage_deck(run, models), leakage_values(), folder, f"{run.describe()}, leakage")
    return leakage_figures(run, values)


def constraint_job(run, search, models, folder):
    try:
        return search_constraint(run, search, models,
                                 lambda text, names: simulate(text, names, folder, search.name(run)))
    except CharacteriseError as error:
        name = search.name(run)
        raise CharacteriseError(str(error) if str(error).startswith(name) else f"{name}: {error}") from None

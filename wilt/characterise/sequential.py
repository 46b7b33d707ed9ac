import re
from dataclasses import dataclass
from pathlib import Path

from wilt.characterise import CharacteriseError
from wilt.characterise.bench import (DELAY_SHARE, DRIVE_RESISTANCE, INNER_CAPACITANCE, SETTLED,
                                     SETTLING_CONSTANTS, SLEW_HIGH, SLEW_LOW, marks_source, sampled_run)
from wilt.ngspice import Runs, SimulationError, parse_values, run_deck

CLOCK, DATA, CLEAR = "CLK", "D", "RESET_B"
INPUTS = (CLOCK, DATA, CLEAR)
OUTPUTS = ("Q", "Q_N")
PORTS = INPUTS + OUTPUTS + ("VDD", "VSS")

# A constraint holds while the clock-to-output delay stays within 10 % of its
# own, and the output ends within SETTLED of its rail.
PUSH_OUT = 1.1
# The search halves its range one cycle a transient. It first tries half the
# full range, which holds every constraint of wilt_dfrbp_1 with room to spare,
# and the full range, with one halving more, only when that misses.
REACH = 0.5e-9
HALVINGS = 9
NARROW = 0.5
# times are rounded to this, and edges of one pin must lie at least this far apart
RESOLUTION = 1e-15
# room between events, 0.2 ns at the first corner, scaled like the slews
SPACING = 0.2e-9
# The time step of a table deck is TABLE_STEP and that of a search SEARCH_STEP,
# each at the first corner and scaled like the slews, and never finer than a
# RAMP_STEPS-th of the sharpest edge under test: a 2.7 ns ramp at 5 ps took
# 50,000 steps a search.
TABLE_STEP = 5e-12
SEARCH_STEP = 25e-12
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

    def level(self, pin):
        """Level after the pin's last edge."""
        return max(self.edges[pin])[1] if self.edges[pin] else 0

    def pwl(self, pin, vdd):
        points, level, last = [(0.0, 0.0)], 0, 0.0
        for start, target, ramp in sorted(self.edges[pin]):
            if start < last + RESOLUTION:
                raise CharacteriseError(f"{pin} edges overlap at {start * 1e9:.4g} ns")
            points += [(start, level * vdd), (start + ramp, target * vdd)]
            level, last = target, start + ramp
        return " ".join(f"{t!r} {v!r}" for t, v in points)


def time_step(run, *slews, floor=None):
    """The step of a deck: the floor, TABLE_STEP unless given, or a RAMP_STEPS-th of the sharpest edge."""
    floor = TABLE_STEP if floor is None else floor
    return max(floor * run.scale, min(run.ramp(slew) for slew in slews) / RAMP_STEPS)


def deck(run, sources, stop, measures, models, step, marks=()):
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
    lines += [marks_source(marks),
              f"xdut {' '.join(run.ports)} {run.cell}",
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
# Clock edges that move no output, and the rise of D, give the pins' capacitance
# and energy at one point only; the other points leave them out.
SHORT_CAPTURE_WINDOWS = ("capture1", "clock_fall", "data_fall", "capture0")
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


def capture_plan(run, clock_slew, pins=True):
    """Windows of the capture deck: capture 1, clock edges with no change, capture 0."""
    return windows(run, CAPTURE_WINDOWS if pins else SHORT_CAPTURE_WINDOWS, run.ramp(clock_slew))


CLOCK_LEVELS = {"capture1": 1, "clock_fall": 0, "clock_rise": 1, "idle": 0, "capture0": 1, "clock_fall0": 0}
WINDOW_PINS = {"capture1": CLOCK, "clock_fall": CLOCK, "clock_rise": CLOCK, "idle": None,
               "data_fall": DATA, "capture0": CLOCK, "clock_fall0": None, "data_rise": DATA}


def capture_deck(run, clock_slew, models, marks=(), pins=True):
    vdd = run.corner.vdd
    plan = capture_plan(run, clock_slew, pins)
    at = {name: start for name, (start, _) in plan.items()}
    first = at["capture1"]
    clock, quiet = run.ramp(clock_slew), run.ramp(run.quiet_slew)
    sources = Sources()
    sources.edge(CLEAR, run.spacing, 1, quiet)
    sources.edge(DATA, 2 * run.spacing, 1, quiet)
    for name in plan:
        if name in CLOCK_LEVELS:
            sources.edge(CLOCK, at[name], CLOCK_LEVELS[name], clock)
        elif name != "idle":
            sources.edge(DATA, at[name], int(name == "data_rise"), quiet)
    stop = sum(plan[list(plan)[-1]])
    captures = [name for name in plan if CLOCK_LEVELS.get(name) == 1]
    count = captures.index("capture0") + 1
    measures = []
    measures += edge_measures("q_rise", CLOCK, "rise", 1, "Q", "rise", vdd)
    measures += edge_measures("qn_fall", CLOCK, "rise", 1, "Q_N", "fall", vdd)
    measures += edge_measures("q_fall", CLOCK, "rise", count, "Q", "fall", vdd)
    measures += edge_measures("qn_rise", CLOCK, "rise", count, "Q_N", "rise", vdd)
    for name, (start, length) in plan.items():
        measures += window_measures(name, start, start + length, vdd, WINDOW_PINS[name])
    measures += [f"meas tran before_quiet avg i(vdd) from={first - run.spacing!r} to={first!r}",
                 f"meas tran q_one find v(Q) at={at['clock_fall']!r}",
                 f"meas tran q_zero find v(Q) at={sum(plan['capture0'])!r}"]
    return deck(run, sources, stop, measures, models, time_step(run, clock_slew), marks), plan


CAPTURE_SLEWS = ("q_rise_slew", "qn_fall_slew", "q_fall_slew", "qn_rise_slew")


def capture_values(plan):
    return tuple(f"{name}_{kind}" for name in ("q_rise", "qn_fall", "q_fall", "qn_rise")
                 for kind in ("delay", "slew")) + tuple(
        f"{window}_{kind}" for window in plan for kind in ("supply", "quiet")) + tuple(
        f"{window}_charge" for window in plan if WINDOW_PINS[window]) + ("before_quiet", "q_one", "q_zero")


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
    """Edges and energies of the capture deck, and the pins' capacitance where its plan holds them."""
    vdd, load = run.corner.vdd, run.load * 1e-12
    figures = checked_edges(run, values, (("q_one", 1), ("q_zero", 0)),
                            ("q_rise", "qn_fall", "q_fall", "qn_rise"), f"clock slew {clock_slew:g} ns")
    clock = run.ramp(clock_slew)
    order = ["before", *plan]
    crossing = {"capture1": clock / 2 + values["q_rise_delay"],
                "capture0": clock / 2 + values["q_fall_delay"]}
    for before, window in zip(order, order[1:]):
        if window in ("idle", "clock_fall0"):
            continue
        # one output rises at each capture, and its load's charge is not the cell's
        charge = load * vdd if window in crossing else 0.0
        figures[f"{window}_energy"] = event_energy(values, window, before, plan[window][1],
                                                   crossing.get(window, clock / 2), vdd, charge)
    figures["clock_fall_capacitance"] = values["clock_fall_charge"] / vdd
    figures["data_fall_capacitance"] = values["data_fall_charge"] / vdd
    if "data_rise" in plan:
        figures["clock_rise_capacitance"] = -values["clock_rise_charge"] / vdd
        figures["data_rise_capacitance"] = -values["data_rise_charge"] / vdd
    return figures


# CLK and D while RESET_B clears a stored 1; the slowest takes each table point
CLEAR_SIDES = ((0, 0), (0, 1), (1, 0), (1, 1))


def clear_deck(run, clear_slew, models, side=(0, 1), marks=(), pins=True):
    """Capture 1, set CLK and D to side, then RESET_B falls (Q falls, Q_N rises) and, with pins, rises again.

    The release gives RESET_B's rise capacitance and energy, which are read at one point only.
    """
    vdd = run.corner.vdd
    clock, data = side
    clear, quiet = run.ramp(clear_slew), run.ramp(run.quiet_slew)
    setting = ("capture1",) + (("clock_fall",) if not clock else ()) + (("data_fall",) if not data else ())
    plan = windows(run, setting, quiet)
    start = sum(plan[setting[-1]])
    for name in ("clear", "release") if pins else ("clear",):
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
    if pins:
        sources.edge(CLEAR, plan["release"][0], 1, clear)
    stop = start
    held = plan["clear"][0]
    measures = []
    measures += edge_measures("q_clear", CLEAR, "fall", 1, "Q", "fall", vdd)
    measures += edge_measures("qn_clear", CLEAR, "fall", 1, "Q_N", "rise", vdd)
    measures += [f"meas tran held_quiet avg i(vdd) from={held - plan[setting[-1]][1] / 4!r} to={held!r}",
                 f"meas tran q_held find v(Q) at={held!r}",
                 f"meas tran q_cleared find v(Q) at={stop!r}"]
    for name in ("clear", "release") if pins else ("clear",):
        start, length = plan[name]
        measures += window_measures(name, start, start + length, vdd, CLEAR)
    return deck(run, sources, stop, measures, models, time_step(run, clear_slew), marks), plan


CLEAR_SLEWS = ("q_clear_slew", "qn_clear_slew")


def clear_values(plan):
    return ("q_clear_delay", "q_clear_slew", "qn_clear_delay", "qn_clear_slew", "held_quiet", "q_held",
            "q_cleared") + tuple(f"{window}_{kind}" for window in ("clear", "release") if window in plan
                                 for kind in ("supply", "quiet", "charge"))


def clear_figures(run, values, plan, clear_slew):
    vdd, load = run.corner.vdd, run.load * 1e-12
    figures = checked_edges(run, values, (("q_held", 1), ("q_cleared", 0)), ("q_clear", "qn_clear"),
                            f"RESET_B slew {clear_slew:g} ns")
    ramp = run.ramp(clear_slew)
    figures["clear_energy"] = event_energy(values, "clear", "held", plan["clear"][1],
                                           ramp / 2 + values["q_clear_delay"], vdd, load * vdd)
    figures["clear_fall_capacitance"] = values["clear_charge"] / vdd
    if "release" in plan:
        figures["release_energy"] = event_energy(values, "release", "clear", plan["release"][1], ramp / 2,
                                                 vdd, 0.0)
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
    width: str = ""     # the pulse width of the Liberty that a pulse kind bounds

    @property
    def pulse(self):
        return bool(self.width)


KINDS = {kind.name: kind for kind in (
    Kind("setup_rise", DATA, "rise"),
    Kind("setup_fall", DATA, "fall"),
    Kind("hold_rise", DATA, "fall"),
    Kind("hold_fall", DATA, "rise"),
    Kind("recovery", CLEAR, "rise"),
    Kind("removal", CLEAR, "low"),
    # A width is searched in each state it may need, and the greatest is taken:
    # CLK pulses capture a 1 and a 0, RESET_B pulses run at each level of CLK and D.
    Kind("pulse_clock_high_one", CLOCK, "rise", "pulse_clock_high"),
    Kind("pulse_clock_high_zero", CLOCK, "fall", "pulse_clock_high"),
    Kind("pulse_clock_low_one", CLOCK, "rise", "pulse_clock_low"),
    Kind("pulse_clock_low_zero", CLOCK, "fall", "pulse_clock_low"),
    Kind("pulse_clear_low_clock_low_data_low", CLEAR, "fall", "pulse_clear_low"),
    Kind("pulse_clear_low_clock_low_data_high", CLEAR, "fall", "pulse_clear_low"),
    Kind("pulse_clear_low_clock_high_data_low", CLEAR, "fall", "pulse_clear_low"),
    Kind("pulse_clear_low_clock_high_data_high", CLEAR, "fall", "pulse_clear_low"),
)}
WIDTHS = ("pulse_clock_high", "pulse_clock_low", "pulse_clear_low")


@dataclass(frozen=True)
class Search:
    kind: Kind
    clock_slew: float   # ns
    pin_slew: float     # ns, of the constrained pin
    reference: float    # clock-to-Q of the edge the kind watches, s
    floor: float = SEARCH_STEP

    def name(self, run):
        return (f"{run.cell} {self.kind.name} at {run.corner.name}, clock slew {self.clock_slew:g} ns, "
                f"{self.kind.pin} slew {self.pin_slew:g} ns")


def reach(run, search):
    """Margins run from -reach to +reach; pulse widths from about the pin's ramp to 2 reach more."""
    return (run.ramp(search.clock_slew) + run.ramp(search.pin_slew)) / 2 + REACH * run.scale


# Stored Q, then CLK, D and RESET_B, just before the test events of each kind.
# hold_rise has D at the 0 it must capture, and a CLK low pulse the value it
# takes in while the high clock shuts the master.
START = {
    "setup_rise": (0, 0, 0, 1),
    "setup_fall": (1, 0, 1, 1),
    "hold_rise": (1, 0, 0, 1),
    "hold_fall": (0, 0, 1, 1),
    "recovery": (0, 0, 1, 0),
    "removal": (0, 0, 1, 0),
    "pulse_clock_high_one": (0, 0, 1, 1),
    "pulse_clock_high_zero": (1, 0, 0, 1),
    "pulse_clock_low_one": (0, 1, 1, 1),
    "pulse_clock_low_zero": (1, 1, 0, 1),
    "pulse_clear_low_clock_low_data_low": (1, 0, 0, 1),
    "pulse_clear_low_clock_low_data_high": (1, 0, 1, 1),
    "pulse_clear_low_clock_high_data_low": (1, 1, 0, 1),
    "pulse_clear_low_clock_high_data_high": (1, 1, 1, 1),
}


def prepare(sources, run, search, start, first):
    """Edges that force the kind's starting state from start; returns when they have settled.

    A stored 0 comes from RESET_B, a stored 1 from a capture. Q after a test is
    not known, so every cycle but a deck's first forces it again; the first
    starts from power-up, where every pin is low and RESET_B has cleared Q.
    """
    stored, clock, data, clear = START[search.kind.name]
    quiet = run.ramp(run.quiet_slew)
    ramps = {CLOCK: min(quiet, run.ramp(search.clock_slew)), DATA: quiet, CLEAR: quiet}
    ramps[search.kind.pin] = min(quiet, ramps[search.kind.pin], run.ramp(search.pin_slew))
    t = start

    def move(pin, level, settle):
        nonlocal t
        if sources.level(pin) != level:
            sources.edge(pin, t, level, ramps[pin])
            t += ramps[pin] + settle

    move(CLOCK, 0, run.inner_settle)
    if stored:
        move(CLEAR, 1, run.inner_settle)
        move(DATA, 1, run.inner_settle)
        sources.edge(CLOCK, t, 1, ramps[CLOCK])
        t += ramps[CLOCK] + run.settle
        move(CLOCK, 0, run.inner_settle)
    elif not first:
        move(CLEAR, 0, run.settle)
    if clock:
        move(DATA, stored, run.inner_settle)
        move(CLEAR, 1, run.inner_settle)
        move(CLOCK, 1, run.settle)
    move(DATA, data, run.inner_settle)
    move(CLEAR, clear, run.inner_settle)
    return t


def add_cycle(sources, run, search, start, margin, room, first=False):
    """Events of one cycle from start; returns the test edge's 50 % time and the cycle's end.

    room is the largest margin of the deck, so that every cycle of a deck
    has the same shape.
    """
    kind = search.kind
    clock, pin = run.ramp(search.clock_slew), run.ramp(search.pin_slew)
    ready = prepare(sources, run, search, start, first)
    # the earliest edge of the pin comes room before the clock's crossing
    lead = max(0.0, room + pin / 2 - clock / 2)
    after = max(PUSH_OUT * search.reference, room + pin / 2) + run.settle
    if kind.name in ("setup_rise", "setup_fall", "recovery"):
        test = ready + lead
        crossing = test + clock / 2
        level = 0 if kind.name == "setup_fall" else 1
        sources.edge(kind.pin, crossing - margin - pin / 2, level, pin)
        sources.edge(CLOCK, test, 1, clock)
    elif kind.name in ("hold_rise", "hold_fall", "removal"):
        test = ready + lead
        crossing = test + clock / 2
        level = 0 if kind.name == "hold_fall" else 1
        sources.edge(CLOCK, test, 1, clock)
        sources.edge(kind.pin, crossing + margin - pin / 2, level, pin)
    elif kind.width == "pulse_clock_high":
        test = ready
        crossing = test + clock / 2
        sources.edge(CLOCK, test, 1, clock)
        sources.edge(CLOCK, test + margin, 0, clock)
    elif kind.width == "pulse_clock_low":
        test = ready + room
        crossing = test + clock / 2
        sources.edge(CLOCK, test - margin, 0, clock)
        sources.edge(CLOCK, test, 1, clock)
        after = PUSH_OUT * search.reference + run.settle
    elif kind.width == "pulse_clear_low":
        test = ready
        crossing = test + pin / 2
        sources.edge(CLEAR, test, 0, pin)
        sources.edge(CLEAR, test + margin, 1, pin)
    else:
        raise CharacteriseError(f"unknown constraint kind {kind.name}")
    return crossing, crossing + after


def constraint_deck(run, search, margins, models):
    """One cycle for each margin; each prints whether the flip-flop met it."""
    sources = Sources()
    start = run.spacing
    room = max(abs(margin) for margin in margins)
    measures = []
    for number, margin in enumerate(margins):
        crossing, end = add_cycle(sources, run, search, start, margin, room, first=number == 0)
        measures += cycle_measures(run, search, number, crossing, end)
        start = end
    step = time_step(run, search.clock_slew, search.pin_slew, floor=search.floor)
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


def search_range(run, search, share=1.0):
    """Margins from -reach to +reach; pulse widths from a little over the pin's ramp to 2 reach more.

    share narrows the range about its middle, or about its least width for a pulse.
    """
    span = share * reach(run, search)
    # the narrowest pulse is a triangle a little wider than its ramp
    ramp = 1.05 * run.ramp(search.pin_slew)
    return (ramp, ramp + 2 * span) if search.kind.pulse else (-span, span)


def search_constraint(run, search, models, simulate):
    """The least margin met, within the full range over 2 ** (HALVINGS + 1).

    simulate(deck, values) runs one deck and returns its values. Each deck
    holds one margin, halving the bracket. An end of the range that no deck
    has tried is tried last: the least margin must fail and the greatest must
    pass, or the narrow range gives way to the full one. The result is the
    passing end of the last bracket, so it never claims less margin than the
    flip-flop needs.
    """
    name = search.name(run)

    def met(margin):
        values = simulate(constraint_deck(run, search, [margin], models), constraint_values(search, 1))
        return verdicts(run, search, values, 1)[0]

    for share, halvings in ((NARROW, HALVINGS), (1.0, HALVINGS + 1)):
        least, greatest = (round(end, 15) for end in search_range(run, search, share))
        low, high = least, greatest
        for _ in range(halvings):
            middle = round((low + high) / 2, 15)
            if met(middle):
                high = middle
            else:
                low = middle
        if high == greatest and not met(greatest):
            missed = f"fails even the largest margin {greatest * 1e12:.4g} ps"
        elif low == least and met(least):
            missed = f"meets even the smallest margin {least * 1e12:.4g} ps, so the range holds no bound"
        else:
            return high
    raise CharacteriseError(f"{name}: the flip-flop {missed}")


# JOBS
# Each runs in a worker of the characteriser's pool, in the worker's own folder,
# and returns its figures with the number of ngspice runs it took.

def simulate(deck_text, names, folder, what):
    try:
        return parse_values(run_deck(deck_text, folder), names)
    except SimulationError as error:
        raise CharacteriseError(f"{what}: {error}") from None


def capture_run(simulate_deck, run, clock_slew, models, pins=True):
    """Capture figures at one point, its output edges sampled finely enough."""
    what = f"{run.describe()}, clock slew {clock_slew:g} ns"
    _, plan = capture_deck(run, clock_slew, models, pins=pins)
    try:
        output = sampled_run(simulate_deck,
                             lambda marks: capture_deck(run, clock_slew, models, marks, pins)[0],
                             CAPTURE_SLEWS, time_step(run, clock_slew), what)
        return capture_figures(run, parse_values(output, capture_values(plan)), plan, clock_slew)
    except SimulationError as error:
        raise CharacteriseError(f"{what}: {error}") from None


def clear_run(simulate_deck, run, clear_slew, side, models, pins=True):
    """Clear figures at one point and side state, its output edges sampled finely enough."""
    what = f"{run.describe()}, RESET_B slew {clear_slew:g} ns, CLK={side[0]} D={side[1]}"
    _, plan = clear_deck(run, clear_slew, models, side, pins=pins)
    try:
        output = sampled_run(simulate_deck,
                             lambda marks: clear_deck(run, clear_slew, models, side, marks, pins)[0],
                             CLEAR_SLEWS, time_step(run, clear_slew), what)
        return clear_figures(run, parse_values(output, clear_values(plan)), plan, clear_slew)
    except SimulationError as error:
        raise CharacteriseError(f"{what}: {error}") from None


def row_job(runs, slew, pins_at, models, folder):
    """Capture and clear figures at one slew and every load, in one session.

    runs holds one Run a load; the decks at load index pins_at, if any, also
    give the input pins' capacitance and energy. Keys are ("capture", load
    index) and ("clear", load index, side).
    """
    found = {}
    with Runs(folder) as simulate_deck:
        for j, run in enumerate(runs):
            found["capture", j] = capture_run(simulate_deck, run, slew, models, j == pins_at)
            for side in CLEAR_SIDES:
                found["clear", j, side] = clear_run(simulate_deck, run, slew, side, models, j == pins_at)
        return found, simulate_deck.count


def leakage_job(run, models, folder):
    values = simulate(leakage_deck(run, models), leakage_values(), folder, f"{run.describe()}, leakage")
    return leakage_figures(run, values), 1


def constraint_job(run, search, models, folder):
    name = search.name(run)
    with Runs(folder) as simulate_deck:
        try:
            value = search_constraint(run, search, models,
                                      lambda text, names: parse_values(simulate_deck(text), names))
        except SimulationError as error:
            raise CharacteriseError(f"{name}: {error}") from None
        except CharacteriseError as error:
            raise CharacteriseError(str(error) if str(error).startswith(name) else f"{name}: {error}") from None
        return value, simulate_deck.count

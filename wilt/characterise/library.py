import heapq
import itertools
import json
import os
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from wilt import catalogue
from wilt.characterise import CharacteriseError
from wilt.characterise.arcs import arcs_of, describe, input_states
from wilt.characterise.bench import (ARC_SLEWS, ARC_VALUES, Point, arc_deck, arc_figures, check_ports,
                                     leakage_deck, models_path, read_ports, sampled_run, schedule)
from wilt.characterise import sequential
from wilt.characterise.corners import grid, round_scale, stage_time
from wilt.ngspice import Runs, SimulationError, parse_values, run_deck

# pin capacitance is read at this input slew and the least load
CAPACITANCE_SLEW = 2
EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Subject:
    name: str
    expression: str
    netlist: str
    area: float
    drive: float = 1.0


@dataclass(frozen=True)
class Register:
    """A flip-flop with the pins of sequential.PORTS."""
    name: str
    netlist: str
    area: float
    drive: float = 1.0


# CELLS OF THE BUILD
def layout_area(name, build):
    record = build / "records" / f"{name}.json"
    if not record.is_file():
        raise CharacteriseError(f"{name}: no layout record at {record} (run make library)")
    try:
        return float(json.loads(record.read_text())["area_um2"])
    except (ValueError, KeyError, TypeError) as error:
        raise CharacteriseError(f"{name}: layout record {record} gives no area_um2 "
                                f"({type(error).__name__}: {error})") from None


def subjects_of(names, build):
    """Combinational cells by name, and each flip-flop of the catalogue named."""
    staged = {entry.name: entry for entry in catalogue.STAGE_CELLS}
    subjects = []
    for name in names:
        netlist = (build / "extracted" / f"{name}.spice").resolve()
        if name in staged:
            subjects.append(Register(name, netlist, layout_area(name, build), staged[name].drive))
            continue
        entry = catalogue.entry(name)
        subjects.append(Subject(name, entry.expression, netlist, layout_area(name, build), entry.drive))
    return subjects



# RUN COUNT

def planned_runs(subject, corner_count=1):
    """ngspice runs planned for one cell at each corner: its leakage run and its tables, and for a
    flip-flop its searches. A table run repeated for its output edges counts again when done."""
    points = len(grid(1.0).slews) * len(grid(1.0).loads)
    if isinstance(subject, Register):
        searches = len(searches_of(grid(1.0), {}))
        return corner_count * (1 + (1 + len(sequential.CLEAR_SIDES)) * points
                               + searches * sequential.HALVINGS)
    return corner_count * (1 + sum(len(arc.states) * points for arc in arcs_of(subject.expression)))


def run_count(subjects, corners):
    """ngspice runs planned for a library: a scale run a corner and each cell's runs."""
    return len(corners) + sum(planned_runs(subject, len(corners)) for subject in subjects)


# JOBS
# Each task runs in a worker of the pool, in the worker's own folder, and
# returns its figures with the ngspice runs it took.

def _folder(workdir):
    return Path(workdir) / f"worker-{os.getpid()}"


def leakage_job(subject, ports, corner, states, models, folder):
    """Supply current and the high inputs' current of each state, in A."""
    deck = leakage_deck(subject.name, subject.netlist, ports, corner, states, models)
    names = [f"{kind}{number}" for number in range(len(states)) for kind in ("supply", "inputs")]
    try:
        values = parse_values(run_deck(deck, folder), names)
    except SimulationError as error:
        raise CharacteriseError(f"{subject.name} leakage at {corner.name}: {error}") from None
    currents = {}
    for number, state in enumerate(states):
        supply, inputs = values[f"supply{number}"], values[f"inputs{number}"]
        if not supply > 0:
            raise CharacteriseError(f"{subject.name} leakage at {corner.name} ({describe(state)}): "
                                    f"supply current {supply:g} A is not positive")
        currents[state] = (supply, inputs)
    return currents, 1


def table_job(points, models, folder):
    """Values of each point of one arc at one side state, keyed by table index, in one session."""
    found = {}
    with Runs(folder) as simulate:
        for point in points:
            try:
                output = sampled_run(simulate, lambda marks: arc_deck(point, models, marks), ARC_SLEWS,
                                     schedule(point)["step"], point.name())
                found[point.index] = parse_values(output, ARC_VALUES)
            except SimulationError as error:
                raise CharacteriseError(f"{point.name()}: {error}") from None
        return found, simulate.count


# TABLES

def worst(candidates, key):
    """The candidate whose figure key is greatest; the first of equals."""
    if not candidates:
        raise CharacteriseError(f"no side state to pick the worst {key} from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[1][key] > best[1][key]:
            best = candidate
    return best


def arc_tables(arc, figures, size):
    """5 by 5 tables of one arc, each point at its slowest side state for that output edge.

    figures maps (state, i, j) to the figures of one run. The transition and
    energy of an edge come from the state whose delay is taken.
    """
    tables = {}
    for edge in EDGES:
        delay, transition, energy = [], [], []
        for i in range(size[0]):
            rows = [[], [], []]
            for j in range(size[1]):
                _, chosen = worst([(state, figures[state, i, j]) for state in arc.states],
                                  f"cell_{edge}")
                rows[0].append(chosen[f"cell_{edge}"])
                rows[1].append(chosen[f"{edge}_transition"])
                rows[2].append(chosen[f"{edge}_energy"])
            delay.append(rows[0])
            transition.append(rows[1])
            energy.append(rows[2])
        tables[f"cell_{edge}"] = delay
        tables[f"{edge}_transition"] = transition
        tables[f"{edge}_power"] = energy
    return tables


def pin_capacitance(arc, figures):
    rise = max(figures[state, CAPACITANCE_SLEW, 0]["input_rise_capacitance"] for state in arc.states)
    fall = max(figures[state, CAPACITANCE_SLEW, 0]["input_fall_capacitance"] for state in arc.states)
    return dict(rise_capacitance=rise, fall_capacitance=fall, capacitance=max(rise, fall))


# FLIP-FLOPS

def searches_of(table_grid, captures, clears=None, floor=sequential.SEARCH_STEP):
    """(key, Search) of every constraint of a flip-flop at one corner.

    captures and clears map (slew index, load index) to the delay decks'
    figures, which give each search its reference delay; empty ones give 0.
    """
    slews = table_grid.slews

    def reference(figures, key, name):
        return figures[key][name] if figures else 0.0

    found = []
    for kind in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal"):
        watched = "q_rise_delay" if sequential.KINDS[kind].output == "rise" else "q_fall_delay"
        for i in sequential.CONSTRAINT_SLEWS:
            for j in sequential.CONSTRAINT_SLEWS:
                search = sequential.Search(sequential.KINDS[kind], slews[i], slews[j],
                                           reference(captures, (i, 0), watched), floor)
                found.append(((kind, i, j), search))
    sharp = sequential.PULSE_SLEW
    for kind in sequential.KINDS.values():
        if not kind.pulse:
            continue
        if kind.pin == sequential.CLEAR:
            figures, watched = clears, "q_clear_delay"
        else:
            figures, watched = captures, f"q_{kind.output}_delay"
        search = sequential.Search(kind, slews[sharp], slews[sharp], reference(figures, (sharp, 0), watched),
                                   floor)
        found.append(((kind.name, sharp, sharp), search))
    return found


def register_figures(results, corner, subject, table_grid, rows=None):
    """Capture figures at each point, and the clear figures of the slowest side state there.

    Each output's clear edge takes the side state whose delay to it is greatest,
    and its slew goes with it. The clear's energy is the greatest over the side
    states, since their delays at the slowest RESET_B edges lie within 3 ps and
    the pick among them would be chance. rows limits the slews read to those done.
    """
    captures, clears = {}, {}
    for i in (range(len(table_grid.slews)) if rows is None else rows):
        for j in range(len(table_grid.loads)):
            captures[i, j] = results[corner.name, subject.name, "capture", i, j]
            sides = [(side, results[corner.name, subject.name, "clear", i, j, side])
                     for side in sequential.CLEAR_SIDES]
            _, q = worst(sides, "q_clear_delay")
            _, q_n = worst(sides, "qn_clear_delay")
            _, costliest = worst(sides, "clear_energy")
            clears[i, j] = dict(q, **{key: value for key, value in q_n.items() if key.startswith("qn_")},
                                clear_energy=costliest["clear_energy"])
    return captures, clears


def register_runs(subject, ports, corner, scale):
    table_grid = grid(scale, subject.drive)
    quiet = table_grid.slews[sequential.QUIET_SLEW]
    return table_grid, {load: sequential.Run(subject.name, str(subject.netlist), ports, corner, scale,
                                             load, quiet)
                        for load in table_grid.loads}


def pulse_widths(cell, constraints):
    """Each Liberty pulse width, the greatest of its kinds' searches."""
    found = {}
    for kind, values in constraints.items():
        width = sequential.KINDS[kind].width
        if width:
            found[width] = max(found.get(width, 0.0), *values.values())
    missing = [width for width in sequential.WIDTHS if width not in found]
    if missing:
        raise CharacteriseError(f"{cell}: no search of {', '.join(missing)}")
    return found


def flipflop_cell(subject, table_grid, figures):
    """The Liberty writer's figures of one flip-flop at one corner, in SI units."""
    size = range(len(table_grid.slews)), range(len(table_grid.loads))
    captures, clears = figures["capture"], figures["clear"]

    def table(source, name, share=1.0):
        return [[source[i, j][name] * share for j in size[1]] for i in size[0]]

    clock_tables = {
        "Q": dict(cell_rise=table(captures, "q_rise_delay"), rise_transition=table(captures, "q_rise_slew"),
                  cell_fall=table(captures, "q_fall_delay"), fall_transition=table(captures, "q_fall_slew"),
                  # each capture's energy is shared between the two outputs, which both switch
                  rise_power=table(captures, "capture1_energy", 0.5),
                  fall_power=table(captures, "capture0_energy", 0.5)),
        "Q_N": dict(cell_rise=table(captures, "qn_rise_delay"),
                    rise_transition=table(captures, "qn_rise_slew"),
                    cell_fall=table(captures, "qn_fall_delay"),
                    fall_transition=table(captures, "qn_fall_slew"),
                    rise_power=table(captures, "capture0_energy", 0.5),
                    fall_power=table(captures, "capture1_energy", 0.5)),
    }
    clear_tables = {
        "Q": dict(cell_fall=table(clears, "q_clear_delay"), fall_transition=table(clears, "q_clear_slew"),
                  fall_power=table(clears, "clear_energy", 0.5)),
        "Q_N": dict(cell_rise=table(clears, "qn_clear_delay"), rise_transition=table(clears, "qn_clear_slew"),
                    rise_power=table(clears, "clear_energy", 0.5)),
    }
    point = (CAPACITANCE_SLEW, 0)
    capture, clear = captures[point], clears[point]
    pins = {}
    for pin, (rise, fall) in ((sequential.CLOCK, ("clock_rise", "clock_fall")),
                              (sequential.DATA, ("data_rise", "data_fall")),
                              (sequential.CLEAR, ("clear_rise", "clear_fall"))):
        source = clear if pin == sequential.CLEAR else capture
        rise_c, fall_c = source[f"{rise}_capacitance"], source[f"{fall}_capacitance"]
        pins[pin] = dict(rise_capacitance=rise_c, fall_capacitance=fall_c, capacitance=max(rise_c, fall_c))
    energy = {sequential.CLOCK: (capture["clock_rise_energy"], capture["clock_fall_energy"]),
              sequential.DATA: (capture["data_rise_energy"], capture["data_fall_energy"]),
              sequential.CLEAR: (clear["release_energy"], 0.0)}
    constraints = {}
    for (kind, i, j), value in figures["constraints"].items():
        constraints.setdefault(kind, {})[i, j] = value
    order = sequential.CONSTRAINT_SLEWS
    tables = {kind: [[values[i, j] for j in order] for i in order]
              for kind, values in constraints.items() if not sequential.KINDS[kind].pulse}
    pulses = pulse_widths(subject.name, constraints)
    return dict(name=subject.name, kind="flipflop", area=subject.area, grid=table_grid,
                constraint_slews=tuple(table_grid.slews[k] for k in order), pins=pins,
                leakage=figures["leakage"], clock_tables=clock_tables, clear_tables=clear_tables,
                constraints=tables, pulses=pulses, energy=energy)


# LIBRARY
# Tasks go to the pool in order of priority: the flip-flop's rows at the
# constraint slews first, since its searches start from their delays, then
# the searches as their rows come in, then the rest, smallest last.

ROWS_FIRST, SEARCHES, TABLES = 0, 1, 2


@dataclass(order=True)
class Task:
    priority: int
    order: int
    job: object = field(compare=False)
    args: tuple = field(compare=False)
    key: tuple = field(compare=False)
    owner: tuple = field(compare=False)


def characterise(subjects, corners, workdir, jobs=None, log=print, search_step=sequential.SEARCH_STEP):
    """Figures of every subject at every corner, keyed by corner name, then cell name.

    search_step is the floor of the searches' time step at the first corner.
    """
    workdir = Path(workdir)
    models = models_path()
    jobs = jobs or len(os.sched_getaffinity(0))
    cells, registers = [], []
    for subject in subjects:
        ports = read_ports(subject.netlist, subject.name)
        if isinstance(subject, Register):
            sequential.check_ports(subject.name, ports)
            registers.append((subject, ports))
            continue
        arcs = arcs_of(subject.expression)
        inputs = [arc.pin for arc in arcs]
        check_ports(subject.name, ports, inputs)
        cells.append((subject, arcs, inputs, ports))

    reference = stage_time(corners[0], workdir / "scale")
    scales = {corners[0].name: 1.0}
    for corner in corners[1:]:
        scales[corner.name] = round_scale(stage_time(corner, workdir / "scale") / reference)
    plans = [(corner, subject, arcs, inputs, ports, grid(scales[corner.name], subject.drive))
             for corner in corners for subject, arcs, inputs, ports in cells]

    tasks, points = [], {}

    def add(priority, job, args, key, owner, counted=False):
        heapq.heappush(tasks, Task(priority, next(counter), job, args, key, owner))
        if not counted:
            owners_open[owner] = owners_open.get(owner, 0) + 1

    counter = itertools.count()
    owners_open, owners = {}, {}
    needed = sorted(set(sequential.CONSTRAINT_SLEWS) | {sequential.PULSE_SLEW})
    for corner in corners:
        folder = workdir / corner.name
        for subject, ports in registers:
            owner = (corner.name, subject.name)
            owners[owner] = dict(planned=planned_runs(subject), done=0, cpu=0.0)
            table_grid, runs = register_runs(subject, ports, corner, scales[corner.name])
            # the searches, added when their rows are done, are counted now
            owners_open[owner] = len(searches_of(table_grid, {}))
            add(TABLES, sequential.leakage_job, (runs[table_grid.loads[0]], models, folder),
                (*owner, "leakage"), owner)
            loads = [runs[load] for load in table_grid.loads]
            for i, slew in enumerate(table_grid.slews):
                # the input pins are read at CAPACITANCE_SLEW and the least load
                pins_at = 0 if i == CAPACITANCE_SLEW else None
                add(ROWS_FIRST if i in needed else TABLES, sequential.row_job,
                    (loads, slew, pins_at, models, folder), (*owner, "row", i), owner)
    for corner, subject, arcs, inputs, ports, table_grid in plans:
        folder = workdir / corner.name
        owner = (corner.name, subject.name)
        owners[owner] = dict(planned=planned_runs(subject), done=0, cpu=0.0)
        add(TABLES, leakage_job, (subject, ports, corner, input_states(inputs), models, folder), owner, owner)
        for arc in arcs:
            for state in arc.states:
                table = []
                for i, slew in enumerate(table_grid.slews):
                    for j, load in enumerate(table_grid.loads):
                        point = Point(subject.name, str(subject.netlist), ports, corner, arc.pin,
                                      arc.sense, state, slew, load, (i, j), scales[corner.name],
                                      subject.drive)
                        points[corner.name, subject.name, arc.pin, state, i, j] = point
                        table.append(point)
                add(TABLES, table_job, (table, models, folder), (*owner, arc.pin, state), owner)

    results = {}
    released = set()
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        running = {}
        while tasks or running:
            while tasks and len(running) < jobs:
                task = heapq.heappop(tasks)
                running[pool.submit(_timed, task.job, *task.args)] = task
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                task = running.pop(future)
                if future.exception() is not None:
                    for other in running:
                        other.cancel()
                    raise future.exception()
                figures, runs, cpu = future.result()
                store(results, task.key, figures)
                owner = owners[task.owner]
                owner["done"] += runs
                owner["cpu"] += cpu
                owners_open[task.owner] -= 1
                if owners_open[task.owner] == 0:
                    corner_name, cell = task.owner
                    log(f"{cell} at {corner_name}: {owner['done']} runs of {owner['planned']} planned, "
                        f"{owner['cpu']:.0f} CPU-s, {time.monotonic() - started:.0f} s elapsed")
            for corner in corners:
                folder = workdir / corner.name
                for subject, ports in registers:
                    owner = (corner.name, subject.name)
                    if owner in released or any((*owner, "capture", i, 0) not in results for i in needed):
                        continue
                    released.add(owner)
                    table_grid, runs = register_runs(subject, ports, corner, scales[corner.name])
                    captures, clears = register_figures(results, corner, subject, table_grid, needed)
                    for key, search in searches_of(table_grid, captures, clears, search_step):
                        add(SEARCHES, sequential.constraint_job,
                            (runs[table_grid.loads[0]], search, models, folder),
                            (*owner, "constraint", *key), owner, counted=True)
    log(f"{sum(owner['done'] for owner in owners.values())} runs in {time.monotonic() - started:.0f} s "
        f"on {jobs} workers")

    library = {}
    for corner, subject, arcs, inputs, ports, table_grid in plans:
        leakage = results[corner.name, subject.name]
        cell = dict(name=subject.name, expression=subject.expression, area=subject.area,
                    grid=table_grid, pins={}, arcs=[],
                    leakage=[(state, corner.vdd * (supply + inputs))
                             for state, (supply, inputs) in leakage.items()])
        size = (len(table_grid.slews), len(table_grid.loads))
        for arc in arcs:
            figures = {}
            for state in arc.states:
                currents = arc_leakage(leakage, inputs, state, arc.pin)
                for i in range(size[0]):
                    for j in range(size[1]):
                        key = (corner.name, subject.name, arc.pin, state, i, j)
                        figures[state, i, j] = arc_figures(points[key], results[key], currents)
            cell["arcs"].append(dict(pin=arc.pin, sense=arc.sense,
                                     tables=arc_tables(arc, figures, size)))
            cell["pins"][arc.pin] = pin_capacitance(arc, figures)
        library.setdefault(corner.name, {})[subject.name] = cell
    for corner in corners:
        for subject, ports in registers:
            table_grid, _ = register_runs(subject, ports, corner, scales[corner.name])
            captures, clears = register_figures(results, corner, subject, table_grid)
            mine = {key[2:]: value for key, value in results.items()
                    if isinstance(key, tuple) and key[:2] == (corner.name, subject.name) and len(key) > 2}
            figures = {"leakage": mine[("leakage",)], "capture": captures, "clear": clears,
                       "constraints": {key[1:]: value for key, value in mine.items()
                                       if key[0] == "constraint"}}
            library.setdefault(corner.name, {})[subject.name] = flipflop_cell(subject, table_grid, figures)
    return library, scales


def store(results, key, figures):
    """Results under the keys the tables read: a gate table point by point, a flip-flop row by run."""
    if key[2:3] == ("row",):
        i = key[3]
        for (kind, j, *side), value in figures.items():
            results[(*key[:2], kind, i, j, *side)] = value
    elif len(key) == 4 and isinstance(key[3], tuple):
        for (i, j), value in figures.items():
            results[(*key, i, j)] = value
    else:
        results[key] = figures


def _timed(job, *args):
    """A task's figures and runs, and the CPU time it and its ngspice runs took.

    The last argument, a corner's folder, becomes the worker's own folder in it.
    """
    *rest, workdir = args
    before = os.times()
    figures, runs = job(*rest, _folder(workdir))
    after = os.times()
    cpu = sum(getattr(after, name) - getattr(before, name)
              for name in ("user", "system", "children_user", "children_system"))
    return figures, runs, cpu


def full_state(inputs, side, pin, value):
    values = dict(side, **{pin: value})
    return tuple((name, values[name]) for name in inputs)


def arc_leakage(leakage, inputs, side, pin):
    """Supply current of an arc's side state with its pin low, then high, from the leakage run."""
    return tuple(leakage[full_state(inputs, side, pin, value)][0] for value in (False, True))

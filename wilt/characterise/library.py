import json
import os
import time
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from wilt import catalogue
from wilt.characterise import CharacteriseError
from wilt.characterise.arcs import arcs_of, describe, input_states
from wilt.characterise.bench import (ARC_VALUES, Point, arc_deck, arc_figures, check_ports,
                                     leakage_deck, models_path, read_ports)
from wilt.characterise.corners import grid, round_scale, stage_time
from wilt.ngspice import SimulationError, parse_values, run_deck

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


# CELLS OF THE BUILD
def subjects_of(names, build):
    subjects = []
    for name in names:
        entry = catalogue.entry(name)
        record = build / "records" / f"{name}.json"
        if not record.is_file():
            raise CharacteriseError(f"{name}: no layout record at {record} (run make library)")
        try:
            area = float(json.loads(record.read_text())["area_um2"])
        except (ValueError, KeyError, TypeError) as error:
            raise CharacteriseError(f"{name}: layout record {record} gives no area_um2 "
                                    f"({type(error).__name__}: {error})") from None
        netlist = (build / "extracted" / f"{name}.spice").resolve()
        subjects.append(Subject(name, entry.expression, netlist, area, entry.drive))
    return subjects



# RUN COUNT

def run_count(subjects, corners):
    """ngspice runs for a library: a scale run a corner, then a leakage run and a table of runs
    for every side state of every arc of each cell."""
    per_corner = 0
    for subject in subjects:
        per_corner += 1
        for arc in arcs_of(subject.expression):
            per_corner += len(arc.states) * len(grid(1.0).slews) * len(grid(1.0).loads)
    return len(corners) * (1 + per_corner)


# JOBS

def _folder(workdir):
    return Path(workdir) / f"worker-{os.getpid()}"


def leakage_job(subject, ports, corner, states, models, workdir):
    """Supply current and the high inputs' current of each state, in A."""
    deck = leakage_deck(subject.name, subject.netlist, ports, corner, states, models)
    names = [f"{kind}{number}" for number in range(len(states)) for kind in ("supply", "inputs")]
    try:
        values = parse_values(run_deck(deck, _folder(workdir)), names)
    except SimulationError as error:
        raise CharacteriseError(f"{subject.name} leakage at {corner.name}: {error}") from None
    currents = {}
    for number, state in enumerate(states):
        supply, inputs = values[f"supply{number}"], values[f"inputs{number}"]
        if not supply > 0:
            raise CharacteriseError(f"{subject.name} leakage at {corner.name} ({describe(state)}): "
                                    f"supply current {supply:g} A is not positive")
        currents[state] = (supply, inputs)
    return currents


def arc_job(point, models, workdir):
    try:
        return parse_values(run_deck(arc_deck(point, models), _folder(workdir)), ARC_VALUES)
    except SimulationError as error:
        raise CharacteriseError(f"{point.name()}: {error}") from None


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


# LIBRARY

def characterise(subjects, corners, workdir, jobs=None, log=print):
    """Figures of every subject at every corner, keyed by corner name, then cell name."""
    workdir = Path(workdir)
    models = models_path()
    jobs = jobs or len(os.sched_getaffinity(0))
    cells = []
    for subject in subjects:
        arcs = arcs_of(subject.expression)
        inputs = [arc.pin for arc in arcs]
        ports = read_ports(subject.netlist, subject.name)
        check_ports(subject.name, ports, inputs)
        cells.append((subject, arcs, inputs, ports))

    reference = stage_time(corners[0], workdir / "scale")
    scales = {corners[0].name: 1.0}
    for corner in corners[1:]:
        scales[corner.name] = round_scale(stage_time(corner, workdir / "scale") / reference)
    plans = [(corner, subject, arcs, inputs, ports, grid(scales[corner.name], subject.drive))
             for corner in corners for subject, arcs, inputs, ports in cells]

    points, futures = {}, {}
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for corner, subject, arcs, inputs, ports, table_grid in plans:
            folder = workdir / corner.name
            states = input_states(inputs)
            key = (corner.name, subject.name)
            futures[pool.submit(leakage_job, subject, ports, corner, states, models, folder)] = key
            for arc in arcs:
                for state in arc.states:
                    for i, slew in enumerate(table_grid.slews):
                        for j, load in enumerate(table_grid.loads):
                            point = Point(subject.name, str(subject.netlist), ports, corner, arc.pin,
                                          arc.sense, state, slew, load, (i, j),
                                          scales[corner.name], subject.drive)
                            key = (corner.name, subject.name, arc.pin, state, i, j)
                            points[key] = point
                            futures[pool.submit(arc_job, point, models, folder)] = key
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            for future in pending:
                future.cancel()
            raise failed[0].exception()
    results = {key: future.result() for future, key in futures.items()}
    log(f"{len(futures)} runs in {time.monotonic() - started:.0f} s on {jobs} workers")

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
                low = full_state(inputs, state, arc.pin, False)
                high = full_state(inputs, state, arc.pin, True)
                for i in range(size[0]):
                    for j in range(size[1]):
                        key = (corner.name, subject.name, arc.pin, state, i, j)
                        figures[state, i, j] = arc_figures(points[key], results[key],
                                                           (leakage[low][0], leakage[high][0]))
            cell["arcs"].append(dict(pin=arc.pin, sense=arc.sense,
                                     tables=arc_tables(arc, figures, size)))
            cell["pins"][arc.pin] = pin_capacitance(arc, figures)
        library.setdefault(corner.name, {})[subject.name] = cell
    return library, scales


def full_state(inputs, side, pin, value):
    values = dict(side, **{pin: value})
    return tuple((name, values[name]) for name in inputs)

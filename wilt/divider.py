import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from wilt import catalogue, tech
from wilt.characterise import CharacteriseError
from wilt.characterise.bench import models_path, read_ports
from wilt.characterise.corners import Corner
from wilt.flipflop import ROOT, BenchError, period_at, run_bench
from wilt.ngspice import SimulationError, parse_values, run_deck

# the study's supplies and the die's lowest candidate, and the corners of the plan
SUPPLIES = (1.2, 0.9, 0.6, 0.45, 0.35, 0.3, 0.25, 0.2)
PROCESSES = ("tt", "ss", "sf", "fs")
TEMPERATURE = 25.0
# a divide-by-two stage runs this many clock periods after reset
PERIODS = 8
STEPS_PER_PERIOD = 200
EDGE_SHARE = 0.02
LEVEL_SHARE = 0.1
# The study clocks the flip-flop SLOWER times slower than the function bench,
# whose vdd over summed on-current favours sf and fs: at sf and 0.35 V the
# flip-flop missed captures at the function bench's 843 ns and divided at four
# times that.
SLOWER = 8.0
# toggle limit: a bisection in log period between the study's period and SPAN
# times less, in a fixed number of steps
SPAN = 64.0
TOGGLE_STEPS = 8
# lowest supply: a bisection between these supplies, in a fixed number of steps
LOWEST_RANGE = (0.05, 0.5)
LOWEST_STEPS = 6


# DIVIDE BY TWO

def divider_deck(cell, netlist, ports, corner, period, models):
    """D on Q_N; reset for one period with the clock low, then PERIODS rising edges.

    Q is sampled just before each rising edge after the first, where it must
    have toggled once for every edge.
    """
    vdd, edge = corner.vdd, EDGE_SHARE * period
    release = 1.25 * period
    clock = [(0.0, 0.0)]
    for k in range(PERIODS):
        rise = (2 + k) * period
        clock += [(rise, 0.0), (rise + edge, vdd), (rise + period / 2, vdd), (rise + period / 2 + edge, 0.0)]
    reset = [(0.0, 0.0), (release, 0.0), (release + edge, vdd)]
    nodes = {"CLK": "CLK", "D": "QN", "RESET_B": "RESET_B", "Q": "Q", "Q_N": "QN", "VDD": "VDD", "VSS": "VSS"}
    stop = (2 + PERIODS) * period
    lines = [f"* {cell} dividing by two at {corner.name}, clock period {period:.4g} s",
             f".lib {models} mos_{corner.process}",
             f".temp {corner.temp!r}",
             f".include {netlist}",
             f"vdd VDD 0 {vdd!r}",
             "vss VSS 0 0",
             "vclk CLK 0 pwl(" + " ".join(f"{t!r} {v!r}" for t, v in clock) + ")",
             "vreset RESET_B 0 pwl(" + " ".join(f"{t!r} {v!r}" for t, v in reset) + ")",
             f"xdut {' '.join(nodes[port] for port in ports)} {cell}",
             ".control",
             "set num_threads=1",
             # as in the function bench: gear, and tolerances under the stack nets' currents and charges
             "option method=gear abstol=1e-16 chgtol=1e-18",
             f"tran {period / STEPS_PER_PERIOD!r} {stop!r} 0 {period / STEPS_PER_PERIOD!r}"]
    for k in range(PERIODS):
        lines.append(f"meas tran sample{k} find v(Q) at={(3 + k) * period - 2 * edge!r}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def samples_divide(levels, vdd):
    """Q after each rising edge from reset: 1, 0, 1, ... each within LEVEL_SHARE of its rail."""
    return all(abs(level - (vdd if k % 2 == 0 else 0.0)) <= LEVEL_SHARE * vdd
               for k, level in enumerate(levels))


def divides(cell, netlist, corner, period, workdir):
    ports = read_ports(netlist, cell)
    deck = divider_deck(cell, Path(netlist).resolve(), ports, corner, period, models_path())
    names = [f"sample{k}" for k in range(PERIODS)]
    try:
        values = parse_values(run_deck(deck, workdir), names)
    except SimulationError as error:
        raise BenchError(f"{cell} dividing at {corner.name}, period {period:.4g} s: {error}") from None
    return samples_divide([values[name] for name in names], corner.vdd)


def toggle_limit(cell, netlist, corner, workdir, slow=None):
    """Shortest clock period at which the divider still divides exactly, as (passing, failing).

    The bisection runs between slow and SPAN times less, in log period,
    TOGGLE_STEPS times. None where the divider fails even at slow.
    """
    slow = slow or SLOWER * period_at(corner, Path(workdir) / "scale")
    fast = slow / SPAN
    if not divides(cell, netlist, corner, slow, workdir):
        return None
    if divides(cell, netlist, corner, fast, workdir):
        raise BenchError(f"{cell} at {corner.name} still divides at {fast:.4g} s, so no limit lies "
                         f"in the search")
    for _ in range(TOGGLE_STEPS):
        middle = math.sqrt(slow * fast)
        if divides(cell, netlist, corner, middle, workdir):
            slow = middle
        else:
            fast = middle
    return slow, fast


# LOWEST SUPPLY

def works(cell, netlist, corner, workdir):
    """Captures, holds and resets in the function bench, and divides, at the study's period."""
    period = SLOWER * period_at(corner, Path(workdir) / "scale")
    period, rows = run_bench(cell, netlist, corner, workdir, period)
    return all(passed for _, _, passed in rows) and divides(cell, netlist, corner, period, workdir)


def lowest_supply(cell, netlist, process, workdir):
    """Lowest supply at which the flip-flop works, as (working, failing) after LOWEST_STEPS halvings."""
    low, high = LOWEST_RANGE
    if not works(cell, netlist, Corner(f"{process}_{high:g}V", process, high, TEMPERATURE), workdir):
        raise BenchError(f"{cell} does not work at {process} and {high} V")
    if works(cell, netlist, Corner(f"{process}_{low:g}V", process, low, TEMPERATURE), workdir):
        raise BenchError(f"{cell} still works at {process} and {low} V, below the search")
    for _ in range(LOWEST_STEPS):
        middle = (low + high) / 2
        if works(cell, netlist, Corner(f"{process}_{middle:g}V", process, middle, TEMPERATURE), workdir):
            high = middle
        else:
            low = middle
    return high, low


# STUDY

def _toggle_job(cell, netlist, process, vdd, workdir):
    corner = Corner(f"{process}_{vdd:g}V", process, vdd, TEMPERATURE)
    return toggle_limit(cell, netlist, corner, Path(workdir) / f"toggle_{process}_{vdd:g}")


def _lowest_job(cell, netlist, process, workdir):
    return lowest_supply(cell, netlist, process, Path(workdir) / f"lowest_{process}")


def study(cell, netlist, workdir, jobs):
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        toggles = {(process, vdd): pool.submit(_toggle_job, cell, netlist, process, vdd, workdir)
                   for process in PROCESSES for vdd in SUPPLIES}
        lowest = {process: pool.submit(_lowest_job, cell, netlist, process, workdir) for process in PROCESSES}
        return ({key: future.result() for key, future in toggles.items()},
                {key: future.result() for key, future in lowest.items()})


def report(cell, toggles, lowest):
    lines = [f"{cell}, extracted, {TEMPERATURE:g} C: shortest clock period that still divides by two "
             f"(ns, passing end of {TOGGLE_STEPS} log-bisection steps)", ""]
    lines.append("supply V  " + "".join(f"{process:>12s}" for process in PROCESSES))
    for vdd in SUPPLIES:
        cells = [toggles[process, vdd] for process in PROCESSES]
        lines.append(f"{vdd:8g}  " + "".join(f"{'fails':>12s}" if found is None else f"{found[0] * 1e9:12.4g}"
                                             for found in cells))
    lines.append("")
    lines.append("'fails': no exact division even at the study's clock, "
                 f"{SLOWER:g} times the function bench's period")
    lines += ["", f"lowest supply that captures, holds, resets and divides (V, working end of "
                  f"{LOWEST_STEPS} bisection steps from {LOWEST_RANGE[0]:g} to {LOWEST_RANGE[1]:g} V)", ""]
    lines += [f"{process:8s}  {lowest[process][0]:.4f}" for process in PROCESSES]
    lines.append(f"die's lowest  {max(working for working, _ in lowest.values()):.4f} "
                 f"({max(lowest, key=lambda p: lowest[p][0])})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilt.divider",
                                     description="toggle limit and lowest supply of a flip-flop")
    parser.add_argument("cell", nargs="?", default=catalogue.DFRBP.name)
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "divider")
    parser.add_argument("--report", type=Path)
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    netlist = args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice"
    try:
        toggles, lowest = study(args.cell, netlist, args.out, args.jobs)
    except (BenchError, CharacteriseError, tech.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = report(args.cell, toggles, lowest)
    print(text, end="")
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text("generated by python -m wilt.divider; do not edit\n\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

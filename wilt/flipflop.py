import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from wilt import catalogue, tech
from wilt.characterise import CharacteriseError
from wilt.characterise.bench import models_path, read_ports
from wilt.characterise.corners import Corner, stage_time
from wilt.logic.stages import compile_stages
from wilt.ngspice import SimulationError, parse_values, run_deck
from wilt.views.spice import write_stage_spice
from wilt.views.verilog import write_flipflop_verilog

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dfrbp_function.sp"

# 2 ns at 1.2 V, scaled by vdd over on-current like the characteriser's slews
PERIOD_1P2V = 2e-9
EDGE_SHARE = 0.02
STEPS_PER_PERIOD = 10
HOLD_PERIODS = 100
LEVEL_SHARE = 0.1


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Check:
    name: str
    node: str
    kind: str           # "at", "max" or "min"
    start: float        # in periods
    end: float
    high: bool


# SEQUENCE
# Times in clock periods. The clock stays where its last event left it.
CLOCK = [(0, 0), (0.5, 1), (1.5, 0), (2.5, 1), (3.0, 0), (3.5, 1), (4.0, 0), (4.5, 1),
         (5.0, 0), (5.5, 1), (6.0, 0), (6.5, 1), (106.5, 0), (207.0, 1), (307.0, 0)]
DATA = [(0, 0), (1.7, 1), (3.2, 0), (4.2, 1), (6.7, 0), (207.2, 1)]
RESET = [(0, 0), (1.0, 1), (5.2, 0), (6.2, 1)]
STOP = 407.0
CHECKS = [
    Check("reset with clock low", "Q", "at", 0.4, 0.4, False),
    Check("reset with clock low, Q_N", "Q_N", "at", 0.4, 0.4, True),
    Check("reset with clock high", "Q", "at", 0.9, 0.9, False),
    Check("no Q edge at release, clock high", "Q", "max", 1.0, 1.45, False),
    Check("no Q_N edge at release, clock high", "Q_N", "min", 1.0, 1.45, True),
    Check("capture 1", "Q", "at", 2.9, 2.9, True),
    Check("capture 1, Q_N", "Q_N", "at", 2.9, 2.9, False),
    Check("capture 0", "Q", "at", 3.9, 3.9, False),
    Check("capture 1 again", "Q", "at", 4.9, 4.9, True),
    Check("reset from 1 with clock low", "Q", "at", 5.45, 5.45, False),
    Check("reset held over a rising edge", "Q", "at", 5.9, 5.9, False),
    Check("no Q edge at release, clock low", "Q", "max", 6.2, 6.45, False),
    Check("capture after release", "Q", "at", 6.9, 6.9, True),
    Check("1 held 100 periods, clock stopped high", "Q", "at", 106.4, 106.4, True),
    Check("1 held 100 periods, clock stopped low", "Q", "at", 206.9, 206.9, True),
    Check("capture 0 after the holds", "Q", "at", 207.4, 207.4, False),
    Check("0 held 100 periods, clock stopped high", "Q", "at", 306.9, 306.9, False),
    Check("0 held 100 periods, clock stopped low", "Q", "at", 406.9, 406.9, False),
]


def waveform(events, period, vdd):
    edge = EDGE_SHARE * period
    points = [(0.0, events[0][1] * vdd)]
    for time, level in events[1:]:
        start = time * period
        points += [(start, points[-1][1]), (start + edge, level * vdd)]
    return " ".join(f"{t!r} {v!r}" for t, v in points)


def period_at(corner, workdir=None):
    """The function bench's clock period at a corner; workdir holds the scale runs."""
    reference = Corner("reference", "tt", 1.2, 25.0)
    workdir = workdir or ROOT / "build" / "flipflop" / "scale"
    return PERIOD_1P2V * stage_time(corner, workdir) / stage_time(reference, workdir)


def deck(cell, netlist, ports, corner, period):
    measures = []
    for number, check in enumerate(CHECKS):
        node = f"v({check.node})"
        if check.kind == "at":
            measures.append(f"meas tran check{number} find {node} at={check.start * period!r}")
        else:
            measures.append(f"meas tran check{number} {check.kind} {node} "
                            f"from={check.start * period!r} to={check.end * period!r}")
    return DECK.read_text().format(
        cell=cell, vdd=corner.vdd, process=corner.process, temp=corner.temp,
        period=f"{period:.3g} s", models=models_path(), netlist=netlist, ports=" ".join(ports),
        clock=waveform(CLOCK, period, corner.vdd), data=waveform(DATA, period, corner.vdd),
        reset=waveform(RESET, period, corner.vdd), step=period / STEPS_PER_PERIOD,
        stop=STOP * period, measures="\n".join(measures))


def run_bench(cell, netlist, corner, workdir, period=None):
    """(check, level in V, passed) for every check of the sequence."""
    ports = read_ports(netlist, cell)
    period = period or period_at(corner, Path(workdir) / "scale")
    names = [f"check{number}" for number in range(len(CHECKS))]
    try:
        values = parse_values(run_deck(deck(cell, Path(netlist).resolve(), ports, corner, period),
                                       workdir), names)
    except SimulationError as error:
        raise BenchError(f"{cell} at {corner.vdd} V: {error}") from None
    return period, [(check, values[name], passed(check, values[name], corner.vdd))
                    for name, check in zip(names, CHECKS)]


def passed(check, level, vdd):
    """A level, or a window's extreme, within 10 % of vdd of the rail it should hold."""
    rail = vdd if check.high else 0.0
    return abs(level - rail) <= LEVEL_SHARE * vdd


# COMMAND LINE

def write_views(entry, folder):
    """Schematic from the stage list and the Verilog model, into folder."""
    cell = compile_stages(entry.name, entry.inputs, entry.outputs, entry.stages, entry.r, entry.drive,
                          catalogue.WN)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{entry.name}.spice"
    path.write_text(write_stage_spice(cell))
    (folder / f"{entry.name}.v").write_text(write_flipflop_verilog(entry.name, *entry.inputs,
                                                                   entry.outputs))
    return path, cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilt.flipflop",
                                     description="the flip-flop's function bench")
    parser.add_argument("vdd", type=float, nargs="+", help="supplies in V")
    parser.add_argument("--netlist", type=Path, help="default: the schematic, written to --out")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "flipflop")
    parser.add_argument("--report", type=Path)
    args = parser.parse_args(argv)
    entry = catalogue.DFRBP
    lines = []
    misses = 0
    try:
        netlist = args.netlist or write_views(entry, args.out)[0]
        for vdd in args.vdd:
            corner = Corner(f"tt_{vdd:g}V", "tt", vdd, 25.0)
            period, rows = run_bench(entry.name, netlist, corner, args.out / f"tt_{vdd:g}V")
            shown = netlist.resolve().relative_to(ROOT) if netlist.resolve().is_relative_to(ROOT) else netlist
            lines.append(f"{entry.name} on {shown}, tt, 25 C, {vdd:g} V, clock period "
                         f"{period * 1e9:.4g} ns")
            for check, level, passed in rows:
                misses += not passed
                lines.append(f"  {check.name:42s} {check.node:4s} {level:8.4f} V  "
                             f"{'ok' if passed else 'MISS'}")
    except (BenchError, CharacteriseError, tech.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text("generated by python -m wilt.flipflop; do not edit\n\n" + text)
    return 0 if misses == 0 else 2


if __name__ == "__main__":
    sys.exit(main())

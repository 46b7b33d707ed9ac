import argparse
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import chain
from wilt import divider, tech
from wilt.characterise import CharacteriseError
from wilt.characterise.bench import models_path
from wilt.flipflop import BenchError

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = (1.2, 0.9, 0.6, 0.45, 0.35, 0.3, 0.25)
PROCESSES = ("tt", "ss", "sf", "fs")
TEMPERATURE = 25.0
JOBS = 3
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", flags=re.IGNORECASE | re.MULTILINE)


# DECKS

def header(process):
    return f"* {process} at {TEMPERATURE:g} C\n.lib {models_path()} mos_{process}\n.temp {TEMPERATURE!r}\n"


def standalone(netlist, path):
    """The netlist with its includes written in, for a deck in another folder.

    The schematic includes the cell by a path from the project's root, which
    ngspice would look for in the run's folder.
    """
    def include(match):
        included = ROOT / match.group(1)
        if not included.is_file():
            raise BenchError(f"{netlist} includes {match.group(1)}, which is not in {ROOT}")
        return included.read_text()

    path.write_text(INCLUDE.sub(include, Path(netlist).read_text()))
    return path


def run(netlist, process, vdd, folder):
    """Figures of one point and the CPU seconds of its simulation."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(process))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = chain.run_point(folder / "header.spice", standalone(netlist, folder / "chain.spice"),
                             process, vdd, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return values, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def study(netlist, points, out, jobs=JOBS):
    """{point: (figures, CPU seconds) or the error that stopped it}, one folder a point."""
    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {(process, vdd): pool.submit(run, netlist, process, vdd, Path(out) / f"{process}_{vdd:g}V")
                   for process, vdd in points}
        for (process, vdd), future in futures.items():
            try:
                results[process, vdd] = future.result()
            except (BenchError, CharacteriseError, tech.KitError) as error:
                results[process, vdd] = error
            print(f"{process} at {vdd:g} V: {describe(results[process, vdd])}", file=sys.stderr, flush=True)
    return results


def describe(outcome):
    if isinstance(outcome, Exception):
        return f"stopped, {outcome}"
    values, seconds = outcome
    return (f"{values['wrong_bits']} wrong bits, worst level {values['worst_level_pct']:.3g} %, "
            f"{seconds:.0f} s of CPU")


# REPORT

def passed(values):
    return values["wrong_bits"] == 0 and values["worst_level_pct"] <= chain.LEVEL_SHARE * 100


def report(netlist, results):
    lines = [f"{chain.CELL} on {netlist}, {TEMPERATURE:g} C: the {len(chain.PATTERN)}-bit pattern "
             f"{''.join(map(str, chain.PATTERN))} shifted through {chain.STAGES} stages after reset, "
             f"at {chain.SLOWER:g} times the flip-flop's toggle limit", "",
             f"{'supply V':>8s}  {'corner':6s}  {'period ns':>10s}  {'wrong bits':>10s}  "
             f"{'worst level %':>13s}  result"]
    for (process, vdd), outcome in sorted(results.items(), key=lambda item: -item[0][1]):
        if isinstance(outcome, Exception):
            lines.append(f"{vdd:8g}  {process:6s}  stopped: {outcome}")
            continue
        values = outcome[0]
        lines.append(f"{vdd:8g}  {process:6s}  {values['period_ns']:10.4g}  {values['wrong_bits']:10d}  "
                     f"{values['worst_level_pct']:13.3g}  {'ok' if passed(values) else 'MISS'}")
    lines += ["", f"Q is sampled just before each rising edge and a period after the last, "
                  f"{len(chain.expected_bits(chain.PATTERN))} samples of which the first {chain.STAGES} "
                  f"read the zeros of reset. A level passes within {chain.LEVEL_SHARE * 100:g} % of vdd "
                  f"of its rail."]
    return "\n".join(lines) + "\n"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/chain_study.py",
                                     description="the chain bench at the study's supplies and corners")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "extracted" / "chain.spice")
    parser.add_argument("--points", type=divider.parse_point, nargs="+", metavar="PROCESS:VDD",
                        help="default: every corner at every study supply")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "chain_study")
    parser.add_argument("--report", type=Path)
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if not args.netlist.is_file():
        print(f"error: no netlist at {args.netlist}", file=sys.stderr)
        return 1
    points = args.points or [(process, vdd) for vdd in SUPPLIES for process in PROCESSES]
    results = study(args.netlist.resolve(), points, args.out, args.jobs)
    shown = args.netlist.resolve()
    text = report(shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown, results)
    print(text, end="")
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text("generated by benches/chain_study.py; do not edit\n\n" + text)
    if any(isinstance(outcome, Exception) for outcome in results.values()):
        return 1
    return 0 if all(passed(values) for values, _ in results.values()) else 2


if __name__ == "__main__":
    sys.exit(main())

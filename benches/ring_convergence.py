import argparse
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import ring
from chain_study import header, standalone
from ring_study import first_estimate
from wilt import divider, tech
from wilt.characterise import CharacteriseError
from wilt.flipflop import BenchError
from wilt.structures import ring as structure

ROOT = Path(__file__).resolve().parent.parent
JOBS = 4
# the reviewer's points of design review row 28
POINTS = (("tt", 1.2), ("tt", 0.35), ("sf", 0.212))
SETTINGS = (("gear", 100), ("gear", 200), ("gear", 400), ("trap", 100), ("trap", 200), ("trap", 400),
            ("trap", 800))
# halving the step must move the period by less than this share
CONVERGED = 0.002


# RUNS

def run(netlist, process, vdd, method, steps, folder, estimate):
    """(period in s, CPU seconds) of one point at one method and step."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(process))
    local = standalone(netlist, folder / f"{ring.CELL}.spice")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values, _ = ring.run_point(folder / "header.spice", local, process, vdd, folder, estimate,
                               steps=steps, method=method)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return values["period_ns"] * 1e-9, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def sweep(netlist, points, settings, out, jobs=JOBS, table=structure.PERIODS_TABLE):
    """({(process, vdd, method, steps): (period, seconds) or the error that stopped it},
    {(process, vdd): estimated period}).

    Every setting of a point runs from the same estimated period, so its run
    covers the same time and only the step and the method differ.
    """
    results = {}
    estimates = {(process, vdd): first_estimate(process, vdd, table) for process, vdd in points}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        # the finest steps first, since they take longest
        for method, steps in sorted(settings, key=lambda setting: -setting[1]):
            for process, vdd in points:
                folder = Path(out) / f"{process}_{vdd:g}V_{method}_{steps}"
                futures[process, vdd, method, steps] = pool.submit(run, netlist, process, vdd, method, steps,
                                                                   folder, estimates[process, vdd])
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (BenchError, CharacteriseError, tech.KitError) as error:
                results[key] = error
            outcome = results[key]
            said = (f"stopped, {outcome}" if isinstance(outcome, Exception)
                    else f"period {outcome[0] * 1e9:.6g} ns, {outcome[1]:.0f} s of CPU")
            print(f"{key[0]} at {key[1]:g} V, {key[2]} at 1/{key[3]}: {said}", file=sys.stderr, flush=True)
    return results, estimates


# JUDGING

def halving_changes(results, points, method, steps):
    """The share by which halving the step from 1/steps moves the period at each point,
    or None where either run is missing or stopped."""
    changes = {}
    for process, vdd in points:
        coarse = results.get((process, vdd, method, steps))
        fine = results.get((process, vdd, method, 2 * steps))
        if coarse is None or fine is None or isinstance(coarse, Exception) or isinstance(fine, Exception):
            changes[process, vdd] = None
        else:
            changes[process, vdd] = abs(coarse[0] - fine[0]) / fine[0]
    return changes


def converged_settings(results, points, settings):
    """Settings whose period moves by less than CONVERGED on halving at every point."""
    found = []
    for method, steps in settings:
        if (method, 2 * steps) not in settings:
            continue
        changes = halving_changes(results, points, method, steps)
        if all(change is not None and change < CONVERGED for change in changes.values()):
            found.append((method, steps))
    return found


def cheapest(results, points, settings):
    """The converged setting with the least CPU over the points, or None."""
    found = converged_settings(results, points, settings)
    if not found:
        return None
    return min(found, key=lambda setting: (sum(results[(*point, *setting)][1] for point in points), setting))


# REPORT

def report(netlist, results, points, settings, estimates, table=structure.PERIODS_TABLE):
    lines = [f"{ring.CELL} on {netlist}, 25 C: the ring period at each integration method and largest step, "
             f"a run of {ring.ENABLE + ring.RUN:g} estimated periods from the same estimate at every setting", "",
             f"{'corner':6s}  {'supply V':>8s}  {'estimate ns':>13s}", ]
    lines += [f"{process:6s}  {vdd:8g}  {estimates[process, vdd] * 1e9:13.7g}" for process, vdd in points]
    lines += ["", f"{'corner':6s}  {'supply V':>8s}  {'method':6s}  {'step':>6s}  {'period ns':>13s}  "
                  f"{'halved %':>8s}  {'CPU s':>6s}"]
    for process, vdd in points:
        for method, steps in settings:
            outcome = results.get((process, vdd, method, steps))
            if outcome is None:
                continue
            if isinstance(outcome, Exception):
                lines.append(f"{process:6s}  {vdd:8g}  {method:6s}  1/{steps:<4d}  stopped: {outcome}")
                continue
            change = halving_changes(results, [(process, vdd)], method, steps)[process, vdd]
            shown = f"{change * 100:8.3f}" if change is not None else f"{'':8s}"
            lines.append(f"{process:6s}  {vdd:8g}  {method:6s}  1/{steps:<4d}  {outcome[0] * 1e9:13.7g}  "
                         f"{shown}  {outcome[1]:6.0f}")
    lines += ["", f"estimate: the period that sets each run's length and step, from {Path(table).name}; "
                  "step: the largest time step as a share of the estimate; halved %: how far the period moves "
                  "when the step is halved"]
    chosen = cheapest(results, points, settings)
    if chosen is None:
        lines += ["", f"no setting moves the period by less than {CONVERGED * 100:g} % on halving at every point"]
    else:
        lines += ["", f"converged: {', '.join(f'{m} at 1/{s}' for m, s in converged_settings(results, points, settings))}; "
                      f"the cheapest is {chosen[0]} at 1/{chosen[1]}"]
        bench = (ring.REFERENCE_METHOD, ring.REFERENCE_STEPS)
        lines.append(f"benches/ring.py takes {bench[0]} at 1/{bench[1]} as its reference step"
                     + ("" if bench == chosen else ", which is NOT the cheapest converged setting"))
    return "\n".join(lines) + "\n", chosen


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/ring_convergence.py",
                                     description="the ring period against the integration method and step")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "extracted" / f"{ring.CELL}.spice")
    parser.add_argument("--points", type=divider.parse_point, nargs="+", metavar="PROCESS:VDD")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "ring_convergence")
    parser.add_argument("--report", type=Path)
    parser.add_argument("--table", type=Path, default=structure.PERIODS_TABLE,
                        help="ring periods that set each point's estimate")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if not args.netlist.is_file():
        print(f"error: no netlist at {args.netlist}", file=sys.stderr)
        return 1
    points = args.points or list(POINTS)
    try:
        results, estimates = sweep(args.netlist.resolve(), points, SETTINGS, args.out, args.jobs, args.table)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    shown = args.netlist.resolve()
    text, chosen = report(shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown, results, points,
                          SETTINGS, estimates, args.table)
    print(text, end="")
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text("generated by benches/ring_convergence.py; do not edit\n\n" + text)
    if any(isinstance(outcome, Exception) for outcome in results.values()):
        return 1
    return 0 if chosen == (ring.REFERENCE_METHOD, ring.REFERENCE_STEPS) else 2


if __name__ == "__main__":
    sys.exit(main())

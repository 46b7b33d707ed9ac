import argparse
import os
import sys
from pathlib import Path

from wilt import divider
from wilt.characterise import CharacteriseError
from wilt.characterise.bench import read_ports
from wilt.flipflop import BenchError
from wilt.ngspice import SimulationError, parse_values, run_deck

CELL = "chain"
STAGES = 16
# starts with 1, so that a bit arriving one edge early or late shows against
# the reset zeros, and holds lone bits and runs of both values
PATTERN = (1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 0)
# the clock runs at SLOWER times the flip-flop's toggle limit
SLOWER = 2.0
EDGE_SHARE = 0.02
STEPS_PER_PERIOD = 10
LEVEL_SHARE = 0.1
FIGURES = ("wrong_bits", "worst_level_pct", "period_ns")

# TOLERANCES
# ngspice's abstol and chgtol held at 0.9 V and 1.2 V, but stopped a run at ss
# and 0.6 V with "timestep too small". Below LOW_SUPPLY chgtol follows the
# supply; at 0.212 V ten times this chgtol stopped a run too.
LOW_SUPPLY = 1.0
LOW_ABSTOL = 1e-15
CHARGE_PER_VOLT = 5e-16


def tolerances(vdd):
    """(abstol, chgtol) at a supply, None for ngspice's own."""
    if vdd >= LOW_SUPPLY:
        return None
    return LOW_ABSTOL, CHARGE_PER_VOLT * vdd


# SEQUENCE
# Times in clock periods. RESET_B rises at half a period with the clock low,
# rising edges fall on whole periods from 1, and D changes on the half periods
# between them. Q is sampled just before each rising edge: the first STAGES
# samples are the zeros that reset left in the stages, then the pattern.

def check_pattern(pattern):
    bits = tuple(pattern)
    if any(bit not in (0, 1) for bit in bits):
        raise BenchError(f"pattern {bits} holds more than bits")
    if len(bits) < STAGES:
        raise BenchError(f"pattern of {len(bits)} bits is shorter than the {STAGES} stages")
    pairs = set(zip(bits, bits[1:]))
    if (0, 1) not in pairs or (1, 0) not in pairs:
        raise BenchError(f"pattern {''.join(map(str, bits))} lacks a rising or a falling transition")
    return bits


def expected_bits(pattern):
    return (0,) * STAGES + tuple(pattern)


def sample_times(pattern):
    return [k - 2 * EDGE_SHARE for k in range(1, len(expected_bits(pattern)) + 1)]


def waveforms(pattern, period, vdd):
    """PWL points of CLK, D and RESET_B as (time, volt) lists."""
    edge = EDGE_SHARE * period
    rises = len(expected_bits(pattern)) - 1
    clock = [(0.0, 0.0)]
    for k in range(1, rises + 1):
        clock += [(k * period, 0.0), (k * period + edge, vdd),
                  ((k + 0.5) * period, vdd), ((k + 0.5) * period + edge, 0.0)]
    data = [(0.0, pattern[0] * vdd)]
    for k, (before, bit) in enumerate(zip(pattern, pattern[1:]), 1):
        if bit != before:
            data += [((k + 0.5) * period, before * vdd), ((k + 0.5) * period + edge, bit * vdd)]
    reset = [(0.0, 0.0), (0.5 * period, 0.0), (0.5 * period + edge, vdd)]
    return clock, data, reset


def pwl(points):
    return "pwl(" + " ".join(f"{time!r} {volt!r}" for time, volt in points) + ")"


def deck(header, netlist, ports, process, vdd, period, pattern=PATTERN, steps=STEPS_PER_PERIOD):
    clock, data, reset = waveforms(pattern, period, vdd)
    nodes = {"CLK": "CLK", "D": "D", "RESET_B": "RESET_B", "Q": "Q", "VDD": "VDD", "VSS": "VSS"}
    if sorted(ports) != sorted(nodes):
        raise BenchError(f"{CELL} ports {' '.join(ports)} differ from {' '.join(nodes)}")
    times = sample_times(pattern)
    step = period / steps
    tight = tolerances(vdd)
    options = "option method=trap" + (" abstol={!r} chgtol={!r}".format(*tight) if tight else "")
    lines = [f"* {CELL} shifting {len(pattern)} bits at {process}, {vdd!r} V, clock period {period!r} s",
             f".include {header}",
             f".include {netlist}",
             f"vdd VDD 0 {vdd!r}",
             "vss VSS 0 0",
             f"vclk CLK 0 {pwl(clock)}",
             f"vd D 0 {pwl(data)}",
             f"vreset RESET_B 0 {pwl(reset)}",
             f"xchain {' '.join(nodes[port] for port in ports)} {CELL}",
             ".control",
             "set num_threads=1",
             # Trap took 30 % less time than gear at 0.212 V for the same levels. With
             # twice the default reltol, a run at sf and 0.35 V stopped.
             options,
             f"tran {step!r} {(times[-1] + 2 * EDGE_SHARE) * period!r} 0 {step!r}"]
    lines += [f"meas tran sample{k} find v(Q) at={time * period!r}" for k, time in enumerate(times)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# JUDGING

def level_pct(level, bit, vdd):
    """Distance of a sample from the rail of its bit, in % of vdd."""
    return abs(level - bit * vdd) / vdd * 100


def judge(levels, bits, vdd):
    """(wrong bits, worst level in % of vdd); a bit is read at vdd/2, and vdd/2 itself is wrong."""
    if len(levels) != len(bits) or not levels:
        raise BenchError(f"{len(levels)} samples for {len(bits)} bits")
    wrong = sum(not (level > vdd / 2 if bit else level < vdd / 2) for level, bit in zip(levels, bits))
    return wrong, max(level_pct(level, bit, vdd) for level, bit in zip(levels, bits))


def read_levels(output, pattern):
    names = [f"sample{k}" for k in range(len(expected_bits(pattern)))]
    values = parse_values(output, names)
    return [values[name] for name in names]


def figures(levels, pattern, vdd, period):
    wrong, worst = judge(levels, expected_bits(pattern), vdd)
    return {"wrong_bits": wrong, "worst_level_pct": worst, "period_ns": period * 1e9}


def run_point(header, netlist, process, vdd, folder, period=None, pattern=PATTERN, steps=STEPS_PER_PERIOD):
    """Figures of one corner and supply, simulated in folder."""
    pattern = check_pattern(pattern)
    period = period or SLOWER * divider.toggle_period(process, vdd)
    ports = read_ports(netlist, CELL)
    text = deck(Path(header).resolve(), Path(netlist).resolve(), ports, process, vdd, period, pattern, steps)
    try:
        levels = read_levels(run_deck(text, folder, name="chain.sp"), pattern)
    except SimulationError as error:
        raise BenchError(f"{CELL} at {process} and {vdd:g} V: {error}") from None
    return figures(levels, pattern, vdd, period)


def format_figures(values):
    return "\n".join([f"wrong_bits = {values['wrong_bits']:d}",
                      f"worst_level_pct = {values['worst_level_pct']:.4g}",
                      f"period_ns = {values['period_ns']:.6g}"]) + "\n"


# COMMAND

def environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    return [os.environ[name] for name in names]


def signoff_point():
    """(header, netlist, run folder, process, vdd) that signoff hands a command bench."""
    header, netlist, folder, process, vdd = environment(
        ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_VDD"])
    try:
        return header, netlist, folder, process, float(vdd)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {vdd!r}, not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/chain.py",
                                     description="the chain shifting a pattern, at signoff's corner and supply")
    parser.parse_args(argv)
    try:
        header, netlist, folder, process, vdd = signoff_point()
        values = run_point(header, netlist, process, vdd, folder)
    except (BenchError, CharacteriseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(format_figures(values), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from wilt.route.netlist import Instance, Port, Structure

ROOT = Path(__file__).resolve().parents[2]

# (cell, ring input, side inputs at their non-controlling level) in the ring's
# repeating order; the ring input is the one next to Y in the pull-down
GATES = (
    ("wilt_inv_1", "A", {}),
    ("wilt_nand2_1", "A", {"B": "VDD"}),
    ("wilt_aoi21_1", "A1", {"A2": "VDD", "B1": "VSS"}),
    ("wilt_oaoi211_1", "A", {"B": "VDD", "C": "VSS", "D": "VSS"}),
)
ENABLE = ("wilt_nand2_1", "A", "B")
FLIPFLOP = "wilt_dfrbp_1"
# Stages of each gate, from the toggle rule at every study supply and the
# die's lowest at tt, ss, sf and fs (make ring-study, doc/structures.rst).
STAGES_PER_GATE = 4
# at least ten CELL stages (design review 4)
LEAST_GATE_STAGES = 10
MOST_PER_GATE = 64
# the ring runs at least this many times the flip-flop's toggle limit
SLOWER = 2.0
# every ring node below and above these shares of VDD in every period
SWING_LOW_PCT = 30.0
SWING_HIGH_PCT = 70.0
PERIODS_TABLE = ROOT / "benches" / "ring_periods.toml"
DIVIDER_STAGES = 8
# divider outputs by stage
OUTPUTS = {6: "DIV64", 8: "DIV256"}
# the flip-flops sit at the rows' ends, four to a row
DIVIDER_PER_ROW = 4
SUMMARY = "Enabled ring of the four central gates with its ripple divider, from ring_central's structure netlist."


def stage_cells(per_gate=STAGES_PER_GATE):
    """(cell, ring input, ties) of every ring stage, the enable first."""
    cell, ring_input, _ = ENABLE
    return [(cell, ring_input, {})] + [gate for _ in range(per_gate) for gate in GATES]


def ring_node(index):
    return f"ring{index}"


def divider_node(stage):
    return OUTPUTS.get(stage, f"div{stage}")


def tap_stage(cells, widths):
    """The inverter that splits the ring's width most evenly between the rows."""
    total = sum(widths[cell] for cell, _, _ in cells)
    best, here = None, 0.0
    for index, (cell, _, _) in enumerate(cells):
        here += widths[cell]
        if cell == GATES[0][0]:
            gap = abs(2 * here - total)
            if best is None or gap < best[0]:
                best = (gap, index)
    return best[1]


def ring_central(widths, per_gate=STAGES_PER_GATE, divider=DIVIDER_STAGES):
    """Row 0 runs from the enable to the tap inverter and the first half of the
    divider, row 1 back from the right with the rest, so the loop closes at the left.

    widths maps each cell to its width in um.
    """
    cells = stage_cells(per_gate)
    tap = tap_stage(cells, widths)
    stages = [Instance(f"stage{k}", cell) for k, (cell, _, _) in enumerate(cells)]
    flops = [Instance(f"divider{k}", FLIPFLOP) for k in range(1, divider + 1)]
    split = min(DIVIDER_PER_ROW, divider)
    rows = [stages[:tap + 1] + flops[:split],
            list(reversed(stages[tap + 1:])) + list(reversed(flops[split:]))]
    nets, ties = {"EN": [f"stage0.{ENABLE[2]}"]}, {}
    for k, (cell, ring_input, sides) in enumerate(cells):
        following = (k + 1) % len(cells)
        nets[ring_node(k)] = [f"stage{k}.Y", f"stage{following}.{cells[following][1]}"]
        ties.update({f"stage{k}.{pin}": supply for pin, supply in sides.items()})
    nets[ring_node(tap)].append("divider1.CLK")
    nets["RESET_B"] = [f"{flop.name}.RESET_B" for flop in flops]
    for k in range(1, divider + 1):
        nets[f"div{k}_n"] = [f"divider{k}.Q_N", f"divider{k}.D"]
        nets[divider_node(k)] = [f"divider{k}.Q"] + ([f"divider{k + 1}.CLK"] if k < divider else [])
    # DIV256 leaves at the left, since stage 8's Q faces left in the mirrored row and a
    # trunk to the right would run beside RESET_B's across the divider
    sides = {"EN": "left", "RESET_B": "right", OUTPUTS[6]: "right", OUTPUTS[8]: "left"}
    ports = [Port(name, sides[name]) for name in ["EN", "RESET_B", *OUTPUTS.values()]]
    # RESET_B's 10 ps edge coupled a divider output beside it up to 47 % of VDD
    return Structure("ring_central", rows, nets, ports, ties, back_rows=(1,), spaced=("RESET_B",))


# TOGGLE RULE

class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class RingPoint:
    period: float       # measured, seconds
    enable: float       # the enable stage's tpLH plus tpHL, which can be negative
    group: float        # one stage of each gate, tpLH plus tpHL, averaged over the groups
    swing_low: float    # highest minimum of any ring node in any period, % of VDD
    swing_high: float   # lowest maximum of any ring node in any period, % of VDD


@dataclass(frozen=True)
class RingTable:
    per_gate: int       # stages of each gate in the ring that was measured
    points: dict        # {(process, vdd): RingPoint}


def _positive(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def _level(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value >= 0)


def read_periods(path=PERIODS_TABLE):
    """The ring study's table, its points keyed by (process, vdd) with vdd rounded to 4 decimals."""
    path = Path(path)
    try:
        with path.open("rb") as file:
            data = tomllib.load(file)
    except FileNotFoundError:
        raise RuleError(f"no ring period table {path}; make ring-study writes it") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RuleError(f"{path}: not a TOML table: {error}") from None
    per_gate = data.get("per_gate")
    if not (isinstance(per_gate, int) and not isinstance(per_gate, bool) and per_gate > 0):
        raise RuleError(f"{path}: per_gate is {per_gate!r}, not a count of stages")
    points = data.get("point")
    if not isinstance(points, list) or not points or not all(isinstance(point, dict) for point in points):
        raise RuleError(f"{path}: no [[point]] tables")
    found = {}
    for number, point in enumerate(points, 1):
        where = f"{path}, point {number}"
        if not isinstance(point.get("process"), str):
            raise RuleError(f"{where}: no process")
        for key in ("vdd", "period", "group"):
            if not _positive(point.get(key)):
                raise RuleError(f"{where}: {key} is {point.get(key)!r}, not a positive number")
        # measured at VDD/2, a gate's delay is negative where its switching
        # point lies far from VDD/2, as the enable's does at sf and 0.212 V
        enable = point.get("enable")
        if not (isinstance(enable, float) and math.isfinite(enable)):
            raise RuleError(f"{where}: enable is {enable!r}, not a number of seconds")
        for key in ("swing_low", "swing_high"):
            if not _level(point.get(key)):
                raise RuleError(f"{where}: {key} is {point.get(key)!r}, not a share of VDD in %")
        key = (point["process"], round(point["vdd"], 4))
        if key in found:
            raise RuleError(f"{where}: {key[0]} at {key[1]:g} V is listed twice")
        found[key] = RingPoint(float(point["period"]), float(point["enable"]), float(point["group"]),
                               float(point["swing_low"]), float(point["swing_high"]))
    return RingTable(per_gate, found)


def predicted_period(point, per_gate):
    return point.enable + per_gate * point.group


def swing_shortfall(point):
    """How far, in % of VDD, the worse swing row misses; zero or less where both hold."""
    return max(point.swing_low - SWING_LOW_PCT, SWING_HIGH_PCT - point.swing_high)


def stage_count(toggles, table, slower=SLOWER):
    """(stages per gate, the point that decides it, "toggle" or "swing").

    The toggle rule holds from the least count whose period, from the
    table's delays, is slower times the toggle limit at every point of
    toggles. The swing rows are known only at the count the table was
    measured with. More stages only lengthen each half period, so rows that
    hold there hold above it, and rows missed at any point hold, if at all,
    only above it. The count is the least that both allow; a count below the
    measured one is not taken before it is measured.
    toggles maps (process, vdd) to the toggle limit.
    """
    if not toggles:
        raise RuleError("no toggle limits")
    points = table.points
    missing = sorted(set(toggles) - set(points))
    if missing:
        raise RuleError(f"no ring delays at {', '.join(f'{p} and {v:g} V' for p, v in missing)}")
    per_gate = math.ceil(LEAST_GATE_STAGES / len(GATES))
    while any(predicted_period(points[key], per_gate) < slower * toggles[key] for key in toggles):
        per_gate += 1
        if per_gate > MOST_PER_GATE:
            raise RuleError(f"no ring of up to {MOST_PER_GATE} stages per gate meets the toggle rule")
    swing = worst_swing(toggles, points)
    swing_least = table.per_gate + (swing_shortfall(points[swing]) > 0)
    if swing_least > per_gate:
        return swing_least, swing, "swing"
    return per_gate, worst_point(toggles, points, per_gate), "toggle"


def worst_point(toggles, points, per_gate):
    """The point where the ring is fewest times its toggle limit."""
    return min(sorted(toggles), key=lambda key: predicted_period(points[key], per_gate) / toggles[key])


def worst_swing(toggles, points):
    """The point where a swing row comes closest to its limit or misses it by most."""
    return max(sorted(toggles), key=lambda key: swing_shortfall(points[key]))

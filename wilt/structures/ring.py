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
STAGES_PER_GATE = 3
# at least ten CELL stages (design review 4)
LEAST_GATE_STAGES = 10
MOST_PER_GATE = 64
# the ring runs at least this many times the flip-flop's toggle limit
SLOWER = 2.0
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
    ports = [Port("EN")] + [Port(name, "right") for name in ["RESET_B", *OUTPUTS.values()]]
    return Structure("ring_central", rows, nets, ports, ties)


# TOGGLE RULE

class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class RingPoint:
    period: float       # measured, seconds
    enable: float       # the enable stage's tpLH plus tpHL, which can be negative
    group: float        # one stage of each gate, tpLH plus tpHL, averaged over the groups


def _positive(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def read_periods(path=PERIODS_TABLE):
    """{(process, vdd): RingPoint} from the ring study's table, vdd rounded to 4 decimals."""
    path = Path(path)
    try:
        with path.open("rb") as file:
            data = tomllib.load(file)
    except FileNotFoundError:
        raise RuleError(f"no ring period table {path}; make ring-study writes it") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RuleError(f"{path}: not a TOML table: {error}") from None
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
        key = (point["process"], round(point["vdd"], 4))
        if key in found:
            raise RuleError(f"{where}: {key[0]} at {key[1]:g} V is listed twice")
        found[key] = RingPoint(float(point["period"]), float(point["enable"]), float(point["group"]))
    return found


def predicted_period(point, per_gate):
    return point.enable + per_gate * point.group


def stage_count(toggles, points, slower=SLOWER):
    """Least stages per gate whose ring is slower times the toggle limit at every
    point of toggles, and the point of least margin there.

    toggles maps (process, vdd) to the toggle limit, points to a RingPoint.
    """
    if not toggles:
        raise RuleError("no toggle limits")
    missing = sorted(set(toggles) - set(points))
    if missing:
        raise RuleError(f"no ring delays at {', '.join(f'{p} and {v:g} V' for p, v in missing)}")
    per_gate = math.ceil(LEAST_GATE_STAGES / len(GATES))
    while any(predicted_period(points[key], per_gate) < slower * toggles[key] for key in toggles):
        per_gate += 1
        if per_gate > MOST_PER_GATE:
            raise RuleError(f"no ring of up to {MOST_PER_GATE} stages per gate meets the toggle rule")
    return per_gate, worst_point(toggles, points, per_gate)


def worst_point(toggles, points, per_gate):
    """The point where the ring is fewest times its toggle limit."""
    return min(sorted(toggles), key=lambda key: predicted_period(points[key], per_gate) / toggles[key])

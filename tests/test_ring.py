import bisect
import re
import sys
from pathlib import Path

import numpy
import pytest

from liberty_tables import arc, attribute, group, table
from wilt import divider
from wilt.flipflop import BenchError
from wilt.route.library import read_library
from wilt.route.netlist import write_spice
from wilt.structures import STRUCTURES
from wilt.structures import ring as structure
from wilt.structures.check import StructureError, check_divider, check_ring, read_schematic

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402

CASES = ROOT / "tests" / "cases" / "structures"
COMMITTED = ROOT / "structures" / "spice" / "ring_central.spice"
LIBERTY = ROOT / "cells" / "lib" / "wilt_typ_1p20V_25C.lib"
VDD = 1.2


# INVERSIONS

def ring_structures():
    return sorted(name for name in STRUCTURES if name.startswith("ring"))


@pytest.fixture(scope="module")
def cells():
    lef, spice = ROOT / "cells" / "lef", ROOT / "cells" / "spice"
    return read_library(sorted(path.stem for path in lef.glob("*.lef")), lef, spice)


@pytest.mark.parametrize("name", ring_structures())
def test_every_ring_structure_inverts_an_odd_number_of_times(tmp_path, cells, name):
    make = STRUCTURES[name][0]
    built = make({cell.name: cell.width for cell in cells.values()})
    library = {instance.cell: cells[instance.cell] for instance in built.instances}
    path = tmp_path / f"{name}.spice"
    path.write_text(write_spice(built, library, [f"cells/spice/{cell}.spice" for cell in sorted(library)]))
    stages = check_ring(read_schematic(path, name))
    assert sum(inverting for _, _, inverting in stages) % 2 == 1


def test_there_is_a_ring_structure():
    assert ring_structures()


def test_the_committed_ring_inverts_at_every_stage_from_the_enable():
    stages = check_ring(read_schematic(COMMITTED, "ring_central"))
    assert len(stages) == 1 + len(structure.GATES) * structure.STAGES_PER_GATE
    assert all(inverting for _, _, inverting in stages)
    assert stages[0][0].cell == structure.ENABLE[0]
    assert stages[0][0].nodes[structure.ENABLE[2]] == "EN"


def test_an_even_count_of_inversions_is_refused_with_its_count():
    schematic = read_schematic(CASES / "ring_four_inversions.spice")
    with pytest.raises(StructureError, match="4 inversions around the loop of 4 stages"):
        check_ring(schematic)


def test_the_enable_and_two_inverters_oscillate():
    stages = check_ring(read_schematic(CASES / "ring_three_inversions.spice"))
    assert [stage.name for stage, _, _ in stages] == ["stage0", "stage1", "stage2"]
    assert [pin for _, pin, _ in stages] == ["A", "A", "A"]


def test_a_controlling_side_input_is_refused_by_name():
    schematic = read_schematic(CASES / "ring_controlling_side.spice")
    with pytest.raises(StructureError, match=r"stage2's side inputs hold Y at 1"):
        check_ring(schematic)


@pytest.mark.parametrize("case, message", [
    ("ring_closing_elsewhere", "closes at stage1, not at the enable"),
    ("ring_open", "ring2 of stage2 drives 0 gates"),
    ("ring_two_loads", "ring1 of stage1 drives 2 gates"),
])
def test_a_loop_that_misses_the_enable_or_forks_is_refused(case, message):
    schematic = read_schematic(CASES / f"{case}.spice")
    with pytest.raises(StructureError, match=message):
        check_ring(schematic)


# DIVIDER NETLIST

DIVIDER5 = "Xdivider5 div4 div5_n RESET_B div5 div5_n VDD VSS wilt_dfrbp_1"


def edited(tmp_path, old, new):
    text = COMMITTED.read_text()
    assert text.count(old) == 1
    path = tmp_path / "ring_central.spice"
    path.write_text(text.replace(old, new))
    return read_schematic(path, "ring_central")


def test_the_committed_divider_runs_eight_stages_from_a_ring_node():
    schematic = read_schematic(COMMITTED, "ring_central")
    chain = check_divider(schematic, outputs=structure.OUTPUTS)
    assert [flop.name for flop in chain] == [f"divider{k}" for k in range(1, structure.DIVIDER_STAGES + 1)]
    assert chain[0].nodes["CLK"] in {stage.nodes["Y"] for stage, _, _ in check_ring(schematic)}
    assert all(later.nodes["CLK"] == earlier.nodes["Q"] for earlier, later in zip(chain, chain[1:]))


@pytest.mark.parametrize("line, message", [
    ("Xdivider5 div4 div5 RESET_B div5 div5_n VDD VSS wilt_dfrbp_1",
     r"divider stage 5 \(divider5\) has D on div5, not on its own Q_N"),
    ("Xdivider5 div4 div5_n VSS div5 div5_n VDD VSS wilt_dfrbp_1",
     r"divider stage 5 \(divider5\) has RESET_B on VSS"),
    ("Xdivider5 div4 div5_n RESET_B div5 div5_n VSS VDD wilt_dfrbp_1",
     r"divider stage 5 \(divider5\) sits on VSS and VDD"),
    ("Xdivider5 div3 div5_n RESET_B div5 div5_n VDD VSS wilt_dfrbp_1",
     r"divider3's Q clocks divider4, divider5"),
    ("Xdivider5 div5 div5_n RESET_B div5 div5_n VDD VSS wilt_dfrbp_1",
     r"divider5, divider6, divider7, divider8 not in the divider's chain"),
])
def test_a_miswired_divider_stage_is_refused(tmp_path, line, message):
    schematic = edited(tmp_path, DIVIDER5, line)
    with pytest.raises(StructureError, match=message):
        check_divider(schematic, outputs=structure.OUTPUTS)


def test_an_output_on_the_wrong_stage_is_refused(tmp_path):
    text = re.sub(r"\bdiv5\b|\bDIV64\b", lambda found: "DIV64" if found.group() == "div5" else "div5",
                  COMMITTED.read_text())
    path = tmp_path / "ring_central.spice"
    path.write_text(text)
    schematic = read_schematic(path, "ring_central")
    assert [flop.name for flop in schematic.instances if flop.nodes.get("Q") == "DIV64"] == ["divider5"]
    with pytest.raises(StructureError, match="DIV64 is not the Q of divider stage 6"):
        check_divider(schematic, outputs=structure.OUTPUTS)


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(StructureError, match="no structure netlist"):
        read_schematic(tmp_path / "ring_central.spice", "ring_central")


def test_an_instance_short_of_nodes_is_refused(tmp_path):
    with pytest.raises(StructureError, match="6 nodes for wilt_dfrbp_1's 7 ports"):
        edited(tmp_path, DIVIDER5, "Xdivider5 div4 div5_n RESET_B div5 VDD VSS wilt_dfrbp_1")


# STAGE COUNT

LEAST = -(-structure.LEAST_GATE_STAGES // len(structure.GATES))
POINT = structure.RingPoint(period=2.3e-9, enable=1.0e-10, group=4.0e-10, swing_low=5.0, swing_high=95.0)


def limit_with_margin(point, per_gate, margin):
    """The toggle limit at which a ring of per_gate runs margin times slower than the rule asks."""
    return structure.predicted_period(point, per_gate) / (structure.SLOWER * margin)


def measured(points, per_gate=LEAST):
    return structure.RingTable(per_gate, points)


@pytest.mark.parametrize("margin, chosen", [(1.01, LEAST), (0.99, LEAST + 1)])
def test_the_rule_picks_the_least_count_that_holds(margin, chosen):
    points = {("tt", 1.2): POINT, ("ss", 0.3): POINT}
    toggles = {("tt", 1.2): limit_with_margin(POINT, LEAST, 2.0),
               ("ss", 0.3): limit_with_margin(POINT, LEAST, margin)}
    assert structure.stage_count(toggles, measured(points)) == (chosen, ("ss", 0.3), "toggle")


@pytest.mark.parametrize("gate_stages, least", [(10, 3), (12, 3), (13, 4), (20, 5)])
def test_the_least_count_follows_the_least_gate_stages(monkeypatch, gate_stages, least):
    monkeypatch.setattr(structure, "LEAST_GATE_STAGES", gate_stages)
    toggles = {("tt", 1.2): limit_with_margin(POINT, 1, 10.0)}
    assert structure.stage_count(toggles, measured({("tt", 1.2): POINT}))[0] == least


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_point_has_the_least_margin_in_either_order(order):
    points = {("tt", 1.2): POINT, ("sf", 0.3): POINT}
    limits = [(("tt", 1.2), limit_with_margin(POINT, 5, 1.3)), (("sf", 0.3), limit_with_margin(POINT, 5, 1.2))]
    toggles = dict(limits[::order])
    assert structure.worst_point(toggles, points, 5) == ("sf", 0.3)


def test_a_toggle_point_without_ring_delays_is_refused():
    with pytest.raises(structure.RuleError, match="no ring delays at ss and 0.3 V"):
        structure.stage_count({("tt", 1.2): 4e-10, ("ss", 0.3): 4e-8}, measured({("tt", 1.2): POINT}))


# design review row 31: a working ring of ten compound gates bottoms at 30 to 34 % at sf and 0.212 V
@pytest.mark.parametrize("low, high, chosen, rule", [
    (30.1, 95.0, LEAST + 1, "swing"),
    (29.9, 95.0, LEAST, "toggle"),
    (5.0, 69.9, LEAST + 1, "swing"),
    (5.0, 70.1, LEAST, "toggle"),
], ids=["low just past", "low just inside", "high just past", "high just inside"])
def test_a_swing_row_missed_where_it_was_measured_puts_the_count_above(low, high, chosen, rule):
    weak = structure.RingPoint(POINT.period, POINT.enable, POINT.group, low, high)
    points = {("tt", 1.2): POINT, ("sf", 0.212): weak}
    toggles = {("tt", 1.2): limit_with_margin(POINT, LEAST, 1.2), ("sf", 0.212): limit_with_margin(POINT, LEAST, 1.5)}
    found = structure.stage_count(toggles, measured(points))
    assert found[0] == chosen and found[2] == rule
    assert found[1] == (("sf", 0.212) if rule == "swing" else ("tt", 1.2))


def test_the_toggle_rule_decides_where_it_asks_for_more_than_the_swing():
    weak = structure.RingPoint(POINT.period, POINT.enable, POINT.group, 31.0, 95.0)
    points = {("tt", 1.2): POINT, ("sf", 0.212): weak}
    toggles = {("tt", 1.2): limit_with_margin(POINT, LEAST + 2, 1.001), ("sf", 0.212): 1e-12}
    assert structure.stage_count(toggles, measured(points)) == (LEAST + 2, ("tt", 1.2), "toggle")


def test_a_count_below_the_measured_one_is_not_taken_unmeasured():
    """The toggle rule allows LEAST, but the swing is known only from LEAST + 1 up."""
    points = {("tt", 1.2): POINT}
    toggles = {("tt", 1.2): limit_with_margin(POINT, LEAST, 1.5)}
    assert structure.stage_count(toggles, measured(points, per_gate=LEAST + 1)) == (LEAST + 1, ("tt", 1.2), "swing")


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_swing_is_the_greatest_shortfall_in_either_order(order):
    low = structure.RingPoint(POINT.period, POINT.enable, POINT.group, 28.0, 95.0)
    high = structure.RingPoint(POINT.period, POINT.enable, POINT.group, 5.0, 72.5)
    points = dict([(("sf", 0.212), low), (("ss", 0.212), high)][::order])
    assert structure.worst_swing(dict.fromkeys(points, 1e-9), points) == ("sf", 0.212)
    assert structure.swing_shortfall(low) == pytest.approx(-2.0)


GOOD_POINT = ('process = "tt"\nvdd = 1.2\nperiod = 2.3e-9\nenable = 1.2e-10\ngroup = 4.3e-10\n'
              'swing_low = 0.5\nswing_high = 101.5\n')
GOOD_TABLE = f"per_gate = 3\n[[point]]\n{GOOD_POINT}"


def test_the_period_table_reads_by_process_and_supply(tmp_path):
    path = tmp_path / "ring_periods.toml"
    path.write_text(GOOD_TABLE)
    assert structure.read_periods(path) == structure.RingTable(
        3, {("tt", 1.2): structure.RingPoint(2.3e-9, 1.2e-10, 4.3e-10, 0.5, 101.5)})


@pytest.mark.parametrize("text, message", [
    ("[[point]\nprocess = tt\n", "not a TOML table"),
    ("per_gate = 5\n", r"no \[\[point\]\] tables"),
    (GOOD_TABLE.replace("per_gate = 3\n", ""), "per_gate is None"),
    (GOOD_TABLE.replace("per_gate = 3", "per_gate = 2.5"), "per_gate is 2.5"),
    (GOOD_TABLE.replace("period = 2.3e-9", ""), "period is None"),
    (GOOD_TABLE.replace("group = 4.3e-10", "group = -4.3e-10"), "group is -4.3e-10"),
    (GOOD_TABLE.replace("swing_low = 0.5\n", ""), "swing_low is None"),
    (GOOD_TABLE.replace("swing_high = 101.5", 'swing_high = "high"'), "swing_high is 'high'"),
    (GOOD_TABLE.replace("swing_low = 0.5", "swing_low = -0.1"), "swing_low is -0.1"),
    (f"{GOOD_TABLE}\n[[point]]\n{GOOD_POINT}", "point 2: tt at 1.2 V is listed twice"),
])
def test_a_bad_period_table_is_refused(tmp_path, text, message):
    path = tmp_path / "ring_periods.toml"
    path.write_text(text)
    with pytest.raises(structure.RuleError, match=message):
        structure.read_periods(path)


def test_a_negative_enable_delay_is_read_and_a_word_is_refused(tmp_path):
    """At sf and 0.212 V the enable's output crosses VDD/2 before its input."""
    path = tmp_path / "ring_periods.toml"
    path.write_text(GOOD_TABLE.replace("enable = 1.2e-10", "enable = -1.7e-6"))
    assert structure.read_periods(path).points["tt", 1.2].enable == -1.7e-6
    path.write_text(GOOD_TABLE.replace("enable = 1.2e-10", 'enable = "fast"'))
    with pytest.raises(structure.RuleError, match="enable is 'fast'"):
        structure.read_periods(path)


def test_a_missing_period_table_is_refused(tmp_path):
    with pytest.raises(structure.RuleError, match="make ring-study writes it"):
        structure.read_periods(tmp_path / "ring_periods.toml")


def test_the_committed_stages_per_gate_follow_the_stage_count_rule():
    missing = [path.name for path in (structure.PERIODS_TABLE, ring.TOGGLE_TABLE) if not path.is_file()]
    assert not missing, f"{' and '.join(missing)} not committed"
    table = structure.read_periods()
    chosen, _, _ = structure.stage_count(divider.read_toggle_limits(ring.TOGGLE_TABLE), table)
    assert chosen == structure.STAGES_PER_GATE
    assert table.per_gate == structure.STAGES_PER_GATE, "the period table was measured on another ring"


# BENCH MEASURES
# Three ring nodes a third of a period apart, the first the tap, and the
# divider's Q nodes counting down from the tap's rising edges.

PERIOD = 2e-9
STEP = PERIOD / 1000
RAMP = PERIOD / 20
CLOCK_TO_Q = PERIOD / 20
QUIET_FROM = ring.QUIET * PERIOD
ENABLE_AT = ring.ENABLE * PERIOD
RELEASE_AT = ring.RELEASE * PERIOD
START = PERIOD
RUNS = 6
LOW, HIGH = 0.05 * VDD, 0.95 * VDD
NODES = ["ring0", "ring1", "ring2"]
TAP = NODES[0]
DIVIDED = [structure.divider_node(stage) for stage in range(1, structure.DIVIDER_STAGES + 1)]


def trapezoid(times, first, changes):
    """From level first, a ramp of RAMP centred on each change's time to its level."""
    corners, levels, level = [times[0]], [first], first
    for at, target in changes:
        corners += [at - RAMP / 2, at + RAMP / 2]
        levels += [level, target]
        level = target
    return numpy.interp(times, corners + [times[-1]], levels + [level])


def ring_wave(times, offset, runs, lows=None, highs=None, settles=None):
    """Low until the ring runs, then rising at offset after each tap edge; lows and highs
    by period number. Settling from high at settles is a crossing with EN low."""
    changes = [] if settles is None else [(settles, LOW)]
    for number in range(runs):
        rise = START + offset + number * PERIOD
        changes += [(rise, (highs or {}).get(number, HIGH)), (rise + PERIOD / 2, (lows or {}).get(number, LOW))]
    return trapezoid(times, LOW if settles is None else HIGH, changes)


def divider_waves(times, clocks, skip=None, cleared=None):
    """Q of each stage clocked on the previous stage's rising Q. The first stage
    ignores the clock numbered skip; the stage numbered cleared never leaves reset."""
    waves = {}
    for stage, node in enumerate(DIVIDED):
        level, changes, rises = 0.0, [], []
        for number, clock in enumerate(clocks):
            if stage == cleared or (stage == 0 and number == skip):
                continue
            level = VDD - level
            changes.append((clock + CLOCK_TO_Q, level))
            if level:
                rises.append(clock + CLOCK_TO_Q)
        waves[node] = trapezoid(times, 0.0, changes)
        clocks = rises
    return waves


def synthetic(runs=RUNS, skip=None, cleared=None, **changed):
    times = numpy.arange(0.0, START + (RUNS + 0.5) * PERIOD, STEP)
    waves = {node: ring_wave(times, k * PERIOD / 3, runs, **changed.get(node, {})) for k, node in enumerate(NODES)}
    waves.update(divider_waves(times, [START + number * PERIOD for number in range(runs)], skip, cleared))
    return times, waves


def bumped(times, level, at, width=RAMP):
    """A triangular bump to level centred at time at."""
    return numpy.interp(times, [at - width, at, at + width], [0.0, level, 0.0], left=0.0, right=0.0)


def figures(times, waves):
    return ring.measure(times, waves, NODES, TAP, DIVIDED, VDD, ENABLE_AT, QUIET_FROM, RELEASE_AT)


def test_a_clean_run_gives_its_periods_and_swing():
    values = figures(*synthetic())
    assert values["periods"] == RUNS - 1
    assert values["period_ns"] == pytest.approx(PERIOD * 1e9)
    assert values["swing_low_pct"] == pytest.approx(5.0)
    assert values["swing_high_pct"] == pytest.approx(95.0)
    assert values["divider_level_pct"] == pytest.approx(0.0, abs=1e-9)
    assert (values["edges_disabled"], values["divide_errors"], values["ripple_misses"]) == (0, 0, 0)


# ring2's low phases and ring1's high phases each lie between two tap edges
@pytest.mark.parametrize("share, past", [(0.301, True), (0.299, False)])
def test_a_shallow_low_in_one_period_moves_the_low_swing(share, past):
    values = figures(*synthetic(ring2={"lows": {2: share * VDD}}))
    assert values["swing_low_pct"] == pytest.approx(share * 100)
    assert (values["swing_low_pct"] > ring.SWING_LOW_PCT) is past


@pytest.mark.parametrize("share, past", [(0.699, True), (0.701, False)])
def test_a_short_high_in_one_period_moves_the_high_swing(share, past):
    values = figures(*synthetic(ring1={"highs": {2: share * VDD}}))
    assert values["swing_high_pct"] == pytest.approx(share * 100)
    assert (values["swing_high_pct"] < ring.SWING_HIGH_PCT) is past


@pytest.mark.parametrize("settles, count", [(0.3 * PERIOD, 1), (0.05 * PERIOD, 0)])
def test_a_crossing_with_en_low_counts_only_after_the_quiet_start(settles, count):
    values = figures(*synthetic(ring1={"settles": settles}))
    assert values["edges_disabled"] == count


def test_a_first_stage_that_misses_a_toggle_is_a_divide_error():
    # the missed rise of the fifth edge also holds the second stage
    values = figures(*synthetic(skip=4))
    assert values["divide_errors"] == 2
    assert values["ripple_misses"] == 0


def test_a_stage_held_in_reset_misses_the_ripple_with_every_later_stage():
    values = figures(*synthetic(cleared=4))
    assert values["ripple_misses"] == len(DIVIDED) - 4
    assert values["divide_errors"] == 0
    assert values["divider_level_pct"] == pytest.approx(100.0)


def test_a_clean_run_leaves_the_divider_at_its_rail_after_release():
    assert figures(*synthetic())["release_pct"] == pytest.approx(0.0, abs=1e-9)


# design review row 29: Q of stages 5 to 7 lifted by RESET_B's edge at release
@pytest.mark.parametrize("share, past", [(0.301, True), (0.299, False)])
def test_a_divider_q_lifted_after_release_moves_the_release_figure(share, past):
    times, waves = synthetic()
    waves[DIVIDED[5]] = waves[DIVIDED[5]] + bumped(times, share * VDD, RELEASE_AT + 2 * RAMP)
    value = figures(times, waves)["release_pct"]
    assert value == pytest.approx(share * 100, rel=1e-3)
    assert (value > ring.RELEASE_PCT) is past


@pytest.mark.parametrize("at, counted", [(RELEASE_AT - 2 * RAMP, False), (RELEASE_AT + 2 * RAMP, True),
                                         (START - 2 * RAMP, True)])
def test_the_release_window_runs_from_release_to_the_first_tap_edge(at, counted):
    times, waves = synthetic()
    waves[DIVIDED[0]] = waves[DIVIDED[0]] + bumped(times, 0.5 * VDD, at)
    assert (figures(times, waves)["release_pct"] > 1.0) is counted


@pytest.mark.parametrize("peak, crossings", [(0.4, 0), (0.6, 2)])
def test_a_glitch_with_en_low_counts_only_where_it_crosses_half_the_supply(peak, crossings):
    times, waves = synthetic()
    waves["ring1"] = waves["ring1"] + bumped(times, (peak - 0.05) * VDD, 0.45 * PERIOD, PERIOD / 20)
    assert figures(times, waves)["edges_disabled"] == crossings


def test_an_undershoot_below_vss_counts_as_reaching_it():
    times, waves = synthetic()
    waves = {node: (wave - 0.07 * VDD if node in NODES else wave) for node, wave in waves.items()}
    assert figures(times, waves)["swing_low_pct"] == 0.0


@pytest.mark.parametrize("runs", [0, 1, 2])
def test_fewer_than_three_tap_edges_are_refused(runs):
    with pytest.raises(BenchError, match=f"rose {runs} times after EN"):
        figures(*synthetic(runs=runs))


@pytest.mark.parametrize("edges, expected", [
    (1, [1] * 8),
    (2, [0] + [1] * 7),
    (3, [1, 0] + [1] * 6),
])
def test_the_expected_count_is_a_down_count_from_zero(edges, expected):
    assert ring.expected_count(edges, 8) == expected


def test_crossings_interpolate_in_both_directions():
    times = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    levels = numpy.array([0.0, 0.8, 1.2, 0.4, 0.0])
    assert ring.crossings(times, levels, 0.6) == pytest.approx([0.75])
    assert ring.crossings(times, levels, 0.6, rising=False) == pytest.approx([2.75])


# each stage's tpLH and tpHL in ns; the second stage's output falls before its input rises
RISES = [0.30, 0.25, 0.40]
FALLS = [0.20, -0.05, 0.35]


def loop_waves(rises, falls, periods):
    """Waves of an odd ring whose stage k delays its output by rises[k] or falls[k]."""
    period = (sum(rises) + sum(falls)) * 1e-9
    times = numpy.arange(0.0, (periods + 1) * period, period / 2000)
    changes = {k: [] for k in range(len(rises))}
    stage, rising, at = len(rises) - 1, True, period / 4
    changes[stage].append((at, VDD))
    for _ in range(2 * len(rises) * periods):
        stage, rising = (stage + 1) % len(rises), not rising
        at += (rises[stage] if rising else falls[stage]) * 1e-9
        changes[stage].append((at, VDD if rising else 0.0))
    waves = {f"ring{k}": trapezoid(times, VDD - found[0][1], found) for k, found in changes.items()}
    return times, waves, period


def test_stage_delays_add_up_to_the_period():
    times, waves, period = loop_waves(RISES, FALLS, 5)
    delays = ring.stage_delays(times, waves, ["ring0", "ring1", "ring2"], VDD, period, 4 * period)
    assert delays == pytest.approx([(rise + fall) * 1e-9 for rise, fall in zip(RISES, FALLS)])
    assert sum(delays) == pytest.approx(period)


def test_stage_delays_need_an_input_edge_in_the_window():
    times, waves, period = loop_waves(RISES, FALLS, 5)
    with pytest.raises(BenchError, match="no rising input edge"):
        ring.stage_delays(times, waves, ["ring0", "ring1", "ring2"], VDD, 10 * period, 11 * period)


# DECK AND FIGURES

def pwl_of(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source))
    return [float(word) for word in line[line.index("pwl(") + 4:line.rindex(")")].split()]


def test_reset_b_is_released_in_10_ps_between_the_quiet_start_and_en():
    ports = ["EN", "RESET_B", "DIV64", "DIV256", "VDD", "VSS"]
    text = ring.deck("header.spice", "ring.spice", ports, ["ring0"], "tt", VDD, PERIOD, "waves.txt")
    reset, enable = pwl_of(text, "vreset"), pwl_of(text, "ven")
    assert reset[-2] - reset[-4] == pytest.approx(10e-12)
    assert reset[-4] == pytest.approx(RELEASE_AT)
    # released with the ring at rest, a stage delay or more before EN starts to rise
    assert QUIET_FROM < reset[-4] and reset[-2] + ring.EDGE_SHARE * PERIOD <= enable[-4]
    assert enable[-4] == pytest.approx(ENABLE_AT)


@pytest.mark.parametrize("method, steps", [("gear", 100), ("trap", 200)])
def test_the_deck_takes_its_method_and_step(method, steps):
    ports = ["EN", "RESET_B", "DIV64", "DIV256", "VDD", "VSS"]
    text = ring.deck("header.spice", "ring.spice", ports, ["ring0"], "tt", VDD, PERIOD, "waves.txt",
                     steps=steps, method=method)
    assert f"option method={method}" in text
    tran = next(line for line in text.splitlines() if line.startswith("tran")).split()
    assert float(tran[1]) == pytest.approx(PERIOD / steps) and float(tran[4]) == pytest.approx(PERIOD / steps)


def test_an_unknown_method_is_refused():
    with pytest.raises(BenchError, match="'euler' is neither gear nor trap"):
        ring.deck("h", "n", ["EN", "RESET_B", "DIV64", "DIV256", "VDD", "VSS"], ["ring0"], "tt", VDD, PERIOD,
                  "waves.txt", method="euler")


def test_the_figures_print_one_name_and_value_a_line():
    values = dict(figures(*synthetic()), toggle_margin=2.618034)
    lines = ring.format_figures(values).splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(ring.FIGURES)
    read = dict(line.split(" = ") for line in lines)
    assert read["periods"] == str(RUNS - 1) and read["toggle_margin"] == "2.61803"
    assert float(read["period_ns"]) == pytest.approx(PERIOD * 1e9)


def test_a_missing_figure_stops_the_print():
    values = figures(*synthetic())
    with pytest.raises(KeyError, match="toggle_margin"):
        ring.format_figures(values)


def test_waves_read_one_column_per_probe(tmp_path):
    path = tmp_path / "waves.txt"
    numpy.savetxt(path, [[0.0, 0.1, 1.1], [1e-12, 0.2, 1.0]])
    times, waves = ring.read_waves(path, ["ring0", "ring1"])
    assert list(times) == [0.0, 1e-12]
    assert list(waves["ring1"]) == [1.1, 1.0]


def test_unreadable_waves_are_refused(tmp_path):
    path = tmp_path / "waves.txt"
    with pytest.raises(BenchError, match="unreadable"):
        ring.read_waves(path, ["ring0"])
    numpy.savetxt(path, [[0.0, 0.1, 1.1], [1e-12, 0.2, 1.0]])
    with pytest.raises(BenchError, match="3 columns and 2 rows for 3 probes"):
        ring.read_waves(path, ["ring0", "ring1", "ring2"])


# SECOND METHOD
# A hand estimate of the committed ring's period from the typical Liberty
# tables, against the ring study's period at tt and 1.2 V. The estimate comes
# to 1.79 ns; the extracted 17-stage ring ran 1.82 ns at the reference step.

WIRE = 0.002
AGREEMENT = 0.25


def interpolated(indices, value):
    """Segment and share of value along indices, extended past the ends."""
    segment = min(max(bisect.bisect_right(indices, value) - 1, 0), len(indices) - 2)
    return segment, (value - indices[segment]) / (indices[segment + 1] - indices[segment])


def bilinear(found, slew, load):
    slews, loads, rows = found
    i, u = interpolated(slews, slew)
    j, v = interpolated(loads, load)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def pin_capacitance(text, cell, pin):
    return float(attribute(group(group(text, "cell", cell), "pin", pin), "capacitance"))


def liberty_period(text, schematic):
    stages = check_ring(schematic)
    tap = check_divider(schematic, outputs=structure.OUTPUTS)[0].nodes["CLK"]
    loads = []
    for index, (stage, _, _) in enumerate(stages):
        following, pin, _ = stages[(index + 1) % len(stages)]
        load = pin_capacitance(text, following.cell, pin) + WIRE
        if stage.nodes["Y"] == tap:
            load += pin_capacitance(text, structure.FLIPFLOP, "CLK")
        loads.append(load)
    arcs = [arc(text, stage.cell, pin, "timing") for stage, pin, _ in stages]
    # an odd loop: two turns give every stage one rising and one falling edge
    slew, rising = 0.05, True
    for _ in range(3):
        period = 0.0
        for turn in range(2 * len(stages)):
            index = turn % len(stages)
            edge = "rise" if rising else "fall"
            period += bilinear(table(arcs[index], f"cell_{edge}"), slew, loads[index])
            slew = bilinear(table(arcs[index], f"{edge}_transition"), slew, loads[index])
            rising = not rising
    return period * 1e-9


def test_bilinear_interpolation_meets_the_table_at_its_indices():
    found = ([0.0, 1.0], [0.0, 2.0], [[1.0, 3.0], [2.0, 6.0]])
    assert bilinear(found, 1.0, 2.0) == pytest.approx(6.0)
    assert bilinear(found, 0.5, 1.0) == pytest.approx(3.0)


def test_the_ring_period_agrees_with_the_liberty_estimate():
    estimate = liberty_period(LIBERTY.read_text(), read_schematic(COMMITTED, "ring_central"))
    assert structure.PERIODS_TABLE.is_file(), (f"no {structure.PERIODS_TABLE.name} to compare with the "
                                               f"Liberty estimate of {estimate * 1e9:.3g} ns")
    period = structure.read_periods().points["tt", 1.2].period
    assert abs(period / estimate - 1) <= AGREEMENT

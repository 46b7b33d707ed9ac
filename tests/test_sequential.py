import dataclasses
import itertools
import re
from pathlib import Path

import pytest

from liberty_tables import attribute, group, groups, table

from wilt.characterise import CharacteriseError, sequential
from wilt.characterise.corners import Corner
from wilt.characterise.library import Register, characterise, pulse_widths
from wilt.ngspice import Runs, parse_values, run_deck

CORNER = Corner("typ", "tt", 1.2, 25.0)
RUN = sequential.Run("wilt_dfrbp_1", "unused.spice", sequential.PORTS, CORNER, 1.0, 0.001, 0.18)
VDD = CORNER.vdd
EPSILON = 1e-4


def search(kind):
    return sequential.Search(sequential.KINDS[kind], 0.06, 0.06, 300e-12)


# VERDICTS
# A cycle passes when Q is past half the swing PUSH_OUT times the reference
# after the clock, and ends within SETTLED of its rail.

@pytest.mark.parametrize("due, last, met", [
    (0.5 * VDD + EPSILON, (1 - sequential.SETTLED) * VDD + EPSILON, True),
    (0.5 * VDD - EPSILON, VDD, False),
    (VDD, (1 - sequential.SETTLED) * VDD - EPSILON, False),
])
def test_a_rising_output_is_judged_just_past_each_limit(due, last, met):
    assert sequential.verdicts(RUN, search("setup_rise"), {"due0": due, "last0": last}, 1) == [met]


@pytest.mark.parametrize("due, last, met", [
    (0.5 * VDD - EPSILON, sequential.SETTLED * VDD - EPSILON, True),
    (0.5 * VDD + EPSILON, 0.0, False),
    (0.0, sequential.SETTLED * VDD + EPSILON, False),
])
def test_a_falling_output_is_judged_just_past_each_limit(due, last, met):
    assert sequential.verdicts(RUN, search("hold_rise"), {"due0": due, "last0": last}, 1) == [met]


@pytest.mark.parametrize("peak, met", [(0.1 * VDD - EPSILON, True), (0.1 * VDD + EPSILON, False)])
def test_removal_fails_once_q_moves_a_tenth_of_the_swing(peak, met):
    assert sequential.verdicts(RUN, search("removal"), {"peak0": peak, "last0": 0.0}, 1) == [met]


def test_the_due_time_is_the_push_out_of_the_reference():
    lines = sequential.cycle_measures(RUN, search("setup_rise"), 0, 1e-9, 5e-9)
    assert f"at={1e-9 + sequential.PUSH_OUT * 300e-12!r}" in lines[0]


# SETTLED EDGES
# An edge counts once Q ends within SETTLED of the rail it should hold

OFF_RAIL = [(1, (1 - sequential.SETTLED) * VDD - EPSILON), (0, sequential.SETTLED * VDD + EPSILON)]
NEAR_RAIL = [(1, (1 - sequential.SETTLED) * VDD + EPSILON), (0, sequential.SETTLED * VDD - EPSILON)]
EDGE = {"q_clear_delay": 100e-12, "q_clear_slew": 50e-12}


@pytest.mark.parametrize("rail, level", OFF_RAIL, ids=["high", "low"])
def test_an_output_off_its_rail_is_refused(rail, level):
    with pytest.raises(CharacteriseError, match=rf"q_held is .* V, not within 1% of {rail * VDD:g} V"):
        sequential.checked_edges(RUN, {"q_held": level, **EDGE}, (("q_held", rail),), ("q_clear",), "case")


@pytest.mark.parametrize("rail, level", NEAR_RAIL, ids=["high", "low"])
def test_an_output_near_its_rail_passes(rail, level):
    assert sequential.checked_edges(RUN, {"q_held": level, **EDGE}, (("q_held", rail),), ("q_clear",),
                                    "case") == EDGE


# SEARCH
# Each deck holds one margin, and an end of the range that no deck tried is tried last.

def fake_search(monkeypatch, need, decks):
    """A flip-flop that meets every margin from need on; decks collects each deck's margins."""
    monkeypatch.setattr(sequential, "constraint_deck", lambda run, kind, margins, models: margins)
    monkeypatch.setattr(sequential, "verdicts", lambda run, kind, margins, count: [m >= need for m in margins])

    def simulate(margins, names):
        decks.append(margins)
        return margins
    return simulate


def resolution(kind):
    low, high = sequential.search_range(RUN, search(kind))
    return (high - low) / 2 ** (sequential.HALVINGS + 1)


@pytest.mark.parametrize("share", [-0.45, 0.1, 0.45])
def test_a_constraint_in_the_narrow_range_takes_one_deck_a_halving(monkeypatch, share):
    need = share * sequential.reach(RUN, search("setup_rise"))
    decks = []
    value = sequential.search_constraint(RUN, search("setup_rise"), "models", fake_search(monkeypatch, need, decks))
    assert need <= value <= need + resolution("setup_rise")
    assert [len(margins) for margins in decks] == [1] * sequential.HALVINGS


@pytest.mark.parametrize("share", [-0.8, 0.7])
def test_a_constraint_past_the_narrow_range_is_found_in_the_full_one(monkeypatch, share):
    need = share * sequential.reach(RUN, search("setup_rise"))
    decks = []
    value = sequential.search_constraint(RUN, search("setup_rise"), "models", fake_search(monkeypatch, need, decks))
    assert need <= value <= need + resolution("setup_rise")
    assert len(decks) == sequential.HALVINGS + 1 + sequential.HALVINGS + 1


def test_a_range_met_at_its_least_margin_is_refused(monkeypatch):
    low, _ = sequential.search_range(RUN, search("setup_rise"))
    with pytest.raises(CharacteriseError, match="meets even the smallest margin"):
        sequential.search_constraint(RUN, search("setup_rise"), "models", fake_search(monkeypatch, low, []))


def test_a_range_failed_at_its_greatest_margin_is_refused(monkeypatch):
    _, high = sequential.search_range(RUN, search("setup_rise"))
    with pytest.raises(CharacteriseError, match="fails even the largest margin"):
        sequential.search_constraint(RUN, search("setup_rise"), "models",
                                     fake_search(monkeypatch, high + 1e-15, []))


@pytest.mark.parametrize("end", [0, 1])
def test_a_constraint_just_inside_an_end_of_the_full_range_is_found(monkeypatch, end):
    low, high = sequential.search_range(RUN, search("setup_rise"))
    need = (low + 1e-14, high)[end]
    decks = []
    value = sequential.search_constraint(RUN, search("setup_rise"), "models", fake_search(monkeypatch, need, decks))
    assert need <= value <= need + resolution("setup_rise")
    assert decks[-1] == [round((low, high)[end], 15)], "the full range's end is tried last"


@pytest.mark.parametrize("share", [sequential.NARROW, 1.0])
def test_pulse_widths_start_past_the_pin_ramp(share):
    low, high = sequential.search_range(RUN, search("pulse_clock_high_one"), share)
    assert low == pytest.approx(1.05 * RUN.ramp(0.06))
    assert high - low == pytest.approx(2 * share * sequential.reach(RUN, search("pulse_clock_high_one")))


# PULSE WIDTHS
# Each width of the Liberty is the greatest of its searches.

def pulse_searches(order):
    kinds = [kind for kind in sequential.KINDS.values() if kind.pulse]
    values = {kind.name: {(0, 0): (100 + number) * 1e-12} for number, kind in enumerate(kinds)}
    return dict(sorted(values.items(), reverse=order == "reversed"))


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_each_pulse_width_is_the_greatest_of_its_searches(order):
    found = pulse_widths("wilt_dfrbp_1", pulse_searches(order))
    greatest = {}
    for number, kind in enumerate(kind for kind in sequential.KINDS.values() if kind.pulse):
        greatest[kind.width] = (100 + number) * 1e-12
    assert found == greatest


def test_a_pulse_width_with_no_search_is_refused():
    searches = {name: values for name, values in pulse_searches("forward").items()
                if sequential.KINDS[name].width != "pulse_clear_low"}
    with pytest.raises(CharacteriseError, match="wilt_dfrbp_1: no search of pulse_clear_low"):
        pulse_widths("wilt_dfrbp_1", searches)


def test_clock_pulses_capture_both_values_and_reset_pulses_run_in_every_clk_and_d_state():
    states = {width: set() for width in sequential.WIDTHS}
    for kind in sequential.KINDS.values():
        if not kind.pulse:
            continue
        stored, clock, data, clear = sequential.START[kind.name]
        assert clear == 1
        if kind.pin == sequential.CLOCK:
            assert stored != data and kind.output == ("rise" if data else "fall"), kind.name
            assert clock == (kind.width == "pulse_clock_low"), kind.name
            states[kind.width].add(data)
        else:
            assert stored == 1 and kind.output == "fall", kind.name
            states[kind.width].add((clock, data))
    assert states == {"pulse_clock_high": {0, 1}, "pulse_clock_low": {0, 1},
                      "pulse_clear_low": set(sequential.CLEAR_SIDES)}


# STARTING STATES
# Each cycle forces the state its kind starts from, whatever the test before it left.

def levels_at(sources, time):
    found = {}
    for pin in sequential.INPUTS:
        level = 0
        for start, target, ramp in sorted(sources.edges[pin]):
            if start + ramp <= time:
                level = target
        found[pin] = level
    return found


def captures_before(sources, time):
    """(time, level of D) of each CLK rise before time."""
    rises = sorted(start for start, target, _ in sources.edges["CLK"] if target == 1 and start < time)
    return [(rise, levels_at(sources, rise)["D"]) for rise in rises]


@pytest.mark.parametrize("kind", sorted(sequential.KINDS))
@pytest.mark.parametrize("first", [True, False])
def test_each_cycle_starts_from_its_kinds_state(kind, first):
    stored, clock, data, clear = sequential.START[kind]
    sources = sequential.Sources()
    start = 1e-9
    if not first:
        # the cycle before left every pin high
        for pin in sequential.INPUTS:
            sources.edge(pin, 0.1e-9, 1, 0.05e-9)
    ready = sequential.prepare(sources, RUN, search(kind), start, first)
    assert levels_at(sources, ready) == {"CLK": clock, "D": data, "RESET_B": clear}
    resets = [time for time, target, _ in sources.edges["RESET_B"] if target == 0 and start <= time < ready]
    captures = [(time, level) for time, level in captures_before(sources, ready) if time >= start]
    if stored:
        assert captures and captures[-1][1] == 1, "a 1 is captured"
        assert not [time for time in resets if time > captures[-1][0]], "no reset after it"
    else:
        assert bool(resets) != first, "RESET_B clears all but the first cycle"
        since = resets[-1] if resets else start
        assert all(level == 0 for time, level in captures if time > since), "no 1 is captured"
    for pin in sequential.INPUTS:
        sources.pwl(pin, VDD)


@pytest.mark.parametrize("kind", sorted(sequential.KINDS))
def test_every_margin_of_a_deck_fits_its_cycle(kind):
    # the widest range, with the edges of the pin under test in the right order
    margins = list(sequential.search_range(RUN, search(kind)))
    sources = sequential.Sources()
    start, room = RUN.spacing, max(abs(margin) for margin in margins)
    ends = []
    for number, margin in enumerate(margins):
        crossing, end = sequential.add_cycle(sources, RUN, search(kind), start, margin, room, first=number == 0)
        assert crossing < end
        ends.append(end)
        start = end
    for pin in sequential.INPUTS:
        sources.pwl(pin, VDD)
    for pin in sequential.INPUTS:
        assert all(start + ramp < ends[-1] for start, _, ramp in sources.edges[pin])


# WAVEFORMS

def test_overlapping_edges_are_refused():
    sources = sequential.Sources()
    sources.edge("CLK", 1e-9, 1, 0.2e-9)
    sources.edge("CLK", 1.1e-9, 0, 0.2e-9)
    with pytest.raises(CharacteriseError, match="CLK edges overlap at 1.1 ns"):
        sources.pwl("CLK", VDD)


def test_an_edge_crosses_half_its_swing_half_a_ramp_after_it_starts():
    sources = sequential.Sources()
    assert sources.edge("D", 1e-9, 1, 0.4e-9) == pytest.approx(1.2e-9)
    points = [float(value) for value in sources.pwl("D", VDD).split()]
    assert points == pytest.approx([0.0, 0.0, 1e-9, 0.0, 1.4e-9, 1.2])


# LEAKAGE STATES

def test_the_latch_nets_follow_the_state():
    assert sequential.stored_levels((1, 0, 1, 1))["master_b"] == 1
    assert sequential.stored_levels((0, 1, 1, 1))["master_b"] == 1
    assert sequential.stored_levels((0, 0, 1, 1))["master_b"] == 0
    assert sequential.stored_levels((0, 1, 0, 0))["data_n"] == 1
    assert len(sequential.LEAKAGE_STATES) == 12


def test_each_reset_state_stores_zero():
    resets = [state for state in sequential.LEAKAGE_STATES if state[2] == 0]
    assert sorted((clock, data) for clock, data, _, _ in resets) == list(itertools.product((0, 1), repeat=2))
    assert [stored for *_, stored in resets] == [0] * 4


def test_the_clear_sides_are_the_four_clk_and_d_states():
    assert sorted(sequential.CLEAR_SIDES) == list(itertools.product((0, 1), repeat=2))


def test_the_walked_deck_leaves_d_at_its_state():
    deck = sequential.leakage_walk_deck(RUN, "models")
    sources = re.findall(r"^vd(\d+) d\1 0 pwl\(([^)]*)\)$", deck, flags=re.MULTILINE)
    final = {int(number): float(points.split()[-1]) for number, points in sources}
    assert len(sources) == len(final)
    assert final == {number: data * VDD for number, (_, data, _, _) in enumerate(sequential.LEAKAGE_STATES)}


def leakage_values(vdd):
    """Values of a leakage run in which every state holds its Q exactly and draws 1 nA."""
    values = {}
    for number, state in enumerate(sequential.LEAKAGE_STATES):
        values.update({f"supply{number}": 1e-9, f"inputs{number}": 0.0, f"level{number}": state[3] * vdd})
    return values


@pytest.mark.parametrize("level, message", [(0.5, "should hold Q = 1"), (VDD, "draws")])
def test_a_leakage_state_off_its_rail_or_drawing_nothing_is_refused(level, message):
    values = leakage_values(VDD)
    target = sequential.LEAKAGE_STATES.index((1, 1, 1, 1))
    values[f"level{target}"] = level
    if message == "draws":
        values[f"supply{target}"] = -1e-12
    with pytest.raises(CharacteriseError, match=message):
        sequential.leakage_figures(RUN, values)


# LOW SUPPLY
# Each settled-level guard is a share of the supply. At 0.35 V a guard scaled
# by 1 / VDD in place of VDD would let Q sit eight times as far off its rail.

LOW = sequential.Run("wilt_dfrbp_1", "unused.spice", sequential.PORTS, Corner("low", "tt", 0.35, 25.0), 1.0,
                     0.001, 0.18)
LOW_VDD = LOW.corner.vdd
# just past and just inside the guard, in shares of the supply
OFF, NEAR = 1.2 * sequential.SETTLED, 0.8 * sequential.SETTLED


@pytest.mark.parametrize("state", [(1, 1, 1, 1), (0, 0, 0, 0)], ids=["Q high", "Q low"])
@pytest.mark.parametrize("share, refused", [(OFF, True), (NEAR, False)], ids=["off", "near"])
def test_a_leakage_state_is_held_to_a_share_of_a_low_supply(state, share, refused):
    values = leakage_values(LOW_VDD)
    target = sequential.LEAKAGE_STATES.index(state)
    values[f"level{target}"] = abs(state[3] - share) * LOW_VDD
    if refused:
        with pytest.raises(CharacteriseError, match=f"should hold Q = {state[3]}"):
            sequential.leakage_figures(LOW, values)
    else:
        assert len(sequential.leakage_figures(LOW, values)) == len(sequential.LEAKAGE_STATES)


@pytest.mark.parametrize("rail", [1, 0], ids=["high", "low"])
@pytest.mark.parametrize("share, refused", [(OFF, True), (NEAR, False)], ids=["off", "near"])
def test_an_edge_is_held_to_a_share_of_a_low_supply(rail, share, refused):
    values = {"q_held": abs(rail - share) * LOW_VDD, **EDGE}
    if refused:
        with pytest.raises(CharacteriseError, match="q_held is"):
            sequential.checked_edges(LOW, values, (("q_held", rail),), ("q_clear",), "case")
    else:
        assert sequential.checked_edges(LOW, values, (("q_held", rail),), ("q_clear",), "case") == EDGE


@pytest.mark.parametrize("share, met", [(OFF, False), (NEAR, True)], ids=["off", "near"])
def test_a_search_cycle_is_held_to_a_share_of_a_low_supply(share, met):
    cycles = {"setup_rise": {"due0": LOW_VDD, "last0": (1 - share) * LOW_VDD},
              "hold_rise": {"due0": 0.0, "last0": share * LOW_VDD},
              "removal": {"peak0": 0.0, "last0": share * LOW_VDD}}
    for kind, values in cycles.items():
        assert sequential.verdicts(LOW, search(kind), values, 1) == [met], kind
    # removal's peak may reach ten times the guard
    peak = {"peak0": 10 * share * LOW_VDD, "last0": 0.0}
    assert sequential.verdicts(LOW, search("removal"), peak, 1) == [met], "removal peak"


# NETLISTS

def test_a_missing_netlist_stops_the_flipflop(tmp_path):
    register = Register("wilt_dfrbp_1", tmp_path / "missing.spice", 1.0)
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        characterise([register], [CORNER], tmp_path)


def test_a_netlist_without_q_n_is_refused(tmp_path):
    netlist = tmp_path / "wilt_dfrbp_1.spice"
    netlist.write_text(".subckt wilt_dfrbp_1 CLK D RESET_B Q VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="differ from the flip-flop's"):
        characterise([Register("wilt_dfrbp_1", netlist, 1.0)], [CORNER], tmp_path)


def test_a_garbled_netlist_is_refused(tmp_path):
    netlist = tmp_path / "wilt_dfrbp_1.spice"
    netlist.write_text("this is not a netlist\n")
    with pytest.raises(CharacteriseError, match="subcircuits named wilt_dfrbp_1"):
        characterise([Register("wilt_dfrbp_1", netlist, 1.0)], [CORNER], Path(tmp_path))


# SPECIFY CHECKS AGAINST THE LIBERTY

ROOT = Path(__file__).resolve().parents[1]
SETUPHOLD = re.compile(r"^\s*\$setuphold\(posedge CLK, (posedge|negedge) D, (-?[0-9.]+), (-?[0-9.]+)\);$",
                       re.MULTILINE)
WIDTH = re.compile(r"^\s*\$width\((posedge|negedge) (\w+), ([0-9.]+)\);$", re.MULTILINE)


def constraint_middle(body, timing_type, name):
    found = [inner for _, inner in groups(body, "timing") if attribute(inner, "timing_type") == timing_type]
    assert len(found) == 1, timing_type
    first, second, rows = table(found[0], name)
    return rows[len(first) // 2][len(second) // 2]


def test_flipflop_checks_in_the_verilog_are_the_liberty_entries():
    verilog = (ROOT / "cells" / "verilog" / "wilt_dfrbp_1.v").read_text()
    library = re.search(r"// (\S+\.lib) at input slew", verilog).group(1)
    liberty = (ROOT / "cells" / "lib" / library).read_text()
    pin_d = group(group(liberty, "cell", "wilt_dfrbp_1"), "pin", "D")
    found = {edge: (float(setup), float(hold)) for edge, setup, hold in SETUPHOLD.findall(verilog)}
    assert set(found) == {"posedge", "negedge"}
    for edge, name in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        setup, hold = found[edge]
        # the Verilog prints whole ps
        assert setup == pytest.approx(constraint_middle(pin_d, "setup_rising", name), abs=0.0005 + 1e-9)
        assert hold == pytest.approx(constraint_middle(pin_d, "hold_rising", name), abs=0.0005 + 1e-9)
    widths = {(edge, pin): float(value) for edge, pin, value in WIDTH.findall(verilog)}
    cell = group(liberty, "cell", "wilt_dfrbp_1")
    assert set(widths) == {("posedge", "CLK"), ("negedge", "CLK"), ("negedge", "RESET_B")}
    for (edge, pin), value in widths.items():
        name = "min_pulse_width_high" if edge == "posedge" else "min_pulse_width_low"
        assert value == pytest.approx(float(attribute(group(cell, "pin", pin), name)), abs=0.0005 + 1e-9), pin


# SECOND SIMULATIONS
# Signoff simulates neither the pulse widths nor the energy of RESET_B, so
# each is run again here at one point of the typical corner.

NETLIST = ROOT / "build" / "extracted" / "wilt_dfrbp_1.spice"
LIBERTY_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


def fall_edge(cell, related, timing_type):
    """index_1, index_2 and cell_fall of Q's arc from related."""
    (edge,) = [inner for _, inner in groups(group(cell, "pin", "Q"), "timing")
               if attribute(inner, "timing_type") == timing_type and attribute(inner, "related_pin") == related]
    return table(edge, "cell_fall")


def liberty_point(corner_name):
    """The flip-flop's cell and its Run at the least load and quiet slew of the Liberty."""
    from wilt.characterise.bench import read_ports
    from wilt.characterise.corners import SLEWS_NS, read_corners
    cell = group((ROOT / "cells" / "lib" / f"wilt_{corner_name}.lib").read_text(), "cell", "wilt_dfrbp_1")
    (corner,) = [corner for corner in read_corners() if corner.name == corner_name]
    slews, loads, _ = fall_edge(cell, "CLK", "rising_edge")
    run = sequential.Run("wilt_dfrbp_1", str(NETLIST.resolve()), read_ports(NETLIST, "wilt_dfrbp_1"),
                         corner, round(slews[0] / SLEWS_NS[0], 6), loads[0], slews[sequential.QUIET_SLEW])
    return cell, run, slews[sequential.PULSE_SLEW]


def typical_cell():
    return liberty_point(LIBERTY_CORNERS[0])[0]


def typical_run(load=0.001):
    return dataclasses.replace(liberty_point(LIBERTY_CORNERS[0])[1], load=load)


def test_a_clock_pulse_of_the_liberty_width_captures_and_half_of_it_does_not(tmp_path):
    from wilt.characterise.bench import models_path
    cell = typical_cell()
    width = float(attribute(group(cell, "pin", "CLK"), "min_pulse_width_high")) * 1e-9
    (edge,) = [inner for _, inner in groups(group(cell, "pin", "Q"), "timing")
               if attribute(inner, "timing_type") == "rising_edge"]
    reference = table(edge, "cell_rise")[2][0][0] * 1e-9
    run = typical_run()
    search = sequential.Search(sequential.KINDS["pulse_clock_high_one"], 0.02, 0.02, reference)
    values = sequential.simulate(sequential.constraint_deck(run, search, [width, width / 2], models_path()),
                                 sequential.constraint_values(search, 2), tmp_path, "pulse")
    assert sequential.verdicts(run, search, values, 2) == [True, False]


def test_reset_release_energy_holds_with_three_times_the_room(tmp_path, monkeypatch):
    # The release moves no output, and in most states the charge that RESET_B
    # couples in flows back into VDD, so the energy may be negative.
    from wilt.characterise.bench import models_path
    from wilt.characterise.library import worst
    (power,) = [inner for _, inner in groups(group(typical_cell(), "pin", "RESET_B"), "internal_power")]
    listed = float(re.search(r'rise_power \(scalar\) \{\s*values \("([^"]+)"\)', power).group(1)) * 1e-12
    monkeypatch.setattr(sequential, "SPACING", 3 * sequential.SPACING)
    with Runs(tmp_path) as simulate_deck:
        sides = [(side, sequential.clear_run(simulate_deck, typical_run(), 0.18, side, models_path()))
                 for side in sequential.CLEAR_SIDES]
    _, figures = worst(sides, "q_clear_delay")
    # in fJ, as approx's 1e-12 floor would pass any energy in J
    assert figures["release_energy"] * 1e15 == pytest.approx(listed * 1e15, rel=0.25)
    assert abs(figures["clear_energy"]) > 2 * abs(listed), "the clear moves both outputs and costs more"


# SLOWEST CLEAR

def cleared(figures, sides, monkeypatch):
    """The clear figures that register_figures gives one point whose side states are sides, in order."""
    from wilt.characterise.corners import Grid
    from wilt.characterise.library import register_figures
    results = {("typ", "ff", "capture", 0, 0): {}}
    for side in sides:
        results["typ", "ff", "clear", 0, 0, side] = figures[side]
    monkeypatch.setattr(sequential, "CLEAR_SIDES", sides)
    _, clears = register_figures(results, Corner("typ", "tt", 1.2, 25.0), Register("ff", "x", 1.0),
                                 Grid((0.1,), (0.001,)))
    return clears[0, 0]


@pytest.mark.parametrize("sides", [((0, 0), (1, 0)), ((1, 0), (0, 0))])
def test_each_clear_edge_takes_its_slowest_side_state_in_either_order(sides, monkeypatch):
    # CLK=0 D=0 is slower to Q, CLK=1 D=0 to Q_N
    figures = {(0, 0): {"q_clear_delay": 150e-12, "qn_clear_delay": 230e-12, "clear_energy": 1.0},
               (1, 0): {"q_clear_delay": 140e-12, "qn_clear_delay": 300e-12, "clear_energy": 2.0}}
    found = cleared(figures, sides, monkeypatch)
    assert found["q_clear_delay"] == 150e-12
    assert found["qn_clear_delay"] == 300e-12


# CLK=0 D=1 is slowest to neither output but costs the most
CLEAR_ENERGIES = {
    (0, 0): {"q_clear_delay": 150e-12, "qn_clear_delay": 230e-12, "clear_energy": 20e-15},
    (1, 0): {"q_clear_delay": 140e-12, "qn_clear_delay": 300e-12, "clear_energy": 10e-15},
    (0, 1): {"q_clear_delay": 149e-12, "qn_clear_delay": 229e-12, "clear_energy": 34e-15},
}


@pytest.mark.parametrize("sides", [tuple(CLEAR_ENERGIES), tuple(reversed(CLEAR_ENERGIES))],
                         ids=["forward", "reversed"])
def test_the_clear_takes_the_greatest_energy_of_its_side_states(sides, monkeypatch):
    assert cleared(CLEAR_ENERGIES, sides, monkeypatch)["clear_energy"] == 34e-15


# TIME STEP OF THE DELAY DECKS
# Each rising_edge and clear figure at the least load, at the sharpest and the
# longest slew, against the same deck run with a 0.5 ps step throughout.

REFERENCE_STEP = 0.5e-12
CLEAR_SIDE = (1, 1)


def reference_edges(text, stop, edges, folder):
    """Delays and slews of the deck run with REFERENCE_STEP up to stop, past its last measured edge."""
    fine, count = re.subn(r"^tran .*$", f"tran {REFERENCE_STEP!r} {stop!r} 0 {REFERENCE_STEP!r}", text,
                          flags=re.MULTILINE)
    assert count == 1
    names = [f"{edge}_{kind}" for edge in edges for kind in ("delay", "slew")]
    return parse_values(run_deck(fine, folder), names)


def step_cases():
    # the library reads the input pins at another slew, so these decks leave their windows out
    from wilt.characterise.bench import models_path
    from wilt.characterise.corners import grid
    models, slews = models_path(), grid(1.0).slews
    run = typical_run(grid(1.0).loads[0])
    # the longest reference first, so that the two threads end together
    for slew in (slews[-1], slews[0]):
        text, plan = sequential.capture_deck(run, slew, models, pins=False)
        edges = ("q_rise", "qn_fall", "q_fall", "qn_rise")
        yield (f"rising_edge at {slew:g} ns", edges,
               lambda simulate_deck, slew=slew: sequential.capture_run(simulate_deck, run, slew, models, False),
               lambda folder, text=text, stop=sum(plan["capture0"]), edges=edges:
                   reference_edges(text, stop, edges, folder))
        text, plan = sequential.clear_deck(run, slew, models, CLEAR_SIDE, pins=False)
        edges = ("q_clear", "qn_clear")
        yield (f"clear at {slew:g} ns", edges,
               lambda simulate_deck, slew=slew: sequential.clear_run(simulate_deck, run, slew, CLEAR_SIDE, models,
                                                                     False),
               lambda folder, text=text, stop=sum(plan["clear"]), edges=edges:
                   reference_edges(text, stop, edges, folder))


def test_delays_and_slews_hold_against_a_half_picosecond_step(tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    cases = list(step_cases())
    # the reference decks take up to a minute each on one core, so they run side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        references = [pool.submit(reference, tmp_path / f"reference{number}")
                      for number, (_, _, _, reference) in enumerate(cases)]
        with Runs(tmp_path / "rule") as simulate_deck:
            measured = [ours(simulate_deck) for _, _, ours, _ in cases]
        for (name, edges, _, _), figures, reference in zip(cases, measured, references):
            fine = reference.result()
            for edge in edges:
                for kind in ("delay", "slew"):
                    key = f"{edge}_{kind}"
                    assert figures[key] == pytest.approx(fine[key], abs=2e-12), f"{name}: {key}"


# LOW PULSES THAT CLEAR Q
# A second deck, built here, holds each low pulse of the committed Liberty at
# exactly its min_pulse_width_low in a state that needs the widest pulse: a
# CLK low pulse that captures a 0, and a RESET_B low pulse with CLK high. Q
# must fall past half its swing within PUSH_OUT times the Liberty's delay at
# the sharpest slew and least load, and be within SETTLED of ground once the
# outputs have had their settling time after that or after the pulse.


def low_pulse_sources(run, pin, width, slew):
    """Q captures 1 and CLK stays high; for CLK, D then falls. pin goes low for width at 50 %.

    Returns the sources and the pulse's first 50 % crossing.
    """
    sources = sequential.Sources()
    quiet, ramp = run.ramp(run.quiet_slew), run.ramp(slew)
    t = sources.edge(sequential.CLEAR, run.spacing, 1, quiet) + run.inner_settle
    t = sources.edge(sequential.DATA, t, 1, quiet) + run.inner_settle
    t = sources.edge(sequential.CLOCK, t, 1, quiet) + run.settle
    if pin == sequential.CLOCK:
        t = sources.edge(sequential.DATA, t, 0, quiet) + run.inner_settle
    crossing = sources.edge(pin, t, 0, ramp)
    sources.edge(pin, crossing + width - ramp / 2, 1, ramp)
    return sources, crossing


# At 0.9 of the width the pulse must fail, so that a width well over the
# cell's need shows too.
@pytest.mark.parametrize("share, clears", [(1.0, True), (0.9, False)], ids=["width", "short"])
@pytest.mark.parametrize("corner_name", LIBERTY_CORNERS)
@pytest.mark.parametrize("pin", [sequential.CLOCK, sequential.CLEAR])
def test_a_low_pulse_of_the_liberty_width_clears_q_in_its_slowest_state(tmp_path, corner_name, pin, share,
                                                                         clears):
    from wilt.characterise.bench import models_path
    cell, run, slew = liberty_point(corner_name)
    width = share * float(attribute(group(cell, "pin", pin), "min_pulse_width_low")) * 1e-9
    sources, crossing = low_pulse_sources(run, pin, width, slew)
    if pin == sequential.CLOCK:
        # Q follows the rising edge that ends the pulse
        due = crossing + width + sequential.PUSH_OUT * fall_edge(cell, "CLK", "rising_edge")[2][0][0] * 1e-9
    else:
        due = crossing + sequential.PUSH_OUT * fall_edge(cell, "RESET_B", "clear")[2][0][0] * 1e-9
    # the search's cycle ends as late
    end = max(due, crossing + width + run.ramp(slew) / 2) + run.settle
    measures = [f"meas tran due find v(Q) at={due!r}", f"meas tran last find v(Q) at={end!r}"]
    text = sequential.deck(run, sources, end, measures, models_path(), sequential.TABLE_STEP * run.scale)
    values = parse_values(run_deck(text, tmp_path), ("due", "last"))
    vdd = run.corner.vdd
    met = values["due"] < sequential.DELAY_SHARE * vdd and values["last"] < sequential.SETTLED * vdd
    assert met == clears, f"Q is {values['due']:.3g} V when due and ends at {values['last']:.3g} V"

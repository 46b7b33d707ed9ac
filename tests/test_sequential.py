import re
from pathlib import Path

import pytest

from liberty_tables import attribute, group, groups, table

from wilt.characterise import CharacteriseError, sequential
from wilt.characterise.corners import Corner
from wilt.characterise.library import Register, characterise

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


# BRACKETS

MARGINS = [-2.0, -1.0, 0.0, 1.0, 2.0]


@pytest.mark.parametrize("met, expected", [
    ([False, True, False, True, True], (0.0, 1.0)),
    ([False, False, True, False, True], (1.0, 2.0)),
    ([False, False, True, True, True], (-1.0, 0.0)),
])
def test_the_last_failure_sets_the_bracket_wherever_the_others_lie(met, expected):
    assert sequential.bracket(MARGINS, met, "case") == expected


def test_a_scan_with_no_failure_holds_no_bound():
    with pytest.raises(CharacteriseError, match="meets even the smallest margin -2000 ps"):
        sequential.bracket([m * 1e-9 for m in MARGINS], [True] * 5, "case")


def test_a_scan_failing_at_its_largest_margin_is_refused():
    with pytest.raises(CharacteriseError, match="fails even the largest margin"):
        sequential.bracket(MARGINS, [True, True, True, True, False], "case")


def test_bisection_keeps_the_passing_end(monkeypatch):
    # a flip-flop that needs 123 ps of margin
    need = 123e-12
    monkeypatch.setattr(sequential, "constraint_deck", lambda run, kind, margins, models, coarser=1: margins)
    monkeypatch.setattr(sequential, "verdicts", lambda run, kind, margins, count: [m >= need for m in margins])
    value = sequential.search_constraint(RUN, search("setup_rise"), "models",
                                         lambda margins, names: margins)
    spacing = 2 * sequential.reach(RUN, search("setup_rise")) / (sequential.SCAN_OFFSETS - 1) ** sequential.SCANS
    assert need <= value <= need + spacing / 2 ** sequential.BISECTIONS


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


@pytest.mark.parametrize("level, message", [(0.5, "should hold Q = 1"), (VDD, "draws")])
def test_a_leakage_state_off_its_rail_or_drawing_nothing_is_refused(level, message):
    values = {}
    for number, state in enumerate(sequential.LEAKAGE_STATES):
        values.update({f"supply{number}": 1e-9, f"inputs{number}": 0.0,
                       f"level{number}": state[3] * VDD})
    target = sequential.LEAKAGE_STATES.index((1, 1, 1, 1))
    values[f"level{target}"] = level
    if message == "draws":
        values[f"supply{target}"] = -1e-12
    with pytest.raises(CharacteriseError, match=message):
        sequential.leakage_figures(RUN, values)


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


# SECOND SIMULATIONS
# Signoff simulates neither the pulse widths nor the energy of RESET_B, so
# each is run again here at one point of the typical corner.

NETLIST = ROOT / "build" / "extracted" / "wilt_dfrbp_1.spice"


def typical_cell():
    liberty = (ROOT / "cells" / "lib" / "wilt_typ_1p20V_25C.lib").read_text()
    return group(liberty, "cell", "wilt_dfrbp_1")


def typical_run(load=0.001):
    from wilt.characterise.bench import read_ports
    from wilt.characterise.corners import read_corners
    corner = read_corners()[0]
    return sequential.Run("wilt_dfrbp_1", str(NETLIST.resolve()), read_ports(NETLIST, "wilt_dfrbp_1"),
                          corner, 1.0, load, 0.18)


def test_a_clock_pulse_of_the_liberty_width_captures_and_half_of_it_does_not(tmp_path):
    from wilt.characterise.bench import models_path
    cell = typical_cell()
    width = float(attribute(group(cell, "pin", "CLK"), "min_pulse_width_high")) * 1e-9
    (edge,) = [inner for _, inner in groups(group(cell, "pin", "Q"), "timing")
               if attribute(inner, "timing_type") == "rising_edge"]
    reference = table(edge, "cell_rise")[2][0][0] * 1e-9
    run = typical_run()
    search = sequential.Search(sequential.KINDS["pulse_clock_high"], 0.02, 0.02, reference)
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
    sides = [(side, sequential.clear_job(typical_run(), 0.18, models_path(), side, tmp_path))
             for side in sequential.CLEAR_SIDES]
    _, figures = worst(sides, "q_clear_delay")
    assert figures["release_energy"] == pytest.approx(listed, rel=0.25)
    assert abs(figures["clear_energy"]) > 2 * abs(listed), "the clear moves both outputs and costs more"


# SLOWEST CLEAR

@pytest.mark.parametrize("sides", [((0, 0), (1, 0)), ((1, 0), (0, 0))])
def test_each_clear_edge_takes_its_slowest_side_state_in_either_order(sides, monkeypatch):
    from wilt.characterise.corners import Grid
    from wilt.characterise.library import register_figures
    # CLK=0 D=0 is slower to Q, CLK=1 D=0 to Q_N
    figures = {(0, 0): {"q_clear_delay": 150e-12, "qn_clear_delay": 230e-12, "clear_energy": 1.0},
               (1, 0): {"q_clear_delay": 140e-12, "qn_clear_delay": 300e-12, "clear_energy": 2.0}}
    results = {("typ", "ff", "capture", 0, 0): {}}
    for side in sides:
        results["typ", "ff", "clear", 0, 0, side] = figures[side]
    monkeypatch.setattr(sequential, "CLEAR_SIDES", sides)
    _, clears = register_figures(results, Corner("typ", "tt", 1.2, 25.0), Register("ff", "x", 1.0),
                                 Grid((0.1,), (0.001,)))
    assert clears[0, 0]["q_clear_delay"] == 150e-12
    assert clears[0, 0]["qn_clear_delay"] == 300e-12
    assert clears[0, 0]["clear_energy"] == 1.0, "the energy goes with Q's edge"

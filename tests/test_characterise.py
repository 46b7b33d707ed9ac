import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from liberty_tables import arc, attribute, group, groups, table
from wilt import tech
from wilt.catalogue import CELLS, STAGE_CELLS
from wilt.characterise import CharacteriseError
from wilt.characterise.__main__ import flipflop_timing, main
from wilt.characterise.arcs import Arc, arcs_of, describe
from wilt.characterise.bench import (ARC_VALUES, EDGE_STEPS, MARK_REACH, MARK_SHARE, SLEW_HIGH, SLEW_LOW,
                                     Point, arc_deck, arc_figures, check_ports, coarse_edges, edge_marks,
                                     models_path, read_ports, sampled_run)
from wilt.characterise.compare import (FLIPFLOPS, chosen, figures, flipflop_figures, flipflop_report,
                                       report)
from wilt.characterise.corners import (LIMITS, LOADS_PF, SLEWS_NS, Corner, Grid, grid, read_corners,
                                       round_scale)
from wilt.characterise.library import Register, Subject, store, arc_tables, run_count, worst
from wilt.ngspice import parse_values, run_deck
from wilt.views.liberty import write_liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"

VDD = 1.2
TYPICAL = Corner("typ_1p20V_25C", "tt", VDD, 25.0)
INVERTER_PORTS = ("A", "Y", "VDD", "VSS")
# pin low, pin high; far above a real cell's, so that it shows in the energy
LEAKAGE = (1e-6, 2e-6)


def inverter_point():
    return Point("wilt_inv_1", str(EXTRACTED / "wilt_inv_1.spice"), INVERTER_PORTS, TYPICAL, "A",
                 "negative_unate", (), 0.18, 0.015, (2, 2), 1.0, 1.0)


def arc_values(**changes):
    # input rise, output fall first; then input fall, output rise
    values = dict(delay_up=50e-12, delay_down=60e-12, slew_up=40e-12, slew_down=45e-12,
                  charge_up=-4.6e-15, charge_down=4.6e-15, supply_up=-5e-15, supply_down=-25e-15,
                  out_up=0.0, out_down=VDD)
    assert set(values) == set(ARC_VALUES)
    values.update(changes)
    return values


@pytest.fixture
def nokit(tmp_path, monkeypatch):
    # PDK_ROOT holds only another kit, so ihp-sg13g2 is missing
    root = tmp_path / "pdk"
    (root / "nokit").mkdir(parents=True)
    monkeypatch.setattr(tech, "PDK_ROOT", root)
    return root


@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    (folder / "records").mkdir(parents=True)
    (folder / "records" / "wilt_inv_1.json").write_text('{"area_um2": 7.2576}\n')
    return folder


# SETTLING

@pytest.mark.parametrize("name, rail", [("out_up", 0.0), ("out_down", VDD)])
def test_output_off_its_rail_is_refused(name, rail):
    level = abs(rail - 0.0101 * VDD)
    with pytest.raises(CharacteriseError, match=rf"not within 1% of {rail:g} V"):
        arc_figures(inverter_point(), arc_values(**{name: level}), LEAKAGE)


@pytest.mark.parametrize("name, rail", [("out_up", 0.0), ("out_down", VDD)])
def test_output_near_its_rail_passes(name, rail):
    level = abs(rail - 0.0099 * VDD)
    assert arc_figures(inverter_point(), arc_values(**{name: level}), LEAKAGE)


# SLEW

@pytest.mark.parametrize("name", ["slew_up", "slew_down"])
def test_zero_slew_is_refused(name):
    with pytest.raises(CharacteriseError, match="slew 0 s is not positive"):
        arc_figures(inverter_point(), arc_values(**{name: 0.0}), LEAKAGE)


@pytest.mark.parametrize("name", ["slew_up", "slew_down"])
def test_tiny_slew_passes(name):
    assert arc_figures(inverter_point(), arc_values(**{name: 1e-15}), LEAKAGE)


# INPUT CHARGE

@pytest.mark.parametrize("name, charge, edge", [("charge_up", 1e-21, "rise"),
                                                ("charge_down", -1e-21, "fall")])
def test_input_charge_of_wrong_sign_is_refused(name, charge, edge):
    with pytest.raises(CharacteriseError, match=f"on the input's {edge} has the wrong sign"):
        arc_figures(inverter_point(), arc_values(**{name: charge}), LEAKAGE)


# ENERGY

@pytest.mark.parametrize("name, energy", [
    # 1.2 V * (5 fC - 1 uA * 0.2 ns - 2 uA * 1.1 ns)
    ("fall_energy", 3.12e-15),
    # 1.2 V * (25 fC - 2 uA * 0.21 ns - 1 uA * 1.09 ns) - 15 fF * (1.2 V)^2
    ("rise_energy", 6.588e-15),
])
def test_energy_is_less_leakage_and_load(name, energy):
    # window 1.3 ns, input at 50 % after 0.15 ns; in fJ, as approx's 1e-12 floor would pass any energy
    assert arc_figures(inverter_point(), arc_values(), LEAKAGE)[name] * 1e15 == pytest.approx(energy * 1e15)


@pytest.mark.parametrize("sense", ["negative_unate", "positive_unate"])
def test_the_load_charge_comes_off_the_rising_output_only(sense):
    # without leakage each energy is VDD times the supply's charge, 5 fC on the input's rise and 25 fC on its fall
    point = replace(inverter_point(), sense=sense)
    up, down = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    levels = {"rise": VDD, "fall": 0.0}
    found = arc_figures(point, arc_values(out_up=levels[up], out_down=levels[down]), (0.0, 0.0))
    expected = {up: VDD * 5e-15, down: VDD * 25e-15}
    expected["rise"] -= point.load * 1e-12 * VDD ** 2
    for edge in ("rise", "fall"):
        assert found[f"{edge}_energy"] * 1e15 == pytest.approx(expected[edge] * 1e15), edge


# CORNERS

CORNER = '[[corner]]\nname = "typ_1p20V_25C"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'


def limits_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    (CORNER.replace("temp = 25\n", ""), "corner 1 has no temp"),
    (CORNER.replace('"tt"', '"typ"'), "corner typ_1p20V_25C has unknown process 'typ'"),
    ('kind = "cells"\n', "names no corner"),
    (CORNER.replace("[[corner]]", "[[corner]"), "is not TOML"),
], ids=["missing key", "unknown process", "no corner", "garbled"])
def test_bad_limits_are_refused(tmp_path, text, message):
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        read_corners(limits_file(tmp_path, text))


def test_missing_limits_are_refused(tmp_path):
    path = tmp_path / "limits.toml"
    with pytest.raises(CharacteriseError, match=re.escape(f"no limits file at {path}")):
        read_corners(path)


def test_text_supply_is_refused(tmp_path):
    path = limits_file(tmp_path, CORNER.replace("vdd = 1.2", 'vdd = "1p2"'))
    with pytest.raises(CharacteriseError, match="typ_1p20V_25C"):
        read_corners(path)


# SCALE

@pytest.mark.parametrize("ratio", [0.0, -1.6, math.nan, math.inf])
def test_scale_that_is_not_positive_is_refused(ratio):
    with pytest.raises(CharacteriseError, match="is not a positive number"):
        round_scale(ratio)


def test_scale_keeps_two_figures():
    assert round_scale(1.64) == 1.6


def test_scale_rounds_as_format_does():
    # 1.65 is stored just below itself, so it rounds down
    assert round_scale(1.65) == float(format(1.65, ".2g")) == 1.6


# GRID

def test_grid_scales_slews_only():
    scaled = grid(1.6)
    assert scaled.slews == pytest.approx(tuple(slew * 1.6 for slew in SLEWS_NS))
    assert scaled.loads == LOADS_PF


def test_drive_scales_loads_only():
    doubled = grid(1, drive=2)
    assert doubled.slews == SLEWS_NS
    assert doubled.loads == pytest.approx(tuple(2 * load for load in LOADS_PF))


# WORST SIDE STATE

def test_worst_takes_the_greater_in_either_order():
    slow, fast = ("X", {"cell_rise": 2e-10}), ("Y", {"cell_rise": 1e-10})
    assert worst([slow, fast], "cell_rise") is slow
    assert worst([fast, slow], "cell_rise") is slow


def test_worst_takes_the_first_of_equals():
    first, second = ("X", {"cell_rise": 1e-10}), ("Y", {"cell_rise": 1e-10})
    assert worst([first, second], "cell_rise") is first
    assert worst([second, first], "cell_rise") is second


# X is slower on the rise, Y on the fall. Each has the larger transition and
# energy on the edge where it is faster, so a pick per figure would show.
STATE_X = (("B", False),)
STATE_Y = (("B", True),)
FIGURES = {
    (STATE_X, 0, 0): dict(cell_rise=3e-10, rise_transition=2e-10, rise_energy=2e-15,
                          cell_fall=1e-10, fall_transition=4e-10, fall_energy=4e-15),
    (STATE_Y, 0, 0): dict(cell_rise=2e-10, rise_transition=3e-10, rise_energy=3e-15,
                          cell_fall=4e-10, fall_transition=1e-10, fall_energy=1e-15),
}


@pytest.mark.parametrize("states", [(STATE_X, STATE_Y), (STATE_Y, STATE_X)], ids=["XY", "YX"])
def test_tables_take_each_edge_from_its_slowest_state(states):
    tables = arc_tables(Arc("A", "negative_unate", states), FIGURES, (1, 1))
    assert (tables["cell_rise"], tables["rise_transition"], tables["rise_power"]) == \
        ([[3e-10]], [[2e-10]], [[2e-15]])
    assert (tables["cell_fall"], tables["fall_transition"], tables["fall_power"]) == \
        ([[4e-10]], [[1e-10]], [[1e-15]])


# NETLIST PORTS

def netlist_file(tmp_path, text):
    path = tmp_path / "wilt_inv_1.spice"
    path.write_text(text)
    return path


INVERTER = (".subckt wilt_inv_1 A Y VDD VSS\n"
            "X0 Y A VDD VDD sg13_lv_pmos w=0.685u l=0.13u\n"
            "X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
            ".ends wilt_inv_1\n")


def test_extracted_inverter_ports():
    assert read_ports(EXTRACTED / "wilt_inv_1.spice", "wilt_inv_1") == INVERTER_PORTS


def test_missing_netlist_is_refused(tmp_path):
    path = tmp_path / "wilt_inv_1.spice"
    with pytest.raises(CharacteriseError, match=re.escape(f"no extracted netlist at {path}")):
        read_ports(path, "wilt_inv_1")


@pytest.mark.parametrize("text, message", [
    (INVERTER.replace("wilt_inv_1", "wilt_nand2_1"), "holds 0 subcircuits named wilt_inv_1"),
    (INVERTER + INVERTER, "holds 2 subcircuits named wilt_inv_1"),
    (INVERTER.replace(".ends wilt_inv_1\n", ""), "has no .ends"),
], ids=["none", "two", "no ends"])
def test_bad_netlist_is_refused(tmp_path, text, message):
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        read_ports(netlist_file(tmp_path, text), "wilt_inv_1")


def test_ports_end_with_their_line(tmp_path):
    text = INVERTER.replace("VSS\n", "VSS\n* pull-up\n", 1)
    assert read_ports(netlist_file(tmp_path, text), "wilt_inv_1") == INVERTER_PORTS


@pytest.mark.parametrize("ports", [("A", "Y", "VDD"), ("A", "B", "Y", "VDD", "VSS"),
                                   ("A", "Y", "VDD", "VSS", "VSS")],
                         ids=["missing", "extra", "repeated"])
def test_port_mismatch_is_refused(ports):
    with pytest.raises(CharacteriseError, match="differ from the cell's A VDD VSS Y"):
        check_ports("wilt_inv_1", ports, ["A"])


def test_models_need_the_kit(nokit):
    with pytest.raises((tech.KitError, CharacteriseError), match=re.escape(str(nokit / "ihp-sg13g2"))):
        models_path()


# COMMAND LINE

def test_cli_refuses_missing_netlist(build, capsys):
    assert main(["wilt_inv_1", "--build", str(build)]) == 1
    netlist = (build / "extracted" / "wilt_inv_1.spice").resolve()
    assert f"error: wilt_inv_1: no extracted netlist at {netlist}" in capsys.readouterr().err


def test_cli_refuses_garbled_record(build, capsys):
    (build / "records" / "wilt_inv_1.json").write_text('{"area_um2": \n')
    assert main(["wilt_inv_1", "--build", str(build)]) == 1
    assert "wilt_inv_1.json" in capsys.readouterr().err


def test_each_finished_cell_and_corner_prints_its_runs_time_and_elapsed(build, capsys):
    (build / "extracted").mkdir()
    shutil.copyfile(EXTRACTED / "wilt_inv_1.spice", build / "extracted" / "wilt_inv_1.spice")
    assert main(["wilt_inv_1", "--build", str(build), "--jobs", "2"]) == 0
    lines = re.findall(r"^wilt_inv_1 at (\S+): (\d+) runs of (\d+) planned, (\d+) CPU-s, (\d+) s elapsed$",
                       capsys.readouterr().out, flags=re.MULTILINE)
    assert sorted(corner for corner, *_ in lines) == sorted(corner.name for corner in read_corners(LIMITS))
    for _, done, planned, cpu, elapsed in lines:
        assert int(done) == int(planned) == 1 + 25
        assert 1 <= int(cpu) <= 2 * int(elapsed) + 1, "CPU time of two workers"


def test_results_are_stored_under_the_keys_the_tables_read():
    results = {}
    store(results, ("typ", "ff", "row", 3), {("capture", 1): "c", ("clear", 1, (0, 1)): "k"})
    store(results, ("typ", "nand", "A", (("B", True),)), {(2, 4): "p"})
    store(results, ("typ", "nand"), "leakage")
    store(results, ("typ", "ff", "constraint", "setup_rise", 0, 2), 1e-10)
    assert results == {("typ", "ff", "capture", 3, 1): "c", ("typ", "ff", "clear", 3, 1, (0, 1)): "k",
                       ("typ", "nand", "A", (("B", True),), 2, 4): "p", ("typ", "nand"): "leakage",
                       ("typ", "ff", "constraint", "setup_rise", 0, 2): 1e-10}


def test_a_search_step_that_is_not_positive_is_refused(build, capsys):
    assert main(["wilt_inv_1", "--build", str(build), "--search-step", "0"]) == 1
    assert "search step 0 ps is not positive" in capsys.readouterr().err


def test_failed_measurement_names_its_point_and_leaves_no_library(build, capsys):
    (build / "extracted").mkdir()
    shutil.copyfile(CASES / "wilt_inv_1_no_pull_down.spice", build / "extracted" / "wilt_inv_1.spice")
    libraries = [build / "lib" / f"wilt_{corner.name}.lib" for corner in read_corners(LIMITS)]
    libraries[0].parent.mkdir()
    libraries[0].write_text("junk\n")
    assert main(["wilt_inv_1", "--build", str(build), "--jobs", "2"]) == 1
    error = capsys.readouterr().err
    assert re.match(r"error: wilt_inv_1 A->Y \(no side input\) at typ_1p20V_25C, "
                    r"slew \d \([0-9.]+ ns\), load \d \([0-9.]+ pF\): ", error), error
    assert [path for path in libraries if path.exists()] == []


# TIME STEP

def test_step_is_fine_enough(tmp_path):
    # the fastest slew into a mid load, where the window's steps are coarsest against the edge
    netlist = EXTRACTED / "wilt_oaoi211_1.spice"
    ports = read_ports(netlist, "wilt_oaoi211_1")
    (arc, *_) = arcs_of("!(D | A & (B | C))")
    point = Point("wilt_oaoi211_1", str(netlist), ports, TYPICAL, arc.pin, arc.sense, arc.states[0],
                  SLEWS_NS[0], LOADS_PF[2], (0, 2), 1.0, 1.0)
    deck = arc_deck(point, models_path())
    fine, count = re.subn(r"^tran \S+ (\S+) 0 \S+$", r"tran 0.2p \1 0 0.2p", deck, flags=re.MULTILINE)
    assert count == 1
    names = ("delay_up", "delay_down", "slew_up", "slew_down")
    coarse = parse_values(run_deck(deck, tmp_path / "coarse"), names)
    reference = parse_values(run_deck(fine, tmp_path / "fine"), names)
    for name in names:
        assert coarse[name] == pytest.approx(reference[name], rel=0.005), name


# INSTANCES
# Each input edge drives its own instance, which starts at the rail before
# that edge, and the side inputs are shared.

def test_each_input_edge_starts_its_own_instance_at_rest():
    deck = arc_deck(inverter_point(), models_path())
    sources = dict(re.findall(r"^(vin_\w+) \S+ 0 pwl\((.*)\)$", deck, flags=re.MULTILINE))
    levels = {name: [float(value) for value in shape.split()[1::2]] for name, shape in sources.items()}
    assert levels == {"vin_up": [0.0, 0.0, VDD], "vin_down": [VDD, VDD, 0.0]}
    instances = re.findall(r"^x(\w+) (.*) wilt_inv_1$", deck, flags=re.MULTILINE)
    assert instances == [("up", "up_A up_Y up_VDD VSS"), ("down", "down_A down_Y down_VDD VSS")]


def oaoi211_arc(pin):
    (found,) = [each for each in arcs_of("!(D | A & (B | C))") if each.pin == pin]
    return found


def test_side_inputs_are_shared_by_both_instances():
    netlist = EXTRACTED / "wilt_oaoi211_1.spice"
    pin_a = oaoi211_arc("A")
    point = Point("wilt_oaoi211_1", str(netlist), read_ports(netlist, "wilt_oaoi211_1"), TYPICAL, "A",
                  pin_a.sense, pin_a.states[0], SLEWS_NS[0], LOADS_PF[0], (0, 0), 1.0, 1.0)
    deck = arc_deck(point, models_path())
    for pin, value in pin_a.states[0]:
        found = re.findall(rf"^vside_{pin} (\S+) 0 (\S+)$", deck, flags=re.MULTILINE)
        assert found == [(pin, repr(VDD if value else 0.0))]
    for instance in ("up", "down"):
        (nodes,) = re.findall(rf"^x{instance} (.*) wilt_oaoi211_1$", deck, flags=re.MULTILINE)
        own = {f"{instance}_A", f"{instance}_Y", f"{instance}_VDD"}
        assert set(nodes.split()) == own | {"VSS", "B", "C", "D"}


# SETTLED EDGES
# A deck of our own, apart from the characteriser's: A falls from its
# operating point, so the pull-up's inner nodes start from rest. The
# committed Liberty must hold within 5 % or 2 ps at the sharpest slew and the
# least load, at the side state with the greatest delay.

SETTLED_LIBERTY = ROOT / "cells" / "lib" / f"wilt_{TYPICAL.name}.lib"
SETTLED_TOLERANCE = (0.05, 2e-12)


def falling_input_deck(netlist, ports, state, slew, load):
    ramp = slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    start = 0.1e-9
    lines = [f"* wilt_oaoi211_1 A falling from its operating point ({describe(state)})",
             f".lib {models_path()} mos_{TYPICAL.process}",
             f".temp {TYPICAL.temp!r}",
             f".include {netlist}",
             f"vdd VDD 0 {VDD!r}",
             "vss VSS 0 0",
             f"vin A 0 pwl(0 {VDD!r} {start!r} {VDD!r} {start + ramp!r} 0)"]
    lines += [f"vside_{pin} {pin} 0 {VDD if value else 0.0!r}" for pin, value in state]
    lines += [f"cload Y 0 {load!r}p",
              f"xdut {' '.join(ports)} wilt_oaoi211_1",
              ".control",
              "set num_threads=1",
              "tran 0.25p 0.5n 0 0.25p",
              f"meas tran delay trig v(A) val={VDD / 2!r} fall=1 targ v(Y) val={VDD / 2!r} rise=1",
              f"meas tran transition trig v(Y) val={SLEW_LOW * VDD!r} rise=1 "
              f"targ v(Y) val={SLEW_HIGH * VDD!r} rise=1",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def settled_rise(tmp_path_factory):
    """cell_rise and rise_transition of A to Y at the committed table's first point, in s,
    from the side state with the greatest delay."""
    netlist = EXTRACTED / "wilt_oaoi211_1.spice"
    ports = read_ports(netlist, "wilt_oaoi211_1")
    timing = arc(SETTLED_LIBERTY.read_text(), "wilt_oaoi211_1", "A", "timing")
    slews, loads, _ = table(timing, "cell_rise")
    pin_a = oaoi211_arc("A")
    folder = tmp_path_factory.mktemp("settled")
    found = []
    for number, state in enumerate(pin_a.states):
        deck = falling_input_deck(netlist, ports, state, slews[0], loads[0])
        values = parse_values(run_deck(deck, folder / str(number)), ("delay", "transition"))
        found.append((state, {"cell_rise": values["delay"], "rise_transition": values["transition"]}))
    _, chosen = worst(found, "cell_rise")
    committed = {name: table(timing, name)[2][0][0] * 1e-9 for name in chosen}
    return chosen, committed


@pytest.mark.parametrize("name", ["cell_rise", "rise_transition"])
def test_a_rise_from_rest_meets_the_committed_liberty(settled_rise, name):
    measured, committed = settled_rise
    share, floor = SETTLED_TOLERANCE
    error = abs(measured[name] - committed[name])
    assert error <= max(share * committed[name], floor), (name, measured[name], committed[name])


# OUTPUT EDGES
# Every output edge holds EDGE_STEPS timepoints between its 20 % and 80 % crossings.

SLEW = 30e-12
EDGES = {"slew_up": (1e-9, 1e-9 + SLEW)}


@pytest.mark.parametrize("share, coarse", [(1.0 + 1e-6, ["slew_up"]), (1.0 - 1e-6, [])])
def test_a_step_just_past_a_share_of_the_edge_is_too_coarse(share, coarse):
    assert coarse_edges(EDGES, share * SLEW / EDGE_STEPS) == coarse


@pytest.mark.parametrize("edges", [EDGES, {"slew_up": (1e-9 + SLEW, 1e-9)}], ids=["rising", "reversed"])
def test_marks_across_an_edge_sample_it(edges):
    marks = edge_marks(edges)
    assert coarse_edges(edges, 10 * SLEW, marks) == []
    assert marks[0] <= 1e-9 - MARK_REACH * SLEW + 1e-18 and marks[-1] >= 1e-9 + (1 + MARK_REACH) * SLEW - 1e-18
    assert max(b - a for a, b in zip(marks, marks[1:])) == pytest.approx(SLEW * MARK_SHARE)


def test_marks_that_stop_short_of_the_edge_do_not_count():
    marks = edge_marks({"slew_up": (1e-9 - 2 * SLEW, 1e-9 - SLEW)})
    assert coarse_edges(EDGES, 10 * SLEW, marks) == ["slew_up"]


def test_the_slower_of_two_edges_needs_no_marks_in_either_order():
    slow = {"slow": (2e-9, 2e-9 + 10 * SLEW)}
    for edges in ({**EDGES, **slow}, {**slow, **EDGES}):
        assert coarse_edges(edges, 2 * SLEW / EDGE_STEPS) == ["slew_up"]


def test_an_edge_without_slew_is_refused():
    with pytest.raises(CharacteriseError, match="has no slew"):
        edge_marks({"slew_up": (1e-9, 1e-9)})


def edge_output(slew):
    return f"slew_up = {slew!r} targ= {1e-9 + slew!r} trig= 1e-09\n"


def test_a_run_with_coarse_edges_is_repeated_with_marks():
    decks = []

    def simulate(marks):
        decks.append(marks)
        return edge_output(SLEW)
    assert sampled_run(simulate, lambda marks: marks, ["slew_up"], SLEW, "case") == edge_output(SLEW)
    assert decks[0] == () and len(decks) == 2 and coarse_edges(EDGES, SLEW, decks[1]) == []


def test_a_run_fine_enough_is_not_repeated():
    decks = []
    sampled_run(lambda marks: decks.append(marks) or edge_output(SLEW), lambda marks: marks, ["slew_up"],
                0.99 * SLEW / EDGE_STEPS, "case")
    assert decks == [()]


def test_an_edge_that_keeps_moving_is_an_error():
    # each run shows an edge where the marks of the run before were not
    slews = iter([SLEW, SLEW / 4, SLEW / 16, SLEW / 64])
    with pytest.raises(CharacteriseError, match=f"case: slew_up still under {EDGE_STEPS} steps after"):
        sampled_run(lambda deck: edge_output(next(slews)), lambda marks: marks, ["slew_up"], SLEW, "case")


def test_a_run_without_its_edge_is_refused():
    with pytest.raises(CharacteriseError, match="case: ngspice printed 0 trig and targ times"):
        sampled_run(lambda deck: "", lambda marks: marks, ["slew_up"], SLEW, "case")


# ARCS

def test_oaoi211_side_states():
    arcs = arcs_of("!(D | A & (B | C))")
    assert [(arc.pin, len(arc.states)) for arc in arcs] == [("D", 5), ("A", 3), ("B", 1), ("C", 1)]
    assert {arc.sense for arc in arcs} == {"negative_unate"}


def test_pin_that_never_moves_the_output_is_refused():
    with pytest.raises(ValueError, match="pin B never moves the output"):
        arcs_of("!(A | A & B)")


def test_pin_that_is_not_unate_is_refused():
    with pytest.raises(ValueError, match="pin A of .* is not unate"):
        arcs_of("!(A & B | !A & C)")


# RUN BUDGET

def catalogue_runs(sequential=False):
    if sequential:
        subjects = [Register(entry.name, "unused.spice", 1.0) for entry in STAGE_CELLS]
    else:
        subjects = [Subject(entry.name, entry.expression, "unused.spice", 1.0) for entry in CELLS]
    return run_count(subjects, read_corners(LIMITS))


def test_run_count_is_within_budget():
    assert catalogue_runs() <= 1500


def test_run_count_is_the_hand_count():
    # side states: inv 1, nand2 2, aoi21 1+1+3, oaoi211 5+3+1+1
    assert catalogue_runs() == 2 * (1 + 4 + 25 * 18)
    # the flip-flop: leakage, 25 capture decks and 25 clear decks in each of 4 side states,
    # then 6 tables of 9 searches and 8 pulse searches, each nine halvings in nine decks
    assert catalogue_runs(sequential=True) == 2 * (1 + 1 + 5 * 25 + (6 * 9 + 8) * 9)


# SPECIFY DELAYS

def position(index, value):
    found = [number for number, entry in enumerate(index) if math.isclose(entry, value, rel_tol=1e-6)]
    assert len(found) == 1, f"{value:g} is not once in the index {index}"
    return found[0]


# the flip-flop's model has no specify block until its sequential arcs exist
VERILOG = [ROOT / "cells" / "verilog" / f"{entry.name}.v" for entry in CELLS]
SPECIFY_NOTE = re.compile(r"^\s*// (\S+\.lib) at input slew (\S+) ns and load (\S+) pF$", re.MULTILINE)
SPECIFY_DELAY = re.compile(r"^\s*\((\w+) => Y\) = \(([0-9.]+), ([0-9.]+)\);$", re.MULTILINE)


@pytest.mark.parametrize("verilog", VERILOG, ids=lambda path: path.stem)
def test_specify_delays_are_the_liberty_entries(verilog):
    text = verilog.read_text()
    (note,) = SPECIFY_NOTE.findall(text)
    library, slew, load = note
    delays = SPECIFY_DELAY.findall(text)
    assert [pin for pin, _, _ in delays] == re.findall(r"^\s*input (\w+);", text, re.MULTILINE)
    liberty = (ROOT / "cells" / "lib" / library).read_text()
    for pin, rise, fall in delays:
        timing = arc(liberty, verilog.stem, pin, "timing")
        for edge, printed in (("rise", rise), ("fall", fall)):
            slews, loads, rows = table(timing, f"cell_{edge}")
            value = rows[position(slews, float(slew))][position(loads, float(load))]
            # the Verilog prints whole ps
            assert abs(value - float(printed)) <= 0.0005 + 1e-9, (pin, edge, value, printed)


# HAND-MADE CELL RECORDS
# Entry (i, j) of each table is base + 10 i + j in unit, so a figure names its point.

PS, FJ = 1e-12, 1e-15


def indexed(base, unit, size=5):
    return [[(base + 10 * i + j) * unit for j in range(size)] for i in range(size)]


def gate_record():
    tables = dict(cell_rise=indexed(0, PS), cell_fall=indexed(100, PS), rise_transition=indexed(200, PS),
                  fall_transition=indexed(300, PS), rise_power=indexed(400, FJ), fall_power=indexed(500, FJ))
    # B comes first and is slower everywhere, so a figure taken from it shows
    other = {name: indexed(900, unit) for name, unit in
             (("cell_rise", PS), ("cell_fall", PS), ("rise_transition", PS), ("fall_transition", PS),
              ("rise_power", FJ), ("fall_power", FJ))}
    return dict(name="wilt_nand2_1", expression="!(B & A)", area=7.2576, grid=grid(1.0),
                pins={"B": dict(rise_capacitance=9e-15, fall_capacitance=9e-15, capacitance=9e-15),
                      "A": dict(rise_capacitance=1.5e-15, fall_capacitance=2.5e-15, capacitance=2.5e-15)},
                arcs=[dict(pin="B", sense="negative_unate", tables=other),
                      dict(pin="A", sense="negative_unate", tables=tables)],
                leakage=[((("B", False), ("A", False)), 1e-12), ((("B", True), ("A", True)), 4e-12)])


def flipflop_record():
    def output(base):
        return dict(cell_rise=indexed(base, PS), cell_fall=indexed(base + 100, PS),
                    rise_power=indexed(base + 200, FJ), fall_power=indexed(base + 300, FJ))

    kinds = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal")
    return dict(name="wilt_dfrbp_1", kind="flipflop", area=40.5, grid=grid(1.0),
                constraint_slews=(0.02, 0.18, 1.62),
                clock_tables={"Q": output(0), "Q_N": output(1000)},
                clear_tables={"Q": {"cell_fall": indexed(2000, PS)}, "Q_N": {"cell_rise": indexed(2100, PS)}},
                constraints={kind: indexed(3000 + 100 * number, PS, size=3)
                             for number, kind in enumerate(kinds)},
                pulses={"pulse_clock_high": 61 * PS, "pulse_clock_low": 62 * PS, "pulse_clear_low": 63 * PS},
                leakage=[((0, 0, 0, 0), 1e-12), ((1, 1, 1, 1), 4e-12)])


# KIT COMPARISON
# delays and energy at point (1, 2), constraints at the middle (1, 1) of their tables

def test_comparison_figures_of_a_gate():
    assert figures(gate_record()) == pytest.approx(dict(
        area=7.2576, delay_rise=12.0, delay_fall=112.0, slew_rise=212.0, slew_fall=312.0,
        capacitance=2.5, leakage=2.5, energy=412.0 + 512.0))


def test_comparison_figures_of_a_flipflop():
    assert flipflop_figures(flipflop_record()) == pytest.approx(dict(
        area=40.5, clock_rise=12.0, clock_fall=112.0, leakage=2.5,
        energy=212.0 + 312.0 + 1212.0 + 1312.0,
        setup_rise=3011.0, setup_fall=3111.0, hold_rise=3211.0, hold_fall=3311.0))


def test_comparison_report_names_its_point():
    text = report(TYPICAL, {"wilt_nand2_1": figures(gate_record())}, grid(1.0))
    assert "pin A to Y at input slew 0.06 ns and load 0.015 pF" in text
    assert text.splitlines()[-1].split() == ["wilt_nand2_1", "7.26", "12.0", "112.0", "212.0", "312.0",
                                             "2.50", "2.5", "924.00"]


def test_flipflop_report_names_its_points():
    text = flipflop_report(TYPICAL, {"wilt_dfrbp_1": flipflop_record()})
    assert "CLK to Q at clock slew 0.06 ns and load 0.015 pF" in text
    assert "setup and hold at clock and D slews 0.18 ns" in text
    assert text.splitlines()[-1].split() == ["wilt_dfrbp_1", "40.50", "12.0", "112.0", "3011.0", "3111.0",
                                             "3211.0", "3311.0", "2.5", "3048.00"]


@pytest.mark.parametrize("present", [FLIPFLOPS[0], FLIPFLOPS[1]])
def test_comparison_refuses_a_missing_cell(present):
    missing = FLIPFLOPS[1] if present == FLIPFLOPS[0] else FLIPFLOPS[0]
    with pytest.raises(CharacteriseError, match=f"^{missing} not characterised at typ_1p20V_25C$"):
        chosen({present: flipflop_record()}, FLIPFLOPS, TYPICAL)


def test_comparison_keeps_its_order():
    cells = {name: flipflop_record() for name in reversed(FLIPFLOPS)}
    assert list(chosen(cells, FLIPFLOPS, TYPICAL)) == list(FLIPFLOPS)


# FLIP-FLOP SPECIFY TIMES
# entry (2, 2) of each delay table, (1, 1) of each constraint table, in ns

def test_flipflop_specify_times_are_table_entries_in_ns():
    timing = flipflop_timing(TYPICAL, flipflop_record())
    assert (timing["library"], timing["slew"], timing["load"]) == ("wilt_typ_1p20V_25C.lib", 0.18, 0.015)
    assert timing["clock"]["Q"] == pytest.approx((0.022, 0.122))
    assert timing["clock"]["Q_N"] == pytest.approx((1.022, 1.122))
    assert timing["clear"] == pytest.approx({"Q": 2.022, "Q_N": 2.122})
    assert (timing["setup"], timing["hold"]) == (pytest.approx((3.011, 3.111)), pytest.approx((3.211, 3.311)))
    assert (timing["recovery"], timing["removal"]) == pytest.approx((3.411, 3.511))
    assert (timing["clock_high"], timing["clock_low"], timing["clear_low"]) == \
        pytest.approx((0.061, 0.062, 0.063))


# LIBERTY WRITER

def test_liberty_leakage_is_in_its_unit():
    tables = {name: [[value]] for name, value in (
        ("cell_rise", 50e-12), ("rise_transition", 40e-12), ("cell_fall", 60e-12),
        ("fall_transition", 45e-12), ("rise_power", 2e-15), ("fall_power", 3e-15))}
    cell = dict(name="wilt_inv_1", expression="!A", area=7.2576, grid=Grid((0.18,), (0.015,)),
                pins={"A": dict(rise_capacitance=1.5e-15, fall_capacitance=2.5e-15, capacitance=2.5e-15)},
                arcs=[dict(pin="A", sense="negative_unate", tables=tables)],
                leakage=[((("A", False),), 2e-12), ((("A", True),), 5e-12)])
    text = write_liberty("wilt_typ_1p20V_25C", TYPICAL, {"wilt_inv_1": cell})
    assert attribute(text, "leakage_power_unit") == "1pW"
    body = group(text, "cell", "wilt_inv_1")
    assert float(attribute(body, "cell_leakage_power")) == pytest.approx(3.5)
    states = {attribute(inner, "when"): float(attribute(inner, "value"))
              for _, inner in groups(body, "leakage_power")}
    assert states == pytest.approx({"!A": 2.0, "A": 5.0})
    assert table(arc(text, "wilt_inv_1", "A", "timing"), "cell_rise") == ([0.18], [0.015], [[0.05]])

from collections import defaultdict
from pathlib import Path

import pytest

from wilt.route import RouteError
from wilt.route.channel import TRACK_GAP, ChannelRoute, Segment, Terminal, route_channel
from wilt import tech
from wilt.route import draw
from wilt.route.draw import COLUMN, HEIGHT, route_structure
from wilt.route.library import Cell, Pin, read_cell, read_library
from wilt.route.netlist import Instance, Port, Structure, check, write_spice
from wilt.structures.chain import chain

ROOT = Path(__file__).resolve().parents[1]


# CHECKS OF A ROUTE

def tracks_at(route, net, column):
    found = {s.track for s in route.segments if s.net == net and column in (s.start, s.end)}
    return found


def assert_ordered(route, terminals):
    """The top branch of each column stops above the bottom branch."""
    top = {t.column: t.net for t in terminals if t.side == "top"}
    bottom = {t.column: t.net for t in terminals if t.side == "bottom"}
    for column, upper in top.items():
        lower = bottom.get(column)
        if lower is None or lower == upper:
            continue
        assert min(tracks_at(route, upper, column)) > max(tracks_at(route, lower, column)), column


def assert_spaced(route):
    by_track = defaultdict(list)
    for s in route.segments:
        by_track[s.track].append(s)
    for track, found in by_track.items():
        for a in found:
            for b in found:
                if a is not b and a.net != b.net:
                    assert a.start >= b.end + TRACK_GAP or b.start >= a.end + TRACK_GAP, (a, b)


def assert_connected(route, terminals):
    """Each net's trunks join through its branches and doglegs into one piece."""
    for net in {t.net for t in terminals}:
        columns = {t.column for t in terminals if t.net == net}
        pieces = [s for s in route.segments if s.net == net]
        if not pieces:
            assert len(columns) == 1, net
            continue
        owner = {}

        def find(point):
            while owner.setdefault(point, point) != point:
                point = owner[point]
            return point

        def join(a, b):
            owner[find(a)] = find(b)

        for s in pieces:
            join((s.start, s.track), (s.end, s.track))
        joints = columns | {j.column for j in route.jogs if j.net == net}
        for column in joints:
            points = [(c, t) for s in pieces for c, t in ((s.start, s.track), (s.end, s.track)) if c == column]
            for point in points[1:]:
                join(points[0], point)
        ends = [(c, t) for s in pieces for c, t in ((s.start, s.track), (s.end, s.track))]
        assert len({find(point) for point in ends}) == 1, net
        assert columns <= {c for c, _ in ends}, net


def assert_branches_reach(route):
    """A branch ends at the farthest track of its net in its column."""
    for branch in route.branches:
        levels = tracks_at(route, branch.net, branch.column)
        if levels:
            assert branch.track == (min(levels) if branch.side == "top" else max(levels)), branch


def check_route(terminals, tracks=None, spaced=()):
    route = route_channel(terminals, tracks, spaced)
    assert_ordered(route, terminals)
    assert_branches_reach(route)
    assert_spaced(route)
    assert_connected(route, terminals)
    return route


# PACKING

def overlapping(count):
    """count nets over the same span, each needing its own track."""
    terminals = []
    for k in range(count):
        terminals += [Terminal(f"n{k}", 2 * k, "bottom"), Terminal(f"n{k}", 2 * count + 2 * k, "bottom")]
    return terminals


def test_left_edge_fills_exactly_the_tracks_given():
    route = check_route(overlapping(4), tracks=4)
    assert route.tracks == 4


def test_one_net_past_the_tracks_given_is_refused_by_name():
    with pytest.raises(RouteError, match=r"net n\d can't be completed in 4 tracks"):
        route_channel(overlapping(5), tracks=4)


@pytest.mark.parametrize("gap, tracks", [(TRACK_GAP, 1), (TRACK_GAP - 1, 2)])
def test_two_nets_share_a_track_only_a_full_gap_apart(gap, tracks):
    terminals = [Terminal("a", 0, "bottom"), Terminal("a", 5, "bottom"),
                 Terminal("b", 5 + gap, "bottom"), Terminal("b", 9 + gap, "bottom")]
    assert check_route(terminals).tracks == tracks


# SPACED NETS

def assert_spaced_nets_alone(route, spaced):
    """No other net's trunk shares a span with a spaced net's on a neighbouring track."""
    for a in route.segments:
        for b in route.segments:
            if a.net != b.net and a.net in spaced and abs(a.track - b.track) == 1:
                assert a.start > b.end or b.start > a.end, (a, b)


def test_a_spaced_net_keeps_its_neighbouring_tracks_free():
    route = check_route(overlapping(3), spaced=["n1"])
    assert_spaced_nets_alone(route, {"n1"})
    assert route.tracks == 4


@pytest.mark.parametrize("shift, tracks", [(1, 2), (0, 3)])
def test_a_net_beside_a_spaced_one_shares_no_column_of_its_span(shift, tracks):
    """b ends one column before or exactly where the spaced net a starts."""
    terminals = [Terminal("a", 6, "bottom"), Terminal("a", 12, "bottom"),
                 Terminal("b", 0, "top"), Terminal("b", 6 - shift, "top")]
    route = check_route(terminals, spaced=["a"])
    assert_spaced_nets_alone(route, {"a"})
    assert route.tracks == tracks


def test_without_spacing_the_same_nets_pack_tight():
    assert route_channel(overlapping(3)).tracks == 3


def test_a_spaced_net_that_is_not_a_net_is_refused():
    structure = pair()
    structure.spaced = ("RESET_B",)
    with pytest.raises(RouteError, match="spaced net RESET_B is not one of its nets"):
        check(structure, {"gate": cell()})


# VERTICAL CONSTRAINTS

OPPOSITE = [Terminal("a", 0, "top"), Terminal("a", 6, "bottom"),
            Terminal("b", 3, "top"), Terminal("b", 0, "bottom")]


@pytest.mark.parametrize("terminals", [OPPOSITE, list(reversed(OPPOSITE))])
def test_branches_from_opposite_sides_of_a_column_are_ordered_in_either_input_order(terminals):
    route = check_route(terminals)
    assert min(tracks_at(route, "a", 0)) > max(tracks_at(route, "b", 0))


# net c holds two tracks at column 2, where its pin comes from the top
SPLIT = [Terminal("a", 6, "bottom"), Terminal("a", 7, "bottom"), Terminal("a", 5, "top"),
         Terminal("b", 3, "top"), Terminal("b", 7, "top"), Terminal("b", 4, "bottom"),
         Terminal("c", 5, "bottom"), Terminal("c", 2, "top"), Terminal("c", 1, "top"),
         Terminal("d", 2, "bottom"), Terminal("d", 1, "bottom"), Terminal("d", 4, "top")]


@pytest.mark.parametrize("terminals", [SPLIT, list(reversed(SPLIT))])
def test_a_branch_reaches_the_farther_of_its_net_s_tracks(terminals):
    route = check_route(terminals)
    levels = tracks_at(route, "c", 2)
    assert len(levels) == 2
    branch = next(b for b in route.branches if (b.net, b.column) == ("c", 2))
    assert branch.track == min(levels)


CYCLE = [Terminal("a", 0, "top"), Terminal("b", 0, "bottom"),
         Terminal("b", 4, "top"), Terminal("a", 4, "bottom")]


def test_a_constraint_cycle_routes_with_a_dogleg():
    route = check_route(CYCLE)
    assert len(route.jogs) == 1
    assert 0 < route.jogs[0].column < 4


def test_a_cycle_with_no_free_column_is_refused_by_name():
    tight = [Terminal("a", 0, "top"), Terminal("b", 0, "bottom"),
             Terminal("b", 1, "top"), Terminal("a", 1, "bottom")]
    with pytest.raises(RouteError, match="net a can't be completed.*cycle"):
        route_channel(tight)


def test_a_net_crossing_in_one_column_has_no_trunk():
    route = check_route([Terminal("a", 3, "top"), Terminal("a", 3, "bottom"),
                         Terminal("b", 1, "bottom"), Terminal("b", 5, "bottom")])
    assert [s.net for s in route.segments] == ["b"]
    assert {b.track for b in route.branches if b.net == "a"} == {0}


# REFUSALS

def test_a_net_with_one_pin_is_refused():
    with pytest.raises(RouteError, match="net a has one pin"):
        route_channel([Terminal("a", 0, "top"), Terminal("b", 1, "top"), Terminal("b", 4, "top")])


def test_two_nets_on_one_pin_column_are_refused():
    with pytest.raises(RouteError, match="column 2 top holds nets a and b"):
        route_channel([Terminal("a", 2, "top"), Terminal("a", 5, "top"),
                       Terminal("b", 2, "top"), Terminal("b", 7, "top")])


# STRUCTURES

def cell(name="gate", offset=0.0):
    pins = {"A": Pin("A", "INPUT", (0.14 + offset, 1.525, 0.34 + offset, 2.255)),
            "Y": Pin("Y", "OUTPUT", (1.10, 1.525, 1.30, 2.255))}
    return Cell(name, 1.92, 3.78, ("A", "Y", "VDD", "VSS"), pins)


def pair(rows=2):
    instances = [Instance("first", "gate"), Instance("second", "gate")]
    layout = [instances[:1], instances[1:]] if rows == 2 else [instances]
    return Structure("pair", layout, {"A": ["first.A"], "middle": ["first.Y", "second.A"], "Y": ["second.Y"]},
                     [Port("A"), Port("Y", "right")])


@pytest.mark.parametrize("offset, x", [(0.06, "0.300"), (0.005, "0.245")])
def test_a_pin_off_its_column_is_refused_by_name(offset, x):
    with pytest.raises(RouteError, match=rf"pin first\.A at x = {x} um is off the 0\.48 um column grid"):
        route_structure(pair(), {"gate": cell(offset=offset)})


def test_a_pin_on_its_column_routes():
    routed = route_structure(pair(), {"gate": cell()})
    assert routed.nets == ["A", "Y", "middle"]


def test_an_instance_not_in_the_library_is_refused():
    with pytest.raises(RouteError, match="instance first is a gate, which is not in the library"):
        check(pair(), {"other": cell("other")})


def test_an_unknown_pin_is_refused():
    structure = pair()
    structure.nets["middle"] = ["first.Y", "second.B"]
    with pytest.raises(RouteError, match=r"names second\.B, and gate has no signal pin B"):
        check(structure, {"gate": cell()})


def test_a_floating_input_is_refused():
    structure = pair()
    del structure.nets["A"]
    structure.ports = [Port("Y", "right")]
    with pytest.raises(RouteError, match=r"input first\.A is on no net"):
        check(structure, {"gate": cell()})


def test_a_one_pin_net_in_a_structure_is_refused():
    structure = pair()
    structure.nets["middle"] = ["first.Y"]
    structure.nets["z"] = ["second.A"]
    with pytest.raises(RouteError, match=r"net middle has one pin \(first\.Y\)"):
        check(structure, {"gate": cell()})


def test_nets_that_differ_only_in_case_are_refused():
    structure = pair()
    structure.nets["a"] = structure.nets.pop("middle")
    with pytest.raises(RouteError, match="nets A and a differ only in case"):
        check(structure, {"gate": cell()})


def test_three_rows_are_refused():
    structure = pair()
    structure.rows.append([])
    with pytest.raises(RouteError, match="3 rows"):
        route_structure(structure, {"gate": cell()})


def test_a_single_row_routes_above_itself():
    routed = route_structure(pair(rows=1), {"gate": cell()})
    assert routed.tracks >= 1 and {p.flipped for p in routed.placed} == {False}


def test_a_branch_that_meets_other_metal2_of_its_cell_is_refused():
    blocked = cell()
    blocked = Cell("gate", blocked.width, blocked.height, blocked.ports, blocked.pins,
                   metal2=((1.10, 2.60, 1.30, 3.00),))
    with pytest.raises(RouteError, match=r"pin first\.Y: its branch meets gate's Metal2"):
        route_structure(pair(), {"gate": blocked})


def test_metal2_touching_its_own_pin_is_passed():
    extended = cell()
    extended = Cell("gate", extended.width, extended.height, extended.ports, extended.pins,
                    metal2=((1.10, 2.255, 1.30, 2.665),))
    assert route_structure(pair(), {"gate": extended}).nets == ["A", "Y", "middle"]


# ROWS THAT RUN BACK

def branch_columns(routed, instance):
    """{pin: column} of an instance's pins, read from the router's branches."""
    place = next(p for p in routed.placed if p.instance == instance)
    side = "top" if place.flipped else "bottom"
    found = {}
    for branch in routed.route.branches:
        if branch.side != side:
            continue
        x = draw.column_x(branch.column)
        if place.x <= x <= place.x + place.width:
            found[branch.net] = branch.column
    return found


@pytest.mark.parametrize("back_rows, first, second", [
    ((), {"A": 0, "middle": 2}, {"middle": 0, "Y": 2}),
    ((1,), {"A": 0, "middle": 2}, {"middle": 3, "Y": 1}),
    ((0, 1), {"A": 3, "middle": 1}, {"middle": 3, "Y": 1}),
])
def test_a_mirrored_cell_turns_its_pin_columns(back_rows, first, second):
    structure = pair()
    structure.back_rows = back_rows
    routed = route_structure(structure, {"gate": cell()})
    assert branch_columns(routed, "first") == first
    assert branch_columns(routed, "second") == second
    orientations = [p.orientation for p in routed.placed]
    assert orientations == [("FN" if 0 in back_rows else "N"), ("S" if 1 in back_rows else "FS")]


@pytest.mark.parametrize("back_rows, x", [((), "1.100"), ((1,), "0.620")])
def test_a_mirrored_obstruction_follows_its_cell(back_rows, x):
    plain = cell()
    blocked = Cell("blocked", plain.width, plain.height, plain.ports, plain.pins,
                   metal2=((1.10, 2.60, 1.30, 3.00),))
    structure = pair()
    structure.rows[1] = [Instance("second", "blocked")]
    structure.back_rows = back_rows
    with pytest.raises(RouteError, match=rf"pin second\.Y: its branch meets blocked's Metal2 at \({x}, "):
        route_structure(structure, {"gate": plain, "blocked": blocked})


def test_a_back_row_outside_the_rows_is_refused():
    structure = pair()
    structure.back_rows = (2,)
    with pytest.raises(RouteError, match="back row 2 is not one of its 2 rows"):
        check(structure, {"gate": cell()})


def test_the_chain_turns_and_shifts_within_a_few_columns(library):
    routed = route_structure(chain(), library)
    assert [p.orientation for p in routed.placed].count("S") == 8
    spans = {}
    for segment in routed.route.segments:
        spans[segment.net] = spans.get(segment.net, 0) + segment.end - segment.start
    # each Q of the row that runs back reaches the next D as in the row that runs forward
    assert [spans[f"q{k}"] for k in range(9, 16)] == [spans["q1"]] * 7
    assert spans["q1"] < 66 / 2
    assert spans["q8"] <= 6


# TIES

def tied(supply, rows=2, where="second"):
    """The pair with one input held on a rail instead of its net."""
    structure = pair(rows)
    if where == "second":
        structure.nets = {"A": ["first.A"], "Z": ["first.Y"], "Y": ["second.Y"]}
        structure.ports = [Port("A"), Port("Z", "right"), Port("Y", "right")]
    else:
        structure.nets = {"middle": ["first.Y", "second.A"], "Y": ["second.Y"]}
        structure.ports = [Port("Y", "right")]
    structure.ties = {f"{where}.A": supply}
    return structure


def test_a_tie_meets_its_pin_in_its_own_column():
    routed = route_structure(tied("VSS", where="first"), {"gate": cell()})
    metal2 = [r for r in routed.rects if r.layer == tech.METAL2 and r.net == "VSS"]
    assert len(metal2) == 1
    pin = (0.14, 1.525, 0.34, 2.255)
    assert metal2[0].x0 == pytest.approx(pin[0]) and metal2[0].x1 == pytest.approx(pin[2])
    assert metal2[0].y0 < 0.0 + draw.RAIL / 2 and metal2[0].y1 >= pin[3]


@pytest.mark.parametrize("supply", ["VSS", "VDD"])
@pytest.mark.parametrize("where", ["first", "second"])
def test_a_tie_via_sits_in_the_inner_half_of_its_rail(supply, where):
    routed = route_structure(tied(supply, where=where), {"gate": cell()})
    place = next(p for p in routed.placed if p.instance == where)
    level = 0.0 if supply == "VSS" else HEIGHT
    rail = draw._placed_rect(place, (0.0, level, 0.0, level))[1]
    inward = 1 if draw._placed_rect(place, (0.0, 1.0, 0.0, 1.0))[1] > rail else -1
    vias = [r for r in routed.rects if r.layer == tech.VIA1]
    assert len(vias) == 1
    centre = (vias[0].y0 + vias[0].y1) / 2
    assert (centre - rail) * inward > 0
    assert abs(centre - rail) + (vias[0].y1 - vias[0].y0) / 2 + tech.rule("V1_c") <= draw.RAIL / 2 + 1e-9


def test_pads_of_one_net_in_neighbouring_columns_join_and_stop_there():
    route = ChannelRoute(1, (Segment("n", 3, 4, 1),), (), (), (("n", 3, 1), ("n", 4, 1)))
    rects = draw._channel_shapes(route, {}, {}, HEIGHT, 0.84, -5.0, 5.0, set())
    metal2 = [r for r in rects if r.layer == tech.METAL2]
    pad = tech.rule("Vn_a") / 2 + tech.rule("Vn_c1")
    bars = [r for r in metal2 if r.x0 == pytest.approx(draw.column_x(3))]
    assert len(bars) == 1 and bars[0].x1 == pytest.approx(draw.column_x(4))
    assert max(r.x1 for r in metal2) == pytest.approx(draw.column_x(4) + pad)


@pytest.mark.parametrize("ties, message", [
    ({"second.A": "VDDX"}, r"second\.A is tied to VDDX"),
    ({"second.Y": "VSS"}, r"tie second\.Y is an output"),
    ({"second.B": "VSS"}, r"tie second\.B names no pin"),
    ({"third.A": "VSS"}, r"tie third\.A names no pin"),
    ({"second.A": "VSS", "first.A": "VSS"}, r"first\.A is tied to VSS and on net A"),
])
def test_a_bad_tie_is_refused_by_name(ties, message):
    structure = tied("VSS")
    structure.ties.update(ties)
    if "second.A" not in ties:
        structure.ties.pop("second.A")
    with pytest.raises(RouteError, match=message):
        check(structure, {"gate": cell()})


def test_a_tie_is_a_rail_in_the_schematic():
    text = write_spice(tied("VDD"), {"gate": cell()})
    assert "Xsecond VDD Y VDD VSS gate" in text


def facing(ports):
    instances = [Instance("first", "gate"), Instance("second", "gate")]
    nets = {"x": ["first.Y", "first.A", "second.A"]}
    if ports:
        nets["Y"] = ["second.Y"]
    return Structure("facing", [instances[:1], instances[1:]], nets, [Port("Y", "right")] if ports else [])


@pytest.mark.parametrize("ports, tracks", [(False, 1), (True, 2)])
def test_facing_wells_closer_than_nw_b_are_joined(ports, tracks):
    routed = route_structure(facing(ports), {"gate": cell()})
    assert routed.tracks == tracks
    wells = [r for r in routed.rects if r.layer == tech.NWELL]
    assert len(wells) == 1
    reach = HEIGHT + 0.39
    assert wells[0].y0 < reach and wells[0].y1 > HEIGHT + routed.channel_height - 0.39


@pytest.mark.parametrize("short, joined", [(0.005, True), (0.0, False)])
def test_wells_are_joined_only_under_nw_b(short, joined):
    rects = []
    channel = 2 * 0.39 + tech.rule("NW_b") - short
    draw._nwell_bridge(rects, [1.92, 1.92], channel)
    assert bool(rects) is joined


def test_wells_a_full_nw_b_apart_are_left_alone():
    routed = route_structure(pair(), {"gate": cell()})
    assert routed.channel_height - 2 * 0.39 >= tech.rule("NW_b")
    assert not [r for r in routed.rects if r.layer == tech.NWELL]


# LIBRARY

def test_a_cell_reads_its_pins_obstructions_and_port_order():
    cell = read_cell(ROOT / "cells" / "lef" / "wilt_dfrbp_1.lef", ROOT / "cells" / "spice" / "wilt_dfrbp_1.spice")
    assert cell.ports == ("CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VSS")
    assert cell.pins["RESET_B"].rect == (4.94, 1.525, 5.14, 2.255)
    assert (4.94, 2.255, 5.14, 2.665) in cell.metal2


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(RouteError, match="not found"):
        read_cell(tmp_path / "none.lef", ROOT / "cells" / "spice" / "wilt_inv_1.spice")


def test_a_garbled_lef_fails(tmp_path):
    path = tmp_path / "gate.lef"
    path.write_text("MACRO gate\n  SIZE 1.92 3.78 ;\nEND gate\n")
    with pytest.raises(RouteError, match="SIZE reads"):
        read_cell(path, ROOT / "cells" / "spice" / "wilt_inv_1.spice")


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(RouteError, match="wilt_inv_1: no schematic at"):
        read_cell(ROOT / "cells" / "lef" / "wilt_inv_1.lef", tmp_path / "none.spice")


def test_a_pin_of_two_bars_is_refused(tmp_path):
    text = (ROOT / "cells" / "lef" / "wilt_inv_1.lef").read_text()
    first = text.index("RECT ", text.index("PORT", text.index("PIN A")))
    line = text[first:text.index("\n", first)]
    path = tmp_path / "wilt_inv_1.lef"
    path.write_text(text.replace(line, line + "\n        " + line, 1))
    with pytest.raises(RouteError, match="pin A has 2 Metal2 bars"):
        read_cell(path, ROOT / "cells" / "spice" / "wilt_inv_1.spice")


# THE CHAIN

@pytest.fixture(scope="module")
def library():
    return read_library(["wilt_dfrbp_1"], ROOT / "cells" / "lef", ROOT / "cells" / "spice")


def test_the_chain_draws_every_net_of_its_netlist(library):
    structure = chain()
    routed = route_structure(structure, library)
    assert routed.nets == sorted(structure.nets)


def test_the_chain_shifts_q_of_each_stage_into_the_next(library):
    text = write_spice(chain(), library)
    assert "Xstage1 CLK D RESET_B q1 stage1_Q_N VDD VSS wilt_dfrbp_1" in text
    assert "Xstage16 CLK q15 RESET_B Q stage16_Q_N VDD VSS wilt_dfrbp_1" in text
    assert text.count("wilt_dfrbp_1\n") == 16


def test_the_chain_uses_the_column_grid(library):
    routed = route_structure(chain(), library)
    assert all(abs((p.x / COLUMN) - round(p.x / COLUMN)) < 1e-9 for p in routed.placed)
    assert routed.channel_height == pytest.approx(0.42 * (routed.tracks + 1))


def test_the_chain_keeps_metal3_in_its_channel(library):
    routed = route_structure(chain(), library)
    metal3 = [r for r in routed.rects if r.layer in (tech.METAL3, tech.METAL3_PIN)]
    assert metal3
    assert all(HEIGHT < r.y0 and r.y1 < HEIGHT + routed.channel_height for r in metal3)


def test_the_chain_straps_nest_with_vdd_inside(library):
    routed = route_structure(chain(), library)
    metal1 = [r for r in routed.rects if r.layer == tech.METAL1]
    vdd = [r for r in metal1 if r.net == "VDD"]
    vss = [r for r in metal1 if r.net == "VSS"]
    left_vdd = min(r.x0 for r in vdd)
    left_vss = min(r.x0 for r in vss)
    assert left_vss < left_vdd < 0
    assert max(r.x1 for r in vss) > max(r.x1 for r in vdd) > routed.width / 2

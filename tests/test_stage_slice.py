import pytest

from wilt import catalogue, tech
from wilt.layout import joined
from wilt.layout.joined import JoinError, assign_trunks, choose_mirrors, port_columns, trunk_rows
from wilt.layout.stages import draw_stage, stage_cell_of
from wilt.layout.template import TEMPLATE
from wilt.logic.stages import reads
from wilt.tech import rule
from wilt.views.lef import write_lef

ENTRY = catalogue.DFRBP
PINS = set(ENTRY.inputs) | set(ENTRY.outputs)


@pytest.fixture(scope="module")
def pieces():
    return joined.stage_slices(ENTRY, TEMPLATE)


@pytest.fixture(scope="module")
def drawn(pieces):
    return joined.join_stages(ENTRY, pieces)


# TRUNK ROWS

def test_rows_keep_clear_of_rails_and_ports():
    rows = trunk_rows(TEMPLATE)
    reach = rule("Vn_a") / 2 + rule("Vn_c1") + rule("Mn_b") + rule("Mn_a") / 2
    assert sorted(rows) == [0.84, 1.26, 2.1, 2.52, 2.94]
    assert rows[0] == 2.1, "nearest the port row first"
    for y in rows:
        assert reach - 1e-9 <= y <= TEMPLATE.height - reach + 1e-9
        assert abs(y - TEMPLATE.row_b) >= (rule("V1_a") + rule("Vn_a")) / 2
    # the pin bars' lower Metal3 access point holds no trunk
    assert 1.68 not in rows


# TRUNK PACKING

def test_five_crossing_nets_fill_five_rows_and_a_sixth_is_named():
    rows = [1.0, 2.0, 3.0, 4.0, 5.0]
    ports = {f"n{i}": [i, 20 + i] for i in range(5)}
    assert sorted(assign_trunks(ports, rows).values()) == rows
    ports["late"] = [10, 30]
    with pytest.raises(JoinError, match="no Metal3 row is free for late from column 10 to 30"):
        assign_trunks(ports, rows)


@pytest.mark.parametrize("start, shared", [(3 + joined.TRUNK_GAP, False), (4 + joined.TRUNK_GAP, True)])
def test_trunks_share_a_row_only_past_the_gap(start, shared):
    rows = [1.0, 2.0]
    trunks = assign_trunks({"a": [0, 3], "b": [start, start + 2]}, rows)
    assert (trunks["a"] == trunks["b"]) is shared


def test_one_row_refuses_the_second_trunk_at_the_gap():
    with pytest.raises(JoinError, match="for b"):
        assign_trunks({"a": [0, 3], "b": [3 + joined.TRUNK_GAP, 9]}, [1.0])


def test_a_pin_alone_needs_no_trunk_but_an_inner_net_does():
    assert assign_trunks({"D": [4], "x": [1, 6]}, [1.0], pinned={"D"}) == {"x": 1.0}
    with pytest.raises(JoinError, match="x has one port and is not a pin"):
        assign_trunks({"x": [4]}, [1.0], pinned={"D"})


@pytest.mark.parametrize("column", [-1, 2])
def test_a_port_past_its_stage_is_refused(column):
    assert port_columns([2, 2], [{"x": 1}, {"x": 0}], (False, True)) == {"x": [1, 3]}
    with pytest.raises(JoinError, match=f"port of x at column {column} lies outside its stage of 2"):
        port_columns([2, 2], [{"x": 1}, {"x": column}], (False, True))


# MIRRORS
# The middle piece fits both trunks on one row only one way round; its twin with
# the ports swapped only the other way.

@pytest.mark.parametrize("middle, expected", [({"x": 0, "y": 3}, (False, False, False)),
                                              ({"x": 3, "y": 0}, (False, True, False))])
def test_mirrors_take_the_fewest_rows_in_both_orders(middle, expected):
    widths = [2, 4, 2]
    mirrors, ports, trunks = choose_mirrors(widths, [{"x": 1}, middle, {"y": 0}], [1.0, 2.0], set())
    assert mirrors == expected
    assert trunks == {"x": 1.0, "y": 1.0}
    assert ports == {"x": [1, 2], "y": [5, 6]}


def test_no_mirror_set_fits_is_an_error():
    with pytest.raises(JoinError, match="no mirror set fits its trunks in 1 rows"):
        choose_mirrors([2, 2], [{"x": 0, "y": 1}, {"x": 0, "y": 1}], [1.0], set())


# STAGE SLICES

def test_each_stage_has_a_pin_for_every_net_it_touches(pieces):
    for stage, piece in zip(ENTRY.stages, pieces):
        assert set(piece.pins) == set(reads(stage)) | {stage.nets["Y"]}, stage.name
        assert not [s for s in piece.shapes if s.layer in (tech.METAL3, tech.VIA2)], stage.name


def test_a_stage_with_no_room_for_its_pins_is_refused(monkeypatch):
    monkeypatch.setattr("wilt.layout.stages.SPARE", 0)
    stage = next(s for s in ENTRY.stages if s.kind == "transmission")
    with pytest.raises(joined.LayoutError, match=f"stage {stage.name}: none of .* with up to 0 spare"):
        draw_stage(stage_cell_of(ENTRY, stage))


# JOINED SLICE

def test_pins_sit_on_column_centres(drawn):
    assert set(drawn.pins) == PINS
    for net, (x, y0, y1) in drawn.pins.items():
        assert TEMPLATE.check_pin(x, y0, y1, drawn.width, net)


def test_no_obstruction_covers_a_pin(drawn):
    text = write_lef(drawn, list(ENTRY.inputs) + list(ENTRY.outputs) + ["VDD", "VSS"], ENTRY.outputs)
    obstructions = text.split("  OBS")[1]
    metal2 = obstructions.split("LAYER Metal2 ;")[1].split("LAYER")[0]
    boxes = [tuple(map(float, line.split()[1:5])) for line in metal2.strip().splitlines()]
    assert "LAYER Metal3 ;" in obstructions
    for x, y0, y1 in (drawn.pins[net] for net in PINS):
        half = TEMPLATE.pin_width / 2
        for a, b, c, d in boxes:
            assert not (a < x + half and x - half < c and b < y1 and y0 < d), (x, (a, b, c, d))


@pytest.mark.xfail(strict=True, reason="stages are abutted as whole slices, so no diffusion is shared between them")
def test_neighbouring_stages_share_diffusion_where_their_outer_nets_meet(drawn, pieces):
    assert drawn.record["columns"] < sum(round(p.width / TEMPLATE.column) for p in pieces)

from dataclasses import replace

import pytest

from wilt.layout.template import TEMPLATE, TemplateError
from wilt.tech import rule, snap

# One 5 nm grid step past each limit
STEP = 0.005
# Float slack only, far below the grid
SLACK = 1e-9


def test_template_passes():
    assert TEMPLATE.check()


# NUMBERS AGAINST THE RULE TABLE
def test_well_line_to_nmos_band():
    assert TEMPLATE.well_line - TEMPLATE.nmos_band[1] >= rule("NW_d") - SLACK


def test_well_line_to_pmos_band():
    assert TEMPLATE.pmos_band[0] - TEMPLATE.well_line >= rule("NW_c") - SLACK


def test_psd_past_pmos_band():
    assert TEMPLATE.psd_top - TEMPLATE.pmos_band[1] >= rule("pSD_i") - SLACK


def test_psd_to_ntap():
    assert TEMPLATE.ntap[0] - TEMPLATE.psd_top >= rule("pSD_d1") - SLACK


def test_row_b_contact_to_both_bands():
    half = rule("Cnt_a") / 2
    assert TEMPLATE.row_b - half - TEMPLATE.nmos_band[1] >= rule("Cnt_e") - SLACK
    assert TEMPLATE.pmos_band[0] - (TEMPLATE.row_b + half) >= rule("Cnt_e") - SLACK


# ONE STEP PAST EACH LIMIT
def gate_row_to_nmos_band(t):
    return t.row_b - rule("Cnt_a") / 2 - t.nmos_band[1] - rule("Cnt_e")


def gate_row_to_pmos_band(t):
    return t.pmos_band[0] - (t.row_b + rule("Cnt_a") / 2) - rule("Cnt_e")


def gate_pad_to_pmos_band(t):
    return t.pmos_band[0] - (t.row_b + rule("Cnt_a") / 2 + rule("Cnt_d")) - rule("Gat_d")


def pmos_track_to_row_b(t):
    return (t.pmos_tracks[2] - rule("M1_a") / 2
            - (t.row_b + t.via_pad_height / 2) - rule("M1_b"))


def move_row_b(t, by):
    # row_b follows the nMOS band bottom one for one
    return {"nmos_band": (snap(t.nmos_band[0] + by), t.nmos_band[1])}


def move_pmos_band_top(t, by):
    return {"pmos_band": (t.pmos_band[0], snap(t.pmos_band[1] + by))}


@pytest.mark.parametrize("message, change", [
    (r"height .* is not a whole number", lambda t: {"height": snap(t.height + STEP)}),
    (r"rail width .* under M1_a", lambda t: {"rail_width": snap(rule("M1_a") - STEP)}),
    ("NW_d", lambda t: {"nmos_band": (t.nmos_band[0], snap(t.well_line - rule("NW_d") + STEP))}),
    ("NW_c", lambda t: {"pmos_band": (snap(t.well_line + rule("NW_c") - STEP), t.pmos_band[1])}),
    ("pSD_i", lambda t: {"psd_top": snap(t.pmos_band[1] + rule("pSD_i") - STEP)}),
    ("pSD_d1 needs", lambda t: {"psd_top": snap(t.ntap[0] - rule("pSD_d1") + STEP)}),
    ("pSD_d needs",
     lambda t: {"ptap_psd_over": snap(t.nmos_band[0] - t.ptap[1] - rule("pSD_d") + STEP)}),
    # NW_d plus NW_c already leave room for a gate contact, so NW_c trips too
    ("holds no gate contact",
     lambda t: {"pmos_band": (snap(t.nmos_band[1] + 2 * rule("Cnt_e") + rule("Cnt_a") - STEP),
                              t.pmos_band[1])}),
    (r"ptap pSD overhang .* under pSD_c1", lambda t: {"ptap_psd_over": snap(rule("pSD_c1") - STEP)}),
    (r"NWell overhang .* under NW_e", lambda t: {"nwell_over": snap(rule("NW_e") - STEP)}),
    (r"clearance .* under half of M1_b", lambda t: {"side_clearance": snap(rule("M1_b") / 2 - STEP)}),
    ("Mn_a", lambda t: {"pin_width": snap(rule("Mn_a") - STEP)}),
    ("Mn_b needs", lambda t: {"pin_width": snap(t.column - rule("Mn_b") + STEP)}),
    ("at least two track points", lambda t: {"pin_points": t.pin_points - 1}),
    ("nMOS track 1 lies outside the nMOS band",
     lambda t: {"nmos_band": (t.nmos_band[0],
                              snap(t.nmos_tracks[1] + rule("Cnt_a") / 2 + rule("Cnt_c") - STEP))}),
    ("pMOS track 2 lies outside the pMOS band",
     lambda t: {"pmos_band": (snap(t.pmos_tracks[2] - rule("Cnt_a") / 2 - rule("Cnt_c") + STEP),
                              t.pmos_band[1])}),
    (r"gate contact row is too near the nMOS band \(Cnt_e\)",
     lambda t: move_row_b(t, -gate_row_to_nmos_band(t) - STEP)),
    # Cnt_d plus Gat_d equals Cnt_e in this kit, so the pad trips with the row
    (r"gate contact row is too near the pMOS band \(Cnt_e\)",
     lambda t: move_row_b(t, gate_row_to_pmos_band(t) + STEP)),
    (r"gate contact pad is too near the pMOS band \(Gat_d\)",
     lambda t: move_row_b(t, gate_pad_to_pmos_band(t) + STEP)),
    ("pMOS track 2 is too near row B",
     lambda t: move_pmos_band_top(t, -pmos_track_to_row_b(t) - STEP)),
    (r"nMOS gate end cap reaches the ptap \(Gat_d\)",
     lambda t: {"ptap": (t.ptap[0], snap(t.nmos_band[0] - rule("Gat_c") - rule("Gat_d") + STEP))}),
    # pSD_i plus pSD_d1 already keep the ntap clear, so pSD_d1 trips too
    (r"pMOS gate end cap reaches the ntap \(Gat_d\)",
     lambda t: {"ntap": (snap(t.pmos_band[1] + rule("Gat_c") + rule("Gat_d") - STEP), t.ntap[1])}),
], ids=["height", "rail_width", "nmos_band_top", "pmos_band_bottom", "psd_top", "psd_top_to_ntap",
        "ptap_psd_to_nmos_band", "well_line_gap", "ptap_psd_over", "nwell_over", "side_clearance",
        "pin_width", "pin_spacing", "pin_points", "nmos_track_1", "pmos_track_2",
        "gate_row_to_nmos_band", "gate_row_to_pmos_band", "gate_pad_to_pmos_band",
        "pmos_track_2_to_row_b", "ptap_to_nmos_gate", "ntap_to_pmos_gate"])
def test_template_refused(message, change):
    template = replace(TEMPLATE, **change(TEMPLATE))
    with pytest.raises(TemplateError, match=message):
        template.check()


# AT EACH LIMIT
# Limits that cannot be reached alone (the well line gap, the pMOS gate end
# cap to the ntap, and pMOS track 2 to row B, where track 2 leaves the band
# first) have no case here.
@pytest.mark.parametrize("change", [
    lambda t: {"rail_width": snap(rule("M1_a"))},
    lambda t: {"nmos_band": (t.nmos_band[0], snap(t.well_line - rule("NW_d")))},
    lambda t: {"pmos_band": (snap(t.well_line + rule("NW_c")), t.pmos_band[1])},
    lambda t: {"psd_top": snap(t.pmos_band[1] + rule("pSD_i"))},
    lambda t: {"psd_top": snap(t.ntap[0] - rule("pSD_d1"))},
    lambda t: {"ptap_psd_over": snap(t.nmos_band[0] - t.ptap[1] - rule("pSD_d"))},
    lambda t: {"ptap_psd_over": snap(rule("pSD_c1"))},
    lambda t: {"nwell_over": snap(rule("NW_e"))},
    lambda t: {"side_clearance": snap(rule("M1_b") / 2)},
    lambda t: {"pin_width": snap(rule("Mn_a"))},
    lambda t: {"pin_width": snap(t.column - rule("Mn_b"))},
    lambda t: {"pin_points": 2},
    lambda t: {"nmos_band": (t.nmos_band[0],
                             snap(t.nmos_tracks[1] + rule("Cnt_a") / 2 + rule("Cnt_c")))},
    lambda t: {"pmos_band": (snap(t.pmos_tracks[2] - rule("Cnt_a") / 2 - rule("Cnt_c")), t.pmos_band[1])},
    lambda t: move_row_b(t, -gate_row_to_nmos_band(t)),
    # the gate pad reaches its Gat_d limit at the same row
    lambda t: move_row_b(t, gate_row_to_pmos_band(t)),
    lambda t: {"ptap": (t.ptap[0], snap(t.nmos_band[0] - rule("Gat_c") - rule("Gat_d")))},
], ids=["rail_width", "nmos_band_top", "pmos_band_bottom", "psd_top", "psd_top_to_ntap",
        "ptap_psd_to_nmos_band", "ptap_psd_over", "nwell_over", "side_clearance", "pin_width",
        "pin_spacing", "pin_points", "nmos_track_1", "pmos_track_2", "gate_row_to_nmos_band",
        "gate_row_to_pmos_band", "ptap_to_nmos_gate"])
def test_template_at_limit(change):
    assert replace(TEMPLATE, **change(TEMPLATE)).check()


def test_rail_width_within_float_noise():
    assert replace(TEMPLATE, rail_width=rule("M1_a") - 1e-9).check()


# PIN BARS
WIDTH = 6 * 0.48


@pytest.mark.parametrize("k", range(6))
def test_pin_on_column_centre(k):
    y0, y1 = TEMPLATE.pin_span
    assert TEMPLATE.check_pin(round(0.24 + 0.48 * k, 6), y0, y1, WIDTH)


@pytest.mark.parametrize("x", [0.24 + STEP, 0.72 - STEP, 2.64 + STEP])
def test_pin_off_column_grid(x):
    y0, y1 = TEMPLATE.pin_span
    with pytest.raises(TemplateError, match="off the 0.48 um column grid"):
        TEMPLATE.check_pin(x, y0, y1, WIDTH)


def test_pin_spans_two_track_points():
    y0 = TEMPLATE.pin_span[0]
    second = 5 * 0.42
    assert TEMPLATE.check_pin(0.72, y0, second, WIDTH)
    with pytest.raises(TemplateError, match="covers 1 of the 2 track points"):
        TEMPLATE.check_pin(0.72, y0, second - STEP, WIDTH)
    with pytest.raises(TemplateError, match="covers 1 of the 2 track points"):
        TEMPLATE.check_pin(0.72, 4 * 0.42 - 0.1, 4 * 0.42 + 0.1, WIDTH)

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
@pytest.mark.parametrize("name, change", [
    ("NW_d", lambda t: {"nmos_band": (t.nmos_band[0], snap(t.well_line - rule("NW_d") + STEP))}),
    ("NW_c", lambda t: {"pmos_band": (snap(t.well_line + rule("NW_c") - STEP), t.pmos_band[1])}),
    ("pSD_i", lambda t: {"psd_top": snap(t.pmos_band[1] + rule("pSD_i") - STEP)}),
    ("Mn_a", lambda t: {"pin_width": snap(rule("Mn_a") - STEP)}),
], ids=["nmos_band_top", "pmos_band_bottom", "psd_top", "pin_width"])
def test_template_refused(name, change):
    template = replace(TEMPLATE, **change(TEMPLATE))
    with pytest.raises(TemplateError, match=name):
        template.check()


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

import pytest

from wilt import tech
from wilt.layout import primitives as prim
from wilt.tech import rule


def of(shapes, layer):
    return [s for s in shapes if s.layer == layer]


def test_finger_end_caps():
    poly, channel = prim.mos_finger(1.0, 0.59, 0.74, 0.59 - rule("Gat_c"), 1.33 + rule("Gat_c"))
    assert poly.width == pytest.approx(rule("Gat_a"))
    assert channel.height == pytest.approx(0.74)
    with pytest.raises(ValueError, match="end cap"):
        prim.mos_finger(1.0, 0.59, 0.74, 0.59 - rule("Gat_c") + 0.005, 1.6)


def test_contact_row_pitch():
    row = prim.contact_row(0.0, 1.0, 0.5)
    pitch = round(rule("Cnt_a") + rule("Cnt_b"), 6)
    assert [round(b.x0 - a.x0, 6) for a, b in zip(row, row[1:])] == [pitch] * (len(row) - 1)
    assert row[0].x0 >= rule("Cnt_c") - 1e-9 and row[-1].x1 <= 1.0 - rule("Cnt_c") + 1e-9


def test_via_stack_enclosures():
    shapes = prim.via_stack(1.0, 2.0)
    via1, = of(shapes, tech.VIA1)
    metal1, = of(shapes, tech.METAL1)
    metal2, = of(shapes, tech.METAL2)
    assert via1.x0 - metal1.x0 == pytest.approx(rule("V1_c"))
    assert via1.y0 - metal1.y0 == pytest.approx(rule("V1_c1"))
    assert metal2.width >= rule("Mn_a") - 1e-9
    assert len(of(shapes, tech.VIA2)) == 1 and len(of(shapes, tech.METAL3)) == 1


def test_tap_strips():
    ptap = prim.tap_strip("ptap", 0.0, 1.44, -0.15, 0.15, 0.48, 0.24, "VSS")
    assert len(of(ptap, tech.CONT)) == 3
    implant, = of(ptap, tech.PSD)
    assert implant.x0 == pytest.approx(-rule("pSD_c1"))
    ntap = prim.tap_strip("ntap", 0.0, 1.44, 3.63, 3.93, 0.48, 0.24, "VDD")
    assert not of(ntap, tech.PSD)


def test_pin_on_drawing_and_pin_purposes():
    shapes, label = prim.pin("Metal2", 0.14, 1.5, 0.34, 2.3, "A")
    assert {s.layer for s in shapes} == {tech.METAL2, tech.METAL2_PIN}
    assert label.layer == tech.METAL2_TEXT and label.text == "A"
    with pytest.raises(KeyError):
        prim.pin("Metal9", 0, 0, 1, 1, "A")


def test_empty_shape_refused():
    with pytest.raises(ValueError, match="empty"):
        prim.box(tech.METAL1, 1.0, 0.0, 1.0, 1.0)

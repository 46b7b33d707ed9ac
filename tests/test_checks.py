import re
from pathlib import Path

import gdstk
import pytest

from wilt import catalogue, tech
from wilt.checks import (CheckError, check_boundary, check_counts, check_labels, check_rails,
                         netlist_counts)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "checks"
CELLS = [cell.name for cell in catalogue.CELLS]
BUILD = "run `make` to build the library"
EXTRACT = "run `signoff extract signoff/wilt.toml`"

# SAMPLE SLICE
# Three columns with pins A and Y, drawn to match the sample LEF
SAMPLE = "wilt_sample"
SAMPLE_LEF = CASES / "wilt_sample.lef"
WIDTH, HEIGHT = 1.44, 3.78
BARS = {"A": (0.14, 1.525, 0.34, 2.255), "Y": (1.10, 1.525, 1.30, 2.255)}
RAILS = {"VSS": (0.0, -0.22, WIDTH, 0.22), "VDD": (0.0, 3.56, WIDTH, 4.0)}
BOUNDARY = ((0.0, 0.0, WIDTH, HEIGHT), tech.PRBOUNDARY)
LABELS = {
    "A": (tech.METAL2_TEXT, (0.24, 1.89)),
    "Y": (tech.METAL2_TEXT, (1.20, 1.89)),
    "VDD": (tech.METAL1_TEXT, (0.72, HEIGHT)),
    "VSS": (tech.METAL1_TEXT, (0.72, 0.0)),
}


def sample_gds(path, boundaries=(BOUNDARY,), labels=None, leave_out=()):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(SAMPLE)
    shapes = [(rect, pair) for rect in BARS.values() for pair in (tech.METAL2, tech.METAL2_PIN)]
    shapes += [(rect, pair) for rect in RAILS.values() for pair in (tech.METAL1, tech.METAL1_PIN)]
    for (x0, y0, x1, y1), (layer, datatype) in shapes + list(boundaries):
        if (layer, datatype) not in leave_out:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    for text, ((layer, texttype), point) in (LABELS if labels is None else labels).items():
        cell.add(gdstk.Label(text, point, layer=layer, texttype=texttype))
    library.write_gds(str(path))
    return path


def sample_lef(path, *edits):
    text = SAMPLE_LEF.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new, 1)
    path.write_text(text)
    return path


def without_shape(pin):
    text = SAMPLE_LEF.read_text()
    head, tail = text.split(f"  PIN {pin}\n", 1)
    return head + f"  PIN {pin}\n" + tail.replace("    SHAPE ABUTMENT ;\n", "", 1)


def fails(match, check, *args):
    with pytest.raises(CheckError, match=match):
        check(*args)


def built(relative, hint):
    if not (ROOT / "build" / "gds").is_dir():
        pytest.fail(f"build/gds is missing; {BUILD}")
    path = ROOT / relative
    if not path.is_file():
        pytest.fail(f"{relative} is missing; {hint}")
    return path


@pytest.fixture
def gds(tmp_path):
    return sample_gds(tmp_path / f"{SAMPLE}.gds")


# BUILT CELLS
@pytest.mark.parametrize("cell", CELLS)
def test_built_boundary(cell):
    gds_path = built(f"build/gds/{cell}.gds", BUILD)
    assert check_boundary(gds_path, ROOT / "cells" / "lef" / f"{cell}.lef")


@pytest.mark.parametrize("cell", CELLS)
def test_built_rails(cell):
    assert check_rails(ROOT / "cells" / "lef" / f"{cell}.lef")


@pytest.mark.parametrize("cell", CELLS)
def test_built_labels(cell):
    gds_path = built(f"build/gds/{cell}.gds", BUILD)
    assert check_labels(gds_path, ROOT / "cells" / "lef" / f"{cell}.lef")


@pytest.mark.parametrize("cell", CELLS)
def test_built_counts(cell):
    extracted = built(f"build/extracted/{cell}.spice", EXTRACT)
    assert check_counts(ROOT / "cells" / "spice" / f"{cell}.spice", extracted, cell)


# SAMPLE PASSES
def test_sample_passes(gds):
    assert check_boundary(gds, SAMPLE_LEF)
    assert check_rails(SAMPLE_LEF)
    assert check_labels(gds, SAMPLE_LEF)


# BOUNDARY
@pytest.mark.parametrize("rect", [(0.0, 0.0, 1.439, HEIGHT), (0.0, 0.0, WIDTH, 3.779),
                                  (0.001, 0.0, WIDTH, HEIGHT)])
def test_boundary_one_nm_off(tmp_path, rect):
    path = sample_gds(tmp_path / "off.gds", boundaries=[(rect, tech.PRBOUNDARY)])
    fails(r"wilt_sample: prBoundary 189/4 is .*, LEF SIZE 1\.440 BY 3\.780", check_boundary,
          path, SAMPLE_LEF)


def test_boundary_on_drawing_purpose(tmp_path):
    path = sample_gds(tmp_path / "drawing.gds", boundaries=[(BOUNDARY[0], (189, 0))])
    fails(r"no prBoundary 189/4 shape \(found on 189/0\)", check_boundary, path, SAMPLE_LEF)


def test_boundary_two(tmp_path):
    path = sample_gds(tmp_path / "two.gds", boundaries=[BOUNDARY, BOUNDARY])
    fails("2 prBoundary 189/4 shapes, not one", check_boundary, path, SAMPLE_LEF)


def test_boundary_none(tmp_path):
    path = sample_gds(tmp_path / "none.gds", boundaries=[])
    fails("wilt_sample: no prBoundary", check_boundary, path, SAMPLE_LEF)


def test_boundary_missing_or_garbled_gds(tmp_path):
    fails("not found", check_boundary, tmp_path / "absent.gds", SAMPLE_LEF)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    fails("unreadable", check_boundary, garbled, SAMPLE_LEF)


def test_boundary_lef_without_size(gds, tmp_path):
    lef = sample_lef(tmp_path / "nosize.lef", ("  SIZE 1.440 BY 3.780 ;\n", ""))
    fails("wilt_sample: LEF nosize.lef has no SIZE", check_boundary, gds, lef)


def test_boundary_lef_second_macro(gds, tmp_path):
    text = SAMPLE_LEF.read_text()
    macro = text[text.index("MACRO"):text.index("END LIBRARY")]
    lef = tmp_path / "two.lef"
    lef.write_text(text.replace("END LIBRARY", macro.replace(SAMPLE, "wilt_other") + "END LIBRARY"))
    fails("holds 2 MACROs", check_boundary, gds, lef)


def test_boundary_lef_other_macro(gds, tmp_path):
    lef = tmp_path / "other.lef"
    lef.write_text(SAMPLE_LEF.read_text().replace(SAMPLE, "wilt_other"))
    fails("describes MACRO wilt_other", check_boundary, gds, lef)


def test_boundary_garbled_lef(gds, tmp_path):
    fails("garbled.lef line 7", check_boundary, gds, CASES / "garbled.lef")
    truncated = tmp_path / "truncated.lef"
    truncated.write_text(SAMPLE_LEF.read_text()[:600])
    fails("has no END", check_boundary, gds, truncated)


# RAILS
@pytest.mark.parametrize("pin", ["VSS", "VDD"])
def test_rails_without_abutment(tmp_path, pin):
    lef = tmp_path / "shape.lef"
    lef.write_text(without_shape(pin))
    fails(f"PIN {pin} has SHAPE none, not ABUTMENT", check_rails, lef)


@pytest.mark.parametrize("old, new, pin", [
    ("0.000 3.560 1.440 4.000", "0.000 3.565 1.440 3.995", "VDD"),
    ("0.000 -0.220 1.440 0.220", "0.000 -0.215 1.440 0.215", "VSS"),
    ("0.000 3.560 1.440 4.000", "0.000 3.560 1.435 4.000", "VDD"),
    ("0.000 -0.220 1.440 0.220", "0.000 -0.215 1.440 0.225", "VSS"),
], ids=["vdd_0.43_tall", "vss_0.43_tall", "vdd_5nm_short", "vss_5nm_off_centre"])
def test_rails_off_limit(tmp_path, old, new, pin):
    lef = sample_lef(tmp_path / "rail.lef", (old, new))
    fails(f"wilt_sample: PIN {pin} has no Metal1 RECT .* found {new}", check_rails, lef)


def test_rails_use(tmp_path):
    lef = sample_lef(tmp_path / "use.lef", ("USE POWER", "USE SIGNAL"))
    fails("PIN VDD has USE SIGNAL, not POWER", check_rails, lef)


def test_rails_missing_or_garbled_lef(tmp_path):
    fails("not found", check_rails, tmp_path / "absent.lef")
    fails("garbled.lef line 7", check_rails, CASES / "garbled.lef")
    lef = sample_lef(tmp_path / "rect.lef", ("RECT 0.000 3.560 1.440 4.000", "RECT 0.000 3.560 1.440"))
    fails("RECT reads", check_rails, lef)


# LABELS
def moved(name, point, layer=tech.METAL2_TEXT):
    return {**LABELS, name: (layer, point)}


def test_label_on_bar_edge(tmp_path):
    path = sample_gds(tmp_path / "edge.gds", labels=moved("A", (0.34, 1.89)))
    assert check_labels(path, SAMPLE_LEF)


@pytest.mark.parametrize("point", [(0.345, 1.89), (0.24, 2.26), (0.135, 1.52)])
def test_label_five_nm_outside(tmp_path, point):
    path = sample_gds(tmp_path / "outside.gds", labels=moved("A", point))
    fails(r"label A on Metal2.text 10/25 at .* is on no Metal2 10/0 shape", check_labels, path, SAMPLE_LEF)


def test_label_on_other_pin(tmp_path):
    path = sample_gds(tmp_path / "other.gds", labels=moved("A", (1.20, 1.70)))
    fails("label A .* is on the Metal2 shape of PIN Y", check_labels, path, SAMPLE_LEF)


def test_label_without_lef_pin(tmp_path):
    labels = {**LABELS, "B": (tech.METAL2_TEXT, (0.24, 1.70))}
    path = sample_gds(tmp_path / "extra.gds", labels=labels)
    fails("label B .* has no PIN B in the LEF", check_labels, path, SAMPLE_LEF)


def test_lef_pin_without_label(tmp_path):
    labels = {k: v for k, v in LABELS.items() if k != "Y"}
    path = sample_gds(tmp_path / "unlabelled.gds", labels=labels)
    fails("LEF PIN Y has no label", check_labels, path, SAMPLE_LEF)


def test_label_on_pin_purpose_only(tmp_path):
    path = sample_gds(tmp_path / "pinonly.gds", leave_out=[tech.METAL2])
    fails("label A .* is on no Metal2 10/0 shape", check_labels, path, SAMPLE_LEF)


def test_label_on_drawing_only(tmp_path):
    path = sample_gds(tmp_path / "drawingonly.gds", leave_out=[tech.METAL2_PIN])
    fails("label A .* is on no Metal2.pin 10/2 shape", check_labels, path, SAMPLE_LEF)


def test_label_rail_on_other_metal(tmp_path):
    path = sample_gds(tmp_path / "metal2.gds", labels=moved("VDD", (0.72, HEIGHT)))
    fails("label VDD on Metal2.text 10/25 .* is on no Metal2 10/0 shape", check_labels, path, SAMPLE_LEF)


def test_label_lef_rect_one_nm_off(gds, tmp_path):
    lef = sample_lef(tmp_path / "wide.lef", ("RECT 0.140 1.525 0.340 2.255", "RECT 0.140 1.525 0.341 2.255"))
    fails(re.escape("is on Metal2.pin 10/2 0.140 1.525 0.340 2.255, which is no Metal2 RECT of PIN A"),
          check_labels, gds, lef)


def test_labels_missing_or_garbled(gds, tmp_path):
    fails("not found", check_labels, tmp_path / "absent.gds", SAMPLE_LEF)
    fails("garbled.lef line 7", check_labels, gds, CASES / "garbled.lef")


# COUNTS
SCHEMATIC = CASES / "nand2_schematic.spice"
EXTRACTED = CASES / "nand2_extracted.spice"
SPLIT = CASES / "nand2_split.spice"
EXTRA = CASES / "nand2_extra_finger.spice"
NAND2 = "wilt_nand2_1"


def test_counts_read_both_forms():
    nodes = {"A", "B", "Y", "VDD", "VSS", "n1"}
    assert netlist_counts(SCHEMATIC, NAND2) == (8, nodes)
    assert netlist_counts(EXTRACTED, NAND2) == (8, nodes)
    assert check_counts(SCHEMATIC, EXTRACTED, NAND2)


@pytest.mark.parametrize("schematic, extracted, text", [
    (SCHEMATIC, SPLIT, "6 nodes in the schematic, 7 extracted"),
    (SPLIT, SCHEMATIC, "7 nodes in the schematic, 6 extracted"),
    (SCHEMATIC, EXTRA, "8 MOS devices in the schematic, 9 extracted"),
    (EXTRA, EXTRACTED, "9 MOS devices in the schematic, 8 extracted"),
], ids=["split_island", "split_island_schematic", "extra_finger", "extra_finger_schematic"])
def test_counts_unequal(schematic, extracted, text):
    fails(f"wilt_nand2_1: {text}", check_counts, schematic, extracted, NAND2)


@pytest.mark.parametrize("line", ["R0 n1 VSS 12.5", "this is not spice", ".param w=1u"])
def test_counts_unparsed_line(tmp_path, line):
    text = EXTRACTED.read_text().replace("Cw0 ", f"{line}\nCw0 ")
    path = tmp_path / "bad.spice"
    path.write_text(text)
    fails(f"bad.spice line 12: .*{re.escape(line)}", netlist_counts, path, NAND2)


def test_counts_other_subcircuit_call(tmp_path):
    path = tmp_path / "call.spice"
    path.write_text(EXTRACTED.read_text().replace("Cw0 ", "X9 A Y VDD VSS wilt_inv_1\nCw0 "))
    fails("X9 is wilt_inv_1, not a MOS device", netlist_counts, path, NAND2)


def test_counts_missing_subcircuit_or_file(tmp_path):
    fails("no .subckt wilt_nor2_1", netlist_counts, SCHEMATIC, "wilt_nor2_1")
    fails("not found", check_counts, SCHEMATIC, tmp_path / "absent.spice", NAND2)

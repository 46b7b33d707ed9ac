from pathlib import Path

import gdstk
import pytest

from wilt import catalogue, tech
from wilt.checks import CheckError, check_boundary, check_rails

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "checks"
CELLS = [cell.name for cell in catalogue.CELLS]
BUILD = "run `make` to build the library"

# SAMPLE SLICE
# Three columns with pins A and Y, drawn to match the sample LEF
SAMPLE = "wilt_sample"
SAMPLE_LEF = CASES / "wilt_sample.lef"
WIDTH, HEIGHT = 1.44, 3.78
BARS = {"A": (0.14, 1.525, 0.34, 2.255), "Y": (1.10, 1.525, 1.30, 2.255)}
RAIL_RECTS = {"VSS": (0.0, -0.22, WIDTH, 0.22), "VDD": (0.0, 3.56, WIDTH, 4.0)}
BOUNDARY = ((0.0, 0.0, WIDTH, HEIGHT), tech.PRBOUNDARY)


def sample_gds(path, boundaries=(BOUNDARY,)):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(SAMPLE)
    shapes = [(rect, pair) for rect in BARS.values() for pair in (tech.METAL2, tech.METAL2_PIN)]
    shapes += [(rect, pair) for rect in RAIL_RECTS.values() for pair in (tech.METAL1, tech.METAL1_PIN)]
    for (x0, y0, x1, y1), (layer, datatype) in shapes + list(boundaries):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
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


def built(relative):
    if not (ROOT / "build" / "gds").is_dir():
        pytest.fail(f"build/gds is missing; {BUILD}")
    path = ROOT / relative
    if not path.is_file():
        pytest.fail(f"{relative} is missing; {BUILD}")
    return path


@pytest.fixture
def gds(tmp_path):
    return sample_gds(tmp_path / f"{SAMPLE}.gds")


# BUILT CELLS
@pytest.mark.parametrize("cell", CELLS)
def test_built_boundary(cell):
    gds_path = built(f"build/gds/{cell}.gds")
    assert check_boundary(gds_path, ROOT / "cells" / "lef" / f"{cell}.lef")


@pytest.mark.parametrize("cell", CELLS)
def test_built_rails(cell):
    assert check_rails(ROOT / "cells" / "lef" / f"{cell}.lef")


# SAMPLE PASSES
def test_sample_passes(gds):
    assert check_boundary(gds, SAMPLE_LEF)
    assert check_rails(SAMPLE_LEF)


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


def test_rails_other_shape(tmp_path):
    lef = sample_lef(tmp_path / "ring.lef", ("    SHAPE ABUTMENT ;", "    SHAPE RING ;"))
    fails("PIN VDD has SHAPE RING, not ABUTMENT", check_rails, lef)


def test_rails_missing_pin(tmp_path):
    lef = sample_lef(tmp_path / "vss.lef", ("  PIN VSS\n", "  PIN GND\n"), ("  END VSS\n", "  END GND\n"))
    fails("wilt_sample: LEF has no PIN VSS", check_rails, lef)


def test_rails_missing_or_garbled_lef(tmp_path):
    fails("not found", check_rails, tmp_path / "absent.lef")
    fails("garbled.lef line 7", check_rails, CASES / "garbled.lef")
    lef = sample_lef(tmp_path / "rect.lef", ("RECT 0.000 3.560 1.440 4.000", "RECT 0.000 3.560 1.440"))
    fails("RECT reads", check_rails, lef)

import tomllib
from pathlib import Path

import pytest

from wilt.logic import compile_cell

CASES = tomllib.loads((Path(__file__).parent / "cases" / "sizing.toml").read_text())["case"]


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_sizing_case(case):
    cell = compile_cell(case["expression"], r=case["r"], taper=case.get("taper"))
    devices = {device.name: device for device in cell.devices}
    assert sorted(devices) == sorted(expected["name"] for expected in case["devices"])
    for expected in case["devices"]:
        device = devices[expected["name"]]
        assert device.units == pytest.approx(expected["units"], rel=1e-6), device.name
        assert device.fingers == expected["fingers"], device.name
        assert device.finger_width == pytest.approx(expected["finger_width"], abs=1e-9), device.name
        assert device.width == pytest.approx(expected["fingers"] * expected["finger_width"], abs=1e-9)


def test_drive():
    cell = compile_cell("!A", r=2.0, drive=2.0)
    assert [(device.units, device.fingers, device.finger_width) for device in cell.devices] == [
        (2.0, 2, 0.74), (4.0, 3, 0.985)]


def test_strapped():
    assert compile_cell("!A", r=2.0).strapped == []
    assert compile_cell("!(A & B)", r=2.0).strapped == ["n1"]
    assert compile_cell("!(A & B)", r=2.0, wn=0.4).strapped == []
    assert compile_cell("!(A1 & A2 | B1)", r=1.87).strapped == ["n1", "p1"]


# REFUSED SIZES
@pytest.mark.parametrize("value", [0.0, -2.0])
@pytest.mark.parametrize("name", ["r", "drive", "wn"])
def test_size_that_is_not_positive_is_refused(name, value):
    sizes = {"r": 2.0, "drive": 1.0, "wn": 0.74} | {name: value}
    with pytest.raises(ValueError, match="r, drive and wn must be positive"):
        compile_cell("!A", **sizes)


# FINGER LIMIT
def test_narrowest_finger():
    cell = compile_cell("!A", r=2.0, wn=0.15)
    assert cell.devices[0].finger_width == pytest.approx(0.15)
    with pytest.raises(ValueError, match="MN_A: finger of 0.145 um"):
        compile_cell("!A", r=2.0, wn=0.145)


def test_grid_rounds_half_up():
    # 1.245 um in the nMOS band is two fingers of 0.6225 um
    cell = compile_cell("!A", r=2.0, wn=1.245)
    assert (cell.devices[0].fingers, cell.devices[0].finger_width) == (2, 0.625)

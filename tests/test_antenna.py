from pathlib import Path

import pytest

from wilt import catalogue
from wilt.build import compile_entry
from wilt.checks import read_lef
from wilt.logic.stages import compile_stages

ROOT = Path(__file__).resolve().parents[1]
FLIPFLOP = catalogue.DFRBP
CELLS = [cell.name for cell in catalogue.CELLS] + [FLIPFLOP.name]
# drawn gate length, Gat_a
GATE = 0.13


@pytest.fixture(scope="module")
def out():
    # the views that make library wrote, which make check builds before pytest
    return ROOT / "build"


def lef(out, cell):
    return out / "views" / "lef" / f"{cell}.lef"


def antenna(path):
    """ANTENNAGATEAREA and ANTENNADIFFAREA of each pin, keyed by (pin, keyword)."""
    values, pin = {}, None
    for words in (line.split() for line in path.read_text().splitlines()):
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:1] in (["ANTENNAGATEAREA"], ["ANTENNADIFFAREA"]):
            values[pin, words[0]] = float(words[1])
    return values


# HAND CHECKS
def test_nand2_gate_area(out):
    devices = compile_entry(catalogue.entry("wilt_nand2_1")).devices
    area = sum(d.fingers * d.finger_width * GATE for d in devices if d.gate == "A")
    # 2 nMOS fingers of 0.74 um and 2 pMOS fingers of 0.685 um at 0.13 um
    assert area == pytest.approx(0.3705)
    path = lef(out, "wilt_nand2_1")
    assert f"    ANTENNAGATEAREA {area:.4f} ;" in path.read_text()
    assert antenna(path)["A", "ANTENNAGATEAREA"] == 0.3705


def test_inv_diffusion_area(out):
    # nMOS Y 0.34 um from gate to Activ edge at 0.74 um, pMOS Y 0.38 um between gates at 0.685 um
    assert antenna(lef(out, "wilt_inv_1"))["Y", "ANTENNADIFFAREA"] == pytest.approx(0.34 * 0.74 + 0.38 * 0.685)


def test_flipflop_gate_areas(out):
    devices = compile_stages(FLIPFLOP.name, FLIPFLOP.inputs, FLIPFLOP.outputs, FLIPFLOP.stages, FLIPFLOP.r,
                             FLIPFLOP.drive, catalogue.WN).devices
    values = antenna(lef(out, FLIPFLOP.name))
    # CLK enters at one nMOS finger of 0.74 um and two pMOS fingers of 0.685 um
    assert values["CLK", "ANTENNAGATEAREA"] == pytest.approx((0.74 + 2 * 0.685) * GATE, abs=5e-5)
    for pin in FLIPFLOP.inputs:
        area = sum(d.fingers * d.finger_width * GATE for d in devices if d.gate == pin)
        assert values[pin, "ANTENNAGATEAREA"] == pytest.approx(area, abs=5e-5), pin


@pytest.mark.parametrize("pin", FLIPFLOP.outputs)
def test_flipflop_diffusion_area(out, pin):
    # nMOS 0.34 um from gate to Activ edge at 0.74 um, pMOS 0.34 um at each outer end of two 0.685 um fingers
    assert antenna(lef(out, FLIPFLOP.name))[pin, "ANTENNADIFFAREA"] == \
        pytest.approx(0.34 * 0.74 + 2 * 0.34 * 0.685)


# EVERY CELL
def ports(cell):
    if cell == FLIPFLOP.name:
        return FLIPFLOP.inputs, FLIPFLOP.outputs
    return compile_entry(catalogue.entry(cell)).inputs, ("Y",)


@pytest.mark.parametrize("cell", CELLS)
def test_every_pin_has_area(out, cell):
    values = antenna(lef(out, cell))
    inputs, outputs = ports(cell)
    assert set(values) == ({(pin, "ANTENNAGATEAREA") for pin in inputs}
                           | {(pin, "ANTENNADIFFAREA") for pin in outputs})
    assert all(area > 0 for area in values.values())


# the project's LEF reader refuses unknown statements, ANTENNAMODEL among them until now
@pytest.mark.parametrize("cell", CELLS)
def test_reader_reads_written_lef(out, cell):
    assert [macro.name for macro in read_lef(lef(out, cell))] == [cell]

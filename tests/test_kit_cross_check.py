from pathlib import Path

import pytest

from liberty_tables import arc, attribute, group, groups, table
from wilt import tech
from wilt.characterise.arcs import arcs_of, input_states, when
from wilt.characterise.bench import Point, arc_figures, models_path, read_ports
from wilt.characterise.corners import read_corners
from wilt.characterise.library import Subject, arc_leakage, leakage_job, table_job

ROOT = Path(__file__).resolve().parents[1]
CELL = "sg13g2_nand2_1"
EXPRESSION = "!(A & B)"
# the kit's second slew and load index, so its table needs no interpolation
POINT = (1, 1)
# Our extraction and the kit's differ; these still catch a factor of two and,
# since rise and fall differ by about 28 % here, a swapped edge.
TIMING_TOLERANCE = 0.15
OTHER_TOLERANCE = 0.25


@pytest.fixture(scope="module")
def kit_liberty():
    path = (tech.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" /
            f"sg13g2_stdcell_{read_corners()[0].name}.lib")
    return path.read_text()


@pytest.fixture(scope="module")
def measured(tmp_path_factory, kit_liberty):
    """Our figures of the kit's extracted NAND2 at the kit's grid point, pins A and B."""
    corner = read_corners()[0]
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    ports = read_ports(netlist, CELL)
    models = models_path()
    folder = tmp_path_factory.mktemp("kit")
    inputs = ["A", "B"]
    leakage, _ = leakage_job(Subject(CELL, EXPRESSION, netlist, 0.0), ports, corner,
                              input_states(inputs), models, folder)
    index_1, index_2, _ = table(arc(kit_liberty, CELL, "A", "timing"), "cell_rise")
    slew, load = index_1[POINT[0]], index_2[POINT[1]]
    figures = {}
    for this in arcs_of(EXPRESSION):
        (state,) = this.states
        point = Point(CELL, str(netlist), ports, corner, this.pin, this.sense, state, slew, load,
                      POINT, 1.0, 1.0)
        values, _ = table_job([point], models, folder)
        figures[this.pin] = arc_figures(point, values[POINT], arc_leakage(leakage, inputs, state, this.pin))
    return figures, leakage, corner.vdd


def kit_value(liberty, pin, kind, name):
    _, _, rows = table(arc(liberty, CELL, pin, kind), name)
    return rows[POINT[0]][POINT[1]]


@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("name", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_delay_and_slew_near_the_kit(measured, kit_liberty, pin, name):
    ours = measured[0][pin][name] * 1e9
    kit = kit_value(kit_liberty, pin, "timing", name)
    assert ours == pytest.approx(kit, rel=TIMING_TOLERANCE), (pin, name, ours, kit)


@pytest.mark.parametrize("pin", ["A", "B"])
def test_energy_near_the_kit(measured, kit_liberty, pin):
    ours = (measured[0][pin]["rise_energy"] + measured[0][pin]["fall_energy"]) * 1e12
    kit = sum(kit_value(kit_liberty, pin, "internal_power", name) for name in ("rise_power", "fall_power"))
    assert ours == pytest.approx(kit, rel=OTHER_TOLERANCE), (pin, ours, kit)


@pytest.mark.parametrize("pin", ["A", "B"])
def test_capacitance_near_the_kit(measured, kit_liberty, pin):
    figures = measured[0][pin]
    ours = max(figures["input_rise_capacitance"], figures["input_fall_capacitance"]) * 1e12
    kit = float(attribute(group(group(kit_liberty, "cell", CELL), "pin", pin), "capacitance"))
    assert ours == pytest.approx(kit, rel=OTHER_TOLERANCE), (pin, ours, kit)


def test_leakage_near_the_kit_in_every_state(measured, kit_liberty):
    _, leakage, vdd = measured
    kit = {attribute(body, "when").replace("*", "&"): float(attribute(body, "value"))
           for _, body in groups(group(kit_liberty, "cell", CELL), "leakage_power")}
    assert len(kit) == 4
    for state, (supply, inputs) in leakage.items():
        ours = vdd * (supply + inputs) * 1e12
        assert ours == pytest.approx(kit[when(state)], rel=OTHER_TOLERANCE), (when(state), ours)

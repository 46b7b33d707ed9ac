import re
from dataclasses import replace

import pytest

from wilt import catalogue
from wilt.logic.stages import Stage, StageError, check_stages, compile_stages
from wilt.views.spice import write_stage_spice

ENTRY = catalogue.DFRBP


def compiled():
    return compile_stages(ENTRY.name, ENTRY.inputs, ENTRY.outputs, ENTRY.stages, ENTRY.r, ENTRY.drive,
                          catalogue.WN)


def schematic():
    return write_stage_spice(compiled())


def devices(text):
    """(name, drain, gate, source) of each finger line, read back from the text."""
    return re.findall(r"^X(\S+)_\d+ (\S+) (\S+) (\S+) (?:VDD|VSS) sg13_lv_[np]mos", text, flags=re.MULTILINE)


# FLIP-FLOP SCHEMATIC

def test_transistor_count():
    # inverters 2 each (clock_n, clock_p, master, q, q_n), NAND2 4 each (data, slave),
    # pass gates 2 each, clocked NAND2 6, clocked inverter 4
    names = {name for name, _, _, _ in devices(schematic())}
    assert len(names) == 5 * 2 + 2 * 4 + 2 * 2 + 6 + 4


def test_nets():
    text = schematic()
    nets = {net for _, drain, gate, source in devices(text) for net in (drain, gate, source)}
    assert nets == {"CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VSS",
                    "clk_n", "clk_p", "data_n", "master", "master_b", "slave", "slave_b",
                    "data_n1", "slave_n1", "master_hold_n1", "master_hold_n2", "master_hold_p3",
                    "slave_hold_n1", "slave_hold_p2"}
    assert re.search(r"^\.subckt wilt_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS$", text, flags=re.MULTILINE)


def test_clock_loads_one_gate_pair():
    gates = [gate for _, _, gate, _ in devices(schematic())]
    assert gates.count("CLK") == 3     # one nMOS finger and two pMOS fingers of clock_n


def test_d_enters_at_a_gate():
    for _, drain, gate, source in devices(schematic()):
        assert "D" not in (drain, source)


# CLOCK PHASES

CLOCKED = [stage.name for stage in ENTRY.stages if stage.kind != "static"]


@pytest.mark.parametrize("name", CLOCKED)
def test_clock_devices_take_opposite_phases(name):
    phases = {"clk_n", "clk_p"}
    devices = compiled().groups[name]
    nmos = [device.gate for device in devices if device.kind == "nmos" and device.gate in phases]
    pmos = [device.gate for device in devices if device.kind == "pmos" and device.gate in phases]
    assert len(nmos) == len(pmos) == 1
    assert {*nmos, *pmos} == phases


# REFUSALS

def stages_with(name, **changes):
    return tuple(replace(stage, **changes) if stage.name == name else stage for stage in ENTRY.stages)


@pytest.mark.parametrize("stages, message", [
    (stages_with("master", nets={"A": "mastr", "Y": "master_b"}),
     "net mastr, read by stage master, is not driven"),
    (ENTRY.stages + (Stage("extra", "static", "!A", {"A": "slave", "Y": "slave_b"}),),
     "net slave_b is driven by 2 stages"),
    (stages_with("master_hold", kind="static", clock=()),
     "net master is driven by 2 stages .* static master_hold would fight"),
    (tuple(stage for stage in ENTRY.stages if stage.name != "q_n"), "output Q_N is not driven"),
    (ENTRY.stages + (Stage("spare", "static", "!A", {"A": "slave", "Y": "spare"}),),
     "net spare drives nothing"),
    (stages_with("slave_hold", clock=()), "slave_hold: a clocked stage takes two clock nets"),
], ids=["undriven net", "two static drivers", "static against clocked", "undriven output",
        "net driving nothing", "clocked without clock"])
def test_bad_stage_list_is_refused(stages, message):
    with pytest.raises(StageError, match=message):
        check_stages(ENTRY.name, ENTRY.inputs, ENTRY.outputs, stages)

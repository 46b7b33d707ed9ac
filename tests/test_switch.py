import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from wilt import catalogue
from wilt.build import compile_entry
from wilt.logic import Device, compile_cell
from wilt.logic import switch
from wilt.logic.switch import SwitchError, check_switch_level

CASES = tomllib.loads((Path(__file__).parent / "cases" / "sizing.toml").read_text())["case"]


def device(name, gate, upper, lower):
    kind = "nmos" if name.startswith("MN") else "pmos"
    return Device(name, kind, gate, upper, lower, 1.0, 0.74, 1, 0.74)


def rewired(expression, links):
    """The compiled cell with its devices replaced by (name, gate, upper, lower) links."""
    cell = compile_cell(expression, r=2.0)
    return replace(cell, devices=[device(*link) for link in links])


NAND2 = [("MN_A", "A", "Y", "n1"), ("MN_B", "B", "n1", "VSS"),
         ("MP_A", "A", "Y", "VDD"), ("MP_B", "B", "Y", "VDD")]


# GOOD NETWORKS
@pytest.mark.parametrize("entry", catalogue.CELLS, ids=[entry.name for entry in catalogue.CELLS])
def test_catalogue(entry):
    cell = compile_entry(entry)
    assert check_switch_level(cell) == 2 ** len(cell.inputs)


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_sizing_case(case):
    cell = compile_cell(case["expression"], r=case["r"], taper=case.get("taper"))
    assert check_switch_level(cell) == 2 ** len(cell.inputs)


def test_folded_branches():
    # a NAND2 stack folded into two whole branches
    links = [("MN_A", "A", "Y", "n1"), ("MN_B", "B", "n1", "VSS"),
             ("MN_A", "A", "Y", "n2"), ("MN_B", "B", "n2", "VSS")] + NAND2[2:]
    assert check_switch_level(rewired("!(A & B)", links)) == 4


def test_main(capsys):
    assert switch.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"{entry.name}  {2 ** len(compile_entry(entry).inputs)} vectors  ok"
                     for entry in catalogue.CELLS]


# BAD NETWORKS
@pytest.mark.parametrize("expression, links, message", [
    ("!(A & B)", NAND2[:2] + [("MP_A", "A", "Y", "p1"), ("MP_B", "B", "p1", "VDD")],
     "'!(A & B)' at A=0 B=1: neither conducts"),
    ("!(D | A & (B | C))",
     [("MN_A", "A", "Y", "VSS"), ("MN_D", "D", "Y", "n1"),
      ("MN_B", "B", "n1", "VSS"), ("MN_C", "C", "n1", "VSS"),
      ("MP_A", "A", "Y", "p1"), ("MP_D", "D", "p1", "VDD"),
      ("MP_B", "B", "p1", "p2"), ("MP_C", "C", "p2", "VDD")],
     "at D=0 A=1 B=0 C=0: PDN conducts where the function is 1"),
    ("!(A & B)", NAND2[:3], "at A=1 B=0: neither conducts"),
    ("!(A & B)", NAND2 + [("MN_X", "B", "Y", "n1")], "at A=0 B=1: PDN and PUN both conduct"),
    ("!(A & B)", NAND2 + [("MN_E", "E", "Y", "n1")], "gate 'E' of MN_E is not a pin"),
    ("!(A & B)", NAND2 + [("MN_X", "A", "n1", "n9")], "net 'n9' of MN_X is dangling"),
    ("!(A & B)", NAND2 + [("MN_X", "A", "n7", "n8")], "net 'n7' of MN_X reaches neither VSS nor Y"),
    ("!(A & B)", NAND2 + [("MN_X", "A", "n1", "VDD")], "nmos MN_X touches VDD"),
], ids=["pull-up copies pull-down", "A and D swapped", "missing pMOS", "extra nMOS",
        "unknown pin", "dangling net", "floating net", "nMOS on VDD"])
def test_refused(expression, links, message):
    with pytest.raises(SwitchError) as error:
        check_switch_level(rewired(expression, links))
    assert message in str(error.value)


def test_expression_given():
    # the reference function comes from the text given, not from the cell
    cell = compile_cell("!(A & B)", r=2.0)
    with pytest.raises(SwitchError, match=r"'!\(A \| B\)' at A=0 B=1: PUN conducts where the function is 0"):
        check_switch_level(cell, "!(A | B)")


# VECTOR ORDER
# The same fault seen through both pin orders, first pin most significant
@pytest.mark.parametrize("expression, links, first", [
    ("!(A & B)", NAND2[:2] + [("MP_A", "A", "Y", "p1"), ("MP_B", "B", "p1", "VDD")], "A=0 B=1"),
    ("!(B & A)", [("MN_B", "B", "Y", "n1"), ("MN_A", "A", "n1", "VSS"),
                  ("MP_B", "B", "Y", "p1"), ("MP_A", "A", "p1", "VDD")], "B=0 A=1"),
])
def test_first_vector(expression, links, first):
    with pytest.raises(SwitchError, match=f"at {first}: neither conducts"):
        check_switch_level(rewired(expression, links))


# GARBLED TEXT
@pytest.mark.parametrize("expression, message", [
    ("!(A ^ B)", "unexpected character '^'"),
    ("__import__('os').system('true')", "'__import__' is not a pin name"),
    ("!(A & B).real", "'real' is not a pin name"),
    ("!(A & 1)", "'1' is not a pin name"),
    ("!(A & B) + 1", "'1' is not a pin name"),
    ("!(A & B); C", "unexpected character ';'"),
    ("!(A & ())", "not an AND/OR expression"),
    ("!(A)(B)", "not an AND/OR expression"),
    ("!(A B)", "not a Boolean expression"),
    ("!()", "has no pin"),
    ("!(A & B & C & D | E & F & G)", "7 pins, at most 6"),
])
def test_garbled(monkeypatch, expression, message):
    def refuse(*args):
        raise AssertionError("eval reached")
    monkeypatch.setattr(switch, "eval", refuse, raising=False)
    cell = compile_cell("!(A & B)", r=2.0)
    with pytest.raises(SwitchError) as error:
        check_switch_level(cell, expression)
    assert message in str(error.value)

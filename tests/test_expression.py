import itertools
import tomllib
from pathlib import Path

import pytest

from wilt import catalogue
from wilt.logic import ExpressionError, Leaf, Parallel, Series, compile_cell, dual, read_expression_file
from wilt.logic.expression import evaluate, parse
from wilt.logic.switch import function_of

CASES = Path(__file__).parent / "cases"
EXPRESSIONS = tomllib.loads((CASES / "sizing.toml").read_text())["case"]


# REFUSED FORMS
@pytest.mark.parametrize("text, term", [
    ("!(A ^ B)", "'^' at column 5"),
    ("^!(A & B)", "'^' at column 1"),
    ("!(a & B)", "'a'"),
    ("!(A & !B)", "'!B'"),
    ("!!A", "'!A'"),
    ("A & B", "'A & B'"),
    ("!A & B", "'!A & B'"),
    ("A", "'A'"),
    ("!(A & )", "between '&' and ')'"),
    ("!(A | | B)", "between '|' and '|'"),
    ("!()", "between '(' and ')'"),
    ("", "between the start and the end"),
    ("!(A & B", "'(A & B' is not closed"),
    ("!(A & B))", "')' at column 9"),
    ("!(A B)", "before 'B'"),
    ("!(A) B", "before 'B'"),
    ("!(A & B | A)", "pin 'A' used twice"),
    ("!(A & B & C & D & E)", "(A B C D E)"),
    ("!(A | B | C | D | E)", "(A B C D E)"),
    ("!(A & (B | C) & D & E & F)", "(A B D E F)"),
])
def test_refused(text, term):
    with pytest.raises(ExpressionError) as error:
        compile_cell(text, r=2.0)
    assert term in str(error.value)


def test_unknown_pin():
    with pytest.raises(ExpressionError, match="unknown pin 'C'"):
        compile_cell("!(A & C)", r=2.0, pins=["A", "B"])
    assert compile_cell("!(A & B)", r=2.0, pins=["A", "B"]).inputs == ["A", "B"]


def test_four_in_series_accepted():
    assert len(compile_cell("!(A & B & C & D)", r=2.0).nets) == 3
    assert len(compile_cell("!(A | B | C | D)", r=2.0).nets) == 3


def test_flattened():
    cell = compile_cell("!(((A & B)) & (C) | D)", r=2.0)
    assert cell.pdn == Parallel((Series((Leaf("A"), Leaf("B"), Leaf("C"))), Leaf("D")))


# CELL FILES
def test_file_read():
    assert read_expression_file(CASES / "expressions" / "central.expr") == [
        "!A", "!(A & B)", "!(A1 & A2 | B1)", "!(D | A & (B | C))"]


@pytest.mark.parametrize("name, message", [
    ("empty.expr", "holds no expression"),
    ("garbled.expr", "not UTF-8"),
    ("truncated.expr", "truncated.expr:2: empty term"),
])
def test_file_refused(name, message):
    with pytest.raises(ExpressionError, match=message):
        read_expression_file(CASES / "expressions" / name)


# STACK ORDER
@pytest.mark.parametrize("text, near_output, near_rail", [
    ("!(A1 & A2 | B1)", "MN_A1", "MN_A2"),
    ("!(A2 & A1 | B1)", "MN_A2", "MN_A1"),
])
def test_stack_order(text, near_output, near_rail):
    devices = {device.name: device for device in compile_cell(text, r=1.87).devices}
    assert (devices[near_output].upper, devices[near_output].lower) == ("Y", "n1")
    assert (devices[near_rail].upper, devices[near_rail].lower) == ("n1", "VSS")


def test_compound_nets():
    cell = compile_cell("!(D | A & (B | C))", r=2.0)
    links = [(device.name, device.upper, device.lower) for device in cell.devices]
    assert links == [
        ("MN_D", "Y", "VSS"), ("MN_A", "Y", "n1"), ("MN_B", "n1", "VSS"), ("MN_C", "n1", "VSS"),
        ("MP_D", "Y", "p1"), ("MP_A", "p1", "VDD"), ("MP_B", "p1", "p2"), ("MP_C", "p2", "VDD"),
    ]
    assert cell.inputs == ["D", "A", "B", "C"]
    assert cell.nets == ["n1", "p1", "p2"]


# DUALITY
@pytest.mark.parametrize("case", EXPRESSIONS, ids=[case["name"] for case in EXPRESSIONS])
def test_duality(case):
    cell = compile_cell(case["expression"], r=case["r"])
    assert dual(cell.pdn) == cell.pun
    assert dual(cell.pun) == cell.pdn


# TRUTH TABLES
# The switch-level check reads each expression with Python's own parser
CATALOGUE = sorted({entry.expression for entry in catalogue.CELLS}
                   | {stage.expression for entry in catalogue.STAGE_CELLS for stage in entry.stages
                      if stage.expression})


@pytest.mark.parametrize("expression", CATALOGUE)
def test_evaluate_matches_the_switch_level_function(expression):
    pins, reference = function_of(expression)
    term = parse(expression)
    for levels in itertools.product((False, True), repeat=len(pins)):
        values = dict(zip(pins, levels))
        assert evaluate(term, values) == reference(values), values

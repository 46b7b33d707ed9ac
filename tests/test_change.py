import re
from pathlib import Path

import pytest

from wilt.characterise.change import ChangeError, compare, location, main, read_library, search_step

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = [ROOT / "cells" / "lib" / f"{name}.lib"
             for name in ("wilt_typ_1p20V_25C", "wilt_slow_1p08V_125C")]

LIBRARY = """/* made by hand for the tests */
library (wilt_typ_1p20V_25C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.18");
    index_2 ("0.001, 0.05");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.18");
    index_2 ("0.02, 1.62");
  }
  cell (wilt_inv_1) {
    area : 7.2576;
    cell_leakage_power : 68.83;
    leakage_power () { value : 40.1; when : "!A"; }
    leakage_power () { value : 97.56; when : "A"; }
    pin (A) { direction : input; capacitance : 0.0038; max_transition : 0.18; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x2) { index_1 ("0.02, 0.18"); index_2 ("0.001, 0.05");
          values ("0.004, 0.25", "0.03, 0.31"); }
        fall_transition (delay_2x2) { index_1 ("0.02, 0.18"); index_2 ("0.001, 0.05");
          values ("0.011, 0.12", "0.021, 0.13"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (delay_2x2) { index_1 ("0.02, 0.18"); index_2 ("0.001, 0.05");
          values ("0.0031, 0.0032", "0.0033, 0.0034"); }
      }
    }
  }
  cell (wilt_dfrbp_1) {
    area : 119.75;
    pin (CLK) {
      direction : input;
      clock : true;
      min_pulse_width_high : 0.171;
      internal_power () { rise_power (scalar) { values ("0.0218"); } }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { index_1 ("0.02, 0.18"); index_2 ("0.02, 1.62");
          values ("-0.138, -0.087", "0.062, 0.3"); }
      }
    }
  }
}
"""
# the same slews at the slow corner's scale of 1.6
SLOW = (LIBRARY.replace("wilt_typ_1p20V_25C", "wilt_slow_1p08V_125C")
        .replace('"0.02, 0.18"', '"0.032, 0.288"').replace('"0.02, 1.62"', '"0.032, 2.592"'))

RISE = "wilt_inv_1/Y/A cell_rise combinational"
SETUP = "wilt_dfrbp_1/D/CLK rise_constraint setup_rising"


def edit(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def comparison(tmp_path, new, old=LIBRARY):
    return compare(read_library(written(tmp_path, "old.lib", old)),
                   read_library(written(tmp_path, "new.lib", new)))


def outside(tmp_path, new, old=LIBRARY):
    return [location(change.key, change.old) for change in comparison(tmp_path, new, old).outside]


# TOLERANCES

def test_equal_libraries_hold_no_change(tmp_path):
    found = comparison(tmp_path, LIBRARY)
    assert not found.outside
    assert all(change.absolute == 0 for change in found.changes)


@pytest.mark.parametrize("row, expected", [
    # 1 % of 250 ps is 2.5 ps
    ('"0.004, 0.2526"', [f"{RISE} (0.02, 0.05)"]),
    ('"0.004, 0.2524"', []),
    ('"0.004, 0.2474"', [f"{RISE} (0.02, 0.05)"]),
    ('"0.004, 0.2476"', []),
    # 1 % of 4 ps is below the 0.5 ps floor
    ('"0.00451, 0.25"', [f"{RISE} (0.02, 0.001)"]),
    ('"0.00449, 0.25"', []),
])
def test_delay_within_one_percent_or_half_a_picosecond(tmp_path, row, expected):
    assert outside(tmp_path, edit(LIBRARY, '"0.004, 0.25"', row)) == expected


def test_slew_takes_the_delay_tolerance(tmp_path):
    new = edit(LIBRARY, '"0.011, 0.12"', '"0.011, 0.1213"')
    assert outside(tmp_path, new) == ["wilt_inv_1/Y/A fall_transition combinational (0.02, 0.05)"]


def test_search_step_by_hand():
    # clock 0.18 ns and D 1.62 ns ramp over 0.3 and 2.7 ns, so reach is
    # 1.5 + 0.5 = 2 ns and the final step 4 ns / 784 = 5.102 ps
    assert search_step(0.18, 1.62, 1.0) == pytest.approx(4 / 784)


@pytest.mark.parametrize("row, expected", [
    # step 5.102 ps at clock 0.18 ns and D 1.62 ns
    ('"0.062, 0.3052"', [f"{SETUP} (0.18, 1.62)"]),
    ('"0.062, 0.3050"', []),
    ('"0.062, 0.2948"', [f"{SETUP} (0.18, 1.62)"]),
    # step 1.70 ps at clock 0.18 ns and D 0.02 ns, so 2 ps holds
    ('"0.0641, 0.3"', [f"{SETUP} (0.18, 0.02)"]),
    ('"0.0639, 0.3"', []),
])
def test_setup_within_one_search_step_or_two_picoseconds(tmp_path, row, expected):
    assert outside(tmp_path, edit(LIBRARY, '"0.062, 0.3"', row)) == expected


@pytest.mark.parametrize("library, width, past", [
    # typ: sharpest slew 0.02 ns ramps over 0.0333 ns, reach 0.5333 ns, step 1.36 ps, so 2 ps holds
    (LIBRARY, "0.1731", True),
    (LIBRARY, "0.1729", False),
    # slow: 0.032 ns ramps over 0.0533 ns, reach 0.0533 + 0.8 = 0.8533 ns, step 2.177 ps
    (SLOW, "0.1732", True),
    (SLOW, "0.1731", False),
])
def test_pulse_width_takes_the_step_of_the_sharpest_slews(tmp_path, library, width, past):
    new = edit(library, "min_pulse_width_high : 0.171;", f"min_pulse_width_high : {width};")
    assert outside(tmp_path, new, library) == (["wilt_dfrbp_1/CLK min_pulse_width_high"] if past else [])


@pytest.mark.parametrize("old, past, inside, expected", [
    ("capacitance : 0.0038;", "capacitance : 0.003839;", "capacitance : 0.003837;",
     "wilt_inv_1/A capacitance"),
    ("value : 40.1;", "value : 40.51;", "value : 40.49;", "wilt_inv_1 leakage_power when !A"),
    ("cell_leakage_power : 68.83;", "cell_leakage_power : 68.14;", "cell_leakage_power : 68.15;",
     "wilt_inv_1 cell_leakage_power"),
    ('"0.0031, 0.0032"', '"0.003132, 0.0032"', '"0.00313, 0.0032"',
     "wilt_inv_1/Y/A rise_power internal_power (0.02, 0.001)"),
    ('values ("0.0218")', 'values ("0.02158")', 'values ("0.0216")',
     "wilt_dfrbp_1/CLK rise_power internal_power"),
])
def test_capacitance_leakage_and_energy_within_one_percent(tmp_path, old, past, inside, expected):
    assert outside(tmp_path, edit(LIBRARY, old, past)) == [expected]
    assert outside(tmp_path, edit(LIBRARY, old, inside)) == []


# Each change below is the tolerance in six digits, which comes out a hair
# above it in floating point.
@pytest.mark.parametrize("old, exact, past, expected", [
    # 1 % of 250 ps, up and down
    ('"0.004, 0.25"', '"0.004, 0.2525"', '"0.004, 0.252501"', f"{RISE} (0.02, 0.05)"),
    ('"0.004, 0.25"', '"0.004, 0.2475"', '"0.004, 0.247499"', f"{RISE} (0.02, 0.05)"),
    # 1 % of 3.1 fJ
    ('"0.0031, 0.0032"', '"0.003131, 0.0032"', '"0.00313101, 0.0032"',
     "wilt_inv_1/Y/A rise_power internal_power (0.02, 0.001)"),
    # the 2 ps floor, above the step of 1.70 ps
    ('"0.062, 0.3"', '"0.064, 0.3"', '"0.064001, 0.3"', f"{SETUP} (0.18, 0.02)"),
], ids=["delay up", "delay down", "energy", "setup floor"])
def test_a_change_of_exactly_the_tolerance_holds_and_one_just_past_it_does_not(tmp_path, old, exact, past,
                                                                               expected):
    assert outside(tmp_path, edit(LIBRARY, old, exact)) == []
    assert outside(tmp_path, edit(LIBRARY, old, past)) == [expected]


@pytest.mark.parametrize("first, second, relative, absolute", [
    # +0.88 % and +2.2 ps beside -0.87 % and -2.7 ps
    ('"0.004, 0.2522"', '"0.03, 0.3073"', (0, 1), (1, 1)),
    # -0.88 % and -2.2 ps beside +0.87 % and +2.7 ps
    ('"0.004, 0.2478"', '"0.03, 0.3127"', (0, 1), (1, 1)),
    # -0.8 % and -2 ps beside +0.9 % and +2.8 ps
    ('"0.004, 0.248"', '"0.03, 0.3128"', (1, 1), (1, 1)),
    # -0.96 % and -2.4 ps beside +0.39 % and +1.2 ps
    ('"0.004, 0.2476"', '"0.03, 0.3112"', (0, 1), (0, 1)),
])
def test_largest_change_is_furthest_from_zero(tmp_path, first, second, relative, absolute):
    new = edit(edit(LIBRARY, '"0.004, 0.25"', first), '"0.03, 0.31"', second)
    found = comparison(tmp_path, new)
    assert not found.outside
    largest = {measure: found.largest("delay", lambda change: getattr(change, measure))
               for measure in ("relative", "absolute")}
    assert (largest["relative"].key.i, largest["relative"].key.j) == relative
    assert (largest["absolute"].key.i, largest["absolute"].key.j) == absolute


# REFUSED

STATE = 'leakage_power () { value : 97.56; when : "A"; }'


@pytest.mark.parametrize("old, new, message", [
    (LIBRARY, edit(LIBRARY, STATE, ""), r"wilt_inv_1 leakage_power when A is only in .*old\.lib"),
    (edit(LIBRARY, STATE, ""), LIBRARY, r"wilt_inv_1 leakage_power when A is only in .*new\.lib"),
    (LIBRARY, edit(LIBRARY, '"0.03, 0.31"', '"0.03, x"'), "cell_rise combinational: garbled numbers"),
    (LIBRARY, edit(LIBRARY, '"0.03, 0.31"', '"0.03"'), "cell_rise combinational: table cell_rise holds 3"),
    (LIBRARY, edit(LIBRARY, 'values ("0.0218")', 'values ("0.0218, 0.0219")'), "holds 2 values"),
    (LIBRARY, edit(LIBRARY, "clock : true;", "clock : true"), "unparsed attribute"),
    (LIBRARY, edit(LIBRARY, 'cell_rise (delay_2x2) { index_1 ("0.02, 0.18"); index_2 ("0.001, 0.05")',
                   'cell_rise (delay_2x2) { index_1 ("0.02, 0.18"); index_2 ("0.001, 0.06")'),
     r"index wilt_inv_1/Y/A cell_rise index_2 combinational changed from "
     r"\(0.001, 0.05\) to \(0.001, 0.06\)"),
    (LIBRARY, edit(LIBRARY, "area : 7.2576;", "area : 7.3;"),
     "area wilt_inv_1 area changed from 7.2576 to 7.3"),
    (LIBRARY, edit(LIBRARY, 'function : "!A";', 'function : "A";'), "setting .* changed from '!A' to 'A'"),
    (LIBRARY, edit(LIBRARY, "max_transition : 0.18;", "max_transition : 0.18; max_fanout : 4;"),
     "wilt_inv_1/A: unknown attribute max_fanout"),
    (LIBRARY, edit(LIBRARY, "fall_transition (delay_2x2)", "fall_slope (delay_2x2)"), "unknown table"),
    (LIBRARY, edit(LIBRARY, "setup_rising", "skew_rising"), "unknown timing_type skew_rising"),
    (LIBRARY, edit(LIBRARY, "rise_constraint (constraint_2x2)", "rise_constraint (delay_2x2)"),
     "template delay_2x2 does not run over related_pin_transition and constrained_pin_transition"),
    (LIBRARY, edit(LIBRARY, 'when : "A"', 'when : "!A"'), "leakage_power when !A appears twice"),
    (LIBRARY, edit(LIBRARY, 'time_unit : "1ns";', 'time_unit : "1ps";'), "time_unit is 1ps"),
    (LIBRARY, SLOW, "holds library wilt_typ_1p20V_25C but .* holds wilt_slow_1p08V_125C"),
])
def test_libraries_that_cannot_be_compared_are_refused(tmp_path, old, new, message):
    with pytest.raises(ChangeError, match=message):
        comparison(tmp_path, new, old)


def test_a_missing_library_is_refused(tmp_path):
    with pytest.raises(ChangeError, match="cannot read Liberty"):
        read_library(tmp_path / "none.lib")


# COMMAND AND REASONS

def run(tmp_path, new, reasons="", old=LIBRARY):
    report = tmp_path / "report.txt"
    code = main([str(written(tmp_path, "old.lib", old)), str(written(tmp_path, "new.lib", new)),
                 "--reasons", str(written(tmp_path, "reasons.toml", reasons)), "--report", str(report)])
    return code, report.read_text() if report.exists() else ""


def outside_rows(report):
    lines = report.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("outside tolerance "))
    return [re.split(r"\s{2,}", line) for line in lines[start + 1:] if line.strip()]


PAST = edit(LIBRARY, '"0.004, 0.25"', '"0.004, 0.2526"')
REASON = """[[reason]]
cell = "wilt_inv_*"
table = "cell_rise"
timing_type = "combinational"
index_1 = {index}
reason = "sharper time step on the sharpest edge"
"""


def test_an_outside_value_without_reason_fails(tmp_path, capsys):
    code, report = run(tmp_path, PAST)
    assert code == 1
    assert outside_rows(report) == [[f"{RISE} (0.02, 0.05)", "delay", "250 ps", "252.6 ps", "+2.6 ps",
                                     "+1.04 %", "2.5 ps", "no reason"]]
    assert ", 1 outside" in report
    assert "outside tolerance with no reason" in capsys.readouterr().err


@pytest.mark.parametrize("index", ["0.02", "[0.02, 1.62]"])
def test_a_matching_reason_explains_an_outside_value(tmp_path, index):
    code, report = run(tmp_path, PAST, REASON.format(index=index))
    assert code == 0
    assert outside_rows(report)[0][-1] == "sharper time step on the sharpest edge"


def test_a_reason_for_another_slew_leaves_the_value_unexplained(tmp_path, capsys):
    code, report = run(tmp_path, PAST, REASON.format(index="[0.18]"))
    assert code == 1
    assert "no reason" in report and "reason 1 (cell wilt_inv_*" in report
    assert "matches no value outside tolerance" in capsys.readouterr().err


def test_a_reason_that_matches_nothing_fails(tmp_path, capsys):
    code, report = run(tmp_path, LIBRARY, REASON.format(index="0.02"))
    assert code == 1
    assert "0 outside" in report
    assert "reason 1 (cell wilt_inv_*, table cell_rise, timing_type combinational, index_1 0.02)" in report
    assert "matches no value outside tolerance" in capsys.readouterr().err


@pytest.mark.parametrize("reasons, message", [
    ("[[reason]]\ncell = 'wilt_inv_1'\n", "reason 1 needs a reason string"),
    ("[[reason]]\ncell = 'wilt_inv_1'\nreason = 'x'\ncorner = 'slow'\n", "unknown fields corner"),
    ("[[reason]]\ncell = 'wilt_inv_1'\nreason = 'x'\nindex_1 = 'slowest'\n", "index_1 must be a number"),
    ("[[reason]\n", "is not TOML"),
    ("[[because]]\ncell = 'wilt_inv_1'\n", "unknown tables because"),
])
def test_garbled_reasons_are_refused(tmp_path, capsys, reasons, message):
    code, report = run(tmp_path, PAST, reasons)
    assert code == 2 and not report
    assert message in capsys.readouterr().err


def test_an_unreadable_pair_writes_no_report(tmp_path, capsys):
    code, report = run(tmp_path, edit(LIBRARY, "area : 7.2576;", "area : 7.3;"))
    assert code == 2 and not report
    assert "1 value cannot be compared" in capsys.readouterr().err


def test_libraries_come_in_pairs(tmp_path, capsys):
    assert main([str(written(tmp_path, "old.lib", LIBRARY)), "--reasons", "r.toml", "--report", "r.txt"]) == 2
    assert "libraries come in pairs" in capsys.readouterr().err


def test_committed_libraries_against_themselves(tmp_path):
    report = tmp_path / "report.txt"
    reasons = written(tmp_path, "reasons.toml", "")
    pairs = [argument for path in COMMITTED for argument in ("--pair", str(path), str(path))]
    assert main(pairs + ["--reasons", str(reasons), "--report", str(report)]) == 0
    text = report.read_text()
    for path in COMMITTED:
        assert f"{path.stem}, {path} against {path}, " in text
    assert text.count(" 0 outside") == 2
    assert "outside tolerance " not in text

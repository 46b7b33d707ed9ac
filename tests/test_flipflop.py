import shutil
import subprocess
from dataclasses import replace

import pytest

from wilt import catalogue, flipflop
from wilt.characterise.corners import Corner
from wilt.flipflop import CHECKS, Check, passed, run_bench, write_views

TYPICAL = Corner("tt_1.2V", "tt", 1.2, 25.0)
LOW = Check("low", "Q", "at", 0, 0, False)
HIGH = Check("high", "Q", "at", 0, 0, True)


# LEVEL LIMIT

@pytest.mark.parametrize("check, level, expected", [
    (LOW, 0.101 * 1.2, False), (LOW, 0.099 * 1.2, True),
    (HIGH, 0.899 * 1.2, False), (HIGH, 0.901 * 1.2, True),
])
def test_level_limit(check, level, expected):
    assert passed(check, level, 1.2) is expected


# SCHEMATIC BENCH

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return write_views(catalogue.DFRBP, tmp_path_factory.mktemp("flipflop"))[0]


@pytest.mark.parametrize("vdd", [1.2, 0.35])
def test_schematic_passes(schematic, tmp_path, vdd):
    corner = Corner(f"tt_{vdd}V", "tt", vdd, 25.0)
    _, rows = run_bench(catalogue.DFRBP.name, schematic, corner, tmp_path)
    assert [check.name for check, _, ok in rows if not ok] == []


def test_slave_without_reset_is_caught(tmp_path):
    # The slave loop loses its reset gate: reset with the clock low cannot reach Q.
    entry = catalogue.DFRBP
    stages = tuple(replace(stage, expression="!A", nets={"A": "slave", "Y": "slave_b"})
                   if stage.name == "slave" else stage for stage in entry.stages)
    netlist = write_views(replace(entry, stages=stages), tmp_path)[0]
    _, rows = run_bench(entry.name, netlist, TYPICAL, tmp_path / "run")
    assert "reset from 1 with clock low" in [check.name for check, _, ok in rows if not ok]


def test_missing_netlist_fails(tmp_path, capsys):
    assert flipflop.main(["1.2", "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_every_check_has_its_window_inside_the_run():
    for check in CHECKS:
        assert 0 <= check.start <= check.end < flipflop.STOP


# VERILOG MODEL

TESTBENCH = """\
module tb;
  reg clk = 0, d = 0, reset_b = 0;
  wire q, q_n;
  wilt_dfrbp_1 dut (clk, d, reset_b, q, q_n);
  initial begin
    #1 $display("%b%b", q, q_n);
    reset_b = 1; d = 1; #1 clk = 1; #1 $display("%b%b", q, q_n);
    d = 0; #1 $display("%b%b", q, q_n);
    clk = 0; #1 clk = 1; #1 $display("%b%b", q, q_n);
    d = 1; clk = 0; #1 clk = 1; #1 reset_b = 0; #1 $display("%b%b", q, q_n);
  end
endmodule
"""


def test_verilog_model(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    write_views(catalogue.DFRBP, tmp_path)
    (tmp_path / "tb.v").write_text(TESTBENCH)
    subprocess.run(["iverilog", "-o", str(tmp_path / "tb"), str(tmp_path / "tb.v"),
                    str(tmp_path / "wilt_dfrbp_1.v")], check=True)
    result = subprocess.run(["vvp", str(tmp_path / "tb")], capture_output=True, text=True, check=True)
    # reset, capture 1, hold against D, capture 0, asynchronous reset
    assert result.stdout.split() == ["01", "10", "10", "01", "01"]

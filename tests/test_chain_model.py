import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "structures" / "verilog" / "chain.v"
CELL = ROOT / "cells" / "verilog" / "wilt_dfrbp_1.v"
BENCH = ROOT / "tests" / "cases" / "structures" / "chain_testbench.v"


def simulate(model, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    program = folder / "chain.vvp"
    compiled = subprocess.run(["iverilog", "-o", str(program), str(model), str(CELL), str(BENCH)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True).stdout


def test_the_chain_model_shifts_the_pattern_through_sixteen_stages(tmp_path):
    assert "CHAIN PASS" in simulate(MODEL, tmp_path)


def test_a_chain_that_skips_a_stage_fails(tmp_path):
    skipped = tmp_path / "chain.v"
    text = MODEL.read_text()
    assert ".D(q7)" in text
    skipped.write_text(text.replace(".D(q7)", ".D(q6)"))
    assert "CHAIN FAIL" in simulate(skipped, tmp_path)

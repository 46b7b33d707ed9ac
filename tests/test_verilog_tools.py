import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wilt import catalogue
from wilt.views.verilog import write_flipflop_verilog, write_verilog

ROOT = Path(__file__).resolve().parents[1]
MODELS = sorted((ROOT / "cells" / "verilog").glob("*.v"))
# Icarus prints "sorry" for a construct it drops
REFUSED = re.compile(r"error|sorry", re.IGNORECASE)

INVERTER_TIMING = dict(library="made_up.lib", slew=0.1, load=0.01, delays={"A": (0.1, 0.2)})
FLIPFLOP_TIMING = dict(library="made_up.lib", slew=0.1, load=0.01,
                       clock={"Q": (0.3, 0.4), "Q_N": (0.35, 0.32)}, clear={"Q": 0.2, "Q_N": 0.3},
                       setup=(0.09, 0.06), hold=(-0.05, 0.04), recovery=0.08, removal=-0.06,
                       clock_high=0.17, clock_low=0.15, clear_low=0.1)


def readers(path, folder):
    return {"yosys -lib": ["yosys", "-q", "-p", f"read_verilog -lib {path}"],
            "yosys": ["yosys", "-q", "-p", f"read_verilog {path}"],
            "iverilog": ["iverilog", "-gspecify", "-o", str(folder / f"{path.stem}.vvp"), str(path)]}


def verdicts(path, folder):
    """Each reader's name and whether it took the model with no error."""
    found = {}
    for name, command in readers(path, folder).items():
        if shutil.which(command[0]) is None:
            pytest.fail(f"{command[0]} is not on PATH")
        result = subprocess.run(command, capture_output=True, text=True)
        output = result.stdout + result.stderr
        found[name] = (result.returncode == 0 and not REFUSED.search(output), output.strip())
    return found


def refusals(path, folder):
    return {name: output for name, (taken, output) in verdicts(path, folder).items() if not taken}


# COMMITTED MODELS

def test_models_are_committed():
    assert MODELS


@pytest.mark.parametrize("model", MODELS, ids=lambda path: path.stem)
def test_tools_read_the_committed_model(model, tmp_path):
    assert refusals(model, tmp_path) == {}


# MODELS FROM THE WRITER

def test_tools_read_freshly_written_models(tmp_path):
    inverter, flipflop = tmp_path / "wilt_inv_1.v", tmp_path / "wilt_dfrbp_1.v"
    inverter.write_text(write_verilog("wilt_inv_1", "!A", INVERTER_TIMING))
    entry = catalogue.DFRBP
    flipflop.write_text(write_flipflop_verilog(entry.name, *entry.inputs, entry.outputs, FLIPFLOP_TIMING))
    assert refusals(inverter, tmp_path) == {}
    assert refusals(flipflop, tmp_path) == {}


def test_a_garbled_path_is_refused(tmp_path):
    text = write_verilog("wilt_inv_1", "!A", INVERTER_TIMING)
    assert "(A => Y)" in text
    garbled = tmp_path / "wilt_inv_1.v"
    garbled.write_text(text.replace("(A => Y)", "(A =>)"))
    assert not any(taken for taken, _ in verdicts(garbled, tmp_path).values())

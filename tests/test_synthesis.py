import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "synthesis"
CELL_MODELS = sorted((ROOT / "cells" / "verilog").glob("*.v"))
# lines each bench prints
BENCH_LINES = {"counter": 1000, "lfsr": 1000, "adder": 65536}
TOOLS = ("yosys", "iverilog", "vvp")
# Yosys hangs with TERM unset and a TMPDIR as long as pytest's folders
YOSYS_TMPDIR = "/tmp"
# seconds a tool may run
TIMEOUT = 120


# RECIPE

def readme_script():
    """The Yosys script of the README's synthesis section, written for counter."""
    text = (ROOT / "README.md").read_text()
    section = re.search(r"^## Synthesis\n(.*?)(?=^## |\Z)", text, flags=re.MULTILINE | re.DOTALL)
    assert section, "README.md has no Synthesis section"
    blocks = re.findall(r"^```\n(.*?)^```", section.group(1), flags=re.MULTILINE | re.DOTALL)
    scripts = [block for block in blocks if "dfflibmap" in block]
    assert len(scripts) == 1, f"{len(scripts)} Yosys scripts in the README's Synthesis section"
    return scripts[0]


def script_for(design, mapped):
    script = readme_script()
    for name in ("counter_mapped.v", "counter.v", "-top counter"):
        assert name in script, f"the README's script lacks {name}"
    script = script.replace("counter_mapped.v", str(mapped))
    script = script.replace("counter.v", str(CASES / f"{design}.v"))
    return script.replace("-top counter", f"-top {design}")


def run(command, **options):
    done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, **options)
    assert done.returncode == 0, f"{command[0]} exited with {done.returncode}:\n{done.stdout}\n{done.stderr}"
    return done.stdout


def map_design(design, folder):
    mapped = folder / f"{design}_mapped.v"
    script = folder / f"{design}.ys"
    script.write_text(script_for(design, mapped))
    # the script names the Liberty from the project's root
    run(["yosys", "-q", "-s", str(script)], cwd=ROOT, env={**os.environ, "TMPDIR": YOSYS_TMPDIR})
    return mapped.read_text()


# SIMULATION

def simulate(design, sources, folder, name):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-o", str(image), str(CASES / f"{design}_bench.v"), *map(str, sources)])
    return trace(design, run(["vvp", "-n", str(image)]))


def trace(design, output):
    lines = output.splitlines()
    assert len(lines) == BENCH_LINES[design], f"{design} bench printed {len(lines)} lines"
    wrong = [line for line in lines if not re.fullmatch(r"[0-9]+( [01xz]+)+", line)]
    assert not wrong, f"{design} bench printed {wrong[0]!r}"
    return lines


def differences(expected, found):
    return sum(a != b for a, b in zip(expected, found))


# MUTANTS

def instances(netlist, cell):
    """(match, {pin: net}) of each instance of cell in a write_verilog netlist."""
    found = []
    for match in re.finditer(rf"^\s*{cell} (\S+) \((.*?)\);", netlist, flags=re.MULTILINE | re.DOTALL):
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", match.group(2)))
        found.append((match, pins))
    return found


def instance_text(cell, name, pins):
    return f"  {cell} {name} ({', '.join(f'.{pin}({net})' for pin, net in pins.items())});"


def nand_as_nor(netlist):
    """The first NAND2 drawn as an AOI21 with A2 tied high."""
    found = instances(netlist, "wilt_nand2_1")
    assert found, "no wilt_nand2_1 in the netlist"
    match, pins = found[0]
    assert set(pins) == {"A", "B", "Y"}, f"wilt_nand2_1 pins {sorted(pins)}"
    pins = {"A1": pins["A"], "A2": "1'b1", "B1": pins["B"], "Y": pins["Y"]}
    return netlist[:match.start()] + instance_text("wilt_aoi21_1", match.group(1), pins) + netlist[match.end():]


# pins of each cell whose swap changes its function
SWAPS = {"wilt_aoi21_1": ("A1", "B1"), "wilt_oaoi211_1": ("D", "B"), "wilt_dfrbp_1": ("D", "RESET_B")}


def swapped_pair(netlist):
    """The first instance of a cell in SWAPS with its pair of inputs swapped."""
    found = sorted((match.start(), cell, match, pins)
                   for cell in SWAPS for match, pins in instances(netlist, cell))
    assert found, f"none of {', '.join(SWAPS)} in the netlist"
    _, cell, match, pins = found[0]
    first, second = SWAPS[cell]
    pins[first], pins[second] = pins[second], pins[first]
    return netlist[:match.start()] + instance_text(cell, match.group(1), pins) + netlist[match.end():]


# CHECKS

@pytest.fixture(scope="module")
def tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not on PATH")
    if not CELL_MODELS:
        pytest.fail("no cell models in cells/verilog")


@pytest.fixture(scope="module")
def mapped(tools, tmp_path_factory):
    """design: (folder, mapped netlist, RTL trace), mapped and simulated once."""
    results = {}
    for design in BENCH_LINES:
        folder = tmp_path_factory.mktemp(design)
        netlist = map_design(design, folder)
        results[design] = folder, netlist, simulate(design, [CASES / f"{design}.v"], folder, "rtl")
    return results


def simulate_netlist(design, folder, netlist, name):
    path = folder / f"{name}.v"
    path.write_text(netlist)
    return simulate(design, [path, *CELL_MODELS], folder, name)


@pytest.mark.parametrize("design", list(BENCH_LINES))
def test_the_mapped_design_matches_its_rtl(mapped, design):
    folder, netlist, rtl = mapped[design]
    assert not re.search(r"\\\$|\$_", netlist), f"{design} keeps Yosys's internal cells"
    found = simulate_netlist(design, folder, netlist, "mapped")
    assert not any(re.search("[xz]", line) for line in rtl), f"{design} RTL bench holds x or z"
    assert differences(rtl, found) == 0


@pytest.mark.parametrize("mutate", [nand_as_nor, swapped_pair])
@pytest.mark.parametrize("design", list(BENCH_LINES))
def test_a_cell_swapped_for_another_fails_the_comparison(mapped, design, mutate):
    folder, netlist, rtl = mapped[design]
    mutant = mutate(netlist)
    assert mutant != netlist
    found = simulate_netlist(design, folder, mutant, mutate.__name__)
    assert differences(rtl, found) > 0

import importlib.util
import subprocess
import re
import shutil
from pathlib import Path

import pytest

from wilt import catalogue

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "cells" / "lef"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "flow" / "block" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


netlist = load("netlist")
antennas = load("antennas")


# NETLIST READER
# independent of the generator: instances, ports and connections from the text

def read_block(text):
    inputs = re.findall(r"^\s*input (\w+);", text, flags=re.MULTILINE)
    outputs = re.findall(r"^\s*output (\w+);", text, flags=re.MULTILINE)
    instances = []
    for cell, name, body in re.findall(r"^\s*(\w+) (u_\d+) \((.*)\);$", text, flags=re.MULTILINE):
        instances.append((cell, name, dict(re.findall(r"\.(\w+)\((\w+)\)", body))))
    return inputs, outputs, instances


SEQUENTIAL = {entry.name for entry in catalogue.STAGE_CELLS}


def directions():
    found = {}
    for entry in catalogue.CELLS + catalogue.STAGE_CELLS:
        cell = netlist.read_cell(entry.name, LEF)
        found[entry.name] = (set(cell.inputs), set(cell.outputs))
    return found


@pytest.fixture(scope="module", params=[1, 2], ids=["seed 1", "seed 2"])
def block(request, tmp_path_factory):
    path = tmp_path_factory.mktemp("block") / "block.v"
    assert netlist.main(["--seed", str(request.param), "--out", str(path)]) == 0
    return read_block(path.read_text())


# GENERATED NETLIST

def test_every_catalogue_cell_appears(block):
    _, _, instances = block
    assert {cell for cell, _, _ in instances} == {entry.name for entry in catalogue.CELLS} | SEQUENTIAL


def test_every_input_is_driven_once(block):
    inputs, _, instances = block
    pins = directions()
    drivers = {net: "port" for net in inputs}
    for cell, name, connections in instances:
        for pin, net in connections.items():
            if pin in pins[cell][1]:
                assert net not in drivers, f"{net} driven twice"
                drivers[net] = name
    for cell, name, connections in instances:
        assert set(connections) == pins[cell][0] | pins[cell][1], name
        for pin in pins[cell][0]:
            assert connections[pin] in drivers, f"{name}.{pin} on undriven {connections[pin]}"


def test_no_combinational_loop(block):
    inputs, _, instances = block
    pins = directions()
    driver = {net: name for cell, name, connections in instances
              for pin, net in connections.items() if pin in pins[cell][1]}
    # a flip-flop's output starts a path, so loops through one are allowed
    feeds = {name: {driver[connections[pin]] for pin in pins[cell][0]
                    if connections[pin] in driver and cell not in SEQUENTIAL}
             for cell, name, connections in instances}
    done, active = set(), set()

    def visit(name):
        assert name not in active, f"loop through {name}"
        if name in done:
            return
        active.add(name)
        for earlier in feeds[name]:
            visit(earlier)
        active.discard(name)
        done.add(name)

    for name in feeds:
        visit(name)


def test_fanout_at_most_four(block):
    _, _, instances = block
    pins = directions()
    loads = {}
    for cell, _, connections in instances:
        for pin in pins[cell][0]:
            loads[connections[pin]] = loads.get(connections[pin], 0) + 1
    assert max(loads.values()) <= 4
    assert max(loads.values()) == 4, "the limit is never reached, so this test would miss it"


def test_every_output_leaves_or_loads(block):
    _, outputs, instances = block
    pins = directions()
    loaded = {connections[pin] for cell, _, connections in instances for pin in pins[cell][0]}
    for cell, name, connections in instances:
        for pin in pins[cell][1]:
            assert connections[pin] in loaded or connections[pin] in outputs, f"{name}.{pin} floats"


def test_shift_register_with_feedback(block):
    inputs, _, instances = block
    flops = [(name, c) for cell, name, c in instances if cell in SEQUENTIAL]
    assert len(flops) == netlist.REGISTER
    assert {"clk", "reset_b"} <= set(inputs)
    assert all(c["CLK"] == "clk" and c["RESET_B"] == "reset_b" for _, c in flops)
    for (_, earlier), (_, later) in zip(flops, flops[1:]):
        assert later["D"] == earlier["Q"]
    gate = [c for cell, _, c in instances if c.get("Y") == flops[0][1]["D"]]
    assert len(gate) == 1 and {gate[0]["A"], gate[0]["B"]} == {flops[-1][1]["Q"], flops[-2][1]["Q"]}


# REFUSALS

def test_register_of_one_is_refused():
    cells = netlist.row_cells(LEF)
    nand = next(cell for cell in cells if cell.name == "wilt_nand2_1")
    flipflop = netlist.register_cells(LEF)[0]
    with pytest.raises(netlist.NetlistError, match="1 flip-flops"):
        netlist.shift_register(netlist.Block(1), {}, flipflop, nand, length=1)


def test_cell_without_lef_is_named(tmp_path, capsys):
    folder = tmp_path / "lef"
    shutil.copytree(LEF, folder)
    (folder / "wilt_aoi21_1.lef").unlink()
    assert netlist.main(["--lef", str(folder), "--out", str(tmp_path / "block.v")]) == 1
    assert "catalogue cell wilt_aoi21_1 has no LEF" in capsys.readouterr().err
    assert not (tmp_path / "block.v").exists()


def test_pin_without_direction_is_refused(tmp_path):
    text = (LEF / "wilt_inv_1.lef").read_text().replace("DIRECTION INPUT ;", "")
    (tmp_path / "wilt_inv_1.lef").write_text(text)
    with pytest.raises(netlist.NetlistError, match="wilt_inv_1 pin A has no INPUT or OUTPUT"):
        netlist.read_cell("wilt_inv_1", tmp_path)


# ANTENNA LISTING AGAINST PENDING

def listing(tmp_path, text):
    path = tmp_path / "antenna.txt"
    path.write_text(text)
    return path


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text("wilt:something   a signoff row\n" + text)
    return path


def test_no_violation_and_no_row_passes(tmp_path):
    assert antennas.main([str(listing(tmp_path, "violating nets: 0\n")), str(pending(tmp_path, ""))]) == 0


def test_one_violation_without_row_fails(tmp_path, capsys):
    path = listing(tmp_path, "violating nets: 1\nn_12_y\n")
    assert antennas.main([str(path), str(pending(tmp_path, ""))]) == 1
    assert "net n_12_y breaks an antenna rule" in capsys.readouterr().err


def test_violation_with_row_passes(tmp_path):
    path = listing(tmp_path, "violating nets: 1\nn_12_y\n")
    rows = pending(tmp_path, "block:antenna:n_12_y   long Metal3 trunk, no diode cell yet\n")
    assert antennas.main([str(path), str(rows)]) == 0


def test_row_without_violation_fails(tmp_path, capsys):
    rows = pending(tmp_path, "block:antenna:n_12_y   long Metal3 trunk\n")
    assert antennas.main([str(listing(tmp_path, "violating nets: 0\n")), str(rows)]) == 1
    assert "remove the row" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "violating nets: x\n", "violating nets: 2\nn_1_y\n",
                                  "violating nets: 2\nn_1_y\nn_1_y\n", "0 violations\n"],
                         ids=["empty", "garbled count", "short list", "repeated net", "other format"])
def test_garbled_listing_fails(tmp_path, text):
    with pytest.raises(antennas.AntennaError):
        antennas.read_listing(listing(tmp_path, text))


def test_missing_listing_fails(tmp_path):
    assert antennas.main([str(tmp_path / "antenna.txt"), str(pending(tmp_path, ""))]) == 1


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(antennas.AntennaError, match="gives no reason"):
        antennas.pending_nets(pending(tmp_path, "block:antenna:n_12_y\n"))


# ANTENNA LISTING FROM OPENROAD
# check_antennas is replaced by a stub that blames two nets, so the listing
# loop of route.tcl runs although the routed block has no violation.
STUB = """\
read_db {odb}
source {tcl}
rename check_antennas real_check_antennas
proc check_antennas {{args}} {{
  set named [lsearch -exact $args -net]
  if {{$named < 0}} {{ return 2 }}
  return [expr {{[lindex $args [expr {{$named + 1}}]] in {{n_12_y out_3}} ? 1 : 0}}]
}}
write_antenna_listing {listing} {report}
"""


def test_listing_names_each_violating_net(tmp_path):
    odb = ROOT / "build" / "block" / "routed.odb"
    assert odb.is_file(), "make block writes the routed database that this test reads"
    script = tmp_path / "stub.tcl"
    script.write_text(STUB.format(odb=odb, tcl=ROOT / "flow" / "block" / "antennas.tcl",
                                  listing=tmp_path / "antenna.txt", report=tmp_path / "antenna.rpt"))
    result = subprocess.run(["openroad", "-exit", "-no_init", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert sorted(antennas.read_listing(tmp_path / "antenna.txt")) == ["n_12_y", "out_3"]

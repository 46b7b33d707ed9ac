import re
from pathlib import Path

import pytest

from liberty_tables import arc, attribute, group, groups, table
from wilt import divider, ring_toggle
from wilt.characterise.corners import Corner
from wilt.flipflop import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "structures"
STRUCTURE = CASES / "ring_tap.spice"
COMMITTED = ROOT / "structures" / "spice" / "ring_central.spice"
WIRES = CASES / "ring_tap_wires.spice"
TYPICAL = Corner("tt_1.2V", "tt", 1.2, 25.0)
NETS = ("ring7", "ring8", "ring9", "ring10", "div1", "div2")


# WIRE CAPACITANCE

def test_a_nets_wire_capacitance_sums_every_capacitor_on_it():
    found = ring_toggle.wire_capacitances(WIRES, NETS)
    # couplings in both orders
    expected = {"ring7": 1.5e-15 + 2e-15 + 0.4e-15,
                "ring8": 0.4e-15 + 3.1e-15 + 0.6e-15,
                "ring9": 0.6e-15 + 4.2e-15 + 0.3e-15,
                "ring10": 0.3e-15 + 3.5e-15,
                "div1": 2.5e-15 + 0.7e-15,
                "div2": 2.2e-15}
    assert found == pytest.approx(expected, rel=1e-12)


def test_a_net_without_a_capacitor_is_refused_by_name():
    with pytest.raises(BenchError, match=rf"{re.escape(str(WIRES))}: no capacitor on ring11"):
        ring_toggle.wire_capacitances(WIRES, ["ring9", "ring11"])


@pytest.mark.parametrize("line", [
    "Cw12 ring7 VSS",
    "Cw12 ring7 VSS 2fF",
    "Cw12 ring7 VSS 1e-15 m=2",
    "Cw12 ring7 VSS -1e-15",
    "Cw12 ring7 VSS nan",
])
def test_a_garbled_capacitor_is_refused_with_its_line(tmp_path, line):
    path = tmp_path / "ring.spice"
    path.write_text(WIRES.read_text().replace(".ends", f"{line}\n.ends"))
    with pytest.raises(BenchError, match=rf"line 17: not a capacitor .*{re.escape(line)}"):
        ring_toggle.wire_capacitances(path, NETS)


def test_a_capacitor_continued_on_a_second_line_is_refused(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(WIRES.read_text().replace(".ends", "Cw12 ring7 VSS 1e-15\n+ m=2\n.ends"))
    with pytest.raises(BenchError, match="line 18: a capacitor continues"):
        ring_toggle.wire_capacitances(path, NETS)


def test_a_missing_extracted_ring_is_refused(tmp_path):
    with pytest.raises(BenchError, match="no extracted netlist at"):
        ring_toggle.wire_capacitances(tmp_path / "ring_central.spice", NETS)


# TAP CIRCUIT

def test_the_bench_takes_the_rings_instances_around_the_tap():
    circuit = ring_toggle.tap_circuit(ring_toggle.read_structure(STRUCTURE))
    assert [part.name for part in circuit.stages] == ["stage7", "stage8", "stage9"]
    assert [part.name for part in circuit.beside + circuit.after] == ["stage10", "stage11"]
    assert (circuit.divider.name, circuit.following.name) == ("divider1", "divider2")
    assert (circuit.source, circuit.tap, circuit.output, circuit.reset) == ("ring6", "ring9", "div1", "RESET_B")
    assert circuit.wires == NETS
    assert circuit.inverted


@pytest.mark.parametrize("old, new, message", [
    ("Xdivider2 div1", "Xdivider2 ring5", "Q div1 does not clock exactly one more divider stage"),
    ("div2_n RESET_B div2", "div2_n VSS div2", "divider1 and divider2 are reset from different nets"),
    ("Xstage8 VSS ring7 VDD", "Xstage8 VSS ring7 ring5", "stage8 .* not a gate with one input off the rails"),
    ("Xstage10 ring9 VDD", "Xstage10 ring9 EN", "inputs around the tap on EN, which nothing"),
])
def test_a_ring_that_is_not_wired_as_the_bench_expects_is_refused(tmp_path, old, new, message):
    path = tmp_path / "ring.spice"
    path.write_text(STRUCTURE.read_text().replace(old, new))
    with pytest.raises(BenchError, match=message):
        ring_toggle.tap_circuit(ring_toggle.read_structure(path))


# DECK

def case_deck(period=1e-9):
    circuit = ring_toggle.tap_circuit(ring_toggle.read_structure(STRUCTURE))
    # the cells' schematics have the extracted netlists' pins
    cells = {part.cell: ROOT / "cells" / "spice" / f"{part.cell}.spice" for part in circuit.parts}
    wires = ring_toggle.wire_capacitances(WIRES, circuit.wires)
    return ring_toggle.ring_deck(circuit, cells, wires, TYPICAL, period, "models"), wires


def test_the_deck_holds_the_driving_stages_the_tap_loads_and_the_next_divider():
    deck, _ = case_deck()
    instances = [line for line in deck.splitlines() if line.startswith("x")]
    assert instances == ["xstage7 ring6 VDD VSS ring7 VDD VSS wilt_aoi21_1",
                         "xstage8 VSS ring7 VDD VSS ring8 VDD VSS wilt_oaoi211_1",
                         "xstage9 ring8 ring9 VDD VSS wilt_inv_1",
                         "xstage10 ring9 VDD ring10 VDD VSS wilt_nand2_1",
                         "xstage11 ring10 VDD VSS ring11 VDD VSS wilt_aoi21_1",
                         "xdivider1 ring9 div1_n RESET_B div1 div1_n VDD VSS wilt_dfrbp_1",
                         "xdivider2 div1 div2_n RESET_B div2 div2_n VDD VSS wilt_dfrbp_1"]


def test_each_wired_net_carries_its_capacitance_to_ground():
    deck, wires = case_deck()
    capacitors = [line.split() for line in deck.splitlines() if line.startswith("c")]
    assert capacitors == [[f"c{net}", net, "0", repr(wires[net])] for net in NETS]


def test_q_is_sampled_at_the_taps_rising_edges_three_inversions_from_the_source():
    period = 1e-9
    deck, _ = case_deck(period)
    (source,) = re.findall(r"^vclock ring6 0 pwl\((.*)\)$", deck, flags=re.MULTILINE)
    numbers = [float(text) for text in source.split()]
    clock = list(zip(numbers[::2], numbers[1::2]))
    # high at rest, so the tap rests low and rises where the source falls
    assert clock[0] == (0.0, TYPICAL.vdd)
    falls = [start for (start, high), (_, low) in zip(clock, clock[1:]) if high > low]
    assert falls == pytest.approx([(2 + k) * period for k in range(ring_toggle.EDGES)])
    samples = re.findall(r"^meas tran sample(\d+) find v\(div1\) when v\(ring9\)=0\.6 rise=(\d+)$", deck,
                         flags=re.MULTILINE)
    assert [(int(k), int(edge)) for k, edge in samples] == [(k, k + 2) for k in range(divider.PERIODS)]
    assert f"meas tran tap_slew trig v(ring9) val=0.24 rise={ring_toggle.EDGES} " \
           f"targ v(ring9) val=0.96 rise={ring_toggle.EDGES}" in deck


# RUNS

def canned(values):
    return "".join(f"{name}            =  {value:e}\n" for name, value in values.items())


def test_a_tap_that_misses_an_edge_divides_nothing(monkeypatch, tmp_path):
    circuit = ring_toggle.tap_circuit(ring_toggle.read_structure(STRUCTURE))
    cells = {part.cell: ROOT / "cells" / "spice" / f"{part.cell}.spice" for part in circuit.parts}
    wires = ring_toggle.wire_capacitances(WIRES, circuit.wires)
    samples = {f"sample{k}": (1.2 if k % 2 == 0 else 0.0) for k in range(divider.PERIODS)}
    monkeypatch.setattr(ring_toggle, "run_deck", lambda deck, folder: canned(samples))
    assert ring_toggle.ring_run(circuit, cells, wires, TYPICAL, 1e-9, tmp_path) == (None, None)
    monkeypatch.setattr(ring_toggle, "run_deck",
                        lambda deck, folder: canned({**samples, "tap_last": 1e-8, "tap_slew": 5e-11}))
    found = ring_toggle.ring_run(circuit, cells, wires, TYPICAL, 1e-9, tmp_path)
    assert found == (list(samples.values()), 5e-11)


def test_the_ring_search_keeps_the_tap_edge_of_its_passing_end(monkeypatch):
    limit = 0.45e-9

    def ring_run(circuit, cells, wires, corner, period, workdir):
        samples = [1.2, 0.0] * (divider.PERIODS // 2) if period >= limit else [0.0] * divider.PERIODS
        return samples, period / 10

    monkeypatch.setattr(ring_toggle, "ring_run", ring_run)
    circuit = ring_toggle.tap_circuit(ring_toggle.read_structure(STRUCTURE))
    (passing, failing), slew = ring_toggle.ring_limit(circuit, None, None, TYPICAL, "unused", slow=4e-9)
    assert failing < limit <= passing
    assert slew == passing / 10


# COMMAND

def test_the_command_writes_a_table_that_reads_back_and_a_report(monkeypatch, tmp_path):
    def study(circuit, cells, wires, points, workdir, jobs):
        return {point: ((1e-9 * k, 0.99e-9 * k), 1e-10) for k, point in enumerate(points, 1)}

    monkeypatch.setattr(ring_toggle, "study", study)
    table, report = tmp_path / "limits.toml", tmp_path / "report.txt"
    status = ring_toggle.main(["--structure", str(STRUCTURE), "--extracted", str(WIRES),
                               "--cells", str(ROOT / "cells" / "spice"), "--table", str(table),
                               "--report", str(report)])
    assert status == 0
    assert table.read_text().startswith("# generated by python -m wilt.ring_toggle; do not edit\n")
    assert report.read_text().startswith("generated by python -m wilt.ring_toggle; do not edit\n")
    cell, lowest, limits = divider.read_toggle_table(table)
    points = [(process, vdd) for vdd in ring_toggle.SUPPLIES + (lowest,) for process in divider.PROCESSES]
    assert (cell, lowest) == divider.read_toggle_table()[:2]
    assert limits == {(process, round(vdd, 4)): 1e-9 * k for k, (process, vdd) in enumerate(points, 1)}
    assert len(limits) == 32


# SECOND METHOD
# The committed limit at tt and 1.2 V against a hand estimate from the typical
# Liberty, in ns and pF. The divider needs Q_N's clock-to-output plus D's setup
# within a period, and Q within a tenth of its rail at the next edge. Both
# benches sit above their estimates (13 % for the sharp edge), since the
# Liberty's setup allows a 10 % push-out of clock-to-output, so we compare the
# two benches' ratios to their estimates. A factor of two, or Q sampled at the
# tap's falling edge (half a period to settle), moves the ring's ratio far
# past the 10 % allowed. The reported tap edge must match the Liberty's own
# path through the three stages ahead of the tap, ten times slower than a 2 %
# edge.

LIBERTY = ROOT / "cells" / "lib" / "wilt_typ_1p20V_25C.lib"
REPORT = ROOT / "doc" / "reports" / "ring_toggle.txt"
FLIPFLOP = "wilt_dfrbp_1"


def interpolate(found, slew, load):
    """Bilinear in a Liberty table, straight on past its edges."""
    def place(axis, value):
        k = min(max(sum(1 for point in axis if point <= value) - 1, 0), len(axis) - 2)
        return k, (value - axis[k]) / (axis[k + 1] - axis[k])

    slews, loads, rows = found
    (i, u), (j, w) = place(slews, slew), place(loads, load)
    low, high = (row[j] + w * (row[j + 1] - row[j]) for row in (rows[i], rows[i + 1]))
    return low + u * (high - low)


def capacitance(liberty, cell, pin):
    return float(attribute(group(group(liberty, "cell", cell), "pin", pin), "capacitance"))


def flipflop_arc(liberty, pin, kind):
    body = group(group(liberty, "cell", FLIPFLOP), "pin", pin)
    (found,) = [inner for _, inner in groups(body, "timing") if attribute(inner, "timing_type") == kind]
    return found


def toggle_estimate(liberty, slew, load):
    """The later of Q_N's clock-to-output plus setup and Q's clock-to-output to 90 %, in ns."""
    d_load = capacitance(liberty, FLIPFLOP, "D")
    q_n, q = flipflop_arc(liberty, "Q_N", "rising_edge"), flipflop_arc(liberty, "Q", "rising_edge")
    setup = flipflop_arc(liberty, "D", "setup_rising")
    through = max(interpolate(table(q_n, f"cell_{edge}"), slew, d_load)
                  + interpolate(table(setup, f"{edge}_constraint"), slew,
                                interpolate(table(q_n, f"{edge}_transition"), slew, d_load))
                  for edge in ("rise", "fall"))
    # 50 to 90 % is two thirds of a 20 to 80 % ramp
    settle = max(interpolate(table(q, f"cell_{edge}"), slew, load)
                 + 2 / 3 * interpolate(table(q, f"{edge}_transition"), slew, load) for edge in ("rise", "fall"))
    return max(through, settle)


def tap_slew(liberty, period, wires):
    """The tap's rise time from the source's edge through the committed ring's
    aoi21, oaoi211 and inverter ahead of the tap, each at its pin and wire load."""
    def transition(cell, pin, name, slew, load):
        return interpolate(table(arc(liberty, cell, pin, "timing"), name), slew, load)

    circuit = ring_toggle.tap_circuit(ring_toggle.read_structure(COMMITTED))
    first, second, third = (stage.pins["Y"] for stage in circuit.stages)
    source = (ring_toggle.SLEW_HIGH - ring_toggle.SLEW_LOW) * divider.EDGE_SHARE * period
    rising = transition("wilt_aoi21_1", "A1", "rise_transition", source,
                        capacitance(liberty, "wilt_oaoi211_1", "A") + wires[first])
    falling = transition("wilt_oaoi211_1", "A", "fall_transition", rising,
                         capacitance(liberty, "wilt_inv_1", "A") + wires[second])
    tap = capacitance(liberty, FLIPFLOP, "CLK") + capacitance(liberty, "wilt_nand2_1", "A") + wires[third]
    return transition("wilt_inv_1", "A", "rise_transition", falling, tap)


def reported():
    """The tap's rise time at tt and 1.2 V in ns, and the wires in pF, from the committed report."""
    text = REPORT.read_text()
    (slew,) = re.findall(r"^\s+1\.2\s+tt\s+\S+\s+(\S+)\s", text, flags=re.MULTILINE)
    rows = re.findall(r"^(\w+)\s+([0-9.]+)$", text, flags=re.MULTILINE)
    wires = {net: float(value) * 1e-3 for net, value in rows}
    return float(slew), wires


def test_the_ring_limit_at_1p2_v_moves_from_the_sharp_one_as_the_liberty_predicts():
    liberty = LIBERTY.read_text()
    ring = divider.toggle_period("tt", 1.2, ring_toggle.TABLE) * 1e9
    sharp = divider.toggle_period("tt", 1.2) * 1e9
    slew, wires = reported()
    assert slew == pytest.approx(tap_slew(liberty, ring, wires), rel=0.2)
    load = capacitance(liberty, FLIPFLOP, "CLK") + wires["div1"]
    ring_over = ring / toggle_estimate(liberty, slew, load)
    sharp_over = sharp / toggle_estimate(liberty, (ring_toggle.SLEW_HIGH - ring_toggle.SLEW_LOW)
                                         * divider.EDGE_SHARE * sharp, 0.0)
    assert ring_over == pytest.approx(sharp_over, rel=0.1), (ring, sharp, ring_over, sharp_over)

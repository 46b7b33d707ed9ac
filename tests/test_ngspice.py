from pathlib import Path

import pytest

from wilt.characterise.bench import ARC_VALUES, Point, arc_deck, models_path, read_ports
from wilt.characterise.corners import Corner
from wilt.ngspice import Runs, Session, SimulationError, deck_parts, parse_times, parse_values, run_deck

ROOT = Path(__file__).resolve().parents[1]
INVERTER = ROOT / "build" / "extracted" / "wilt_inv_1.spice"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


def point(slew, load, index):
    return Point("wilt_inv_1", str(INVERTER), read_ports(INVERTER, "wilt_inv_1"), TYPICAL, "A",
                 "negative_unate", (), slew, load, index, 1.0, 1.0)


# DECK PARTS

DECK = """* title
vin A 0 pwl(0 0 1e-10 1.2)
vdd VDD 0 1.2
cload Y 0 0.004p
xdut A Y VDD VSS wilt_inv_1
.control
tran 1e-12 1e-9
.endc
.end
"""


def test_sources_and_loads_become_alters():
    circuit, alters, commands, _ = deck_parts(DECK)
    assert alters == ["alter @vin[pwl] = [ 0 0 1e-10 1.2 ]", "alter @cload[capacitance] = 0.004p"]
    assert commands == ["tran 1e-12 1e-9"]
    assert circuit[-2:] == [".end", ""] and ".control" not in circuit


def test_a_deck_without_control_is_refused():
    with pytest.raises(SimulationError, match="no .control block"):
        deck_parts(DECK.replace(".control\n", ""))


def test_a_deck_of_another_circuit_is_refused(tmp_path):
    with Session(arc_deck(point(0.02, 0.001, (0, 0)), models_path()), tmp_path) as session:
        other = arc_deck(point(0.02, 0.001, (0, 0)), models_path()).replace("vss VSS 0 0", "vss VSS 0 0.1")
        with pytest.raises(SimulationError, match="differs from the circuit .* 'vss VSS 0 "):
            session.run(other)


# SESSIONS

def test_a_session_gives_what_separate_runs_give(tmp_path):
    # the second point follows the first in the session, so a setting left over would show
    points = [point(0.02, 0.015, (0, 2)), point(1.62, 0.001, (4, 0))]
    with Runs(tmp_path / "session") as simulate:
        together = [parse_values(simulate(arc_deck(each, models_path())), ARC_VALUES) for each in points]
        assert simulate.count == 2
    for each, values in zip(points, together):
        alone = parse_values(run_deck(arc_deck(each, models_path()), tmp_path / "alone"), ARC_VALUES)
        for name in ("delay_up", "delay_down", "slew_up", "slew_down"):
            assert values[name] == pytest.approx(alone[name], rel=1e-6), name


def test_a_circuit_that_does_not_load_is_refused(tmp_path):
    deck = arc_deck(point(0.02, 0.001, (0, 0)), models_path()).replace(str(INVERTER), str(tmp_path / "no.spice"))
    with pytest.raises(SimulationError, match="could not load|Could not find include file"):
        Session(deck, tmp_path)


def test_a_stopped_session_is_an_error(tmp_path):
    with Session(arc_deck(point(0.02, 0.001, (0, 0)), models_path()), tmp_path) as session:
        session.process.kill()
        session.process.wait()
        with pytest.raises(SimulationError, match="stopped|has stopped"):
            session.run(arc_deck(point(0.02, 0.001, (0, 0)), models_path()))


# TRIG AND TARG TIMES

def test_times_are_read_in_trig_targ_order():
    output = "slew_up             =  1.745386e-11 targ=  1.522722e-10 trig=  1.348184e-10\n"
    assert parse_times(output, ["slew_up"]) == {"slew_up": (1.348184e-10, 1.522722e-10)}


@pytest.mark.parametrize("output, message", [
    ("", "0 trig and targ times for slew_up"),
    ("slew_up = 1e-11\n", "0 trig and targ times"),
    ("slew_up = 1e-11 targ= 2e-10 trig= 1e-10\nslew_up = 1e-11 targ= 2e-10 trig= 1e-10\n", "2 trig and targ"),
    ("slew_up = 1e-11 targ= nonsense trig= 1e-10\n", "garbled times for slew_up"),
])
def test_missing_or_garbled_times_are_refused(output, message):
    with pytest.raises(SimulationError, match=message):
        parse_times(output, ["slew_up"])

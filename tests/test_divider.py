import re
from pathlib import Path

import pytest

from liberty_tables import attribute, group, groups, table
from wilt import divider
from wilt.characterise.corners import Corner
from wilt.flipflop import BenchError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "wilt_dfrbp_1.spice"
TYPICAL = Corner("tt_1.2V", "tt", 1.2, 25.0)
VDD = TYPICAL.vdd
EPSILON = 1e-4


# SAMPLES

@pytest.mark.parametrize("levels, divides", [
    ([VDD, 0.0, VDD, 0.0], True),
    ([(1 - divider.LEVEL_SHARE) * VDD + EPSILON, divider.LEVEL_SHARE * VDD - EPSILON], True),
    ([(1 - divider.LEVEL_SHARE) * VDD - EPSILON, 0.0], False),
    ([VDD, divider.LEVEL_SHARE * VDD + EPSILON], False),
    ([0.0, VDD, 0.0, VDD], False),
    ([VDD, VDD, 0.0, VDD], False),
])
def test_q_must_toggle_at_every_edge_within_a_tenth_of_its_rails(levels, divides):
    assert divider.samples_divide(levels, VDD) is divides


def test_the_divider_feeds_q_n_back_to_d():
    ports = ("CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VSS")
    deck = divider.divider_deck("cell", "cell.spice", ports, TYPICAL, 2e-9, "models")
    assert re.search(r"^xdut CLK QN RESET_B Q QN VDD VSS cell$", deck, flags=re.MULTILINE)
    assert deck.count("meas tran sample") == divider.PERIODS


# SEARCHES

def test_a_divider_that_fails_even_slowly_has_no_limit(monkeypatch):
    monkeypatch.setattr(divider, "divides", lambda cell, netlist, corner, period, workdir: False)
    assert divider.toggle_limit("cell", "cell.spice", TYPICAL, "unused", slow=1e-9) is None


def test_a_divider_that_divides_even_fast_is_refused(monkeypatch):
    monkeypatch.setattr(divider, "divides", lambda cell, netlist, corner, period, workdir: True)
    with pytest.raises(BenchError, match="still divides"):
        divider.toggle_limit("cell", "cell.spice", TYPICAL, "unused", slow=1e-9)


def test_the_toggle_search_keeps_the_passing_end(monkeypatch):
    limit = 0.3e-9
    monkeypatch.setattr(divider, "divides", lambda cell, netlist, corner, period, workdir: period >= limit)
    passing, failing = divider.toggle_limit("cell", "cell.spice", TYPICAL, "unused", slow=2e-9)
    assert failing < limit <= passing
    assert passing / failing == pytest.approx(divider.SPAN ** (1 / 2 ** divider.TOGGLE_STEPS))


@pytest.mark.parametrize("at, message", [(0.05, "still works"), (0.9, "does not work")])
def test_a_lowest_supply_outside_the_search_is_refused(monkeypatch, at, message):
    monkeypatch.setattr(divider, "works", lambda cell, netlist, corner, workdir: corner.vdd >= at)
    with pytest.raises(BenchError, match=message):
        divider.lowest_supply("cell", "cell.spice", "tt", "unused")


def test_a_missing_netlist_stops_the_divider(tmp_path):
    with pytest.raises(Exception, match="no extracted netlist"):
        divider.divides("wilt_dfrbp_1", tmp_path / "missing.spice", TYPICAL, 2e-9, tmp_path)


# SECOND METHODS
# The toggle limit at 1.2 V and tt, from the divider, against a hand estimate
# from the characterised typical Liberty: the clock period must hold Q_N's
# clock-to-output delay plus the setup of D, and each clock phase its least
# pulse width.

def liberty_middle_of_edge(text, cell):
    body = group(text, "cell", cell)
    pin_q_n = group(body, "pin", "Q_N")
    (edge,) = [inner for _, inner in groups(pin_q_n, "timing") if attribute(inner, "timing_type") == "rising_edge"]
    delays = [table(edge, name)[2][0][1] for name in ("cell_rise", "cell_fall")]
    pin_d = group(body, "pin", "D")
    (setup,) = [inner for _, inner in groups(pin_d, "timing") if attribute(inner, "timing_type") == "setup_rising"]
    setups = [table(setup, name)[2][0][0] for name in ("rise_constraint", "fall_constraint")]
    pin_clock = group(body, "pin", "CLK")
    pulses = [float(attribute(pin_clock, name)) for name in ("min_pulse_width_high", "min_pulse_width_low")]
    return max(delays) + max(setups), 2 * max(pulses)


def test_toggle_limit_at_1p2_v_is_near_the_hand_estimate(tmp_path):
    liberty = (ROOT / "cells" / "lib" / "wilt_typ_1p20V_25C.lib").read_text()
    through, phases = liberty_middle_of_edge(liberty, "wilt_dfrbp_1")
    estimate = max(through, phases) * 1e-9
    found = divider.toggle_limit("wilt_dfrbp_1", NETLIST, TYPICAL, tmp_path)
    assert found is not None
    passing, _ = found
    assert estimate / 2 < passing < 2 * estimate, (passing, estimate)


# The lowest working supply at tt from the study (function bench and divider
# together) against the divider alone, bisected the same way. The divider
# alone may work a little lower, since it holds nothing for 100 periods.

def committed_lowest(process):
    report = (ROOT / "doc" / "reports" / "flipflop_study.txt").read_text()
    (found,) = re.findall(rf"^{process}\s+([0-9.]+)$", report, flags=re.MULTILINE)
    return float(found)


def test_lowest_supply_at_tt_is_near_the_divider_alone(tmp_path):
    study = committed_lowest("tt")
    low, high = divider.LOWEST_RANGE
    step = (high - low) / 2 ** divider.LOWEST_STEPS

    def divides_at(vdd):
        corner = Corner(f"tt_{vdd:g}V", "tt", vdd, 25.0)
        return divider.divides("wilt_dfrbp_1", NETLIST, corner,
                               divider.SLOWER * divider.period_at(corner, tmp_path / "scale"), tmp_path)

    assert divides_at(high) and not divides_at(low)
    for _ in range(divider.LOWEST_STEPS):
        middle = (low + high) / 2
        if divides_at(middle):
            high = middle
        else:
            low = middle
    # the report prints four decimals
    assert high <= study + 5e-5
    assert study - high <= 4 * step, (study, high)

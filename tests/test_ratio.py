import re

import pytest

from wilt.ngspice import SimulationError, parse_values, run_deck
from wilt.ratio import BENCH, RatioError, measure_currents, measure_ratio

NAMES = ("idn_per_um", "idp_per_um")

CHARGE_DECK = """\
* sg13_lv_pmos charging a capacitor from 0 V
.param w={width}u
.param l={length}u
.temp 25

* MODELS
.lib cornerMOSlv.lib mos_tt

* PMOS AND LOAD
vsp sp 0 {vdd!r}
xp out 0 sp sp sg13_lv_pmos w={{w}} l={{l}} ng=1
cout out 0 {load!r}
.ic v(out)=0

* TRANSIENT
.control
set num_threads=1
tran {step!r} {stop!r}
meas tran t_charge when v(out)={swing!r}
.endc
.end
"""


def bench_param_um(name):
    match = re.search(rf"^\.param {name}=([0-9.]+)u$", BENCH.read_text(), flags=re.MULTILINE)
    assert match, f"bench has no .param {name} in um"
    return float(match.group(1))


# RATIO AT THE NOMINAL SUPPLY

def test_ratio_at_nominal_supply(tmp_path, monkeypatch):
    # The run must set its own kit, whatever the shell says.
    monkeypatch.setenv("PDK", "nokit")
    r = measure_ratio(1.2, workdir=tmp_path)
    assert 1.7 <= r <= 2.1, f"r = {r:.3f} at 1.2 V"


# HAND CHECK

def test_pmos_current_matches_capacitor_charge(tmp_path):
    # The capacitor charges by 1 % of vdd, so Vds stays within 1 % of the bench's.
    vdd = 1.2
    load = 1e-9
    swing = 0.01 * vdd
    width = bench_param_um("w")
    _, idp = measure_currents(vdd, workdir=tmp_path)
    expected = load * swing / (idp * width)
    deck = CHARGE_DECK.format(width=width, length=bench_param_um("l"), vdd=vdd, load=load,
                              swing=swing, step=expected / 500, stop=4 * expected)
    output = run_deck(deck, tmp_path / "charge")
    charge_time = parse_values(output, ("t_charge",))["t_charge"]
    charge_current = load * swing / charge_time / width
    assert charge_current == pytest.approx(idp, rel=0.02), (charge_current, idp)


# REFUSALS

@pytest.mark.parametrize("value", ["2.1169#6e-04", "nan", "", "2.116956e-04 A"])
def test_garbled_value_is_refused(value):
    output = f"idn_per_um = 4.011361e-04\nidp_per_um = {value}\n"
    with pytest.raises(SimulationError, match="garbled value for idp_per_um"):
        parse_values(output, NAMES)


def test_missing_value_is_refused():
    output = "idn_per_um = 4.011361e-04\nNote: Simulation executed from .control section\n"
    with pytest.raises(SimulationError, match="no value for idp_per_um"):
        parse_values(output, NAMES)


def test_repeated_value_is_refused():
    output = "idn_per_um = 4.011361e-04\nidn_per_um = 4.011361e-04\nidp_per_um = 2.116956e-04\n"
    with pytest.raises(SimulationError, match="2 values for idn_per_um"):
        parse_values(output, NAMES)


def test_failed_run_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="ngspice exited with status 1.*nokit.lib"):
        run_deck("* missing include\n.include nokit.lib\n.end\n", tmp_path)


def test_run_without_value_is_refused(tmp_path):
    deck = "* no print\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint idn_per_um\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="no value for idn_per_um.*not available"):
        parse_values(run_deck(deck, tmp_path), NAMES)


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(RatioError, match="unknown corner 'nokit'"):
        measure_ratio(1.2, corner="nokit", workdir=tmp_path)


# CATALOGUE RATIO

def test_catalogue_ratio_is_the_measured_one(tmp_path):
    from wilt.catalogue import RATIO_1P2V, WN
    r = measure_ratio(1.2, workdir=tmp_path, width=WN)
    assert round(r, 2) == RATIO_1P2V, f"r = {r:.4f} at Wn = {WN} um"

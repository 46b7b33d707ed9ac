import re
import sys
from pathlib import Path

import pytest

from wilt import divider
from wilt.flipflop import BenchError
from wilt.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
# the study imports the bench as the script beside it
sys.path.insert(0, str(ROOT / "benches"))

import chain  # noqa: E402
import chain_study  # noqa: E402

VDD = 1.2
EPSILON = 1e-4
LIMIT_PCT = chain.LEVEL_SHARE * 100
# Neither 1 nor a power of ten, so that a time divided by the period where it
# should be multiplied shows. Times are compared in periods, since
# pytest.approx takes anything within 1e-12 of a value.
PERIOD = 0.73e-9


# JUDGING

@pytest.mark.parametrize("level, bit, within", [
    ((1 - chain.LEVEL_SHARE) * VDD + EPSILON, 1, True),
    ((1 - chain.LEVEL_SHARE) * VDD - EPSILON, 1, False),
    (chain.LEVEL_SHARE * VDD - EPSILON, 0, True),
    (chain.LEVEL_SHARE * VDD + EPSILON, 0, False),
    (-EPSILON, 0, True),
    (VDD + EPSILON, 1, True),
])
def test_a_sample_must_lie_within_a_tenth_of_its_rail(level, bit, within):
    wrong, worst = chain.judge([level], [bit], VDD)
    assert wrong == 0
    assert (worst <= LIMIT_PCT) is within


def test_a_wrong_bit_is_counted_and_lies_far_from_its_rail():
    bits = chain.expected_bits(chain.PATTERN)
    levels = [bit * VDD for bit in bits]
    levels[20] = VDD - levels[20]
    assert chain.judge(levels, bits, VDD) == (1, 100.0)


def test_half_the_supply_is_a_wrong_bit_either_way():
    assert chain.judge([VDD / 2, VDD / 2], [0, 1], VDD)[0] == 2


@pytest.mark.parametrize("levels", [[0.03, 1.15, 0.0], [0.0, 1.15, 0.03]])
def test_the_worst_level_is_the_largest_distance_in_either_order(levels):
    assert chain.judge(levels, [0, 1, 0], VDD)[1] == pytest.approx(0.05 / VDD * 100)


def test_samples_and_bits_must_pair():
    with pytest.raises(BenchError):
        chain.judge([0.0, 0.0], [0, 0, 0], VDD)


# PATTERN AND SEQUENCE

@pytest.mark.parametrize("pattern", [
    (0,) * 8 + (1,) * 8,
    (1,) * 8 + (0,) * 8,
    (1,) * 16,
    (1, 0) * 7,
    (1, 0, 2) + (1, 0) * 7,
])
def test_a_pattern_without_both_transitions_or_too_short_is_refused(pattern):
    with pytest.raises(BenchError):
        chain.check_pattern(pattern)


def test_the_bench_pattern_is_accepted():
    assert chain.check_pattern(chain.PATTERN) == chain.PATTERN


def test_reset_zeros_come_out_before_the_pattern():
    bits = chain.expected_bits(chain.PATTERN)
    assert bits[:chain.STAGES] == (0,) * chain.STAGES
    assert bits[chain.STAGES:] == chain.PATTERN


def test_d_changes_half_a_period_from_the_rising_edges_and_q_is_sampled_before_them():
    clock, data, reset = chain.waveforms(chain.PATTERN, PERIOD, VDD)
    rises = [time / PERIOD for (time, volt), (_, after) in zip(clock, clock[1:]) if volt == 0 and after == VDD]
    assert rises == pytest.approx(list(range(1, len(chain.expected_bits(chain.PATTERN)))))
    changes = [time / PERIOD for (time, volt), (_, after) in zip(data, data[1:]) if volt != after]
    assert changes and all(time % 1 == pytest.approx(0.5) for time in changes)
    assert reset[-1][0] / PERIOD == pytest.approx(0.5 + chain.EDGE_SHARE)
    assert reset[-1][1] == VDD
    samples = chain.sample_times(chain.PATTERN)
    assert len(samples) == len(rises) + 1
    assert all(0 < rise - sample < 0.1 for rise, sample in zip(rises + [rises[-1] + 1], samples))


def test_every_edge_takes_its_share_of_the_period():
    for wave in chain.waveforms(chain.PATTERN, PERIOD, VDD):
        ramps = [(after - time) / PERIOD for (time, volt), (after, level) in zip(wave, wave[1:]) if volt != level]
        assert ramps == pytest.approx([chain.EDGE_SHARE] * len(ramps))
        assert all(time < after for (time, _), (after, _) in zip(wave, wave[1:]))


def test_the_deck_samples_and_stops_in_periods_of_its_clock():
    ports = ("CLK", "D", "RESET_B", "Q", "VDD", "VSS")
    deck = chain.deck("h", "n", ports, "tt", VDD, PERIOD)
    samples = [float(time) / PERIOD for time in re.findall(r"^meas tran sample\d+ find v\(Q\) at=(\S+)$", deck,
                                                            flags=re.MULTILINE)]
    assert samples == pytest.approx(chain.sample_times(chain.PATTERN))
    found = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, flags=re.MULTILINE)
    assert found
    step, stop, largest = (float(value) / PERIOD for value in found.groups())
    assert step == largest == pytest.approx(1 / chain.STEPS_PER_PERIOD)
    assert stop == pytest.approx(len(chain.expected_bits(chain.PATTERN)))
    clock, data, reset = chain.waveforms(chain.PATTERN, PERIOD, VDD)
    for name, wave in [("vclk CLK", clock), ("vd D", data), ("vreset RESET_B", reset)]:
        assert f"{name} 0 {chain.pwl(wave)}" in deck.splitlines()


def test_the_deck_includes_both_files_and_runs_one_thread():
    ports = ("CLK", "D", "RESET_B", "Q", "VDD", "VSS")
    deck = chain.deck("header.spice", "chain.spice", ports, "tt", VDD, 1e-9)
    assert re.search(r"^\.include header\.spice$", deck, flags=re.MULTILINE)
    assert re.search(r"^\.include chain\.spice$", deck, flags=re.MULTILINE)
    assert "set num_threads=1" in deck
    assert deck.count("meas tran sample") == len(chain.expected_bits(chain.PATTERN))


# TOLERANCES AND TOGGLE LIMIT

def test_low_supplies_get_tight_tolerances_and_1_2_v_ngspice_s_own():
    ports = ("CLK", "D", "RESET_B", "Q", "VDD", "VSS")
    assert re.search(r"^option method=trap$", chain.deck("h", "n", ports, "tt", 1.2, 1e-9), flags=re.MULTILINE)
    low = chain.deck("h", "n", ports, "tt", 0.212, 1e-5)
    found = re.search(r"^option method=trap abstol=(\S+) chgtol=(\S+)$", low, flags=re.MULTILINE)
    assert found and float(found.group(2)) == pytest.approx(chain.CHARGE_PER_VOLT * 0.212)


def test_the_clock_runs_at_twice_the_toggle_limit(tmp_path, monkeypatch, netlist):
    decks = []
    monkeypatch.setattr(chain, "run_deck", lambda text, folder, name: decks.append(text) or OUTPUT)
    values = chain.run_point(tmp_path / "header.spice", netlist, "tt", 1.2, tmp_path)
    assert values["period_ns"] == pytest.approx(2 * divider.toggle_period("tt", 1.2) * 1e9)
    assert values["wrong_bits"] == 0


# COMMAND

OUTPUT = "".join(f"sample{k} = {bit * VDD!r}\n" for k, bit in enumerate(chain.expected_bits(chain.PATTERN)))


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "chain.spice"
    path.write_text(".subckt chain CLK D RESET_B Q VDD VSS\n.ends\n")
    return path


@pytest.fixture
def signoff(tmp_path, monkeypatch, netlist):
    for name, value in [("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_VDD", "1.2")]:
        monkeypatch.setenv(name, str(value))


def simulated(monkeypatch, output):
    monkeypatch.setattr(chain, "run_deck", lambda text, folder, name: output)


def test_the_command_prints_its_figures(signoff, monkeypatch, capsys):
    simulated(monkeypatch, OUTPUT)
    assert chain.main([]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, flags=re.MULTILINE))
    assert set(printed) == set(chain.FIGURES)
    assert float(printed["wrong_bits"]) == 0


@pytest.mark.parametrize("output", [
    "",
    OUTPUT.replace("sample7 =", "sample7 failed"),
    OUTPUT.replace(f"sample3 = {0.0!r}", "sample3 = nan"),
    OUTPUT.replace(f"sample3 = {0.0!r}", "sample3 = 0.0.1"),
    OUTPUT + f"sample3 = {0.0!r}\n",
])
def test_missing_or_garbled_output_fails_and_prints_no_figure(signoff, monkeypatch, capsys, output):
    simulated(monkeypatch, output)
    assert chain.main([]) != 0
    assert capsys.readouterr().out == ""


def test_a_failed_simulation_fails_the_command(signoff, monkeypatch, capsys):
    def fails(text, folder, name):
        raise SimulationError("ngspice exited with status 1")
    monkeypatch.setattr(chain, "run_deck", fails)
    assert chain.main([]) != 0
    assert capsys.readouterr().out == ""


def test_the_command_refuses_a_supply_without_a_toggle_limit(signoff, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "0.5")
    simulated(monkeypatch, OUTPUT)
    assert chain.main([]) != 0
    assert capsys.readouterr().out == ""


def test_the_command_needs_signoff_s_environment(signoff, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert chain.main([]) != 0


# STUDY

def test_the_study_writes_the_schematic_s_include_into_its_netlist(tmp_path):
    source = tmp_path / "chain.spice"
    source.write_text(".include cells/spice/wilt_dfrbp_1.spice\n.subckt chain CLK D RESET_B Q VDD VSS\n.ends\n")
    text = chain_study.standalone(source, tmp_path / "standalone.spice").read_text()
    assert ".include" not in text
    assert re.search(r"^\.subckt wilt_dfrbp_1 ", text, flags=re.MULTILINE | re.IGNORECASE)


def test_the_study_refuses_a_missing_include(tmp_path):
    source = tmp_path / "chain.spice"
    source.write_text(".include cells/spice/no_such_cell.spice\n")
    with pytest.raises(BenchError):
        chain_study.standalone(source, tmp_path / "standalone.spice")


def test_the_study_report_shows_misses_and_stopped_points():
    good = {"wrong_bits": 0, "worst_level_pct": 0.2, "period_ns": 0.788}
    bad = {"wrong_bits": 1, "worst_level_pct": 100.0, "period_ns": 0.973}
    text = chain_study.report("chain.spice", {("tt", 1.2): (good, 60.0), ("ss", 1.2): (bad, 60.0),
                                              ("sf", 0.25): BenchError("timestep too small")})
    rows = [line.split() for line in text.splitlines() if re.match(r"\s*\d", line)]
    assert [(row[0], row[1], row[-1]) for row in rows] == [("1.2", "tt", "ok"), ("1.2", "ss", "MISS"),
                                                           ("0.25", "sf", "small")]
    assert "stopped: timestep too small" in text

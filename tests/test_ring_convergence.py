import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402
import ring_convergence as convergence  # noqa: E402
from chain_study import header, standalone  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / f"{ring.CELL}.spice"
# the cheapest point of the convergence run, and the die's lowest supply
POINT = ("sf", 0.212)
# three tap edges after EN, so one whole period after the first
SHORT_RUN = 3.6


# JUDGING

PERIOD = 1.4e-9
POINTS = [("tt", 1.2), ("sf", 0.212)]
SETTINGS = (("gear", 100), ("gear", 200), ("trap", 100), ("trap", 200), ("trap", 400))


def results(shares, seconds=None):
    """Periods that move by shares[(method, steps)] on halving from each setting, at both points."""
    found = {}
    for point in POINTS:
        for method in ("gear", "trap"):
            steps = [s for m, s in SETTINGS if m == method]
            period = PERIOD
            for coarse, fine in zip(steps[::-1][1:], steps[::-1]):
                found[(*point, method, fine)] = (period, (seconds or {}).get((method, fine), fine / 10))
                period = period * (1 + shares.get((method, coarse), 0.0))
                found[(*point, method, coarse)] = (period, (seconds or {}).get((method, coarse), coarse / 10))
    return found


@pytest.mark.parametrize("share, converged", [(0.00199, True), (0.00201, False)])
def test_a_setting_converges_only_under_two_tenths_of_a_percent(share, converged):
    found = convergence.converged_settings(results({("trap", 100): share, ("gear", 100): 0.01,
                                                    ("gear", 200): 0.01, ("trap", 200): 0.01}),
                                           POINTS, SETTINGS)
    assert (("trap", 100) in found) is converged


def test_a_setting_must_converge_at_every_point():
    found = results({("trap", 100): 0.001})
    coarse = found["sf", 0.212, "trap", 100]
    found["sf", 0.212, "trap", 100] = (coarse[0] * 1.01, coarse[1])
    assert ("trap", 100) not in convergence.converged_settings(found, POINTS, SETTINGS)


def test_a_stopped_run_is_never_converged():
    found = results({})
    found["tt", 1.2, "gear", 200] = convergence.BenchError("timestep too small")
    changes = convergence.halving_changes(found, POINTS, "gear", 100)
    assert changes["tt", 1.2] is None
    assert ("gear", 100) not in convergence.converged_settings(found, POINTS, SETTINGS)


@pytest.mark.parametrize("order", [1, -1])
def test_the_cheapest_converged_setting_wins_in_either_order(order):
    seconds = dict([(("gear", 100), 30.0), (("trap", 100), 20.0)][::order])
    found = results({}, {**seconds, ("gear", 200): 60.0, ("trap", 200): 40.0, ("trap", 400): 80.0})
    assert convergence.cheapest(found, POINTS, SETTINGS[::order]) == ("trap", 100)


def test_no_converged_setting_is_said_plainly():
    found = results({setting: 0.01 for setting in SETTINGS})
    text, chosen = convergence.report("ring.spice", found, POINTS, SETTINGS, dict.fromkeys(POINTS, PERIOD))
    assert chosen is None
    assert "no setting moves the period by less than 0.2 %" in text


# THE REFERENCE STEP
# One point of the extracted ring at the bench's reference step and at half
# of it (design review row 28).

def period_at(folder, steps):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(POINT[0]))
    netlist = standalone(EXTRACTED, folder / f"{ring.CELL}.spice")
    values, _ = ring.run_point(folder / "header.spice", netlist, *POINT, folder, steps=steps,
                               method=ring.REFERENCE_METHOD, run=SHORT_RUN)
    return values["period_ns"]


def test_halving_the_reference_step_moves_the_period_under_two_tenths_of_a_percent(tmp_path):
    assert EXTRACTED.is_file(), f"no {EXTRACTED}; make check extracts the structures before pytest"
    steps = [ring.REFERENCE_STEPS, 2 * ring.REFERENCE_STEPS]
    with ProcessPoolExecutor(max_workers=2) as pool:
        coarse, fine = pool.map(period_at, [tmp_path / "coarse", tmp_path / "fine"], steps)
    assert abs(coarse / fine - 1) < convergence.CONVERGED

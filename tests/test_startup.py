# Settling of the startup bench

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ligain_sim as sim  # noqa: E402
import startup  # noqa: E402

EDGE = 200e-9
STOP = 2.4e-6
TAU = 50e-9


def exponential(final, tau=TAU, step=1e-9):
    times = np.arange(0, STOP + step / 2, step)
    rail = np.where(times > EDGE, final * (1 - np.exp(-(times - EDGE) / tau)), 0.0)
    return times, rail


def test_exponential_settles_in_its_known_time():
    print("checking a first-order rise of 50 ns: within 1% after 50 ns x ln(100) = 230.3 ns")
    times, rail = exponential(0.95)
    assert startup.settle_time(times, rail, 0.95, EDGE) == pytest.approx(TAU * np.log(100), rel=1e-3)


def test_settling_is_measured_against_the_given_final_value():
    print("checking that a rail heading for 0.95 V is judged against an operating point of 0.955 V")
    times, rail = exponential(0.95)
    # the band's lower edge is 0.955 x 0.99 V, which the rise reaches after 50 ns x 5.34
    expected = -TAU * np.log(1 - 0.955 * 0.99 / 0.95)
    assert expected == pytest.approx(267e-9, rel=1e-3)
    assert startup.settle_time(times, rail, 0.955, EDGE) == pytest.approx(expected, rel=1e-3)


def test_rail_outside_the_band_at_the_end_takes_the_whole_run():
    print("checking that a rail ending 2% under its operating point reads the whole run after enable")
    times, rail = exponential(0.98)
    assert startup.settle_time(times, rail, 1.0, EDGE) == pytest.approx(STOP - EDGE)
    assert startup.settle_time(times, rail, 1.0, EDGE) * 1e6 > 2


def test_last_entry_after_an_overshoot():
    print("checking that a rail that overshoots by 5% and falls back settles when it last enters the band")
    times = np.array([0, 200, 300, 400, 500, 600, 700]) * 1e-9
    rail = np.array([0, 0, 1.05, 1.03, 1.00, 1.00, 1.00])
    # the excess falls from 2% to -1% between 400 and 500 ns, so the band is entered at 400 + 100 x 2/3 ns
    assert startup.settle_time(times, rail, 1.0, EDGE) == pytest.approx(266.667e-9, rel=1e-4)


def test_garbled_waveforms_fail():
    print("checking that a scale that runs back, unequal lengths, a nan, no final value and a late edge fail")
    times, rail = exponential(0.95)
    cases = [(times[::-1], rail, 0.95, EDGE), (times, rail[:-1], 0.95, EDGE),
             (times, np.where(times > 1e-6, np.nan, rail), 0.95, EDGE), (times, rail, 0.0, EDGE),
             (times, rail, 0.95, 3e-6)]
    for case in cases:
        with pytest.raises(sim.BenchError):
            startup.settle_time(*case)


def fake_runs(monkeypatch, tmp_path, rails, log="", source="Note: Source stepping completed"):
    """Operating points that read the given rail for each route, with log text in each run's log and the
    source-stepping note in the check's."""
    def run(settings, name, body, control, expect):
        (tmp_path / f"{name}.log").write_text(log + "\n" + (source if name.endswith("_source") else ""))
        route = name.split("_")[-1]
        return {"rail_v": rails[route], "rail_error_mv": 0.1, "pass_vsd_v": 0.5, "pass_gate_v": 0.9}

    monkeypatch.setattr(startup.sim, "circuit", lambda settings, values: "")
    monkeypatch.setattr(startup.sim, "run", run)
    return {"SIGNOFF_DIR": str(tmp_path)}


def test_operating_point_must_agree_by_both_routes(monkeypatch, tmp_path):
    print("checking the final rail: two routes 50 uV apart agree, 0.2 mV apart fail, a transient op fails, "
          "a check without source stepping fails")
    settings = fake_runs(monkeypatch, tmp_path, {"op": 0.95, "source": 0.95005})
    assert startup.final_rail(settings, 1.8, 31)["rail_v"] == 0.95
    settings = fake_runs(monkeypatch, tmp_path, {"op": 0.95, "source": 0.9502})
    with pytest.raises(sim.BenchError, match="not settled"):
        startup.final_rail(settings, 1.8, 31)
    settings = fake_runs(monkeypatch, tmp_path, {"op": 0.95, "source": 0.95}, "Note: Transient op started")
    with pytest.raises(sim.BenchError, match="did not converge"):
        startup.final_rail(settings, 1.8, 31)
    gmin = "Note: Dynamic gmin stepping completed"
    settings = fake_runs(monkeypatch, tmp_path, {"op": 0.95, "source": 0.95}, source=gmin)
    with pytest.raises(sim.BenchError, match="source stepping"):
        startup.final_rail(settings, 1.8, 31)
    settings = fake_runs(monkeypatch, tmp_path, {"op": 1.9, "source": 1.9})
    with pytest.raises(sim.BenchError, match="not settled"):
        startup.final_rail(settings, 1.8, 31)

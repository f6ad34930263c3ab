# Measurements of the reference bench

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ligain_sim as sim  # noqa: E402
import reference  # noqa: E402


def test_sensitivity_one_for_one_both_orders():
    print("checking a chain that follows iref one for one, stepped up and down")
    assert reference.sensitivity(6.0, 6.3, 20e-6, 21e-6) == pytest.approx(1.0)
    assert reference.sensitivity(6.3, 6.0, 21e-6, 20e-6) == pytest.approx(1.0)


def test_sensitivity_catches_factor_of_two_and_sign():
    print("checking a chain that moves twice as far, half as far, and against iref")
    assert reference.sensitivity(6.0, 6.6, 20e-6, 21e-6) == pytest.approx(2.0)
    assert reference.sensitivity(6.0, 6.15, 20e-6, 21e-6) == pytest.approx(0.5)
    assert reference.sensitivity(6.0, 5.7, 20e-6, 21e-6) == pytest.approx(-1.0)


def test_sensitivity_rejects_bad_input():
    print("checking that a current that did not change, or is not positive, fails")
    with pytest.raises(sim.BenchError, match="changed by only"):
        reference.sensitivity(6.0, 6.3, 20e-6, 20e-6)
    with pytest.raises(sim.BenchError, match="positive"):
        reference.sensitivity(0.0, 6.3, 20e-6, 21e-6)
    with pytest.raises(sim.BenchError, match="positive"):
        reference.sensitivity(6.0, 6.3, -20e-6, 21e-6)


def test_pin_current_loses_what_the_source_resistance_takes():
    print("checking the pin current of a 21.2 uA source with 1 and 2 Mohm at 1.2 V")
    assert reference.pin_current(21.2e-6, 1.2, 1e6) == pytest.approx(19.9988e-6, rel=1e-6)
    assert reference.pin_current(21.2e-6, 1.2, 2e6) == pytest.approx(20.5988e-6, rel=1e-6)
    with pytest.raises(sim.BenchError):
        reference.pin_current(21.2e-6, 1.2, 0)


def test_source_gives_20_ua_at_the_trim_point():
    print("checking the source's Norton current and the step of 1 uA after the harness")
    current, text = reference.source_lines(1.2)
    assert current == pytest.approx(21.2e-6)
    assert reference.pin_current(current, 1.2, reference.SOURCE_OHM) == pytest.approx(20e-6, rel=1e-4)
    assert "rsource iref 0 1e+06" in text
    assert "pulse(0 1e-06 1u" in text

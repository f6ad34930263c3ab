# DAC steps of the core_dac sweep

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dac_steps  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bench"


def test_largest_step_not_mean():
    print("checking that a 13 uA step among 10 uA steps is read, where the mean step would pass")
    values = dac_steps.currents((CASES / "dac_sweep.log").read_text())
    largest, smallest = dac_steps.steps(values)
    assert largest == pytest.approx(100 * 13 / 603)
    assert smallest == pytest.approx(100 * 10 / 603)
    assert largest > 2 > 100 * (values[31] - values[0]) / 31 / values[16]


def test_wide_step_found_at_either_end():
    print("checking the wide step first and last")
    early = [100.0, 115.0] + [115.0 + 10 * code for code in range(1, 31)]
    late = [100.0 + 10 * code for code in range(31)] + [415.0]
    assert dac_steps.steps(early)[0] == pytest.approx(100 * 15 / early[16])
    assert dac_steps.steps(late)[0] == pytest.approx(100 * 15 / late[16])


def test_falling_step_is_the_smallest():
    print("checking that a falling step shows as a negative smallest step")
    values = [100.0 + 10 * code for code in range(32)]
    values[20] = values[19] - 5
    largest, smallest = dac_steps.steps(values)
    assert smallest == pytest.approx(-100 * 5 / values[16])
    assert largest > 0


def test_short_and_garbled_sweeps_fail():
    print("checking that a sweep with missing codes or a garbled line fails")
    with pytest.raises(dac_steps.StepError, match="missing"):
        dac_steps.currents((CASES / "dac_sweep_short.log").read_text())
    with pytest.raises(dac_steps.StepError, match="unreadable"):
        dac_steps.currents((CASES / "dac_sweep_garbled.log").read_text())
    with pytest.raises(dac_steps.StepError, match="twice"):
        dac_steps.currents("dac_code 0 1\ndac_code 0 2\n")

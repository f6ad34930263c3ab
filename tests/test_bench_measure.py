# Measurements of the command benches

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ligain_sim as sim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "bench"


def two_port(s11, s21, s12, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def test_rollett_matched_attenuator():
    print("checking K of a matched 6 dB attenuator")
    k, delta = sim.rollett(two_port(0, 0.5, 0.5, 0))
    assert k[0] == pytest.approx(2.125)
    assert delta[0] == pytest.approx(0.25)


def test_rollett_unstable_amplifier_both_port_orders():
    print("checking K below 1 for an amplifier with strong reverse gain, both port orders")
    forward = sim.rollett(two_port(0.5, 5, 0.1, 0.5))
    reverse = sim.rollett(two_port(0.5, 0.1, 5, 0.5))
    assert forward[0][0] == pytest.approx(0.5625)
    assert reverse[0][0] == pytest.approx(forward[0][0])
    assert forward[1][0] == pytest.approx(0.25)


def test_rollett_catches_factor_of_two():
    print("checking that doubling S21 moves K")
    base, _ = sim.rollett(two_port(0, 0.5, 0.5, 0))
    doubled, _ = sim.rollett(two_port(0, 1.0, 0.5, 0))
    assert doubled[0] == pytest.approx(1.25)
    assert doubled[0] < 0.7 * base[0]


def test_touchstone_port_order_ri_and_ma():
    print("reading S21 and S12 apart in RI and MA files")
    for name in ("amplifier_ri.s2p", "amplifier_ma.s2p"):
        frequency, s = sim.read_touchstone(CASES / name)
        assert frequency[0] == pytest.approx(2.45e9)
        assert abs(s[0, 1, 0]) == pytest.approx(4.0, rel=1e-4)
        assert abs(s[0, 0, 1]) == pytest.approx(0.05, rel=1e-4)
        assert abs(s[0, 0, 0]) == pytest.approx(0.3, rel=1e-4)
        assert abs(s[0, 1, 1]) == pytest.approx(0.2, rel=1e-4)


def test_touchstone_missing_and_garbled_fail():
    print("checking that a missing or garbled Touchstone file fails")
    with pytest.raises(sim.BenchError, match="missing"):
        sim.read_touchstone(CASES / "absent.s2p")
    with pytest.raises(sim.BenchError, match="garbled"):
        sim.read_touchstone(CASES / "garbled.s2p")


def test_code_from_levels_msb_first():
    print("decoding trim_code from pin levels, q4 first")
    assert sim.code_from_levels([1.8, 1.8, 0, 0, 0], 1.8) == 24
    assert sim.code_from_levels([0, 0, 0, 1.8, 1.8], 1.8) == 3
    assert sim.code_from_levels([1.62, 0.05, 1.6, 0.02, 1.61], 1.62) == 21


def test_code_from_levels_rejects_bad_input():
    print("checking that a missing bit or an out-of-range level fails")
    with pytest.raises(sim.BenchError):
        sim.code_from_levels([1.8, 0, 0, 0], 1.8)
    with pytest.raises(sim.BenchError):
        sim.code_from_levels([1.8, 0, 0, 0, 5.0], 1.8)


def test_code_bits():
    print("splitting codes into trim pin levels")
    assert sim.code_bits(16) == {"b0": 0, "b1": 0, "b2": 0, "b3": 0, "b4": 1}
    assert sim.code_bits(5) == {"b0": 1, "b1": 0, "b2": 1, "b3": 0, "b4": 0}
    with pytest.raises(sim.BenchError):
        sim.code_bits(32)


def test_figures_parse_and_garbled_line():
    print("reading figure lines, and failing on one with no number")
    values = sim.figures("noise\nfigure: s21_db 14.25\nfigure: stage1_ma -3.1e-3\n")
    assert values == {"s21_db": 14.25, "stage1_ma": -3.1e-3}
    with pytest.raises(sim.BenchError, match="unparsed"):
        sim.figures("figure: s21_db nan\n")

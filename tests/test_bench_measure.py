# Measurements of the command benches

import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ligain_sim as sim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "bench"


def two_port(s11, s21, s12, s22):
    s = np.array([[[s11, s12], [s21, s22]]], dtype=complex)
    return skrf.Network(frequency=skrf.Frequency(2.45, 2.45, 1, unit="GHz"), s=s, z0=50)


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
        network = sim.read_touchstone(CASES / name)
        frequency, s = network.f, network.s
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


def test_band_keeps_the_edges():
    print("selecting 2.4 to 2.5 GHz from a sweep, edges included")
    frequency = skrf.Frequency(2.3, 2.6, 4, unit="GHz")
    s = np.zeros((4, 2, 2), dtype=complex)
    s[:, 1, 1] = [0.9, 0.1, 0.2, 0.8]
    s[:, 1, 0] = 4
    s[:, 0, 0] = s[:, 0, 1] = 0.1
    network = sim.band(skrf.Network(frequency=frequency, s=s, z0=50), 2.4e9, 2.5e9)
    assert list(network.f) == pytest.approx([2.4e9, 2.5e9])
    assert network.s_db[:, 1, 1].max() == pytest.approx(20 * np.log10(0.2))
    with pytest.raises(sim.BenchError, match="no point"):
        sim.band(network, 3e9, 4e9)


def test_circuit_fails_on_a_missing_block(tmp_path):
    print("checking that a netlist without ligain_core fails")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("".join(f".subckt {name} a b\n.ends\n" for name in sim.BLOCKS if name != "ligain_core"))
    settings = {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(tmp_path / "header.spice")}
    with pytest.raises(sim.BenchError, match="ligain_core"):
        sim.circuit(settings, {"vsup": 1.8})
    netlist.write_text("".join(f".subckt {name} a b\n.ends\n" for name in sim.BLOCKS))
    text = sim.circuit(settings, {"vsup": 1.8}).lower()
    assert ".subckt ligain vdd" in text and ".subckt ligain_core" not in text
    netlist.write_text("".join(f".subckt {name} a b\n.ends\n" for name in sim.BLOCKS + ["ligain_rf"]))
    with pytest.raises(sim.BenchError, match="parent"):
        sim.circuit(settings, {"vsup": 1.8})

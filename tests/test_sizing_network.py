# Nodal solver and stability figures
import numpy as np
import pytest

from sizing.network import Network, rollett


def test_series_resistor_between_ports():
    print("series 100 ohm between two 50 ohm ports")
    net = Network(["a", "b"])
    net.series("a", "b", 1 / 100.0)
    s = net.s_parameters("a", "b")
    assert s[0, 0] == pytest.approx(0.5)
    assert s[1, 0] == pytest.approx(0.5)
    assert s[0, 1] == pytest.approx(0.5)


def test_transconductor_sign_and_direction():
    print("ideal transconductor, 20 mS into 1 kohm, in both directions")
    for forward in (True, False):
        net = Network(["gate", "drain"])
        net.shunt("drain", 1e-3)
        y = np.array([[0, 0], [20e-3, 0]]) if forward else np.array([[0, 20e-3], [0, 0]])
        net.device("gate", "drain", y)
        s = net.s_parameters("gate", "drain")
        gain = -2 * 20e-3 * (1 / (1e-3 + 1 / 50))
        if forward:
            assert s[1, 0] == pytest.approx(gain, rel=1e-6)
            assert abs(s[0, 1]) < 1e-12
        else:
            assert s[0, 1] == pytest.approx(gain, rel=1e-6)
            assert abs(s[1, 0]) < 1e-12


def test_rollett_of_an_attenuator():
    print("Rollett K of a matched 6 dB pad and of an active two-port")
    pad = np.array([[0, 0.5], [0.5, 0]])
    k, delta = rollett(pad)
    assert k == pytest.approx((1 + 0.25 ** 2) / (2 * 0.25))
    assert delta == pytest.approx(0.25)
    active = np.array([[0.9, 0.2], [5.0, 0.9]])
    k, delta = rollett(active)
    assert k < 1


@pytest.mark.parametrize("source_ohm", [0.0, 5.0, 20.0])
def test_source_degeneration(source_ohm):
    print(f"ideal transconductor, 20 mS into 1 kohm, source to ground through {source_ohm:g} ohm")
    net = Network(["gate", "drain", "source"])
    net.shunt("drain", 1e-3)
    net.shunt("source", 1 / source_ohm if source_ohm else 1e9)
    net.device("gate", "drain", np.array([[0, 0], [20e-3, 0]]), common="source")
    s = net.s_parameters("gate", "drain")
    # The source resistor carries the drain current, so the effective gm is gm / (1 + gm Rs).
    gm = 20e-3 / (1 + 20e-3 * source_ohm)
    assert s[1, 0] == pytest.approx(-2 * gm / (1e-3 + 1 / 50), rel=1e-6)


def test_grounded_common_terminal_changes_nothing():
    print("a two-port with its common node tied hard to ground against one on ground itself")
    y = np.array([[1e-3 + 2e-3j, -1e-4j], [30e-3 - 5e-3j, 2e-3 + 1e-3j]])
    plain = Network(["gate", "drain"])
    plain.device("gate", "drain", y)
    tied = Network(["gate", "drain", "source"])
    tied.shunt("source", 1e9)
    tied.device("gate", "drain", y, common="source")
    assert np.allclose(plain.s_parameters("gate", "drain"), tied.s_parameters("gate", "drain"), rtol=1e-6)

# Unilateral fit on two-ports with known answers
import shutil
from pathlib import Path

import numpy as np
import pytest

from sizing import device, spice, touchstone

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
KNOWN = dict(rin=5.0, cin=100e-15, rout=1000.0, cout=30e-15, gm=20e-3, cgd=10e-15)


def fitted(name):
    frequencies, s, z0 = touchstone.read(CASES / name)
    return device.fit(frequencies, s, z0, 2.45e9)


def test_fit_recovers_the_transconductor():
    print("fitting the known transconductor")
    model = fitted("transconductor.s2p")
    for key, value in KNOWN.items():
        assert getattr(model, key) == pytest.approx(value, rel=0.02), key


def test_fit_sees_a_doubled_gm():
    print("fitting a transconductor with twice the gm")
    model = fitted("transconductor_double_gm.s2p")
    assert model.gm == pytest.approx(2 * KNOWN["gm"], rel=0.02)
    assert model.gm != pytest.approx(KNOWN["gm"], rel=0.2)
    assert model.rin == pytest.approx(KNOWN["rin"], rel=0.02)


def test_fit_rejects_swapped_ports():
    print("fitting the transconductor with its ports swapped")
    with pytest.raises(device.FitError, match="swapped"):
        fitted("transconductor_swapped.s2p")


def test_fit_rejects_a_passive_two_port():
    print("fitting a series resistor as if it were a transistor")
    with pytest.raises(device.FitError):
        fitted("series_resistor.s2p")


def test_model_admittance_round_trips():
    print("rebuilding Y from the fitted model")
    frequencies, s, z0 = touchstone.read(CASES / "transconductor.s2p")
    model = device.fit(frequencies, s, z0, 2.45e9)
    for frequency, matrix in zip(frequencies, s):
        assert np.allclose(model.admittance(frequency), touchstone.admittance(matrix, z0), rtol=1e-3, atol=1e-7)


def test_maximum_gain_of_the_known_device():
    print("maximum achievable gain of the known device")
    model = fitted("transconductor.s2p")
    omega = 2 * np.pi * 2.45e9
    expected = KNOWN["gm"] ** 2 * KNOWN["rout"] / (4 * omega ** 2 * KNOWN["cin"] ** 2 * KNOWN["rin"])
    assert model.max_gain() == pytest.approx(expected, rel=0.05)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("swapped", [False, True])
def test_fit_through_ngspice(tmp_path, swapped):
    print(f"ngspice two-port of the known transconductor, ports {'swapped' if swapped else 'in order'}")
    deck = (CASES / "transconductor.sp").read_text()
    if swapped:
        deck = deck.replace("portnum 1", "portnum 9").replace("portnum 2", "portnum 1").replace("portnum 9", "portnum 2")
    spice.run(tmp_path, "transconductor", deck, expect=["transconductor.s2p"])
    frequencies, s, z0 = touchstone.read(tmp_path / "transconductor.s2p")
    if swapped:
        with pytest.raises(device.FitError, match="swapped"):
            device.fit(frequencies, s, z0, 2.45e9)
        return
    model = device.fit(frequencies, s, z0, 2.45e9)
    for key, value in KNOWN.items():
        assert getattr(model, key) == pytest.approx(value, rel=0.02), key


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_ngspice_run_is_reported(tmp_path):
    print("ngspice on a deck with an unknown subcircuit")
    deck = "* broken\nx1 a 0 no_such_cell\n.end\n"
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(tmp_path, "broken", deck)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_missing_touchstone_output_is_reported(tmp_path):
    print("ngspice run that writes no Touchstone file")
    deck = "* quiet\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="wrote no"):
        spice.run(tmp_path, "quiet", deck, expect=["quiet.s2p"])

# Touchstone reading and two-port conversion
from pathlib import Path

import numpy as np
import pytest

from sizing import touchstone

CASES = Path(__file__).resolve().parent / "cases" / "sizing"


def y_at(name, index=1):
    frequencies, s, z0 = touchstone.read(CASES / name)
    return frequencies[index], touchstone.admittance(s[index], z0)


@pytest.mark.parametrize("name", ["series_resistor.s2p", "series_resistor_swapped.s2p"])
def test_series_resistor(name):
    print(f"reading {name}")
    _, y = y_at(name)
    assert y[0, 0].real == pytest.approx(1 / 100.0, rel=1e-6)
    assert y[1, 0].real == pytest.approx(-1 / 100.0, rel=1e-6)
    assert y[0, 1].real == pytest.approx(-1 / 100.0, rel=1e-6)
    assert abs(y.imag).max() < 1e-9


@pytest.mark.parametrize("name", ["shunt_capacitor.s2p", "shunt_capacitor_swapped.s2p"])
def test_shunt_capacitor(name):
    print(f"reading {name}")
    frequencies, s, z0 = touchstone.read(CASES / name)
    for frequency, matrix in zip(frequencies, s):
        shunt = 2j * np.pi * frequency * 1e-12 * z0
        assert matrix[0, 0] == pytest.approx(-shunt / (2 + shunt), rel=1e-6)
        assert matrix[1, 0] == pytest.approx(2 / (2 + shunt), rel=1e-6)
        assert matrix[0, 1] == pytest.approx(matrix[1, 0], rel=1e-9)


def test_transconductor_ports_keep_their_order():
    print("reading the transconductor in both port orders")
    _, forward = y_at("transconductor.s2p")
    _, backward = y_at("transconductor_swapped.s2p")
    assert forward[1, 0].real == pytest.approx(20e-3, rel=0.02)
    assert abs(forward[0, 1]) < 0.01 * abs(forward[1, 0])
    assert backward[0, 1].real == pytest.approx(20e-3, rel=0.02)
    assert abs(backward[1, 0]) < 0.01 * abs(backward[0, 1])
    assert backward[0, 0] == pytest.approx(forward[1, 1], rel=1e-6)


def test_missing_file_fails_clearly(tmp_path):
    print("reading a file that is not there")
    with pytest.raises(touchstone.TouchstoneError, match="missing"):
        touchstone.read(tmp_path / "absent.s2p")


def test_empty_file_fails_clearly(tmp_path):
    print("reading an empty file")
    path = tmp_path / "empty.s2p"
    path.write_text("")
    with pytest.raises(touchstone.TouchstoneError, match="empty"):
        touchstone.read(path)


@pytest.mark.parametrize("name", ["garbled.s2p", "truncated.s2p"])
def test_garbled_file_fails_clearly(name):
    print(f"reading {name}")
    with pytest.raises(touchstone.TouchstoneError, match="garbled"):
        touchstone.read(CASES / name)

# Package ground and coil self-resonance sweeps

import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "records"))
import coils  # noqa: E402
import common  # noqa: E402
import ground  # noqa: E402
import ligain_sim as sim  # noqa: E402
import package  # noqa: E402


def sweep_network(s21_at_centre, s11_in_band):
    """A matched-ish two-port on the 50 MHz grid of the sweeps, with one S21 at 2.45 GHz and one S11 in band."""
    frequency = skrf.Frequency(0.1, 10, 199, unit="GHz")
    s = np.zeros((199, 2, 2), dtype=complex)
    s[:, 1, 0] = 0.5
    s[:, 0, 1] = 0.01
    centre = int(np.argmin(abs(frequency.f - 2.45e9)))
    s[centre, 1, 0] = 10 ** (s21_at_centre / 20)
    s[centre, 0, 0] = 10 ** (s11_in_band / 20)
    return skrf.Network(frequency=frequency, s=s, z0=50)


def test_figures_read_the_centre_and_the_band():
    print("checking the sweep's figures on a two-port with a known centre gain and band match")
    result = ground.figures(sweep_network(14.0, -9.0))
    assert result["s21_db"] == pytest.approx(14.0)
    assert result["s11_db"] == pytest.approx(-9.0)
    # K = (1 - |S11|^2 + |S11 S22 - S12 S21|^2) / (2 |S12 S21|) is lowest at the centre, where S21 is 5.01
    assert result["k_min"] == pytest.approx(8.745, rel=1e-3)
    assert result["delta_max"] == pytest.approx(0.0501, rel=1e-2)
    doubled = ground.figures(sweep_network(14.0 + 6.02, -9.0))
    assert doubled["s21_db"] == pytest.approx(20.02)


def test_figures_need_the_centre_on_the_grid():
    print("checking that a grid without 2.45 GHz fails")
    network = skrf.Network(frequency=skrf.Frequency(0.1, 10, 100, unit="GHz"), s=np.zeros((100, 2, 2)), z0=50)
    with pytest.raises(sim.BenchError):
        ground.figures(network)


@pytest.mark.parametrize("order", [(0.0, 0.5, 1.0), (1.0, 0.5, 0.0)])
def test_last_passing_stops_at_the_first_failure(order):
    print(f"checking the limit of a sweep in the order {order}")
    good = {"k_min": 2.0, "s21_db": 14.0}
    results = {value: dict(good) for value in order}
    results[0.5]["k_min"] = 0.9
    assert ground.last_passing(order, results) == order[0]
    results[0.5]["k_min"] = 2.0
    results[order[-1]]["s21_db"] = 11.9
    assert ground.last_passing(order, results) == 0.5
    results[order[0]]["s21_db"] = 11.0
    assert ground.last_passing(order, results) is None


def test_winding_goes_into_the_coil_cell(tmp_path):
    print("checking that the winding capacitance lands inside ligain_ind only")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt ligain_ind p n ind=10n\nl1 p n {ind}\n.ends ligain_ind\n"
                       ".subckt other a b\nr1 a b 1\n.ends other\n")
    copy = Path(coils.wound(netlist, tmp_path)).read_text()
    assert copy.index("cwinding") < copy.index(".ends ligain_ind") < copy.index(".subckt other")
    netlist.write_text(".subckt other a b\nr1 a b 1\n.ends other\n")
    with pytest.raises(sim.BenchError):
        coils.wound(netlist, tmp_path)


def test_record_reads_the_sweep_and_fails_on_a_gap():
    print("checking the record's reading of a printed sweep")
    figures = {"ground_0_k_min": 3.0, "ground_0_delta_max": 0.99, "ground_0_s21_db": 15.0, "ground_0_s11_db": -12.0,
               "ground_0p2_k_min": 2.5, "ground_0p2_delta_max": 0.98, "ground_0p2_s21_db": 14.0,
               "ground_0p2_s11_db": -10.0, "ground_limit_nh": 0.2}
    found = package.points(figures, "ground")
    assert list(found) == [0.0, 0.2]
    assert found[0.2]["s21_db"] == 14.0
    del figures["ground_0p2_s11_db"]
    with pytest.raises(common.RecordError):
        package.points(figures, "ground")
    with pytest.raises(common.RecordError):
        package.points({}, "ground")


def test_coil_values_come_from_the_cell():
    print("checking the coil table read from ligain_rf")
    coils = dict(package.coil_values())
    assert set(coils) == {"xlin", "xl1", "xl2"}
    assert all(0 < value <= 10 for value in coils.values())


def test_report_names_what_the_record_reads(monkeypatch):
    print("checking the sweep report's names against the record's reading")
    good = {"k_min": 2.0, "delta_max": 0.99, "s21_db": 15.0, "s11_db": -12.0}
    results = {0.0: dict(good), 0.5: dict(good), 1.0: dict(good, k_min=0.8)}
    monkeypatch.setattr(ground, "sweep", lambda *arguments: results)
    printed = ground.report({}, 1.8, 16, (0.0, 0.5, 1.0), None, "ground", "nh", "limit")
    assert printed["ground_limit_nh"] == 0.5 and printed["ground_limit_is_sweep_end"] == 0
    assert list(package.points(printed, "ground")) == [0.0, 0.5, 1.0]
    printed = ground.report({}, 1.8, 16, (0.0, 0.5), None, "srf", "ghz", "lowest")
    assert printed["srf_lowest_ghz"] == 0.5 and printed["srf_lowest_is_sweep_end"] == 1
    results[0.0]["s21_db"] = 11.0
    with pytest.raises(sim.BenchError):
        ground.report({}, 1.8, 16, (0.0, 0.5), None, "ground", "nh", "limit")

# Touchstone bench and datasheet record

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402
import datasheet  # noqa: E402
import ligain_sim as sim  # noqa: E402
import touchstone  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


@pytest.mark.filterwarnings("ignore:divide by zero")
def test_matched_attenuator_is_fifty_ohm():
    print("checking that a matched attenuator reads 50 ohm at both ports")
    figures = touchstone.measure(sim.read_touchstone(CASES / "matched.s2p"))
    assert figures["zin_re_ohm"] == pytest.approx(50)
    assert figures["zin_im_ohm"] == pytest.approx(0, abs=1e-9)
    assert figures["zout_re_ohm"] == pytest.approx(50)
    assert figures["s11_db"] < -100
    assert figures["s21_db"] == pytest.approx(-6.0206, abs=1e-4)


def test_series_load_gives_its_impedance():
    print("checking that 30 + j40 ohm in series reads 80 + j40 ohm into either port")
    network = sim.read_touchstone(CASES / "series_load.s2p")
    figures = touchstone.measure(network)
    assert figures["zin_re_ohm"] == pytest.approx(80, rel=1e-6)
    assert figures["zin_im_ohm"] == pytest.approx(40, rel=1e-6)
    assert figures["zout_re_ohm"] == pytest.approx(80, rel=1e-6)
    assert figures["zout_im_ohm"] == pytest.approx(40, rel=1e-6)
    assert figures["peak_ghz"] == pytest.approx(2.4)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(abs(complex(30, 40) / complex(130, 40))))


def test_impedance_needs_the_centre_point():
    print("checking that a grid without 2.45 GHz fails instead of taking a neighbour")
    network = sim.read_touchstone(CASES / "off_grid.s2p")
    with pytest.raises(sim.BenchError, match="no point at"):
        touchstone.port_impedance(network, 0, 2.45e9)
    with pytest.raises(sim.BenchError, match="no point at"):
        touchstone.measure(network)


def test_missing_and_garbled_touchstone_fail():
    print("checking that a missing or garbled Touchstone file fails")
    with pytest.raises(sim.BenchError, match="missing"):
        sim.read_touchstone(CASES / "absent.s2p")
    with pytest.raises(sim.BenchError, match="garbled"):
        sim.read_touchstone(ROOT / "tests" / "cases" / "bench" / "garbled.s2p")


def test_wrdata_columns():
    print("reading an ngspice wrdata file by vector name")
    columns = touchstone.read_columns(CASES / "codes.txt", ["stage1", "stage2"])
    assert len(columns["stage1"]) == 3
    assert columns["stage1"][1] + columns["stage2"][1] == pytest.approx(4.4832689594)


def test_wrdata_garbled_or_missing_fails():
    print("checking that a garbled wrdata file, a missing column or a missing file fails")
    with pytest.raises(sim.BenchError, match="garbled"):
        touchstone.read_columns(CASES / "codes_garbled.txt", ["stage1"])
    with pytest.raises(sim.BenchError, match="no column"):
        touchstone.read_columns(CASES / "codes.txt", ["stage3"])
    with pytest.raises(sim.BenchError, match="missing"):
        touchstone.read_columns(CASES / "absent.txt", ["stage1"])


def test_csv_columns():
    print("reading the model's sweep by column")
    sweep = datasheet.read_csv(CASES / "sweep.csv", ["temperature_c", "s21_db"])
    assert sweep["temperature_c"] == [-40, -35, 125]
    assert min(sweep["s21_db"]) == pytest.approx(14.2251)


def test_csv_garbled_or_missing_fails():
    print("checking that a short line, a word, no data or a missing file fails")
    with pytest.raises(common.RecordError, match="garbled"):
        datasheet.read_csv(CASES / "sweep_garbled.csv", ["s21_db"])
    with pytest.raises(common.RecordError, match="garbled"):
        datasheet.read_csv(CASES / "sweep_text.csv", ["s21_db"])
    with pytest.raises(common.RecordError, match="no data"):
        datasheet.read_csv(CASES / "startup_empty.csv", ["rail_v"])
    with pytest.raises(common.RecordError, match="no column"):
        datasheet.read_csv(CASES / "sweep.csv", ["rail_v"])
    with pytest.raises(common.RecordError, match="missing"):
        datasheet.read_csv(CASES / "absent.csv", ["rail_v"])


def test_reflection_of_known_impedances():
    print("checking the reflection of 50, 100 and 80 + j40 ohm against 50 ohm")
    assert datasheet.reflection_db(50, 0) == -math.inf
    assert datasheet.reflection_db(100, 0) == pytest.approx(20 * math.log10(1 / 3))
    assert datasheet.reflection_db(80, 40) == pytest.approx(20 * math.log10(abs(complex(30, 40) / complex(130, 40))))
    assert datasheet.reflection_db(25.9, 0) > -10 > datasheet.reflection_db(26.0, 0)

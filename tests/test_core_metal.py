# Metal resistance of the drawn core

import hashlib
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))
import core_metal  # noqa: E402
import metal  # noqa: E402

CASES = ROOT / "tests" / "cases" / "metal"


def test_kit_strap_of_known_squares():
    print("checking 10 squares of met1 and 4 via1 cuts at 30 C at each resistor corner of the kit")
    for corner, sheet, cut in (("typ", 0.124, 4.5), ("high", 0.143, 11.85), ("low", 0.105, 2.0)):
        unit = metal.units(corner, 30.0)
        strap = [{"name": "strap", "kind": "met1", "weight": 10.0}, {"name": "vias", "kind": "via1", "weight": 0.25}]
        assert metal.resistance(strap, unit) == pytest.approx(10 * sheet + cut / 4, rel=1e-6)


def test_kit_temperature():
    print("checking met3 of the kit at 130 C against its card's coefficients")
    unit = metal.units("typ", 130.0)
    assert unit["met3"] == pytest.approx(0.046 * (1 + 3.424e-3 * 100 - 7.739e-7 * 100 ** 2), rel=1e-6)
    assert unit["met3"] > 1.3 * metal.units("typ", 30.0)["met3"]


def test_round_numbers_at_every_corner():
    print("checking the round-number cards at typical, high and low, and at 80 C")
    assert metal.units("typ", 30.0, CASES / "good")["met1"] == pytest.approx(0.1)
    assert metal.units("high", 30.0, CASES / "good")["met1"] == pytest.approx(0.2)
    assert metal.units("low", 30.0, CASES / "good")["via1"] == pytest.approx(2.0)
    assert metal.units("high", 30.0, CASES / "good")["via1"] == pytest.approx(10.0)
    assert metal.units("typ", 80.0, CASES / "good")["met1"] == pytest.approx(0.1 * (1 + 0.2 + 2.5e-3))
    assert metal.units("typ", 30.0, CASES / "good")["mcon"] == pytest.approx(10.0)


def test_missing_card_garbled_line_and_unknown_corner_fail():
    print("checking that a missing card, a garbled value, a missing file and an unknown corner fail")
    with pytest.raises(metal.KitError, match="generic_m3: no resistor card"):
        metal.units("typ", 27.0, CASES / "missing_card")
    with pytest.raises(metal.KitError, match="sw_rcvia2"):
        metal.units("typ", 27.0, CASES / "garbled")
    with pytest.raises(metal.KitError, match="cannot be read"):
        metal.units("high", 27.0, CASES / "missing_card")
    with pytest.raises(metal.KitError, match="corner"):
        metal.units("slow", 27.0, CASES / "good")


def test_fed_strip():
    print("checking a strip fed evenly: a third from its end, a twelfth from its middle, whole beyond")
    assert metal.fed_length(0, 0, 900) == pytest.approx(300)
    assert metal.fed_length(900, 0, 900) == pytest.approx(300)
    assert metal.fed_length(450, 0, 900) == pytest.approx(75)
    assert metal.fed_length(-100, 0, 900) == pytest.approx(400)
    assert metal.fed_length(1000, 0, 900) == pytest.approx(400)
    assert metal.fed_length(300, 0, 900) == pytest.approx(metal.fed_length(600, 0, 900))
    assert metal.fed_length(300, 0, 900) == pytest.approx((300 ** 3 + 600 ** 3) / (3 * 900 ** 2))


def test_path_sum_and_bad_pieces():
    print("checking a path's sum, and that an unknown layer or a negative weight fails")
    unit = {"met1": 0.1, "via1": 4.0}
    path = [{"name": "a", "kind": "met1", "weight": 3.0}, {"name": "b", "kind": "via1", "weight": 0.5}]
    assert metal.resistance(path, unit) == pytest.approx(2.3)
    with pytest.raises(metal.KitError):
        metal.resistance([{"name": "c", "kind": "met9", "weight": 1.0}], unit)
    with pytest.raises(metal.KitError):
        metal.resistance([{"name": "d", "kind": "met1", "weight": -1.0}], unit)


def test_shared_pieces():
    print("checking that only the pieces that both paths name are shared")
    first = [{"name": "plate 1", "kind": "met3", "weight": 1.0}, {"name": "trunk", "kind": "met3", "weight": 2.0}]
    second = [{"name": "plate 2", "kind": "met3", "weight": 1.0}, {"name": "trunk", "kind": "met3", "weight": 2.0}]
    assert [piece["name"] for piece in metal.shared(first, second)] == ["trunk"]
    assert metal.shared(first[:1], second[:1]) == []


def test_record_must_match_its_gds(tmp_path):
    print("checking that a record is read only with the GDS file that it was written with")
    gds, record = tmp_path / "core.gds", tmp_path / "core_metal.json"
    gds.write_bytes(b"drawn")
    record.write_text(json.dumps({"gds": hashlib.sha256(b"drawn").hexdigest(), "paths": {"g1": []}}))
    assert metal.load(record, gds)["paths"] == {"g1": []}
    gds.write_bytes(b"drawn again")
    with pytest.raises(metal.KitError, match="make layout"):
        metal.load(record, gds)
    with pytest.raises(metal.KitError, match="cannot be read"):
        metal.load(tmp_path / "absent.json", gds)


def test_stage_fingers_of_an_extraction():
    print("counting each stage's fingers on vss_rf in an extracted netlist, none on vss")
    netlist = (CASES / "extracted.spice").read_text()
    assert core_metal.stage_fingers(netlist) == {"stage1": 3, "stage2": 2}
    with pytest.raises(metal.KitError, match="no ligain_core"):
        core_metal.stage_fingers(netlist.replace("ligain_core", "other"))

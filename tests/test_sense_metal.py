# Metal inside the sense comparison

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))
import metal  # noqa: E402
import sense_metal  # noqa: E402

CASES = ROOT / "tests" / "cases" / "metal"


def strap(weight, kind=("met2", "met3")):
    return [{"name": "strap", "kind": list(kind), "weight": weight}]


def test_bus_of_four_drains():
    print("checking a bus that feeds four drains from its first: the mean and the lift at each end")
    assert metal.bus_weights([0, 10, 20, 30], 0, 0, 10) == pytest.approx((0.875, 0.0))
    assert metal.bus_weights([0, 10, 20, 30], 0, 30, 10) == pytest.approx((0.875, 1.5))
    assert metal.bus_weights([0, 10, 20, 30], 0, 10, 10) == pytest.approx((0.875, 0.75))


def test_bus_fed_inside_and_mirrored():
    print("checking a feed inside the bus, and that a mirrored bus gives the same weights")
    mean, lift = metal.bus_weights([0, 10, 20, 30], 15, 30, 5)
    assert mean == pytest.approx(2 * (0.5 ** 2 * 1 + 0.25 ** 2 * 2))
    assert lift == pytest.approx(0.5 * 1 + 0.25 * 2)
    assert metal.bus_weights([0, -10, -20, -30], -15, -30, 5) == pytest.approx((mean, lift))
    assert metal.bus_weights([0, 10, 20, 30], 15, 0, 5) == pytest.approx((mean, lift))


def test_kelvin_point_of_an_even_bus():
    print("checking that an end-fed bus of many drains reads its mean near 0.42 of its length")
    drains = list(range(201))
    errors = {}
    for tap in range(50, 120):
        mean, lift = metal.bus_weights(drains, 0, tap, 1)
        errors[tap] = abs(mean - lift)
    assert min(errors, key=errors.get) == pytest.approx(200 * (1 - 1 / math.sqrt(3)), abs=1)


def test_parallel_layers():
    print("checking layers in parallel over the same squares, and their sum with a plain piece")
    unit = {"met2": 0.1, "met3": 0.05, "via2": 3.0}
    assert metal.resistance(strap(3.0), unit) == pytest.approx(3.0 / 30)
    path = strap(3.0) + [{"name": "cuts", "kind": "via2", "weight": 0.5}]
    assert metal.resistance(path, unit) == pytest.approx(0.1 + 1.5)


def test_known_strap_at_the_kit_corners():
    print("checking a known record against the round-number cards at typical and high, 30 C")
    record = {"ratio": 303, "units": {"bank": 3, "chain": 2},
              "paths": {"top_mean": strap(5 / 9), "top_tap": strap(0.0), "bottom_mean": strap(5 / 9),
                        "bottom_tap": strap(1.0), "reference": [{"name": "links", "kind": "met2", "weight": 30.3}]}}
    parts = sense_metal.comparison(record, metal.units("typ", 30.0, CASES / "good"))
    assert parts["top"] == pytest.approx(5 / 9 / 30)
    assert parts["bottom"] == pytest.approx(-4 / 9 / 30)
    assert parts["reference"] == pytest.approx(-0.01)
    high = sense_metal.comparison(record, metal.units("high", 30.0, CASES / "good"))
    assert high["top"] == pytest.approx(5 / 9 / 25)
    assert high["reference"] == pytest.approx(-0.02)


def test_garbled_inputs_fail():
    print("checking that a bad bus, an unknown layer, a missing path and a bad ratio fail")
    for drains, feed, tap, width in (([], 0, 0, 1), ([0, 10], 20, 0, 1), ([0, 10], 0, -1, 1), ([0, 10], 0, 5, 0),
                                     ([0, float("nan")], 0, 0, 1)):
        with pytest.raises(metal.KitError):
            metal.bus_weights(drains, feed, tap, width)
    for kind in ([], ["met2", "met9"], "met9"):
        with pytest.raises(metal.KitError):
            metal.resistance([{"name": "x", "kind": kind, "weight": 1.0}], {"met2": 0.1})
    paths = {name: strap(1.0) for name in ("top_mean", "top_tap", "bottom_mean", "bottom_tap", "reference")}
    unit = {"met2": 0.1, "met3": 0.05}
    with pytest.raises(metal.KitError, match="no path bottom_tap"):
        sense_metal.comparison({"ratio": 303, "paths": {k: v for k, v in paths.items() if k != "bottom_tap"}}, unit)
    with pytest.raises(metal.KitError, match="ratio"):
        sense_metal.comparison({"ratio": 0, "paths": paths}, unit)
    with pytest.raises(metal.KitError, match="ratio"):
        sense_metal.comparison({"paths": paths}, unit)


def test_sense_point_at_the_kit_corners():
    print("checking the amplifier's sense point: 2 squares of met2 at 0.1 ohm and 10 mA, then at the high corner")
    record = {"rail_ma": 10.0, "paths": {"sense_point": [{"name": "tab", "kind": ["met2"], "weight": 2.0}]}}
    ohm, drop = sense_metal.sense_point(record, metal.units("typ", 30.0, CASES / "good"))
    assert ohm == pytest.approx(0.2)
    assert drop == pytest.approx(2.0)
    assert sense_metal.sense_point(record, metal.units("high", 30.0, CASES / "good")) == pytest.approx((0.4, 4.0))


def test_sense_point_garbled():
    print("checking that a missing sense path, a missing or zero rail current and a bad layer fail")
    unit = {"met4": 0.05}
    path = [{"name": "tab", "kind": ["met4"], "weight": 2.0}]
    for record in ({"rail_ma": 10.0, "paths": {}}, {"paths": {"sense_point": path}},
                   {"rail_ma": 0, "paths": {"sense_point": path}}, {"rail_ma": "7", "paths": {"sense_point": path}},
                   {"rail_ma": 10.0, "paths": {"sense_point": [{"name": "tab", "kind": ["met9"], "weight": 2.0}]}}):
        with pytest.raises(metal.KitError):
            sense_metal.sense_point(record, unit)


def test_units_of_an_extraction():
    print("counting the bank's and the chain's units and the metal taps in an extracted netlist")
    netlist = (CASES / "sense_extracted.spice").read_text()
    assert sense_metal.bank_units(netlist) == {"bank": 3, "chain": 2, "taps": 2}
    with pytest.raises(metal.KitError, match="no ligain_sense"):
        sense_metal.bank_units(netlist.replace("ligain_sense", "other"))

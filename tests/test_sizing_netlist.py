# Chain netlist against the sizing pick
import json
import re
import sys
from pathlib import Path

import pytest

from sizing import pick

ROOT = Path(__file__).resolve().parent.parent
PICK = ROOT / "build" / "sizing" / "pick.txt"


def instances(cell):
    """Instance lines of a cell file as {name: (nodes, model, parameters)}."""
    found = {}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        line = re.split(r"[;$]", line, maxsplit=1)[0].strip()
        if not line or line[0] in "*." or line[0].lower() not in "xrc":
            continue
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        found[words[0].lower()] = (positional[:-1], positional[-1], parameters)
    return found


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    assert match, f"not a number: {text}"
    return float(match[1]) * scale.get(match[2], 1.0)


@pytest.fixture(scope="module")
def chosen():
    print(f"reading {PICK}")
    return pick.read(PICK)


def test_pick_is_two_stages(chosen):
    assert chosen["stages"] == 2, "the cells hold two stages; a pick of another count needs new cells"


def test_gain_transistors(chosen):
    print("checking ligain_gm against the pick")
    cells = instances("ligain_gm")
    width, length = chosen["finger_width_um"], chosen["length_um"]
    for stage, name in ((1, "xm1"), (2, "xm2")):
        nodes, model, parameters = cells[name]
        assert model == "sky130_fd_pr__nfet_01v8"
        assert int(parameters["nf"]) == chosen[f"fingers_{stage}"], name
        assert number(parameters["w"]) == pytest.approx(width * chosen[f"fingers_{stage}"]), name
        assert number(parameters["l"]) == pytest.approx(length), name
        for key in ("ad", "as", "pd", "ps"):
            assert number(parameters[key]) > 0, f"{name} has no {key}"


def test_replicas(chosen):
    print("checking each stage's replica and its met4 lift")
    cells = instances("ligain_gm")
    total = 0
    for stage in (1, 2):
        nodes, model, parameters = cells[f"xrep{stage}"]
        fingers = int(parameters["nf"])
        total += fingers
        assert nodes[0] == nodes[1] == f"vrep{stage}", "the replica is diode-connected"
        assert fingers == chosen[f"replica_{stage}_fingers"]
        assert 10 * fingers == chosen[f"fingers_{stage}"], "each replica is a tenth of its own stage"
        assert number(parameters["w"]) == pytest.approx(chosen["finger_width_um"] * fingers)
        assert number(parameters["l"]) == pytest.approx(chosen["length_um"])
        for key in ("ad", "as", "pd", "ps"):
            assert number(parameters[key]) > 0, f"xrep{stage} has no {key}"

        nodes, model, parameters = cells[f"rcomp{stage}"]
        assert nodes == ["vrep", f"vrep{stage}"]
        assert model == "sky130_fd_pr__res_generic_m4", "the lift is the kit's met4 resistor, not an ideal one"
        assert number(parameters["w"]) == pytest.approx(chosen["metal4_width_um"])
        assert number(parameters["l"]) == pytest.approx(chosen[f"compensation_{stage}_length_um"])
    assert total == chosen["replica_fingers"]
    assert "rcomp" not in cells and "xrep" not in cells


def test_coil_metal():
    print("checking that the coils' series metal is the kit's met5 resistor")
    text = (ROOT / "cells" / "ligain_ind.spice").read_text()
    metal = [line.split() for line in text.splitlines() if line.lower().startswith("rmetal")]
    assert len(metal) == 1 and metal[0][3] == "sky130_fd_pr__res_generic_m5"


def test_passives(chosen):
    print("checking ligain_rf and its drawn network against the pick")
    cells = {**instances("ligain_rf"), **instances("ligain_rfnet")}

    def side(name):
        _, model, parameters = cells[name]
        assert model == "sky130_fd_pr__cap_mim_m3_1", name
        assert number(parameters["w"]) == number(parameters["l"]), name
        return number(parameters["w"])

    def poly(name):
        _, model, parameters = cells[name]
        assert model == "sky130_fd_pr__res_generic_po", name
        assert number(parameters["w"]) == pytest.approx(chosen["poly_width_um"]), name
        return number(parameters["l"])

    def coil(name):
        _, model, parameters = cells[name]
        assert model == "ligain_ind", name
        value = number(parameters["ind"])
        assert value <= 10e-9, f"{name} is over 10 nH"
        return value * 1e9

    assert side("xcin") == pytest.approx(chosen["input_mim_side_um"])
    assert coil("xlin") == pytest.approx(chosen["input_inductance_nh"])
    assert poly("xrgate") == pytest.approx(chosen["filter_length_um"])
    assert side("xcgate") == pytest.approx(chosen["filter_mim_side_um"])
    for stage in (1, 2):
        assert coil(f"xl{stage}") == pytest.approx(chosen[f"drain_inductance_{stage}_nh"])
        assert side(f"xct{stage}") == pytest.approx(chosen[f"drain_mim_{stage}_side_um"])
        assert poly(f"xrf{stage}") == pytest.approx(chosen[f"feedback_{stage}_length_um"])
    assert side("xcout") == pytest.approx(chosen["output_mim_side_um"])
    assert side("xcshunt") == pytest.approx(chosen["drain_shunt_mim_side_um"])
    assert ("xlout" in cells) == (chosen["output_inductance_nh"] > 0)


def test_topology():
    print("checking the chain's connections")
    rf = {**instances("ligain_rf"), **instances("ligain_rfnet")}
    gm = instances("ligain_gm")
    assert rf["xl1"][0] == ["rail", "d1"] and rf["xl2"][0] == ["rail", "d2"]
    assert rf["xrf1"][0] == ["d1", "g1"] and rf["xrf2"][0] == ["d2", "d1"]
    # the input MIM's top plate on the gate, its bottom plate on the 50 ohm side
    assert rf["xcin"][0] == ["g1", "rfin"] and rf["xcout"][0] == ["d2", "rfout"]
    # no resistor loads the input gate but the feedback
    assert [name for name, (nodes, model, _) in rf.items() if "g1" in nodes and "res" in model] == ["xrf1"]
    assert rf["xcgate"][0] == ["railg", "vss_rf"]
    # stage 1's drain shunt, its MIM's bottom plate on the RF ground
    assert rf["xcshunt"][0] == ["d1", "vss_rf"]
    assert gm["xm1"][0] == ["d1", "g1", "vss_rf", "vss_rf"] and gm["xm2"][0] == ["d2", "d1", "vss_rf", "vss_rf"]


# The specification's limits and the project's own rows that the transistor check of the pick must meet at each of
# its eleven points, so that a pick whose check misses one fails here and not only in a log line. K must stay above 1
# and |delta| below 1; the dB limits may be reached.
CHECK_LIMITS = {"s21_db": lambda value: value >= 12.0, "s11_db": lambda value: value <= -7.0,
                "s22_db": lambda value: value <= -10.0, "k_min": lambda value: value > 1.0,
                "k_ground_min": lambda value: value > 1.0, "delta_max": lambda value: value < 1.0}
SPREAD_LIMIT_DB = 4.0
CHECK_POINTS = 11


def test_pick_check_meets_the_limits(chosen):
    print("checking the pick's transistor check against the limits at every point it ran")
    for figure, holds in CHECK_LIMITS.items():
        values = {key: value for key, value in chosen.items() if key.startswith("check_") and key.endswith("_" + figure)}
        assert len(values) == CHECK_POINTS, f"the check gave {figure} at {len(values)} points, not {CHECK_POINTS}"
        missed = {key: value for key, value in values.items() if not holds(value)}
        assert not missed, f"the pick's check misses {figure}: {missed}"
    assert chosen["check_spread_db"] <= SPREAD_LIMIT_DB


def test_source_metal_is_the_drawn_one():
    print("checking the sizing network's source metal against the core's drawn returns at tt and 27 C")
    sys.path.insert(0, str(ROOT / "layout"))
    import metal
    from sizing import chain
    record = json.loads((ROOT / "build" / "layout" / "ligain_core_metal.json").read_text())
    unit = metal.units("typ", 27.0)
    for stage, value in enumerate(chain.SOURCE_METAL, 1):
        drawn = metal.resistance(record["paths"][f"stage{stage}"], unit)
        assert value == pytest.approx(drawn, abs=0.005), f"stage {stage}: {value} ohm in sizing, {drawn:.4f} drawn"

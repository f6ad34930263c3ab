# Current density of the drawn blocks' DC paths

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))
import density  # noqa: E402
import metal  # noqa: E402

CASES = ROOT / "tests" / "cases" / "density"


def test_kit_limits():
    print("checking the kit's technology LEF: met1 2.8 mA/um, met3 6.8 mA/um, via1 0.29 mA and via2 0.48 mA a cut")
    limit = metal.limits()
    assert limit["met1"] == pytest.approx(2.8) and limit["met3"] == pytest.approx(6.8)
    assert limit["via1"] == pytest.approx(0.29) and limit["via2"] == pytest.approx(0.48)


def test_round_limits_and_bad_files():
    print("checking round-number limits, the LEF's name via for via1, and a missing or garbled limit")
    limit = metal.limits(CASES / "round.lef")
    assert limit["via1"] == pytest.approx(0.25) and limit["met5"] == pytest.approx(4.0)
    with pytest.raises(metal.KitError, match="via2"):
        metal.limits(CASES / "no_via2.lef")
    with pytest.raises(metal.KitError, match="met3"):
        metal.limits(CASES / "garbled.lef")
    with pytest.raises(metal.KitError, match="cannot be read"):
        metal.limits(CASES / "missing.lef")


def test_black_derating():
    print("checking Black's derating from 90 to 125 C: about 0.374 at n = 2 and 0.7 eV, its square at n = 1")
    assert metal.derating() == pytest.approx(0.3741, abs=5e-4)
    assert metal.derating(exponent=1) == pytest.approx(metal.derating() ** 2, rel=1e-9)
    assert metal.derating(rated=125.0) == pytest.approx(1.0)
    assert metal.derating(activation=1.4) < metal.derating()
    with pytest.raises(metal.KitError):
        metal.derating(exponent=0)


def test_ratio_of_a_track_and_a_cut_array():
    print("checking 1 mA in 0.5 um of met1 and 0.6 mA through 3 via1 cuts against round limits halved")
    limit = metal.limits(CASES / "round.lef")
    pieces = metal.density([{"name": "track", "kind": "met1", "width": 500, "current": 1.0},
                            {"name": "cuts", "kind": "via1", "cuts": 3, "current": 0.6}], limit, 0.5)
    assert pieces[0]["ratio"] == pytest.approx(4.0)
    assert pieces[1]["ratio"] == pytest.approx(1.6)
    assert pieces[1]["limit"] == pytest.approx(0.375)


def test_worst_in_either_order():
    print("checking that the worst piece is found whichever comes first")
    limit = metal.limits(CASES / "round.lef")
    low = {"name": "wide", "kind": "met2", "width": 4000, "current": 1.0}
    high = {"name": "narrow", "kind": "met2", "width": 400, "current": 1.0}
    for order in ([low, high], [high, low]):
        assert metal.worst(metal.density(order, limit, 1.0))["name"] == "narrow"
    with pytest.raises(metal.KitError):
        metal.worst([])


def test_malformed_pieces_fail():
    print("checking that a piece without a width, with a negative current or of an unknown layer fails")
    limit = metal.limits(CASES / "round.lef")
    for piece in ({"name": "a", "kind": "met1", "current": 1.0},
                  {"name": "b", "kind": "via2", "width": 400, "current": 1.0},
                  {"name": "c", "kind": "met1", "width": 400, "current": -1.0},
                  {"name": "d", "kind": "poly", "width": 400, "current": 1.0},
                  {"name": "e", "kind": "met1", "width": 0, "current": 1.0}):
        with pytest.raises(metal.KitError):
            metal.density([piece], limit, 1.0)


def test_block_currents(tmp_path):
    print("checking the currents record: a block's devices, a missing block, a garbled value, a missing file")
    path = tmp_path / "currents.json"
    path.write_text(json.dumps({"blocks": {"ligain_ea": {"xm6": 0.1, "xmt": 0.02}}}))
    assert metal.block_currents("ligain_ea", path) == {"xm6": 0.1, "xmt": 0.02}
    with pytest.raises(metal.KitError, match="no currents"):
        metal.block_currents("ligain_cmp", path)
    path.write_text(json.dumps({"blocks": {"ligain_ea": {"xm6": "high"}}}))
    with pytest.raises(metal.KitError, match="no number"):
        metal.block_currents("ligain_ea", path)
    with pytest.raises(metal.KitError, match="cannot be read"):
        metal.block_currents("ligain_ea", tmp_path / "missing.json")


def test_committed_record_covers_every_drawn_block():
    print("checking that layout/dc_currents.json holds the chain's stages and names its run")
    data = json.loads(metal.CURRENTS.read_text())
    assert "fast" in data["where"] and "code 31" in data["where"] and data["run"]
    core = metal.block_currents("ligain_core")
    assert 1.0 < core["xm1"] < 8.0 and 1.0 < core["xm2"] < 8.0


def test_report_reads_the_worst():
    print("checking the bench's worst piece from two pieces, in either order, and no pieces at all")
    pieces = [{"name": "a", "kind": "met2", "width": 1000, "current": 0.5},
              {"name": "b", "kind": "via2", "cuts": 1, "current": 0.5}]
    for order in (pieces, pieces[::-1]):
        worst = density.report(order)
        assert worst["name"] == "b"
        assert worst["ratio"] == pytest.approx(0.5 / (0.48 * metal.derating()))
    with pytest.raises(metal.KitError, match="no current-density pieces"):
        density.report([])


def test_blocks_keep_their_own_currents():
    print("checking that two blocks with a device of the same path keep their currents apart, in both modes")
    modes = {"normal": {("ligain_ea", "x0"): 0.1, ("ligain_cmp", "x0"): 0.2, ("ligain_cmp", "x1"): 0.3},
             "test": {("ligain_ea", "x0"): 0.4, ("ligain_cmp", "x0"): 0.5, ("ligain_cmp", "x1"): 0.6}}
    assert density.of_block(modes, "ligain_ea") == {"normal": {"x0": 0.1}, "test": {"x0": 0.4}}
    assert density.of_block(modes, "ligain_cmp") == {"normal": {"x0": 0.2, "x1": 0.3}, "test": {"x0": 0.5, "x1": 0.6}}
    assert density.of_block(modes, "ligain_core") == {"normal": {}, "test": {}}
    assert [density.short(cell) for cell in ("ligain_core", "ligain_sense")] == ["core", "sense"]


def test_loads_add_scale_and_take_the_larger():
    print("checking loads: a track of half xa and a quarter xb, the larger of two sides, and their values")
    load = metal.loads(["xa", "xb"])
    track = 0.5 * load["xa"] + load["xb"] / 4
    assert track.alternatives == [{"xa": 0.5, "xb": 0.25}]
    assert track.value({"xa": 2.0, "xb": 4.0}) == pytest.approx(2.0)
    assert sum([load["xa"], load["xb"]]).value({"xa": 1.0, "xb": 3.0}) == pytest.approx(4.0)
    either = metal.larger(load["xa"], 2 * load["xb"])
    swapped = metal.larger(2 * load["xb"], load["xa"])
    for currents, expected in (({"xa": 5.0, "xb": 1.0}, 5.0), ({"xa": 1.0, "xb": 1.0}, 2.0)):
        assert either.value(currents) == swapped.value(currents) == pytest.approx(expected)
    assert metal.larger(0, load["xa"]) == load["xa"]
    assert metal.larger(0.3, 0.7) == 0.7
    assert not metal.Load() and load["xa"]
    with pytest.raises(metal.KitError, match="mixed"):
        metal.larger(0.5, load["xa"])


def test_recorded_pieces_take_their_simulated_currents():
    print("checking pieces written with their devices: read back at simulated currents, in either order")
    load = metal.loads(["xa", "xb"])
    pieces = [{"name": "drop", "kind": "met1", "width": 260, "current": load["xa"]},
              {"name": "track", "kind": "met2", "width": 800, "current": metal.larger(load["xa"], 0.5 * load["xb"])}]
    written = metal.carried(pieces)
    assert written[1] == {"name": "track", "kind": "met2", "width": 800, "carries": [{"xa": 1.0}, {"xb": 0.5}]}
    for order in (written, written[::-1]):
        found = {piece["name"]: piece["current"] for piece in metal.piece_currents(order, {"xa": 0.2, "xb": 1.0})}
        assert found == {"drop": pytest.approx(0.2), "track": pytest.approx(0.5)}
    with pytest.raises(metal.KitError, match="no device shares"):
        metal.carried([{"name": "drop", "kind": "met1", "width": 260, "current": 0.2}])


def test_recorded_pieces_that_cannot_be_read_fail():
    print("checking that a piece with a device left unsimulated, a garbled share or no devices fails")
    base = {"name": "drop", "kind": "met1", "width": 260}
    with pytest.raises(metal.KitError, match="no simulated current for xc"):
        metal.piece_currents([{**base, "carries": [{"xc": 1.0}]}], {"xa": 0.2})
    for carries in ([{"xa": "half"}], [{"xa": -1.0}], [{}], [], None, {"xa": 1.0}):
        with pytest.raises(metal.KitError):
            metal.piece_currents([{**base, "carries": carries}], {"xa": 0.2})
    with pytest.raises(metal.KitError, match="names no devices"):
        metal.piece_currents([{**base, "current": 0.2}], {"xa": 0.2})


def block_devices(name, spice=None):
    text = (CASES / name).read_text() if spice is None else spice
    cells = density.subcircuits(text)
    return density.flatten(cells, "block"), cells["block"][0]


def test_extracted_devices_carry_the_schematic_ones():
    print("matching an extraction to its schematic: fingers either way round, a dummy, a split load and a tap")
    drawn, ports = block_devices("schematic.spice")
    assert {device["name"]: device["nets"] for device in drawn if device["kind"] == "resistor"} == {
        "xr0": ["vdd", "xload_mid"], "xr1": ["xload_mid", "out"], "rtap": ["out", "sense"]}
    simulated, _ = block_devices("whole.spice")
    shares = density.matched(drawn, simulated, ports)
    carriers = {name: (sorted(device["path"] for device in found), share) for name, (found, share) in shares.items()}
    assert carriers == {"xa": (["x0", "x1", "x2", "x3"], pytest.approx(0.75)),
                        "xb": (["x0", "x1", "x2", "x3"], pytest.approx(0.25)),
                        "xr0": (["x5"], 1.0), "xr1": (["x5"], 1.0), "rtap": (["r8"], 1.0)}
    assert density.vector(shares["xr0"][0][0], "xdut.xblk") == "@r.xdut.xblk.x5.rsky130_fd_pr__res_generic_po[i]"
    assert density.vector(shares["rtap"][0][0], "xdut.xblk") == "@r.xdut.xblk.r8[i]"
    assert density.vector(next(d for d in shares["xa"][0] if d["path"] == "x1"), "xdut.xblk") == \
        "@m.xdut.xblk.x1.msky130_fd_pr__nfet_01v8[id]"

    # the larger mode of each device
    modes = {"normal": {"x0": 1.0, "x1": 1.0, "x2": 1.0, "x3": 1.0, "x5": 0.1, "r8": 0.0},
             "test": {"x0": 0.5, "x1": 0.5, "x2": 0.5, "x3": 0.5, "x5": 0.3, "r8": 0.01}}
    currents = density.largest(shares, modes)
    assert currents == {"xa": pytest.approx(3.0), "xb": pytest.approx(1.0), "xr0": pytest.approx(0.3),
                        "xr1": pytest.approx(0.3), "rtap": pytest.approx(0.01)}
    with pytest.raises(metal.KitError, match="no simulated current of r8"):
        density.largest(shares, {"normal": {key: value for key, value in modes["normal"].items() if key != "r8"}})


def test_extraction_in_reverse_order_matches_alike():
    print("matching the same extraction with its lines in reverse order")
    drawn, ports = block_devices("schematic.spice")
    text = (CASES / "whole.spice").read_text().splitlines()
    reverse = "\n".join(text[:2] + text[2:-1][::-1] + text[-1:])
    simulated, _ = block_devices(None, reverse)
    shares = density.matched(drawn, simulated, ports)
    assert {name: share for name, (_, share) in shares.items()} == {
        "xa": pytest.approx(0.75), "xb": pytest.approx(0.25), "xr0": 1.0, "xr1": 1.0, "rtap": 1.0}
    assert [device["path"] for device in shares["xr0"][0]] in (["x5"], ["x7"])


def test_extraction_short_of_the_schematic_fails():
    print("checking that a missing finger, a missing tap and a broken load fail the match")
    drawn, ports = block_devices("schematic.spice")
    text = (CASES / "whole.spice").read_text()
    cases = {"X3 ": "holds 6 where the schematic holds 8", "R9 ": "no simulated device on the terminals of rtap",
             "X6 ": "does not run between two nets|no simulated device"}
    for line, message in cases.items():
        kept = "\n".join(row for row in text.splitlines() if not row.startswith(line))
        simulated, _ = block_devices(None, kept)
        with pytest.raises(metal.KitError, match=message):
            density.matched(drawn, simulated, ports)
    with pytest.raises(metal.KitError, match="no readable w"):
        block_devices(None, text.replace("w=2 l=0.5", "w=two l=0.5", 1))


def test_netlist_must_hold_the_cell(tmp_path):
    print("checking that the bench stops on a missing netlist, an unreadable one and one without the cell")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt ligain_sense pass_out rail\n.ends\n")
    density.extracted(["ligain_sense"], str(netlist))
    with pytest.raises(metal.KitError, match="no ligain_ea"):
        density.extracted(["ligain_sense", "ligain_ea"], str(netlist))
    with pytest.raises(metal.KitError, match="SIGNOFF_NETLIST"):
        density.extracted(["ligain_sense"], None)
    with pytest.raises(metal.KitError, match="cannot be read"):
        density.extracted(["ligain_sense"], str(tmp_path / "missing.spice"))


STACK = """
import json, sys
sys.path.insert(0, sys.argv[1])
from devices import *
drawing = Drawing()
devices = {"xm": ("sky130_fd_pr__nfet_01v8", sys.argv[2].split(","), {"w": 4.0, "l": 0.15, "nf": 2})}
row = Row(drawing, "row", [island(devices, [("xm", True), ("xm", False)])])
stack = Stack(drawing, "top", -3000, row.width + 3000)
stack.stack([("p", "vss"), row, ("p", "vss")])
trunks = place_trunks(stack, {"d", "s", "g"}, {"s": -2000, "vss": -1200}, {}, [])
stack.draw(trunks)
print(json.dumps(stack.density({"xm": 1.0}, {"d", "s", "g"}, trunks)))
"""


@pytest.mark.parametrize("nets", ["d,g,s,vss", "s,g,d,vss"])
def test_stack_pieces_of_a_two_finger_device(nets):
    print(f"checking a two-finger device ({nets}) at 1 mA: 1 mA in its drain's drop, 0.5 mA in each source's")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE, the Python with the klayout module, is not set")
    result = subprocess.run([python, "-c", STACK, str(ROOT / "layout"), nets], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    pieces = json.loads(result.stdout.splitlines()[-1])
    middle, outer = ("d", "s") if nets.startswith("d") else ("s", "d")
    drops = {piece["name"]: piece["current"] for piece in pieces if piece["kind"] == "met1"}
    assert sorted(current for name, current in drops.items() if name.startswith(f"{middle} at")) == [1.0]
    assert sorted(current for name, current in drops.items() if name.startswith(f"{outer} at")) == [0.5, 0.5]
    trunks = {piece["name"]: piece["current"] for piece in pieces if piece["kind"] == "met3"}
    assert trunks == {"d trunk": pytest.approx(1.0), "s trunk": pytest.approx(1.0)}
    assert not any(piece["name"].startswith("g ") for piece in pieces)

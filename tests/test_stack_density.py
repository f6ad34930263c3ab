# Stack pieces of diodes, wide drops and wide tracks

import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

STACK = """
import json, sys
sys.path.insert(0, sys.argv[1])
from devices import *
options = json.loads(sys.argv[3])
drawing = Drawing()
devices = {"xm": ("sky130_fd_pr__nfet_01v8", sys.argv[2].split(","), {"w": 4.0, "l": 0.15, "nf": 2})}
chosen = island(devices, [("xm", True), ("xm", False)])
chosen["straps"] = options.get("straps", {})
row = Row(drawing, "row", [chosen])
widths = {tuple(key.split(":")): value for key, value in options.get("tracks", {}).items()}
stack = Stack(drawing, "top", -3000, row.width + 3000, widths)
stack.stack([("p", "vss"), row, ("p", "vss")])
trunks = place_trunks(stack, {"d", "s"}, {"s": -2000, "vss": -1200}, {}, [])
stack.draw(trunks)
tracks = [[net, track["side"], track["y"], track["h"]] for net, found in stack.tracks.items() for track in found]
drops = sorted({shape.bbox().width() for shape in stack.top.shapes(drawing.layout.layer(*MET1)).each()})
import metal
pieces = stack.density({"xm": 1.0}, {"d", "s"}, trunks)
loads = metal.carried(stack.density(metal.loads(["xm"]), {"d", "s"}, trunks))
print(json.dumps({"pieces": pieces, "loads": loads, "tracks": tracks, "top": row.y + row.height, "drops": drops}))
"""


def stack(nets, options):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE, the Python with the klayout module, is not set")
    result = subprocess.run([python, "-c", STACK, str(ROOT / "layout"), nets, json.dumps(options)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout.splitlines()[-1])


def test_diode_gate_pad_carries_nothing():
    print("checking a diode at 1 mA: its drain's drop carries 1 mA and the gate pad below that drain nothing")
    pieces = stack("d,d,s,vss", {})["pieces"]
    drops = [piece["current"] for piece in pieces if piece["kind"] == "met1" and piece["name"].startswith("d at")]
    assert drops == [pytest.approx(1.0)]
    joints = [piece["current"] for piece in pieces if piece["kind"] == "via2" and piece["name"].startswith("d track")]
    assert joints == [pytest.approx(1.0)]


def test_wide_drain_strap_is_drawn_and_counted():
    print("checking a drain strapped 0.4 um wide: its drop piece and its drawn m1 are 0.4 um, the sources' 0.26 um")
    found = stack("d,g,s,vss", {"straps": {"d": 400}})
    widths = {piece["name"].split()[0]: piece["width"] for piece in found["pieces"] if piece["kind"] == "met1"}
    assert widths == {"d": 400, "s": 260}
    assert 400 in found["drops"]
    plain = stack("d,g,s,vss", {})
    assert {piece["width"] for piece in plain["pieces"] if piece["kind"] == "met1"} == {260}
    assert 400 not in plain["drops"]


def test_wide_track_keeps_its_space():
    print("checking a 3.2 um drain track set for its row and side alone: 0.3 um to its neighbours, 0.18 um elsewhere")
    found = stack("d,g,s,vss", {"tracks": {"row:d:up": 3200}})
    tracks = {(net, side): (y - h // 2, y + h // 2) for net, side, y, h in found["tracks"]}
    assert tracks[("d", "up")][1] - tracks[("d", "up")][0] == 3200
    assert tracks[("g", "down")][1] - tracks[("g", "down")][0] == 320
    wide_low, wide_high = tracks[("d", "up")]
    neighbours = [edge for (net, side), ends in tracks.items() if side == "up" and net != "d" for edge in ends]
    assert all(edge <= wide_low - 300 or edge >= wide_high + 300 for edge in neighbours + [found["top"]])
    plain = stack("d,g,s,vss", {})
    low, high = sorted((y - h // 2, y + h // 2) for net, side, y, h in plain["tracks"] if side == "up")[0]
    assert low - plain["top"] == 180



def test_pieces_name_the_device_they_carry():
    print("checking that the same stack written with its devices' loads names xm with each piece's share")
    found = stack("d,g,s,vss", {})
    assert [piece["name"] for piece in found["loads"]] == [piece["name"] for piece in found["pieces"]]
    for piece, number in zip(found["loads"], found["pieces"]):
        assert all(set(alternative) == {"xm"} for alternative in piece["carries"])
        assert max(alternative["xm"] for alternative in piece["carries"]) == pytest.approx(number["current"])
    tracks = [piece for piece in found["loads"] if piece["kind"] == "met2"]
    assert tracks and all(len(piece["carries"]) <= 2 for piece in tracks)

# Current density of the error amplifier and the comparator

import hashlib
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


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE, the Python with the klayout module, is not set")
    return python


def test_transistors_of_an_extraction():
    print("counting fingers: three lvt pair fingers either way round, a pmos, a kit-style nmos in u; no dummy")
    found = metal.transistors((CASES / "extracted.spice").read_text(), "block")
    assert found == {"sky130_fd_pr__nfet_01v8_lvt w=5 l=2": 3, "sky130_fd_pr__pfet_01v8_lvt w=4 l=1": 1,
                     "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15": 1}


def test_transistors_of_a_bad_netlist():
    print("checking that an unreadable width and a missing subcircuit fail")
    with pytest.raises(metal.KitError, match="readable w"):
        metal.transistors((CASES / "garbled.spice").read_text(), "block")
    with pytest.raises(metal.KitError, match="holds no"):
        metal.transistors((CASES / "extracted.spice").read_text(), "ligain_ea")


def test_record_must_count_the_extraction():
    print("checking the record's fingers against an extraction: equal, one short, one extra, none")
    netlist = (CASES / "extracted.spice").read_text()
    drawn = metal.transistors(netlist, "block")
    assert density.same_transistors({"transistors": drawn}, netlist, "block") == 5
    short = {**drawn, "sky130_fd_pr__nfet_01v8_lvt w=5 l=2": 2}
    with pytest.raises(metal.KitError, match="2 drawn, 3 extracted"):
        density.same_transistors({"transistors": short}, netlist, "block")
    extra = {**drawn, "sky130_fd_pr__pfet_01v8 w=2 l=0.15": 1}
    with pytest.raises(metal.KitError, match="1 drawn, 0 extracted"):
        density.same_transistors({"transistors": extra}, netlist, "block")
    with pytest.raises(metal.KitError, match="counts no transistors"):
        density.same_transistors({"density": []}, netlist, "block")


def test_record_of_pieces_only(tmp_path):
    print("reading a record that holds pieces and no paths, and one whose pieces are no list")
    gds, record = tmp_path / "block.gds", tmp_path / "block_metal.json"
    gds.write_bytes(b"drawn")
    digest = hashlib.sha256(b"drawn").hexdigest()
    piece = {"name": "a", "kind": "met2", "width": 400, "current": 0.1}
    record.write_text(json.dumps({"gds": digest, "density": [piece]}))
    assert metal.load(record, gds, "density", list)["density"] == [piece]
    with pytest.raises(metal.KitError, match="no paths"):
        metal.load(record, gds)
    record.write_text(json.dumps({"gds": digest, "density": {"a": piece}}))
    with pytest.raises(metal.KitError, match="no density"):
        metal.load(record, gds, "density", list)


STACK = """
import json, sys
sys.path.insert(0, sys.argv[1])
from devices import *
drawing = Drawing()
devices = {"xm": ("sky130_fd_pr__nfet_01v8", ["d", "g", "s", "vss"], {"w": 4.0, "l": 0.15, "nf": 2})}
with_dummy(devices, "xm")
chosen = island(devices, [("dummy", True), ("xm", True), ("xm", False), ("dummy", True)])
row = Row(drawing, "row", [chosen])
stack = Stack(drawing, "top", -3000, row.width + 3000)
stack.stack([("p", "vss"), row, ("p", "vss")])
print(json.dumps(stack.transistors()))
"""


def test_drawn_fingers_read_as_their_extraction():
    print("checking that a drawn two-finger device between dummies counts as its extraction does")
    result = subprocess.run([klayout_python(), "-c", STACK, str(ROOT / "layout")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    drawn = json.loads(result.stdout.splitlines()[-1])
    assert drawn == {"sky130_fd_pr__nfet_01v8 w=2 l=0.15": 2}
    assert drawn == metal.transistors((CASES / "two_fingers.spice").read_text(), "top")


def draw(cell, folder):
    print(f"drawing {cell} into {folder}")
    out = folder / f"{cell}.gds"
    result = subprocess.run([klayout_python(), str(ROOT / "layout" / f"{cell}.py"), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "current-density pieces" in result.stdout
    return json.loads((folder / f"{cell}_metal.json").read_text())


def test_comparator_load_heads_carry_their_loads(tmp_path):
    print("checking that each of the 16 load-bar heads carries its load's whole current through its via1")
    record = draw("ligain_cmp", tmp_path)
    heads = [piece for piece in record["density"] if "load_bank" in piece["name"]]
    via1 = [piece for piece in heads if piece["kind"] == "via1"]
    assert len(via1) == 16
    assert sorted(json.dumps(piece["carries"]) for piece in via1) == sorted(
        [json.dumps([{"xra": 1.0}])] * 8 + [json.dumps([{"xrb": 1.0}])] * 8)
    assert all(piece["cuts"] > 1 for piece in heads if piece["kind"] == "mcon")
    currents = metal.piece_currents(via1, {"xra": 0.05, "xrb": 0.1})
    assert sorted(piece["current"] for piece in currents) == [0.05] * 8 + [0.1] * 8


def test_amplifier_nulling_resistor_carries_its_own_current(tmp_path):
    print("checking that the nulling resistor's heads, straps and cuts carry xrz's current and nothing else")
    record = draw("ligain_ea", tmp_path)
    pieces = [piece for piece in record["density"] if piece["name"].startswith("xrz ")]
    assert {piece["kind"] for piece in pieces} == {"mcon", "met1", "via1", "met2", "via2", "met3"}
    assert all(piece["carries"] == [{"xrz": 1.0}] for piece in pieces)
    assert all("current" not in piece for piece in record["density"])

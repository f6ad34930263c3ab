# Trip-point measurement of the comparator's offset bench

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "blocks" / "cmp_trip.sp"
STANDIN = ROOT / "tests" / "cases" / "bench" / "cmp_trip_standin.spice"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def offset_of(tmp_path, offset, slope=2e4, polarity=1):
    """Run the bench's own control block on the stand-in and return the printed offset_mv, or None."""
    control = re.search(r"^\.control$.*?^\.endc$", BENCH.read_text(), re.M | re.S)
    assert control, "the bench has no control block"
    circuit = STANDIN.read_text().replace("OFFSET", f"({offset})").replace("SLOPE", f"({polarity * slope})")
    deck = tmp_path / "trip.sp"
    deck.write_text(f"cmp_trip on a stand-in\n{circuit}\n{control.group(0)}\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    found = re.findall(r"^offset_mv\s*=\s*(\S+)", run.stdout, re.M)
    return float(found[-1]) if found else None


@pytest.mark.parametrize("offset", [0.3e-3, -0.7e-3])
def test_known_offset_and_its_sign(tmp_path, offset):
    print(f"reading a stand-in offset of {offset * 1e3:+.1f} mV")
    assert offset_of(tmp_path, offset) == pytest.approx(offset * 1e3, abs=0.005)


def test_inverted_output_reads_the_same_trip(tmp_path):
    print("reading the trip of a stand-in whose output falls as inp rises")
    assert offset_of(tmp_path, 1.2e-3, polarity=-1) == pytest.approx(1.2, abs=0.005)


def test_offset_out_of_range_prints_nothing(tmp_path):
    print("checking that a stand-in that never trips within the sweep gives no offset")
    assert offset_of(tmp_path, 8e-3) is None

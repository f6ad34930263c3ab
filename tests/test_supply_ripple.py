# Supply ripple, network views and coil currents of the command benches

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ligain_sim as sim  # noqa: E402
import rfnet_parasitic  # noqa: E402
import supply_ripple  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "ripple"


def test_table_and_worst_in_band():
    print("checking a three-point table: rfout worst at 2.5 GHz (-20 dB), rail worst at 2.45 GHz (-14 dB)")
    frequency, (supply, rail, out) = supply_ripple.read_table(CASES / "band.txt")
    worst, where = supply_ripple.worst_in(frequency, out / supply, 2.4e9, 2.5e9)
    assert worst == pytest.approx(-20.0, abs=1e-3) and where == pytest.approx(2.5e9)
    worst, where = supply_ripple.worst_in(frequency, rail / supply, 2.4e9, 2.5e9)
    assert worst == pytest.approx(20 * np.log10(0.2), abs=1e-3) and where == pytest.approx(2.45e9)
    assert supply_ripple.at(frequency, out / supply, 2.45e9) == pytest.approx(20 * np.log10(0.02), abs=1e-3)


def test_worst_in_either_order():
    print("checking that the highest level is found whether it comes first or last")
    frequency = np.array([1e6, 2e6])
    for ratio in (np.array([0.5, 0.05]), np.array([0.05, 0.5])):
        assert supply_ripple.worst_in(frequency, ratio, 1e6, 2e6)[0] == pytest.approx(20 * np.log10(0.5))


def test_missing_band_point_and_garbled_table_fail():
    print("checking that a band with no point, a frequency off the grid and a garbled table fail")
    frequency = np.array([1e6, 2e6])
    with pytest.raises(sim.BenchError):
        supply_ripple.worst_in(frequency, np.array([1, 1]), 2.4e9, 2.5e9)
    with pytest.raises(sim.BenchError):
        supply_ripple.at(frequency, np.array([1, 1]), 1e4)
    with pytest.raises((sim.BenchError, ValueError)):
        supply_ripple.read_table(CASES / "garbled.txt")


def test_coil_currents():
    print("checking that each coil's current adds its loss resistor to its inductor, and the chain all three coils")
    assert sim.coil_current("xl1") == "(l.xdut.xrf.xl1.lcoil#branch + @r.xdut.xrf.xl1.rloss[i])"
    assert all(f"xrf.{coil}.rloss" in sim.CHAIN_CURRENT for coil in sim.COILS)
    assert len(sim.COIL_VECTORS) == 6
    with pytest.raises(sim.BenchError):
        sim.coil_current("xl9")


def test_schematic_beside_its_extraction():
    print("checking that the network's own cell is renamed whole, so that both views can sit in one deck")
    text = rfnet_parasitic.schematic()
    assert text.startswith(".subckt ligain_rfnet_schematic ") and text.endswith(".ends ligain_rfnet_schematic")
    assert "xcgate" in text and "ligain_rfnet " not in text


def test_bodies_on_both_ends():
    print("checking that each poly resistor of the network gets half its body on each end")
    lines = rfnet_parasitic.bodies()
    assert lines and all("sky130_fd_pr__model__parasitic__cap_p2ps" in line for line in lines)
    assert len(lines) % 2 == 0
    # half of the stage-1 feedback resistor's length, as the cell gives it, on its d1 end
    length = float(re.search(r"^xrf1 d1 g1 \S+ w=1 l=([\d.]+)", (ROOT / "cells" / "ligain_rfnet.spice").read_text(),
                             re.M)[1])
    assert any(line.startswith("xrf1body0 d1 ground ") and line.endswith(f" l={length / 2:g}") for line in lines)


def test_untied_substrate_counted():
    print("checking that each node's capacitance to the untied substrate is summed, in either order, in its cell only")
    found = rfnet_parasitic.untied(CASES.parent / "rfnet" / "untied.spice")
    assert found["d1"] == pytest.approx(3.0) and found["d2"] == pytest.approx(3.5) and found["g1"] == 0.0
    with pytest.raises(sim.BenchError):
        rfnet_parasitic.untied(CASES / "band.txt")

# Report reading of the logic's flow

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def text(name):
    return (CASES / name).read_text()


def test_figures_of_a_routed_run():
    print("reading the figures file of a routed run")
    scenes, counts, area = flow.timing_figures(text("figures.txt"))
    assert sorted(scenes) == ["fast", "fast_hot", "slow", "slow_hot"]
    assert scenes["slow"]["library"] == "sky130_fd_sc_hd__ss_n40C_1v60"
    assert scenes["slow"]["setup"] == pytest.approx(56.2019)
    assert scenes["fast"]["hold"] == pytest.approx(0.0946)
    assert counts == {"antenna_nets": 0, "slew_violations": 0, "cap_violations": 0, "cells": 161}
    assert area == pytest.approx(1699.1)
    assert flow.worst(scenes, "setup") == (pytest.approx(56.2019), "slow")
    assert flow.worst(scenes, "hold") == (pytest.approx(0.0946), "fast")


@pytest.mark.parametrize("slow, fast, expected", [(-0.3, 0.2, "slow"), (0.2, -0.3, "fast")])
def test_worst_over_corners_both_orders(slow, fast, expected):
    print(f"picking the worst hold slack of slow {slow} and fast {fast}")
    scenes = {"slow": {"setup": 1.0, "hold": slow}, "fast": {"setup": 2.0, "hold": fast}}
    assert flow.worst(scenes, "hold") == (-0.3, expected)
    assert flow.worst(dict(reversed(list(scenes.items()))), "hold") == (-0.3, expected)


@pytest.mark.parametrize("name, message", [
    ("figures_garbled.txt", "line 3 is not understood"),
    ("figures_unconstrained.txt", "no constrained setup path at fast"),
])
def test_garbled_figures_fail(name, message):
    print(f"checking that {name} fails")
    with pytest.raises(flow.FlowError, match=message):
        flow.timing_figures(text(name))


def test_missing_corner_or_count_fails():
    print("checking that a figures file without the fast corner or a count fails")
    lines = text("figures.txt").splitlines()
    without_fast = "\n".join(line for line in lines if not line.startswith("scene fast "))
    with pytest.raises(flow.FlowError, match="no slack at the fast corner"):
        flow.timing_figures(without_fast)
    without_cells = "\n".join(line for line in lines if not line.startswith("cells "))
    with pytest.raises(flow.FlowError, match="lack cells"):
        flow.timing_figures(without_cells)
    with pytest.raises(flow.FlowError, match="no slack"):
        flow.timing_figures("")


def test_route_report_counts_and_matches_log():
    print("counting the detailed router's violations against its last logged count")
    assert flow.route_violations(text("route_drc.rpt"), text("route.log")) == 17
    assert flow.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_report_garbled_or_disagreeing_fails():
    print("checking that a cut, foreign or disagreeing route report fails")
    with pytest.raises(flow.FlowError, match="ends inside an entry"):
        flow.route_violations(text("route_drc_truncated.rpt"), text("route.log"))
    with pytest.raises(flow.FlowError, match="entry 1 is not understood"):
        flow.route_violations("a\nb\nc\n", text("route.log"))
    with pytest.raises(flow.FlowError, match="logged 42"):
        flow.route_violations(text("route_drc.rpt"), text("route.log").split("[INFO DRT-0195] Start 1st")[0])
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(text("route_drc.rpt"), "")


def layout_report(categories, items):
    """A KLayout report database with the given rule names and one item for each rule in items."""
    names = "".join(f"<category><name>{name}</name><categories/></category>" for name in categories)
    entries = "".join(f"<item><category>'{name}'</category><cell>ligain_ctrl</cell><values>"
                      f"<value>edge-pair: (0,0;0,2)|(0.1,2;0.1,0)</value></values></item>" for name in items)
    return (f'<?xml version="1.0" encoding="utf-8"?><report-database><top-cell>ligain_ctrl</top-cell>'
            f"<categories>{names}</categories><cells/><items>{entries}</items></report-database>")


def test_layout_report_counts_items():
    print("counting items in KLayout DRC reports")
    assert flow.layout_violations(layout_report(["m1.1", "m1.2"], ["m1.1", "m1.2"])) == 2
    assert flow.layout_violations(layout_report(["m1.1", "m1.2"], [])) == 0


def test_layout_report_garbled_fails():
    print("checking that a cut or foreign layout DRC report fails")
    whole = layout_report(["m1.1"], ["m1.1"])
    with pytest.raises(flow.FlowError, match="not readable"):
        flow.layout_violations(whole[: len(whole) // 2])
    with pytest.raises(flow.FlowError, match="lacks"):
        flow.layout_violations("<report-database><categories/></report-database>")


def test_missing_report_fails(tmp_path):
    print("checking that a missing report fails")
    with pytest.raises(flow.FlowError, match="is missing"):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_bench_without_run_folder_prints_no_figure():
    print("running the bench without SIGNOFF_DIR")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], capture_output=True, text=True,
                            env=environment, cwd=ROOT, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stdout
    assert " = " not in result.stdout


def test_bench_without_flow_home_prints_no_figure(tmp_path):
    print("running the bench without FLOW_HOME")
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], capture_output=True, text=True,
                            env=environment, cwd=ROOT, timeout=60)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stdout
    assert " = " not in result.stdout

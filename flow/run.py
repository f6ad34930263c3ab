#!/usr/bin/env python3
# ligain_ctrl place and route

import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
PLATFORM = "sky130hd"
DESIGN = "ligain_ctrl"
# The flow's own lvs target fails as installed on sky130hd, so it is not run here.
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish", "drc"]
TIME_LIMIT_S = 900
# OpenSTA reports a slack of about 1e21 ns where no path is constrained.
UNCONSTRAINED_NS = 1e6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCENE_LINE = re.compile(rf"scene (\w+) (\S+) setup ({NUMBER}) hold ({NUMBER})")
COUNT_LINE = re.compile(r"(antenna_nets|slew_violations|cap_violations|cells) (\d+)")
AREA_LINE = re.compile(rf"area_um2 ({NUMBER})")
DRT_TYPE = re.compile(r"violation type: \S.*")
DRT_SOURCES = re.compile(r"\s+srcs:.*")
DRT_BOX = re.compile(r"\s+bbox = \(.*\) - \(.*\) on Layer \S+")
DRT_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(RuntimeError):
    pass


def log(message):
    print(f"[flow] {message}", flush=True)


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def timing_figures(text):
    """Slack at each view and the final checks, from the figures file that report.tcl writes."""
    scenes = {}
    counts = {}
    area = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        scene = SCENE_LINE.fullmatch(line.strip())
        count = COUNT_LINE.fullmatch(line.strip())
        area_match = AREA_LINE.fullmatch(line.strip())
        if scene:
            name, library, setup, hold = scene.groups()
            if name in scenes:
                raise FlowError(f"scene {name} is reported twice")
            scenes[name] = {"library": library, "setup": float(setup), "hold": float(hold)}
        elif count:
            counts[count.group(1)] = int(count.group(2))
        elif area_match:
            area = float(area_match.group(1))
        else:
            raise FlowError(f"figures line {number} is not understood: {line.strip()[:80]}")

    for name in ("slow", "fast"):
        if name not in scenes:
            raise FlowError(f"no slack at the {name} corner")
    for name, values in scenes.items():
        for check in ("setup", "hold"):
            if not math.isfinite(values[check]) or abs(values[check]) > UNCONSTRAINED_NS:
                raise FlowError(f"no constrained {check} path at {name}")
    missing = [name for name in ("antenna_nets", "slew_violations", "cap_violations", "cells") if name not in counts]
    if area is None:
        missing.append("area_um2")
    if missing:
        raise FlowError("figures lack " + " ".join(missing))
    return scenes, counts, area


def worst(scenes, check):
    """The lowest slack of one check over every view, with the view's name."""
    name = min(scenes, key=lambda scene: scenes[scene][check])
    return scenes[name][check], name


def route_violations(report_text, log_text):
    """Violations in the detailed router's report, which must agree with the count in its log."""
    lines = [line for line in report_text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError("the route DRC report ends inside an entry")
    for start in range(0, len(lines), 3):
        entry = lines[start:start + 3]
        if not (DRT_TYPE.fullmatch(entry[0]) and DRT_SOURCES.fullmatch(entry[1]) and DRT_BOX.fullmatch(entry[2])):
            raise FlowError(f"route DRC entry {start // 3 + 1} is not understood: {entry[0].strip()[:80]}")
    count = len(lines) // 3

    totals = DRT_TOTAL.findall(log_text)
    if not totals:
        raise FlowError("the detailed router's log has no violation count")
    if int(totals[-1]) != count:
        raise FlowError(f"the route DRC report lists {count} violations but the router logged {totals[-1]}")
    return count


def layout_violations(report_text):
    """Items in KLayout's DRC report database of the final GDS."""
    try:
        root = ElementTree.fromstring(report_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the layout DRC report is not readable: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise FlowError("the layout DRC report lacks its categories or items")
    return len(items.findall("item"))


def run_stage(command, log_file, deadline, environment):
    """One make target, its output appended to the flow log; its tail is shown when it fails."""
    remaining = deadline - time.monotonic()
    if remaining <= 0:
        raise FlowError(f"time limit of {TIME_LIMIT_S} s reached")
    with open(log_file, "a") as output:
        output.write(f"\n$ {' '.join(command)}\n")
        output.flush()
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, cwd=log_file.parent,
                                   env=environment, start_new_session=True)
        try:
            status = process.wait(timeout=remaining)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"time limit of {TIME_LIMIT_S} s reached") from None
    if status != 0:
        tail = log_file.read_text(errors="replace").splitlines()[-25:]
        sys.stderr.write("".join(f"  | {line}\n" for line in tail))
        raise FlowError(f"{command[-1]} failed with status {status}, see {log_file}")


def flow(run_dir):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no Makefile in FLOW_HOME ({flow_home})")

    # Start from an empty work folder
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log_file = run_dir / "flow.log"
    log_file.write_text("")
    environment = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    # Run the stock flow and the layout DRC
    started = time.monotonic()
    deadline = started + TIME_LIMIT_S
    for stage in STAGES:
        log(f"{stage} ...")
        stage_started = time.monotonic()
        run_stage(make + [stage], log_file, deadline, environment)
        log(f"{stage} done in {time.monotonic() - stage_started:.0f} s")

    # Time the routed block at every view
    log("timing the routed block")
    run_stage(make + [f"RUN_SCRIPT={REPORT_SCRIPT}", "RUN_LOG_NAME_STEM=7_figures", "run"], log_file, deadline,
              environment)

    # Read the reports
    tail = Path(PLATFORM) / DESIGN / "base"
    reports = work / "reports" / tail
    logs = work / "logs" / tail
    scenes, counts, area = timing_figures(read(reports / "7_figures.txt"))
    route = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    layout = layout_violations(read(reports / "6_drc.lyrdb"))
    for name, values in scenes.items():
        log(f"{name} ({values['library']}): setup {values['setup']:.3f} ns, hold {values['hold']:.3f} ns")

    setup, setup_scene = worst(scenes, "setup")
    hold, hold_scene = worst(scenes, "hold")
    log(f"worst setup at {setup_scene}, worst hold at {hold_scene}")
    figures = {"setup_slack_ns": setup, "hold_slack_ns": hold,
               "violations": route + layout + counts["antenna_nets"]}
    for name, values in scenes.items():
        figures[f"setup_slack_{name}_ns"] = values["setup"]
        figures[f"hold_slack_{name}_ns"] = values["hold"]
    figures.update({"route_drc": route, "layout_drc": layout, "antenna_nets": counts["antenna_nets"],
                    "slew_violations": counts["slew_violations"], "cap_violations": counts["cap_violations"],
                    "cells": counts["cells"], "area_um2": area, "wall_s": round(time.monotonic() - started)})
    return figures


def main():
    parser = argparse.ArgumentParser(description="Place and route ligain_ctrl and print its figures.")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    try:
        folder = arguments.out or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise FlowError("SIGNOFF_DIR is not set and no --out was given")
        run_dir = Path(folder).resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
        figures = flow(run_dir)
    except FlowError as error:
        print(f"flow failed: {error}", flush=True)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Controller flow on sky130hd

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "flow"
RTL = ROOT / "rtl" / "lamcaldac_ctrl.sv"
DESIGN = "lamcaldac_ctrl"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
SCENES = ["slow", "fast"]
THREADS = 2


class FlowError(Exception):
    pass


def run_folder():
    """The bench's own folder under signoff, or a new one in /tmp."""
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        return folder
    return Path(tempfile.mkdtemp(prefix="lamcaldac_flow_", dir="/tmp"))


def make(folder, target, log, extra=()):
    """Run one target of the stock Makefile in the run folder, its output to log."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    command = ["make", "--file", str(Path(flow_home, "Makefile")),
               f"DESIGN_CONFIG={folder / 'design' / 'config.mk'}",
               f"WORK_HOME={folder}", f"NUM_CORES={THREADS}", *extra, target]

    # Yosys's abc hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), flush=True)
        raise FlowError(f"make {target} failed with code {result.returncode}, log in {log}")


def worst_slack(text, scene, side):
    """Worst slack of every path group that report_checks printed under its marker."""
    block = re.search(rf"^readout slack {scene} {side}\n(.*?)(?=^readout )", text, re.S | re.M)
    if not block:
        raise FlowError(f"no {side} slack report for {scene}")
    slacks = []
    for line in block.group(1).splitlines():
        words = line.split()
        if not words or words == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue

        # Group names such as "gated clock" hold spaces, so the slack is the last word
        group, _, slack = line.strip().rpartition(" ")
        if not group.strip() or not re.fullmatch(r"-?\d+(\.\d+)?", slack):
            raise FlowError(f"unread line in the {side} slack report for {scene}: {line}")
        slacks.append(float(slack))
    if not slacks:
        raise FlowError(f"no slack figure in the {side} report for {scene}:\n{block.group(1)}")
    return min(slacks)


def route_errors(folder):
    """Routing DRC errors from the route stage's metrics."""
    metrics = folder / "logs" / "sky130hd" / DESIGN / "base" / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"{metrics} is missing")
    value = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise FlowError(f"{metrics} has no integer detailedroute__route__drc_errors")
    return value


def antenna_violations(folder):
    """Nets in the antenna report after routing, checked against the route log's count."""
    report = folder / "reports" / "sky130hd" / DESIGN / "base" / "drt_antennas.log"
    log = folder / "logs" / "sky130hd" / DESIGN / "base" / "5_2_route.log"
    if not report.is_file() or not log.is_file():
        raise FlowError(f"{report} or {log} is missing")
    text = report.read_text(errors="replace")
    nets = re.findall(r"^Net: \S+", text, re.M)
    if text.strip() and not nets:
        raise FlowError(f"{report} could not be read:\n{text[:400]}")

    # The report's check is the last one in the log
    found = re.findall(r"Found (\d+) net violations", log.read_text(errors="replace"))
    if not found:
        raise FlowError(f"{log} has no antenna check")
    if int(found[-1]) != len(nets):
        raise FlowError(f"{report} lists {len(nets)} nets where the route log found {found[-1]}")
    return len(nets)


def main():
    started = time.time()
    folder = run_folder()
    print(f"flow: run folder {folder}", flush=True)

    # Copy the design and its templates
    design = folder / "design"
    design.mkdir()
    for template in TEMPLATES.iterdir():
        shutil.copy(template, design)
    shutil.copy(RTL, design)

    for stage in STAGES:
        print(f"flow: {stage} ({(time.time() - started) / 60:.1f} min)", flush=True)
        make(folder, stage, folder / f"make_{stage}.log")

    # Read the routed design at each corner
    print(f"flow: readout ({(time.time() - started) / 60:.1f} min)", flush=True)
    log = folder / "make_readout.log"
    make(folder, "run", log, [f"RUN_SCRIPT={design / 'slack.tcl'}", "RUN_LOG_NAME_STEM=readout"])
    text = log.read_text(errors="replace") + "readout end\n"

    setup = {scene: worst_slack(text, scene, "max") for scene in SCENES}
    hold = {scene: worst_slack(text, scene, "min") for scene in SCENES}
    cells = re.search(r"^readout cells (\d+)$", text, re.M)
    die = re.search(r"^readout die (\S+) (\S+)$", text, re.M)
    if not cells or not die:
        raise FlowError(f"no cell count or die size in {log}")
    errors = route_errors(folder)
    antennas = antenna_violations(folder)

    for scene in SCENES:
        print(f"setup_slack_{scene}_ns = {setup[scene]:.4f}")
        print(f"hold_slack_{scene}_ns = {hold[scene]:.4f}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"route_drc_errors = {errors}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {errors + antennas}")
    print(f"cells = {cells.group(1)}")
    print(f"die_width_um = {float(die.group(1)):.2f}")
    print(f"die_height_um = {float(die.group(2)):.2f}")
    print(f"flow_minutes = {(time.time() - started) / 60:.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow.py: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

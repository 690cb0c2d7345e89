"""OpenROAD flow of the readout slice"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "gerstrip_slice"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish", "drc")
THREADS = 2


class FlowError(RuntimeError):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


# Parsers of the flow's reports

def read_metrics(path):
    """Metrics that one step of the flow wrote as JSON."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing metrics {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"metrics {path} hold no table")
    return metrics


def metric(metrics, key):
    """One number from a step's metrics, never a default."""
    if key not in metrics:
        raise FlowError(f"metric {key} missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    return value


def parse_corner_slack(text):
    """Worst setup and hold slack at each library, in ns, from the final report's corner table."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s+(setup|hold)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*", line)
        if not match:
            raise FlowError(f"unparsed slack line: {line!r}")
        corner, check, value = match.groups()
        slack[(corner, check)] = float(value)
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                raise FlowError(f"no {check} slack for the {corner} library")
    return slack


def parse_drc_count(text):
    """The KLayout DRC count, which the flow writes as one integer."""
    words = text.split()
    if len(words) != 1 or not words[0].isdigit():
        raise FlowError(f"unparsed DRC count: {text!r}")
    return int(words[0])


def parse_die(text):
    """Die width and height in um from a DEF's DIEAREA."""
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.MULTILINE)
    area = re.search(r"^\s*DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", text, re.MULTILINE)
    if not units or not area:
        raise FlowError("no UNITS or rectangular DIEAREA in the DEF")
    scale = int(units.group(1))
    left, bottom, right, top = (int(value) for value in area.groups())
    return (right - left) / scale, (top - bottom) / scale


def parse_elapsed(text):
    """Seconds from the elapsed time that GNU time adds to each step's log."""
    times = re.findall(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.", text, re.MULTILINE)
    if len(times) != 1:
        raise FlowError(f"expected one elapsed time, found {len(times)}")
    hours, minutes, seconds = times[0]
    return int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)


# Run folders

def folders(work):
    work = Path(work)
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("logs", "reports", "results", "objects")}


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def figures(work):
    """The slice's figures from a finished run."""
    place = folders(work)
    logs, reports, results = place["logs"], place["reports"], place["results"]

    # Timing at each library
    slack = parse_corner_slack(read_text(reports / "6_corner_slack.rpt"))
    found = {
        "setup_slack_ns": min(slack[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns": min(slack[(corner, "hold")] for corner in CORNERS),
    }
    for corner in CORNERS:
        found[f"setup_slack_{corner}_ns"] = slack[(corner, "setup")]
        found[f"hold_slack_{corner}_ns"] = slack[(corner, "hold")]

    # Routing, DRC and antennas
    route = read_metrics(logs / "5_2_route.json")
    route_errors = metric(route, "detailedroute__route__drc_errors")
    antenna_nets = metric(route, "detailedroute__antenna__violating__nets")
    drc_errors = parse_drc_count(read_text(reports / "6_drc_count.rpt"))
    found["route_drc_errors"] = route_errors
    found["drc_errors"] = drc_errors
    found["antenna_nets"] = antenna_nets
    found["violations"] = route_errors + drc_errors + antenna_nets

    # Size
    final = read_metrics(logs / "6_report.json")
    width, height = parse_die(read_text(results / "6_final.def"))
    found["area_um2"] = metric(final, "finish__design__die__area")
    found["width_um"] = width
    found["height_um"] = height
    found["cells"] = metric(final, "finish__design__instance__count__stdcell")
    found["utilization_pct"] = 100 * metric(final, "finish__design__instance__utilization")

    # Run time of every step
    step_logs = sorted(logs.glob("*.log"))
    if not step_logs:
        raise FlowError(f"no step logs in {logs}")
    runtime = 0.0
    for log in step_logs:
        try:
            runtime += parse_elapsed(log.read_text())
        except FlowError as error:
            raise FlowError(f"{log.name}: {error}") from None
    found["runtime_s"] = runtime
    return found


# Flow run

def drc_deck(work):
    """A run-time copy of the platform's KLayout DRC deck on one thread."""
    deck = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
    text = deck.read_text()
    text, count = re.subn(r"^threads\(\d+\)", "threads(1)", text, flags=re.MULTILINE)
    if count != 1:
        raise FlowError(f"no threads() line in {deck}")
    copy = Path(work) / f"{PLATFORM}.lydrc"
    copy.write_text(text)
    return copy


def run_flow(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    work = Path(work).resolve()

    # Start from an empty run folder
    for folder in folders(work).values():
        if folder.exists():
            shutil.rmtree(folder)
    work.mkdir(parents=True, exist_ok=True)
    home = work / "home"
    home.mkdir(exist_ok=True)

    environment = dict(os.environ, HOME=str(home), NUM_CORES=str(THREADS))
    environment.pop("MAKEFLAGS", None)
    environment.pop("MFLAGS", None)
    command = ["make", "-C", str(flow_home), "--no-print-directory",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}",
               f"KLAYOUT_DRC_FILE={drc_deck(work)}"]

    # One make call a step, logged apart
    for step in STEPS:
        log = work / f"make_{step}.log"
        progress(f"{step} ...")
        start = time.monotonic()
        with open(log, "w") as output:
            result = subprocess.run(command + [step], env=environment, stdout=output, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
            raise FlowError(f"{step} failed (exit {result.returncode}), see {log}\n{tail}")
        progress(f"{step} done in {time.monotonic() - start:.0f} s")


def default_work():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the readout slice through the OpenROAD flow and print its figures")
    parser.add_argument("--work", type=Path, default=None, help="run folder (default build/flow, or $SIGNOFF_DIR/flow)")
    parser.add_argument("--report", action="store_true", help="read the figures of a finished run without running")
    args = parser.parse_args(argv)
    work = args.work or default_work()

    try:
        if not args.report:
            run_flow(work)
        found = figures(work)
    except FlowError as error:
        progress(f"error: {error}")
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

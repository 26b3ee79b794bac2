"""Figures of a sequencer's ORFS run: python3 flow/flow_figures.py [build/flow] [--design sucre_seq]."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNER_TCL = ROOT / "flow" / "flow_corner.tcl"
DESIGN = "sucre_seq"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")

# Slacks beyond this are the timer's infinity, so nothing was timed.
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: cannot read ({error})") from None


# detailed router

def route_violations(report, metrics):
    """The router's final DRC count from its metrics, checked against the entries of its report."""
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the router's metrics hold no final DRC count") from None
    if type(count) is not int or count < 0:
        raise FlowError(f"the router's DRC count reads {count!r}")

    # An empty report is the router's way of saying zero.
    entries = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not (entries and line[0].isspace()):
            raise FlowError(f"unexpected line in the router's DRC report: {line.strip()[:60]}")
    if entries != count:
        raise FlowError(f"the router's report lists {entries} violations and its metrics {count}")
    return count


# KLayout DRC

def klayout_violations(text, top=DESIGN):
    """Markers in a KLayout report database of the given top cell."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC report does not parse ({error})") from None
    if root.tag != "report-database":
        raise FlowError("the KLayout DRC report is no report database")
    if root.findtext("top-cell") != top:
        raise FlowError(f"the KLayout DRC report is not of {top}")
    items = root.find("items")
    if items is None:
        raise FlowError("the KLayout DRC report has no item list")
    return len(items.findall("item"))


# timing

def flow_corners(log):
    """Liberty files of each corner, as the flow's final step read them."""
    corners = {}
    for corner, library in re.findall(r"(?m)^read_liberty -corner (\S+) (\S+)\s*$", log):
        corners.setdefault(corner, []).append(library)
    if sorted(corners) != sorted(CORNERS):
        raise FlowError(f"the flow's final step read the corners {sorted(corners)}, not {list(CORNERS)}")
    return corners


def corner_figures(output):
    """The three figures that flow/flow_corner.tcl prints, each exactly once."""
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "antenna_nets"):
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", output)
        if len(found) != 1:
            raise FlowError(f"{name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{name} reads {found[0]!r}") from None
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise FlowError(f"{name} reads {found[0]}, so nothing was timed")
        figures[name] = value
    return figures


def worst(by_corner):
    """Least slack and most antenna violations over the corners."""
    if not by_corner:
        raise FlowError("no corner was analysed")
    return {
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in by_corner.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in by_corner.values()),
        "antenna_nets": max(figures["antenna_nets"] for figures in by_corner.values()),
    }


def run_corner(openroad, libraries, results, log):
    environment = dict(os.environ,
                       CORNER_LIBERTY=" ".join(libraries),
                       FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_SDC=str(results / "6_final.sdc"),
                       FLOW_SPEF=str(results / "6_final.spef"))
    run = subprocess.run([openroad, "-no_init", "-threads", "1", "-exit", str(CORNER_TCL)],
                         env=environment, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"OpenROAD stopped with status {run.returncode}, see {log}")
    return corner_figures(run.stdout)


# freshness

def check_fresh(outputs, sources):
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise FlowError(f"missing sources: {' '.join(missing)}")
    newest = max(Path(source).stat().st_mtime for source in sources)
    for path in outputs:
        if not path.is_file():
            raise FlowError(f"{path} is missing: run the flow")
        if path.stat().st_mtime < newest:
            raise FlowError(f"{path} is older than the sources: run the flow again")


def sources_of(design):
    """The files that a run of the design depends on."""
    return [ROOT / "rtl" / f"{design}.sv", ROOT / "flow" / "sucre_seq.sdc", ROOT / "flow" / "config.mk"]


def measure(work, sources, openroad="openroad", design=DESIGN):
    results = work / "results" / PLATFORM / design / "base"
    reports = work / "reports" / PLATFORM / design / "base"
    logs = work / "logs" / PLATFORM / design / "base"
    outputs = [results / name for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds")]
    outputs += [reports / "5_route_drc.rpt", reports / "6_drc.lyrdb", logs / "5_2_route.json", logs / "6_report.log"]
    check_fresh(outputs, sources)

    figures = {
        "route_drc": route_violations(read_text(reports / "5_route_drc.rpt"),
                                      read_text(logs / "5_2_route.json")),
        "klayout_drc": klayout_violations(read_text(reports / "6_drc.lyrdb"), design),
    }

    by_corner = {}
    for corner, libraries in flow_corners(read_text(logs / "6_report.log")).items():
        by_corner[corner] = run_corner(openroad, libraries, results, work / f"sta_{corner}.log")
    worst_figures = worst(by_corner)

    figures["antenna_nets"] = int(worst_figures["antenna_nets"])
    figures["violations"] = figures["route_drc"] + figures["klayout_drc"] + figures["antenna_nets"]
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = by_corner[corner]["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = by_corner[corner]["hold_slack_ns"]
    figures["setup_slack_ns"] = worst_figures["setup_slack_ns"]
    figures["hold_slack_ns"] = worst_figures["hold_slack_ns"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="DRC counts and worst slacks of a sequencer's flow run")
    parser.add_argument("work", nargs="?", default="build/flow", help="the flow's WORK_HOME")
    parser.add_argument("--design", default=DESIGN, help="the top module, which names the RTL file")
    parser.add_argument("--openroad", default="openroad")
    args = parser.parse_args(argv)
    try:
        figures = measure(Path(args.work).resolve(), sources_of(args.design), args.openroad, args.design)
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

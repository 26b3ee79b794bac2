"""Known-answer tests of the flow figures."""

import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_figures  # noqa: E402
from flow_figures import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROUTE_REPORT = (CASES / "flow_route_drc.rpt").read_text()
DRC_TWO = (CASES / "flow_drc_two.lyrdb").read_text()
DRC_CLEAN = DRC_TWO[:DRC_TWO.index("<items>")] + "<items>\n </items>\n</report-database>\n"

REPORT_LOG = """OpenROAD 26Q2
read_liberty -corner slow /pdk/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast /pdk/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db results/6_1_fill.odb
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 39,
                       "detailedroute__route__drc_errors": count})


def corner_output(setup, hold, antenna=0):
    return f"OpenROAD 26Q2\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\nantenna_nets = {antenna}\n"


# detailed router

def test_router_report_with_eight_violations():
    assert flow_figures.route_violations(ROUTE_REPORT, metrics(8)) == 8


def test_an_empty_router_report_is_zero_when_the_metrics_agree():
    assert flow_figures.route_violations("", metrics(0)) == 0


def test_router_report_and_metrics_must_agree():
    with pytest.raises(FlowError):
        flow_figures.route_violations("", metrics(3))
    with pytest.raises(FlowError):
        flow_figures.route_violations(ROUTE_REPORT, metrics(0))


@pytest.mark.parametrize("report", ["garbage\n", "\tsrcs: net:_028_\n", ROUTE_REPORT + "Segmentation fault\n"])
def test_a_garbled_router_report_fails(report):
    with pytest.raises(FlowError):
        flow_figures.route_violations(report, metrics(8))


@pytest.mark.parametrize("text", ["", "{", "{}", '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": -1}'])
def test_missing_or_garbled_router_metrics_fail(text):
    with pytest.raises(FlowError):
        flow_figures.route_violations("", text)


# KLayout DRC

def test_klayout_report_with_two_markers():
    assert flow_figures.klayout_violations(DRC_TWO) == 2


def test_klayout_report_without_markers():
    assert flow_figures.klayout_violations(DRC_CLEAN) == 0


@pytest.mark.parametrize("text", ["", DRC_TWO[:len(DRC_TWO) // 2], "<html></html>",
                                  DRC_CLEAN.replace("<items>\n </items>\n", ""),
                                  DRC_CLEAN.replace("<top-cell>sucre_seq", "<top-cell>other")])
def test_a_garbled_klayout_report_fails(text):
    with pytest.raises(FlowError):
        flow_figures.klayout_violations(text)


# corners and slacks

def test_corners_come_from_the_final_step_log():
    corners = flow_figures.flow_corners(REPORT_LOG)
    assert corners == {"slow": ["/pdk/sky130_fd_sc_hd__ss_100C_1v60.lib"],
                       "fast": ["/pdk/sky130_fd_sc_hd__ff_n40C_1v95.lib"]}


@pytest.mark.parametrize("log", ["", REPORT_LOG.replace("-corner fast", "-corner typ"),
                                 "read_liberty /pdk/sky130_fd_sc_hd__tt_025C_1v80.lib\n"])
def test_a_flow_without_both_corners_fails(log):
    with pytest.raises(FlowError):
        flow_figures.flow_corners(log)


def test_corner_figures_known_answer():
    figures = flow_figures.corner_figures(corner_output(3.8535931, 0.5596410, 2))
    assert figures == {"setup_slack_ns": pytest.approx(3.8535931),
                       "hold_slack_ns": pytest.approx(0.5596410), "antenna_nets": 2}


@pytest.mark.parametrize("output", ["", corner_output(1.0, "nan"), corner_output("INF", 1.0),
                                    corner_output(1e30, 1.0), corner_output(1.0, "-1e+30"),
                                    corner_output(1.0, "0.1x"), corner_output(1.0, 1.0) + "hold_slack_ns = 2\n",
                                    corner_output(1.0, 1.0).replace("antenna_nets = 0\n", "")])
def test_missing_or_garbled_corner_figures_fail(output):
    with pytest.raises(FlowError):
        flow_figures.corner_figures(output)


def test_worst_slacks_in_both_orders():
    slow = {"setup_slack_ns": 3.85, "hold_slack_ns": 0.56, "antenna_nets": 0}
    fast = {"setup_slack_ns": 4.61, "hold_slack_ns": 0.10, "antenna_nets": 1}
    for by_corner in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow_figures.worst(by_corner) == {"setup_slack_ns": 3.85, "hold_slack_ns": 0.10,
                                                 "antenna_nets": 1}


def test_negative_slack_is_the_worst():
    by_corner = {"slow": {"setup_slack_ns": -0.2, "hold_slack_ns": 0.3, "antenna_nets": 0},
                 "fast": {"setup_slack_ns": 0.4, "hold_slack_ns": -0.05, "antenna_nets": 0}}
    assert flow_figures.worst(by_corner) == {"setup_slack_ns": -0.2, "hold_slack_ns": -0.05,
                                             "antenna_nets": 0}


# whole run, on a made-up flow tree and a stand-in for OpenROAD

def make_tree(work, route_count=0, design=flow_figures.DESIGN):
    base = Path(flow_figures.PLATFORM) / design / "base"
    results, reports, logs = (work / kind / base for kind in ("results", "reports", "logs"))
    for folder in (results, reports, logs):
        folder.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
        (results / name).write_text("stand-in\n")
    (reports / "5_route_drc.rpt").write_text(ROUTE_REPORT if route_count else "")
    (reports / "6_drc.lyrdb").write_text(DRC_TWO.replace("<top-cell>sucre_seq", f"<top-cell>{design}"))
    (logs / "5_2_route.json").write_text(metrics(route_count))
    (logs / "6_report.log").write_text(REPORT_LOG)
    return work


def stand_in_openroad(folder, by_library, status=0):
    """An executable that prints the figures of the corner whose Liberty it is given."""
    script = folder / "openroad"
    lines = ["#!/bin/sh", 'case "$CORNER_LIBERTY" in']
    for library, output in by_library.items():
        lines.append(f"  *{library}*) printf '%s' '{output}' ;;")
    lines += ["esac", f"exit {status}"]
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    return str(script)


@pytest.fixture
def source(tmp_path):
    path = tmp_path / "sucre_seq.sv"
    path.write_text("module sucre_seq; endmodule\n")
    past = path.stat().st_mtime - 100
    os.utime(path, (past, past))
    return path


def test_whole_run_known_answer(tmp_path, source):
    work = make_tree(tmp_path / "flow", route_count=8)
    openroad = stand_in_openroad(tmp_path, {"ss_100C": corner_output(3.85, 0.56, 0),
                                            "ff_n40C": corner_output(4.61, 0.10, 1)})
    figures = flow_figures.measure(work, [source], openroad)
    assert figures["route_drc"] == 8
    assert figures["klayout_drc"] == 2
    assert figures["antenna_nets"] == 1
    assert figures["violations"] == 11
    assert figures["setup_slack_ns"] == pytest.approx(3.85)
    assert figures["hold_slack_ns"] == pytest.approx(0.10)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.56)


def test_whole_run_fails_when_openroad_fails(tmp_path, source):
    work = make_tree(tmp_path / "flow")
    openroad = stand_in_openroad(tmp_path, {"ss_100C": corner_output(3.85, 0.56),
                                            "ff_n40C": corner_output(4.61, 0.10)}, status=1)
    with pytest.raises(FlowError):
        flow_figures.measure(work, [source], openroad)


@pytest.mark.parametrize("name", ["results/sky130hd/sucre_seq/base/6_final.spef",
                                  "reports/sky130hd/sucre_seq/base/5_route_drc.rpt",
                                  "reports/sky130hd/sucre_seq/base/6_drc.lyrdb",
                                  "logs/sky130hd/sucre_seq/base/6_report.log"])
def test_a_missing_output_fails(tmp_path, source, name):
    work = make_tree(tmp_path / "flow")
    (work / name).unlink()
    with pytest.raises(FlowError):
        flow_figures.measure(work, [source], "false")


def test_outputs_older_than_the_rtl_fail(tmp_path, source):
    work = make_tree(tmp_path / "flow")
    os.utime(source, None)
    gds = work / "results/sky130hd/sucre_seq/base/6_final.gds"
    past = source.stat().st_mtime - 10
    os.utime(gds, (past, past))
    with pytest.raises(FlowError):
        flow_figures.measure(work, [source], "false")


def test_main_exits_non_zero_without_a_flow_run(tmp_path, capsys):
    assert flow_figures.main([str(tmp_path / "nothing")]) == 1
    assert capsys.readouterr().out == ""


# the multiplexer's sequencer, through the same script

MUX = "sucre_mux_seq"


def test_sources_follow_the_design():
    names = [str(path.relative_to(flow_figures.ROOT)) for path in flow_figures.sources_of(MUX)]
    assert names == ["rtl/sucre_mux_seq.sv", "flow/sucre_seq.sdc", "flow/config.mk"]


def test_klayout_report_of_the_named_design():
    report = DRC_TWO.replace("<top-cell>sucre_seq", f"<top-cell>{MUX}")
    assert flow_figures.klayout_violations(report, MUX) == 2
    with pytest.raises(FlowError):
        flow_figures.klayout_violations(DRC_TWO, MUX)


def test_whole_run_of_the_multiplexer_known_answer(tmp_path, source):
    work = make_tree(tmp_path / "flow_mux", design=MUX)
    openroad = stand_in_openroad(tmp_path, {"ss_100C": corner_output(2.5, 0.3, 0),
                                            "ff_n40C": corner_output(4.0, 0.12, 0)})
    figures = flow_figures.measure(work, [source], openroad, MUX)
    assert figures["violations"] == 2
    assert figures["setup_slack_ns"] == pytest.approx(2.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.12)


def test_a_run_of_one_design_read_as_the_other_fails(tmp_path, source):
    work = make_tree(tmp_path / "flow_mux", design=MUX)
    with pytest.raises(FlowError):
        flow_figures.measure(work, [source], "false")
    work = make_tree(tmp_path / "flow")
    with pytest.raises(FlowError):
        flow_figures.measure(work, [source], "false", MUX)


def test_main_fails_for_a_design_without_rtl(tmp_path, capsys):
    assert flow_figures.main([str(tmp_path), "--design", "no_such_sequencer"]) == 1
    assert capsys.readouterr().out == ""

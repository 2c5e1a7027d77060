import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from flow import flow


def write(path, text):
    path.write_text(text)
    return path


def test_derate_takes_the_smaller_of_early_and_late(tmp_path):
    sdc = write(tmp_path / "a.sdc", "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    assert flow.derate_pct(sdc) == pytest.approx(5.0)
    sdc = write(tmp_path / "b.sdc", "set_timing_derate -early 0.97\nset_timing_derate -late 1.08\n")
    assert flow.derate_pct(sdc) == pytest.approx(3.0)


def test_missing_early_derate_reads_as_none(tmp_path):
    sdc = write(tmp_path / "c.sdc", "create_clock -period 500 [get_ports clk2g]\nset_timing_derate -late 1.05\n")
    assert flow.derate_pct(sdc) == 0.0


def test_derate_line_without_a_side_fails(tmp_path):
    sdc = write(tmp_path / "d.sdc", "set_timing_derate 1.05\n")
    with pytest.raises(SystemExit):
        flow.derate_pct(sdc)


def test_route_violations_from_report_and_metrics(tmp_path):
    write(tmp_path / "5_route_drc.rpt", "violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n")
    write(tmp_path / "5_2_route.json", json.dumps({"detailedroute__route__drc_errors": 2}))
    assert flow.route_violations(tmp_path, tmp_path) == 2


def test_route_violations_take_the_larger_count(tmp_path):
    write(tmp_path / "5_route_drc.rpt", "")
    write(tmp_path / "5_2_route.json", json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flow.route_violations(tmp_path, tmp_path) == 3


def test_missing_router_report_fails(tmp_path):
    write(tmp_path / "5_2_route.json", json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(SystemExit):
        flow.route_violations(tmp_path, tmp_path)


SDC = (flow.FLOW / "constraint.sdc").read_text()


def test_the_project_constraints_pass(tmp_path):
    checked = flow.check_constraints(write(tmp_path / "good.sdc", SDC))
    assert checked["faults"] == []
    assert checked["derate_pct"] == pytest.approx(5.0)
    assert checked["periods"] == {"clk2g": pytest.approx(500), "clk1g": pytest.approx(1000)}


def test_early_derate_above_one_stops(tmp_path):
    slipped = SDC.replace("set_timing_derate -early 0.95", "set_timing_derate -early 1.05")
    assert slipped != SDC
    checked = flow.check_constraints(write(tmp_path / "slip.sdc", slipped))
    assert checked["derate_pct"] == pytest.approx(-5.0)
    assert checked["faults"] == ["early derate 1.05 is not below 1"]


def test_late_derate_at_one_stops(tmp_path):
    checked = flow.check_constraints(write(tmp_path / "late.sdc", SDC.replace("-late 1.05", "-late 1.0")))
    assert checked["faults"] == ["late derate 1 is not above 1"]


def test_missing_derate_stops(tmp_path):
    missing = "\n".join(line for line in SDC.splitlines() if "-late" not in line)
    checked = flow.check_constraints(write(tmp_path / "missing.sdc", missing))
    assert checked["faults"] == ["no late derate"]
    assert checked["derate_pct"] == 0.0


def test_wrong_clock_period_stops(tmp_path):
    checked = flow.check_constraints(write(tmp_path / "period.sdc", SDC.replace("-period 1000", "-period 900")))
    assert checked["periods"]["clk1g"] == pytest.approx(900)
    assert checked["faults"] == ["clk1g has a period of 900 ps, not 1000 ps (16 UI)"]


def test_missing_clock_stops(tmp_path):
    missing = "\n".join(line for line in SDC.splitlines() if "create_clock -name clk2g" not in line)
    checked = flow.check_constraints(write(tmp_path / "clock.sdc", missing))
    assert checked["faults"] == ["clk2g has no create_clock"]


def test_continued_and_commented_lines(tmp_path):
    text = ("# set_timing_derate -early 1.2\ncreate_clock -period 500 \\\n  [get_ports clk2g]\n"
            "create_clock -name {clk1g} -period 1000 [get_ports clk1g]\n"
            "set_timing_derate -early 0.9 ; set_timing_derate -late 1.1\n")
    checked = flow.check_constraints(write(tmp_path / "joined.sdc", text))
    assert checked["faults"] == []
    assert checked["derate_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("line", ["set_timing_derate -early $derate",
                                  "set_timing_derate -early -late 0.95",
                                  "create_clock -name clk2g -period [expr 8 * $ui] [get_ports clk2g]",
                                  "create_clock -period 500 [get_ports {clk2g clk1g}]"])
def test_unreadable_line_fails(tmp_path, line):
    with pytest.raises(SystemExit) as stopped:
        flow.check_constraints(write(tmp_path / "unread.sdc", SDC + line + "\n"))
    assert stopped.value.code == 1


def test_cores_follow_the_affinity(monkeypatch):
    monkeypatch.setattr(flow.os, "sched_getaffinity", lambda pid: {0, 1})
    assert flow.default_cores() == 2
    monkeypatch.setattr(flow.os, "sched_getaffinity", lambda pid: set(range(16)))
    assert flow.default_cores() == flow.MAX_CORES == 8


def test_cores_under_taskset():
    if shutil.which("taskset") is None or not {0, 1} <= os.sched_getaffinity(0):
        pytest.skip("taskset or cores 0 and 1 are not available")
    result = subprocess.run(["taskset", "-c", "0,1", sys.executable, "-c",
                             "from flow import flow; print(flow.default_cores())"],
                            cwd=flow.ROOT, capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "2"


def run_main(monkeypatch, capsys, sdc, work):
    monkeypatch.setattr(flow, "flow_home", lambda: work)
    monkeypatch.setattr(flow, "make_variable", lambda command, name: [str(sdc)])
    monkeypatch.setattr(flow, "run_flow", lambda command, work: pytest.fail("the flow was started"))
    monkeypatch.setattr(sys, "argv", ["flow.py", "--work", str(work / "run")])
    flow.main()
    printed = capsys.readouterr().out
    return dict(re.findall(r"^(\w+) = (\S+)$", printed, re.M)), printed


def test_slip_stops_with_figures_and_exit_zero(tmp_path, monkeypatch, capsys):
    sdc = write(tmp_path / "slip.sdc", SDC.replace("-early 0.95", "-early 1.05"))
    figures, printed = run_main(monkeypatch, capsys, sdc, tmp_path)
    assert set(figures) == {"derate_pct", "clk2g_period_ps", "clk1g_period_ps", "cpu_s", "wall_s"}
    assert float(figures["derate_pct"]) == pytest.approx(-5.0)
    assert float(figures["clk2g_period_ps"]) == pytest.approx(500)
    assert "flow: stopped before synthesis" in printed
    assert not (tmp_path / "run").exists()


def test_wrong_period_stops_with_figures(tmp_path, monkeypatch, capsys):
    sdc = write(tmp_path / "period.sdc", SDC.replace("-period 500", "-period 400"))
    figures, _ = run_main(monkeypatch, capsys, sdc, tmp_path)
    assert float(figures["clk2g_period_ps"]) == pytest.approx(400)
    assert float(figures["derate_pct"]) == pytest.approx(5.0)
    assert not any(name.endswith("slack_slow_ps") for name in figures)

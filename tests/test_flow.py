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


LOADS = """corner_setup_slack = 117.31
clock_cap_unit = 1.0000000036274937e-15
clock_clk2g_nets = 1
clock_clk2g_sinks = 1
clock_clk2g_pin_cap = 0.5334
clock_clk2g_wire_cap = 1.5000
clock_clk1g_nets = 1
clock_clk1g_sinks = 2
clock_clk1g_pin_cap = 0.9475
clock_clk1g_wire_cap = 0.4000
"""


def test_clock_loads_read_pins_and_wire():
    loads = flow.clock_loads(LOADS)
    assert loads["clk2g"] == {"sinks": 1, "pins_ff": pytest.approx(0.5334), "wire_ff": pytest.approx(1.5)}
    assert loads["clk1g"] == {"sinks": 2, "pins_ff": pytest.approx(0.9475), "wire_ff": pytest.approx(0.4)}


@pytest.mark.parametrize("old, new", [("clock_clk1g_wire_cap = 0.4000\n", ""),
                                      ("clock_clk2g_pin_cap = 0.5334", "clock_clk2g_pin_cap = 0.53fF"),
                                      ("clock_clk2g_nets = 1", "clock_clk2g_nets = 0"),
                                      ("clock_clk1g_sinks = 2", "clock_clk1g_sinks = 0"),
                                      ("1.0000000036274937e-15", "1e-12"),
                                      ("clock_cap_unit = 1.0000000036274937e-15\n", "")])
def test_clock_loads_missing_or_garbled_fail(old, new):
    broken = LOADS.replace(old, new)
    assert broken != LOADS
    with pytest.raises(SystemExit):
        flow.clock_loads(broken)


def test_clock_load_script_on_a_small_netlist(tmp_path):
    # One flop clock pin on clk2g and two on clk1g, with 1.5 and 0.4 fF of wire in the SPEF
    home = os.environ.get("FLOW_HOME")
    if not home or shutil.which("openroad") is None:
        pytest.skip("OpenROAD or its flow is not installed")
    platform = flow.pathlib.Path(home) / "platforms" / "asap7"
    liberty = sorted((platform / "lib" / "NLDM").glob("asap7sc7p5t_SEQ_SLVT_SS_nldm_*.lib"))
    lefs = [platform / "lef" / "asap7_tech_1x_201209.lef", platform / "lef" / "asap7sc7p5t_28_SL_1x_220121a.lef"]
    if not liberty or not all(path.is_file() for path in lefs):
        pytest.skip("the ASAP7 platform files are not installed")
    write(tmp_path / "top.v", "module top (clk2g, clk1g, d, q0, q1, q2);\n  input clk2g, clk1g, d;\n"
          "  output q0, q1, q2;\n  DFFHQNx1_ASAP7_75t_SL f0 (.CLK(clk2g), .D(d), .QN(q0));\n"
          "  DFFHQNx1_ASAP7_75t_SL f1 (.CLK(clk1g), .D(d), .QN(q1));\n"
          "  DFFHQNx1_ASAP7_75t_SL f2 (.CLK(clk1g), .D(d), .QN(q2));\nendmodule\n")
    write(tmp_path / "top.spef", '*SPEF "IEEE 1481-1998"\n*DESIGN "top"\n*DATE "0"\n*VENDOR "0"\n*PROGRAM "0"\n'
          '*VERSION "0"\n*DESIGN_FLOW "0"\n*DIVIDER /\n*DELIMITER :\n'
          "*BUS_DELIMITER [ ]\n*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n"
          "*PORTS\nclk2g I\nclk1g I\n\n"
          "*D_NET clk2g 1.5\n*CONN\n*P clk2g I\n*I f0:CLK I\n*CAP\n1 clk2g 0.75\n2 f0:CLK 0.75\n"
          "*RES\n1 clk2g f0:CLK 10\n*END\n\n"
          "*D_NET clk1g 0.4\n*CONN\n*P clk1g I\n*I f1:CLK I\n*I f2:CLK I\n*CAP\n1 clk1g 0.4\n"
          "*RES\n1 clk1g f1:CLK 5\n2 clk1g f2:CLK 5\n*END\n")
    script = "".join(f"read_lef {path}\n" for path in lefs) + (
        f"read_liberty {liberty[0]}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
        f"read_spef {tmp_path / 'top.spef'}\n{flow.CLOCK_LOAD_TCL}")
    write(tmp_path / "loads.tcl", script)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tmp_path / "loads.tcl")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    loads = flow.clock_loads(result.stdout)
    assert loads["clk2g"]["sinks"] == 1 and loads["clk1g"]["sinks"] == 2
    assert loads["clk2g"]["wire_ff"] == pytest.approx(1.5)
    assert loads["clk1g"]["wire_ff"] == pytest.approx(0.4)
    assert 0.2 < loads["clk2g"]["pins_ff"] < 2
    assert loads["clk1g"]["pins_ff"] == pytest.approx(2 * loads["clk2g"]["pins_ff"], rel=1e-3)

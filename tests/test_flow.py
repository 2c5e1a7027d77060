import json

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

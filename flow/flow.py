#!/usr/bin/env python3
"""rx_top through the stock OpenROAD flow."""
import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
CONFIG = FLOW / "config.mk"
DESIGN = "rx_top"
FLOW_TIMEOUT_S = 5400
STA_TIMEOUT_S = 600
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}


def log(message):
    print(message, flush=True)


def fail(message):
    log(f"flow: {message}")
    raise SystemExit(1)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found on PATH")
    return pathlib.Path(home)


def make_command(home, work, config, cores):
    return ["make", "-C", str(home), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
            f"ENNIS_ROOT={ROOT}", f"NUM_CORES={cores}"]


def make_variable(command, name):
    """Read one variable as the flow's make sees it."""
    result = subprocess.run(command + [f"print-{name}"], capture_output=True, text=True, timeout=120)
    match = re.search(rf"^{name}:\s*(.*)$", result.stdout, re.M)
    if result.returncode != 0 or not match or not match.group(1).strip():
        fail(f"make print-{name} gave nothing")
    return match.group(1).split()


def run_flow(command, work):
    """Run every stage to the final layout, logging to the work folder."""
    log(f"flow: running the stock flow in {work} (log flow.log)")
    started = time.time()
    with open(work / "flow.log", "w") as output:
        try:
            result = subprocess.run(command + ["finish"], stdout=output, stderr=subprocess.STDOUT,
                                    timeout=FLOW_TIMEOUT_S, start_new_session=True)
        except subprocess.TimeoutExpired:
            fail(f"the flow ran past {FLOW_TIMEOUT_S} s")
    log(f"flow: make finish returned {result.returncode} after {time.time() - started:.0f} s")
    if result.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-25:]
        log("\n".join(tail))
        fail("the flow failed")


def route_violations(reports, logs):
    """Count the detailed router's violations from its report and its metrics."""
    report = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    if not report.is_file() or not metrics.is_file():
        fail("the router's violation report or metrics are missing")
    listed = len(re.findall(r"^\s*violation type", report.read_text(errors="replace"), re.M))
    counted = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if counted is None:
        fail("5_2_route.json has no detailedroute__route__drc_errors")
    if int(counted) != listed:
        log(f"flow: the router's metrics give {counted} violations and its report lists {listed}")
    return max(int(counted), listed)


def derate_pct(sdc):
    """Smallest early or late derate in the SDC that the flow wrote last."""
    text = sdc.read_text()
    early, late = [], []
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        value = float(line.split()[-1])
        if "-early" in line:
            early.append(value)
        elif "-late" in line:
            late.append(value)
        else:
            fail(f"unread derate line: {line}")
    if not early or not late:
        return 0.0
    return round(100 * min(1 - max(early), min(late) - 1), 3)


def corner_timing(command, results, work, corner, variable):
    """Time the routed layout with one corner's Liberty alone."""
    libraries = make_variable(command, variable)
    script = FLOW / "corner_timing.tcl"
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIBERTY=" ".join(libraries))
    log(f"flow: timing the routed layout at the {corner} corner ({len(libraries)} Liberty files)")
    path = work / f"timing_{corner}.log"
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                env=environment, capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"the {corner} timing run ran past {STA_TIMEOUT_S} s")
    path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"the {corner} timing run failed (see {path})")
    figures = dict(re.findall(r"^corner_(\w+) = (\S+)$", result.stdout, re.M))
    if set(figures) != {"setup_slack", "hold_slack", "setup_tns", "time_unit"}:
        fail(f"the {corner} timing run printed {sorted(figures)}")
    if abs(float(figures["time_unit"]) / 1e-12 - 1) > 1e-6:
        fail(f"the {corner} timing run works in {figures['time_unit']} s, not ps")
    unconstrained = re.search(r"unconstrained endpoints", result.stdout, re.I)
    if unconstrained or re.search(r"^Warning: There (is|are) \d+ (unclocked|unconstrained)", result.stdout, re.M):
        fail(f"check_setup found untimed endpoints at the {corner} corner (see {path})")
    return float(figures["setup_slack"]), float(figures["hold_slack"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", "4")))
    parser.add_argument("--config", default=str(CONFIG), help="flow configuration in place of flow/config.mk")
    parser.add_argument("--work", default=str(BUILD), help="work folder in place of build/flow")
    parser.add_argument("--reuse", action="store_true", help="report on the last run without running the flow")
    args = parser.parse_args()

    home = flow_home()
    work = pathlib.Path(args.work).resolve()
    command = make_command(home, work, pathlib.Path(args.config).resolve(), args.cores)
    results = work / "results" / "asap7" / DESIGN / "base"
    reports = work / "reports" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"

    if not args.reuse:
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        run_flow(command, work)
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"the flow left no {name}")

    violations = route_violations(reports, logs)
    derate = derate_pct(results / "6_final.sdc")
    slacks = {corner: corner_timing(command, results, work, corner, variable)
              for corner, variable in CORNERS.items()}

    log(f"setup_slack_slow_ps = {slacks['slow'][0]:.2f}")
    log(f"hold_slack_slow_ps = {slacks['slow'][1]:.2f}")
    log(f"setup_slack_fast_ps = {slacks['fast'][0]:.2f}")
    log(f"hold_slack_fast_ps = {slacks['fast'][1]:.2f}")
    log(f"route_violations = {violations}")
    log(f"derate_pct = {derate}")


if __name__ == "__main__":
    main()

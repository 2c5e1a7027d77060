#!/usr/bin/env python3
"""rx_top through the stock OpenROAD flow."""
import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import signal
import subprocess
import sys
import time

STARTED = time.monotonic()
ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.link import UI  # noqa: E402

FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
CONFIG = FLOW / "config.mk"
DESIGN = "rx_top"
FLOW_TIMEOUT_S = 5400
STA_TIMEOUT_S = 600
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
# Take up to eight threads, because sign-off starts the flow after most benches and its router
# then runs on a machine that is otherwise idle; the routed result was the same at one and four threads
MAX_CORES = 8

# Clock periods in UI, from the demux dividers
CLOCK_UI = {"clk2g": 8, "clk1g": 16}

# Load of each clock port on the demux, read in the same session as the corner's timing
CLOCK_LOAD_TCL = """
# Measure the clock port loads
puts "clock_cap_unit = [sta::unit_scale capacitance]"
set scene [sta::cmd_scene]
foreach clock {%s} {
    set net [[[sta::find_pin $clock] term] net]
    if {$net == "NULL"} {
        puts "clock_${clock}_nets = 0"
    } else {
        puts "clock_${clock}_nets = 1"
        set sinks 0
        foreach pin [sta::net_connected_pins_sorted $net] {
            if {[$pin is_load]} {
                incr sinks
            }
        }
        puts "clock_${clock}_sinks = $sinks"
        puts "clock_${clock}_pin_cap = [sta::format_capacitance [$net pin_capacitance $scene max] 4]"
        puts "clock_${clock}_wire_cap = [sta::format_capacitance [$net wire_capacitance $scene max] 4]"
    }
}
""" % " ".join(CLOCK_UI)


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


def default_cores():
    return min(MAX_CORES, len(os.sched_getaffinity(0)))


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
        process = subprocess.Popen(command + ["finish"], stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            returncode = process.wait(timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            # Kill the whole session, because make leaves its tools running when it alone is killed
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            fail(f"the flow ran past {FLOW_TIMEOUT_S} s")
    log(f"flow: make finish returned {returncode} after {time.time() - started:.0f} s")
    if returncode != 0:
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


def sdc_commands(text):
    """Commands of an SDC, with continued lines joined and comments dropped."""
    commands, pending = [], ""
    for line in text.splitlines():
        line = pending + line.strip()
        pending = ""
        if line.endswith("\\"):
            pending = line[:-1] + " "
            continue
        for command in line.split(";"):
            command = command.strip()
            if command and not command.startswith("#"):
                commands.append(command)
    return commands


def number(word):
    try:
        return float(word)
    except ValueError:
        return None


def derate_values(commands):
    """Early and late derates, from every set_timing_derate."""
    early, late = [], []
    for command in commands:
        words = command.split()
        if words[0] != "set_timing_derate":
            continue
        values = [value for value in map(number, words[1:]) if value is not None]
        sides = {"-early", "-late"} & set(words)
        if len(values) != 1 or len(sides) != 1:
            fail(f"unread derate line: {command}")
        (early if "-early" in sides else late).append(values[0])
    return early, late


def derate_figure(early, late):
    # A side with no derate counts as 1.0, which is no margin at all
    return round(100 * min(1 - max(early, default=1.0), min(late, default=1.0) - 1), 3)


def derate_pct(sdc):
    """Smallest early or late derate in the SDC that the flow wrote last."""
    return derate_figure(*derate_values(sdc_commands(sdc.read_text())))


def clock_periods(commands):
    """Period of every clock that create_clock makes, by name."""
    periods = {}
    for command in commands:
        words = command.split()
        if words[0] != "create_clock":
            continue
        name = words[words.index("-name") + 1].strip("{}") if "-name" in words[:-1] else None
        if name is None:
            ports = re.fullmatch(r".*\[get_ports \{?(\w+)\}?\]", command)
            name = ports.group(1) if ports else None
        period = number(words[words.index("-period") + 1]) if "-period" in words[:-1] else None
        if name is None or period is None:
            fail(f"unread clock line: {command}")
        periods[name] = period
    return periods


def check_constraints(sdc):
    """Derate and clock periods of the SDC that the flow will be given, with every fault found."""
    commands = sdc_commands(sdc.read_text())
    early, late = derate_values(commands)
    periods = clock_periods(commands)
    faults = []
    if not early:
        faults.append("no early derate")
    elif max(early) >= 1:
        faults.append(f"early derate {max(early):g} is not below 1")
    if not late:
        faults.append("no late derate")
    elif min(late) <= 1:
        faults.append(f"late derate {min(late):g} is not above 1")
    for name, count in CLOCK_UI.items():
        wanted = count * UI / 1e-12
        if name not in periods:
            faults.append(f"{name} has no create_clock")
        elif abs(periods[name] - wanted) > 1e-6 * wanted:
            faults.append(f"{name} has a period of {periods[name]:g} ps, not {wanted:g} ps ({count} UI)")
    return {"derate_pct": derate_figure(early, late), "periods": periods, "faults": faults}


def clock_loads(text):
    """Sink pin and routed wire capacitance (fF) on each clock port, from a timing run's output."""
    figures = dict(re.findall(r"^clock_(\w+) = (\S+)$", text, re.M))
    unit = number(figures.get("cap_unit", ""))
    if unit is None or abs(unit / 1e-15 - 1) > 1e-6:
        fail(f"the timing run gives capacitance in {figures.get('cap_unit')} F, not fF")
    loads = {}
    for name in CLOCK_UI:
        if figures.get(f"{name}_nets") != "1":
            fail(f"the port {name} connects to {figures.get(f'{name}_nets')} nets, not one")
        sinks = number(figures.get(f"{name}_sinks", ""))
        pins = number(figures.get(f"{name}_pin_cap", ""))
        wire = number(figures.get(f"{name}_wire_cap", ""))
        if sinks is None or pins is None or wire is None:
            fail(f"the timing run printed no readable load for {name}")
        if sinks < 1 or pins <= 0 or wire < 0:
            fail(f"{name} has {sinks:g} sinks of {pins:g} fF and {wire:g} fF of wire")
        loads[name] = {"sinks": int(sinks), "pins_ff": pins, "wire_ff": wire}
    return loads


def corner_timing(command, results, work, corner, variable):
    """Time the routed layout with one corner's Liberty alone, and read the clock ports' loads."""
    libraries = make_variable(command, variable)
    script = work / f"timing_{corner}.tcl"
    script.write_text(f"source {FLOW / 'corner_timing.tcl'}\n{CLOCK_LOAD_TCL}")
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
    return float(figures["setup_slack"]), float(figures["hold_slack"]), clock_loads(result.stdout)


def run(args):
    home = flow_home()
    cores = default_cores() if args.cores is None else args.cores
    if cores < 1:
        fail(f"--cores {cores} is not a count of cores")
    work = pathlib.Path(args.work).resolve()
    command = make_command(home, work, pathlib.Path(args.config).resolve(), cores)
    results = work / "results" / "asap7" / DESIGN / "base"
    reports = work / "reports" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    log(f"flow: NUM_CORES = {cores}")

    # Check the constraints before anything is placed
    given = make_variable(command, "SDC_FILE")
    if len(given) != 1 or not pathlib.Path(given[0]).is_file():
        fail(f"SDC_FILE is {' '.join(given)}, not one readable file")
    constraints = check_constraints(pathlib.Path(given[0]))
    periods = constraints["periods"]
    if constraints["faults"]:
        log(f"derate_pct = {constraints['derate_pct']}")
        for name in CLOCK_UI:
            if name in periods:
                log(f"{name}_period_ps = {periods[name]:g}")
        log(f"flow: stopped before synthesis, so no slack or violation count is reported, because "
            f"{given[0]} cannot be right: " + "; ".join(constraints["faults"]))
        return
    log(f"flow: {given[0]} gives a {constraints['derate_pct']}% derate, "
        + ", ".join(f"{name} at {periods[name]:g} ps" for name in CLOCK_UI))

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

    # Report what each logic clock puts on the demux
    for name in CLOCK_UI:
        for corner in CORNERS:
            load = slacks[corner][2][name]
            log(f"flow: {name} at the {corner} corner drives {load['sinks']} clock pins of {load['pins_ff']:.3f} fF "
                f"and {load['wire_ff']:.3f} fF of routed wire")
            log(f"{name}_input_cap_{corner}_ff = {load['pins_ff'] + load['wire_ff']:.3f}")


def cpu_seconds():
    """User and system time of this process and of every child it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", type=int, help=f"NUM_CORES, by default the usable cores up to {MAX_CORES}")
    parser.add_argument("--config", default=str(CONFIG), help="flow configuration in place of flow/config.mk")
    parser.add_argument("--work", default=str(BUILD), help="work folder in place of build/flow")
    parser.add_argument("--reuse", action="store_true", help="report on the last run without running the flow")
    args = parser.parse_args()

    try:
        run(args)
    finally:
        log(f"cpu_s = {cpu_seconds():.1f}")
        log(f"wall_s = {time.monotonic() - STARTED:.1f}")


if __name__ == "__main__":
    main()

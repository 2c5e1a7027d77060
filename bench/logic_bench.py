#!/usr/bin/env python3
"""Logic bench, training entry and synthesis check."""
import argparse
import gzip
import importlib.util
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import matplotlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import ngspice  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LOGIC = ROOT / "bench" / "logic"
BUILD = ROOT / "build" / "logic"
RTL = ROOT / "rtl"
DEFAULT_CASE = ROOT / "tests" / "cases" / "slice_tt.json"
TOP = "rx_top"
BENCH_TIMEOUT_S = 900
TRAIN_TIMEOUT_S = 300
CASE_COUNT = 9
LIBERTY_GROUPS = ("SEQ", "SIMPLE", "INVBUF", "AO", "OA")


def log(message):
    print(message, flush=True)


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise SystemExit(f"logic: no SystemVerilog in {RTL}")
    return files


def check_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        log(f"logic: {', '.join(missing)} not found on PATH")
        raise SystemExit(2)


def simulate(scenario, folder, timeout, extra=None):
    """Run the cocotb cases in Icarus in a child process and return their results."""
    check_tools("iverilog", "vvp")
    if importlib.util.find_spec("cocotb") is None or importlib.util.find_spec("cocotb_tools") is None:
        log("logic: cocotb is not installed (python3 -m pip install cocotb)")
        raise SystemExit(2)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.json"
    results.unlink(missing_ok=True)
    environment = dict(os.environ, LOGIC_SCENARIO=scenario, LOGIC_RESULTS=str(results),
                       COCOTB_LOG_LEVEL=os.environ.get("COCOTB_LOG_LEVEL", "WARNING"),
                       GPI_LOG_LEVEL=os.environ.get("GPI_LOG_LEVEL", "WARNING"))
    environment.update(extra or {})
    command = [sys.executable, str(pathlib.Path(__file__).resolve()), "_simulate", "--folder", str(folder)]
    try:
        code = ngspice.run_child(command, environment, timeout)
    except subprocess.TimeoutExpired:
        log(f"logic: simulation passed its time-out of {timeout} s")
        raise SystemExit(3)
    if code != 0:
        log(f"logic: simulation exited with {code}")
        raise SystemExit(3)
    try:
        output = json.loads(results.read_text())
    except (OSError, ValueError) as problem:
        log(f"logic: no results from the simulation ({problem})")
        raise SystemExit(3)
    if not output.get("complete"):
        log("logic: the simulation stopped before its last case")
        raise SystemExit(3)
    return output


def run_simulator(folder):
    """Child process: build rx_top with the bench top level and run the cases."""
    from cocotb_tools.runner import get_runner
    sys.path.insert(0, str(LOGIC))
    runner = get_runner("icarus")
    runner.build(sources=[*sources(), LOGIC / "tb_top.sv"], hdl_toplevel="tb_top", build_dir=folder,
                 timescale=("1ps", "1ps"), always=True, build_args=["-Wno-sensitivity-entire-array"])
    runner.test(hdl_toplevel="tb_top", test_module="logic_cases", build_dir=folder, test_dir=folder)


def plot_trace(trace, path, title):
    words = [r[0] for r in trace]
    codes = [trace[0][8]]
    for record in trace[1:]:
        codes.append(codes[-1] + (record[8] - codes[-1] + 32) % 64 - 32)
    fig, axes = plt.subplots(3, 1, figsize=(7.0, 6.0), sharex=True)
    axes[0].plot(words, [r[3] for r in trace], label="dLev")
    axes[0].plot(words, [r[5] for r in trace], label="b1")
    axes[0].plot(words, [r[4] for r in trace], label="delta")
    axes[0].set_ylabel("threshold code")
    axes[0].legend(loc="upper left", fontsize=8)
    axes[1].plot(words, [r[6] for r in trace], label="b2")
    axes[1].plot(words, [r[7] for r in trace], label="b3")
    axes[1].plot(words, codes, label="PI code, unwrapped")
    axes[1].set_ylabel("tap and PI code")
    axes[1].legend(loc="upper left", fontsize=8)
    states = ("IDLE", "TRIM", "ADAPT", "LOCK", "TRACK", "FAIL")
    axes[2].step(words, [r[1] for r in trace], where="post")
    axes[2].set_yticks(range(len(states)), states)
    axes[2].set_xlabel("word (1 ns)")
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    log(f"wrote {path}")


def train(case, out=None, trace_png=None, kappa=None, folder=None):
    """Train the logic on a case from reset into TRACK and return the pin codes.

    Raises RuntimeError when TRACK is not reached.
    """
    case = pathlib.Path(case).resolve()
    folder = folder or BUILD / "train"
    extra = {"LOGIC_CASE": str(case)}
    if kappa is not None:
        extra["LOGIC_KAPPA"] = str(kappa)
    output = simulate("train", folder, TRAIN_TIMEOUT_S, extra)
    shown = case.relative_to(ROOT) if case.is_relative_to(ROOT) else case
    if trace_png:
        command = f"python3 bench/logic_bench.py train --case {shown} --trace {trace_png}"
        plot_trace(output["trace"], trace_png, command)
    if not output.get("tracking"):
        raise RuntimeError(f"the logic did not reach TRACK on {case}")
    offset = output.get("offset")
    if offset:
        log(f"delta {offset['delta']:+.2f} codes against {offset['target']:+.2f} from the case; data thresholds "
            f"centred {offset['centre_miss_mv']:+.2f} mV from the path offset on the {offset['centre_side']} side")
    codes = output["codes"]
    codes["words_to_track"] = output["words_to_track"]
    codes["case"] = str(shown)
    codes["trace_columns"] = ["word", "state", "los", "dlev", "delta", "b1", "b2", "b3", "pi_code"]
    codes["trace"] = [record[:9] for record in output["trace"]]
    if out:
        lines = [f" {json.dumps(key)}: {json.dumps(value, separators=(',', ':'))}" for key, value in codes.items()]
        pathlib.Path(out).write_text("{\n" + ",\n".join(lines) + "\n}\n")
        log(f"wrote {out}")
    return codes


def bench(seed=None, cases=None):
    """The sign-off bench: every case, then the reset test's count."""
    started = ngspice.cpu_seconds()
    extra = {} if seed is None else {"LOGIC_SEED": str(seed)}
    if cases:
        extra["LOGIC_CASES"] = cases
    folder = BUILD / ("bench" if seed is None else f"bench_seed{seed}")
    output = simulate("bench", folder, BENCH_TIMEOUT_S, extra)
    cases = output["cases"]
    failures = sum(1 for case in cases if not case["passed"])
    if len(cases) != CASE_COUNT and not extra.get("LOGIC_CASES"):
        log(f"logic: {len(cases)} cases ran, not {CASE_COUNT}")
        raise SystemExit(3)
    log("")
    log("| Case | Result |")
    log("|---|---|")
    for case in cases:
        log(f"| {case['name']} | {'pass' if case['passed'] else 'FAIL: ' + case['note']} |")
    for name, value in output.get("figures", {}).items():
        log(f"{name} = {value}")
    log(f"logic bench: {output['words']} words simulated, {ngspice.cpu_seconds() - started:.1f} CPU seconds")
    log(f"failures = {failures}")
    log(f"reset_unknown_outputs = {output['reset_unknown_outputs']}")


def liberty_files(corner):
    """The kit's RVT Liberty at a corner, unpacked where needed."""
    roots = [pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lib" / "NLDM",
             pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"]
    found = []
    for group in LIBERTY_GROUPS:
        matches = []
        for root in roots:
            matches += sorted(root.rglob(f"asap7sc7p5t_{group}_RVT_{corner}_nldm_*.lib*"))
        matches = [m for m in matches if "FAKE" not in m.name]
        if not matches:
            raise SystemExit(f"synth: no {group} RVT {corner} Liberty under {', '.join(map(str, roots))}")
        source = matches[-1]
        if source.suffix == ".gz":
            target = BUILD / "lib" / source.name[:-3]
            target.parent.mkdir(parents=True, exist_ok=True)
            if not target.exists():
                target.write_bytes(gzip.decompress(source.read_bytes()))
            source = target
        found.append(source)
    return found


def synth(corner):
    """Synthesise rx_top onto the kit's cells and print the cell count."""
    check_tools("yosys")
    libraries = liberty_files(corner)
    BUILD.mkdir(parents=True, exist_ok=True)
    sequential = next(lib for lib in libraries if "_SEQ_" in lib.name)
    liberty_args = " ".join(f"-liberty {lib}" for lib in libraries)
    script = BUILD / "synth.ys"
    netlist = BUILD / f"{TOP}_{corner.lower()}.v"
    script.write_text("\n".join([
        f"read_slang {' '.join(str(s) for s in sources())} --top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {sequential}",
        f"abc {liberty_args}",
        "opt_clean",
        f"stat {liberty_args}",
        f"write_verilog -noattr {netlist}",
        "",
    ]))
    environment = dict(os.environ, TMPDIR="/tmp")
    log(f"synth: yosys on {TOP} with the RVT {corner} Liberty")
    result = subprocess.run(["yosys", "-q", "-l", str(BUILD / "synth.log"), "-s", str(script)],
                            env=environment, capture_output=True, text=True, timeout=1200)
    if result.returncode != 0:
        log(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit("synth: yosys failed")
    # Read the last statistics, which follow the mapping
    text = (BUILD / "synth.log").read_text()
    final = text[text.rfind(f"=== {TOP} ==="):]
    cells = re.findall(r"^\s+(\d+)\s+(?:[\d.]+\s+)?cells\s*$", final, re.M)
    area = re.findall(r"Chip area for module '\\?" + TOP + r"':\s+([\d.]+)", final)
    if not cells:
        raise SystemExit("synth: no cell count in the yosys log")
    unmapped = re.findall(r"^\s+\d+\s+(?:[\d.]+\s+)?\$_\w+", final, re.M)
    if unmapped:
        raise SystemExit(f"synth: cells left unmapped: {', '.join(u.strip() for u in unmapped[:5])}")
    log(f"wrote {netlist.relative_to(ROOT)}")
    log(f"cells = {cells[-1]}")
    if area:
        log(f"area_um2 = {float(area[-1]):.1f}")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command")
    running = commands.add_parser("run", help="the sign-off bench (default)")
    running.add_argument("--seed", type=int, default=None, help="noise and PRBS seed in place of the case's")
    running.add_argument("--cases", default=None, help="comma-separated case numbers, while debugging")
    training = commands.add_parser("train", help="train on a case from reset into TRACK")
    training.add_argument("--case", default=str(DEFAULT_CASE))
    training.add_argument("--out", default=None)
    training.add_argument("--trace", default=None, help="PNG of the training trace")
    training.add_argument("--kappa", type=float, default=None, help="in place of the case's kappa")
    synthesis = commands.add_parser("synth", help="synthesise rx_top onto the kit's Liberty")
    synthesis.add_argument("--corner", default="TT", choices=("TT", "SS", "FF"))
    child = commands.add_parser("_simulate")
    child.add_argument("--folder", required=True)
    args = parser.parse_args()

    if args.command == "_simulate":
        run_simulator(pathlib.Path(args.folder))
    elif args.command == "train":
        try:
            codes = train(args.case, args.out, args.trace, args.kappa)
        except RuntimeError as problem:
            log(f"train: {problem}")
            raise SystemExit(1)
        log(json.dumps({k: v for k, v in codes.items() if not k.startswith("trace")}))
    elif args.command == "synth":
        synth(args.corner)
    else:
        with ngspice.cost():
            bench(getattr(args, "seed", None), getattr(args, "cases", None))


if __name__ == "__main__":
    main()

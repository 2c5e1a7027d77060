#!/usr/bin/env python3
"""Cost of each bench and fault of the sign-off runs."""
import argparse
import pathlib
import re
import sys

FIGURE = re.compile(r"^(cpu_s|wall_s)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def own_figures(log):
    """cpu_s and wall_s that a command bench printed last, or None each."""
    if not log.is_file():
        return None, None
    found = dict(FIGURE.findall(log.read_text(errors="replace")))
    return (float(found["cpu_s"]) if "cpu_s" in found else None,
            float(found["wall_s"]) if "wall_s" in found else None)


def file_span(started, ended):
    """Seconds between the tool's command file and the last write of its log."""
    if not started.is_file() or not ended.is_file():
        return None
    return max(0.0, ended.stat().st_mtime - started.stat().st_mtime)


def point_cost(folder):
    """(kind, CPU s, wall s) of one bench at one point.

    A command bench prints its own CPU and wall time. A deck is one ngspice run
    on one thread, timed from its files, and its CPU is not read.
    """
    command = folder / "command.log"
    if command.is_file():
        cpu, wall = own_figures(command)
        if wall is None:
            wall = file_span(folder / "command.log.cmd", command)
        return "command", cpu, wall
    return "deck", None, file_span(folder / "run.log.cmd", folder / "run.log")


def bench_costs(spec):
    """{bench: [(point, kind, cpu, wall)]} under one spec folder."""
    costs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            costs.setdefault(bench.name, []).append((point.name, *point_cost(point)))
    return costs


def show(value):
    return "-" if value is None else f"{value:.0f}"


def total(values):
    known = [value for value in values if value is not None]
    return sum(known) if known else None


def report(root):
    """Print one table of every configuration's benches and faults; return the CPU seconds read."""
    configurations = sorted(path for path in root.iterdir() if (path / "report.json").is_file())
    if not configurations:
        print(f"cost: no sign-off report under {root}")
        return None
    lines = [("configuration", "bench or fault", "points", "CPU s", "wall s")]
    read = []
    for configuration in configurations:
        spec = configuration / "spec"
        for bench, points in (bench_costs(spec).items() if spec.is_dir() else []):
            cpu = total(point[2] for point in points)
            wall = total(point[3] for point in points)
            kind = points[0][1]
            read.append(cpu)
            lines.append((configuration.name, bench + (" (deck)" if kind == "deck" else ""), str(len(points)),
                          show(cpu), show(wall)))
        faults = configuration / "faults"
        for fault in sorted(faults.iterdir()) if faults.is_dir() else []:
            inner = fault / "run" / "spec"
            points = [point for runs in (bench_costs(inner).values() if inner.is_dir() else []) for point in runs]
            cpu = total(point[2] for point in points)
            read.append(cpu)
            wall = file_span(fault / "patch.log.cmd", fault / "run.log")
            lines.append((configuration.name, f"fault {fault.name}", str(len(points)), show(cpu), show(wall)))
    widths = [max(len(line[column]) for line in lines) for column in range(5)]
    for line in lines:
        print("  ".join(text.ljust(width) if column < 2 else text.rjust(width)
                        for column, (text, width) in enumerate(zip(line, widths))))
    known = total(read)
    print(f"CPU printed by the command benches, faults included: {show(known)} s "
          f"({known / 60:.1f} min); decks print none" if known is not None else "no bench printed its CPU")
    return known


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("root", nargs="?", default="build/signoff")
    args = parser.parse_args()
    root = pathlib.Path(args.root)
    if not root.is_dir():
        print(f"cost: {root} does not exist, so no sign-off run left a report")
        return 1
    report(root)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Block bench runner."""
import argparse
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.ngspice import (CORNERS, SpiceError, bad_lines, corner_header, cpu_seconds, log,  # noqa: E402
                           spiceinit, wire_label)


def run_spice(name, text, folder):
    """Run one deck in folder and return its log.

    ngspice's output is line-buffered, as under signoff, because a full buffer
    written around its notes on stderr can split a figure's line in the log.
    """
    spiceinit(folder)
    (folder / name).write_text(text)
    logpath = folder / (pathlib.Path(name).stem + ".log")
    started = time.time()
    with open(logpath, "w") as handle:
        code = subprocess.call(["stdbuf", "-oL", "ngspice", "-b", name], cwd=folder,
                               stdout=handle, stderr=subprocess.STDOUT)
    text = logpath.read_text(errors="replace")
    bad = bad_lines(text)
    if code or bad:
        raise SpiceError(f"{name}: ngspice failed (exit {code}): {bad[:3]}")
    log(f"  {name}: {time.time() - started:.1f} s")
    return text


def run(deck, corner, folder=None, extra="", wlf=1.0):
    """Run one deck at one corner in its own folder and return the log text.

    A wire-load factor other than 1 replaces the deck's .param wlf=1 line.
    """
    deck = pathlib.Path(deck)
    folder = pathlib.Path(folder or ROOT / "build" / "bench" / wire_label(deck.stem, wlf) / corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corner_header(corner))
    body = deck.read_text().splitlines()
    if wlf != 1:
        if ".param wlf=1" not in body:
            raise SystemExit(f"{deck} has no .param wlf=1 line, so its wire loads cannot be scaled")
        body[body.index(".param wlf=1")] = f".param wlf={wlf:g}"
    text = "\n".join([body[0], ".include header.spice", extra] + body[1:]) + "\n"
    return run_spice(deck.name, text, folder)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--wlf", type=float, default=1.0, help="wire-load factor of the slice's table")
    parser.add_argument("--folder", help="run folder, build/bench/DECK/CORNER by default")
    args = parser.parse_args()
    text = run(args.deck, args.corner, folder=args.folder, wlf=args.wlf)
    for line in text.splitlines():
        if "=" in line and not line.startswith(("*", "Note", "Warning")):
            print(line)
    log(f"  {pathlib.Path(args.deck).name} at {args.corner}: {cpu_seconds():.1f} CPU s")


if __name__ == "__main__":
    main()

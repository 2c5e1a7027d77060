#!/usr/bin/env python3
"""Block bench runner."""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.ngspice import CORNERS, corner_header, run as run_spice, spiceinit, wire_label  # noqa: E402,F401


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
    return run_spice((deck.name, text), folder)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--wlf", type=float, default=1.0, help="wire-load factor of the slice's table")
    args = parser.parse_args()
    log = run(args.deck, args.corner, wlf=args.wlf)
    for line in log.splitlines():
        if "=" in line and not line.startswith(("*", "Note", "Warning")):
            print(line)


if __name__ == "__main__":
    main()

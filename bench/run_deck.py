#!/usr/bin/env python3
"""Block bench runner."""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.ngspice import CORNERS, corner_header, run as run_spice, spiceinit  # noqa: E402,F401


def run(deck, corner, folder=None, extra=""):
    """Run one deck at one corner in its own folder and return the log text."""
    deck = pathlib.Path(deck)
    folder = pathlib.Path(folder or ROOT / "build" / "bench" / deck.stem / corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corner_header(corner))
    body = deck.read_text().splitlines()
    text = "\n".join([body[0], ".include header.spice", extra] + body[1:]) + "\n"
    return run_spice((deck.name, text), folder)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    args = parser.parse_args()
    log = run(args.deck, args.corner)
    for line in log.splitlines():
        if "=" in line and not line.startswith(("*", "Note", "Warning")):
            print(line)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Block bench runner."""
import argparse
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "asap7" / "models"

CORNERS = {
    "tt": dict(process="TT", vdd=0.70, temp=25, rfac=1.0, cfac=1.0),
    "ss": dict(process="SS", vdd=0.665, temp=105, rfac=1.2, cfac=1.2),
    "ff": dict(process="FF", vdd=0.735, temp=0, rfac=0.8, cfac=0.8),
}


def corner_header(corner, seed=1):
    """Return the header lines that signoff would give a deck at this corner."""
    c = CORNERS[corner]
    return "\n".join([
        f"* {corner}",
        f".include {MODELS / 'ngspice' / ('7nm_' + c['process'] + '.pm')}",
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param rfac={c['rfac']}",
        f".param cfac={c['cfac']}",
        "",
    ])


def spiceinit(folder):
    """Write the .spiceinit that loads the BSIM-CMG model and runs one thread."""
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        f"osdi {MODELS / 'osdi' / 'bsimcmg.osdi'}",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
        "",
    ]))


def run(deck, corner, folder=None, extra=""):
    """Run one deck at one corner in its own folder and return the log text."""
    deck = pathlib.Path(deck)
    folder = pathlib.Path(folder or ROOT / "build" / "bench" / deck.stem / corner)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "header.spice").write_text(corner_header(corner))
    body = deck.read_text().splitlines()
    text = "\n".join([body[0], ".include header.spice", extra] + body[1:]) + "\n"
    (folder / deck.name).write_text(text)
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    bad = [l for l in log.splitlines()
           if l.lower().startswith("error") or "simulation(s) aborted" in l.lower()
           or "no such file" in l.lower()]
    if proc.returncode != 0 or bad:
        sys.stderr.write(log[-3000:])
        raise RuntimeError(f"{deck.name} at {corner} failed: {bad[:3]}")
    return log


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

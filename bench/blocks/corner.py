"""Corner of a bench run."""
import os
import pathlib
import re

from bench import ngspice

ROOT = ngspice.ROOT


class Corner:
    """Run folder, header and cells of one corner.

    The header and netlist come from signoff when it gives them. Otherwise the
    header is written from the corner table, and the netlist holds the named
    cells of spice/, or every block there when none are named.
    """

    def __init__(self, name, label, vdd=None, temp=None, netlist=None, wlf=1.0, cells=None):
        self.name = os.environ.get("SIGNOFF_CORNER", name)
        self.wlf = wlf
        if self.name not in ngspice.CORNERS:
            raise ValueError(f"unknown corner {self.name}")
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        self.folder = pathlib.Path(signoff_dir) if signoff_dir else ROOT / "build" / label / self.name
        shifted = vdd is not None or temp is not None
        if shifted:
            self.folder = self.folder / f"{vdd if vdd is not None else 'vdd'}v_{temp if temp is not None else 'temp'}c"
        self.folder.mkdir(parents=True, exist_ok=True)
        ngspice.spiceinit(self.folder)

        # Take the header from signoff, with the supply and temperature moved for the tracking tables
        given = os.environ.get("SIGNOFF_HEADER")
        if given and not shifted:
            self.header = pathlib.Path(given).resolve()
        else:
            self.header = self.folder / "header.spice"
            text = pathlib.Path(given).read_text() if given else ngspice.corner_header(self.name, vdd=vdd, temp=temp)
            if given:
                text = replace_card(text, r"\.temp\b.*", f".temp {temp}") if temp is not None else text
                text = replace_card(text, r"\.param\s+vdd\s*=.*", f".param vdd={vdd}") if vdd is not None else text
            self.header.write_text(text)
        if vdd is not None:
            self.vdd = float(vdd)
        elif os.environ.get("SIGNOFF_VDD"):
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            self.vdd = ngspice.CORNERS[self.name]["vdd"]
        self.temp = temp if temp is not None else float(os.environ.get("SIGNOFF_TEMP", ngspice.CORNERS[self.name]["temp"]))

        # Take the cells from signoff's netlist, a given file, or spice/
        if os.environ.get("SIGNOFF_NETLIST"):
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        elif netlist:
            self.netlist = pathlib.Path(netlist).resolve()
        else:
            paths = ([ROOT / "spice" / f"{cell}.sp" for cell in cells] if cells
                     else sorted((ROOT / "spice").glob("*.sp")))
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("\n".join(path.read_text() for path in paths))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise FileNotFoundError(path)

    def run(self, name, body, outputs=()):
        """Write and run one deck in the run folder; return its log."""
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        text = "\n".join([
            f"* {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'channel' / 'channel.sp'}",
            body,
            ".end",
            "",
        ])
        return ngspice.run((f"{name}.sp", text), self.folder, outputs)


def replace_card(text, pattern, card):
    """Replace the one header line that matches pattern."""
    new, count = re.subn(rf"(?im)^{pattern}$", card, text)
    if count != 1:
        raise ValueError(f"the header holds {count} lines like {card.split()[0]}")
    return new

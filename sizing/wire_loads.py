#!/usr/bin/env python3
"""Floorplan estimate and wire loads of the receiver slice."""
import argparse
import csv
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "asap7"
TECH_LEF = PLATFORM / "lef" / "asap7_tech_1x_201209.lef"
SET_RC = PLATFORM / "setRC.tcl"

TABLE = ROOT / "doc" / "wire_loads.csv"
INCLUDE = ROOT / "spice" / "wire_loads.sp"
PICTURE = ROOT / "doc" / "floorplan.png"

# Size devices on the kit's grid (ASAP7 design rule manual, fin and contacted poly pitch)
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054

# Estimate the footprints
# Wide devices fold into fingers of at most 8 fins, and every device carries two
# fin rows and one gate pitch of diffusion break. Devices fill 30% of a block,
# the rest being guard rings, dummies and local routing. The kit has no
# resistor or capacitor device, so a resistor takes a fixed footprint, a
# capacitor between two signals is a lateral-flux stack at 2 fF/um2, and one to
# a supply a MOS capacitor at 10 fF/um2. The pad capacitors stand for the pad
# and its ESD, which sit under the bump outside the slice.
FINS_PER_FINGER = 8
DEVICE_FILL = 0.3
RESISTOR_UM2 = 0.25
CAP_FF_PER_UM2 = 2.0
DECAP_FF_PER_UM2 = 10.0
OFF_SLICE = ("cpad",)
GROUP_ASPECT = 2.0
CHANNEL_UM = 1.5

# Model the wires
# A net shorter than RESISTIVE_UM, or one that only carries a static level, is
# a capacitor in the decks; a longer signal or clock net is a pi section.
LOCAL_NET_FF = 0.15
RESISTIVE_UM = 20.0
STATIC_KINDS = ("code", "bias")

# Route each kind of net on a horizontal and a vertical layer, with parallel tracks
ROUTES = {
    "signal": ("M4", "M5", 1),
    "clock": ("M6", "M7", 2),
    "bias": ("M4", "M5", 1),
    "code": ("M2", "M3", 1),
    "internal": ("M2", "M3", 1),
}
METALS = ("M1", "M2", "M3", "M4", "M5", "M6", "M7")

# Table these blocks' insides net by net
DETAILED = ("dfe_summer", "slicer")

# Take these ports as the drivers of their nets
OUTPUTS = {
    "ctle": {"out_p", "out_n"},
    "dfe_summer": {"out_p", "out_n"},
    "slicer": {"q", "qb"},
    "unroll_mux": {"l", "lb", "m", "mb"},
    "pi": {"ck_e", "ck_o"},
    "clkbuf": {"clk_e", "clk_o"},
    "demux": {"q7", "q6", "q5", "q4", "q3", "q2", "q1", "q0", "e3", "e2", "e1", "e0", "clk2g", "clk1g"},
    "rx_bias": {"vbn_ctle", "vbn_sum", "vbn_tap"},
}

# Place the slice in columns from pads to demux, each stacked top to bottom
# The even path sits above the clock buffer and interpolator and the odd path
# below, so both clock nets leave the buffer at the middle of the slicer column.
COLUMNS = [
    ["xterm"],
    ["xctle", "xbias"],
    ["xsum_e", "xsum_o"],
    ["xdpe", "xdne", "xerr", "xbuf", "xpi", "xdpo", "xdno"],
    ["xmux_e", "xmux_o"],
    ["xdemux"],
]

# Sort the slice's nets into kinds by name
CLOCK_NETS = {"clk_e", "clk_o", "ck_e", "ck_o", "ck_i", "ck_q", "ck_ib", "ck_qb", "clk2g", "clk1g"}
BIAS_NETS = {"vbn_ctle", "vbn_sum", "vbn_tap", "iref", "vcm"}
CODE_PATTERN = re.compile(r"^(ctle\d|cal|t[23]_\d|th[pn][eo]\d|ther\d|f[eo]\d|si|sq|w\d+)$")

SUPPLIES = {"vdd", "vss", "0"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


def log(message):
    sys.stderr.write(message + "\n")
    sys.stderr.flush()


@dataclass
class Element:
    name: str
    nodes: list
    area: float


@dataclass
class Group:
    label: str
    elements: list = field(default_factory=list)
    x: float = 0.0
    y: float = 0.0
    width: float = 0.0
    height: float = 0.0

    @property
    def area(self):
        return sum(element.area for element in self.elements)


@dataclass
class Cell:
    name: str
    ports: list
    groups: list
    instances: list


@dataclass
class Block:
    instance: str
    cell: str
    x: float = 0.0
    y: float = 0.0
    width: float = 0.0
    height: float = 0.0

    def boundary_point(self, toward):
        """The point on the block's edge nearest to a point outside it."""
        px = min(max(toward[0], self.x), self.x + self.width)
        py = min(max(toward[1], self.y), self.y + self.height)
        if self.x < px < self.x + self.width and self.y < py < self.y + self.height:
            px = self.x if px - self.x < self.x + self.width - px else self.x + self.width
        return px, py

    @property
    def centre(self):
        return self.x + self.width / 2, self.y + self.height / 2


def value(text):
    """A SPICE value from a number with a unit suffix, or the first one inside braces."""
    found = re.search(r"([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not found:
        raise ValueError(f"no value in {text!r}")
    return float(found.group(1)) * UNITS[found.group(2) or ""]


def device_area(line):
    """Footprint (um2) of one MOS device line."""
    fins = int(re.search(r"nfin=(\d+)", line).group(1))
    fingers = int(re.search(r"\bnf=(\d+)", line).group(1)) if re.search(r"\bnf=", line) else 1
    folds = math.ceil(fins / FINS_PER_FINGER)
    per_finger = math.ceil(fins / folds)
    return (fingers * folds + 1) * GATE_PITCH_UM * (per_finger + 2) * FIN_PITCH_UM


def capacitor_area(words):
    """Footprint (um2) of one capacitor line; wire loads and the pad take none."""
    name = words[0].lower()
    if name.startswith("cw") or name.startswith(OFF_SLICE):
        return 0.0
    density = DECAP_FF_PER_UM2 if SUPPLIES & set(words[1:3]) else CAP_FF_PER_UM2
    return value(words[3]) * 1e15 / density


def read_cells(folder):
    """Every subcircuit under spice/, its device groups by label, and its instances."""
    cells = {}
    for path in sorted(folder.glob("*.sp")):
        if path.name == INCLUDE.name:
            continue
        lines = []
        for raw in path.read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] = lines[-1] + " " + raw[1:]
            else:
                lines.append(raw)
        cell = None
        label, blank = "ports", True
        for line in lines:
            text = line.split(";")[0].strip()
            if not text:
                blank = True
                continue
            if text.startswith("*"):
                if blank and cell:
                    label = text.lstrip("* ").strip()
                blank = False
                continue
            blank = False
            words = text.split()
            kind = words[0][0].upper()
            if words[0].lower() == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                cell = Cell(words[1], ports, [], [])
                label = "ports"
                continue
            if words[0].lower() == ".ends":
                cells[cell.name] = cell
                cell = None
                continue
            if cell is None or kind not in "NRCX":
                continue
            if kind == "N":
                element = Element(words[0], words[1:4], device_area(text))
            elif kind == "R":
                element = Element(words[0], words[1:3], RESISTOR_UM2)
            elif kind == "C":
                element = Element(words[0], words[1:3], capacitor_area(words))
            else:
                plain = [word for word in words if "=" not in word]
                cell.instances.append((plain[0], plain[-1], plain[1:-1]))
                continue
            if not cell.groups or cell.groups[-1].label != label:
                cell.groups.append(Group(label))
            cell.groups[-1].elements.append(element)
    return cells


def cell_area(cells, name):
    """Footprint (um2) of a cell, its instances included."""
    cell = cells[name]
    devices = sum(element.area for group in cell.groups for element in group.elements if element.name[0] in "Nn")
    passives = sum(element.area for group in cell.groups for element in group.elements if element.name[0] not in "Nn")
    own = devices / DEVICE_FILL + passives
    return own + sum(cell_area(cells, child) for _, child, _ in cell.instances)


def read_layers():
    """Pitch (um) of each metal from the kit's LEF, and R (ohm/um) and C (fF/um) from the flow's setRC."""
    pitch, current = {}, None
    for line in TECH_LEF.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "LAYER":
            current = words[1]
        elif current in METALS and words[:1] == ["PITCH"] and current not in pitch:
            pitch[current] = float(words[1])
    layers, vias = {}, {}
    for line in SET_RC.read_text().splitlines():
        layer = re.search(r"set_layer_rc\s+-layer\s+(\S+)\s+-resistance\s+(\S+)\s+-capacitance\s+(\S+)", line)
        via = re.search(r"set_layer_rc\s+-via\s+(\S+)\s+-resistance\s+(\S+)", line)
        if layer:
            layers[layer.group(1)] = (float(layer.group(2)) * 1e3, float(layer.group(3)))
        elif via:
            vias[via.group(1)] = float(via.group(2)) * 1e3
    missing = [name for name in METALS if name not in pitch or name not in layers]
    if missing or len(vias) < len(METALS) - 1:
        raise RuntimeError(f"no pitch, R or C for {missing} in {TECH_LEF} and {SET_RC}")
    return {name: (pitch[name], *layers[name]) for name in METALS}, vias


def place_blocks(cells, slice_cell):
    """Blocks of the slice in columns, each column centred on y = 0."""
    kinds = {name: cell for name, cell, _ in slice_cell.instances}
    blocks, x = {}, 0.0
    for column in COLUMNS:
        side = {name: math.sqrt(cell_area(cells, kinds[name])) for name in column}
        width = max(side.values())
        height = sum(side.values()) + CHANNEL_UM * (len(column) - 1)
        y = height / 2
        for name in column:
            y -= side[name]
            blocks[name] = Block(name, kinds[name], x + (width - side[name]) / 2, y, side[name], side[name])
            y -= CHANNEL_UM
        x += width + CHANNEL_UM
    placed = set(blocks)
    if placed != set(kinds):
        raise RuntimeError(f"instances left out of the floorplan: {sorted(set(kinds) - placed)}")
    return blocks


def place_groups(cell, width):
    """Shelf-pack a cell's groups, in netlist order, into a block of this width; return its height."""
    x = y = shelf = 0.0
    for group in cell.groups:
        group.width = min(width, math.sqrt(group.area * GROUP_ASPECT)) if group.area else 0.0
        group.height = group.area / group.width if group.width else 0.0
        if x + group.width > width + 1e-9:
            x, y, shelf = 0.0, y + shelf, 0.0
        group.x, group.y = x, y
        x += group.width
        shelf = max(shelf, group.height)
    return y + shelf


def spanning_tree(points):
    """Edges of the rectilinear minimum spanning tree over points, as (a, b) index pairs."""
    if len(points) < 2:
        return []
    inside, edges = {0}, []
    while len(inside) < len(points):
        best = None
        for a in inside:
            for b in range(len(points)):
                if b in inside:
                    continue
                length = abs(points[a][0] - points[b][0]) + abs(points[a][1] - points[b][1])
                if best is None or length < best[0]:
                    best = (length, a, b)
        edges.append(best[1:])
        inside.add(best[2])
    return edges


def path_length(points, edges, start):
    """Longest tree path (um) from the start point to any other."""
    reach = {start: 0.0}
    frontier = [start]
    while frontier:
        node = frontier.pop()
        for a, b in edges:
            for here, there in ((a, b), (b, a)):
                if here == node and there not in reach:
                    step = abs(points[a][0] - points[b][0]) + abs(points[a][1] - points[b][1])
                    reach[there] = reach[node] + step
                    frontier.append(there)
    return max(reach.values())


def route(points, kind, layers, vias, driver=0):
    """Length, capacitance, resistance and via count of a net routed over its pins."""
    horizontal, vertical, tracks = ROUTES[kind]
    edges = spanning_tree(points)
    along_x = sum(abs(points[a][0] - points[b][0]) for a, b in edges)
    along_y = sum(abs(points[a][1] - points[b][1]) for a, b in edges)
    bends = sum(1 for a, b in edges if points[a][0] != points[b][0] and points[a][1] != points[b][1])
    _, r_x, c_x = layers[horizontal]
    _, r_y, c_y = layers[vertical]
    stack = [f"V{index}" for index in range(1, METALS.index(horizontal) + 1)]
    via_count = len(points) * len(stack) + bends
    capacitance = (along_x * c_x + along_y * c_y) * tracks
    longest = path_length(points, edges, driver) if edges else 0.0
    share_x = along_x / (along_x + along_y) if along_x + along_y else 0.5
    resistance = longest * (share_x * r_x + (1 - share_x) * r_y) / tracks
    resistance += 2 * sum(vias[name] for name in stack) / tracks + vias[f"V{METALS.index(horizontal) + 1}"]
    return {"length_um": along_x + along_y, "horizontal": horizontal, "vertical": vertical, "tracks": tracks,
            "vias": via_count, "c_ff": capacitance, "r_ohm": resistance}


def net_kind(net):
    if net in CLOCK_NETS:
        return "clock"
    if net in BIAS_NETS:
        return "bias"
    if CODE_PATTERN.match(net):
        return "code"
    return "signal"


def slice_nets(slice_cell, cells):
    """Each net of the slice with its (instance, port) pins and whether it leaves the slice."""
    # Take both ends of a pi-section wire as one net
    alias = {}
    for group in slice_cell.groups:
        for element in group.elements:
            if element.name.lower().startswith("rw_"):
                for node in element.nodes:
                    alias[node] = element.name[3:]
    nets = {}
    for instance, child, nodes in slice_cell.instances:
        ports = cells[child].ports
        if len(ports) != len(nodes):
            raise RuntimeError(f"{instance} has {len(nodes)} nodes for the {len(ports)} ports of {child}")
        for port, node in zip(ports, nodes):
            if node not in SUPPLIES:
                nets.setdefault(alias.get(node, node), []).append((instance, port))
    external = {port for port in slice_cell.ports if port not in SUPPLIES}
    return nets, external


def outer_pin(net, blocks, pins, outline):
    """Where a net that leaves the slice crosses its edge.

    Pads, the bias reference and the common mode enter at the left, the
    quadrature clocks at the bottom below the interpolator, and the codes,
    words and logic clocks at the right, where the logic sits.
    """
    left, bottom, right, _ = outline
    centre_y = sum(blocks[name].centre[1] for name, _ in pins) / len(pins)
    if net.startswith("pad") or net in ("iref", "vcm"):
        return left, centre_y
    if net in ("ck_i", "ck_q", "ck_ib", "ck_qb"):
        return blocks["xpi"].centre[0], bottom
    return right, centre_y


def slice_table(cells, layers, vias):
    """Rows of the nets between the slice's blocks."""
    slice_cell = cells["rx_slice"]
    blocks = place_blocks(cells, slice_cell)
    outline = (min(b.x for b in blocks.values()) - CHANNEL_UM, min(b.y for b in blocks.values()) - CHANNEL_UM,
               max(b.x + b.width for b in blocks.values()) + CHANNEL_UM,
               max(b.y + b.height for b in blocks.values()) + CHANNEL_UM)
    nets, external = slice_nets(slice_cell, cells)
    rows = []
    for net, pins in sorted(nets.items()):
        centres = [blocks[name].centre for name, _ in pins]
        points, names, driver = [], [], None
        if net in external:
            points.append(outer_pin(net, blocks, pins, outline))
            names.append("edge")
        for (name, port), centre in zip(pins, centres):
            others = [c for c in centres if c != centre] or points or [centre]
            toward = (sum(c[0] for c in others) / len(others), sum(c[1] for c in others) / len(others))
            if port in OUTPUTS.get(blocks[name].cell, ()):
                driver = len(points)
            points.append(blocks[name].boundary_point(toward))
            names.append(f"{name}.{port}")
        kind = net_kind(net)
        wire = route(points, kind, layers, vias, driver or 0)
        resistive = wire["length_um"] >= RESISTIVE_UM and kind not in STATIC_KINDS
        rows.append({"net": net, "block": "rx_slice", "kind": kind, "pins": " ".join(names),
                     "driver": names[driver or 0], **wire, "resistive": int(resistive)})
    return rows, blocks, outline


def inner_table(cell, width, layers, vias):
    """Rows of the nets inside one detailed block, from its groups' placement.

    A net runs between the centres of the groups that it touches, and within
    each group over the side of the square that its own elements would fill,
    so a node between two stacked devices stays short.
    """
    place_groups(cell, width)
    touched = {}
    for index, group in enumerate(cell.groups):
        for element in group.elements:
            if element.name.lower().startswith("cw"):
                continue
            terminals = element.nodes[:3] if element.name[0] in "Nn" else element.nodes
            for node in set(terminals) - SUPPLIES:
                touched.setdefault(node, {}).setdefault(index, 0.0)
                touched[node][index] += element.area
    _, r_local, c_local = layers[ROUTES["internal"][0]]
    rows = []
    for net, areas in sorted(touched.items()):
        groups = [cell.groups[index] for index in sorted(areas)]
        points = [(g.x + g.width / 2, g.y + g.height / 2) for g in groups]
        wire = route(points, "internal", layers, vias)
        spread = sum(min(group.width, math.sqrt(areas[index] * GROUP_ASPECT)) / 2
                     for index, group in zip(sorted(areas), groups))
        wire["length_um"] += spread
        wire["c_ff"] += spread * c_local
        wire["r_ohm"] += spread * r_local
        rows.append({"net": net, "block": cell.name, "kind": "port" if net in cell.ports else "internal",
                     "pins": " ".join(g.label for g in groups), "driver": "", **wire, "resistive": 0})
    return rows


def spice_name(row):
    return f"wire_{row['net']}" if row["block"] == "rx_slice" else f"wire_{row['block']}_{row['net']}"


def load_ff(row):
    return max(row["c_ff"], LOCAL_NET_FF)


def write_include(rows, path):
    lines = ["* Wire loads of the receiver slice",
             f"* Written by sizing/wire_loads.py from its floorplan estimate ({TABLE.relative_to(ROOT)}). Do not edit.",
             "* wire_NET is the capacitance of a net between blocks and wire_BLOCK_NET that of a net inside a block,",
             "* never below the 0.15 fF of a local net. wire_r_NET is the series resistance of a pi-section net.",
             ""]
    for row in rows:
        lines.append(f".param {spice_name(row)}={load_ff(row):.3f}f")
        if row["resistive"]:
            lines.append(f".param wire_r_{row['net']}={row['r_ohm']:.1f}")
    path.write_text("\n".join(lines) + "\n")


def write_table(rows, layers, path):
    columns = ["block", "net", "kind", "length_um", "horizontal", "vertical", "pitch_um", "tracks", "vias",
               "c_ff", "load_ff", "r_ohm", "resistive", "driver", "pins"]
    with path.open("w", newline="") as handle:
        handle.write("# Written by sizing/wire_loads.py from its floorplan estimate. Do not edit.\n")
        writer = csv.DictWriter(handle, columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "pitch_um": f"{layers[row['horizontal']][0]:g}",
                             "length_um": f"{row['length_um']:.2f}", "c_ff": f"{row['c_ff']:.3f}",
                             "load_ff": f"{load_ff(row):.3f}", "r_ohm": f"{row['r_ohm']:.1f}"})


def plot(blocks, outline, rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=90)
    colours = {"ctle": "tab:blue", "dfe_summer": "tab:orange", "slicer": "tab:green", "unroll_mux": "tab:red",
               "pi": "tab:purple", "clkbuf": "tab:pink", "demux": "tab:brown", "rx_term": "tab:gray",
               "rx_bias": "tab:olive"}
    for block in blocks.values():
        axes.add_patch(Rectangle((block.x, block.y), block.width, block.height, fill=True, alpha=0.35,
                                 color=colours.get(block.cell, "tab:cyan")))
        axes.text(*block.centre, block.instance[1:], ha="center", va="center", fontsize=6)
    axes.add_patch(Rectangle(outline[:2], outline[2] - outline[0], outline[3] - outline[1], fill=False, lw=0.8))
    axes.set_xlim(outline[0] - 2, outline[2] + 2)
    axes.set_ylim(outline[1] - 2, outline[3] + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    totals = {}
    for row in rows:
        totals[row["block"]] = totals.get(row["block"], 0.0) + load_ff(row)
    axes.set_title("slice floorplan estimate (sizing/wire_loads.py); wire load "
                   + ", ".join(f"{name} {value:.0f} fF" for name, value in totals.items()), fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def stale_files(rows, layers, scratch):
    """Committed table and include that differ from the ones these rows give, written into scratch to compare."""
    scratch.mkdir(parents=True, exist_ok=True)
    write_table(rows, layers, scratch / TABLE.name)
    write_include(rows, scratch / INCLUDE.name)
    return [str(path.relative_to(ROOT)) for path in (TABLE, INCLUDE)
            if not path.is_file() or path.read_text() != (scratch / path.name).read_text()]


def build():
    """Floorplan, rows of every tabled net, block rectangles and outline."""
    cells = read_cells(ROOT / "spice")
    layers, vias = read_layers()
    rows, blocks, outline = slice_table(cells, layers, vias)
    for name in DETAILED:
        block = next(b for b in blocks.values() if b.cell == name)
        rows += inner_table(cells[name], block.width, layers, vias)
    return rows, blocks, outline, layers


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true", help="compare with the committed files, write nothing")
    args = parser.parse_args()

    log(f"reading spice/, {TECH_LEF} and {SET_RC}")
    rows, blocks, outline, layers = build()
    width, height = outline[2] - outline[0], outline[3] - outline[1]
    log(f"slice {width:.1f} x {height:.1f} um, {len(rows)} nets")
    for block in blocks.values():
        log(f"  {block.instance:8s} {block.cell:11s} {block.width:6.2f} x {block.height:6.2f} um "
            f"at ({block.x:6.2f}, {block.y:6.2f})")

    if args.check:
        stale = stale_files(rows, layers, ROOT / "build" / "wire_loads")
        if stale:
            log("out of date: " + ", ".join(stale) + " (run python3 sizing/wire_loads.py)")
            return 1
        log("wire-load table and include are up to date")
        return 0

    write_table(rows, layers, TABLE)
    write_include(rows, INCLUDE)
    plot(blocks, outline, rows, PICTURE)
    log(f"wrote {TABLE.relative_to(ROOT)}, {INCLUDE.relative_to(ROOT)} and {PICTURE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

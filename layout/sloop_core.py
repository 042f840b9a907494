"""Layout of sloop_core: devices from Magic's generators, placed and wired with gdstk."""

import math
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "ip", "sloop_core.sp")
BUILD = os.path.join(ROOT, "build", "layout")
DEVICES = os.path.join(BUILD, "devices")
GRID = 0.005

LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (67, 20), (67, 44), (68, 20), (68, 44), \
    (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# cut size, cut space, enclosure along the wire, enclosure across it
CUTS = {VIA1: (0.15, 0.17, 0.085, 0.055), VIA2: (0.2, 0.2, 0.085, 0.065),
        VIA3: (0.2, 0.2, 0.09, 0.065)}
BELOW = {VIA1: M1, VIA2: M2, VIA3: M3}
ABOVE = {VIA1: M2, VIA2: M3, VIA3: M4}

WIRE = 0.6          # met3 and met4 signal wires
CAP_CLEAR = 2.0     # met3 of another net to a capacitor's bottom plate, rule capm.11 asks 1.34
TRUNK_PITCH = 1.8


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def cuts(cell, via, box):
    """Fill the overlap box of two metals with cuts, kept inside each metal's enclosure."""
    size, space, along, across = CUTS[via]
    x0, y0, x1, y1 = box
    margin_x = across if (x1 - x0) < (y1 - y0) else along
    margin_y = along if (x1 - x0) < (y1 - y0) else across
    count_x = int((x1 - x0 - 2 * margin_x + space) // (size + space) + 1e-9)
    count_y = int((y1 - y0 - 2 * margin_y + space) // (size + space) + 1e-9)
    if count_x < 1 or count_y < 1:
        raise LayoutError(f"no room for a cut of {via} in {box}")
    span_x = count_x * size + (count_x - 1) * space
    span_y = count_y * size + (count_y - 1) * space
    start_x = snap((x0 + x1 - span_x) / 2)
    start_y = snap((y0 + y1 - span_y) / 2)
    for i in range(count_x):
        for j in range(count_y):
            left = start_x + i * (size + space)
            bottom = start_y + j * (size + space)
            rect(cell, via, left, bottom, left + size, bottom + size)


def contacts(cell, box):
    """A column of mcon in a local-interconnect stripe, inside met1's enclosure."""
    size, space, margin = 0.17, 0.19, 0.06
    x0, y0, x1, y1 = box
    count = int((y1 - y0 - 2 * margin + space) // (size + space) + 1e-9)
    if count < 1:
        raise LayoutError(f"no room for mcon in {box}")
    start = snap((y0 + y1 - count * size - (count - 1) * space) / 2)
    centre = (x0 + x1) / 2
    for k in range(count):
        bottom = start + k * (size + space)
        rect(cell, MCON, centre - size / 2, bottom, centre + size / 2, bottom + size)


def overlap(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    if box[0] >= box[2] or box[1] >= box[3]:
        raise LayoutError(f"{a} and {b} do not overlap")
    return box


def via(cell, kind, lower, upper):
    cuts(cell, kind, overlap(lower, upper))


def moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


# NETLIST

def parse_netlist(path):
    devices = {}
    with open(path) as handle:
        for line in handle:
            line = line.split("$")[0].strip()
            if not line.lower().startswith("x"):
                continue
            words = line.split()
            params = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            model = plain[-1]
            devices[words[0]] = {"nodes": plain[:-1], "model": model,
                                 "params": {k: float(v) for k, v in params.items()}}
    if not devices:
        raise LayoutError(f"{path}: no devices")
    return devices


def device_key(device):
    model, p = device["model"], device["params"]
    if model.endswith(("nfet_01v8", "pfet_01v8")):
        finger = p["w"] / p["nf"]
        return f"{model[14]}fet_w{finger:g}_l{p['l']:g}_nf{int(p['nf'])}".replace(".", "p")
    if model.endswith("res_high_po"):
        return f"res_w{p['w']:g}_l{p['l']:g}".replace(".", "p")
    if model.endswith("cap_mim_m3_1"):
        return f"mim_w{p['w']:g}_l{p['l']:g}".replace(".", "p")
    raise LayoutError(f"no generator for {model}")


def generator_line(key, device):
    model, p = device["model"], device["params"]
    if "fet" in model:
        finger = p["w"] / p["nf"]
        return (f"{key} {model[len('sky130_fd_pr__'):]} w {finger:g} l {p['l']:g} nf {int(p['nf'])} "
                f"guard 1 viagr 100 full_metal 0 viasrc 0 viadrn 0")
    if "res_high_po" in model:
        width = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}[p["w"]]
        return f"{key} res_high_po_{width} w {p['w']:g} l {p['l']:g} guard 0"
    return f"{key} cap_mim_m3_1 w {p['w']:g} l {p['l']:g}"


def generate(devices):
    """Magic draws each distinct device once; its GDS is reused while the line is unchanged."""
    os.makedirs(DEVICES, exist_ok=True)
    lines = sorted({generator_line(device_key(d), d).replace(" sky130_fd_pr__", " ")
                    for d in devices.values()})
    lines = [line.replace("nfet_01v8 ", "sky130_fd_pr__nfet_01v8 ", 1)
             .replace("pfet_01v8 ", "sky130_fd_pr__pfet_01v8 ", 1)
             .replace("res_high_po_", "sky130_fd_pr__res_high_po_", 1)
             .replace("cap_mim_m3_1 ", "sky130_fd_pr__cap_mim_m3_1 ", 1) for line in lines]
    listing = os.path.join(DEVICES, "devices.txt")
    text = "\n".join(lines) + "\n"
    fresh = os.path.exists(listing) and open(listing).read() == text and all(
        os.path.exists(os.path.join(DEVICES, line.split()[0] + ".gds")) for line in lines)
    if fresh:
        return
    # magic would load a stale cell of the same name and draw over it
    for name in os.listdir(DEVICES):
        if name.endswith((".mag", ".gds")):
            os.remove(os.path.join(DEVICES, name))
    with open(listing, "w") as handle:
        handle.write(text)
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc,
                             os.path.join(ROOT, "layout", "devices.tcl")],
                            cwd=DEVICES, env={**os.environ, "DEVICE_FOLDER": DEVICES},
                            capture_output=True, text=True, timeout=600)
    missing = [line.split()[0] for line in lines
               if not os.path.exists(os.path.join(DEVICES, line.split()[0] + ".gds"))]
    if result.returncode != 0 or missing:
        os.remove(listing)
        raise LayoutError(f"magic failed ({result.returncode}), missing {missing}: "
                          f"{result.stderr[-600:]}")


def load(library, key):
    source = gdstk.read_gds(os.path.join(DEVICES, key + ".gds"))
    cell = source.top_level()[0]
    cell.name = key
    for other in source.cells:
        if other is not cell and other.name not in [c.name for c in library.cells]:
            library.add(other)
    library.add(cell)
    return cell


def boxes(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((snap(x0), snap(y0), snap(x1), snap(y1)))
    return found


# DEVICE WRAPPERS
# Each wrapper brings its device out on met2: a mosfet as a gate strap on its left and source and
# drain bars across its fingers, a resistor as two end pads, a capacitor as its two plates.

class Part:
    def __init__(self, cell, pins, bbox):
        self.cell, self.pins, self.bbox = cell, pins, bbox

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self):
        return self.bbox[3] - self.bbox[1]


def mos_part(library, name, device):
    base = device_cell(library, device)
    finger = device["params"]["w"] / device["params"]["nf"]
    is_p = device["model"].endswith("pfet_01v8")
    cell = gdstk.Cell(f"{name}_part")
    cell.add(gdstk.Reference(base))
    metal = boxes(base, M1)
    local = boxes(base, LI)
    stripes = sorted([b for b in local if abs((b[3] - b[1]) - finger) < 0.1 and (b[2] - b[0]) < 0.2],
                     key=lambda b: b[0])
    pads = [b for b in metal if (b[3] - b[1]) < 0.3]
    ring = [b for b in metal if (b[3] - b[1]) > finger + 0.5]
    if len(stripes) != device["params"]["nf"] + 1 or not pads or len(ring) != 1:
        raise LayoutError(f"{name}: unexpected device metal ({len(stripes)} stripes)")
    ring = ring[0]
    half = finger / 2
    left = stripes[0][0] - 0.05
    right = stripes[-1][2] + 0.05

    # gate: pads joined on met1, both rows brought to met2 and tied on the left
    gate_boxes = []
    for row in (1, -1):
        row_pads = [b for b in pads if (b[1] > 0) == (row > 0)]
        if not row_pads:
            continue
        x0 = min(b[0] for b in row_pads)
        x1 = max(b[2] for b in row_pads)
        if row > 0:
            y0, y1 = min(b[1] for b in row_pads), min(b[1] for b in row_pads) + 0.33
        else:
            y0, y1 = max(b[3] for b in row_pads) - 0.33, max(b[3] for b in row_pads)
        bar = rect(cell, M1, x0, y0, x1, y1)
        strap = rect(cell, M2, left - 1.2, y0, x1, y1)
        via(cell, VIA1, bar, strap)
        gate_boxes.append(strap)
        if row > 0:
            gate_top = strap
    top = max(b[3] for b in gate_boxes)
    bottom = min(b[1] for b in gate_boxes)
    gate = rect(cell, M2, left - 1.2, bottom, left - 0.4, top)

    # source and drain bars; the source bar runs on to the guard ring's metal. The stripes are
    # local interconnect with metal only under the bars, which keeps the drain-source capacitance
    # of the finger wiring low.
    bar = min(1.0, half - 0.45)
    upper = (0.4, 0.4 + bar)
    lower = (-0.4 - bar, -0.4)
    source_rows, drain_rows = (upper, lower) if is_p else (lower, upper)
    source = rect(cell, M2, left - 0.05, source_rows[0], ring[2] + 0.1, source_rows[1])
    drain = rect(cell, M2, left - 0.05, drain_rows[0], right + 0.05, drain_rows[1])
    for index, stripe in enumerate(stripes):
        bar = source if index % 2 == 0 else drain
        centre = (stripe[0] + stripe[2]) / 2
        patch = rect(cell, M1, centre - 0.135, bar[1], centre + 0.135, bar[3])
        contacts(cell, (stripe[0], bar[1], stripe[2], bar[3]))
        via(cell, VIA1, patch, bar)
    centre = (ring[0] + ring[2]) / 2
    patch = rect(cell, M1, centre - 0.135, source[1], centre + 0.135, source[3])
    via(cell, VIA1, patch, source)

    (bx0, by0), (bx1, by1) = base.bounding_box()
    bbox = (min(bx0, left - 1.2), by0, bx1, by1)
    library.add(cell)
    return Part(cell, {"g": gate, "gt": gate_top, "s": source, "d": drain, "span": (left, right)},
                bbox)


def res_part(library, name, device):
    base = device_cell(library, device)
    cell = gdstk.Cell(f"{name}_part")
    cell.add(gdstk.Reference(base))
    ends = sorted(boxes(base, M1), key=lambda b: b[1])
    if len(ends) != 2:
        raise LayoutError(f"{name}: expected two resistor ends")
    pins = {}
    for label, end in zip(("b", "a"), ends):
        centre = (end[0] + end[2]) / 2
        width = max(end[2] - end[0], 0.4)
        patch = rect(cell, M1, centre - width / 2, end[1], centre + width / 2, end[3])
        pad = rect(cell, M2, centre - max(width / 2, 0.5), end[1], centre + max(width / 2, 0.5), end[3])
        via(cell, VIA1, patch, pad)
        pins[label] = pad
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    library.add(cell)
    return Part(cell, pins, (bx0, by0, bx1, by1))


def device_cell(library, device):
    """The generated cell of a device, read from its GDS the first time it is asked for."""
    key = device_key(device)
    if key in [c.name for c in library.cells]:
        return [c for c in library.cells if c.name == key][0]
    return load(library, key)


# TOP CELL

class Core:
    def __init__(self):
        self.library = gdstk.Library("sloop_core", unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell("sloop_core")
        self.pins = {}
        self.trunks = {}
        self.spans = {}
        self.drawn = {}
        self.boxes = {}

    def place(self, part, x, y, name):
        """Place a part with its bounding box's lower left corner at (x, y)."""
        dx, dy = snap(x - part.bbox[0]), snap(y - part.bbox[1])
        self.top.add(gdstk.Reference(part.cell, (dx, dy)))
        pins = {k: (moved(v, dx, dy) if len(v) == 4 else tuple(c + dx for c in v))
                for k, v in part.pins.items()}
        self.pins[name] = pins
        self.boxes[name] = moved(part.bbox, dx, dy)
        return self.boxes[name]

    def place_box(self, name):
        return self.boxes[name]

    def trunk(self, net, y, width=WIRE):
        """A met4 row for net at y; it is drawn by finish() between its outermost taps."""
        box = (-math.inf, snap(y - width / 2), math.inf, snap(y + width / 2))
        self.trunks.setdefault(net, []).append(box)
        self.spans[box] = []
        return box

    def finish(self):
        for net, rows in self.trunks.items():
            for k, box in enumerate(rows):
                taps = self.spans[box]
                if not taps:
                    raise LayoutError(f"trunk of {net} at y {box[1]} has no tap")
                drawn = rect(self.top, M4, min(taps) - 0.5, box[1], max(taps) + 0.5, box[3])
                self.drawn.setdefault(net, []).append(drawn)

    def drop(self, pin, x, y_to, net=None, width=WIRE, land=M2):
        """A met3 wire from a pin at x to y_to, with its via to the pin and to a trunk of net."""
        y_pin = (pin[1] + pin[3]) / 2
        wire = rect(self.top, M3, x - width / 2, min(y_pin, y_to) - width / 2,
                    x + width / 2, max(y_pin, y_to) + width / 2)
        if land == M2:
            via(self.top, VIA2, pin, wire)
        elif land == M4:
            via(self.top, VIA3, wire, pin)
        if net is not None:
            self.tap(net, wire, y_to)
        return wire

    def tap(self, net, wire, y):
        """Via from a met3 wire up to net's trunk at y."""
        for box in self.trunks[net]:
            if box[1] - 1e-6 <= y <= box[3] + 1e-6:
                cuts(self.top, VIA3, overlap(wire, (wire[0], box[1], wire[2], box[3])))
                self.spans[box] += [wire[0], wire[2]]
                return
        raise LayoutError(f"no trunk of {net} at y {y}")

    def clear(self, x, y0, y1, width, space=0.35):
        """True where a met3 wire at x from y0 to y1 keeps its spacing to every met3 shape."""
        x0, x1 = x - width / 2 - space, x + width / 2 + space
        y0, y1 = min(y0, y1) - width / 2 - space, max(y0, y1) + width / 2 + space
        for polygon in self.top.polygons:
            if (polygon.layer, polygon.datatype) != M3:
                continue
            (a0, b0), (a1, b1) = polygon.bounding_box()
            if a0 < x1 and x0 < a1 and b0 < y1 and y0 < b1:
                return False
        return True

    def label(self, net, layer, box):
        x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL[layer][0],
                                 texttype=LABEL[layer][1]))


def build(output):
    devices = parse_netlist(NETLIST)
    generate(devices)
    core = Core()
    lib = core.library
    parts = {}
    for name, device in devices.items():
        if "fet" in device["model"]:
            parts[name] = mos_part(lib, name, device)
        elif "res_high_po" in device["model"]:
            parts[name] = res_part(lib, name, device)
    draw(core, devices, parts)
    lib.add(core.top)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    lib.write_gds(output)
    return core


# FLOORPLAN AND WIRING

GAP = 7.0            # between columns, room for Rf, Rf_b and the wires that climb to the capacitors
SPACE = 3.0          # between passives of one column
ROW_GAP = 16.0       # channel between the NMOS and PMOS rows

# in, x and y are never neighbours: y is non-inverting to in, and x to y is across INV2
CHANNEL_B = ["fb", "in", "z", "x", "rep", "y", "out", "zg"]
CHANNEL_C = ["vdd", "g1", "g2", "g3", "g4", "g5", "vbp", "vss"]
CHANNEL_D = ["x", "zg", "in", "rep", "y"]


def piece_pitch(parts, column):
    return max(max(parts[a].width, parts[b].width) for a, b in zip(*column)) + 1.5


def column_width(parts, column):
    """Width of a column's devices; a column of pieces keeps NMOS and PMOS pieces aligned."""
    if len(column[0]) > 2:
        return len(column[0]) * piece_pitch(parts, column) - 1.5
    return max(sum(parts[name].width for name in row) + 1.5 * (len(row) - 1) for row in column)


def draw(core, devices, parts):
    # NMOS row below, PMOS row above; INV1 and INV2 abut at x, pieces of INV5 and the replica
    # alternate
    columns = [
        (["xn1", "xn2"], ["xp1", "xp2"]),
        (["xn3"], ["xp3"]),
        (["xn4"], ["xp4"]),
        (["xn5a", "xnra", "xn5b", "xnrb", "xn5c", "xnrc", "xn5d"],
         ["xp5a", "xpra", "xp5b", "xprb", "xp5c", "xprc", "xp5d"]),
    ]
    widths = [column_width(parts, column) for column in columns]
    n_height = max(parts[n].height for c in columns for n in c[0])
    p_height = max(parts[n].height for c in columns for n in c[1])
    y_n, y_p = 0.0, n_height + ROW_GAP

    # channel B between the rows, channel C above the PMOS row
    b_base = y_n + n_height + 2.0
    for k, net in enumerate(CHANNEL_B):
        core.trunk(net, b_base + k * TRUNK_PITCH)
    c_base = y_p + p_height + 2.5
    core.trunk("vdd", c_base, width=2.0)
    for k, net in enumerate(CHANNEL_C[1:], start=1):
        core.trunk(net, c_base + 1.0 + k * TRUNK_PITCH)
    core.trunk("vss", y_n - 3.0, width=2.0)
    y_of = {net: (box[1] + box[3]) / 2 for net, rows in core.trunks.items() for box in rows}
    y_of["vss"] = y_n - 3.0
    y_of["vss_c"] = c_base + 1.0 + len(CHANNEL_C[1:]) * TRUNK_PITCH

    # capacitors and gate networks above channel D, a group over each column; each column is as
    # wide as its group or its devices
    d_base = y_of["vss_c"] + 2.5
    for k, net in enumerate(CHANNEL_D):
        box = core.trunk(net + "_d", d_base + k * TRUNK_PITCH)
        y_of[net + "_d"] = (box[1] + box[3]) / 2
    caps_y = d_base + len(CHANNEL_D) * TRUNK_PITCH + 3.0
    placed = draw_passives(core, devices, parts, widths, caps_y, y_of)
    x0, x1 = -8.0, placed[-1][0] + placed[-1][1] + 8.0

    for (x, width), (n_row, p_row) in zip(placed, columns):
        centre_y = {name: y_n + (n_height - parts[name].height) / 2 for name in n_row}
        centre_y.update({name: y_p + (p_height - parts[name].height) / 2 for name in p_row})
        if len(n_row) == 2:
            # the PMOS pair side by side, each NMOS under its PMOS at the shared edge
            first, second = parts[p_row[0]], parts[p_row[1]]
            left = x + (width - first.width - 1.5 - second.width) / 2
            middle = left + first.width + 0.75
            core.place(first, left, centre_y[p_row[0]], p_row[0])
            core.place(second, middle + 0.75, centre_y[p_row[1]], p_row[1])
            core.place(parts[n_row[0]], middle - 0.75 - parts[n_row[0]].width,
                       centre_y[n_row[0]], n_row[0])
            core.place(parts[n_row[1]], middle + 0.75, centre_y[n_row[1]], n_row[1])
            continue
        for row in (n_row, p_row):
            pitch = piece_pitch(parts, (n_row, p_row)) if len(row) > 1 else 0
            for k, name in enumerate(row):
                part = parts[name]
                if len(row) > 1:
                    left = x + (width - len(row) * pitch + 1.5) / 2 + k * pitch \
                        + (pitch - 1.5 - part.width) / 2
                else:
                    left = x + (width - part.width) / 2
                core.place(part, left, centre_y[name], name)

    # inverters: drains joined across channel B, sources to the rails, gates to their nets
    def inverter(n_names, p_names, output, n_gate, p_gate):
        for n_name, p_name in zip(n_names, p_names):
            n, p = core.pins[n_name], core.pins[p_name]
            span = (max(n["span"][0], p["span"][0]), min(n["span"][1], p["span"][1]))
            count = max(1, int((span[1] - span[0]) // 3.0))
            xs = [span[0] + (k + 0.5) * (span[1] - span[0]) / count for k in range(count)]
            for x in xs:
                wire = core.drop(n["d"], x, (p["d"][1] + p["d"][3]) / 2)
                via(core.top, VIA2, p["d"], wire)
                core.tap(output, wire, y_of[output])
                core.drop(n["s"], x, y_of["vss"], "vss")
                core.drop(p["s"], x, c_base, "vdd")
            gate_x = (n["g"][0] + n["g"][2]) / 2
            if n_gate is not None:
                core.drop(n["g"], gate_x, y_of[n_gate], n_gate, width=0.6)
            # the PMOS gate climbs to channel C from its strap, or from the first free place on
            # its top bar between the supply wires
            strap = p["g"]
            strap_x = (strap[0] + strap[2]) / 2
            top = p["gt"]
            between = [(a + b) / 2 for a, b in zip(xs, xs[1:])] + [xs[-1] + 1.0]
            outside = [strap_x - 1.0 * k for k in (1, 2, 3)]
            for gate_x in [strap_x] + between + outside:
                if gate_x in outside:
                    pin = (gate_x - 0.4, top[1], strap[2], top[3])
                elif gate_x == strap_x:
                    pin = strap
                else:
                    pin = top
                if pin[0] + 0.3 <= gate_x <= pin[2] - 0.3 and \
                        core.clear(gate_x, pin[1], y_of[p_gate], 0.6):
                    if gate_x in outside:
                        rect(core.top, M2, *pin)
                    core.drop(pin, gate_x, y_of[p_gate], p_gate, width=0.6)
                    break
            else:
                raise LayoutError(f"no free place for the gate of {p_name}")

    inverter(["xn1"], ["xp1"], "x", "in", "g1")
    inverter(["xn2"], ["xp2"], "y", "x", "g2")
    inverter(["xn3"], ["xp3"], "fb", "y", "g3")
    inverter(["xn4"], ["xp4"], "z", "y", "g4")
    inverter(["xn5a", "xn5b", "xn5c", "xn5d"], ["xp5a", "xp5b", "xp5c", "xp5d"], "out", "zg", "g5")
    inverter(["xnra", "xnrb", "xnrc"], ["xpra", "xprb", "xprc"], "rep", None, "vbp")
    for name in ("xnra", "xnrb", "xnrc"):
        gate = core.pins[name]["g"]
        core.drop(gate, (gate[0] + gate[2]) / 2, y_of["rep"], "rep", width=0.6)

    # vss of channel C tied to the bottom rail at both ends of the core
    for x in (x0 + 0.6, x1 - 0.6):
        wire = rect(core.top, M3, x - 0.5, y_of["vss"] - 1.0, x + 0.5, y_of["vss_c"] + WIRE / 2)
        core.tap("vss", wire, y_of["vss"])
        core.tap("vss", wire, y_of["vss_c"])

    # resistors in the NMOS row: Rf beside INV1, Rf_b between INV4 and INV5
    first_n = core.place_box("xn1")
    for name, x, nets in (("xrf", first_n[0] - 3.0 - parts["xrf"].width, ("y", "x")),
                          ("xrfb", placed[2][0] + placed[2][1] + (GAP - parts["xrfb"].width) / 2,
                           ("out", "z"))):
        part = parts[name]
        if name == "xrfb" and part.width > GAP:
            raise LayoutError(f"{name} is wider than the gap between columns")
        core.place(part, x, y_n + (n_height - part.height) / 2, name)
        pins = core.pins[name]
        for pin, net, side in zip(("a", "b"), nets, (-1, 1)):
            box = pins[pin]
            centre = (box[0] + box[2]) / 2 + side * (box[2] - box[0]) / 4
            core.drop(box, centre, y_of[net], net)

    # the climbing nets, each joined to its channel B trunk by one wire in a gap or at an edge
    first_p = core.place_box("xp1")
    gaps = {"in": x0 + 2.4, "x": first_p[0] - 2.0,
            "y": placed[0][0] + placed[0][1] + GAP / 2, "zg": placed[2][0] + placed[2][1] + GAP / 2,
            "rep": x1 - 2.4}
    for net in CHANNEL_D:
        wire = rect(core.top, M3, gaps[net] - WIRE / 2, y_of[net] - WIRE / 2,
                    gaps[net] + WIRE / 2, y_of[net + "_d"] + WIRE / 2)
        core.tap(net, wire, y_of[net])
        core.tap(net + "_d", wire, y_of[net + "_d"])

    # ports, on the left end of each trunk
    core.finish()
    for net in ("in", "fb", "z", "zg", "out", "rep", "vbp", "vdd", "vss"):
        box = core.drawn[net][0]
        core.label(net, M4, (box[0], box[1], box[0] + 1.0, box[3]))


def draw_passives(core, devices, parts, widths, caps_y, y_of):
    """Draw the passive groups left to right and return each column's left edge and width."""
    library = core.library
    cursor = [0.0]
    spans = []

    def bank(names, top_net, bottom_net, columns=2):
        """Capacitors in parallel, top plates joined on met4 and bottom plates on met3."""
        base = device_cell(library, devices[names[0]])
        (bx0, by0), (bx1, by1) = base.bounding_box()
        width, height = bx1 - bx0, by1 - by0
        plates = boxes(base, M4)
        top_plate = max(plates, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        gap = 2.0
        left = cursor[0]
        top_boxes, bottom_boxes = [], []
        for k, name in enumerate(names):
            column, row = k % columns, k // columns
            mirror = columns == 2 and column == 0
            # the left column is turned by 180 degrees, so that its bottom-plate strips face out
            x = left + column * (width + gap) + (bx1 if mirror else -bx0)
            y = caps_y + row * (height + gap) + (by1 if mirror else -by0)
            core.top.add(gdstk.Reference(base, (snap(x), snap(y)), rotation=math.pi if mirror else 0))
            if mirror:
                plate = (x - top_plate[2], y - top_plate[3], x - top_plate[0], y - top_plate[1])
                outline = (x - bx1, y - by1, x - bx0, y - by0)
            else:
                plate = moved(top_plate, x, y)
                outline = moved((bx0, by0, bx1, by1), x, y)
            top_boxes.append(plate)
            bottom_boxes.append(outline)
        # joins
        for a, b in zip(top_boxes, top_boxes[1:]):
            if abs(a[1] - b[1]) < 1e-6:
                rect(core.top, M4, a[2] - 1.0, a[1] + 2.0, b[0] + 1.0, a[3] - 2.0)
                rect(core.top, M3, a[2] - 1.0, a[1] + 2.0, b[0] + 1.0, a[3] - 2.0)
        for a, b in zip(top_boxes, top_boxes[columns:]):
            rect(core.top, M4, a[0] + 2.0, a[3] - 1.0, a[2] - 2.0, b[1] + 1.0)
            rect(core.top, M3, a[0] + 2.0, a[3] - 1.0, a[2] - 2.0, b[1] + 1.0)
        span = (left, left + min(columns, len(names)) * (width + gap) - gap)
        cursor[0] = span[1] + SPACE
        # bottom plates down to their trunk, top plates down through a tab below the bank
        bottom = bottom_boxes[0]
        plate = top_boxes[0]
        bottom_x = bottom[0] + min(3.0, 0.2 + WIRE / 2)
        top_x = plate[2] - min(3.0, 1.0)
        if top_x - bottom_x < WIRE + 0.4:
            raise LayoutError(f"{names[0]} is too small for its two wires")
        x = bottom_x
        level = y_of["vss_c" if bottom_net == "vss" else bottom_net]
        wire = rect(core.top, M3, x - WIRE / 2, level - WIRE / 2, x + WIRE / 2, bottom[1] + 0.5)
        core.tap(bottom_net, wire, level)
        x = top_x
        tab = rect(core.top, M4, x - 1.0, bottom[1] - 4.0, x + 1.0, plate[1] + 1.0)
        wire = rect(core.top, M3, x - WIRE / 2, y_of[top_net + "_d"] - WIRE / 2, x + WIRE / 2,
                    bottom[1] - CAP_CLEAR)
        via(core.top, VIA3, wire, (tab[0], tab[1], tab[2], bottom[1] - CAP_CLEAR))
        core.tap(top_net + "_d", wire, y_of[top_net + "_d"])
        return span, top_boxes

    def resistor(name, net_a, net_b):
        part = parts[name]
        left = cursor[0]
        core.place(part, left + 1.5, caps_y, name)
        pins = core.pins[name]
        a, b = pins["a"], pins["b"]
        # bottom end straight down, top end down beside the body
        core.drop(b, (b[0] + b[2]) / 2, y_of[net_b], net_b, width=min(WIRE, b[2] - b[0]))
        x = a[0] - 1.0
        jog = rect(core.top, M2, x - 0.5, a[1], a[2], a[3])
        core.drop(jog, x, y_of[net_a], net_a)
        cursor[0] = left + part.width + 1.5 + SPACE
        return pins

    def group(column):
        if spans:
            start, _ = spans[-1]
            width = max(cursor[0] - SPACE - start, widths[column - 1])
            spans[-1] = (start, width)
            cursor[0] = start + width + GAP
        if column < len(widths):
            spans.append((cursor[0], 0.0))

    group(0)
    bank(["xc2a", "xc2b", "xc2c", "xc2d"], "x", "g2")
    resistor("xr2", "vbp", "g2")
    resistor("xr1", "vbp", "g1")
    bank(["xc1a", "xc1b", "xc1c", "xc1d"], "in", "g1")
    group(1)
    bank(["xc3"], "y", "g3", columns=1)
    chain = ["xr3a", "xr3b", "xr3c", "xr3d", "xr3e", "xr3f"]
    resistor_chain(core, parts, chain, cursor, caps_y, y_of, "g3", "vbp")
    group(2)
    bank(["xc4"], "y", "g4", columns=1)
    resistor("xr4", "vbp", "g4")
    filters(core, devices, parts, cursor, caps_y, y_of)
    group(3)
    bank(["xc5a", "xc5b"], "zg", "g5", columns=1)
    resistor("xr5", "vbp", "g5")
    bank(["xcra", "xcrb"], "rep", "vss", columns=1)
    group(4)
    return spans


def resistor_chain(core, parts, chain, cursor, caps_y, y_of, first, last):
    """Series bars side by side, joined on met2 at alternate ends."""
    left = cursor[0]
    pins = []
    for k, name in enumerate(chain):
        part = parts[name]
        core.place(part, left + k * (part.width + 1.0), caps_y, name)
        pins.append(core.pins[name])
    for k in range(len(chain) - 1):
        end = "a" if k % 2 == 0 else "b"
        a, b = pins[k][end], pins[k + 1][end]
        rect(core.top, M2, a[0], a[1], b[2], b[3])
    start = pins[0]["b"]
    core.drop(start, (start[0] + start[2]) / 2, y_of[first], first, width=0.6)
    stop_end = "b" if len(chain) % 2 == 0 else "a"
    stop = pins[-1][stop_end]
    if stop_end == "b":
        core.drop(stop, (stop[0] + stop[2]) / 2, y_of[last], last, width=0.6)
    else:
        x = stop[2] + 1.0
        jog = rect(core.top, M2, stop[0], stop[1], x + 0.5, stop[3])
        core.drop(jog, x, y_of[last], last)
    cursor[0] = left + len(chain) * (parts[chain[0]].width + 1.0) + SPACE


def filters(core, devices, parts, cursor, caps_y, y_of):
    """Detector filters: y through a resistor to a capacitor on vss, labelled yf and yg."""
    library = core.library
    for res, cap, net in (("xryf", "xcyf", "yf"), ("xryg", "xcyg", "yg")):
        part = parts[res]
        left = cursor[0]
        core.place(part, left + 1.5, caps_y, res)
        pins = core.pins[res]
        b, a = pins["b"], pins["a"]
        core.drop(b, (b[0] + b[2]) / 2, y_of["y_d"], "y_d", width=min(WIRE, b[2] - b[0]))
        base = device_cell(library, devices[cap])
        (bx0, by0), (bx1, by1) = base.bounding_box()
        plates = boxes(base, M4)
        plate = max(plates, key=lambda b_: (b_[2] - b_[0]) * (b_[3] - b_[1]))
        x = left + part.width + 3.0 - bx0
        y = caps_y + part.height + 3.0 - by0
        core.top.add(gdstk.Reference(base, (snap(x), snap(y))))
        top = moved(plate, x, y)
        outline = moved((bx0, by0, bx1, by1), x, y)
        # resistor top end to the plate, over on met2 and up on met3
        rise = rect(core.top, M3, a[2] - WIRE, a[1], a[2], outline[1] - CAP_CLEAR)
        via(core.top, VIA2, a, rise)
        tab = rect(core.top, M4, top[0] + 1.0, outline[1] - CAP_CLEAR - 1.6, top[0] + 3.0, top[1] + 1.0)
        bridge = rect(core.top, M3, rise[0], outline[1] - CAP_CLEAR - 1.6, top[0] + 3.0,
                      outline[1] - CAP_CLEAR)
        via(core.top, VIA3, (tab[0], bridge[1], tab[2], bridge[3]), tab)
        core.label(net, M4, tab)
        # bottom plate to vss of channel C
        xb = outline[2] - 2.0
        wire = rect(core.top, M3, xb - WIRE / 2, y_of["vss_c"] - WIRE / 2, xb + WIRE / 2,
                    outline[1] + 0.5)
        core.tap("vss", wire, y_of["vss_c"])
        cursor[0] = max(x + bx1, left + part.width + 3.0) + SPACE


def main(argv):
    output = argv[1] if len(argv) > 1 else os.path.join(BUILD, "sloop_core.gds")
    try:
        core = build(output)
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    (x0, y0), (x1, y1) = core.top.bounding_box()
    print(f"layout: {output}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

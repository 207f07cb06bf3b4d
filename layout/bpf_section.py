#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bpf_section.py : layout of the first band-pass section
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk

ROOT    = Path(__file__).resolve().parent.parent
CELLS   = ROOT / "cells"
BUILD   = ROOT / "build" / "layout"
OUTPUT  = ROOT / "build" / "gds" / "bpf_section.gds"
PDK     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGICRC = PDK / "libs.tech" / "magic" / "sky130A.magicrc"

TOP   = "bpf_section"
PORTS = ["inp", "inn", "outp", "outn", "vcm", "ibf", "ibg", "ibw", "vdd", "vss"]

# ------------------------------------------------------------------------------
# Layers and wiring rules (um)
# ------------------------------------------------------------------------------

NWELL    = (64, 20)
DIFF     = (65, 20)
LI       = (67, 20)
MCON     = (67, 44)
MET1     = (68, 20)
VIA1     = (68, 44)
MET2     = (69, 20)
VIA2     = (69, 44)
MET3     = (70, 20)
VIA3     = (70, 44)
MET4     = (71, 20)
MET4_TXT = (71, 5)
CAPM     = (89, 44)
BOUNDARY = (235, 4)

GRID        = 0.005
STUB        = 0.32    # met2, encloses via1 by 0.085
PAD_NARROW  = 0.26    # met1 across a device strip, via1 enclosure 0.055
PAD_LONG    = 0.32
TRACK       = 0.5     # met3 channel track
TRACK_PITCH = 1.0
TRUNK       = 0.8     # met4 trunk
TRUNK_PITCH = 1.6
UNIT_GAP    = 1.5     # between device units, above the 1.27 n-well spacing
WIDE_GAP    = 3.0
BLOCK_GAP   = 3.0

# MIM arrays: four bands in every row gap, from below: top plates of the row
# below (met4), their bottom plates (met3), bottom plates of the row above
# (met3), their top plates (met4).
COLUMN_GAP = 1.6
ROW_GAP    = 4.6
BANDS      = {"top_up": (0.6, MET4), "bottom_up": (1.6, MET3),
              "bottom_down": (2.5, MET3), "top_down": (3.5, MET4)}
BAND       = 0.5
TAB        = 1.0
EXIT       = 2.0      # band exit beyond the array, 1.2 um from any bottom plate

# ------------------------------------------------------------------------------
# Placement of each block, left to right
# ------------------------------------------------------------------------------

# A name given twice is drawn as two parallel halves of half the width.
# "|" leaves a wider gap, "[" and "]" enclose the devices of one n-well.
ORDER = {
    # OTA1: tails and loads as ABBA plus AB, the pair and its degeneration
    # split in halves and interdigitated, every device centred on the block
    "ota_in": "XMT1A XMT2A XMT2B XMT1B XMT1C XMT2C | "
              "XMD1 XMI1 XMD2 XMI2 XMI2 XMD2 XMI1 XMD1 | "
              "XML1A XML2A XML2B XML1B XML1C XML2C",

    # ota_fb: one n-well for each input, mirrored about the centre. Each
    # mirror unit is a stack of two, its lower device on the left and its
    # upper device at the mirrored place on the right, each diode between
    # its two copies, so diodes and copies share the centre. Tails and loads
    # are single W = 2 um PMOS, the narrowest with a model at L = 20 um and
    # the width of their masters, so they stand as mirrored pairs next to the
    # wells.
    "ota_fb": "XMN3A_0 XMN1_0 XMN3B_0 XMN4A_0 XMN2_0 XMN4B_0 | "
              "XML1 XMT1 [ XMD1 XMI1 ] [ XMI2 XMD2 ] XMT2 XML2 | "
              "XMN4B_1 XMN2_1 XMN4A_1 XMN3B_1 XMN1_1 XMN3A_1",

    # ota_int: the pair as in ota_fb, mirrors and loads as unit arrays in
    # ABBA order about the centre, each series stack mirrored across it
    "ota_int": "XML1A0 XML2A0 XML2A1 XML1A1 XML1A2 XML2A2 XML2A3 XML1A3 | "
               "XMN1A XMN3A XMN2A XMN4A XMN4C XMN2C XMN3C XMN1C | "
               "XMT1 [ XMD1 XMI1 ] [ XMI2 XMD2 ] XMT2 | "
               "XMN1D XMN3D XMN2D XMN4D XMN4B XMN2B XMN3B XMN1B | "
               "XML1B3 XML2B3 XML2B2 XML1B2 XML1B1 XML2B1 XML2B0 XML1B0",

    # cmfb: detector pairs and tails mirrored about the load reference diode
    "cmfb":   "XMA1 XMA2 XMTA0 XMTB0 XMP XMTB1 XMTA1 XMB2 XMB1",

    # local bias of the core; the ibw diode unit sits between its two copies
    "bias":   "XMF XMG | XMC1_0 XMC1_1 XMW_0 XMW_1 XMC2_1 XMC2_0 | XMPB",
}

# Capacitor arrays by the nets of their two unit kinds (top plate first)
ARRAYS = {
    "c1_array": dict(kinds=[("intp", "intn"), ("intn", "intp")], dummies=True),
    "c2_array": dict(kinds=[("outp", "outn"), ("outn", "outp")], dummies=True),
    "cm_array": dict(kinds=[("outp", "vss"), ("outn", "vss")], dummies=False),
    "ci_array": dict(kinds=[("intp", "vss"), ("intn", "vss")], dummies=False),
}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def box(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def wire(cell, layer, x0, y0, x1, y1, width):
    """Straight horizontal or vertical wire between two centre points."""
    if abs(y1 - y0) < 1e-9:
        rect(cell, layer, x0, y0 - width / 2, x1, y0 + width / 2)
    else:
        rect(cell, layer, x0 - width / 2, y0, x0 + width / 2, y1)


def via2(cell, x, y):
    box(cell, VIA2, x, y, 0.2, 0.2)
    box(cell, MET2, x, y, STUB, 0.2 + 2 * 0.085)
    box(cell, MET3, x, y, 0.5, 0.5)


def via3(cell, x, y):
    box(cell, VIA3, x, y, 0.2, 0.2)
    box(cell, MET3, x, y, 0.5, 0.5)
    box(cell, MET4, x, y, 0.5, 0.5)


def boxes(polygons, layer):
    return [p.bounding_box() for p in polygons if (p.layer, p.datatype) == layer]


def bbox_of(polygons):
    corners = [p.bounding_box() for p in polygons]
    return (min(c[0][0] for c in corners), min(c[0][1] for c in corners),
            max(c[1][0] for c in corners), max(c[1][1] for c in corners))


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params


def read_subcircuits(top):
    """Ports and instances of the section and every cell below it, in file order."""
    found = {}
    waiting = [top]
    while waiting:
        name = waiting.pop()
        if name in found:
            continue
        text = (CELLS / f"{name}.spice").read_text()
        text = re.sub(r"\n\+", " ", text)
        current = None
        for line in text.splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = found.setdefault(words[1], {"ports": words[2:], "devices": {}})
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                params = dict(word.lower().split("=") for word in words if "=" in word)
                plain = [word for word in words[1:] if "=" not in word]
                current["devices"][words[0]] = Device(
                    words[0], plain[:-1], plain[-1],
                    {key: float(value) for key, value in params.items()})
                if (CELLS / f"{plain[-1]}.spice").exists():
                    waiting.append(plain[-1])
    return found


# ------------------------------------------------------------------------------
# Kit devices from Magic
# ------------------------------------------------------------------------------

GENERATED = {}


def generate(requests):
    """Draws each requested device with Magic's own generator, one GDS each."""
    folder = BUILD / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    script = []
    for name, (model, width, length) in requests.items():
        script.append(f"make_device {name} {model} {width} {length}")
    tcl = folder / "devices.tcl"
    tcl.write_text("""proc make_device {name model width length} {
    load $name -silent
    box 0 0 0 0
    set params [sky130::${model}_defaults]
    dict set params w $width
    dict set params l $length
    if {[dict exists $params nf]} { dict set params nf 1 }
    magic::gencell sky130::$model ${name}_device {*}$params
    gds write %s/$name.gds
}
%s
quit -noprompt
""" % (folder, "\n".join(script)))
    log = folder / "magic.log"
    with open(log, "w") as out:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                                cwd=folder, stdout=out, stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        sys.exit(f"magic failed on the device generators: see {log}")
    for name in requests:
        gds = folder / f"{name}.gds"
        if not gds.exists():
            sys.exit(f"magic wrote no {gds}: see {log}")
        library = gdstk.read_gds(str(gds))
        top = [cell for cell in library.top_level() if cell.name == name][0]
        polygons = [p for p in top.flatten().polygons if (p.layer, p.datatype) != BOUNDARY]
        GENERATED[name] = polygons


def device_name(model, width, length):
    kind = "nfet" if "nfet" in model else "pfet" if "pfet" in model else "mim"
    return f"{kind}_w{width:g}_l{length:g}".replace(".", "p")


# ------------------------------------------------------------------------------
# Unit cells
# ------------------------------------------------------------------------------

class Unit:
    """One kit device with its terminals brought up on met2 to the cell top."""

    def __init__(self, cell, pins, well):
        self.cell, self.pins, self.well = cell, pins, well
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()


UNITS = {}


def via1_pad(cell, x, y, vertical_strip):
    if vertical_strip:
        box(cell, MET1, x, y, PAD_NARROW, PAD_LONG)
    else:
        box(cell, MET1, x, y, PAD_LONG, PAD_NARROW)
    box(cell, VIA1, x, y, 0.15, 0.15)
    box(cell, MET2, x, y, STUB, STUB)


def mos_unit(model, width, length):
    """Long devices are turned upright; pins are d, g, s and the body ring b."""
    name = device_name(model, width, length)
    if name in UNITS:
        return UNITS[name]
    upright = length >= 10
    cell = gdstk.Cell(f"unit_{name}")
    polygons = [p.copy() for p in GENERATED[name]]
    x0, y0, x1, y1 = bbox_of([p for p in polygons if (p.layer, p.datatype) == DIFF])
    for polygon in polygons:
        polygon.translate(-(x0 + x1) / 2, -(y0 + y1) / 2)
        if upright:
            polygon.rotate(math.pi / 2)
    cell.add(*polygons)

    def centre(b):
        return (b[0][0] + b[1][0]) / 2, (b[0][1] + b[1][1]) / 2

    metal = boxes(polygons, MET1)
    tall = [b for b in metal if b[1][1] - b[0][1] > b[1][0] - b[0][0]]
    wide = [b for b in metal if b not in tall]
    ring = max((b for b in boxes(polygons, LI) if b[1][1] - b[0][1] > b[1][0] - b[0][0]),
               key=lambda b: b[1][0])
    top = bbox_of(polygons)[3] + 0.5
    pins = []

    # body ring, right side
    bx, by = centre(ring)
    box(cell, MCON, bx, by, 0.17, 0.17)
    via1_pad(cell, bx, by, True)
    pins.append(("b", bx, by))

    if upright:
        gates = sorted(tall, key=lambda b: b[0][0])
        strips = sorted(wide, key=lambda b: b[0][1])
        left_gate = centre(gates[0])[0]
        gx, _ = centre(gates[-1])
        via1_pad(cell, gx, 0.0, True)
        pins.append(("g", gx, 0.0))
        # The lower strip's pin moves over the left gate strip, or the two
        # channel-end stubs of a 0.68 um device would break met2 spacing.
        dx, dy = centre(strips[0])
        via1_pad(cell, dx, dy, False)
        wire(cell, MET2, dx, dy, left_gate, dy, STUB)
        pins.append(("d", left_gate, dy))
        sx, sy = centre(strips[-1])
        via1_pad(cell, sx, sy, False)
        pins.append(("s", sx, sy))
    else:
        strips = sorted(tall, key=lambda b: b[0][0])
        gates = sorted(wide, key=lambda b: b[0][1])
        dx, dy = centre(strips[0])
        via1_pad(cell, dx, dy, True)
        pins.append(("d", dx, dy))
        sx, sy = centre(strips[-1])
        via1_pad(cell, sx, sy, True)
        pins.append(("s", sx, sy))
        gx, gy = centre(gates[-1])
        via1_pad(cell, gx, gy, False)
        pins.append(("g", gx, gy))

    for _, x, y in pins:
        wire(cell, MET2, x, y - STUB / 2, x, top, STUB)
    well = boxes(polygons, NWELL)
    unit = Unit(cell, {terminal: x for terminal, x, _ in pins}, well[0] if well else None)
    UNITS[name] = unit
    return unit


def mim_unit(width, length):
    """A MIM unit and the boxes of its bottom plate, top plate and bottom contact."""
    name = device_name("cap_mim", width, length)
    if name in UNITS:
        return UNITS[name]
    cell = gdstk.Cell(f"unit_{name}")
    polygons = [p.copy() for p in GENERATED[name]]
    x0, y0, x1, y1 = bbox_of([p for p in polygons if (p.layer, p.datatype) == MET3])
    for polygon in polygons:
        polygon.translate(-x0, -y0)
    cell.add(*polygons)
    met4 = sorted(boxes(polygons, MET4), key=lambda b: b[0][0])
    unit = Unit(cell, {}, None)
    unit.plate = (0.0, 0.0, x1 - x0, y1 - y0)
    unit.top_plate = tuple(met4[0][0]) + tuple(met4[0][1])
    unit.bottom_contact = tuple(met4[-1][0]) + tuple(met4[-1][1])
    unit.capm = tuple(boxes(polygons, CAPM)[0][0]) + tuple(boxes(polygons, CAPM)[0][1])
    UNITS[name] = unit
    return unit


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

TERMINALS = {"d": 0, "g": 1, "s": 2, "b": 3}


def block(name, devices, order, ports):
    """One row of units under a channel with one met3 track a net.

    Tracks of port nets reach the left edge, where the top level joins them.
    """
    cell = gdstk.Cell(name)
    tokens = order.split()
    halves = Counter(token for token in tokens if token not in "|[]")
    unplaced = sorted(set(devices) - set(halves))
    if unplaced:
        sys.exit(f"{name}: no place in ORDER for {' '.join(unplaced)}")
    x = 2.0
    pins = []
    group = None
    for token in tokens:
        if token == "|":
            x += WIDE_GAP - UNIT_GAP
            continue
        if token == "[":
            group = []
            continue
        if token == "]":
            rect(cell, NWELL, min(b[0] for b in group), min(b[1] for b in group),
                 max(b[2] for b in group), max(b[3] for b in group))
            group = None
            continue
        device = devices[token]
        unit = mos_unit(device.model, round(device.params["w"] / halves[token], 3), device.params["l"])
        origin = (x - unit.x0, -unit.y0)
        cell.add(gdstk.Reference(unit.cell, origin))
        if group is not None:
            (wx0, wy0), (wx1, wy1) = unit.well
            group.append((wx0 + origin[0], wy0 + origin[1], wx1 + origin[0], wy1 + origin[1]))
        for terminal, px in unit.pins.items():
            pins.append((device.nodes[TERMINALS[terminal]], px + origin[0], unit.y1 + origin[1]))
        x += unit.x1 - unit.x0 + UNIT_GAP

    row_top = max(p[2] for p in pins)
    nets = [net for net in ports if any(p[0] == net for p in pins)]
    nets += sorted({p[0] for p in pins} - set(nets))
    tracks = {net: row_top + 1.0 + index * TRACK_PITCH for index, net in enumerate(nets)}
    for net, px, top in pins:
        y = tracks[net]
        wire(cell, MET2, px, top - 0.01, px, y + 0.185, STUB)
        via2(cell, px, y)
    for net in nets:
        xs = [p[1] for p in pins if p[0] == net]
        left = 0.0 if net in ports else min(xs) - 0.25
        wire(cell, MET3, left, tracks[net], max(xs) + 0.25, tracks[net], TRACK)
    return cell, {net: tracks[net] for net in nets if net in ports}


# ------------------------------------------------------------------------------
# Capacitor arrays
# ------------------------------------------------------------------------------

def grid_shape(count, centroid):
    """Rows and columns for two kinds of count units each.

    A checkerboard is common-centroid when rows + columns is even. A grid of
    two even sides may also take four places more and turn its corners into
    dummies, at a cost of four in the squareness score.
    """
    best = None
    for extra in (0, 4):
        total = 2 * count + extra
        for rows in range(2, total + 1):
            if total % rows:
                continue
            columns = total // rows
            if rows > columns:
                break
            if centroid and (rows + columns) % 2:
                continue
            if extra and (rows % 2 or columns % 2):
                continue
            shape = (columns - rows + extra, rows, columns, extra)
            best = min(best, shape) if best else shape
    if best is None:
        sys.exit(f"no common-centroid grid for two kinds of {count} units")
    _, rows, columns, extra = best
    return rows, columns, extra > 0


def cap_array(name, unit, kinds, count, dummies):
    """Checkerboard of two unit kinds, bands leave on the right edge."""
    rows, columns, corners = grid_shape(count, dummies)
    kind = {}
    for r in range(rows):
        for c in range(columns):
            kind[r, c] = (r + c) % 2
    if corners:
        for corner in ((0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1)):
            kind[corner] = None
    ring = 1 if dummies else 0
    places = {}
    for r in range(rows + 2 * ring):
        for c in range(columns + 2 * ring):
            places[r, c] = kind.get((r - ring, c - ring)) if ring else kind[r, c]

    cell = gdstk.Cell(name)
    px0, py0, px1, py1 = unit.plate
    pitch_x = px1 + COLUMN_GAP
    pitch_y = py1 + ROW_GAP
    total_rows = rows + 2 * ring
    total_columns = columns + 2 * ring
    tx0, ty0, tx1, ty1 = unit.top_plate
    bx0, by0, bx1, by1 = unit.bottom_contact
    tab_x = (tx0 + tx1) / 2
    dummy_x = (unit.capm[2] + bx0) / 2
    dummy_y = (py0 + py1) / 2
    used = {}
    for (r, c), which in places.items():
        ox, oy = c * pitch_x, r * pitch_y
        cell.add(gdstk.Reference(unit.cell, (ox, oy)))
        if which is None:
            # dummy: plates shorted, tied to vss on met2 under the edge row
            rect(cell, MET4, ox + tx1 - 0.01, oy + by0 + 1.0, ox + bx0 + 0.01, oy + by1 - 1.0)
            box(cell, VIA2, ox + dummy_x, oy + dummy_y, 0.2, 0.2)
            box(cell, MET3, ox + dummy_x, oy + dummy_y, 0.5, 0.5)
            edge = 0 if r < total_rows / 2 else total_rows - 1
            if r != edge:
                wire(cell, MET2, ox + dummy_x, oy + dummy_y, ox + dummy_x, edge * pitch_y + dummy_y, 0.5)
            box(cell, MET2, ox + dummy_x, oy + dummy_y, 0.5, 0.5)
            continue
        if which == 0:
            gap = oy + py1
            top_y, bottom_y = gap + BANDS["top_up"][0] + BAND, gap + BANDS["bottom_up"][0] + BAND
            rect(cell, MET4, ox + tab_x - TAB / 2, oy + ty1 - 0.01, ox + tab_x + TAB / 2, top_y)
            rect(cell, MET3, ox + tab_x - TAB / 2, oy + py1 - 0.01, ox + tab_x + TAB / 2, bottom_y)
            used.setdefault(("top_up", r), []).append(ox)
            used.setdefault(("bottom_up", r), []).append(ox)
        else:
            gap = oy - ROW_GAP
            top_y, bottom_y = gap + BANDS["top_down"][0], gap + BANDS["bottom_down"][0]
            rect(cell, MET4, ox + tab_x - TAB / 2, oy + ty0 + 0.01, ox + tab_x + TAB / 2, top_y)
            rect(cell, MET3, ox + tab_x - TAB / 2, oy + 0.01, ox + tab_x + TAB / 2, bottom_y)
            used.setdefault(("top_down", r), []).append(ox)
            used.setdefault(("bottom_down", r), []).append(ox)

    right = (total_columns - 1) * pitch_x + px1
    exits = []
    if ring:
        first, last = dummy_x, (total_columns - 1) * pitch_x + dummy_x
        for edge in (0, total_rows - 1):
            wire(cell, MET2, first - 0.25, edge * pitch_y + dummy_y, last + 0.25, edge * pitch_y + dummy_y, 0.5)
        for x in (first, last):
            wire(cell, MET2, x, dummy_y, x, (total_rows - 1) * pitch_y + dummy_y, 0.5)
        wire(cell, MET2, last, dummy_y, right + EXIT + 1.0, dummy_y, 0.5)
        exits.append(("vss", dummy_y, MET2))
    elif None in places.values():
        sys.exit(f"{name}: dummies need the edge ring")
    for (band, r), xs in sorted(used.items()):
        offset, layer = BANDS[band]
        gap = r * pitch_y + py1 if band.endswith("up") else r * pitch_y - ROW_GAP
        y = gap + offset + BAND / 2
        net = kinds[0 if band.endswith("up") else 1][0 if band.startswith("top") else 1]
        left = min(xs) + tab_x - TAB / 2
        if layer == MET4:
            wire(cell, MET4, left, y, right + EXIT, y, BAND)
            via3(cell, right + EXIT, y)
            wire(cell, MET3, right + EXIT, y, right + EXIT + 1.0, y, BAND)
        else:
            wire(cell, MET3, left, y, right + EXIT + 1.0, y, BAND)
        exits.append((net, y, MET3))
    return cell, exits, right + EXIT + 1.0


# ------------------------------------------------------------------------------
# Section
# ------------------------------------------------------------------------------

def main():
    cells = read_subcircuits(TOP)
    section = cells[TOP]
    core = cells["bpf_core"]

    # blocks and their nets in the section
    core_instance = next(d for d in section["devices"].values() if d.model == "bpf_core")
    core_nets = dict(zip(core["ports"], core_instance.nodes))

    def in_core(net):
        return core_nets.get(net, f"core_{net}")

    blocks = []
    for device in core["devices"].values():
        if device.model in cells:
            sub = cells[device.model]
            mapping = {port: in_core(node) for port, node in zip(sub["ports"], device.nodes)}
            blocks.append((f"{device.model}_{device.name.lower()}", device.model, mapping))
    for device in section["devices"].values():
        if device.model == "cmfb":
            mapping = dict(zip(cells["cmfb"]["ports"], device.nodes))
            blocks.append((f"cmfb_{device.name.lower()}", "cmfb", mapping))
    bias = {name: d for name, d in core["devices"].items() if "fet" in d.model}
    cells["bias"] = {"ports": sorted({n for d in bias.values() for n in d.nodes}), "devices": bias}
    blocks.append(("bias", "bias", {net: in_core(net) for net in cells["bias"]["ports"]}))
    capacitors = [d for d in core["devices"].values() if d.model.startswith("sky130_fd_pr__cap_mim")]

    # kit devices
    requests = {}
    for _, sub, _ in blocks:
        devices = cells[sub]["devices"]
        halves = Counter(t for t in ORDER[sub].split() if t not in "|[]")
        for token in halves:
            d = devices[token]
            width = round(d.params["w"] / halves[token], 3)
            requests[device_name(d.model, width, d.params["l"])] = (d.model, width, d.params["l"])
    sizes = {(d.params["w"], d.params["l"]) for d in capacitors}
    if len(sizes) != 1:
        sys.exit(f"the section's capacitors are not one unit size: {sorted(sizes)}")
    cap_w, cap_l = sizes.pop()
    requests[device_name("cap_mim", cap_w, cap_l)] = ("sky130_fd_pr__cap_mim_m3_1", cap_w, cap_l)
    generate(requests)

    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    top = gdstk.Cell(TOP)

    # device rows
    drawn_blocks = {}
    rows = []
    for name, sub, mapping in blocks:
        if sub not in drawn_blocks:
            drawn_blocks[sub] = block(sub, cells[sub]["devices"], ORDER[sub], cells[sub]["ports"])
        rows.append((name, sub, mapping))

    # capacitor arrays
    unit = mim_unit(cap_w, cap_l)
    arrays = []
    for name, spec in ARRAYS.items():
        counts = [sum(1 for d in capacitors if tuple(d.nodes) == kind) for kind in spec["kinds"]]
        if counts[0] != counts[1] or counts[0] == 0:
            sys.exit(f"{name}: unit counts {counts} of {spec['kinds']} differ")
        arrays.append((name,) + cap_array(name, unit, spec["kinds"], counts[0], spec["dummies"]))

    # Two trunk columns: one for the capacitor arrays on their right, one for
    # the device rows on their left. Links from either side run on met3 at any
    # height, so a net in both columns is bridged below everything else.
    block_nets = list(PORTS)
    for name, sub, mapping in rows:
        for port in drawn_blocks[sub][1]:
            if mapping[port] not in block_nets:
                block_nets.append(mapping[port])
    array_nets = []
    for _, _, exits, _ in arrays:
        for net, _, _ in exits:
            if net not in array_nets:
                array_nets.append(net)
    left_x = {net: index * TRUNK_PITCH for index, net in enumerate(array_nets)}
    origin = len(array_nets) * TRUNK_PITCH + TRUNK_PITCH
    right_x = {net: origin + index * TRUNK_PITCH for index, net in enumerate(block_nets)}
    trunk_right = origin + (len(block_nets) - 1) * TRUNK_PITCH + TRUNK / 2
    trunks = [(net, x, "array") for net, x in left_x.items()] + \
             [(net, x, "block") for net, x in right_x.items()]
    reach = {(net, side): [] for net, _, side in trunks}

    # device rows, right of the trunks
    y = 0.0
    for name, sub, mapping in rows:
        cell, tracks = drawn_blocks[sub]
        x = trunk_right + BLOCK_GAP
        top.add(gdstk.Reference(cell, (x, y)))
        for port, track_y in tracks.items():
            net = mapping[port]
            wire(top, MET3, right_x[net], y + track_y, x + 0.5, y + track_y, TRACK)
            via3(top, right_x[net], y + track_y)
            reach[net, "block"].append(y + track_y)
        (_, _), (_, y1) = cell.bounding_box()
        y += y1 + BLOCK_GAP

    # capacitor arrays, left of the trunks
    y = 0.0
    for name, cell, exits, width in arrays:
        (_, low), (_, high) = cell.bounding_box()
        y -= low
        x = -TRUNK / 2 - BLOCK_GAP - width
        top.add(gdstk.Reference(cell, (x, y)))
        for net, band_y, layer in exits:
            wire(top, layer, x + width - 0.5, y + band_y, left_x[net], y + band_y, BAND)
            if layer == MET2:
                via2(top, left_x[net], y + band_y)
            via3(top, left_x[net], y + band_y)
            reach[net, "array"].append(y + band_y)
        y += high + BLOCK_GAP

    # bridges
    bridge_y = -BLOCK_GAP
    for net in array_nets:
        if net not in right_x:
            sys.exit(f"net {net} of the capacitor arrays reaches no device row")
        wire(top, MET3, left_x[net], bridge_y, right_x[net], bridge_y, TRACK)
        via3(top, left_x[net], bridge_y)
        via3(top, right_x[net], bridge_y)
        reach[net, "array"].append(bridge_y)
        reach[net, "block"].append(bridge_y)
        bridge_y -= TRACK_PITCH

    for net, x, side in trunks:
        if not reach[net, side]:
            sys.exit(f"net {net} reaches no block")
        low, high = min(reach[net, side]) - 0.5, max(reach[net, side]) + 1.5
        wire(top, MET4, x, low, x, high, TRUNK)
        if net in PORTS and side == "block":
            top.add(gdstk.Label(net, (x, high - 0.5), layer=MET4_TXT[0], texttype=MET4_TXT[1]))

    library.add(top, *top.dependencies(True))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um, "
          f"{len(UNITS)} unit cells, {len(rows)} device rows, {len(arrays)} capacitor arrays")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ============================================================================
# core.py    Layout of the guidewave drawn core
# ============================================================================
import hashlib
import json
import os
import subprocess
import sys

import gdstk

# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------
# Every size of the layout, to be kept equal to spice/core.spice. For nmos, W
# is the finger width, fingers the total of one side and instances the number
# of instances a side in ROWS, over which the fingers are split evenly. Nets
# are (drain, gate, source) for nmos, (high, low) for rppd and (top, bottom)
# for cmim. A shared device has one set of nets.
DEVICES = {
#   device    kind    W      L      fingers  instances  side A nets                   side B nets
    "cg":     ("nmos", 5.0,  0.13,  110,     2,  ("cga", "vcg", "ina"),        ("cgb", "vcg", "inb")),
    "clamp":  ("nmos", 2.0,  0.13,  1,       1,  ("ina", "pd", "vss"),         ("inb", "pd", "vss")),
    "sink":   ("nmos", 4.0,  0.50,  55,      2,  ("ina", "vbn", "vss"),        ("inb", "vbn", "vss")),
    "pair1":  ("nmos", 5.0,  0.13,  18,      2,  ("midn", "cga", "tail1"),     ("midp", "cgb", "tail1")),
    "pair2":  ("nmos", 5.0,  0.13,  14,      2,  ("gain_n", "midp", "tail2"),  ("gain_p", "midn", "tail2")),
    "tail1":  ("nmos", 16.0, 0.50,  72,      1,  ("tail1", "vt1", "vss"),      None),
    "tail2":  ("nmos", 16.0, 0.50,  56,      1,  ("tail2", "vt2", "vss"),      None),
    "rd":     ("rppd", 10.0, 2.65,  1,       1,  ("vdd", "cga"),               ("vdd", "cgb")),
    "r1":     ("rppd", 6.0,  2.53,  1,       1,  ("vdd", "midn"),              ("vdd", "midp")),
    "r2":     ("rppd", 6.0,  2.02,  1,       1,  ("vdd", "gain_n"),            ("vdd", "gain_p")),
    "c2":     ("cmim", 5.0,  5.0,   1,       1,  ("midp", "gain_p"),           ("midn", "gain_n")),
    "c1":     ("cmim", 5.7,  5.7,   1,       1,  ("cga", "midp"),              ("cgb", "midn")),
    "cin":    ("cmim", 4.0,  10.0, 1,       1,  ("ina", "vss"),               ("inb", "vss")),
    "cvg":    ("cmim", 20.0, 20.0,  1,       1,  ("vcg", "vss"),               ("vcg", "vss")),
}

# Rows from the bottom, instances from left to right (C: a shared device).
# The side at the ends of a row gets the longer buses, so the rows alternate
# to give each pair of nets the same wiring.
ROWS = [
    "tail2:C",
    "tail1:C",
    "sink:B sink:A sink:A sink:B",
    "cg:A cg:B clamp:A clamp:B cg:B cg:A",
    "pair1:B pair1:A pair1:A pair1:B",
    "pair2:B pair2:A pair2:A pair2:B",
]

MOS = {name: (entry[1], entry[2], entry[3], entry[5], entry[6])
       for name, entry in DEVICES.items() if entry[0] == "nmos"}
RES = {name: (entry[1], entry[2], entry[5][1], entry[6][1])
       for name, entry in DEVICES.items() if entry[0] == "rppd"}
CAP = {name: (entry[1], entry[2], entry[5], entry[6])
       for name, entry in DEVICES.items() if entry[0] == "cmim"}
for name, entry in DEVICES.items():
    if entry[0] == "nmos":
        for side in ("A", "B", "C"):
            placed = sum(row.split().count("%s:%s" % (name, side)) for row in ROWS)
            expected = entry[4] if (side == "C") == (entry[6] is None) else 0
            assert placed == expected, (name, side, placed)
    else:
        assert entry[5][0] == "vdd" or entry[0] == "cmim", name

# Tracks of the bus band between the capacitors and the resistors, from the
# bottom. Grounded tracks keep the gain nodes apart, because every coupling
# between them is multiplied by a stage gain.
BAND = [["ina", "inb"], ["cga", "cgb"], ["vss"], ["midn"], ["vss"], ["midp"],
        ["vss"], ["gain_n"], ["vss"], ["gain_p"], ["vss"], ["vcg"]]

# Vertical Metal4 trunks from the centre outwards, side A at -x and side B
# at +x. Shared nets have a trunk on each side and sit between the gain
# nodes as shields. A net that joins two rows, or a row and the passives,
# needs a trunk here.
TRUNKS_A = ["ina", "cga", "vcg", "midn", "vss", "gain_n", "vbn", "tail1", "tail2"]
TRUNKS_B = ["inb", "cgb", "vcg", "midp", "vss", "gain_p", "vbn", "tail1", "tail2"]


# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPMETAL = (126, 0)
PIN, TEXT = 2, 25

GAP = 0.30            # Activ to Activ between instances
RING_GAP = 0.60       # device Activ to guard ring Activ
RING_W = 0.50
BUS_W = 0.50
BUS_PITCH = 0.80      # least pitch of the Metal3 buses
WIDE_PITCH = 1.60     # most pitch inside a device row
GATE_PITCH = 1.30
BAND_PITCH = 1.30
TRUNK_W = 0.80
TRUNK_PITCH = 2.00
CONT_PITCH = 0.50
VIA_SIZE = 0.19
CONT_SIZE = 0.16

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
SCHEMATIC = os.path.join(ROOT, "spice", "core.spice")


def snap(value):
    return round(value * 200) / 200


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
GENERATOR = r"""
import json, os, sys
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(kit, "python"))
sys.path.append(os.path.join(kit, "python/pycell4klayout-api/source/python"))
import klayout.db as db
import sg13g2_pycell_lib
specs, out = json.load(open(sys.argv[1])), sys.argv[2]
layout = db.Layout()
layout.technology_name = "sg13g2"
for key, name, params in specs:
    variant = layout.create_cell(name, "SG13_dev", params)
    if variant is None:
        sys.exit("no PCell " + name)
    cell = layout.create_cell(key)
    cell.copy_tree(variant)
    cell.flatten(True)
for cell in list(layout.each_cell()):
    if cell.name not in [spec[0] for spec in specs]:
        layout.delete_cell(cell.cell_index())
layout.write(out)
"""


def kit_cells(specs):
    """Generates the PCells once for each set of parameters, one at a time."""
    os.makedirs(BUILD, exist_ok=True)
    digest = hashlib.sha1(json.dumps(specs, sort_keys=True).encode()).hexdigest()[:12]
    path = os.path.join(BUILD, "kit_cells_%s.gds" % digest)
    if not os.path.exists(path):
        spec_file = os.path.join(BUILD, "kit_cells_%s.json" % digest)
        with open(spec_file, "w") as handle:
            json.dump(specs, handle)
        python = os.environ.get("PYTHON_EXE")
        if not python:
            sys.exit("core.py: PYTHON_EXE must name a Python with the klayout module")
        env = dict(os.environ)
        env.setdefault("KLAYOUT_PATH", os.path.join(os.environ["PDK_ROOT"],
                                                    "ihp-sg13g2/libs.tech/klayout"))
        subprocess.run([python, "-c", GENERATOR, spec_file, path + ".tmp.gds"],
                       check=True, env=env)
        os.replace(path + ".tmp.gds", path)
    library = gdstk.read_gds(path)
    return {cell.name: cell for cell in library.cells}


def um(value):
    return "%gu" % value


def mos_key(width, length, fingers):
    return "nmos_w%g_l%g_ng%d" % (width, length, fingers)


def mos_spec(width, length, fingers):
    return [mos_key(width, length, fingers), "nmos",
            {"w": um(width * fingers), "l": um(length), "ng": fingers}]


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, level, x, y):
        self.square(VIA[level], x, y, VIA_SIZE)

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def label(self, level, text, x, y, half=0.1):
        layer = METAL[level][0]
        self.box((layer, PIN), x - half, y - half, x + half, y + half)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=TEXT))


def grid_points(start, stop, pitch, margin):
    """Points on a global grid, so that rings drawn twice share their contacts."""
    first = int(-(-(start + margin) // pitch))
    last = int((stop - margin) // pitch)
    return [k * pitch for k in range(first, last + 1)]


# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------
def split_fingers():
    """Fingers of each instance, split evenly over the instances of a side."""
    counts = {}
    for row in ROWS:
        for item in row.split():
            counts[item] = counts.get(item, 0) + 1
    seen, result = {}, []
    for row in ROWS:
        sizes = []
        for item in row.split():
            device, side = item.split(":")
            total, share = MOS[device][2], counts[item]
            index = seen.get(item, 0)
            seen[item] = index + 1
            sizes.append(total // share + (1 if index < total % share else 0))
        result.append(sizes)
    return result


def instance_nets(device, side):
    entry = MOS[device]
    return entry[4] if side == "B" else entry[3]


def mos_geometry(width, length, fingers):
    """Strip and gate centres and the Activ width of the kit's nmos PCell."""
    pitch = length + 0.38
    strips = [0.07 + k * pitch + 0.08 for k in range(fingers + 1)]
    gates = [0.34 + k * pitch + length / 2 for k in range(fingers)]
    return strips, gates, fingers * pitch + 0.30


class Core:
    def __init__(self, cells, x_band):
        self.cell = gdstk.Cell("core")
        self.draw = Drawing(self.cell)
        self.cells = cells
        self.x_band = x_band
        self.buses = []          # (net, y centre, x0, x1)
        self.rings = []          # (x0, x1, y centre) of horizontal ring sides
        self.stubs = []          # (net, x, y) of Metal2 stubs to the passive band
        self.taps = {}

    def bus(self, net, y, x0, x1):
        self.buses.append((net, y + BUS_W / 2, x0, x1))
        self.taps[(net, round(y, 4))] = []

    def tap(self, net, y, x):
        """Via2 from a Metal2 strap or stub down onto the bus of net at y."""
        self.draw.via(2, x, y + BUS_W / 2)
        self.taps[(net, round(y, 4))].append(x)

    def finish_buses(self, trunk_x):
        # each bus runs only between its outermost taps and trunks
        trimmed = []
        for net, yc, x0, x1 in self.buses:
            xs = self.taps[(net, round(yc - BUS_W / 2, 4))]
            xs = xs + [tx for tx in trunk_x.get(net, []) if x0 < tx < x1]
            if net == "vss":
                xs += [x0 + 1.0, x1 - 1.0]
            left, right = min(xs) - 0.6, max(xs) + 0.6
            assert x0 - 0.7 <= left and right <= x1 + 0.7, (net, left, right)
            self.draw.box(METAL[3], left, yc - BUS_W / 2, right, yc + BUS_W / 2)
            trimmed.append((net, yc, left, right))
        self.buses = trimmed

    # ------------------------------------------------------------------------
    # Transistor row
    # ------------------------------------------------------------------------
    def row(self, row, sizes, y0):
        items = [item.split(":") for item in row.split()]
        row_w = max(MOS[device][0] for device, _ in items)
        first, last = MOS[items[0][0]], MOS[items[-1][0]]
        layout = [("dummy", "D", 1, first[0], first[1])]
        for (device, side), fingers in zip(items, sizes):
            layout.append((device, side, fingers, MOS[device][0], MOS[device][1]))
        layout.append(("dummy", "D", 1, last[0], last[1]))
        widths = [mos_geometry(w, l, n)[2] for _, _, n, w, l in layout]
        span = sum(widths) + GAP * (len(widths) - 1)

        # sources and drains on buses inside the device height, gates above
        lower, upper = [], []
        for position in (2, 0):
            for device, side in items:
                net = instance_nets(device, side)[position]
                if net != "vss" and net not in lower:
                    lower.append(net)
        for device, side in items:
            gate = instance_nets(device, side)[1]
            if gate not in upper:
                upper.append(gate)
        # spread the buses as far as the shortest device on each allows,
        # because sidewall coupling falls with spacing
        pitch = WIDE_PITCH
        while pitch > BUS_PITCH:
            fits = True
            for device, side in items:
                for net in instance_nets(device, side):
                    if net in lower:
                        # clear of the gate stubs, which start 0.185 um above
                        top = 0.30 + lower.index(net) * pitch + BUS_W + 0.025
                        fits = fits and top <= MOS[device][0]
            if fits:
                break
            pitch -= 0.05
        bus_y = {}
        for k, net in enumerate(lower):
            bus_y[net] = y0 + 0.30 + k * pitch
        for k, net in enumerate(upper):
            bus_y[net] = y0 + row_w + 0.75 + k * GATE_PITCH
        x0 = min(-span / 2 - 2.0, -self.x_band - 1.0)
        for net, y in bus_y.items():
            self.bus(net, y, x0, -x0)

        ring_bottom = y0 - RING_GAP
        ring_top = max(y0 + row_w + 0.51 + RING_GAP, max(bus_y.values()) + BUS_W + 0.40)
        inner = span / 2 + RING_GAP
        x = -span / 2
        for (device, side, fingers, width, length), inst_w in zip(layout, widths):
            self.instance(device, side, fingers, width, length, x, y0, bus_y,
                          ring_bottom, inner)
            x += inst_w + GAP

        # guard ring
        for yb in (ring_bottom - RING_W, ring_top):
            self.ring_side(-inner - RING_W, yb, inner + RING_W, yb + RING_W, True)
            self.rings.append((-inner - RING_W, inner + RING_W, yb + RING_W / 2))
        for xb in (-inner - RING_W, inner):
            self.ring_side(xb, ring_bottom - RING_W, xb + RING_W, ring_top + RING_W, False)
        return ring_top, span

    def instance(self, device, side, fingers, width, length, x, y0, bus_y,
                 ring_bottom, inner):
        draw = self.draw
        draw.place(self.cells[mos_key(width, length, fingers)], x, y0)
        strips, gates, _ = mos_geometry(width, length, fingers)
        if device == "dummy":
            drain = gate = source = "vss"
        else:
            drain, gate, source = instance_nets(device, side)

        # source and drain strips
        for k, strip in enumerate(strips):
            net = source if k % 2 == 0 else drain
            sx = x + strip
            if net == "vss":
                draw.box(METAL[1], sx - 0.08, ring_bottom, sx + 0.08, y0)
                continue
            y = bus_y[net] + BUS_W / 2
            assert y + 0.145 <= y0 + width, (device, net)
            draw.box(METAL[1], sx - 0.105, y - 0.145, sx + 0.105, y + 0.145)
            draw.via(1, sx, y)
        for parity, net in ((0, source), (1, drain)):
            if net == "vss":
                continue
            y = bus_y[net]
            draw.box(METAL[2], x + strips[0] - 0.105, y, x + strips[-1] + 0.105, y + BUS_W)
            others = [x + s for k, s in enumerate(strips) if k % 2 != parity]
            for sx in others[::2]:
                self.tap(net, y, sx)

        # gate bar over the finger ends
        top = y0 + width
        # at least 0.2 um beyond the outer contacts, for single narrow fingers
        left = x + min(gates[0] - length / 2, gates[0] - 0.2)
        right = x + max(gates[-1] + length / 2, gates[-1] + 0.2)
        draw.box(GATPOLY, left, top + 0.15, right, top + 0.51)
        for gx in gates:
            draw.square(CONT, x + gx, top + 0.33, CONT_SIZE)
        if device == "dummy":
            # dummy gate tied to the ring on the outer side
            if x < 0:
                draw.box(METAL[1], -inner, top + 0.20, right, top + 0.46)
            else:
                draw.box(METAL[1], left, top + 0.20, inner, top + 0.46)
            return
        draw.box(METAL[1], left, top + 0.20, right, top + 0.46)
        y = bus_y[gate]
        count = max(1, int((right - left) // 4.0))
        for k in range(count):
            gx = left + (right - left) * (k + 0.5) / count
            draw.via(1, gx, top + 0.33)
            draw.box(METAL[2], gx - 0.15, top + 0.33 - 0.145, gx + 0.15, y + BUS_W)
            self.tap(gate, y, gx)

    def ring_side(self, x0, y0, x1, y1, horizontal):
        draw = self.draw
        draw.box(ACTIV, x0, y0, x1, y1)
        draw.box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        draw.box(METAL[1], x0, y0, x1, y1)
        if horizontal:
            for xc in grid_points(x0, x1, CONT_PITCH, 0.25):
                draw.square(CONT, xc, (y0 + y1) / 2, CONT_SIZE)
        else:
            for yc in grid_points(y0 + RING_W, y1 - RING_W, CONT_PITCH, 0.25):
                draw.square(CONT, (x0 + x1) / 2, yc, CONT_SIZE)

    # ------------------------------------------------------------------------
    # Capacitors, passive bus band and resistors
    # ------------------------------------------------------------------------
    def passives(self, y0, rows_top, half_width):
        draw = self.draw
        cap_h = max(entry[1] for entry in CAP.values())
        mim_top = y0 + 0.6 + cap_h
        stack_y = mim_top + 1.6
        band_y0 = max(stack_y + 0.9, rows_top + 1.0)
        for sign, index in ((-1, 2), (1, 3)):
            x = self.x_band + 2.0
            for name, entry in CAP.items():
                width, length = entry[0], entry[1]
                top_net, bottom_net = entry[index]
                left = x if sign > 0 else -x - width
                draw.place(self.cells["cmim_%s" % name], left, mim_top - length)
                # bottom plate on the outer side, top plate on the inner side
                bx = left + width - 0.25 if sign < 0 else left + 0.25
                tx = left + 0.08 + 0.82 if sign < 0 else left + width - 0.08 - 0.82
                draw.box(METAL[5], bx - 0.35, mim_top + 0.3, bx + 0.35, stack_y + 0.31)
                draw.place(self.cells["stack_m5"], bx, stack_y)
                draw.box(TOPMETAL, tx - 0.82, mim_top - 0.08 - 1.64, tx + 0.82, stack_y)
                draw.place(self.cells["stack_tm1"], tx, stack_y)
                self.stubs.append((bottom_net, bx, stack_y))
                self.stubs.append((top_net, tx, stack_y))
                x += width + 2.0

        # bus band, with side A and side B nets sharing a track
        band_y = {}
        for k, track in enumerate(BAND):
            y = band_y0 + k * BAND_PITCH
            for index, net in enumerate(track):
                band_y.setdefault(net, y)
                if len(track) == 1:
                    self.bus(net, y, -half_width, half_width)
                elif index == 0:
                    self.bus(net, y, -half_width, -0.1)
                else:
                    self.bus(net, y, 0.1, half_width)
        band_top = band_y0 + len(BAND) * BAND_PITCH
        for net, sx, sy in self.stubs:
            y = band_y[net]
            draw.box(METAL[2], sx - 0.25, sy, sx + 0.25, y + BUS_W)
            self.tap(net, y, sx)

        # resistors, low ends down to the band, high ends to the vdd rail
        res_y = band_top + 1.2
        rail_y = res_y + max(entry[1] for entry in RES.values()) + 1.0
        draw.box(METAL[2], -half_width, rail_y, half_width, rail_y + BUS_W)
        for sign, index in ((-1, 2), (1, 3)):
            x = 1.0
            for name in ("r2", "r1", "rd"):
                width, length = RES[name][0], RES[name][1]
                net = RES[name][index]
                left = x if sign > 0 else -x - width
                draw.place(self.cells["rppd_%s" % name], left, res_y)
                # low end strapped in Metal2, with its stubs kept inside the
                # trunks' reach so that they never meet a capacitor stub
                low = res_y - 0.28
                draw.box(METAL[2], left + 0.1, low - 0.15, left + width - 0.1, low + 0.15)
                for k in range(int(width) + 1):
                    draw.via(1, left + 0.4 + k * (width - 0.8) / int(width), low)
                reach = self.x_band + 1.0
                for fraction in (0.25, 0.75):
                    sx = left + width * fraction
                    if abs(sx) > reach:
                        sx = sign * (reach - (1.0 if fraction < 0.5 else 0.0))
                    assert left + 0.3 < sx < left + width - 0.3, name
                    draw.box(METAL[2], sx - 0.25, band_y[net], sx + 0.25, low + 0.15)
                    self.tap(net, band_y[net], sx)
                for fraction in (0.25, 0.75):
                    sx = left + width * fraction
                    high = res_y + length + 0.28
                    draw.via(1, sx, high)
                    draw.box(METAL[2], sx - 0.25, high - 0.15, sx + 0.25, rail_y + BUS_W)
                x += width + 1.0
        return rail_y

    # ------------------------------------------------------------------------
    # Trunks
    # ------------------------------------------------------------------------
    def trunks(self, trunk_x):
        draw = self.draw
        for net, positions in trunk_x.items():
            for tx in positions:
                ys = [y for name, y, x0, x1 in self.buses if name == net and x0 < tx < x1]
                if net == "vss":
                    for x0, x1, y in self.rings:
                        if x0 + 0.5 < tx < x1 - 0.5:
                            draw.via(1, tx, y)
                            draw.square(METAL[2], tx, y, 0.5)
                            draw.via(2, tx, y)
                            draw.box(METAL[3], tx - 0.4, y - 0.25, tx + 0.4, y + 0.25)
                            ys.append(y)
                if len(ys) < 1:
                    continue
                draw.box(METAL[4], tx - TRUNK_W / 2, min(ys) - 0.4, tx + TRUNK_W / 2, max(ys) + 0.4)
                for y in ys:
                    draw.via(3, tx - 0.21, y)
                    draw.via(3, tx + 0.21, y)


def schematic_ports():
    with open(SCHEMATIC) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "core"]:
            return [field for field in fields[2:] if "=" not in field]
    sys.exit("core.py: no .subckt core in " + SCHEMATIC)


def build():
    sizes = split_fingers()
    specs = []
    for row, row_sizes in zip(ROWS, sizes):
        items = [item.split(":")[0] for item in row.split()]
        for device, fingers in zip(items, row_sizes):
            specs.append(mos_spec(MOS[device][0], MOS[device][1], fingers))
        for device in (items[0], items[-1]):
            specs.append(mos_spec(MOS[device][0], MOS[device][1], 1))
    for name, (width, length, _, _) in RES.items():
        specs.append(["rppd_%s" % name, "rppd", {"w": um(width), "l": um(length), "b": 0}])
    for name, (width, length, _, _) in CAP.items():
        specs.append(["cmim_%s" % name, "cmim", {"w": um(width), "l": um(length)}])
    specs.append(["stack_m5", "via_stack", {"b_layer": "Metal2", "t_layer": "Metal5",
                                            "vn_columns": 2, "vn_rows": 2}])
    specs.append(["stack_tm1", "via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1",
                                             "vn_columns": 2, "vn_rows": 2,
                                             "vt1_columns": 1, "vt1_rows": 1}])
    unique = []
    for spec in specs:
        if spec not in unique:
            unique.append(spec)
    cells = kit_cells(unique)

    # trunk positions, mirrored about x = 0
    trunk_x = {}
    for k, net in enumerate(TRUNKS_A):
        trunk_x.setdefault(net, []).append(-(1.2 + k * TRUNK_PITCH))
    for k, net in enumerate(TRUNKS_B):
        trunk_x.setdefault(net, []).append(1.2 + k * TRUNK_PITCH)
    x_band = 1.2 + len(TRUNKS_A) * TRUNK_PITCH

    core = Core(cells, x_band)
    # the capacitors stand beside the rows that are narrower than the trunks'
    # reach, above the last row that is wider
    y0, half_width, cap_y = 0.0, x_band, 0.0
    for row, row_sizes in zip(ROWS, sizes):
        ring_top, span = core.row(row, row_sizes, y0)
        half_width = max(half_width, span / 2 + 2.0)
        if span / 2 + RING_GAP + RING_W > x_band + 1.0:
            cap_y = ring_top + RING_W + 1.0
        y0 = ring_top + RING_W + RING_GAP
    cap_half = x_band + 2.0 + sum(entry[0] + 2.0 for entry in CAP.values())
    half_width = max(half_width, cap_half)
    rail_y = core.passives(cap_y, y0 - RING_GAP, half_width)
    core.finish_buses(trunk_x)
    core.trunks(trunk_x)

    # port labels on metal, for every port of the schematic
    draw = core.draw
    for net in schematic_ports():
        if net in trunk_x:
            tx = trunk_x[net][0]
            ys = [y for name, y, x0, x1 in core.buses if name == net and x0 < tx < x1]
            draw.label(4, net, tx, ys[0] if ys else 0.0)
        elif net == "vdd":
            draw.label(2, net, 0.0, rail_y + BUS_W / 2)
        else:
            name, y, x0, x1 = [bus for bus in core.buses if bus[0] == net][0]
            draw.label(3, net, x0 + 0.5, y)

    library = gdstk.Library("guidewave_core")
    library.add(core.cell, *core.cell.dependencies(True))
    return library


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(BUILD, "core.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library = build()
    library.write_gds(out)
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print("core: %.1f x %.1f um, %.0f um2 -> %s" % (x1 - x0, y1 - y0, (x1 - x0) * (y1 - y0), out))


if __name__ == "__main__":
    main()

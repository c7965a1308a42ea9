#!/usr/bin/env python3
# Quantizer layout
import math
import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gds/quantizer.gds")

LAYERS = {"nwell": (64, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20),
          "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
          "via2": (69, 44), "m3": (70, 20), "m3label": (70, 5), "nsdm": (93, 44),
          "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20), "npc": (95, 20)}

# Implants and wells merged over each run of devices
COVER = {"n": ["nsdm", "lvtn"], "p": ["psdm"], "r": ["rpm", "psdm", "npc"]}

MOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"}
WMAX = 4.0                      # widest finger
FINGERS = {"xm1": 4, "xm2": 4}  # input pair in four fingers each for the ABBA pattern
GAP = 0.3                       # between device outlines, which include the implant margins
TRACK = 0.6                     # metal2 track pitch
COLUMN = 0.9                    # metal3 column pitch
ROWGAP = 0.6                    # from a row's outline to the nearest track
TAPREACH = 25.0                 # longest run of devices between taps


def grid(x):
    return round(x / 0.005) * 0.005


# Comparator with its trim DAC, bottom row first
COMPARATOR_ROWS = [
    ("n", "tap", ("xtrim_xu4", 0, 8), "tap"),
    ("n", "tap", ("xtrim_xu4", 8, 16), "tap"),
    ("n", "tap", "xtrim_xu3", "tap"),
    ("n", "tap", "xtrim_xu2", "xtrim_xu1", "xtrim_xu0", "xtrim_xuh", "tap"),
    ("n", "tap", "xtrim_xp4", "xtrim_xn4", "xtrim_xp3", "xtrim_xn3", "xtrim_xp2", "xtrim_xn2",
     "xtrim_xp1", "xtrim_xn1", "xtrim_xp0", "xtrim_xn0", "xtrim_xph", "xtrim_xnh",
     "xtrim_xi4", "xtrim_xi3", "xtrim_xi2", "xtrim_xi1", "xtrim_xi0", "xtrim_xih", "xtrim_xik",
     "xc1n", "xc2n", "xin1", "xin2", "xsa1", "xsa2", "xsb1", "xsb2", "tap"),
    ("p", "tap", "xtrim_xj4", "xtrim_xj3", "xtrim_xj2", "xtrim_xj1", "xtrim_xj0", "xtrim_xjh",
     "xtrim_xjk", "xc1p", "xc2p", "xip1", "xip2", "xsa3", "xsa4", "xsb3", "xsb4",
     "xle", "xlf", "xra", ("flip", "xrb"), "xpa", "xpb", "xpc", "xpd", "tap"),
    ("n", "tap", "xbd", "xtl", "tap", "xlc", "xla", "xlt", ("flip", "xlb"), ("flip", "xld"),
     ("dummy", "xm1"),
     ("pattern", "xm1 xm2", "aBbAaBbA"), ("dummy", "xm1"), "tap"),
    ("r", ("space", 24.0), "xs1", "xl1", "xl2", "xs2"),
]
COMPARATOR_PAIRS = [("dn", "dp"), ("inp", "inn"), ("rn", "rp"), ("fa", "fb"), ("sp", "sn"),
                    ("latchn", "latchp")]
# Nets with a vss track on each side and a free slot on each side of their column: the
# slow trim unit drains and bias gate, which must not hear a switching net, the gate of
# the half switch, which is on only during calibration, and the clock
COMPARATOR_SHIELDED = ["xtrim_s4", "xtrim_s3", "xtrim_s2", "xtrim_s1", "xtrim_s0", "xtrim_sh",
                       "ib", "xtrim_halfi", "clk"]
COMPARATOR_PORTS = ["inp", "inn", "clk", "t4", "t3", "t2", "t1", "t0", "half", "q", "ib",
                    "vdd", "vss"]

# Quantizer top level, bottom row first; the comparators form the last row
QUANTIZER_ROWS = [
    ("n", "tap", "xnd", "xndc", "xnr", "xnrc", "xnp", "xdn", "tap",
     ("pattern", "xn2 xn0", "ABBA" * 4), "tap"),
    ("n", "tap", "xk2c", "xk0c", "xs2a", "xs2b", "xs0a", "xs0b", "xcn", "tap"),
    ("p", "tap", "xpd", "xpdc", "xpc", "xb0", "xb1", "xb2", "xdp", "xsu", "xcp", "tap"),
    ("p", "tap", ("pattern", "xp2 xp0", "ABBA" * 8), "tap"),
    ("p", "tap", "xj2c", "xj0c", "xt2a", "xt0a", "xt2b", "xt0b", "tap"),
    ("r", ("dummy", "xr0p"), "xr0p", "xr1n", "xr2p", "xr2n", "xr1p", "xr0n", ("dummy", "xr0p")),
    ("c", "xc0", "xc1", "xc2"),
]
QUANTIZER_PAIRS = [("a0p", "a0n"), ("a1p", "a1n"), ("a2p", "a2n")]
# Shielded at the top level: the slow mirror and cascode gates, and the clock and cal
# lines that swing beside them
QUANTIZER_SHIELDED = ["ib", "pb", "vcn", "vcp", "ib0", "ib1", "ib2", "clk", "cal", "calb"]


# Read the schematic cells
def read_cells(*names):
    cells = {}
    for name in names:
        text = re.sub(r"\n\+", " ", open(os.path.join(ROOT, "cells", name + ".spice")).read())
        current = None
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                cells[current] = {"ports": words[2:], "devices": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0].lower() == "x":
                params = dict(w.split("=", 1) for w in words if "=" in w)
                nodes = [w for w in words[1:] if "=" not in w]
                cells[current]["devices"].append((words[0], nodes[-1], nodes[:-1], params))
            elif current and words[0][0].lower() == "c":
                raise SystemExit(f"{name}: {words[0]} is an estimated wire load; the extraction replaces it")
    return cells


# Flatten a cell down to kit devices
def flatten(cells, top, prefix="", mapping=None):
    mapping = mapping or {}
    devices = {}
    for dev, model, nodes, params in cells[top]["devices"]:
        nets = [mapping.get(n, n if n in ("vdd", "vss") else prefix + n) for n in nodes]
        if model in cells:
            devices.update(flatten(cells, model, prefix + dev + "_", dict(zip(cells[model]["ports"], nets))))
        else:
            devices[prefix + dev] = (model, nets, params)
    return devices


def finger_count(name, model, params):
    m = int(params.get("m", 1))
    if model not in MOS:
        return m
    return m * FINGERS.get(name, math.ceil(float(params["w"]) / WMAX - 1e-9))


def device_kind(name, model, params):
    w, l = float(params["w"]), float(params["l"])
    if model in MOS:
        w = grid(w * int(params.get("m", 1)) / finger_count(name, model, params))
    return (model, w, l)


# Draw every distinct device once with the kit's Magic generators
def generate(kinds, workdir):
    lines = []
    for i, (model, w, l) in enumerate(kinds):
        if model in MOS:
            pars = f"w {w} l {l} nf 1 m 1 guard 0 topc 0 botc 1"
        else:
            pars = f"w {w} l {l} m 1 nx 1 guard 0"
        lines += [f"set c [magic::gencell_makecell sky130::{model} {pars}]", "load $c",
                  f"gds write {workdir}/device{i}.gds", f'puts "DEVICE {i} $c"']
    script = os.path.join(workdir, "devices.tcl")
    open(script, "w").write("\n".join(lines + ["quit -noprompt"]) + "\n")
    rc = os.path.join(PDK, "libs.tech/magic/sky130A.magicrc")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script],
                         capture_output=True, text=True, cwd=workdir)
    found = dict(re.findall(r"^DEVICE (\d+) (\S+)$", run.stdout, re.M))
    if len(found) != len(kinds):
        raise SystemExit(f"magic drew {len(found)} of {len(kinds)} devices:\n{run.stderr[-2000:]}")
    return [os.path.join(workdir, f"device{i}.gds") for i in range(len(kinds))], \
        [found[str(i)] for i in range(len(kinds))]


class Drawing:
    def __init__(self, layout):
        self.layout = layout
        self.index = {k: layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.index[layer]).insert(
            db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))

    def shapes(self, cell, layer):
        return [it.shape().bbox().transformed(it.trans()).to_dtype(self.layout.dbu)
                for it in cell.begin_shapes_rec(self.index[layer])]

    def via1(self, cell, x, y):
        self.box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(cell, "m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, cell, x, y):
        self.box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(cell, "m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # Draw a substrate or well tap with its metal1 stripe
    def tap(self, cell, x, y, kind):
        height = 1.36
        self.box(cell, "tap", x, y, x + 0.41, y + height)
        self.box(cell, "psdm" if kind == "n" else "nsdm", x - 0.125, y - 0.125, x + 0.535, y + height + 0.125)
        for k in range(4):
            self.box(cell, "licon", x + 0.12, y + 0.12 + 0.34 * k, x + 0.29, y + 0.29 + 0.34 * k)
        self.box(cell, "li", x + 0.04, y + 0.04, x + 0.37, y + height - 0.04)
        for k in range(3):
            self.box(cell, "mcon", x + 0.12, y + 0.25 + 0.36 * k, x + 0.29, y + 0.42 + 0.36 * k)
        self.box(cell, "m1", x + 0.09, y + 0.19, x + 0.32, y + 1.2)


def device_terminals(drawing, cell, model):
    """Metal1 ends of a generated device, with the way each one leaves the row."""
    boxes = sorted(drawing.shapes(cell, "m1"), key=lambda b: b.bottom)
    if model not in MOS:
        return [(boxes[-1], "up"), (boxes[0], "down")]
    gate, stripes = boxes[0], sorted(boxes[1:], key=lambda b: b.left)
    if len(stripes) != 2:
        raise SystemExit(f"{cell.name}: expected two source and drain stripes")
    return [(stripes[0], "up"), (gate, "down"), (stripes[1], "up")]


def expand(item, devices):
    """Fingers of one row item as (device, model, nets, mirrored)."""
    if isinstance(item, str):
        model, nets, params = devices[item]
        return [(item, model, nets, False)] * finger_count(item, model, params)
    if item[0] == "flip":
        return [(dev, model, nets, True) for dev, model, nets, _ in expand(item[1], devices)]
    if item[0] == "dummy":
        model, nets, params = devices[item[1]]
        return [(item[1], model, ["vss"] * len(nets), False)]
    if item[0] == "pattern":

        # A lower-case letter is a mirrored finger
        names = item[1].split()
        return [(names[ord(c.upper()) - ord("A")], *devices[names[ord(c.upper()) - ord("A")]][:2],
                 c.islower()) for c in item[2]]
    model, nets, params = devices[item[0]]
    return [(item[0], model, nets, False)] * (item[2] - item[1])


def build(drawing, name, rows, devices, cells, ports, pairs, shielded=(), instances=None,
          extend_ports=False):
    """Place rows, give every net a metal2 track in each channel it needs, join channels on metal3."""
    layout = drawing.layout
    top = layout.create_cell(name)

    # Place each row along x with its bottom at 0
    layout_rows = []
    for row in rows:
        kind, items = row[0], row[1:]
        x, parts, terms, runs, run = 0.0, [], [], [], []
        last_tap = 0.0

        def add_tap():
            nonlocal x, run, last_tap
            parts.append(("tap", x + 0.125, 0.125, kind))
            terms.append(("vss" if kind == "n" else "vdd", "up", "m1", x + 0.215, x + 0.445, 1.325))
            if run:
                runs.append(run)
            run = []
            last_tap = x
            x += 0.66 + GAP

        for item in items:
            if item == "tap":
                add_tap()
                continue
            if item[0] == "space":
                x += item[1]
                continue
            if kind == "c":
                cell, stubs = instances[item]
                bbox = cell.dbbox()
                trans = db.DCplxTrans(1, 0, False, x - bbox.left, -bbox.bottom)
                dx, dy = x - bbox.left, -bbox.bottom
                parts.append(("cell", cell, trans))
                for net, cx in stubs:
                    terms.append((net, "down", "m3", cx + dx - 0.2, cx + dx + 0.2, bbox.bottom + dy))
                x += bbox.width() + 4.0
                continue
            for dev, model, nets, mirrored in expand(item, devices):
                cell = cells[device_kind(dev, model, devices[dev][2])]
                bbox = cell.dbbox()

                # Keep every diffusion within latch-up reach of a tap
                if kind in "np" and x + bbox.width() - last_tap > TAPREACH:
                    add_tap()

                # Mirror a device where the right half of a matched group needs it
                if mirrored:
                    trans = db.DCplxTrans(1, 180, True, x + bbox.right, -bbox.bottom)
                else:
                    trans = db.DCplxTrans(1, 0, False, x - bbox.left, -bbox.bottom)
                parts.append(("cell", cell, trans))
                run.append((cell, trans))
                for net, (tbox, way) in zip(nets, device_terminals(drawing, cell, model)):
                    tbox = tbox.transformed(trans)
                    end = tbox.top if way == "up" else tbox.bottom
                    if way == "down" and tbox.width() > 0.29:
                        centre = tbox.center().x
                        tbox = db.DBox(centre - 0.145, tbox.bottom, centre + 0.145, tbox.top)
                    terms.append((net, way, "m1", tbox.left, tbox.right, end))
                x += bbox.width() + GAP
        if run:
            runs.append(run)
        height = max([p[1].dbbox().height() for p in parts if p[0] == "cell"] + [1.61])
        layout_rows.append({"kind": kind, "parts": parts, "terms": terms, "runs": runs,
                            "height": height, "width": x})

    # Collect the nets of each channel: the row below leaves upwards, the row above downwards
    count = len(layout_rows)
    bands = [[[], []] for _ in range(count + 1)]
    for r, row in enumerate(layout_rows):
        for net, way, *_ in row["terms"]:
            channel, band = (r + 1, 0) if way == "up" else (r, 1)
            if net not in bands[channel][band]:
                bands[channel][band].append(net)

    # Put each sensitive pair next to the row it serves, both nets wherever one of them is,
    # with a vss track on each side of each net
    shields = {}
    for channel in bands:
        for b, band in enumerate(channel):
            blocks = []
            for pair in pairs:
                if not any(n in band for n in pair):
                    continue
                found = list(pair)
                block = [f"vss~{len(shields)}"]
                for n in found:
                    if n in band:
                        band.remove(n)
                    block += [n, f"vss~{len(shields) + len(block) // 2 + 1}"]
                shields.update({n: found for n in block if n.startswith("vss~")})
                blocks += block

            # Give the shielded nets of the band a vss track on each side
            found = [n for n in shielded if n in band]
            if found:
                block = [f"vss~{len(shields)}"]
                for n in found:
                    band.remove(n)
                    block += [n, f"vss~{len(shields) + len(block) // 2 + 1}"]
                shields.update({n: found for n in block if n.startswith("vss~")})
                blocks += block
            band[:] = blocks + band if b == 0 else band + blocks[::-1]
    seen = {}
    for channel in bands:
        for band in channel:
            for net in band:
                if net not in shields:
                    seen[net] = seen.get(net, 0) + 1
    columns = sorted(n for n in seen if seen[n] > 1 or n in ports)
    columns.sort(key=lambda n: (n not in ports, ports.index(n) if n in ports else 0))

    # Put each column on the free slot that adds the least track length
    ranges, blocked = {}, set()
    for r, row in enumerate(layout_rows):
        for net, way, metal, x1, x2, end in row["terms"]:
            key = (r + 1, 0) if way == "up" else (r, 1)
            ranges.setdefault(net, {}).setdefault(key, []).append((x1 + x2) / 2)
            if metal == "m3":
                blocked.update(range(int((x1 - 0.7) // COLUMN), int((x2 + 0.7) // COLUMN) + 1))

    def cost(nets, k):
        x = k * COLUMN + 0.45
        return sum(max(max(xs), x) - min(min(xs), x) for n in nets for xs in ranges[n].values())

    column_x = {}

    # Give each pair two neighbouring slots with three free slots either side
    for first, second in pairs:
        if first not in columns or second not in columns:
            continue
        slot = min((k for k in range(3, 2000) if not blocked & set(range(k - 3, k + 5))),
                   key=lambda k: cost((first, second), k))
        blocked.update(range(slot - 3, slot + 5))
        column_x[first], column_x[second] = slot * COLUMN + 0.45, (slot + 1) * COLUMN + 0.45

    # Keep a free slot on each side of every shielded column
    for net in shielded:
        if net not in columns:
            continue
        slot = min((k for k in range(1, 2000) if not blocked & {k - 1, k, k + 1}),
                   key=lambda k: cost((net,), k))
        blocked.update({slot - 1, slot, slot + 1})
        column_x[net] = slot * COLUMN + 0.45
    columns = [n for n in columns if n not in column_x]
    columns.sort(key=lambda n: -sum(len(xs) for xs in ranges[n].values()))
    for net in columns:
        slot = min((k for k in range(0, 2000) if k not in blocked), key=lambda k: cost((net,), k))
        blocked.add(slot)
        column_x[net] = slot * COLUMN + 0.45
    x0 = 0.0

    # Stack channels and rows
    y, track_y, row_y = 0.0, {}, []
    for c in range(count + 1):
        for b in (0, 1):
            for net in bands[c][b]:
                y += TRACK
                track_y[(c, b, net)] = y
        if c < count:
            y += TRACK / 2 + ROWGAP
            row_y.append(y)
            y += layout_rows[c]["height"] + ROWGAP - TRACK / 2

    # Draw the rows and their merged implants
    for row, ry in zip(layout_rows, row_y):
        for part in row["parts"]:
            if part[0] == "tap":
                drawing.tap(top, part[1] + x0, part[2] + ry, part[3])
            else:
                top.insert(db.DCellInstArray(part[1].cell_index(),
                                             db.DCplxTrans(1, 0, False, x0, ry) * part[2]))
        if row["kind"] == "p":
            right = max(p[1] + 0.66 for p in row["parts"] if p[0] == "tap") + x0
            drawing.box(top, "nwell", x0 - 0.2, ry - 0.2, right, ry + row["height"] + 0.2)
        for run in row["runs"]:
            for layer in COVER.get(row["kind"], []):
                boxes = [b.transformed(trans).moved(x0, ry) for cell, trans in run
                         for b in drawing.shapes(cell, layer)]
                if boxes:
                    outer = boxes[0]
                    for b in boxes[1:]:
                        outer = outer + b
                    drawing.box(top, layer, outer.left, outer.bottom, outer.right, outer.top)

    # Draw the stubs and their vias
    spans = {}
    for r, (row, ry) in enumerate(zip(layout_rows, row_y)):
        for net, way, metal, x1, x2, end in row["terms"]:
            key = (r + 1, 0, net) if way == "up" else (r, 1, net)
            ty, xc = track_y[key], (x1 + x2) / 2 + x0
            stub_end = ty + 0.16 if way == "up" else ty - 0.16
            if metal == "m1":
                drawing.box(top, "m1", x1 + x0, end + ry, x2 + x0, stub_end)
                drawing.via1(top, xc, ty)
            else:
                drawing.box(top, "m3", x1 + x0, end + ry, x2 + x0, stub_end)
                drawing.via2(top, xc, ty)
            spans.setdefault(key, []).append(xc)

    # Draw the tracks and the columns that join them
    partner = {a: b for first, second in pairs for a, b in ((first, second), (second, first))}
    for key, ty in track_y.items():
        c, b, net = key
        if net in shields:
            xs = [x for n in shields[net] for x in spans.get((c, b, n), [])]
            xs += [column_x[n] for n in shields[net] + ["vss"] if n in column_x]
        elif net in partner:

            # Give both nets of a pair the same track length
            xs = [x for n in (net, partner[net]) for x in spans.get((c, b, n), []) + [column_x[n]]]
        else:
            xs = spans[key] + ([column_x[net]] if net in column_x else [])
        drawing.box(top, "m2", min(xs) - 0.25, ty - 0.15, max(xs) + 0.25, ty + 0.15)
    bottom = min(track_y.values()) - 0.4
    column_stub = {}
    for net, cx in column_x.items():
        ys = [ty for (c, b, n), ty in track_y.items() if n.split("~")[0] == net]
        low = bottom if extend_ports and net in ports else min(ys) - 0.2
        drawing.box(top, "m3", cx - 0.2, low, cx + 0.2, max(max(ys) + 0.2, low + 0.8))
        for ty in ys:
            drawing.via2(top, cx, ty)
        column_stub[net] = (cx, min(ys))
    return top, column_stub


def main():
    cells = read_cells("trimdac", "comparator", "quantizer")
    comparator = flatten(cells, "comparator")
    quantizer = {name: (model, nodes, params) for name, model, nodes, params in cells["quantizer"]["devices"]
                 if model != "comparator"}
    kinds = sorted({device_kind(n, m, p) for group in (comparator, quantizer)
                    for n, (m, _, p) in group.items()})

    layout = db.Layout()
    layout.dbu = 0.001
    with tempfile.TemporaryDirectory() as workdir:
        print(f"quantizer layout: drawing {len(kinds)} device kinds with Magic")
        files, names = generate(kinds, workdir)
        for f in files:
            layout.read(f)
    device_cells = {k: layout.cell(n) for k, n in zip(kinds, names)}
    drawing = Drawing(layout)

    # Check every schematic device is placed
    for rows, group in ((COMPARATOR_ROWS, comparator), (QUANTIZER_ROWS, quantizer)):
        listed = {}
        for row in rows:
            for item in row[1:]:
                if item == "tap" or row[0] == "c" or item[0] in ("dummy", "space"):
                    continue
                for dev, *_ in expand(item, group):
                    listed[dev] = listed.get(dev, 0) + 1
        for name, (model, nodes, params) in group.items():
            if listed.get(name, 0) != finger_count(name, model, params):
                raise SystemExit(f"{name}: {listed.get(name, 0)} fingers placed, "
                                 f"{finger_count(name, model, params)} expected")

    print("quantizer layout: comparator with trim DAC")
    core, stubs = build(drawing, "comparator_core", COMPARATOR_ROWS, comparator, device_cells,
                        COMPARATOR_PORTS, COMPARATOR_PAIRS, COMPARATOR_SHIELDED, extend_ports=True)
    instances = {}
    for name, model, nodes, params in cells["quantizer"]["devices"]:
        if model == "comparator":
            mapping = dict(zip(cells["comparator"]["ports"], nodes))
            instances[name] = (core, [(mapping[p], stubs[p][0]) for p in COMPARATOR_PORTS])

    print("quantizer layout: thresholds, bias and the three comparators")
    ports = cells["quantizer"]["ports"]
    top, labels = build(drawing, "quantizer", QUANTIZER_ROWS, quantizer, device_cells, ports,
                        QUANTIZER_PAIRS, QUANTIZER_SHIELDED, instances=instances)

    # Label every port on its metal3 column
    for net in ports:
        cx, cy = labels[net]
        top.shapes(drawing.index["m3label"]).insert(db.DText(net, db.DTrans(cx, cy)))

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    box = top.dbbox()
    print(f"quantizer layout: {box.width():.1f} x {box.height():.1f} um written to {OUT}")


if __name__ == "__main__":
    main()

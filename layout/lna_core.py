import json
import math
import os
import subprocess
import sys
import tomllib
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
CELLS = os.path.join(ROOT, "build", "cells")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
PORTS = "rfin lb1 b1 e1 c2 vl rfout vcc vss".split()
# nets probed by benches
PROBED = ["xstage/c1", "xbias/cb", "xbias/eb", "xmirror/qc", "xmirror/hc", "xmirror/he", "iref"]
GRID = 0.005

sys.path.insert(0, os.path.join(ROOT, "scripts"))
from strap_paths import parallel, path_inductances

# netlist


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def read_subcircuits(paths):
    subcircuits, current = {}, None
    lines = [line for path in paths for line in open(path)]
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        # estimated wire loads: the drawn wires replace them
        if words[0].lower().startswith("cwire_"):
            continue
        if words[0].lower() == ".subckt":
            current = {"ports": words[2:], "lines": []}
            subcircuits[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return subcircuits


def flat_devices():
    # the hierarchy as written; build/cells/lna_core.spice is the flattened copy for LVS
    sources = [os.path.join(ROOT, "spice", "lna_core.sp")]
    sources += [os.path.join(CELLS, leaf + ".spice") for leaf in ("lna_stage", "ptat_bias", "bias_mirror")]
    subcircuits = read_subcircuits(sources)
    devices = {}
    for words in subcircuits["lna_core"]["lines"]:
        instance, leaf = words[0].lower(), words[-1]
        mapping = dict(zip(subcircuits[leaf]["ports"], words[1:-1]))
        for line in subcircuits[leaf]["lines"]:
            name = line[0].lower()
            params = {}
            nodes = []
            for word in line[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
                else:
                    nodes.append(word)
            model = nodes.pop()
            nets = [mapping.get(n, instance + "/" + n) for n in nodes]
            devices[instance + "/" + name] = {"model": model, "nets": nets, "params": params}
    return devices


def pcell_of(device):
    model, p = device["model"], device["params"]

    def um(key):
        return "%gu" % round(number(p[key]) * 1e6, 4)

    if model == "npn13G2":
        return "npn13G2", {"Nx": int(p["nx"])}
    if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        finger = number(p["w"]) * 1e6 / int(p.get("ng", "1"))
        if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise SystemExit("%s: a %.4g um finger, which the PCell draws without contacts" % (model, finger))
        return {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model], {
            "w": um("w"), "l": um("l"), "ng": str(int(p.get("ng", "1")))}
    if model in ("rppd", "rhigh"):
        return model, {"w": um("w"), "l": um("l"), "b": str(int(p.get("b", "0")))}
    if model == "cap_cmim":
        return "cmim", {"w": um("w"), "l": um("l")}
    raise SystemExit("no PCell for model %s" % model)


def cell_name(pcell, params):
    text = pcell + "_" + "_".join("%s%s" % (k, v) for k, v in sorted(params.items()))
    return text.replace(".", "p").replace("-", "m")


def make_pcell(pcell, params):
    name = cell_name(pcell, params)
    folder = os.path.join(BUILD, "devices")
    os.makedirs(folder, exist_ok=True)
    gds, summary = os.path.join(folder, name + ".gds"), os.path.join(folder, name + ".json")
    spec = os.path.join(folder, name + ".spec.json")
    item = {"cell": name, "pcell": pcell, "params": params, "gds": gds, "json": summary}
    if not (os.path.exists(summary) and os.path.exists(spec) and json.load(open(spec)) == item):
        json.dump(item, open(spec, "w"))
        environment = dict(os.environ, KLAYOUT_PATH=os.path.join(KIT, "libs.tech", "klayout"))
        subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "layout", "pcell.py"),
                        "-rd", "spec=" + spec], check=True, env=environment)
    shapes = json.load(open(summary))
    shapes["name"], shapes["gds"] = name, gds
    return shapes


# geometry


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self):
        self.paint = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        self.paint.append((layer, tuple(snap(v) for v in (min(x0, x1), min(y0, y1),
                                                            max(x0, x1), max(y0, y1)))))

    def via(self, kind, x, y, width, height):
        lower, upper, grow = VIAS[kind]
        self.box(lower, x - width / 2 - grow, y - height / 2 - grow, x + width / 2 + grow, y + height / 2 + grow)
        self.box(upper, x - width / 2 - grow, y - height / 2 - grow, x + width / 2 + grow, y + height / 2 + grow)
        self.box(kind, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def stack(self, bottom, top, x, y, size=0.6):
        for level in range(bottom, top):
            kind = "via%d" % level
            side = {5: 1.0, 6: 2.0}.get(level, size)
            self.via(kind, x, y, side, side)


# via: lower, upper, metal overhang
VIAS = {"via1": ("metal1", "metal2", 0.0), "via2": ("metal2", "metal3", 0.0),
        "via3": ("metal3", "metal4", 0.0), "via4": ("metal4", "metal5", 0.0),
        "via5": ("metal5", "metal6", 0.1), "via6": ("metal6", "metal7", 0.5)}
PAD = 0.4
STRAP = 0.4
WIDE = {"vss": 2.0, "vcc": 2.0, "vl": 2.0, "c2": 2.0, "xstage/c1": 2.0}
SUPPLIES = ("vss", "vcc")


def track_width(net):
    return WIDE.get(net, 0.5)


def trunk_width(net):
    return 2.0 if net in SUPPLIES else 0.6


# devices and pins


class Placed:

    def __init__(self, name, device, shapes, x, row_y, mirrored=False, dy=0.0, pins=None):
        self.name, self.device, self.shapes = name, device, shapes
        self.mirrored = mirrored
        bx0, by0, bx1, by1 = shapes["bbox"]
        self.x = x - bx0
        self.y = row_y + dy
        if mirrored:
            self.y = row_y + dy + by0 + by1
        self.pins = []                   # net, x, y, direction, width
        self.art = Drawing()             # moves with the device
        self.edges = []                  # pins straight to an edge
        self.pads = []
        self.extent = [self.x + bx0, row_y + dy + by0, self.x + bx1, row_y + dy + by1]

    def at(self, lx, ly):
        return (self.x + lx, self.y - ly if self.mirrored else self.y + ly)

    def grow(self, x0, y0, x1, y1):
        e = self.extent
        self.extent = [min(e[0], x0, x1), min(e[1], y0, y1), max(e[2], x0, x1), max(e[3], y0, y1)]

    def direction(self, direction):
        if self.mirrored:
            return {"up": "down", "down": "up"}[direction]
        return direction


def pin_pad(drawing, placed, net, lx, ly, direction, width=STRAP, away=None):
    x, y = placed.at(lx, ly)
    height = PAD
    if net in WIDE:
        height = 0.9
        y += (height - PAD) / 2 * (1 if placed.direction(away or direction) == "up" else -1)
    drawing.via("via1", x, y, PAD, height)
    placed.grow(x - PAD / 2, y - height / 2, x + PAD / 2, y + height / 2)
    placed.pads.append((net, [x - PAD / 2, y - height / 2, x + PAD / 2, y + height / 2]))
    placed.pins.append((net, x, y, placed.direction(direction), width))


def draw_npn(drawing, placed, spec):
    s = placed.shapes
    strips = sorted([r for r in s["metal1"] if r[2] - r[0] > 1.5], key=lambda r: r[1])
    base, collector = strips[0], strips[-1]
    emitter = s["metal2"][0]
    c, b, e = placed.device["nets"][:3]
    nx = placed.device["params"]["nx"]
    if nx == "1":
        xs_c, xs_b, xs_e = [-0.55], [-0.55], [0.55]
    else:
        pitch = 1.85
        xs_c = [pitch * (k + 0.5) for k in range(int(nx) - 1)]
        xs_b = [0.0, pitch * (int(nx) - 1) / 2, pitch * (int(nx) - 1)]
        xs_e = [pitch * (k + 1) for k in range(0, int(nx) - 1, 2)]
    for lx in xs_c:
        # a tall pad grows off the device even where the wire leaves downwards
        pin_pad(drawing, placed, c, lx, collector[1] + 0.05 + PAD / 2, spec.get("collector", "up"), away="up")
    for lx in xs_b:
        pin_pad(drawing, placed, b, lx, base[3] - 0.05 - PAD / 2, "down")
    if spec.get("emitter") == "e1":
        return
    ey = (emitter[1] + emitter[3]) / 2
    for lx in xs_e:
        x, y = placed.at(lx, ey)
        placed.pins.append((e, x, y, placed.direction(spec.get("emitter", "down")), STRAP))


def draw_mos(drawing, placed, spec):
    s = placed.shapes
    d, g, src = placed.device["nets"][:3]
    stripes = sorted([r for r in s["metal1"]], key=lambda r: r[0])
    gates = sorted([r for r in s["gatpoly"]], key=lambda r: r[0])
    top = max(r[3] for r in gates)
    height = stripes[0][3] - stripes[0][1]
    for k, r in enumerate(stripes):
        sx = (r[0] + r[2]) / 2
        if k % 2:
            pin_pad(drawing, placed, d, sx, max(r[3] - PAD / 2 - 0.05, (r[1] + r[3]) / 2), "up")
        else:
            pin_pad(drawing, placed, src, sx, min(r[1] + PAD / 2 + 0.05, (r[1] + r[3]) / 2), "down")
    # gate bar
    bar0, bar1 = top - 0.05, top + 0.45
    x0, _ = placed.at(gates[0][0], bar0)
    x1, y0 = placed.at(gates[-1][2], bar0)
    _, y1 = placed.at(gates[-1][2], bar1)
    drawing.box("poly", x0, y0, x1, y1)
    step = max(1, len(gates) // 4)
    for k in range(0, len(gates), step):
        gx = (gates[k][0] + gates[k][2]) / 2
        cx, cy = placed.at(gx, top + 0.2)
        drawing.box("pc", cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)
        px, py = placed.at(gx, top + 0.65)
        drawing.box("metal1", cx - 0.2, min(cy, py) - 0.2, cx + 0.2, max(cy, py) + 0.2)
        pin_pad(drawing, placed, g, gx, top + 0.65, "up")
    placed.grow(x0, y0, x1, y1)
    return height


def draw_res(drawing, placed, spec):
    s = placed.shapes
    ends = sorted(s["metal1"], key=lambda r: r[1])
    first, second = placed.device["nets"][:2]
    for net, r, direction in ((first, ends[0], "down"), (second, ends[-1], "up")):
        count = max(1, int((r[2] - r[0]) / 1.6))
        for k in range(count):
            lx = r[0] + (r[2] - r[0]) * (k + 0.5) / count
            pin_pad(drawing, placed, net, lx, (r[1] + r[3]) / 2, direction)


def draw_cap(drawing, placed, spec):
    s = placed.shapes
    plate = s["metal5"][0]
    top_net, bottom_net = placed.device["nets"][:2]
    width = plate[2] - plate[0]
    sides = spec.get("tabs", {"top": "up", "bottom": "down"})
    same = sides["top"] == sides["bottom"]
    for which, net in (("top", top_net), ("bottom", bottom_net)):
        if which == "bottom" and spec.get("special") == "cbe":
            continue
        direction = placed.direction(sides[which])
        lx = (plate[0] + plate[2]) / 2
        if same:
            lx += width / 4 * (-1 if which == "top" else 1)
        local_up = sides[which] == "up"
        edge = plate[3] if local_up else plate[1]
        sign = 1 if local_up else -1
        end = edge + sign * 3.6
        xa, ya = placed.at(lx, edge - sign * 1.5)
        xb, yb = placed.at(lx, end + sign * 1.0)
        xc, yc = placed.at(lx, end)
        edge = spec.get("edge", {}).get(which)
        if which == "top":
            drawing.box("metal6", xa - 1.0, ya, xb + 1.0, yb)
            if not edge:
                drawing.stack(2, 6, xc, yc)
        else:
            drawing.box("metal5", xa - 1.0, ya, xb + 1.0, yb)
            drawing.stack(2, 5, xc, yc) if not edge else drawing.via("via5", xc, yc, 1.0, 1.0)
        placed.grow(xa - 1.0, ya, xb + 1.0, yb)
        if edge:
            placed.edges.append((net, xc, yc, edge))
        else:
            placed.pins.append((net, xc, yc, direction, STRAP))


def draw_tap(drawing, placed, spec):
    r = placed.shapes["metal1"][0]
    y = (r[1] + r[3]) / 2
    for lx in spec["straps"]:
        pin_pad(drawing, placed, "vss" if spec["kind"] == "ptap" else "vcc", lx, y, spec["side"])


DRAW = {"npn13G2": draw_npn, "sg13_hv_nmos": draw_mos, "sg13_hv_pmos": draw_mos,
        "rppd": draw_res, "rhigh": draw_res, "cap_cmim": draw_cap}


# placement table
# rows from the bottom: device, gap before it (um), options

# every terminal on vss, so the collector drops to the vss track under the row too
DUMMY = {"emitter": "down", "collector": "down"}

ROWS = [
    # one rhigh unit, under q1 and qref
    ("strings", [("chain:mirror/rb", 2.0, {}), ("chain:mirror/rk", 1.0, {}),
                 ("bias/re", 4.0, {}), ("bias/rc", 4.0, {}), ("mirror/rls", 4.0, {})]),
    # q1 and qref between end dummies, not interleaved, so that the e1 taps stay symmetric
    ("rf", [("stage/qdummy1", 2.0, DUMMY), ("stage/q1a", 0.7, {"emitter": "e1"}),
            ("stage/q1b", 0.7, {"emitter": "e1"}), ("stage/q1c", 0.7, {"emitter": "e1"}),
            ("stage/q1d", 0.7, {"emitter": "e1"}), ("stage/qdummy2", 0.7, DUMMY),
            ("stage/cbe", 2.0, {"tabs": {"top": "down", "bottom": "up"}, "dy": -4.75, "special": "cbe"}),
            ("mirror/qdummy1", 2.0, DUMMY), ("mirror/qr1", 0.7, {}), ("mirror/qr2", 0.7, {}),
            ("mirror/qr3", 0.7, {}), ("mirror/qr4", 0.7, {}), ("mirror/qdummy2", 0.7, DUMMY),
            ("tap:rf", 2.0, {"kind": "ptap", "w": 4.0, "side": "down", "dy": -2.0})]),
    # q2 over q1
    ("cascode", [("stage/q2a", 20.0, {"emitter": "down"}), ("stage/q2b", 0.7, {"emitter": "down"}),
                 ("stage/rl", 6.0, {}), ("stage/rd", 4.0, {"mirrored": True})]),
    # cin clear of the rows below
    ("rf_capacitors", [("stage/rbc", 2.0, {}),
                       ("stage/cin", 8.0, {"clear": True, "tabs": {"top": "down", "bottom": "down"},
                                           "edge": {"top": "bottom", "bottom": "bottom"}}),
                       ("stage/cout", 6.0, {"tabs": {"top": "down", "bottom": "up"},
                                            "edge": {"bottom": "right"}})]),
    ("ptat_low", [("bias/qb1", 2.0, {"emitter": "down"})] +
     [("bias/qb%d" % k, 0.7, {"emitter": "down"}) for k in (2, 3, 4)] +
     [("bias/qa1", 0.7, {"emitter": "down"})] +
     [("bias/qb%d" % k, 0.7, {"emitter": "down"}) for k in (5, 6, 7, 8)] +
     [("mirror/qh", 6.0, {"emitter": "down"}), ("mirror/qd", 0.7, {"emitter": "down"})]),
    ("ptat_high", [("bias/qb9", 2.0, {"emitter": "up"})] +
     [("bias/qb%d" % k, 0.7, {"emitter": "up"}) for k in (10, 11, 12)] +
     [("bias/qa2", 0.7, {"emitter": "up"})] +
     [("bias/qb%d" % k, 0.7, {"emitter": "up"}) for k in (13, 14, 15, 16)]),
    # keeps the nmos 20 um from hbt rings
    ("decoupling", [("stage/ccas", 2.0, {}), ("stage/cd", 6.0, {}), ("mirror/cf", 6.0, {}),
                    ("mirror/cc", 6.0, {}), ("mirror/cs", 6.0, {}),
                    # the ptat pair interleaved
                    ("bias/rsa1", 6.0, {}), ("bias/rsb1", 1.0, {}), ("bias/rsa2", 1.0, {}),
                    ("bias/rsb2", 1.0, {}), ("bias/rsh", 4.0, {}),
                    ("mirror/rbl", 4.0, {}), ("mirror/rhc", 4.0, {}), ("mirror/rib", 4.0, {})]),
    ("nmos", [("bias/mnd", 10.0, {}), ("bias/mnc", 2.0, {}), ("bias/mns", 2.0, {}),
              ("bias/mni", 2.0, {}), ("bias/mnk", 2.0, {}),
              # the nmos group's only tie
              ("tap:nmos", 0.0, {"kind": "ptap", "under": "sg13_hv_nmos", "side": "down",
                                 "dy": -2.5})]),
    ("pmos", [("bias/mpb", 2.0, {}), ("bias/mpa", 2.0, {}), ("bias/mpn", 2.0, {}),
              ("bias/mps", 2.0, {}), ("bias/mpi", 2.0, {}),
              ("tap:pmos", 0.0, {"kind": "ntap", "under": "sg13_hv_pmos", "side": "down",
                                 "dy": -3.0}),
              # over the 20 um fingers of MPI too (LU.a); the well joins it to the tie below
              ("tap:pmos_top", 0.0, {"kind": "ntap", "under": "sg13_hv_pmos", "side": "up",
                                     "dy": 23.0, "straps": []})]),
]

CHANNEL_GAP = 1.2
TRACK_SPACE = 0.4
TRUNK_SPACE = 0.6


def tap_shapes(kind, width):
    pcell = {"ptap": "ptap1", "ntap": "ntap1"}[kind]
    return make_pcell(pcell, {"w": "%gu" % width, "l": "1u"})


def expand(entries, devices):
    out = []
    for name, gap, spec in entries:
        if not name.startswith("chain:"):
            out.append((name, gap, spec))
            continue
        prefix = name[len("chain:"):]
        leaf, stem = prefix.split("/")
        units = sorted((int(key[len(leaf) + 3 + len(stem):]), key) for key in devices
                       if key.startswith("x%s/x%s" % (leaf, stem)) and key[len(leaf) + 3 + len(stem):].isdigit())
        for k, (_, key) in enumerate(units):
            out.append(("%s/%s" % (leaf, key.split("/x")[1]), gap if k == 0 else 1.0,
                        dict(spec, mirrored=(len(units) - 1 - k) % 2 == 1)))
    return out


def place(devices, drawing, options):
    rows, row_y = [], 0.0
    table = [(row_name, expand(entries, devices)) for row_name, entries in ROWS]
    listed = {n for _, entries in table for n, _, _ in entries}
    spill = [key[1:].replace("/x", "/") for key in sorted(devices) if key[1:].replace("/x", "/") not in listed]
    if spill:
        print("note: not in the placement table, added: " + " ".join(spill))
    # new mos beside their group, under its tie
    home = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
    rest = []
    for name in spill:
        row = home.get(devices["x" + name.replace("/", "/x")]["model"])
        if row:
            entries = dict(table)[row]
            entries.insert(len([e for e in entries if not e[0].startswith("tap:")]), (name, 2.0, {}))
        else:
            rest.append((name, 2.0, {}))
    if rest:
        table.append(("spill", rest))
    for index, (row_name, entries) in enumerate(table):
        placed_row, cursor, by_name = [], 0.0, {}
        for name, gap, spec in entries:
            if name.startswith("tap:"):
                continue
            key = "x" + name.replace("/", "/x")
            if key not in devices:
                print("note: %s is not in the netlist; left out" % name)
                continue
            device = devices.pop(key)
            shapes = make_pcell(*pcell_of(device))
            if spec.get("clear"):
                cursor = max([cursor] + [p.extent[2] for _, row in rows for p in row])
            placed = Placed(name, device, shapes, cursor + gap, 0.0, spec.get("mirrored", False),
                            spec.get("dy", 0.0))
            placed.spec = spec
            DRAW[device["model"]](placed.art, placed, spec)
            cursor = placed.extent[2]
            placed_row.append(placed)
            by_name[name] = placed
        for name, gap, spec in entries:
            if not name.startswith("tap:"):
                continue
            if name in options.get("without", ()):
                continue
            if "under" in spec:
                group = [p for p in placed_row if p.device["model"] == spec["under"]]
                first, last = group[0], group[-1]
                x0, x1 = first.extent[0] - 1.0, last.extent[2] + 1.0
            else:
                x0 = cursor + gap
                x1 = x0 + spec["w"]
            width = snap(x1 - x0)
            shapes = tap_shapes(spec["kind"], width)
            device = {"model": spec["kind"], "nets": [], "params": {}}
            placed = Placed(name, device, shapes, x0, 0.0, False, spec.get("dy", 0.0))
            straps = spec["straps"] if "straps" in spec else [1.0 + k * 16.0 for k in range(int((width - 2) // 16) + 1)]
            placed.spec = dict(spec, straps=straps)
            draw_tap(placed.art, placed, placed.spec)
            placed_row.append(placed)
            cursor = max(cursor, placed.extent[2])
        rows.append((row_name, placed_row))
    if devices:
        raise SystemExit("devices with no place in the table: %s" % " ".join(sorted(devices)))
    return rows


def shift(placed, dy):
    placed.art.paint = [(layer, (b[0], snap(b[1] + dy), b[2], snap(b[3] + dy))) for layer, b in placed.art.paint]
    placed.y += dy
    placed.extent[1] += dy
    placed.extent[3] += dy
    placed.pins = [(n, x, y + dy, d, w) for n, x, y, d, w in placed.pins]
    placed.edges = [(n, x, y + dy, e) for n, x, y, e in placed.edges]
    placed.pads = [(n, [b[0], b[1] + dy, b[2], b[3] + dy]) for n, b in placed.pads]


def local_nets(rows):
    where = defaultdict(set)
    for r, (_, row) in enumerate(rows):
        for p in row:
            for net, x, y, direction, _ in p.pins:
                where[net].add((r, direction))
    local = {}
    for r, (_, row) in enumerate(rows):
        for direction in ("up", "down"):
            pins = sorted([(x, net, y) for p in row for net, x, y, d, _ in p.pins if d == direction])
            for k in range(len(pins) - 1):
                (xa, na, ya), (xb, nb, yb) = pins[k], pins[k + 1]
                if na == nb and where[na] == {(r, direction)} and not na in PORTS and not na in PROBED:
                    count = sum(1 for _, n, _ in pins if n == na)
                    if count == 2 and abs(ya - yb) < 1e-6:
                        local[na] = (xa, xb, ya)
    return local


def route(rows, drawing):
    local = local_nets(rows)
    # channel k lies below row k
    channel_pins = defaultdict(list)
    for r, (_, row) in enumerate(rows):
        for p in row:
            for net, x, y, direction, width in p.pins:
                if net in local:
                    continue
                channel = r + 1 if direction == "up" else r
                channel_pins[channel].append((net, x, width, "below" if direction == "up" else "above", p, y))
    # crossing straps: lower net below
    orders = {}
    for channel, pins in channel_pins.items():
        nets = sorted({n for n, *_ in pins}, key=lambda n: (n not in ("vss", "vcc"), n))
        below_of = defaultdict(set)
        for na, xa, wa, sa, *_ in pins:
            for nb, xb, wb, sb, *_ in pins:
                if sa == "below" and sb == "above" and na != nb and abs(xa - xb) < (wa + wb) / 2 + 0.3:
                    below_of[nb].add(na)
        order, done = [], set()
        while len(order) < len(nets):
            ready = [n for n in nets if n not in done and below_of[n] <= done]
            if not ready:
                raise SystemExit("channel %d: straps cross in a cycle among %s" % (
                    channel, sorted(set(nets) - done)))
            order.append(ready[0])
            done.add(ready[0])
        orders[channel] = order
    # stack rows and channels
    heights = {c: sum(track_width(n) + TRACK_SPACE for n in orders.get(c, [])) for c in range(len(rows) + 1)}
    tracks = {}
    y = 0.0
    for r, (_, row) in enumerate(rows):
        base = y
        for k, net in enumerate(orders.get(r, [])):
            tracks[(r, net)] = base + TRACK_SPACE / 2 + track_width(net) / 2
            base += track_width(net) + TRACK_SPACE
        y += heights[r] + CHANNEL_GAP
        low = min(p.extent[1] for p in row)
        for p in row:
            shift(p, y - low)
        y = max(p.extent[3] for p in row) + CHANNEL_GAP
    base = y
    for net in orders.get(len(rows), []):
        tracks[(len(rows), net)] = base + TRACK_SPACE / 2 + track_width(net) / 2
        base += track_width(net) + TRACK_SPACE
    top = base
    for net in local:
        xa, xb = [(x, y) for _, row in rows for p in row for n, x, y, _, _ in p.pins if n == net][0:2]
        drawing.box("metal1", xa[0] - PAD / 2, xa[1] - 0.15, xb[0] + PAD / 2, xb[1] + 0.15)
    # one well, pmos and tie
    for _, row in rows:
        wells = [p.extent for p in row if p.device["model"] in ("sg13_hv_pmos", "ntap")]
        if wells:
            drawing.box("nwell", min(e[0] for e in wells), min(e[1] for e in wells),
                        max(e[2] for e in wells), max(e[3] for e in wells))
    spans = defaultdict(lambda: [1e9, -1e9])
    straps = []
    for r, (_, row) in enumerate(rows):
        for p in row:
            for net, x, y0, direction, width in p.pins:
                if net in local:
                    continue
                channel = r + 1 if direction == "up" else r
                ty = tracks[(channel, net)]
                tw = track_width(net)
                end = ty + tw / 2 if direction == "up" else ty - tw / 2
                drawing.box("metal2", x - width / 2, y0, x + width / 2, end)
                straps.append((net, x - width / 2, min(y0, end), x + width / 2, max(y0, end)))
                drawing.via("via2", x, ty, width, tw)
                span = spans[(channel, net)]
                span[0], span[1] = min(span[0], x - width / 2), max(span[1], x + width / 2)
    fill_notches(drawing, straps + [(net, b[0], b[1], b[2], b[3]) for net, b in pads(rows)])
    strap_spans = {key: tuple(value) for key, value in spans.items()}
    right = max(p.extent[2] for _, row in rows for p in row)
    left = min(p.extent[0] for _, row in rows for p in row)
    # trunks
    channels_of = defaultdict(list)
    for (channel, net) in tracks:
        channels_of[net].append(channel)
    trunk_x, x = {}, right + 3.0
    for net in sorted(channels_of, key=lambda n: (n not in ("vss", "vcc"), n)):
        if len(channels_of[net]) > 1:
            w = trunk_width(net)
            trunk_x[net] = x + w / 2
            x += w + TRUNK_SPACE
    gutter_end = x + 2.0
    for net, tx in trunk_x.items():
        w = trunk_width(net)
        ys = [tracks[(c, net)] for c in channels_of[net]]
        drawing.box("metal4", tx - w / 2, min(ys) - track_width(net) / 2, tx + w / 2, max(ys) + track_width(net) / 2)
        for c in channels_of[net]:
            spans[(c, net)][1] = max(spans[(c, net)][1], tx + w / 2)
            drawing.via("via3", tx, tracks[(c, net)], w, track_width(net))
    return {"tracks": tracks, "spans": spans, "strap_spans": strap_spans, "trunks": trunk_x, "left": left, "right": right,
            "gutter_end": gutter_end, "top": top, "orders": orders}


def pads(rows):
    for _, row in rows:
        for p in row:
            yield from p.pads


# Metal2 beside a line wider than 0.39 um over a parallel run of more than 1.0 um: 0.24 um (kit rule M2.e)
WIDE_LINE, WIDE_RUN, WIDE_SPACE = 0.39, 1.0, 0.24


def fill_notches(drawing, pieces, space=0.22):
    """Joins Metal2 pieces of one net that lie closer than the rules allow; stops where two nets lie that close."""
    pieces = sorted(pieces, key=lambda p: p[1])
    for i, (na, ax0, ay0, ax1, ay1) in enumerate(pieces):
        for nb, bx0, by0, bx1, by1 in pieces[i + 1:]:
            if bx0 > ax1 + WIDE_SPACE:
                break
            low, high = max(ay0, by0), min(ay1, by1)
            gap = max(bx0 - ax1, ax0 - bx1)
            if high <= low - space or gap <= 0 and high > low:
                continue
            wide = max(ax1 - ax0, bx1 - bx0) > WIDE_LINE and high - low > WIDE_RUN
            limit = WIDE_SPACE if wide else space
            if na != nb:
                if gap < limit and high > low - space:
                    raise SystemExit("metal2 of %s and %s %.3f um apart near (%.2f, %.2f)" % (
                        na, nb, max(gap, 0), bx0, low))
                continue
            if 0 < gap < limit and high > low:
                drawing.box("metal2", min(ax0, bx0), low, max(ax1, bx1), high)


def draw_tracks(drawing, plan):
    for (channel, net), (x0, x1) in plan["spans"].items():
        ty, tw = plan["tracks"][(channel, net)], track_width(net)
        s0, s1 = plan["strap_spans"].get((channel, net), (x0, x1))
        drawing.box("metal3", s0, ty - tw / 2, s1, ty + tw / 2)
        for a, b in ((x0, s0), (s1, x1)):
            if b > a:
                w = tw if (channel, net) in plan["pin_tracks"] else min(tw, trunk_width(net))
                drawing.box("metal3", a, ty - w / 2, b, ty + w / 2)


# e1, pins, labels


# fed from its centre: each pair of Q1's stacks shares a bar and a stub to the feed bar, which
# carries the e1 pin at its middle. The pair bars and the feed bar run parallel and their coupling
# favours the outer stacks; at 15 um between centre lines the four paths agree within 5 %.
E1_WIDTH = 5.0
E1_STUB = 15.0


def draw_e1(rows, drawing):
    q1 = [p for _, row in rows for p in row if p.spec.get("emitter") == "e1"]
    cbe = [p for _, row in rows for p in row if p.spec.get("special") == "cbe"][0]
    stacks = []
    for p in q1:
        ex0, ey0, ex1, ey1 = p.shapes["metal2"][0]
        x0, y0 = p.at(ex0, ey0)
        x1, y1 = p.at(ex1, ey1)
        y0, y1 = min(y0, y1), max(y0, y1)
        xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
        inner = x1 - x0 - 0.3
        for kind in ("via2", "via3", "via4"):
            drawing.via(kind, xc, yc, inner, y1 - y0 - 0.4)
        drawing.via("via5", xc, yc, inner - 0.2, 1.2)
        drawing.via("via6", xc, yc, x1 - x0, 2.0)
        stacks.append((x0, x1, yc))
    if len(stacks) != 4:
        raise SystemExit("the e1 feed is drawn for four Q1 stacks, not %d" % len(stacks))
    ey = stacks[0][2]
    centres = [(x0 + x1) / 2 for x0, x1, _ in stacks]
    middle = (centres[0] + centres[-1]) / 2
    if abs(centres[1] + centres[2] - 2 * middle) > 0.01:
        raise SystemExit("Q1's stacks are not symmetric about the e1 feed")

    # pair bars, stubs, feed bar
    half = E1_WIDTH / 2
    top = ey + E1_STUB
    forks = []
    for first, second in ((stacks[0], stacks[1]), (stacks[2], stacks[3])):
        drawing.box("metal7", first[0] - 0.5, ey - half, second[1] + 0.5, ey + half)
        forks.append(snap(((first[0] + first[1]) / 2 + (second[0] + second[1]) / 2) / 2))
    for fork in forks:
        drawing.box("metal7", fork - half, ey, fork + half, top)
    drawing.box("metal7", forks[0] - half, top - half, forks[1] + half, top + half)
    drawing.labels.append(("e1", "metal7", (middle - 1.0, top - 1.0, middle + 1.0, top + 1.0), True))

    # cbe bottom plate
    plate = cbe.shapes["metal5"][0]
    px0, _ = cbe.at(plate[0], 0)
    px1, _ = cbe.at(plate[2], 0)
    near = min(stacks, key=lambda st: min(abs(st[1] - px0), abs(st[0] - px1)))
    if near[1] <= px0:
        drawing.box("metal5", near[1] - 1.0, ey - 0.6, px0 + 1.0, ey + 0.6)
    else:
        drawing.box("metal5", px1 - 1.0, ey - 0.6, near[0] + 1.0, ey + 0.6)

    # centre lines from each stack to the pin
    routes = []
    for centre in centres:
        fork = forks[0] if centre < middle else forks[1]
        routes.append([(True, ey, centre, fork, E1_WIDTH), (False, fork, ey, top, E1_WIDTH),
                       (True, top, fork, middle, E1_WIDTH)])
    return {"names": [p.name for p in q1], "routes": routes}


def pin_stack(drawing, net, x, y, pad):
    drawing.stack(3, 7, x, y)
    drawing.box("metal7", *pad)
    drawing.labels.append((net, "metal7", pad, True))


def draw_pins(drawing, plan, rows, chip):
    tracks, spans = plan["tracks"], plan["spans"]
    left, bottom, right = chip["left"], chip["bottom"], chip["right"]
    below = [name for name, _ in rows].index("rf")
    # vss at the left edge, below q1
    plan["pin_tracks"] = {(below, "vss")}
    ty = tracks[(below, "vss")]
    spans[(below, "vss")][0] = min(spans[(below, "vss")][0], left + 1.0)
    pin_stack(drawing, "vss", left + 1.5, ty, (left, ty - 1.5, left + 3.0, ty + 1.5))
    # b1 doubled on topmetal2
    ty = tracks[(below, "b1")]
    x0, x1 = [x for x in plan["strap_spans"][(below, "b1")]]
    q1 = [p.extent for _, row in rows for p in row if p.spec.get("emitter") == "e1"]
    x0, x1 = max(x0, q1[0][0]), min(x1, q1[-1][2])
    drawing.box("metal7", x0, ty - 1.5, x1, ty + 1.5)
    count = max(2, int((x1 - x0) / 12))
    for k in range(count):
        drawing.stack(3, 7, x0 + 1.5 + (x1 - x0 - 3.0) * k / (count - 1), ty)
    x = (x0 + x1) / 2
    pad = (x - 1.5, bottom, x + 1.5, ty)
    drawing.box("metal7", *pad)
    drawing.labels.append(("b1", "metal7", pad, True))
    # rfin, lb1, rfout on topmetal1
    for _, row in rows:
        for p in row:
            for net, x, y, edge in p.edges:
                if edge == "bottom":
                    pad = (x - 1.0, bottom, x + 1.0, y + 1.0)
                else:
                    pad = (x - 1.0, y - 1.0, right, y + 1.0)
                drawing.box("metal6", *pad)
                drawing.labels.append((net, "metal6", pad, True))
    # right edge
    taken = [y for _, row in rows for p in row for _, _, y, e in p.edges if e == "right"]
    cascode = [name for name, _ in rows].index("cascode")
    for net, side in RIGHT_PINS:
        wanted = cascode + (1 if side == "above" else 0)
        choices = sorted((c, y) for (c, n), y in tracks.items() if n == net)
        free = [(c, y) for c, y in choices if all(abs(y - t) > 5.0 for t in taken)]
        if not free:
            raise SystemExit("no track of %s reaches the right edge clear of the other pins" % net)
        channel, ty = min(free, key=lambda item: abs(item[0] - wanted))
        taken.append(ty)
        plan["pin_tracks"].add((channel, net))
        spans[(channel, net)][1] = right - 0.5
        pin_stack(drawing, net, right - 1.5, ty, (right - 3.0, ty - 1.5, right, ty + 1.5))
        print("%s pin: on the right edge, from its track in channel %d" % (net, channel))


# on the stage's current path
RIGHT_PINS = [("c2", "above"), ("vl", "below"), ("vcc", "above")]


def label_probed(drawing, plan):
    for net in PROBED:
        found = [(c, n) for (c, n) in plan["tracks"] if n == net]
        if not found:
            print("note: probed net %s is not in the netlist; no label" % net)
            continue
        channel = found[0][0]
        x0, x1 = plan["spans"][(channel, net)]
        ty, tw = plan["tracks"][(channel, net)], track_width(net)
        drawing.labels.append((LABEL(net), "metal3", (x0, ty - tw / 2, x0 + 0.4, ty + tw / 2), False))


def LABEL(net):
    return net.replace("/", "_")


# latch-up distance


def box_distance(x, y, box):
    dx = max(box[0] - x, 0.0, x - box[2])
    dy = max(box[1] - y, 0.0, y - box[3])
    return math.hypot(dx, dy)


def lu_distance(rows, skip=()):
    ties, nplus = [], []
    for _, row in rows:
        for p in row:
            model = p.device["model"]
            if p.name in skip:
                continue
            if model == "ptap" or model == "npn13G2":
                ties.append(p.extent if model == "npn13G2" else active_boxes(p)[0])
            if model == "sg13_hv_nmos":
                nplus.extend(active_boxes(p))
    worst = 0.0
    for b in nplus:
        steps = 20
        for i in range(steps + 1):
            for j in range(steps + 1):
                x = b[0] + (b[2] - b[0]) * i / steps
                y = b[1] + (b[3] - b[1]) * j / steps
                worst = max(worst, min(box_distance(x, y, t) for t in ties))
    return worst


def active_boxes(p):
    boxes = []
    for r in p.shapes["activ"]:
        x0, y0 = p.at(r[0], r[1])
        x1, y1 = p.at(r[2], r[3])
        boxes.append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    return boxes


# magic


def um(v):
    return "%.3fum" % v


def write_tcl(rows, drawing, path, gds_out):
    lines = ["gds readonly true", "gds rescale false", "snap internal"]
    seen = set()
    for _, row in rows:
        for p in row:
            if p.shapes["name"] not in seen:
                seen.add(p.shapes["name"])
                lines.append("gds read {%s}" % os.path.relpath(p.shapes["gds"], BUILD))
    lines += ["load lna_core", "box 0 0 0 0"]
    for _, row in rows:
        for p in row:
            orientation = " v" if p.mirrored else ""
            lines.append("getcell %s%s child 0 0 parent %s %s" % (p.shapes["name"], orientation, um(p.x), um(p.y)))
            lines.append("identify %s" % p.name.replace("/", "_").replace(":", "_"))
    for layer, b in drawing.paint + [item for _, row in rows for p in row for item in p.art.paint]:
        lines.append("box values %s %s %s %s" % tuple(um(v) for v in b))
        lines.append("paint %s" % layer)
    index = 1
    for text, layer, b, port in drawing.labels:
        lines.append("box values %s %s %s %s" % tuple(um(snap(v)) for v in b))
        lines.append("label %s c %s" % (text, layer))
        if port:
            lines.append("port make %d" % (PORTS.index(text) + 1))
    lines += ["select top cell", "gds write {%s}" % gds_out, "quit -noprompt"]
    open(path, "w").write("\n".join(lines) + "\n")


def main():
    os.makedirs(BUILD, exist_ok=True)
    drawing = Drawing()
    rows = place(flat_devices(), drawing, {})
    plan = route(rows, drawing)
    left = plan["left"] - 4.0
    chip = {"left": left, "bottom": -2.0, "right": plan["gutter_end"] + 4.0}
    e1 = draw_e1(rows, drawing)
    draw_pins(drawing, plan, rows, chip)
    draw_tracks(drawing, plan)
    label_probed(drawing, plan)
    tcl = os.path.join(BUILD, "lna_core.tcl")
    write_tcl(rows, drawing, tcl, "lna_core.gds")
    rc = os.path.join(KIT, "libs.tech", "magic", "ihp-sg13g2.magicrc")
    with open(os.path.join(BUILD, "magic.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "lna_core.tcl"],
                       cwd=BUILD, check=True, stdout=log, stderr=subprocess.STDOUT,
                       env=dict(os.environ, PDK="ihp-sg13g2"))
    thickness = tomllib.loads(open(os.path.join(ROOT, "design", "amrova.toml")).read())["strap"]["thickness_um"]
    paths = path_inductances(e1["routes"], thickness)
    for name, path in zip(e1["names"], paths):
        print("e1 path to %s: %.2f um from the e1 pin to its stack, %.2f pH with all four stacks conducting" % (
            name, path["length_um"], path["inductance"] * 1e12))
    print("e1 strap on TopMetal2, %.2f um wide, fed from its centre: the four paths in parallel %.2f pH" % (
        E1_WIDTH, parallel(paths) * 1e12))
    with_tie = lu_distance(rows)
    print("LU.b, bias NMOS group: farthest N+ point %.2f um from the nearest substrate tie" % with_tie)
    names = [p.name for _, row in rows for p in row]
    if "tap:nmos" in names:
        print("LU.b, bias NMOS group without its tie: %.2f um" % lu_distance(rows, skip=("tap:nmos",)))
    print("wrote build/layout/lna_core.gds")


if __name__ == "__main__":
    main()

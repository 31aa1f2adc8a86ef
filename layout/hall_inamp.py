import os
import re
import sys

pdk = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [pdk, pdk + "/pycell4klayout-api/source/python"]
import klayout.db as db

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATICS = ["cells/hall_inamp.spice", "cells/hall_inamp_opamp.spice"]
PORTS = ["VDD", "VSS", "INP", "INN", "REF", "VA", "T0", "T1", "T2", "T3", "T4", "IB"]
POWER = {"VDD", "VSS"}

GATPOLY, CONT, NWELL, TGO = (5, 0), (6, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
PIN = (30, 2)
TEXT = (30, 25)

TRACK = 0.6        # channel pitch of signal tracks
POWER_TRACK = 1.4  # pitch of supply tracks, which are 0.8 wide
WIRE = 0.24
TRUNK = 0.8


# schematic

def read_subckts():
    subckts = {}
    for path in SCHEMATICS:
        name = None
        text = open(os.path.join(ROOT, path)).read().replace("\n+", " ")
        for line in text.splitlines():
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name, ports, body = words[1], words[2:], []
            elif words[0].lower() == ".ends":
                subckts[name] = (ports, body)
            elif name:
                body.append(words)
    return subckts


def si(value):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([0-9.eE+-]+)([unpf]?)", value)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def flatten(subckts, cell, prefix="", nets=None):
    ports, body = subckts[cell]
    nets = nets or {port: port for port in ports}
    devices = {}
    for words in body:
        params = dict(word.split("=") for word in words if "=" in word)
        terms = [word for word in words[1:] if "=" not in word]
        model, terms = terms[-1], terms[:-1]
        mapped = [nets.get(net, prefix + net) for net in terms]
        if model in subckts:
            inner = dict(zip(subckts[model][0], mapped))
            devices.update(flatten(subckts, model, prefix + words[0] + ".", inner))
        elif model != "cparasitic":
            size = {key: si(value) * 1e6 for key, value in params.items() if key in ("w", "l")}
            size["ng"] = int(params.get("ng", 1))
            devices[prefix + words[0]] = (model, mapped, size)
    return devices


# drawing

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("hall_inamp")
        self.cache = {}
        self.pins = []     # (row, net, x, y)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(self.cache[key].cell_index(), db.DTrans(x, y)))

    def via(self, bottom, top, x, y):
        names = {1: "Metal1", 2: "Metal2", 3: "Metal3", 5: "Metal5", 6: "TopMetal1", 0: "GatPoly"}
        self.pcell("via_stack", {"b_layer": names[bottom], "t_layer": names[top],
                                 "vn_columns": 1, "vn_rows": 1}, x, y)

        # a lone via pad is under the minimum metal area
        for level, spec in ((2, METAL[2]), (4, (50, 0))):
            if bottom < level < top or (level == 2 and bottom < 2):
                self.box(spec, x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def pin(self, row, net, x, y, layer):
        if layer < 3:
            self.via(layer, 3, x, y)
        self.pins.append((row, net, x, y))


def mos(drawing, row, model, w, l, ng, nets, x, y):
    d, g, s = nets[:3]
    finger = w / ng
    pitch = l + 0.38
    name = "pmosHV" if "pmos" in model else "nmosHV"
    drawing.pcell(name, {"w": w * 1e-6, "l": l * 1e-6, "ng": ng}, x, y)
    stripes = [x + 0.15 + i * pitch for i in range(ng + 1)]

    # gate strap above the fingers
    gate_x = stripes[-1] + 0.7
    bar = y + finger + 0.4
    for j in range(ng):
        left = x + 0.34 + j * pitch
        drawing.box(GATPOLY, left, y + finger, left + l, bar + 0.36)
        drawing.box(CONT, left + l / 2 - 0.08, bar + 0.1, left + l / 2 + 0.08, bar + 0.26)
    drawing.box(GATPOLY, x + 0.34, bar, gate_x + 0.3, bar + 0.36)
    drawing.box(CONT, gate_x - 0.08, bar + 0.1, gate_x + 0.08, bar + 0.26)
    drawing.box(METAL[1], x + 0.3, bar + 0.02, gate_x + 0.3, bar + 0.34)
    drawing.pin(row, g, gate_x, bar + 0.18, 1)

    # source and drain straps on metal2
    levels = {s: y + 0.3 * finger, d: y + 0.7 * finger} if ng > 1 else {s: y + finger / 2, d: y + finger / 2}
    for net, first in ((s, 0), (d, 1)):
        level = levels[net]
        xs = stripes[first::2]
        for stripe in xs:
            drawing.via(1, 2, stripe, level)
        if len(xs) > 1:
            drawing.box(METAL[2], xs[0] - 0.145, level - 0.15, xs[-1] + 0.145, level + 0.15)
        drawing.pin(row, net, xs[0], level, 2)
    return gate_x + 0.3 - x


def tap(drawing, row, kind, net, x, y, length=1.0):
    drawing.pcell(kind, {"w": 1e-6, "l": length * 1e-6}, x, y)
    drawing.pin(row, net, x + 0.5, y + 0.5, 1)


def rppd(drawing, row, w, l, nets, x, y):
    drawing.pcell("rppd", {"w": w * 1e-6, "l": l * 1e-6}, x, y)
    drawing.pin(row, nets[0], x + 0.5, y - 0.28, 1)
    drawing.pin(row, nets[1], x + w - 0.5, y + l + 0.28, 1)
    return w


def mim(drawing, row, w, nets, x, y):
    top, bottom = nets
    drawing.pcell("cmim", {"w": w * 1e-6, "l": w * 1e-6}, x, y)

    # bottom plate through a metal5 tab above the plate
    drawing.box((67, 0), x, y + w, x + 2.0, y + w + 2.6)
    drawing.via(3, 5, x + 1.0, y + w + 1.8)
    drawing.pin(row, bottom, x + 1.0, y + w + 1.8, 3)

    # top plate through a topmetal1 tab down to its own metal5 island
    drawing.box((126, 0), x + w - 3.4, y + w - 2.0, x + w - 0.6, y + w + 3.6)
    drawing.via(3, 6, x + w - 2.0, y + w + 2.6)
    drawing.pin(row, top, x + w - 2.0, y + w + 2.6, 3)
    return w


# placement

def common_centroid(pairs, singles):
    """Mirror a left half of pairs about the centre, with the odd units in the middle."""
    left = list(reversed(pairs))
    return ["dummy"] + left + singles + list(reversed(left)) + ["dummy"]


def chain(devices, stem):
    return sorted((name for name in devices if re.fullmatch(r"x" + stem + r"_\d+", name)),
                  key=lambda name: int(name.rsplit("_", 1)[1]))


def resistor_row(drawing, devices, row, order, x, y, pitch=3.0):
    groups = {key: list(value) for key, value in order["groups"].items()}
    length = order["dummy_l"]
    for entry in order["sequence"]:
        if entry == "dummy":
            rppd(drawing, row, 2.0, length, ["VSS", "VSS"], x, y)
        else:
            model, nets, size = devices[groups[entry].pop(0)]
            rppd(drawing, row, size["w"], size["l"], nets, x, y)
        x += pitch
    if any(groups.values()):
        raise SystemExit("units left unplaced: %s" % sorted(key for key, left in groups.items() if left))
    return x


def place_mos_group(drawing, devices, row, names, kind, bulk, x, y, pieces=None):
    """Devices of one well or one substrate area, each with a tap at its left."""
    pieces = pieces or {}
    start = x
    height = 0
    fingers = []
    for name in names:
        size = devices[name][2] if name in devices else None
        fingers.append(size["w"] / size["ng"] if size else pieces["dummy"][0] / pieces["dummy"][2])
    kind_tap = "ntap1" if kind == "p" else "ptap1"
    for name in names:
        tap(drawing, row, kind_tap, bulk, x, y, max(fingers))
        x += 2.0
        if name == "dummy":
            w, l, ng = pieces["dummy"]
            nets = [bulk, bulk, bulk, bulk]
            model = "sg13_hv_" + kind + "mos"
        else:
            model, nets, size = devices[name]
            w, l, ng = size["w"], size["l"], size["ng"]
            if name in pieces:
                if ng % pieces[name]:
                    raise SystemExit("%s: %d fingers do not split into %d pieces" % (name, ng, pieces[name]))
                w, ng = w / pieces[name], ng // pieces[name]
        x += mos(drawing, row, model, w, l, ng, nets, x, y) + 1.2
        height = max(height, w / ng + 1.2)

    # a closing tap keeps every part of the last device within the latch-up distance of a tie
    tap(drawing, row, kind_tap, bulk, x, y, max(fingers))
    x += 2.0
    if kind == "p":
        drawing.box(NWELL, start - 0.8, y - 0.9, x - 0.3, y + height)
    drawing.box(TGO, start - 0.5, y - 0.7, x - 0.5, y + height)
    return x + 3.0, height


def opamp(drawing, devices, row, amp, count, x, y):
    p = lambda name: amp + "." + name
    a, b = p("xm1"), p("xm2")
    pair = [a, b, b, a, b, a, a, b] if count == 4 else [a, b, b, a]
    _, nets, size = devices[a]
    dummy = (size["w"] / size["ng"], size["l"], 1)
    x, h1 = place_mos_group(drawing, devices, row, [p("xm5"), p("xm7")], "p", "VDD", x, y)
    x, h2 = place_mos_group(drawing, devices, row, ["dummy"] + pair + ["dummy"], "p", nets[3], x, y,
                            {a: count, b: count, "dummy": dummy})
    x, h3 = place_mos_group(drawing, devices, row, [p("xm3"), p("xm4"), p("xm6")], "n", "VSS", x, y)
    model, nets, size = devices[p("xrz")]
    rppd(drawing, row, size["w"], size["l"], nets, x, y + 0.6)
    return x + size["w"] + 6.0, max(h1, h2, h3, size["l"] + 1.0)


def row_plan(drawing, devices, trim_units):
    x0 = 40.0

    # bit 0 in the middle, every other bit's units mirrored about it
    def segments(x, y):
        groups = {}
        for side in "ab":
            for k, units in enumerate(trim_units):
                groups["%s%d" % (side, k)] = chain(devices, "rt%s%d" % (side, k))[:units]
        pairs = []
        for k in range(4, 0, -1):
            pairs += ["a%d" % k, "b%d" % k] * (trim_units[k] // 2)
        order = {"groups": groups, "sequence": common_centroid(pairs, ["a0", "b0"]), "dummy_l": 6.22}
        resistor_row(drawing, devices, 0, order, x, y + 0.6)
        return 6.22 + 1.0

    # blocks with few pins go left, so the tracks running to the trunks cross few risers
    def drivers(y):
        x, h1 = place_mos_group(drawing, devices, 0, ["xnb", "xnm"], "n", "VSS", x0, y)
        x, h2 = place_mos_group(drawing, devices, 0, ["xpb"], "p", "VDD", x, y)
        x, h3 = place_mos_group(drawing, devices, 0, ["xin%d" % k for k in range(5)], "n", "VSS", x, y)
        x, h4 = place_mos_group(drawing, devices, 0, ["xip%d" % k for k in range(5)], "p", "VDD", x, y)
        return max(h1, h2, h3, h4, segments(x + 1.0, y))

    # the trim switches and a3 are as tall as the resistor units, so they share a row
    def resistors(y):
        names = ["xtn%s%d" % (side, k) for k in range(5) for side in "ab"]
        x, h1 = place_mos_group(drawing, devices, 1, names, "n", "VSS", x0, y)
        x, h2 = opamp(drawing, devices, 1, "xa3", 2, x, y)
        groups = {"3a": chain(devices, "r3a"), "3b": chain(devices, "r3b"),
                  "4a": chain(devices, "r4a"), "4b": chain(devices, "r4b")}
        pairs = ["4a", "4b", "3a", "4a", "4b", "3b", "4a", "4b", "3a",
                 "4a", "4b", "3b", "4a", "4b", "4a", "4b", "4a", "4b"]
        order = {"groups": groups, "sequence": common_centroid(pairs, ["4a", "4b"]), "dummy_l": 77.0}
        x = resistor_row(drawing, devices, 1, order, x, y + 0.6)
        groups = {"2a": chain(devices, "r2a"), "2b": chain(devices, "r2b"), "1": ["xr1_1"]}
        order = {"groups": groups, "sequence": common_centroid(["2a", "2b"] * 6, ["1"]), "dummy_l": 12.0}
        resistor_row(drawing, devices, 1, order, x + 6.0, y + 0.6)
        return max(77.0 + 1.0, h1, h2)

    def amplifiers(y):
        x, h1 = opamp(drawing, devices, 2, "xa1", 4, x0, y)
        x, h2 = opamp(drawing, devices, 2, "xa2", 4, x, y)
        return max(h1, h2)

    def capacitors(y):
        x = x0
        for name in sorted(name for name in devices if name.split(".")[-1].startswith("xcc")):
            model, nets, size = devices[name]
            x += mim(drawing, 3, size["w"], nets, x, y) + 8.0
        return 63.0

    return [drivers, resistors, amplifiers, capacitors]


def build(trim_units=(1, 2, 4, 8, 16)):
    devices = flatten(read_subckts(), "hall_inamp")

    # a first pass finds the nets that span rows, which get trunks
    probe = Drawing()
    for draw in row_plan(probe, devices, trim_units):
        draw(0.0)
    used = {}
    for row, net, _, _ in probe.pins:
        used.setdefault(net, set()).add(row)
    trunks = sorted(net for net, rows in used.items() if len(rows) > 1 or net in PORTS)
    trunk_x = {net: 1.0 + TRUNK * i for i, net in enumerate(trunks)}
    if 1.0 + TRUNK * len(trunks) > 38.0:
        raise SystemExit("%d trunks overflow the trunk area" % len(trunks))

    drawing = Drawing()
    levels = {}
    y = 0.0
    for row, draw in enumerate(row_plan(drawing, devices, trim_units)):
        height = draw(y)
        pins = [pin for pin in drawing.pins if pin[0] == row]
        base = max(y + height, max(pin[3] for pin in pins) + 0.6)
        y = channel(drawing, pins, assign(pins, trunk_x), trunk_x, base, levels) + 1.5

    # trunks, with the port labels at their tops
    for net, x in trunk_x.items():
        low, high = min(levels[net]), max(levels[net]) + 1.0
        width = 0.5 if net in POWER else WIRE
        drawing.box(METAL[3], x - width / 2, low - 0.1, x + width / 2, high)
        if net in PORTS:
            drawing.box(PIN, x - WIRE / 2, high - 0.6, x + WIRE / 2, high)
            drawing.top.shapes(drawing.layer(TEXT)).insert(db.DText(net, db.DTrans(x, high - 0.3)))
    return drawing


# routing

def channel(drawing, pins, tracks, trunk_x, base, levels):
    """Each pin rises on metal3 to its net's metal2 track in the channel above its row."""
    offset = base
    for track in tracks:
        pitch = POWER_TRACK if track[0][0] in POWER else TRACK
        level = offset + pitch / 2
        for net, left, right in track:
            width = 0.8 if net in POWER else WIRE
            drawing.box(METAL[2], left - 0.15, level - width / 2, right + 0.15, level + width / 2)
            levels.setdefault(net, []).append(level)
            if net in trunk_x:
                drawing.via(2, 3, trunk_x[net], level)
            for _, pin_net, x, y in pins:
                if pin_net == net:
                    drawing.box(METAL[3], x - WIRE / 2, y, x + WIRE / 2, level)
                    drawing.via(2, 3, x, level)
        offset += pitch
    return offset


def assign(pins, trunk_x):
    """Left-edge packing of the nets' spans onto tracks, supplies first."""
    spans = {}
    for _, net, x, _ in pins:
        left, right = spans.get(net, (x, x))
        spans[net] = (min(left, x), max(right, x))
    for net in spans:
        if net in trunk_x:
            spans[net] = (trunk_x[net], spans[net][1])
    tracks = []
    for net in sorted(spans, key=lambda net: (net not in POWER, spans[net][0], net)):
        left, right = spans[net]
        for track in tracks:
            if (track[0][0] in POWER) == (net in POWER) and track[-1][2] + 1.0 < left:
                track.append((net, left, right))
                break
        else:
            tracks.append([(net, left, right)])
    return tracks


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/layout/hall_inamp.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    drawing = build()
    drawing.layout.write(out)

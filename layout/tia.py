#!/usr/bin/env python3
"""Serlux TIA core from the kit's PCells, sized from the tia subcircuit: tia.py [SCHEMATIC [GDS]]."""

import atexit
import os
import re
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402

# The kit's PCell library writes each preprocessed module to the temporary folder under a
# fixed name and removes it, so two drawings at once (the fault builds) race on those
# files. Each drawing gets a folder of its own.
_PCELL_TEMP = tempfile.mkdtemp(prefix="tia-pcells-")
tempfile.tempdir = _PCELL_TEMP
atexit.register(shutil.rmtree, _PCELL_TEMP, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

SCHEMATIC = os.path.join(ROOT, "spice", "tia.spice")
OUTPUT = os.path.join(ROOT, "build", "layout", "tia.gds")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
          "Metal2.pin": (10, 2), "Metal4.pin": (50, 2), "Metal2.text": (10, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

GRID = 0.005
PITCH = 0.6      # routing pitch
TRACK = 0.9      # track pitch in the rows, wider to keep coupling down
WIRE = 0.3       # routing wire width
GAP = 0.8        # between units in a row, past pSD.b



def snap(value):
    return round(round(value / GRID) * GRID, 3)


def text(value):
    return f"{snap(value):g}u"


# schematic

SCALE = {"": 1e6, "f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}


def microns(value, where):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", value.strip().lower())
    if not match:
        raise SystemExit(f"{where}: can't read the size {value!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_schematic(path, subcircuit="tia"):
    with open(path) as handle:
        lines = []
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())

    devices, inside = {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == subcircuit
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            plain = [word for word in words[1:] if "=" not in word]
            sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0].lower()] = {"nodes": plain[:-1], "model": plain[-1], "sizes": sizes}
    if not devices:
        raise SystemExit(f"{path}: no subcircuit {subcircuit}")
    return devices


class Schematic:
    def __init__(self, path):
        self.path = os.path.relpath(path, ROOT)
        self.devices = read_schematic(path)

    def nodes(self, name):
        device = self.devices.get(name)
        if device is None:
            raise SystemExit(f"layout/tia.py: instance {name} is missing from {self.path}")
        return device["nodes"]

    def sizes(self, name, model):
        device = self.devices.get(name)
        if device is None:
            raise SystemExit(f"layout/tia.py: instance {name} is missing from {self.path}")
        if device["model"] != model:
            raise SystemExit(f"layout/tia.py: {name} is a {device['model']} in {self.path}, drawn as {model}")
        sizes = device["sizes"]
        for key in ("w", "l"):
            if key not in sizes:
                raise SystemExit(f"layout/tia.py: {name} has no {key} in {self.path}")
        result = {"w": microns(sizes["w"], self.path), "l": microns(sizes["l"], self.path)}
        if "ng" in sizes:
            result["ng"] = int(sizes["ng"])
        return result


# drawing

class Chip:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("tia")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.pcells = {}
        self.verticals = []
        self.rows = []

    def box(self, layer, x1, y1, x2, y2, cell=None):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        (cell or self.top).shapes(self.layers[layer]).insert(box)

    def hwire(self, layer, y, x1, x2, width=WIRE):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"layout/tia.py: the kit has no PCell {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, trans, parent=None):
        (parent or self.top).insert(db.DCellInstArray(cell.cell_index(), trans))

    def via(self, x, y, bottom, top):
        """Via stack from bottom to top metal, with patches on the metals between for their minimum area."""
        stack = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1)
        self.place(stack, db.DTrans(x, y))
        for layer in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            self.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def vertical(self, net, x, points, layer="Metal3"):
        """A vertical wire joining (y, metal) points, each reached by a via stack."""
        ys = [y for y, _ in points]
        low, high = min(ys), max(ys)
        if high - low < 0.3:
            high = low + 0.3
        for other, left, bottom, top in self.verticals:
            if other != net and abs(left - x) < PITCH - 1e-6 and bottom < high + PITCH and low < top + PITCH:
                raise SystemExit(f"layout/tia.py: {net} at x={x} runs into {other}")
        self.verticals.append((net, x, low, high))
        self.vwire(layer, x, low, high)
        for y, metal in points:
            if metal != layer:
                lower, upper = sorted([metal, layer], key=METALS.index)
                self.via(x, y, lower, upper)

    def label(self, net, layer, x, y):
        self.box(layer + ".pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.top.shapes(self.layers[layer + ".pin"]).insert(db.DText(net, db.DTrans(x, y)))

    def name(self, net, layer, x, y):
        self.top.shapes(self.layers[layer + ".text"]).insert(db.DText(net, db.DTrans(x, y)))


class Unit:
    """A kit device with its gate strapped, in a frame where its terminals face down (y < 0)."""

    def __init__(self, cell, width, height, strips, gate=None, tied=False):
        self.cell, self.width, self.height, self.strips, self.gate = cell, width, height, strips, gate
        self.tied = tied


def mos_unit(chip, model, w, l, ng, dummy=False, diode=False):
    finger = w / ng
    if finger < 0.3 and abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
        raise SystemExit(f"layout/tia.py: finger width {finger:g} um draws a device with no contacts")
    device = chip.pcell(model, w=text(w), l=text(l), ng=str(ng))
    pitch = l + 0.38
    width = ng * pitch + 0.30
    cell = chip.layout.create_cell(f"{model}_{chip.layout.cells()}")
    chip.place(device, db.DTrans(), cell)

    # gate strap above the fingers
    centre = width / 2
    left, right = min(0.34, centre - 0.2), max(0.34 + (ng - 1) * pitch + l, centre + 0.2)
    chip.box("GatPoly", left, finger + 0.18, right, finger + 0.50, cell)
    count = max(1, int((right - left - 0.30) / 0.36) + 1)
    start = (left + right) / 2 - 0.36 * (count - 1) / 2 - 0.08
    for index in range(count):
        x = start + index * 0.36
        chip.box("Cont", x, finger + 0.26, x + 0.16, finger + 0.42, cell)
    gate = db.DBox(left, finger + 0.21, right, finger + 0.47)
    chip.box("Metal1", gate.left, gate.bottom, gate.right, gate.top, cell)

    strips = [(0.15 + index * pitch, "s" if index % 2 == 0 else "d") for index in range(ng + 1)]
    if dummy:
        chip.box("Metal1", 0.07, finger - 0.1, 0.23, gate.top, cell)
        strips = [(x, "s") for x, _ in strips]

    # a diode ties the drain strips under its gate strap to the strap, so it needs no gate track
    if diode:
        tied = [x for x, role in strips if role == "d" and left - 0.3 <= x <= right + 0.3]
        if not tied:
            raise SystemExit("layout/tia.py: a diode with no drain strip near its gate strap")
        for x in tied:
            chip.box("Metal1", x - 0.08, finger - 0.1, x + 0.08, gate.top, cell)
            chip.box("Metal1", min(gate.left, x - 0.08), gate.bottom, max(gate.right, x + 0.08), gate.top, cell)
    return Unit(cell, width, finger + 0.50, strips, gate, tied=dummy or diode)


class Row:
    """Units side by side. Terminals tab to tracks on one side (sd), gates to tracks on the other.
    Nets listed in over run in Metal2 across the fingers instead, with a via on each of their strips.
    Gates listed in bridged need no track, because their units sit side by side and their straps are joined."""

    def __init__(self, chip, floor, facing, sd_tracks, gate_tracks, units, over=(), bridged=()):
        self.chip, self.facing = chip, facing
        height = max(unit.height for unit, *_ in units)
        # edge: the device edge on the track side, found from the highest wire below
        if facing > 0:
            self.edge = snap(floor + PITCH + 0.45 + TRACK * (len(gate_tracks) - 1) + height)
        else:
            self.edge = snap(floor + PITCH + 0.55 + TRACK * (len(sd_tracks) - 1))
        edge = self.edge
        self.sd = [(snap(edge + facing * (0.55 + TRACK * k)), nets) for k, nets in enumerate(sd_tracks)]
        far = edge - facing * height
        self.gates = [(snap(far - facing * (0.45 + TRACK * k)), nets) for k, nets in enumerate(gate_tracks)]
        finger = height - 0.50
        self.over = [(snap(edge - facing * (depth if depth > 0 else finger + depth)), [net]) for net, depth in over]
        self.ceiling = max(y for y, _ in self.sd + self.gates)
        self.points = {}
        self.placed = {}
        self.bars = {net: [] for net in bridged}
        chip.rows.append(self)
        for unit, x, mirror, nets, name in units:
            self.add(unit, x, mirror, nets, name)
        for bars in self.bars.values():
            chip.box("Metal1", min(bar.left for bar in bars), bars[0].bottom, max(bar.right for bar in bars), bars[0].top)

    def strap(self, net):
        return self.bars[net][0].center().y

    def track(self, net, gate=False):
        found = [y for y, nets in (self.gates if gate else self.sd + self.over) if net in nets]
        if len(found) != 1:
            raise SystemExit(f"layout/tia.py: no single track for {net}")
        return found[0]

    def tap(self, net, x, gate=False):
        y = self.track(net, gate)
        self.points.setdefault((y, net), []).append(x)
        return y

    def transform(self, unit, x, mirror):
        # local y grows away from the tracks, so the row facing up flips its units
        if self.facing > 0:
            return db.DTrans(db.DTrans.R180 if mirror else db.DTrans.M0, x + (unit.width if mirror else 0), self.edge)
        return db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, x + (unit.width if mirror else 0), self.edge)

    def add(self, unit, x, mirror, nets, name):
        trans = self.transform(unit, x, mirror)
        self.chip.place(unit.cell, trans)
        self.placed[name] = (unit, trans)
        chip = self.chip
        crossing = {net: y for y, (net,) in self.over}
        for local, role in unit.strips:
            net = nets[role]
            where = trans * db.DPoint(local, 0.02)
            if net in crossing:
                self.points.setdefault((crossing[net], net), []).append(where.x)
                chip.via(where.x, crossing[net], "Metal1", "Metal2")
                continue
            y = self.tap(net, where.x)
            chip.vwire("Metal1", where.x, where.y, y, width=0.16 if unit.gate else WIRE)
            chip.via(where.x, y, "Metal1", "Metal2")
        if unit.gate and not unit.tied:
            bar = trans * unit.gate
            if nets["g"] in self.bars:
                self.bars[nets["g"]].append(bar)
                return
            # tapped at the end nearer the middle, which keeps the gate tracks short
            x = bar.right - 0.15 if bar.center().x < 0 else bar.left + 0.15
            y = self.tap(nets["g"], x, gate=True)
            chip.vwire("Metal1", x, bar.center().y, y)
            chip.via(x, y, "Metal1", "Metal2")

    def draw(self):
        for (y, net), xs in self.points.items():
            self.chip.hwire("Metal2", y, min(xs) - 0.15, max(xs) + 0.15)
        for y, _ in self.sd + self.gates + self.over:
            spans = sorted((min(xs), max(xs), net) for (row_y, net), xs in self.points.items() if row_y == y)
            for (_, end, net), (start, _, other) in zip(spans, spans[1:]):
                if start - end < WIRE + 0.4:
                    raise SystemExit(f"layout/tia.py: tracks {net} and {other} meet at y={y}")


def lay_out(units, centre=0.0):
    """x of each unit, left to right, packed about centre."""
    total = sum(unit.width for unit in units) + GAP * (len(units) - 1)
    xs, x = [], centre - total / 2
    for unit in units:
        xs.append(snap(x))
        x += unit.width + GAP
    return xs




def build(schematic):
    chip = Chip()
    size = schematic.sizes

    def mos(name, model="sg13_lv_nmos", split=1, dummy=False, fingers=None, diode=False):
        sizes = size(name, model)
        kind = "nmos" if "nmos" in model else "pmos"
        ng = sizes.get("ng", 1)
        if dummy:
            return mos_unit(chip, kind, sizes["w"] / ng, sizes["l"], 1, dummy=True)
        if fingers:
            return mos_unit(chip, kind, sizes["w"], sizes["l"], fingers, diode=diode)
        if ng % split:
            raise SystemExit(f"layout/tia.py: {name} has ng={ng}, which does not split into {split}")
        return mos_unit(chip, kind, sizes["w"] / split, sizes["l"], ng // split, diode=diode)

    def pieces(name, most):
        """A wide device as separate instances of at most `most` fingers each."""
        sizes = size(name, "sg13_lv_nmos")
        ng = sizes.get("ng", 1)
        count = -(-ng // most)
        base, extra = divmod(ng, count)
        counts = [base + 1] * extra + [base] * (count - extra)
        return [mos_unit(chip, "nmos", sizes["w"] / ng * part, sizes["l"], part) for part in counts]

    def bias_fingers(name, model):
        # A single wide finger would set the row height, so bias devices are drawn in fingers
        # near 2 um, each on the 10 nm grid that the PCell needs for its contacts.
        sizes = size(name, model)
        for count in range(max(1, round(sizes["w"] / 2.0)), 4 * round(sizes["w"] / 2.0) + 2):
            if abs(sizes["w"] / count / 0.01 - round(sizes["w"] / count / 0.01)) < 1e-6:
                return count
        raise SystemExit(f"layout/tia.py: {name} has no finger count near 2 um on the 10 nm grid")

    def bias(name, model="sg13_lv_nmos", diode=False):
        return mos(name, model, fingers=bias_fingers(name, model), diode=diode)

    def resistor(name, model, near, sign, y):
        """A resistor lying along x, its first contact centred on (near, y), running towards sign.
        Returns the centre x of the far contact."""
        sizes = size(name, model)
        w, l = sizes["w"], sizes["l"]
        body = chip.pcell(model, w=text(w), l=text(l))
        pads = sorted((shape.bbox().center().y * chip.layout.dbu
                       for shape in body.shapes(chip.layers["Metal1"]).each()))
        end = -pads[0]
        far = snap(near + sign * (l + 2 * end))
        chip.place(body, db.DTrans(db.DTrans.R270, min(near, far) + end, y + w / 2))
        return far

    def substrate_tie(row, left, right, length=0.78):
        # The tie's own Metal1 is inset by an amount that depends on its width, so a strap along the vss
        # track makes sure it meets the source tabs.
        tie = chip.pcell("ptap1", w=text(right - left), l=text(length))
        chip.place(tie, db.DTrans(left, row.track("vss") - 0.2))
        chip.box("Metal1", left + 0.07, row.track("vss") - 0.15, right - 0.07, row.track("vss") + 0.1)

    def drain_strips(unit):
        return [x for x, role in unit.strips if role == "d"]

    # tails: xt2 rows at the bottom, xt1 rows above, as many instances a row as the feedback resistors'
    # span allows
    reach = 2 * (2.0 + max(size(name, "rsil")["l"] for name in ("xrfa", "xrfb")) + 0.6)
    rows_of_units = []
    for name, net in (("xt2", "t2"), ("xt1", "t1")):
        units = pieces(name, 48)
        per_row = max(1, int((reach + GAP) // (max(unit.width for unit in units) + GAP)))
        count = -(-len(units) // per_row)
        base, extra = divmod(len(units), count)
        for index in range(count):
            take = base + (1 if index < extra else 0)
            rows_of_units.append(([units.pop(0) for _ in range(take)], net))
    floor = -PITCH
    tails = []
    for index, (members, net) in enumerate(rows_of_units):
        xs = lay_out(members)
        entries = [(unit, x, False, {"s": "vss", "d": net, "g": "vbn"}, f"tail_{index}_{k}")
                   for k, (unit, x) in enumerate(zip(members, xs))]
        row = Row(chip, floor, +1, [[net], ["vss"]], [["vbn"]], entries)
        right = xs[-1] + members[-1].width
        substrate_tie(row, xs[0], right)
        tails.append(row)
        floor = row.ceiling + 0.6

    # input pair: ABBA over BAAB, a dummy at each end
    # The rows face each other with their gates, so both inputs stay in the band between them, and the
    # feedback resistors lie in that band too, their input heads at the middle.
    def quarters(name):
        """Four instances, as even as the finger count allows, smallest first."""
        sizes = size(name, "sg13_lv_nmos")
        ng = sizes.get("ng", 1)
        if ng < 4:
            raise SystemExit(f"layout/tia.py: {name} has ng={ng}, which does not split into 4")
        counts = sorted([ng // 4 + 1] * (ng % 4) + [ng // 4] * (4 - ng % 4))
        return [mos_unit(chip, "nmos", sizes["w"] / ng * count, sizes["l"], count) for count in counts]

    # With an uneven split, the smaller quarters of A and B both take the left outer places, one in each
    # row, so the two centroids move together.
    a_units, b_units = quarters("xm1a"), quarters("xm1b")
    dummy = mos("xm1a", dummy=True)
    nets = {"a": {"g": "inp", "d": "d1n", "s": "t1"}, "b": {"g": "inn", "d": "d1p", "s": "t1"},
            "d": {"g": "t1", "d": "t1", "s": "t1"}}
    lower_order = [("d", dummy), ("a", a_units[0]), ("b", b_units[1]), ("b", b_units[2]), ("a", a_units[3]), ("d", dummy)]
    upper_order = [("d", dummy), ("b", b_units[0]), ("a", a_units[1]), ("a", a_units[2]), ("b", b_units[3]), ("d", dummy)]

    def pair_row(floor, facing, order, outer, inner, over):
        xs = lay_out([unit for _, unit in order])
        entries = [(unit, x, x > 0, nets[letter], f"pair_{facing}_{index}")
                   for index, ((letter, unit), x) in enumerate(zip(order, xs))]
        return Row(chip, floor, facing, [["t1"]], [[outer]], entries, over=over, bridged=[inner]), xs

    # The drains cross the fingers in Metal2, so no drain tab runs beside a source tab. Only the outer
    # units' gates need a track; the inner two share one joined strap.
    lower, xs = pair_row(floor, -1, lower_order, "inp", "inn", [("d1n", 0.35), ("d1p", 1.25)])
    rf_width = size("xrfb", "rsil")["w"]
    band = snap(lower.ceiling + 0.6 + rf_width / 2)
    upper, _ = pair_row(snap(band + rf_width / 2 + 0.6 - PITCH), +1, upper_order, "inn", "inp",
                        [("d1p", 0.35), ("d1n", 1.25)])
    dummy_width = dummy.width
    pair_left, pair_right = xs[0], xs[-1] + dummy_width
    pair_gap = abs(snap((xs[1] + a_units[0].width + xs[2]) / 2))
    drain_x = {"d1n": -pair_gap, "d1p": pair_gap}

    # feedback resistors: one straight rsil each along the band, input heads either side of the middle
    strips = {}
    # 2 um either side of the middle, so the pair capacitors' top plates stacked on them keep TopMetal1 spacing
    head = 2.0
    for name, near, far, sign in (("xrfb", "inp", "outn", +1), ("xrfa", "inn", "outp", -1)):
        strips[near] = (sign * head, band)
        strips[far] = (resistor(name, "rsil", sign * head, sign, band), band)

    # coupling capacitors: their inner edges either side of a channel that carries vbn up the middle
    coupling = size("xca", "cap_cmim")

    # The schematic names the top plate first. Metal5, the bottom plate, carries most of the capacitor's
    # parasitic to the substrate, and it goes where the netlist puts it.
    orders = {"xca": ("d1n", "g2n"), "xcb": ("d1p", "g2p")}
    plates = set()
    for name, (drain, gate) in orders.items():
        nodes = schematic.nodes(name)
        if sorted(nodes) != sorted((drain, gate)):
            raise SystemExit(f"layout/tia.py: {name} joins {' and '.join(nodes)}, drawn from {drain} to {gate}")
        plates.add("top" if nodes[0] == drain else "bottom")
    if len(plates) != 1:
        raise SystemExit("layout/tia.py: xca and xcb put d1 on different plates")
    drain_plate = plates.pop()
    channel = 3.0
    cap_outer = channel + coupling["w"] + 0.6

    # bleeder reference for the first stage, just above the pair
    nr1 = bias("xnr1")
    reference = Row(chip, snap(upper.ceiling + 0.6), +1, [["vbp1"], ["vss"]], [["vbn"]],
                    [(nr1, snap(-nr1.width / 2), False, {"g": "vbn", "d": "vbp1", "s": "vss"}, "xnr1")])
    substrate_tie(reference, snap(-nr1.width / 2), snap(nr1.width / 2))

    # first bleeders, their reference's pmos in the middle
    b1a, pr1, b1b = mos("xb1a", "sg13_lv_pmos"), mos("xpr1", "sg13_lv_pmos"), mos("xb1b", "sg13_lv_pmos")
    room = snap(pr1.width / 2 + 3.0)
    xs = [snap(-room - b1a.width), snap(-pr1.width / 2), room]
    bleed1 = Row(chip, reference.ceiling + 1.0, +1, [["vbp1"], ["vdd"]], [["vbp1"]],
                 [(b1a, xs[0], False, {"g": "vbp1", "d": "d1n", "s": "vdd"}, "xb1a"),
                  (pr1, xs[1], False, {"g": "vbp1", "d": "vbp1", "s": "vdd"}, "xpr1"),
                  (b1b, xs[2], True, {"g": "vbp1", "d": "d1p", "s": "vdd"}, "xb1b")],
                 over=[("d1n", 0.35), ("d1p", 0.35)])
    well_rows = [(bleed1, xs[0], xs[2] + b1b.width)]

    # first loads in rppd, each head on its drain's vertical
    load_width = max(size(name, "rppd")["w"] for name in ("xr1a", "xr1b"))
    load1_y = snap(bleed1.ceiling + 1.4 + load_width / 2)
    load1_ends = {}
    for name, drain in (("xr1a", "d1n"), ("xr1b", "d1p")):
        sign = -1 if drain == "d1n" else +1
        load1_ends[drain] = resistor(name, "rppd", drain_x[drain], sign, load1_y)

    # vss on the left and t2 on the right rise past everything drawn so far, vdd beside vss
    column = snap(max(cap_outer, pair_right, bleed1.placed["xb1b"][1].disp.x, *map(abs, load1_ends.values())) + 1.2)
    outputs = {"outp": -snap(max(abs(strips["outp"][0]), column + 2.4)),
               "outn": snap(max(abs(strips["outn"][0]), column + 2.4))}

    # coupling capacitors, mirrored: d1 reaches its plate from below, the gate from above
    cap_bottom = snap(load1_y + load_width / 2 + 1.2)
    cap_top = snap(cap_bottom + coupling["l"])
    for name, sign in (("xca", -1), ("xcb", +1)):
        sizes = size(name, "cap_cmim")
        x = channel if sign > 0 else -channel - sizes["w"]
        chip.place(chip.pcell("cmim", w=text(sizes["w"]), l=text(sizes["l"])), db.DTrans(x, cap_bottom))

    def plate(x, edge, outward, which):
        """Where a vertical at x meets a coupling capacitor's plate at the MIM edge y=edge.
        A vertical that misses the plate is joined to it along the edge."""
        sizes = size("xca" if x < 0 else "xcb", "cap_cmim")
        near, far = sorted((channel, channel + sizes["w"]))
        inside = snap(min(max(abs(x), near + 1.0), far - 1.0) * (1 if x > 0 else -1))
        if which == "bottom":
            y = snap(edge + outward * 0.3)
            chip.hwire("Metal5", y, x, inside)
            return y, "Metal5"
        # TopMetal1 keeps 0.6 um from the MIM wherever it runs beside it (MIM.e)
        y = snap(edge + outward * (1.2 if inside == x else 1.5))
        chip.box("TopMetal1", min(x, inside) - 0.82, y - 0.82, max(x, inside) + 0.82, y + 0.82)
        chip.box("TopMetal1", inside - 0.82, y + outward * 0.82, inside + 0.82, edge - outward * 1.5)
        return y, "TopMetal1"

    # gate-bias chains, mirrored: xra from vrep at the middle, then xrl, then the short head xrb at the
    # gate, so the long resistor's end capacitance stays behind the head
    chain_y = snap(cap_top + 2.4)
    vrep_x = 1.2
    joints = {}
    for sign, names, nets in ((-1, ("xraa", "xrla", "xrba"), ("adjn", "hn", "g2n")),
                              (+1, ("xrab", "xrlb", "xrbb"), ("adjp", "hp", "g2p"))):
        near = sign * vrep_x
        for name, net in zip(names, nets):
            far = resistor(name, "rhigh", near, sign, chain_y)
            joints[net] = far
            near = snap(far + sign * 0.6)
            if net != nets[-1]:
                chip.hwire("Metal1", chain_y, far, near, width=0.4)
    chip.hwire("Metal1", chain_y, -vrep_x, vrep_x, width=0.3)
    heads = {"g2n": joints["g2n"], "g2p": joints["g2p"]}

    # second stage, the replica and the second bleeders' reference between its halves
    m2a, m2b = mos("xm2a"), mos("xm2b")
    nr2, rn, rr, rt = bias("xnr2"), bias("xrn"), mos("xrr", diode=True), bias("xrt", diode=True)
    pr2 = mos("xpr2", "sg13_lv_pmos")
    rd, rs = bias("xrd", "sg13_lv_pmos", diode=True), bias("xrs", "sg13_lv_pmos")

    # vbp2, vbpr and vrep rise in columns through both rows, each on a drain strip in both
    lower_units, upper_units = [nr2, rn, rr], [pr2, rd, rs]
    offsets = [(drain_strips(nr2)[-1], drain_strips(pr2)[-1]), (drain_strips(rn)[-1], drain_strips(rd)[0]),
               (drain_strips(rr)[0], drain_strips(rs)[0])]
    columns = [vrep_x]
    for index in (1, 0):
        need = max(lower_units[index].width - offsets[index][0] + GAP + offsets[index + 1][0],
                   upper_units[index].width - offsets[index][1] + GAP + offsets[index + 1][1])
        columns.insert(0, snap(columns[0] - need))
    lower_xs = [snap(c - o[0]) for c, o in zip(columns, offsets)]
    upper_xs = [snap(c - o[1]) for c, o in zip(columns, offsets)]
    rt_x = snap(lower_xs[2] + rr.width + GAP)

    # the second pair's gates tapped right over the chain heads
    m2a_x = snap(heads["g2n"] - (m2a.gate.right - 0.15))
    m2b_x = snap(heads["g2p"] - m2b.width + m2b.gate.right - 0.15)
    if m2a_x + m2a.width + GAP > lower_xs[0] or rt_x + rt.width + GAP > m2b_x:
        raise SystemExit("layout/tia.py: the replica does not fit between the second pair's halves")
    second = Row(chip, snap(chain_y + 0.6), +1,
                 [["outp", "vbp2", "vbpr", "vrep", "outn"], ["t2"], ["rt"], ["vss"]], [["g2n", "vbn", "g2p"]],
                 [(m2a, m2a_x, False, {"g": "g2n", "d": "outp", "s": "t2"}, "xm2a"),
                  (nr2, lower_xs[0], False, {"g": "vbn", "d": "vbp2", "s": "vss"}, "xnr2"),
                  (rn, lower_xs[1], False, {"g": "vbn", "d": "vbpr", "s": "vss"}, "xrn"),
                  (rr, lower_xs[2], False, {"g": "vrep", "d": "vrep", "s": "rt"}, "xrr"),
                  (rt, rt_x, False, {"g": "rt", "d": "rt", "s": "vss"}, "xrt"),
                  (m2b, m2b_x, True, {"g": "g2p", "d": "outn", "s": "t2"}, "xm2b")])
    # LU.b wants every part of N+ active within 20 um of a tie. The tie is centred on the axis and reaches
    # to 19 um along the row from the second pair's outer ends, which allows up to 6 um from the row up to
    # the tie; it stays short of the pair. The outputs cross to the capacitors just above it, so it
    # is drawn 0.5 um long, which keeps its Metal1 0.5 um from their wires.
    half = snap(max(-lower_xs[0], rt_x + rt.width, -m2a_x - 19.0, m2b_x + m2b.width - 19.0))
    substrate_tie(second, -half, half, length=0.5)

    # neutralisation capacitors over the second pair, top plate on the pair's own gate
    def capacitor(name, sign, edge, centre):
        sizes = size(name, "cap_cmim")
        w, l = sizes["w"], sizes["l"]
        x = edge if sign > 0 else edge - w
        chip.place(chip.pcell("cmim", w=text(w), l=text(l)), db.DTrans(x, centre - l / 2))
        return x, w, l

    def top_plate(x, w, l, centre, via_x):
        # a TopMetal1 bar at its minimum width, from the via over the cell's own top plate; on a cell
        # under 2.6 um it covers the whole cell, whose own TopMetal1 is then narrower than TM1.a allows
        inset = 0.47 if w >= 2.6 else 0.0
        chip.box("TopMetal1", min(via_x - 0.82, x + inset), centre - 0.82, max(via_x + 0.82, x + w - inset), centre + 0.82)

    stage_centre = snap(second.edge - max(unit.height for unit in (m2a, nr2, rn, rr, rt)) / 2)
    neutral = {}
    for sign, name, gate in ((-1, "xn2a", "g2n"), (+1, "xn2b", "g2p")):
        x, w, l = capacitor(name, sign, heads[gate] + sign * 1.3, stage_centre)
        top_plate(x, w, l, stage_centre, heads[gate])
        neutral[gate] = (snap(x + w / 2), snap(stage_centre + l / 2 + 0.3))

    # The bottom plates go to the opposite outputs, outp in Metal5 and outn in Metal4, and the two
    # cross once at the axis, over the second stage's tracks.
    low, high = snap(second.ceiling + 0.9), snap(second.ceiling + 2.1)
    axis = 0.6
    riser = {"outp": snap(m2a_x - 0.6), "outn": snap(m2b_x + m2b.width + 0.6)}
    for net, metal, sign, plate_x in (("outp", "Metal5", -1, neutral["g2p"][0]), ("outn", "Metal4", +1, neutral["g2n"][0])):
        x = riser[net]
        chip.vertical(net, x, [(second.tap(net, x), "Metal2"), (low, metal)])
        chip.hwire(metal, low, x, sign * axis)
        chip.vwire(metal, sign * axis, low, high)
        chip.hwire(metal, high, sign * axis, plate_x)
        target = neutral["g2p" if net == "outp" else "g2n"][1]
        chip.vwire(metal, plate_x, target, high)
        if metal == "Metal4":
            chip.via(plate_x, target, "Metal4", "Metal5")

    # second bleeders at the outputs, with the bleeders' and the replica's pmos in the middle
    b2a, b2b = mos("xb2a", "sg13_lv_pmos"), mos("xb2b", "sg13_lv_pmos")
    b2a_x, b2b_x = snap(outputs["outp"] + 0.6), snap(outputs["outn"] - 0.6 - b2b.width)
    bleed2 = Row(chip, snap(high + 0.6), +1, [["outp", "vbp2", "vbpr", "vrep", "outn"], ["vdd"]], [["vbp2"], ["vbpr"]],
                 [(b2a, b2a_x, False, {"g": "vbp2", "d": "outp", "s": "vdd"}, "xb2a"),
                  (pr2, upper_xs[0], False, {"g": "vbp2", "d": "vbp2", "s": "vdd"}, "xpr2"),
                  (rd, upper_xs[1], False, {"g": "vbpr", "d": "vbpr", "s": "vdd"}, "xrd"),
                  (rs, upper_xs[2], False, {"g": "vbpr", "d": "vrep", "s": "vdd"}, "xrs"),
                  (b2b, b2b_x, True, {"g": "vbp2", "d": "outn", "s": "vdd"}, "xb2b")])
    well_rows.append((bleed2, b2a_x, b2b_x + b2b.width))

    for row, left, right in well_rows:
        chip.box("NWell", left - 0.61, row.gates[0][0] - 0.5, right + 0.61, row.track("vdd") + 0.8)
        tie = chip.pcell("ntap1", w=text(right - left), l="1u")
        chip.place(tie, db.DTrans(left, row.track("vdd") - 0.25))

    # second loads, heads on the output verticals, running in towards the middle
    load2_width = max(size(name, "rsil")["w"] for name in ("xr2a", "xr2b"))
    load2_y = snap(bleed2.ceiling + 1.2 + load2_width / 2)
    load2_ends = [resistor("xr2a", "rsil", outputs["outp"], +1, load2_y),
                  resistor("xr2b", "rsil", outputs["outn"], -1, load2_y)]
    vdd_y = snap(load2_y + load2_width / 2 + 1.4)

    # sources of the pair joined over the dummies
    for sign in (-1, +1):
        edge = pair_left if sign < 0 else pair_right
        dummy_x = snap(edge - sign * dummy_width / 2)
        points = [(lower.tap("t1", dummy_x), "Metal2"), (upper.tap("t1", dummy_x), "Metal2")]
        if sign < 0:
            points += [(row.tap("t1", dummy_x), "Metal2") for row in tails if "t1" in row.sd[0][1]]
        chip.vertical("t1", dummy_x, points)
    chip.name("t1", "Metal2", pair_left + dummy_width / 2, upper.track("t1"))

    # inputs: each row's track meets the other row's joined strap at the feedback head
    for net, track_row, strap_row in (("inp", lower, upper), ("inn", upper, lower)):
        x, y = strips[net]
        chip.vertical(net, x, [(track_row.tap(net, x, gate=True), "Metal2"), (y, "Metal1"),
                               (strap_row.strap(net), "Metal1")])

    # pair capacitors over the band beside the input heads: the top plate sits on the head, and the
    # drain plate drops onto the drain vertical just past the band
    drops = {}
    for sign, name, gate, drain in ((+1, "xn1a", "inp", "d1p"), (-1, "xn1b", "inn", "d1n")):
        head_x = strips[gate][0]
        x, w, l = capacitor(name, sign, head_x + sign * 1.3, band)
        chip.via(head_x, band, "Metal3", "TopMetal1")
        top_plate(x, w, l, band, head_x)
        drops[drain] = snap(band + l / 2 + 1.2)
        chip.box("Metal5", drain_x[drain] - 0.25, band, drain_x[drain] + 0.25, drops[drain] + 0.2)

    # drains: one vertical each from the lower pair row, past the bleeder and the load, to the plate
    for drain in ("d1n", "d1p"):
        x = drain_x[drain]
        if not -channel - coupling["w"] + 0.3 < x < -channel + 0.3 and not channel - 0.3 < x < cap_outer - 0.9:
            raise SystemExit(f"layout/tia.py: {drain} at x={x} misses its coupling capacitor")
        chip.vertical(drain, x, [(lower.tap(drain, x), "Metal2"), (upper.tap(drain, x), "Metal2"),
                                 (drops[drain], "Metal5"), (bleed1.tap(drain, x), "Metal2"),
                                 (load1_y, "Metal1"), plate(x, cap_bottom, -1, drain_plate)])

        # named but not a port, so benches can probe the first stage in the extracted core
        chip.name(drain, "Metal2", x, bleed1.track(drain))

    # gates: plate, head of the chain, second pair, neutralisation capacitor
    for gate in ("g2n", "g2p"):
        x = heads[gate]
        chip.vertical(gate, x, [plate(x, cap_top, +1, "top" if drain_plate == "bottom" else "bottom"),
                                (chain_y, "Metal1"), (second.tap(gate, x, gate=True), "Metal2"),
                                (stage_centre, "TopMetal1")])
        chip.name(gate, "Metal2", x, second.track(gate, gate=True))

    # outputs: feedback end, out past the coupling capacitors if need be, then second stage, bleeder, load
    for net in ("outp", "outn"):
        x, y = strips[net]
        column_x = outputs[net]
        if column_x != x:
            chip.via(x, y, "Metal1", "Metal2")
            chip.hwire("Metal2", y, x, column_x)
        chip.vertical(net, column_x, [(y, "Metal1" if column_x == x else "Metal2"), (second.tap(net, column_x), "Metal2"),
                                      (bleed2.tap(net, column_x), "Metal2"), (load2_y, "Metal1")])

    # replica and bleeder references
    x_vbp2, x_vbpr, x_vrep = columns
    chip.vertical("vbp2", x_vbp2, [(second.tap("vbp2", x_vbp2), "Metal2"), (bleed2.tap("vbp2", x_vbp2, gate=True), "Metal2"),
                                   (bleed2.tap("vbp2", x_vbp2), "Metal2")])
    chip.vertical("vbpr", x_vbpr, [(second.tap("vbpr", x_vbpr), "Metal2"), (bleed2.tap("vbpr", x_vbpr, gate=True), "Metal2"),
                                   (bleed2.tap("vbpr", x_vbpr), "Metal2")])
    chip.vertical("vrep", x_vrep, [(chain_y, "Metal1"), (second.tap("vrep", x_vrep), "Metal2"),
                                   (bleed2.tap("vrep", x_vrep), "Metal2")])
    chip.name("vrep", "Metal2", x_vrep, second.track("vrep"))
    x = snap(-pair_gap / 2)
    chip.vertical("vbp1", x, [(reference.tap("vbp1", x), "Metal2"), (bleed1.tap("vbp1", x, gate=True), "Metal2"),
                              (bleed1.tap("vbp1", x), "Metal2")])

    # supplies and bias: vss and t2 rise outside the coupling capacitors, vbn up the channel between them
    chip.vertical("vss", -column, [(row.tap("vss", -column), "Metal2") for row in tails] +
                  [(reference.tap("vss", -column), "Metal2"), (second.tap("vss", -column), "Metal2")])
    chip.vertical("t2", column, [(row.tap("t2", column), "Metal2") for row in tails if "t2" in row.sd[0][1]] +
                  [(second.tap("t2", column), "Metal2")])
    chip.name("t2", "Metal2", column, second.track("t2"))
    chip.vertical("vbn", 0.0, [(row.tap("vbn", 0.0, gate=True), "Metal2") for row in tails] +
                  [(reference.tap("vbn", 0.0, gate=True), "Metal2"), (second.tap("vbn", 0.0, gate=True), "Metal2")],
                  layer="Metal4")

    for x in load1_ends.values():
        chip.vertical("vdd", x, [(load1_y, "Metal1"), (bleed1.tap("vdd", x), "Metal2")])
    chip.hwire("Metal2", vdd_y, min(-column - 1.2, *load2_ends), max(load2_ends))
    for x in load2_ends:
        chip.vertical("vdd", x, [(load2_y, "Metal1"), (vdd_y, "Metal2")])
    chip.vertical("vdd", -column - 1.2, [(bleed1.tap("vdd", -column - 1.2), "Metal2"),
                                         (bleed2.tap("vdd", -column - 1.2), "Metal2"), (vdd_y, "Metal2")])

    # ports
    for net in ("adjn", "adjp"):
        x = joints[net]
        chip.via(x, chain_y, "Metal1", "Metal2")
        chip.box("Metal2", x - 0.2, chain_y - 0.2, x + 0.2, chain_y + 0.2)
        chip.label(net, "Metal2", x, chain_y)
    chip.label("vss", "Metal2", -column, tails[0].track("vss"))
    chip.label("vdd", "Metal2", 0.0, vdd_y)
    chip.label("vbn", "Metal2", 0.0, tails[0].track("vbn", gate=True))
    chip.label("inp", "Metal2", strips["inp"][0], lower.track("inp", gate=True))
    chip.label("inn", "Metal2", strips["inn"][0], upper.track("inn", gate=True))
    chip.label("outp", "Metal2", outputs["outp"], second.track("outp"))
    chip.label("outn", "Metal2", outputs["outn"], second.track("outn"))
    return chip


def main():
    schematic = Schematic(os.path.abspath(sys.argv[1]) if len(sys.argv) > 1 else SCHEMATIC)
    output = os.path.abspath(sys.argv[2]) if len(sys.argv) > 2 else OUTPUT
    chip = build(schematic)
    for row in chip.rows:
        row.draw()
    os.makedirs(os.path.dirname(output), exist_ok=True)
    chip.layout.write(output)
    print(f"wrote {os.path.relpath(output, ROOT)}")


if __name__ == "__main__":
    main()

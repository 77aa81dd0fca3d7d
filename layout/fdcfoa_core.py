"""Draw fdcfoa_core from the block netlists with the kit's pcells, and write its LVS schematic.

Needs a Python with the klayout module (make layout uses $PYTHON_EXE). Every device is drawn with
its schematic sizes, so a netlist change needs at most an edit of the ROWS and GROUPS tables.
"""

import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402

sys.modules.setdefault("pya", db)
import sg13g2_pycell_lib  # noqa: E402,F401

CELL = "fdcfoa_core"
FILES = ["bias", "cmfb", "fdb_in", "fdb_out", "xzmirror", "uvlo", CELL]
GDS = ROOT / "build/gds" / f"{CELL}.gds"
SCHEMATIC = ROOT / "build/lvs" / f"{CELL}.sp"
GUESSES = ROOT / "build/benches/corestb_nodeset.inc"
JUNCTION_GUESSES = ROOT / "build/benches/junction_nodeset.inc"
JUNCTIONS = {}     # junction net: (end a, end b, share of the way from a)
SUPPLIES = ("vdd", "vss")

# rows from the top edge down: name, kind, blocks whose other devices of that kind go there
ROWS = [
    ("edge", "cap", [""]),
    ("mirror_int", "cap", []),
    ("mirror_r", "res", ["xmirror", "xcmz"]),
    ("mirror_c", "cap", ["xmirror", "xcmz"]),
    ("mirror_p", "pmos", ["xmirror", "xcmz"]),
    ("mirror_n", "nmos", ["xmirror", "xcmz"]),
    ("out_pairs_a", "nmos", []),
    ("out_pairs_b", "nmos", []),
    ("out_r", "res", ["xfdb2", "xcmo"]),
    ("out_tails", "nmos", []),
    ("out_n", "nmos", ["xfdb2", "xcmo"]),
    ("out_c", "cap", ["xfdb2", "xcmo"]),
    ("out_p", "pmos", ["xfdb2", "xcmo"]),
    ("out_int", "cap", []),
    ("in_int", "cap", []),
    ("in_load_r", "res", []),
    ("in_p", "pmos", ["xfdb1", "xcmx"]),
    ("in_c", "cap", ["xfdb1", "xcmx"]),
    ("in_n", "nmos", ["xfdb1", "xcmx"]),
    ("in_tails", "nmos", []),
    ("in_pairs_a", "nmos", []),
    ("in_pairs_b", "nmos", []),
    ("in_r", "res", ["xfdb1", "xcmx"]),
    ("bias_p", "pmos", ["xbias", "xuvlo"]),
    ("bias_n", "nmos", ["xbias", "xuvlo"]),
    ("bias_r", "res", ["xbias"]),
    ("threshold_r", "res", ["xuvlo"]),
    ("threshold_q", "hbt", ["xuvlo"]),
]


def pairs(block):
    return lambda d, _: d.block == block and d.mos and d.local["g"] in ("ip", "in", "op", "on")


def degeneration(block):
    def select(d, devices):
        sources = {p.pins["s"] for p in devices if pairs(block)(p, devices)}
        return d.block == block and d.kind == "res" and bool(sources & {d.pins["a"], d.pins["b"]})
    return select


def tails(block):
    """The nmos below each pair: sinks and their cascodes, down from the pair sources and the degeneration."""
    found = {}

    def select(d, devices):
        if id(devices) not in found:
            chain = [m for m in devices if m.block == block and m.kind == "nmos" and not pairs(block)(m, devices)]
            nets = {p.pins["s"] for p in devices if pairs(block)(p, devices)}
            nets |= {r.pins[t] for r in devices if degeneration(block)(r, devices) for t in ("a", "b")}
            while more := {m.pins["s"] for m in chain if m.pins["d"] in nets} - nets - {"vss"}:
                nets |= more
            found[id(devices)] = {m.path for m in chain if m.pins["d"] in nets}
        return d.path in found[id(devices)]
    return select


def followers(block):
    return lambda d, _: d.block == block and d.kind == "pmos" and d.local["g"] in ("sp", "sn", "vcm")


def loads(block):
    return lambda d, devices: (d.block == block and d.kind == "pmos" and d.local["d"] not in ("op", "on")
                               and partner(d, devices) is not None)


def outputs(block, mirror):
    return lambda d, _: d.mos and ((d.block == block and d.local["d"] in ("op", "on"))
                                   or (d.block == mirror and d.local["g"] in ("gpp", "gnp", "gpn", "gnn")))


def comparator(block):
    return lambda d, devices: d.block == block and d.mos and any(
        o is not d and o.block == block and o.kind == d.kind and o.local["g"] == d.local["g"] for o in devices)


def integrator(block):
    return lambda d, _: d.block == block and d.kind == "cap" and d.local["bottom"] == "vss"


# matching groups, placed first in their rows: name, rows (by kind), arrangement, dummies, selector
GROUPS = [
    ("edge caps", {"cap": ["edge"]}, "paired", False,
     lambda d, _: d.kind == "cap" and (d.block == "" or d.block == "xbias")),
    ("x loop integrator", {"cap": ["in_int"]}, "paired", False, integrator("xcmx")),
    ("input decoupling", {"cap": ["in_int"]}, "paired", False,
     lambda d, _: d.block == "xfdb1" and d.kind == "cap" and d.params["w"] * d.params["l"] > MIM_AREA),
    ("z loop integrator", {"cap": ["mirror_int"]}, "paired", False, integrator("xcmz")),
    ("o loop integrator", {"cap": ["out_int"]}, "paired", False, integrator("xcmo")),
    ("input pairs", {"nmos": ["in_pairs_a", "in_pairs_b"]}, "centroid", True, pairs("xfdb1")),
    ("input degeneration", {"res": ["in_r"]}, "mirrored", False, degeneration("xfdb1")),
    ("input tails", {"nmos": ["in_tails"]}, "mirrored", False, tails("xfdb1")),
    ("input loads", {"pmos": ["in_p"]}, "paired", True, loads("xfdb1")),
    ("input load resistors", {"res": ["in_load_r"]}, "paired", False,
     lambda d, _: d.block == "xfdb1" and d.kind == "res" and "vdd" in (d.pins["a"], d.pins["b"])),
    ("outputs and z replicas", {"pmos": ["in_p"], "nmos": ["in_n"]}, "by gate", False, outputs("xfdb1", "xmirror")),
    ("output pairs", {"nmos": ["out_pairs_a", "out_pairs_b"]}, "centroid", True, pairs("xfdb2")),
    ("output degeneration", {"res": ["out_r"]}, "mirrored", False, degeneration("xfdb2")),
    ("output tails", {"nmos": ["out_tails"]}, "mirrored", False, tails("xfdb2")),
    ("output loads", {"pmos": ["out_p"]}, "paired", True, loads("xfdb2")),
    ("x loop followers", {"pmos": ["in_p"]}, "centred", False, followers("xcmx")),
    ("z loop followers", {"pmos": ["mirror_p"]}, "centred", False, followers("xcmz")),
    ("o loop followers", {"pmos": ["out_p"]}, "centred", False, followers("xcmo")),
    ("threshold pair", {"hbt": ["threshold_q"]}, "interleaved", False, lambda d, _: d.kind == "hbt"),
    ("threshold resistors", {"res": ["threshold_r"]}, "interleaved", False,
     lambda d, _: d.block == "xuvlo" and d.kind == "res"),
    ("threshold comparator", {"nmos": ["bias_n"], "pmos": ["bias_p"]}, "by gate", False, comparator("xuvlo")),
]

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
          "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "psd": (14, 0), "tgo": (44, 0)}
LABELS = {"m1": (8, 25), "m3": (30, 25), "m4": (50, 25)}
KINDS = {"sg13_hv_nmos": ("nmos", "d g s b"), "sg13_hv_pmos": ("pmos", "d g s b"),
         "rppd": ("res", "a b body"), "cap_cmim": ("cap", "top bottom"),
         "npn13G2": ("hbt", "collector base emitter substrate")}
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV", "res": "rppd", "cap": "cmim", "hbt": "npn13G2"}

STRIPE = 50.0      # longest rppd stripe; longer resistors are folded, or cut in series
SHARE = 100.0      # length of an rppd unit in an interleaved group
WIDEST = 20.0      # widest mos finger, since every finger is one extracted device
MIM_AREA = 5625.0  # largest cap_cmim (MIM.g); larger ones are drawn as equal units in parallel
GRID = 0.005
STRIPE_SPACE = 0.18
# The rppd model counts each bend as 2/1.85 (w + 0.006 um) + ps of length, while LVS reads the
# centre line (2 w + ps a bend). Folds are drawn to simulate exactly the schematic's resistance, and
# only while the longer centre line stays within LVS_SHARE of it.
BEND_MODEL = 2 / 1.85
LVS_SHARE = 0.008
PITCH = 1.6        # metal3 tracks and metal4 spines, apart to cut coupling
TAP = {"nmos": 0.8, "pmos": 1.0}
GATE = 0.45        # gate line left of the active
CLEAR = 1.2        # taps to devices
WELL = 0.7         # nwell around its ties
MIN_CHANNEL = 4.5  # keeps wells and buried layers of neighbouring rows apart


@dataclass
class Device:
    path: str
    block: str
    kind: str
    pins: dict
    local: dict
    params: dict

    @property
    def mos(self):
        return self.kind in ("nmos", "pmos")

    @property
    def body(self):
        return self.pins.get("b", "vss")


@dataclass
class Unit:
    kind: str
    params: dict
    nets: dict
    body: str = "vss"
    owner: object = None
    flip: bool = False
    x: float = 0.0
    cell: object = None


@dataclass
class Row:
    name: str
    kind: str
    items: list = field(default_factory=list)
    y: float = 0.0
    height: float = 0.0
    pins: list = field(default_factory=list)


def value(text):
    number = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text.lower())
    scale = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}[number[2][:1]]
    return float(number[1]) * scale


def read_netlists():
    subckts = {}
    for name in FILES:
        lines = []
        for raw in (ROOT / "netlist" / f"{name}.sp").read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        body = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                body = subckts[words[1]] = ([w for w in words[2:] if "=" not in w], [])
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None:
                body[1].append(words)
    return subckts


def flatten(subckts):
    devices = []

    def walk(elements, prefix, block, nets):
        for words in elements:
            name, params = words[0], dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            *nodes, model = [w for w in words[1:] if "=" not in w]
            if name[0].lower() == "c":
                continue
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model in subckts:
                walk(subckts[model][1], prefix + name + ".", block or name, dict(zip(subckts[model][0], mapped)))
            elif model in KINDS:
                kind, order = KINDS[model]
                if "m" in params:
                    sys.exit(f"{prefix}{name}: m= is not drawn")
                devices.append(Device(prefix + name, block, kind, dict(zip(order.split(), mapped)),
                                      dict(zip(order.split(), nodes)),
                                      {k: int(v) if k in ("ng", "nx") else value(v) for k, v in params.items()}))
            else:
                sys.exit(f"{prefix}{name}: {model} is not a kit device")

    ports = subckts[CELL][0]
    walk(subckts[CELL][1], "", "", {p: p for p in ports})
    return ports, devices


def partner(device, devices):
    """The device whose name differs from this one's only in one p for n, as xinput_p and xinput_n."""
    words = device.path.split("_")
    for other in devices:
        theirs = other.path.split("_")
        if other is device or len(theirs) != len(words) or other.kind != device.kind:
            continue
        differ = [(a, b) for a, b in zip(words, theirs) if a != b]
        if len(differ) == 1 and differ[0][0][:-1] == differ[0][1][:-1] and {differ[0][0][-1], differ[0][1][-1]} == {"p", "n"}:
            return other
    return None


# units: the pieces that are drawn, one pcell each

def fingers(device, count):
    """Fingers drawn: the schematic's ng, shared out over as many units as matching needs.

    Draw every finger at the schematic's width, never fewer and wider ones. The model scales with
    the finger's width, so a mirror keeps its ratio only at its reference's width: at ff and -40 C
    the 18.7 um fingers once drawn for fdb_in's tail sinks carried 10 % less than 28 times their
    8 um reference.
    """
    ng = device.params.get("ng", 1)
    if device.params["w"] / ng > WIDEST + 1e-9:
        sys.exit(f"{device.path}: fingers over {WIDEST} um, raise ng")
    return min(count, ng), ng


def folding(length, width, count):
    """(pieces, stripes per piece) of each of count equal units of an rppd: the fewest pieces whose bends LVS allows."""
    excess = 2 * width - BEND_MODEL * (width + 0.006)
    each = length / count
    for pieces in range(1, math.ceil(each / STRIPE) + 1):
        stripes = math.ceil(each / pieces / STRIPE)
        if count * pieces * (stripes - 1) * excess <= LVS_SHARE * length:
            return pieces, stripes
    return math.ceil(each / STRIPE), 1


def junction(device, k):
    """The net between pieces k and k + 1 of a resistor cut in series, labelled so that it keeps its name."""
    return f"{device.path.replace('.', '_')}_{k}"


def split(device, count):
    """count units of a device: fingers shared out, or an rppd cut in series, each piece folded where it may be."""
    p = device.params
    if device.mos:
        units, drawn = fingers(device, count)
        shares = [drawn // units + (k < drawn % units) for k in range(units)]
        finger = round(p["w"] / drawn / GRID) * GRID
        return [Unit(device.kind, {"w": finger * share, "l": p["l"], "ng": share},
                     {"g": device.pins["g"], "s": device.pins["s"], "d": device.pins["d"]}, device.body, device)
                for share in shares]
    if device.kind == "hbt":
        return [Unit("hbt", {"Nx": p.get("nx", 1)}, {t: device.pins[t] for t in ("collector", "base", "emitter")},
                     owner=device)]
    if device.kind == "cap":
        units = math.ceil(p["w"] * p["l"] / MIM_AREA - 1e-9)
        size = {"w": p["w"], "l": round(p["l"] / units / GRID) * GRID}
        return [Unit("cap", size, {"top": device.pins["top"], "bottom": device.pins["bottom"]}, owner=device)
                for _ in range(units)]

    # a short rppd is cut along its width instead, so the pieces add no contact resistance
    narrow = p["w"] / count
    if count > 1 and p["l"] <= STRIPE and narrow >= 1.0 and abs(narrow / GRID - round(narrow / GRID)) < 1e-6:
        return [Unit("res", {"w": narrow, "l": p["l"], "b": 0}, {"first": device.pins["a"], "last": device.pins["b"]},
                     owner=device) for _ in range(count)]
    per_unit, stripes = folding(p["l"], p["w"], count)
    pieces = count * per_unit
    stripe = (p["l"] / pieces - (stripes - 1) * (BEND_MODEL * (p["w"] + 0.006) + STRIPE_SPACE)) / stripes
    params = {"w": p["w"], "l": round(stripe / 0.005) * 0.005, "b": stripes - 1}
    nodes = [device.pins["a"]] + [junction(device, k) for k in range(1, pieces)] + [device.pins["b"]]
    JUNCTIONS.update({junction(device, k): (device.pins["a"], device.pins["b"], k / pieces) for k in range(1, pieces)})

    # an odd number of stripes ends at the top, so every second piece is drawn upside down to meet its neighbour
    return [Unit("res", params, {"first": nodes[k], "last": nodes[k + 1]}, owner=device,
                 flip=stripes % 2 == 1 and k % 2 == 1) for k in range(pieces)]


def dummy(unit):
    return Unit(unit.kind, {"w": unit.params["w"] / unit.params["ng"], "l": unit.params["l"], "ng": 1},
                {t: unit.body for t in ("g", "s", "d")}, unit.body)


def arrange(devices, arrangement, rows, dummies):
    """Units of a matching group, row by row."""
    if arrangement == "centroid":
        members = sorted(devices, key=lambda d: d.local["g"])
        ng = members[0].params.get("ng", 1)
        count = 4 if ng % 4 == 0 else 2 if ng % 2 == 0 else 1
        units = {d.path: split(d, count) for d in members}
        first = [units[d.path][0] for d in members]
        if count == 4:
            result = {rows[0]: first + [units[d.path][1] for d in reversed(members)],
                      rows[1]: [units[d.path][2] for d in reversed(members)] + [units[d.path][3] for d in members]}
        elif count == 2:
            result = {rows[0]: first, rows[1]: [units[d.path][1] for d in reversed(members)]}
        else:
            result = {rows[0]: first, rows[1]: []}
    elif arrangement == "mirrored":
        # devices on one gate (all resistors together) as A B C C B A
        sets = {}
        for d in devices:
            sets.setdefault(d.local["g"] if d.mos else "", []).append(d)
        order = []
        for members in sets.values():
            units = [split(d, 2) for d in members]
            for k in range(max(map(len, units))):
                order += [u[k] for u in (units if k % 2 == 0 else units[::-1]) if k < len(u)]
        result = {rows[0]: order}
    elif arrangement == "centred":
        # partners on either side of the others
        outer = [d for d in devices if partner(d, devices) is not None]
        inner = [d for d in devices if d not in outer]
        order = outer[:1] + inner + outer[1:]
        result = {rows[0]: [u for d in order for u in split(d, 1)]}
    else:
        order, done = [], set()
        for d in devices:
            if d.path in done:
                continue
            mate = partner(d, devices) if arrangement != "by gate" else None
            done.add(d.path)
            if mate is not None and mate.path not in done and (not d.mos or d.body == mate.body):
                done.add(mate.path)
                a, b = split(d, 2), split(mate, 2)
                for k in range(max(len(a), len(b))):
                    pair = [a[k] if k < len(a) else None, b[k] if k < len(b) else None]
                    order += [u for u in (pair if k % 2 == 0 else pair[::-1]) if u is not None]
            else:
                shared = arrangement == "interleaved" and d.kind == "res"
                order += split(d, max(1, round(d.params["l"] / SHARE)) if shared else 1)
        if arrangement == "by gate":
            order.sort(key=lambda u: u.nets["g"])
        if arrangement == "interleaved":
            pools = [[u for u in order if u.owner is d] for d in devices]
            order = [pool[k] for k in range(max(map(len, pools))) for pool in pools if k < len(pool)]
        result = {rows[0]: order}
    if dummies:
        for units in result.values():
            if units:
                units[:0] = [dummy(units[0])]
                units.append(dummy(units[-1]))
    return result


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.top = self.target = self.layout.create_cell(CELL)
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}
        self.labels = {}

    def label(self, layer, net, x, y):
        """A net's name, kept apart for a row until the row has its place in the top cell."""
        self.labels.setdefault(self.target.cell_index(), []).append((layer, net, x, y))

    def place_labels(self, cell, dx, dy):
        for layer, net, x, y in self.labels.pop(cell.cell_index(), []):
            self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(net, db.DTrans(x + dx, y + dy)))

    def box(self, layer, x0, y0, x1, y1):
        self.target.shapes(self.layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, lower, x, y):
        """One via between two metals, each with a pad of 0.3 um."""
        self.square(lower, x, y, 0.15)
        self.square({"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}[lower], x, y, 0.095)
        self.square({"m1": "m2", "m2": "m3", "m3": "m4", "m4": "m5"}[lower], x, y, 0.15)

    def pcell(self, kind, params):
        text = {k: (v if k == "Nx" else str(v) if k in ("ng", "b") else f"{v:.4f}".rstrip("0").rstrip(".") + "u")
                for k, v in params.items()}
        key = (kind, tuple(sorted(text.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(PCELLS.get(kind, kind), "SG13_dev", text)
            if cell is None:
                sys.exit(f"the kit's {kind} pcell refused {text}")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, flip=False):
        turn = db.DTrans.M0 if flip else db.DTrans.R0
        self.target.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, x, y)))

    def boxes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return sorted((b.left * 1e-3, b.bottom * 1e-3, b.right * 1e-3, b.top * 1e-3) for b in (p.bbox() for p in region.each()))


def measure(drawing, unit):
    """Make the unit's pcell and return the width that the unit takes in its row."""
    unit.cell = drawing.pcell(unit.kind, unit.params)
    if unit.kind in ("nmos", "pmos"):
        active = drawing.boxes(unit.cell, "activ")
        unit.active = (min(b[0] for b in active), min(b[1] for b in active), max(b[2] for b in active), max(b[3] for b in active))
        x0, y0, x1, y1 = unit.active
        unit.strips = [(b[0] + b[2]) / 2 for b in drawing.boxes(unit.cell, "m1") if b[1] <= y0 + 0.01 and b[3] >= y1 - 0.01]
        unit.gates = [(b[0], b[2]) for b in drawing.boxes(unit.cell, "gatpoly")]
        unit.height = y1 - y0
        return GATE + 0.35 + (x1 - x0) + 0.4
    if unit.kind == "hbt":
        box = unit.cell.dbbox()
        unit.box, unit.height = (box.left, box.bottom), box.height()
        return box.width() + 1.0
    if unit.kind == "res":
        unit.height = length = unit.params["l"]
        unit.span = unit.params["w"] + unit.params["b"] * (unit.params["w"] + STRIPE_SPACE)
        contacts = sorted(((b[0] + b[2]) / 2, (b[1] + b[3]) / 2) for b in drawing.boxes(unit.cell, "m1"))
        unit.ends = {}
        for end, (cx, cy) in zip(("first", "last"), contacts):
            cy = length - cy if unit.flip else cy
            unit.ends[end] = (cx, cy, "top" if cy > length / 2 else "bottom")
        return unit.span + 1.7
    unit.height = unit.params["l"]
    return max(unit.params["w"], 4.0) + 1.2 + 3.0


def draw_mos(drawing, unit, x, y):
    """Fingers joined below by poly, sources above on metal1, drains across on metal2; one metal2 line per net."""
    x0, y0, x1, y1 = unit.active
    ox, oy = x + GATE + 0.35, y
    drawing.place(unit.cell, ox - x0, oy - y0)
    height, pins = unit.height, []
    gates = [(ox + a - x0, ox + b - x0) for a, b in unit.gates]
    strips = [ox + s - x0 for s in unit.strips]

    # gate
    gx = ox - GATE
    for left, right in gates:
        drawing.box("gatpoly", left, oy - 0.42, right, oy - 0.1)
    drawing.box("gatpoly", gx - 0.15, oy - 0.72, gates[-1][1], oy - 0.42)
    drawing.square("cont", gx, oy - 0.57, 0.08)
    drawing.via("m1", gx, oy - 0.57)
    pins.append((unit.nets["g"], gx, oy - 0.72))

    # sources
    sources, drains = strips[0::2], strips[1::2]
    for s in sources:
        drawing.box("m1", s - 0.08, oy + height - 0.1, s + 0.08, oy + height + 0.42)
    drawing.box("m1", sources[0] - 0.15, oy + height + 0.42, max(sources[-1] + 0.08, sources[0] + 0.15), oy + height + 0.72)
    drawing.via("m1", sources[0], oy + height + 0.57)
    pins.append((unit.nets["s"], sources[0], oy + height + 0.42))

    # drains
    middle = oy + round(height / 2 / GRID) * GRID
    for d in drains:
        drawing.via("m1", d, middle)
    drawing.box("m2", drains[0] - 0.15, middle - 0.15, drains[-1] + 0.15, middle + 0.15)
    pins.append((unit.nets["d"], drains[0], middle - 0.15))
    return pins


def draw_hbt(drawing, unit, x, y):
    """Base out to the left on metal1, collector up by a metal1 tab at its right end, emitter straight up on metal2."""
    ox, oy = x - unit.box[0], y - unit.box[1]
    drawing.place(unit.cell, ox, oy)
    strips = drawing.boxes(unit.cell, "m1")
    base, collector = min(strips, key=lambda b: b[1]), max(strips, key=lambda b: b[3])
    emitter = drawing.boxes(unit.cell, "m2")[0]

    bx, by = ox + base[0] - 0.9, oy + (base[1] + base[3]) / 2
    drawing.box("m1", bx - 0.15, oy + base[1], ox + base[0] + 0.1, oy + base[3])
    drawing.via("m1", bx, by)
    cx, cy = ox + collector[2] - 0.15, oy + collector[3] + 0.6
    drawing.box("m1", cx - 0.15, oy + collector[1], cx + 0.15, cy)
    drawing.via("m1", cx, cy)
    return [(unit.nets["base"], bx, by - 0.15), (unit.nets["collector"], cx, cy - 0.15),
            (unit.nets["emitter"], ox + emitter[0] + 0.3, oy + emitter[1])]


def draw_res(drawing, unit, x, y, joins):
    """Ends not joined to a neighbour go up on metal2, from the top directly and from the bottom by a lane beside it."""
    ox, pins = x + 0.85, []
    drawing.place(unit.cell, ox, y + unit.height if unit.flip else y, unit.flip)
    for end, (cx, cy, side) in unit.ends.items():
        if end in joins:
            continue
        px, py = ox + cx, y + cy
        drawing.via("m1", px, py)
        if unit.nets[end] in JUNCTIONS:
            drawing.label("m1", unit.nets[end], px, py)
        if side == "top":
            pins.append((unit.nets[end], px, py - 0.15))
        else:
            lane = x + 0.35 if cx < unit.span / 2 else ox + unit.span + 0.5
            drawing.box("m2", min(px, lane) - 0.145, py - 0.15, max(px, lane) + 0.145, py + 0.15)
            pins.append((unit.nets[end], lane, py - 0.15))
    return pins


def draw_cap(drawing, unit, x, y):
    """Both plates brought up to metal4: the bottom by a metal5 tab, the top by a topmetal1 tab and a metal5 island."""
    w, length = unit.params["w"], unit.params["l"]
    ox, oy = x + 0.6, y + 0.6
    drawing.place(unit.cell, ox, oy)
    plate = drawing.boxes(unit.cell, "tm1")[0]
    top = oy + length

    drawing.box("m5", ox + 0.2, top, ox + 1.0, top + 1.6)
    drawing.via("m4", ox + 0.6, top + 1.3)
    bottom_pin = (unit.nets["bottom"], ox + 0.6, top + 1.15)

    drawing.box("tm1", ox + 2.0, oy + plate[3] - 0.5, ox + 3.64, top + 3.1)
    drawing.box("m5", ox + 2.32, top + 1.3, ox + 3.32, top + 2.9)
    drawing.square("topvia1", ox + 2.82, top + 2.4, 0.21)
    drawing.via("m4", ox + 2.82, top + 1.6)
    return [bottom_pin, (unit.nets["top"], ox + 2.82, top + 1.45)]


def build_rows(devices):
    rows = {name: Row(name, kind) for name, kind, _ in ROWS}
    taken = set()

    def add(row, units):
        if units:
            rows[row].items += ["break"] * bool(rows[row].items) + units

    for name, targets, arrangement, dummies, select in GROUPS:
        chosen = [d for d in devices if d.path not in taken and select(d, devices)]
        for kind in dict.fromkeys(d.kind for d in chosen):
            if kind not in targets:
                sys.exit(f"group {name} has {kind} devices and no row for them")
            for row, units in arrange([d for d in chosen if d.kind == kind], arrangement, targets[kind], dummies).items():
                add(row, units)
        taken |= {d.path for d in chosen}
    for name, kind, blocks in ROWS:
        for block in blocks:
            rest = [d for d in devices if d.path not in taken and d.block == block and d.kind == kind]
            rest.sort(key=lambda d: d.body != "vdd")
            add(name, arrange(rest, "paired", [name], False)[name] if rest else [])
            taken |= {d.path for d in rest}
    if missing := [d.path for d in devices if d.path not in taken]:
        sys.exit(f"no row for {', '.join(missing)}")
    return [rows[name] for name, _, _ in ROWS if rows[name].items]


def draw_row(drawing, row):
    """Draw a row in its own cell, from y = 0, and return the metal lines that it needs to its channel."""
    drawing.target = row.cell = drawing.layout.create_cell(f"{CELL}_{row.name}")
    units = [u for u in row.items if u != "break"]
    for unit in units:
        unit.width = measure(drawing, unit)
    tallest = max(u.height for u in units)
    pins = []

    if row.kind == "nmos":
        row.height = 2 * (TAP["nmos"] + CLEAR + 0.72) + tallest
        base, columns, x = TAP["nmos"] + CLEAR + 0.72, [], 0.0
        for item in ["break"] + row.items + ["break"]:
            if item == "break":
                columns.append(x + 1.0)
                x += 2.8
            else:
                pins += draw_mos(drawing, item, x, base)
                x += item.width
        row.width = x
        for y in (0.0, row.height - TAP["nmos"]):
            drawing.place(drawing.pcell("ptap1", {"w": x - 2.0, "l": TAP["nmos"]}), 1.0, y)
        strip = drawing.pcell("ptap1", {"w": 0.8, "l": row.height - 2 * TAP["nmos"] - 1.0})
        for column in columns:
            drawing.place(strip, column, TAP["nmos"] + 0.5)
            drawing.box("m1", column + 0.25, 0.4, column + 0.55, row.height - 0.4)
        drawing.via("m1", columns[0] + 0.4, row.height - 0.4)
        pins.append(("vss", columns[0] + 0.4, row.height - 0.55))
        drawing.box("tgo", 0.5, -0.4, x - 0.5, row.height + 0.4)

    elif row.kind == "pmos":
        row.height = 2 * (WELL + TAP["pmos"] + CLEAR + 0.72) + tallest
        base, islands, x, body = WELL + TAP["pmos"] + CLEAR + 0.72, [], 0.0, None
        for unit in units:
            if unit.body != body:
                if body is not None:
                    islands.append((start, x + WELL, body))
                    x += WELL + 3.6
                start, body = x, unit.body
                x += WELL + 0.9
            pins += draw_mos(drawing, unit, x, base)
            x += unit.width
        islands.append((start, x + WELL, body))
        row.width = x + WELL
        for left, right, net in islands:
            drawing.box("nwell", left, 0.0, right, row.height)
            drawing.box("psd", left + WELL + 1.0, base - 0.95, right - 0.5, base + tallest + 0.95)
            tie = drawing.pcell("ntap1", {"w": right - left - 2 * WELL, "l": TAP["pmos"]})
            for y in (WELL, row.height - WELL - TAP["pmos"]):
                drawing.place(tie, left + WELL, y)
                drawing.via("m1", left + WELL + 0.3, y + TAP["pmos"] / 2)
            pins.append((net, left + WELL + 0.3, WELL + TAP["pmos"] / 2 - 0.15))
        drawing.box("tgo", -0.4, -0.4, row.width + 0.4, row.height + 0.4)

    elif row.kind == "res":
        # neighbouring pieces of one resistor in series, joined on metal1 where their ends meet
        row.height = 2 * (1.0 + 0.43) + tallest
        base, x, previous = 1.43, 0.0, None
        joins = {id(u): set() for u in units}
        for item in row.items:
            if (item != "break" and previous is not None and previous.owner is item.owner
                    and previous.nets["last"] == item.nets["first"]
                    and previous.ends["last"][2] == item.ends["first"][2]):
                joins[id(previous)].add("last")
                joins[id(item)].add("first")
            previous = item if item != "break" else None
        previous = None
        for item in row.items:
            if item == "break":
                x += 2.0
                previous = None
                continue
            pins += draw_res(drawing, item, x, base, joins[id(item)])
            if previous is not None and "first" in joins[id(item)]:
                (left, low, _), (right, high, _) = previous.ends["last"], item.ends["first"]
                drawing.box("m1", previous.x + 0.85 + left - 0.23, base + min(low, high) - 0.15,
                            x + 0.85 + right + 0.23, base + max(low, high) + 0.15)
                drawing.label("m1", item.nets["first"], x + 0.85 + right, base + high)
            item.x, previous = x, item
            x += item.width
        row.width = x

    elif row.kind == "hbt":
        # own tie ring, apart from the ptap rows of the mos groups
        row.height = 2 * (TAP["nmos"] + CLEAR) + tallest
        columns, x = [1.0], 2.8
        for unit in units:
            pins += draw_hbt(drawing, unit, x, TAP["nmos"] + CLEAR)
            x += unit.width
        columns.append(x + 1.0)
        x += 2.8
        row.width = x
        edge = drawing.pcell("ptap1", {"w": x - 2.0, "l": TAP["nmos"]})
        side = drawing.pcell("ptap1", {"w": 0.8, "l": row.height - 2 * TAP["nmos"] - 1.0})
        for y in (0.0, row.height - TAP["nmos"]):
            drawing.place(edge, 1.0, y)
        for column in columns:
            drawing.place(side, column, TAP["nmos"] + 0.5)
            drawing.box("m1", column + 0.25, 0.4, column + 0.55, row.height - 0.4)
        drawing.via("m1", columns[0] + 0.4, row.height - 0.4)
        pins.append(("vss", columns[0] + 0.4, row.height - 0.55))

    else:
        row.height = tallest + 1.2 + 3.1 + 0.5
        x = 0.0
        for unit in units:
            pins += draw_cap(drawing, unit, x, 0.0)
            x += unit.width
        row.width = x - 3.0
    row.pins = pins
    drawing.target = drawing.top


def route(drawing, rows, ports):
    """Metal2 (metal4 from capacitors) up to one metal3 track per net in the channel above each row, and
    metal4 spines beside the rows for nets on several rows."""
    spans = {}
    for index, row in enumerate(rows):
        for net, *_ in row.pins:
            spans.setdefault(net, set()).add(index)
    spanning = {net: (min(found), max(found)) for net, found in spans.items() if len(found) > 1}

    # spines near the middle of their pins; metal4 meets only other spines and capacitor lines
    width = max(row.width for row in rows)
    columns, taken = {}, []
    order = sorted(spanning, key=lambda n: (n not in SUPPLIES, spanning[n][0] - spanning[n][1]))
    for net in order:
        first, last = spanning[net]
        half = 1.0 if net in SUPPLIES else 0.15
        xs = [px for index in range(first, last + 1) for n, px, _ in rows[index].pins if n == net]
        blocked = [(px, 0.15 + 0.3) for index in range(first, last + 1) if rows[index].kind == "cap"
                   for _, px, _ in rows[index].pins]
        blocked += [(x, other + PITCH - 0.3) for x, other, low, high in taken if low <= last and high >= first]
        wanted = sum(xs) / len(xs)
        for step in range(100000):
            x = round(wanted + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1), 2)
            if half + 0.5 <= x <= width + 50 and all(abs(x - bx) >= half + gap for bx, gap in blocked):
                break
        columns[net] = x
        taken.append((x, half, first, last))
        width = max(width, x + half + 0.5)

    # rows from the bottom up, each with its channel
    y, tracks = 0.0, {}
    for index in reversed(range(len(rows))):
        row = rows[index]
        row.y, top = y, y + row.height
        drawing.place(row.cell, 0.0, row.y)
        drawing.place_labels(row.cell, 0.0, row.y)
        reach = {}
        for net, px, _ in row.pins:
            low, high = reach.get(net, (px, px))
            reach[net] = (min(low, px), max(high, px))
        lanes = []
        for net in sorted(reach, key=lambda n: (n not in SUPPLIES, reach[n][0])):
            low, high = reach[net][0] - 0.3, reach[net][1] + 0.3
            if net in columns:
                extra = 1.1 if net in SUPPLIES else 0.25
                low, high = min(low, columns[net] - extra), max(high, columns[net] + extra)
            lane = next((lane for lane in lanes if not lane[0] and net not in SUPPLIES and lane[1][-1][2] + PITCH <= low), None)
            if lane is None:
                lanes.append((net in SUPPLIES, []))
                lane = lanes[-1]
            lane[1].append((net, low, high))
        level = top + 0.6
        for wide, members in lanes:
            size = 1.0 if wide else 0.3
            for net, low, high in members:
                drawing.box("m3", low, level, high, level + size)
                tracks[index, net] = (level + size / 2, size)
            level += size + PITCH - 0.3
        for net, px, py in row.pins:
            centre, size = tracks[index, net]
            if row.kind == "cap":
                drawing.box("m4", px - 0.15, row.y + py, px + 0.15, centre + size / 2)
                drawing.square("via3", px, centre, 0.095)
            else:
                drawing.box("m2", px - 0.145, row.y + py, px + 0.145, centre + size / 2)
                drawing.square("via2", px, centre, 0.095)
        y = max(level + 0.3, top + MIN_CHANNEL)

    # spines
    for net, column in columns.items():
        levels = [tracks[index, net][0] for index in spans[net]]
        half = 1.0 if net in SUPPLIES else 0.15
        drawing.box("m4", column - half, min(levels) - 0.15, column + half, max(levels) + 0.15)
        for level in levels:
            drawing.square("via3", column, level, 0.095)

    # port labels
    for net in ports:
        if net in columns:
            layer, place = "m4", (columns[net], tracks[max(spans[net]), net][0])
        elif net in spans:
            index = next(iter(spans[net]))
            layer, place = "m3", (min(px for n, px, _ in rows[index].pins if n == net), tracks[index, net][0])
        else:
            sys.exit(f"port {net} reaches no device")
        drawing.label(layer, net, *place)
    drawing.place_labels(drawing.top, 0.0, 0.0)
    return width, y


def write_schematic():
    """The block files and the core as they are, less the estimated wire-load capacitors."""
    lines = [f"* {CELL} and its blocks for lvs, without the estimated wire loads"]
    for name in FILES:
        dropped = False
        for raw in (ROOT / "netlist" / f"{name}.sp").read_text().splitlines():
            word = raw.split()[0].lower() if raw.split() else ""
            if not word.startswith("+"):
                dropped = word[:1] == "c"
            if not dropped:
                lines.append(raw)
    SCHEMATIC.parent.mkdir(parents=True, exist_ok=True)
    SCHEMATIC.write_text("\n".join(lines) + "\n")


def write_guesses():
    """Guesses for the corestb bench and for the junctions of resistors cut in series.

    corestb takes op-amp 2's guesses from benches/nodeset.inc (extracted names). A junction's
    guess lies on the straight line between its resistor's ends, which holds exactly because
    the pieces are equal.
    """
    pattern = re.compile(r"\.nodeset v\(xdut\.xa2\.xcore\.([a-z][\w.]*)\)=\{(.*)\}")
    filter_guesses = (ROOT / "benches/nodeset.inc").read_text().splitlines()
    corestb = [line for line in filter_guesses if line.startswith(".param ")]
    guess = {"vss": "0", "vdd": "vdd"}
    for match in filter(None, map(pattern.fullmatch, filter_guesses)):
        corestb.append(f".nodeset v(xstage.xcore.{match[1]})={{{match[2]}}}")
        guess[match[1]] = match[2]

    junctions = ["* generated by layout/fdcfoa_core.py: guesses on the junctions of resistors cut in series"]
    for net, (first, last, share) in sorted(JUNCTIONS.items()):
        ends = [guess.get(end.replace(".", "_")) for end in (first, last)]
        if None in ends:
            sys.exit(f"{net}: no guess at an end of its resistor")
        value = f"{{{1 - share:.4f}*({ends[0]})+{share:.4f}*({ends[1]})}}"
        junctions += [f".nodeset v(xdut.xa{amp}.xcore.{net})={value}" for amp in (1, 2)]
        corestb.append(f".nodeset v(xstage.xcore.{net})={value}")

    GUESSES.parent.mkdir(parents=True, exist_ok=True)
    GUESSES.write_text("* op-amp 2's guesses from benches/nodeset.inc, for corestb\n" + "\n".join(corestb) + "\n")
    JUNCTION_GUESSES.write_text("\n".join(junctions) + "\n")


def main():
    start = time.time()
    ports, devices = flatten(read_netlists())
    rows = build_rows(devices)
    drawing = Drawing()
    for row in rows:
        draw_row(drawing, row)
    width, height = route(drawing, rows, ports)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(GDS))
    write_schematic()
    write_guesses()
    units = sum(1 for row in rows for item in row.items if item != "break")
    fingers = sum(item.params.get("ng", 1) for row in rows for item in row.items if item != "break")
    print(f"{CELL}: {len(devices)} devices drawn as {units} pcells ({fingers} fingers and pieces), "
          f"{width:.1f} x {height:.1f} um, {time.time() - start:.1f} s")


if __name__ == "__main__":
    main()

# ATRIS pixel core layout

import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import primitives as p

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/pdm_core.spice"
CELL = "pdm_core"
PORTS = ["VDD", "VSS", "IN", "VB1", "VBR", "VB3", "FRST", "SPIKE"]
RAILS = {"n": "VSS", "p": "VDD"}
MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": "n", "sky130_fd_pr__pfet_g5v0d10v5": "p",
          "sky130_fd_pr__cap_mim_m3_1": "mim"}

# Floorplan, from the bottom: the CTIA strip, the reference strip, the trip and latch strip and the
# ramp strip. Each strip is an n row and a p row facing one routing channel; a row is a list of
# items abutted from the left. A chain is series gates on one diffusion, given by its devices and
# the nets of its contact columns, so that inner nodes such as qa or rm2 never leave the diffusion.
# The track levels of each channel follow from the pads, lines and caps that meet it (assign_levels).
STRIPS = [
    {
        "name": "ctia",
        "rows": [
            ("n", "up", [("chain", ["XSF"], ["OUT", "IN"]), ("chain", ["XM3"], ["VSS", "CMP"]),
                         ("fingers", ["XM1A", "XM1B", "XM1C", "XM1D", "XM1E", "XM1F"])]),
            ("p", "down", [("gap", 0.8), ("chain", ["XMP3"], ["CMP", "VDD"]), ("gap", 1.2), ("chain", ["XMP1"], ["VDD", "OUT"])]),
        ],
    },
    {
        "name": "reference",
        "rows": [
            ("p", "up", [("chain", ["XNBS"], ["VDD", "vbn"]), ("chain", ["XMP2"], ["TH", "VDD"])]),
            ("n", "down", [("stack", ["XM2A", "XM2B", "XM2C", "XM2D", "XM2E"]),
                           ("chain", ["XAB"], ["VDD", "IN"]), ("chain", ["XSP", "XSD"], ["TH", "X", "IN"])]),
        ],
    },
    {
        "name": "latch",
        "rows": [
            ("n", "up", [("chain", ["XFRN"], ["FRSTB", "VSS"]), ("gap", 1.2), ("chain", ["XENN"], ["VSS", "EN"]),
                          ("gap", 0.8), ("chain", ["XQR", "XQL"], ["VSS", "Q", "VSS"]), ("gap", 0.8),
                          ("chain", ["XRH", "XRD", "XRE", "XRG", "XRF"], ["rm1", "QB", "rm1", "rm3", "rm2", "VSS"]),
                          ("gap", 2.4), ("chain", ["XPF", "XPE1", "XPE2"], ["VSS", "pm", "PRE", "pm"], {"align": "PRE"}),
                          ("chain", ["XNBD"], ["VSS", "vbn"])]),
            ("p", "down", [("chain", ["XQA2", "XQA", "XQH"], ["VDD", "qa", "Q", "qa"]), ("chain", ["XENP"], ["EN", "VDD"]),
                            ("chain", ["XRC", "XRB", "XRA2", "XRA", "XRS"], ["QB", "VDD", "QB", "ra1", "rs1", "VDD"]),
                            ("gap", 4.4), ("chain", ["XPA", "XPB", "XPC"], ["PRE", "pa2", "VDD", "PRE"]),
                            ("chain", ["XFRP"], ["VDD", "FRSTB"])]),
        ],
    },
    {
        "name": "ramps",
        "rows": [
            ("p", "up", [("chain", ["XD1R", "XD1IP"], ["D1B", "VDD", "D1"], {"align": "EN"}),
                          ("chain", ["XD1P", "XD1T"], ["d1s", "d1t", "R1"], {"align": "QB"}),
                          ("chain", ["XD1S"], ["d1s", "VDD"]), ("gap", 2.0), ("chain", ["XD2R"], ["D2B", "VDD"]),
                          ("chain", ["XSOA", "XSOB"], ["VDD", "so1", "SPIKE"]), ("chain", ["XD2S"], ["VDD", "d2s"]),
                          ("chain", ["XD2P"], ["R2", "d2s"])]),
            ("n", "down", [("gap", 5.5),
                            ("chain", ["XD1N", "XD1K", "XD1F", "XD1G", "XD1IN"], ["R1", "VSS", "D1B", "d1g", "VSS", "D1"]),
                            ("gap", 1.2), ("chain", ["XSON2", "XSON1"], ["VSS", "SPIKE", "VSS"]),
                            ("chain", ["XD2G", "XD2F", "XD2K", "XD2N"], ["VSS", "d2g", "D2B", "VSS", "R2"])]),
        ],
    },
]


class PlanError(Exception):
    """The netlist and the floorplan disagree, or the floorplan cannot be drawn."""


@dataclass
class Element:
    """One netlist device: its kind, nets in netlist order and sizes."""

    name: str
    kind: str
    nets: list
    w: float
    l: float


@dataclass
class Item:
    """A drawn row item: its cell, outline, pads as (net, x, y) and bulk strip, all in the item's frame."""

    name: str
    cell: object
    outline: object
    pads: list
    bulk: object
    metal: object
    x: float = 0.0
    align: str = ""


@dataclass
class Row:
    """A placed row: kind, facing, items and the y of its diffusion edge."""

    kind: str
    face: str
    items: list
    y: float = 0.0

    def sign(self):
        """+1 for a row that faces up, -1 for a mirrored row."""
        return 1 if self.face == "up" else -1

    def span(self, box):
        """Low and high y of an item-frame box once the row is placed."""
        low, high = self.y + self.sign() * box.bottom, self.y + self.sign() * box.top
        return min(low, high), max(low, high)

    def outline(self):
        """Low and high y of every item outline."""
        spans = [self.span(item.outline) for item in self.items]
        return min(low for low, _ in spans), max(high for _, high in spans)

    def metal(self):
        """Low and high y of every item's met1 and met2."""
        spans = [self.span(item.metal) for item in self.items]
        return min(low for low, _ in spans), max(high for _, high in spans)

    def right(self):
        """x of the last outline's right edge."""
        return max(item.x + item.outline.right for item in self.items)

    def left(self):
        """x of the first outline's left edge."""
        return min(item.x + item.outline.left for item in self.items)


def snap(value):
    """Round um to the 5 nm grid."""
    return p.snap(value)


def read_netlist(path, cell):
    """Return the subcircuit's ports and its devices by name."""
    if not path.exists():
        raise PlanError(f"{path} is missing: run make netlists")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, elements, inside = None, {}, False
    for line in lines:
        words = re.sub(r"'[^']*'", "0", line).split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0][0] not in "Xx":
            continue
        models = [i for i, word in enumerate(words) if word in MODELS]
        if not models:
            raise PlanError(f"{words[0]}: no layout primitive for its model")
        at = models[0]
        params = {}
        for word in words[at + 1:]:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        for key in ("nf", "m", "mult", "mf"):
            if params.get(key, "1") not in ("1", "1.0"):
                raise PlanError(f"{words[0]}: {key}={params[key]} is not drawn; split it into devices")
        elements[words[0]] = Element(words[0], MODELS[words[at]], words[1:at], float(params["w"]), float(params["l"]))
    if ports is None:
        raise PlanError(f"{path} holds no subcircuit {cell}")
    return ports, elements


# Routing in um: met1 tracks and pads, met2 stubs, met3 lines between channels
TRACK_HALF = 0.13
TRACK_END = 0.16
TRACK_PITCH = 0.40
PAD_CLEAR = 0.14
STUB_HALF = 0.13
LINE_HALF = 0.17
LAND_HALF = 0.185
INTERIOR = 0.6
TREE_HALF = 0.15
MAX_LEVELS = 12
SPACE = 0.14
ROW_GAP = {("n", "p"): 0.7, ("p", "n"): 0.25}
RING_MARGIN = 0.55
RISER_HALF = 0.16
CAP_KEEP = 1.34
CAP_GAP = 1.5


def draw_chain(layout, kind, elements, names, nets):
    """Draw a chain item: series gates on one diffusion, checked against the netlist."""
    devices = [elements[name] for name in names]
    rail = RAILS[kind]
    if len(nets) != len(devices) + 1:
        raise PlanError(f"chain {names}: {len(devices)} gates need {len(devices) + 1} column nets")
    for index, device in enumerate(devices):
        drain, _gate, source, bulk = device.nets
        if device.kind != kind:
            raise PlanError(f"{device.name} is a {device.kind}fet in a {kind} row")
        if bulk != rail:
            raise PlanError(f"{device.name}: bulk {bulk} is not the {kind} row's {rail}")
        if {drain, source} != {nets[index], nets[index + 1]}:
            raise PlanError(f"{device.name} joins {drain} and {source}, not {nets[index]} and {nets[index + 1]}")
        if device.w != devices[0].w:
            raise PlanError(f"chain {names}: {device.name} is {device.w} um wide, unlike {devices[0].name}")

    # Pad a column when its net leaves the chain or appears twice
    inside = {name for name in names}
    uses = []
    for net in nets:
        outside = any(net in element.nets for element in elements.values() if element.name not in inside)
        if net == rail:
            uses.append("rail")
        elif outside or nets.count(net) > 1 or net in PORTS:
            uses.append("pad")
        else:
            uses.append("")
    cell = layout.create_cell(f"{CELL}_{names[0][1:]}")
    device = p.chain(cell, 0, 0, kind, devices[0].w, [one.l for one in devices], uses)
    pads = []
    for index, one in enumerate(devices):
        gate = one.nets[1]
        if gate == rail:
            raise PlanError(f"{one.name}: a gate on {rail} is not drawn")
        pads.append((gate, device[f"gate{index}"]))
    for index, use in enumerate(uses):
        if use == "pad":
            pads.append((nets[index], device[f"col{index}"]))
    return finish_item(cell, "+".join(names), device, pads)


def draw_fingers(layout, kind, elements, names):
    """Draw parallel devices as the fingers of one transistor, its source on the rail."""
    first = elements[names[0]]
    for name in names[1:]:
        other = elements[name]
        if (other.kind, other.nets, other.w, other.l) != (first.kind, first.nets, first.w, first.l):
            raise PlanError(f"{name} is not parallel to {names[0]}; nets or size differ")
    drain, gate, source, bulk = first.nets
    if source != RAILS[kind] or bulk != RAILS[kind]:
        raise PlanError(f"{names[0]}: fingers need source and bulk on {RAILS[kind]}")
    cell = layout.create_cell(f"{CELL}_{names[0][1:]}")
    make = p.nfet_hv if kind == "n" else p.pfet_hv
    device = make(cell, 0, 0, first.w, first.l, nf=len(names))
    count = len(names)
    columns = [snap(i * (p.SOURCE_DRAIN + p.nm(first.l)) / 1000 + p.GATE_TO_CONTACT / 1000) for i in range(count + 1)]

    # Strap the sources down to the tap
    bulk_box = device["bulk"].box
    for i in range(0, count + 1, 2):
        p.rect(cell, "met1", snap(columns[i] - 0.03), bulk_box.top, snap(columns[i] + 0.2), device["source"].box.bottom)
    # Sit the gate's via on the gate pad's lower edge, since the source column runs 0.14 um below it
    pads = [(gate, pad_at(cell, snap(columns[0] + 0.085), snap(device["gate"].box.bottom + 0.13), wide=True)),
            (drain, pad_at(cell, snap(columns[1] + 0.085), snap(device["drain"].box.top - 0.16)))]
    return finish_item(cell, names[0][:-1], device, pads)


def draw_stack(layout, kind, elements, names):
    """Draw a diode-connected series stack on one diffusion, its foot on the rail."""
    chain = [elements[name] for name in names]
    for upper, lower in zip(chain, chain[1:]):
        if upper.nets[2] != lower.nets[0] or (upper.w, upper.l) != (lower.w, lower.l):
            raise PlanError(f"{upper.name} and {lower.name} do not form a stack of equal devices")
    top = chain[0].nets[0]
    if any(one.nets[1] != top for one in chain) or chain[-1].nets[2] != RAILS[kind]:
        raise PlanError(f"{names[0]}: every gate must join the top drain and the foot must sit on {RAILS[kind]}")
    cell = layout.create_cell(f"{CELL}_{names[0][1:]}")
    make = p.nfet_hv_stack if kind == "n" else p.pfet_hv_stack
    device = make(cell, 0, 0, chain[0].w, chain[0].l, len(chain), diode=False)
    bulk_box = device["bulk"].box
    left = snap(p.GATE_TO_CONTACT / 1000)
    p.rect(cell, "met1", snap(left - 0.03), bulk_box.top, snap(left + 0.2), device["source"].box.bottom)
    drain = device["drain"].box
    gate = device["gate"].box
    pads = [(top, pad_at(cell, snap(drain.right - 0.16), snap(drain.top - 0.16))),
            (top, pad_at(cell, snap(left + 0.085), snap(gate.bottom + 0.13), wide=True))]
    return finish_item(cell, names[0][:-1], device, pads)


def pad_at(cell, x, y, wide=False):
    """Draw a via1 with met1 and met2 pads at (x, y), the met1 pad long in x when wide; return the pad box."""
    p.rect(cell, "via", snap(x - 0.075), snap(y - 0.075), snap(x + 0.075), snap(y + 0.075))
    p.rect(cell, "met2", snap(x - 0.13), snap(y - 0.16), snap(x + 0.13), snap(y + 0.16))
    a, b = (0.16, 0.13) if wide else (0.13, 0.16)
    return p.Terminal("met1", p.rect(cell, "met1", snap(x - a), snap(y - b), snap(x + a), snap(y + b)))


def finish_item(cell, name, device, pads):
    """Collect an item's outline, pads, bulk strip and metal extent."""
    metal = db.DBox()
    for layer_name in ("met1", "met2"):
        metal += cell.dbbox_per_layer(p.layer(cell, layer_name))
    found = [(net, terminal.x, terminal.y) for net, terminal in pads]
    return Item(name, cell, device.box, found, device["bulk"].box, metal)


def draw_item(layout, kind, elements, spec):
    """Draw one planned item."""
    form, names = spec[0], spec[1]
    missing = [name for name in names if name not in elements]
    if missing:
        raise PlanError(f"{missing} are not in the netlist")
    if form == "chain":
        return draw_chain(layout, kind, elements, names, spec[2])
    if form == "fingers":
        return draw_fingers(layout, kind, elements, names)
    if form == "stack":
        return draw_stack(layout, kind, elements, names)
    raise PlanError(f"item form {form} is unknown")


def build_rows(layout, elements):
    """Draw every item once and line up each row from x = 0; return the strips as lists of Rows.

    An item may ask to align its first pad of a net with the same net's pad in the row below, back to
    back with it, so that one met2 strap joins the two rows' channels without a met3 line.
    """
    placed = set()
    strips = []
    below = None
    for strip in STRIPS:
        rows = []
        for kind, face, specs in strip["rows"]:
            items, cursor = [], 0.0
            for spec in specs:
                if spec[0] == "gap":
                    cursor = snap(cursor + spec[1])
                    continue
                for name in spec[1]:
                    if name in placed:
                        raise PlanError(f"{name} is placed twice")
                    placed.add(name)
                item = draw_item(layout, kind, elements, spec)
                item.x = snap(cursor - item.outline.left)
                if len(spec) > 3 and "align" in spec[3]:
                    net = spec[3]["align"]
                    own = min(x for one, x, _ in item.pads if one == net)
                    targets = sorted(other.x + x for other in (below.items if below else []) for one, x, _ in other.pads
                                     if one == net and other.x + x >= item.x + own - 1e-6)
                    if not targets:
                        raise PlanError(f"{item.name}: no pad of {net} in the row below at or right of x = {item.x + own:.2f}")
                    item.x = snap(targets[0] - own)
                    item.align = net
                cursor = snap(item.x + item.outline.right)
                items.append(item)
            rows.append(Row(kind, face, items))
            below = rows[-1]
        strips.append(rows)
    missing = sorted(name for name, element in elements.items() if element.kind != "mim" and name not in placed)
    if missing:
        raise PlanError(f"{missing} are in the netlist but not in the floorplan")
    return strips


def stack_rows(strips, counts):
    """Set each row's y from the bottom and each channel's track ys; return the track ys per strip."""
    tracks, cursor = [], 0.0
    for index, (lower, upper) in enumerate(strips):
        levels = max(1, counts[index])

        # Abut the lower row on what lies below
        lower.y = 0.0
        low, _ = lower.outline()
        lower.y = snap(cursor - low)

        # Stack the tracks over the lower row's pads, then the upper row over the tracks
        _, metal_top = lower.metal()
        first = snap(metal_top + PAD_CLEAR + TRACK_HALF)
        ys = [snap(first + level * TRACK_PITCH) for level in range(levels)]
        upper.y = 0.0
        metal_low, _ = upper.metal()
        outline_low, _ = upper.outline()
        _, outline_top = lower.outline()
        need = max(ys[-1] + TRACK_HALF + PAD_CLEAR - metal_low,
                   outline_top + ROW_GAP[(lower.kind, upper.kind)] - outline_low)
        upper.y = snap(need)
        tracks.append(ys)
        _, cursor = upper.outline()
    return tracks


@dataclass
class Channel:
    """One strip's routing channel: its track ys, the pads that meet it and extra points on each net's track."""

    index: int
    ys: list
    levels: list
    pads: list = field(default_factory=list)
    points: dict = field(default_factory=lambda: defaultdict(list))
    served: set = field(default_factory=set)

    def level_y(self, net):
        """The y of a net's track in this channel."""
        for level, nets in enumerate(self.levels):
            if net in nets:
                return self.ys[level]
        raise PlanError(f"channel {STRIPS[self.index]['name']} has no track for {net}")


class Shapes:
    """Routing shapes by layer and net, for the clearance check before the cell is written."""

    def __init__(self, top):
        """Start empty, drawing into top."""
        self.top = top
        self.found = defaultdict(lambda: defaultdict(db.Region))
        self.cuts = defaultdict(list)

    def via(self, layer_name, net, x, y):
        """Draw a via cut centred at (x, y) unless one of the same net already sits within a pitch; refuse a foreign one."""
        half, pitch = {"via": (0.075, 0.32), "via2": (0.1, 0.4), "via3": (0.1, 0.4)}[layer_name]
        for other, ox, oy in self.cuts[layer_name]:
            if abs(ox - x) < pitch and abs(oy - y) < pitch:
                if other == net:
                    return
                raise PlanError(f"{layer_name}: cuts of {net} and {other} sit closer than {pitch} um near ({x:.2f}, {y:.2f})")
        self.cuts[layer_name].append((net, x, y))
        self.box(layer_name, net, x - half, y - half, x + half, y + half)

    def box(self, layer_name, net, x1, y1, x2, y2):
        """Draw a box and record it under its net."""
        drawn = p.rect(self.top, layer_name, snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.found[layer_name][net].insert(db.Box(p.nm(drawn.left), p.nm(drawn.bottom), p.nm(drawn.right), p.nm(drawn.top)))
        return drawn

    def close(self, spacing):
        """Fill the gaps narrower than a layer's spacing between shapes of one net, which DRC would flag."""
        for layer_name, gap in spacing.items():
            half = p.nm(gap) // 2
            for net, region in self.found[layer_name].items():
                merged = region.merged()
                extra = merged.sized(half, half, 2).sized(-half, -half, 2) - merged
                if not extra.is_empty():
                    self.top.shapes(p.layer(self.top, layer_name)).insert(extra)
                    region.insert(extra)

    def check(self, spacing):
        """Refuse two nets whose shapes on one layer touch or come closer than its spacing."""
        for layer_name, gap in spacing.items():
            nets = sorted(self.found[layer_name])
            merged = {net: self.found[layer_name][net].merged() for net in nets}
            for i, net in enumerate(nets):
                grown = merged[net].sized(p.nm(gap) - 1)
                for other in nets[i + 1:]:
                    clash = grown & merged[other]
                    if not clash.is_empty():
                        where = clash.bbox()
                        raise PlanError(f"{layer_name}: {net} and {other} come closer than {gap} um near "
                                        f"({where.center().x / 1000:.2f}, {where.center().y / 1000:.2f})")


def channels_of(strips, tracks, levels):
    """Gather each channel's pads in core coordinates."""
    found = []
    for index, ((lower, upper), ys) in enumerate(zip(strips, tracks)):
        channel = Channel(index, ys, levels[index])
        for row in (lower, upper):
            for item in row.items:
                for net, x, y in item.pads:
                    channel.pads.append((net, snap(item.x + x), snap(row.y + row.sign() * y), row))
        found.append(channel)
    return found


def assign_levels(channel, strapped):
    """Put each net of a channel on a track level, as few levels as the stubs allow; return the levels.

    Two nets share a level when their tracks clear each other. A stub from the lower row within 0.4 um of
    a stub from the upper row must end two levels below it, and so must a stub beside a line's landing on
    the side that it comes from; a landing is 0.37 um wide, so it needs 0.455 um to a stub that passes it.
    """
    pads = defaultdict(list)
    for net, x, _, row in channel.pads:
        pads[net].append((x, row.face == "up"))
    xs = {net: [x for x, _ in found] for net, found in pads.items()}
    for net, found in channel.points.items():
        xs.setdefault(net, []).extend(found)
    trees = {tree[0] for tree in TREES}
    served = {net for net, _ in channel.served}
    nets = [net for net in xs if net not in trees and not (len(xs[net]) < 2 and (net in strapped or net in served))]
    span = {net: (min(xs[net]), max(xs[net])) for net in nets}
    below = set()
    for a in nets:
        for b in nets:
            if a == b:
                continue
            for x1, up1 in pads.get(a, []):
                for x2, up2 in pads.get(b, []):
                    if up1 and not up2 and abs(x1 - x2) < TRACK_PITCH - 0.001:
                        below.add((a, b))
            for x1 in channel.points.get(a, []):
                for x2, up2 in pads.get(b, []):
                    if abs(x1 - x2) < LAND_HALF + STUB_HALF + SPACE:
                        below.add((b, a) if up2 else (a, b))

    # Keep a stub or landing clear of a pad that meets no track: off the level next to that pad's row
    near_top, near_bottom = set(), set()
    for other, found in pads.items():
        if other in nets:
            continue
        for x2, up2 in found:
            for net in nets:
                reach = [(x1, TRACK_PITCH - 0.001) for x1, up1 in pads.get(net, []) if up1 != up2]
                reach += [(x1, LAND_HALF + STUB_HALF + SPACE) for x1 in channel.points.get(net, [])]
                if any(abs(x1 - x2) < gap for x1, gap in reach):
                    (near_top if not up2 else near_bottom).add(net)

    def clash(a, b):
        """Whether two tracks on one level would come too close."""
        return not (span[a][1] + 2 * TRACK_END + SPACE <= span[b][0] or span[b][1] + 2 * TRACK_END + SPACE <= span[a][0])

    order = sorted(nets, key=lambda net: (span[net][0] - span[net][1], net))
    for count in range(1, MAX_LEVELS + 1):
        found = {}

        def fits(net, level):
            if (net in near_top and level > count - 2) or (net in near_bottom and level < 1):
                return False
            for other, other_level in found.items():
                if other_level == level and clash(net, other):
                    return False
                if (other, net) in below and level < other_level + 2:
                    return False
                if (net, other) in below and other_level < level + 2:
                    return False
            return True

        def place(index):
            if index == len(order):
                return True
            for level in range(count):
                if fits(order[index], level):
                    found[order[index]] = level
                    if place(index + 1):
                        return True
                    del found[order[index]]
            return False

        if place(0):
            return [[net for net in sorted(nets, key=lambda net: span[net][0]) if found[net] == level] for level in range(count)]
    raise PlanError(f"channel {STRIPS[channel.index]['name']}: its stubs need more than {MAX_LEVELS} track levels")


def record_pads(shapes, channels):
    """Enter every pad's met2 under its net, so that the clearance check sees the rows' pads too."""
    for channel in channels:
        for net, x, y, _ in channel.pads:
            shapes.found["met2"][net].insert(db.Box(p.nm(x - 0.13), p.nm(y - 0.16), p.nm(x + 0.13), p.nm(y + 0.16)))


def line_x(spec, channels):
    """The x of a line: a number, or ("pad", net, strip, nth pad from the left, offset)."""
    if isinstance(spec, (int, float)):
        return snap(spec)
    _, net, index, nth, offset = spec
    xs = sorted(x for one, x, _, _ in channels[index].pads if one == net)
    if not xs:
        raise PlanError(f"no pad of {net} in channel {STRIPS[index]['name']} to place its line by")
    return snap(xs[nth] + offset)


def landing(shapes, net, x, y):
    """Stack via1 and via2 from a met1 track at (x, y) up to met3."""
    shapes.via("via", net, x, y)
    shapes.box("met2", net, x - LAND_HALF, y - LAND_HALF, x + LAND_HALF, y + LAND_HALF)
    shapes.via("via2", net, x, y)
    shapes.box("met3", net, x - LAND_HALF, y - LAND_HALF, x + LAND_HALF, y + LAND_HALF)


def contact_stack(shapes, net, x, y, upper):
    """Stack vias from a met1 track at (x, y) up to met3 or met4, each pad only as large as its rules ask."""
    landing(shapes, net, x, y)
    shapes.box("met3", net, x - 0.245, y - 0.245, x + 0.245, y + 0.245)
    if upper == "met4":
        shapes.via("via3", net, x, y)
        shapes.box("met4", net, x - 0.245, y - 0.245, x + 0.245, y + 0.245)


def draw_channels(shapes, channels, strapped):
    """Draw each net's track and the met2 stubs from its pads; a strapped pad alone needs no track."""
    for channel in channels:
        nets = defaultdict(list)
        for net, x, _, _ in channel.pads:
            nets[net].append(x)
        for net, xs in channel.points.items():
            nets[net] += xs
        spans = {}
        for net, xs in nets.items():
            if net in [tree[0] for tree in TREES]:
                continue
            if len(xs) < 2 and (net in strapped or any(one == net for one, _ in channel.served)):
                continue
            y = channel.level_y(net)
            if len(xs) < 2:
                raise PlanError(f"{net} meets channel {STRIPS[channel.index]['name']} once and goes nowhere")
            spans[net] = (min(xs), max(xs))
            shapes.box("met1", net, min(xs) - TRACK_END, y - TRACK_HALF, max(xs) + TRACK_END, y + TRACK_HALF)

        # Refuse two nets on one level whose spans meet
        for level, level_nets in enumerate(channel.levels):
            used = sorted((spans[net], net) for net in level_nets if net in spans)
            for (first, name), (second, other) in zip(used, used[1:]):
                if second[0] - first[1] < 2 * TRACK_END + SPACE:
                    raise PlanError(f"channel {STRIPS[channel.index]['name']} level {level}: {name} and {other} overlap")
            unused = [net for net in level_nets if net not in spans]
            if unused:
                raise PlanError(f"channel {STRIPS[channel.index]['name']} lists {unused}, which meet it nowhere")

        # Drop a stub from each pad to its track
        for net, x, y, _ in channel.pads:
            if net not in spans:
                continue
            track = channel.level_y(net)
            low, high = sorted((y, track))
            shapes.box("met2", net, x - STUB_HALF, low - 0.16, x + STUB_HALF, high + 0.16)
            shapes.via("via", net, x, track)


# Lines on met3 between channels and out to the edge: net, strips it lands in, edge it leaves by, and x.
# The x is a number or ("pad", net, strip, nth pad from the left, offset), so that a line follows its pads.
LINES = [
    ("FRST", 0.735, [(0, "pad"), (2, "pad")], "top"),
    ("VB1", ("pad", "VB1", 0, 0, 0), [(0, "pad")], "top"),
    ("VBR", ("pad", "VBR", 1, 0, 0), [(1, "pad")], "top"),
    ("CMP", ("pad", "CMP", 2, 0, 0), [(0, "track"), (2, "pad")], None),
    ("vbn", ("pad", "vbn", 1, -1, 0), [(1, "pad"), (2, "track")], None),
    ("D2B", ("pad", "D2B", 3, -1, 0), [(2, "track"), (3, "pad")], None),
    ("D1B", ("pad", "D1B", 3, -1, 0), [(2, "track"), (3, "pad")], None),
    ("IN", 16.3, [(0, "track"), (1, "track")], "bottom"),
    ("SPIKE", ("pad", "SPIKE", 3, 0, 0), [(1, "track"), (2, "track"), (3, "pad")], "top"),
]

# Bias nets joined by met4: each pad lands through its own row, and a branch runs to the spine
TREES = [
    ("VB3", 0.25, "top"),
]

# MIM capacitors: the strip whose channel takes the top plate's contact, the side of the bottom plate's
# contact strip, where the bottom plate goes (a strip's track, or the ring) and where the cap sits. Cint
# and Creset stack in a column right of the analog strips; the ramp caps sit in the top row's free ends,
# over the ramp channel's lower tracks only.
CAPS = [
    ("XCINT", 0, "left", 0, "column", "left"),
    ("XCRES", 1, "right", "ring", "column", "left"),
    ("XC1", 3, "left", "ring", "top left", "right"),
    ("XC2", 3, "right", "ring", "top right", "right"),
]


def draw_mim(shapes, capm, side, top_net, bottom_net):
    """Draw a MIM with its met3 plate, contact strip on one side, via3 array and met4 top; return the strip box."""
    strip = 0.6
    margin = 0.14
    left = capm.left - margin - (strip if side == "left" else 0)
    right = capm.right + margin + (strip if side == "right" else 0)
    p.rect(shapes.top, "capm", capm.left, capm.bottom, capm.right, capm.top)
    shapes.box("met3", bottom_net, left, capm.bottom - margin, right, capm.top + margin)
    xs = p._cuts(p.nm(capm.left) + 140, p.nm(capm.right) - 140, 200, 200)
    ys = p._cuts(p.nm(capm.bottom) + 140, p.nm(capm.top) - 140, 200, 200)
    for x in xs:
        for y in ys:
            p.rect(shapes.top, "via3", x / 1000, y / 1000, (x + 200) / 1000, (y + 200) / 1000)
    shapes.box("met4", top_net, capm.left, capm.bottom, capm.right, capm.top)
    if side == "left":
        return db.DBox(left, capm.bottom - margin, capm.left - margin, capm.top + margin)
    return db.DBox(capm.right + margin, capm.bottom - margin, right, capm.top + margin)


def place_caps(elements, strips, channels):
    """Place the MIMs; return (name, capm box, strip side, top net, bottom net, top contact's strip, bottom
    plate's target, side of the top contact) for each."""
    placed = []
    floor = None
    for name, index, side, bottom, where, toward in CAPS:
        element = elements[name]
        top_net, bottom_net = element.nets
        if where == "column":
            rows = [row for pair in strips[:2] for row in pair]
            left = snap(max(row.right() for row in rows) + RING_MARGIN + (0.74 if side == "left" else 0.14))
            if floor is None and bottom != "ring":
                floor = snap(channels[bottom].level_y(bottom_net) - element.l / 2)
            elif floor is None:
                floor = snap(min(row.outline()[0] for row in rows) + 0.5)
            capm = db.DBox(left, floor, snap(left + element.w), snap(floor + element.l))
            floor = snap(capm.top + CAP_GAP)
        else:
            row = strips[-1][1]
            items = [item for item in row.items]
            top = snap(row.outline()[1] + 0.3)
            if where == "top left":
                right = snap(min(item.x + item.outline.left for item in items) - 0.1)
                left = snap(right - element.w)
            else:
                left = snap(max(item.x + item.outline.right for item in items) + 0.1)
            capm = db.DBox(left, snap(top - element.l), snap(left + element.w), top)
        placed.append((name, capm, side, top_net, bottom_net, index, bottom, toward))
    return placed


def draw_caps(shapes, placed, channels, inner):
    """Draw the MIMs with their plate contacts."""
    for name, capm, side, top_net, bottom_net, index, bottom, toward in placed:
        strip = draw_mim(shapes, capm, side, top_net, bottom_net)
        track = channels[index].level_y(top_net)

        # Contact the top plate through a stack a capm.11 keep away from every cap, on its net's track
        x = snap(capm.right + CAP_KEEP + 0.3) if toward == "right" else snap(capm.left - CAP_KEEP - 0.3)
        channels[index].points[top_net].append(x)
        contact_stack(shapes, top_net, x, track, "met4")
        y = snap(min(max(track, capm.bottom + 0.25), capm.top - 0.25))
        shapes.box("met4", top_net, x - 0.25, min(y, track) - 0.25, x + 0.25, max(y, track) + 0.25)
        shapes.box("met4", top_net, x, y - 0.25, capm.center().x, y + 0.25)

        # Contact the bottom plate on its strip, to a track or to the nearest side of the ring
        strip_x = snap(strip.center().x)
        if bottom == "ring":
            y = snap(capm.center().y)
            contact_stack(shapes, bottom_net, strip_x, y, "met3")
            shapes.box("met1", bottom_net, strip_x - 0.2, y - 0.2, strip_x + 0.2, y + 0.2)
            if capm.top > inner.top - 1.5:
                shapes.box("met1", bottom_net, strip_x - 0.2, y, strip_x + 0.2, inner.top + 0.145)
            elif side == "right":
                shapes.box("met1", bottom_net, strip_x, y - 0.2, inner.right + 0.145, y + 0.2)
            else:
                shapes.box("met1", bottom_net, inner.left - 0.145, y - 0.2, strip_x, y + 0.2)
        else:
            y = channels[bottom].level_y(bottom_net)
            if not strip.bottom + 0.3 <= y <= strip.top - 0.3:
                raise PlanError(f"{name}: its contact strip does not reach the {bottom_net} track at y = {y}")
            channels[bottom].points[bottom_net].append(strip_x)
            contact_stack(shapes, bottom_net, strip_x, y, "met3")


def draw_straps(shapes, strips):
    """Join each aligned pad to the pad below it with a met2 strap through both rows."""
    rows = [row for pair in strips for row in pair]
    for lower, upper in zip(rows, rows[1:]):
        for item in upper.items:
            if not item.align:
                continue
            own = min(x for one, x, _ in item.pads if one == item.align)
            x = snap(item.x + own)
            y_up = min(snap(upper.y + upper.sign() * y) for one, px, y in item.pads if one == item.align and px == own)
            found = [snap(lower.y + lower.sign() * y) for other in lower.items for one, px, y in other.pads
                     if one == item.align and abs(other.x + px - x) < 1e-6]
            if not found:
                raise PlanError(f"{item.name}: its {item.align} pad lost its partner below")
            low, high = sorted((y_up, found[0]))
            shapes.box("met2", item.align, x - STUB_HALF, low - 0.16, x + STUB_HALF, high + 0.16)


def interior_landing(shapes, channel, net, x, upper="met3"):
    """Land a line on a pad of net at x by a met2 stub into the pad's own row and a via2 there; return its y."""
    found = [(y, row) for one, px, y, row in channel.pads if one == net and abs(px - x) < 1e-6]
    if not found:
        raise PlanError(f"no pad of {net} at x = {x} in strip {STRIPS[channel.index]['name']} to land on")
    y, row = found[0]
    via = snap(y - INTERIOR if row.face == "up" else y + INTERIOR)
    shapes.box("met2", net, x - STUB_HALF, min(y, via) - 0.16, x + STUB_HALF, max(y, via) + 0.16)
    shapes.box("met2", net, x - 0.14, via - LAND_HALF, x + 0.14, via + LAND_HALF)
    shapes.via("via2", net, x, via)
    shapes.box("met3", net, x - LAND_HALF, via - LAND_HALF, x + LAND_HALF, via + LAND_HALF)
    if upper == "met4":
        shapes.box("met3", net, x - 0.245, via - 0.245, x + 0.245, via + 0.245)
        shapes.via("via3", net, x, via)
        shapes.box("met4", net, x - 0.2, via - 0.2, x + 0.2, via + 0.2)
    channel.served.add((net, x))
    return via


def draw_lines(shapes, channels, outer):
    """Draw the met3 lines with their landings and the met4 trees; return the port pins as (net, layer, x, y)."""
    pins = []
    for net, spec, landings, edge in LINES:
        x = line_x(spec, channels)
        ys = []
        for index, how in landings:
            if how == "pad":
                ys.append(interior_landing(shapes, channels[index], net, x))
            else:
                y = channels[index].level_y(net)
                channels[index].points[net].append(x)
                landing(shapes, net, x, y)
                ys.append(y)
        low, high = min(ys) - LAND_HALF, max(ys) + LAND_HALF
        if edge == "top":
            high = outer.top
        elif edge == "bottom":
            low = outer.bottom
        shapes.box("met3", net, x - LINE_HALF, low, x + LINE_HALF, high)
        if edge:
            pins.append((net, "met3", x, snap(high - 0.17 if edge == "top" else low + 0.17)))

    # Join every pad of a tree's net to one met4 spine, branch by branch
    for net, spine, edge in TREES:
        spine_x = line_x(spine, channels)
        ys = []
        for channel in channels:
            for x in sorted({px for one, px, _, _ in channel.pads if one == net}):
                y = interior_landing(shapes, channel, net, x, "met4")
                shapes.box("met4", net, min(x, spine_x) - TREE_HALF, y - TREE_HALF, max(x, spine_x) + TREE_HALF, y + TREE_HALF)
                ys.append(y)
        high = outer.top if edge == "top" else max(ys) + TREE_HALF
        shapes.box("met4", net, spine_x - TREE_HALF, min(ys) - TREE_HALF, spine_x + TREE_HALF, high)
        pins.append((net, "met4", spine_x, snap(high - 0.17)))
    return pins


def fill_wells(top, strips):
    """Draw one n-well and thick-oxide box over each p row, since HV wells closer than 2 um must merge."""
    for pair in strips:
        for row in pair:
            if row.kind != "p":
                continue
            box = db.DBox()
            for item in row.items:
                low, high = row.span(item.outline)
                box += db.DBox(item.x + item.outline.left, low, item.x + item.outline.right, high)
            for name in ("nwell", "hvi"):
                p.rect(top, name, snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))


def fill_seams(top, strips):
    """Fill the tap implant across the seam of two rows placed back to back, whose implants end 0.12 um apart."""
    rows = [row for pair in strips for row in pair]
    for lower, upper in zip(rows, rows[1:]):
        if lower.kind != upper.kind or lower.face == upper.face:
            continue
        implant = "psdm" if lower.kind == "n" else "nsdm"
        low = lower.span(lower.items[0].bulk)[1]
        high = upper.span(upper.items[0].bulk)[0]
        left = min(lower.left(), upper.left())
        right = max(lower.right(), upper.right())
        p.rect(top, implant, snap(left), snap(low), snap(right), snap(high))


def draw_rails(shapes, strips, channels, inner, riser_x):
    """Draw the VSS rails out to the ring and the VDD rails to the riser; return the riser's lowest y."""
    lowest = None
    for pair in strips:
        for row in pair:
            low, high = row.span(row.items[0].bulk)
            left = min(item.x + item.bulk.left for item in row.items)
            right = max(item.x + item.bulk.right for item in row.items)
            if row.kind == "n" and row is strips[-1][1]:
                shapes.box("met1", "VSS", left, low, right, high)
                for x in (left + 0.3, right - 0.3):
                    shapes.box("met1", "VSS", x - 0.2, high, x + 0.2, inner.top + 0.145)
            elif row.kind == "n":
                shapes.box("met1", "VSS", inner.left - 0.145, low, right, high)
            else:
                y = snap((low + high) / 2)
                shapes.box("met1", "VDD", riser_x - RISER_HALF, low, right, high)
                shapes.box("met1", "VDD", riser_x - 0.16, y - 0.13, riser_x + 0.16, y + 0.13)
                shapes.via("via", "VDD", riser_x, y)
                lowest = y if lowest is None else min(lowest, y)
    for channel in channels:
        if any(net == "VDD" for net, *_ in channel.pads):
            y = channel.level_y("VDD")
            channel.points["VDD"].append(riser_x)
            shapes.via("via", "VDD", riser_x, y)
    return lowest


def build(layout):
    """Draw pdm_core as a flat cell of layout and return it."""
    print(f"reading {NETLIST.relative_to(ROOT) if NETLIST.is_relative_to(ROOT) else NETLIST}")
    ports, elements = read_netlist(NETLIST, CELL)
    if ports != PORTS:
        raise PlanError(f"{CELL} has ports {ports}, expected {PORTS}")
    transistors = sum(1 for element in elements.values() if element.kind != "mim")
    print(f"{transistors} transistors and {len(elements) - transistors} MIM capacitors")

    # Find the track levels from a trial drawing with one level a net, then draw for real
    scratch = db.Layout()
    scratch.dbu = 0.001
    trial = draw(scratch, elements, None)
    levels = [assign_levels(channel, trial[1]) for channel in trial[0]]
    return draw(layout, elements, levels)[2]


def draw(layout, elements, levels):
    """Draw the core with the given track levels, or with one level a net for a trial; return the channels,
    the strapped nets and the cell."""
    top = layout.create_cell(CELL)
    shapes = Shapes(top)
    strips = build_rows(layout, elements)
    trial = levels is None
    if trial:
        levels = []
        for index, pair in enumerate(strips):
            nets = sorted({net for row in pair for item in row.items for net, _, _ in item.pads} | {
                net for net, _, landings, _ in LINES for strip, _ in landings if strip == index} | {"VDD", "IN"} | {
                elements[name].nets[0] for name, strip, *_ in CAPS if strip == index})
            levels.append([[net] for net in nets])
    tracks = stack_rows(strips, [len(found) for found in levels])
    for pair in strips:
        for row in pair:
            mirror = db.Trans.R0 if row.face == "up" else db.Trans.M0
            for item in row.items:
                top.insert(db.CellInstArray(item.cell.cell_index(), db.Trans(mirror, p.nm(item.x), p.nm(row.y))))
    channels = channels_of(strips, tracks, levels)
    record_pads(shapes, channels)
    for channel, pair in zip(channels, strips):
        if not trial:
            print(f"strip {STRIPS[channel.index]['name']}: rows {pair[0].right():.2f} and {pair[1].right():.2f} um wide, "
                  f"{len(channel.levels)} track levels")

    # Place the MIMs and find the ring
    placed = place_caps(elements, strips, channels)
    devices = db.DBox()
    for pair in strips:
        for row in pair:
            low, high = row.outline()
            devices += db.DBox(row.left(), low, row.right(), high)
    riser_x = snap(devices.left - 0.45)
    metal = db.DBox(riser_x - RISER_HALF, devices.bottom, riser_x + RISER_HALF, devices.top)
    for _, capm, *_ in placed:
        metal += capm.enlarged(0.9, 0.14)
    inner = devices.enlarged(RING_MARGIN, RING_MARGIN) + metal.enlarged(0.3, 0.3)
    inner = db.DBox(snap(inner.left), snap(inner.bottom), snap(inner.right), snap(inner.top))
    ring = p.guard_ring(top, inner, hv=True)
    outer = inner.enlarged(0.29, 0.29)

    # Draw wells, rails, lines, caps, then the channels that they extended
    fill_wells(top, strips)
    fill_seams(top, strips)
    lowest = draw_rails(shapes, strips, channels, inner, riser_x)
    pins = draw_lines(shapes, channels, outer)
    draw_caps(shapes, placed, channels, inner)
    strapped = {item.align for pair in strips for row in pair for item in row.items if item.align}
    if trial:
        return channels, strapped, top
    draw_channels(shapes, channels, strapped)
    draw_straps(shapes, strips)
    shapes.box("met2", "VDD", riser_x - 0.13, lowest - 0.16, riser_x + 0.13, outer.top)
    spacing = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
    shapes.close(spacing)
    shapes.check(spacing)

    # Keep unrelated met3 a capm.11 keep from every cap
    for name, capm, _, top_net, bottom_net, *_ in placed:
        zone = db.Region(db.Box(p.nm(capm.left), p.nm(capm.bottom), p.nm(capm.right), p.nm(capm.top))).sized(p.nm(CAP_KEEP) - 1)
        for net, region in shapes.found["met3"].items():
            if net != bottom_net and not (region & zone).is_empty():
                raise PlanError(f"{name}: met3 of {net} lies within {CAP_KEEP} um of its capm")

    # Label the ports
    p.label_pin(top, "met2", riser_x, snap(outer.top - 0.15), "VDD")
    p.label_pin(top, "met1", ring["bulk"].x, ring["bulk"].y, "VSS")
    for net, layer_name, x, y in pins:
        p.label_pin(top, layer_name, x, y, net)
    missing = [net for net in PORTS if net not in ("VDD", "VSS") and net not in [pin[0] for pin in pins]]
    if missing:
        raise PlanError(f"ports {missing} reach no pin")

    top.flatten(True)
    box = top.dbbox()
    print(f"{CELL} outline {box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.1f} um2")
    return channels, strapped, top


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/pdm_core.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        build(layout)
    except PlanError as error:
        sys.exit(f"{CELL}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(f"wrote {target}")


if __name__ == "__main__":
    main()

# ATRIS pixel core layout

import bisect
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

# The pixel puts the photodiode below the core, so IN always leaves at the bottom
BOTTOM_PORTS = {"IN"}

# Placement plan, rows from the bottom. An n row faces up and the p row above it is mirrored to face down,
# so each pair shares one channel for gates and drains; sources meet in the channel between pairs.
# "+w" leaves w um free. "CAP.bottom" and "CAP.top" are a MIM's plate contacts in one n row; the cap
# sits over the rows just right of its bottom contact, and its top contact must clear it by 1.34 um.
PARALLEL = {"XM1": ["XM1A", "XM1B", "XM1C", "XM1D", "XM1E", "XM1F"]}
SERIES = {"XM2": ["XM2A", "XM2B", "XM2C", "XM2D", "XM2E"]}
ROWS = [
    ("n", ["XCINT.bottom", "XM1", "XM3", "XSF", "XCINT.top", "XSD", "XFRN"]),
    ("p", ["XMP1", "XMP2"]),
    ("n", ["XCRES.bottom", "XM2", "XAB", "XCRES.top", "XQL", "XSP"]),
    ("p", ["XQA", "XENP", "XQH", "XQA2", "XRC", "XNBS", "XFRP"]),
    ("n", ["XQR", "XRF", "XRG", "XRE", "XRH", "XRD", "XENN", "XD1N", "XD1G", "XC1.bottom", "XD1F", "XD1IN", "XC1.top", "XD1K", "XSON1", "XSON2"]),
    ("p", ["XMP3", "XRS", "XRB", "XRA", "XRA2", "XSOA", "XD1T", "XD1R", "XD1IP", "XD1P"]),
    ("n", ["XNBD", "XC2.bottom", "XPF", "XPE1", "XPE2", "XD2N", "XD2K", "XD2F", "XD2G", "XC2.top"]),
    ("p", ["XPC", "XPB", "XPA", "XD1S", "XD2P", "XD2R", "XD2S", "XSOB"]),
]

# Routing geometry in um: met2 stubs, met1 tracks, met3 trunks
SPACE = 0.14
STUB_HALF = 0.13
STUB_END = 0.16
TRACK_HALF = 0.13
TRACK_END = 0.16
LAND_HALF = 0.185
LAND_END = 0.15
TRUNK_HALF = 0.17
TRUNK_SPACE = 0.3
PITCH = 0.40
EDGE = 0.30
CLEAR = 0.3
SLACK = 0.4
SLOT = 0.8
RING_MARGIN = 0.55
METAL_MARGIN = 0.15
ROW_GAP = {("n", "n"): 0.7, ("n", "p"): 0.7, ("p", "n"): 0.25, ("p", "p"): 2.0}
MIM_KEEP = 1.34
PLATE_KEEP = 1.2
MIM_GAP = 1.5
NUDGE = 0.7
NUDGES = 12


class PlanError(Exception):
    """The netlist and the placement plan disagree, or the plan cannot be routed."""


class Knot(PlanError):
    """Stubs in a channel that order each other in a cycle."""

    def __init__(self, channel, nets):
        super().__init__(f"channel {channel}: stubs of {nets} block each other")
        self.channel, self.nets = channel, nets


class Blocked(PlanError):
    """A routing clash that moving one n-row item to the right may clear."""

    def __init__(self, item, reason):
        super().__init__(reason)
        self.item = item


@dataclass
class Element:
    """One netlist device: its kind, nets in netlist order and sizes."""

    name: str
    kind: str
    nets: list
    w: float
    l: float


@dataclass
class Spec:
    """One planned row item: a transistor, fingers, a series stack, a MIM plate contact or free space."""

    form: str
    name: str = ""
    element: Element = None
    count: int = 1
    nets: tuple = ()
    diodes: bool = False
    plate: str = ""
    gap: float = 0.0


@dataclass
class Item:
    """A drawn row item: its cell, outline, terminals to route and place in the row."""

    name: str
    kind: str
    cell: object
    outline: object
    terminals: list = field(default_factory=list)
    x: float = 0.0
    bulk: object = None
    cap: str = ""
    plate: str = ""
    size: tuple = ()
    pad_y: float = 0.0


@dataclass
class Terminal:
    """A device terminal to route: net, role, local stub x and via y, and the way chosen for it."""

    item: Item
    role: str
    net: str
    x: float
    y: float
    way: str = ""
    channel: int = -1
    sides: tuple = ()
    across: int = -1
    pin: object = None


@dataclass
class Pin:
    """Where a net's met2 enters a channel: a stub from above or below, or a trunk landing."""

    net: str
    x: float
    side: str
    half: float = STUB_HALF
    terminal: Terminal = None


@dataclass
class Trunk:
    """A met3 riser joining a net's tracks in two channels, or leading a port from a channel to the edge."""

    net: str
    channels: list
    low: int
    high: int
    x: float = 0.0
    landings: dict = field(default_factory=dict)


@dataclass
class Segment:
    """A piece of a net's track between two of its stub columns."""

    net: str
    low: float
    high: float
    pins: list
    reach: tuple = ()
    level: int = -1


@dataclass
class Route:
    """A routed channel: its segments, the gap above each level, and the levels each pin meets."""

    segments: list
    gaps: list
    levels: int
    touches: dict


@dataclass
class Plan:
    """Everything routing decided: row origins, channel routes and level ys, trunks and MIM boxes."""

    origins: list
    routes: dict
    level_ys: dict
    trunks: list
    caps: dict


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


def check_parallel(name, members, elements):
    """Return the shared element of a parallel group, refusing any member that differs."""
    first = elements[members[0]]
    for member in members[1:]:
        other = elements[member]
        if (other.kind, other.nets, other.w, other.l) != (first.kind, first.nets, first.w, first.l):
            raise PlanError(f"{name}: {member} is not parallel to {members[0]}; nets or size differ")
    return first


def check_series(name, members, elements):
    """Return the chain's drain, gate, source and bulk, and whether each gate is tied to its own drain."""
    chain = [elements[member] for member in members]
    first = chain[0]
    for one in chain:
        if (one.kind, one.w, one.l, one.nets[3]) != (first.kind, first.w, first.l, first.nets[3]):
            raise PlanError(f"{name}: {one.name} differs from {first.name} in kind, size or bulk")
    for upper, lower in zip(chain, chain[1:]):
        if upper.nets[2] != lower.nets[0]:
            raise PlanError(f"{name}: the source of {upper.name} is not the drain of {lower.name}")
    inner = {one.nets[2] for one in chain[:-1]}
    for other in elements.values():
        if other.name not in members and inner & set(other.nets):
            raise PlanError(f"{name}: inner node {sorted(inner & set(other.nets))} also reaches {other.name}")
    joined = all(one.nets[1] == first.nets[1] for one in chain) and first.nets[1] == first.nets[0]
    diodes = all(one.nets[1] == one.nets[0] for one in chain)
    if not (joined or diodes):
        raise PlanError(f"{name}: its gates are neither joined to the top drain nor each tied to its own drain")
    return (first.nets[0], first.nets[1], chain[-1].nets[2], first.nets[3]), diodes and not joined


def expand_plan(elements, plan):
    """Check the plan against the netlist; return the rows as (kind, [Spec])."""
    placed, rows = {}, []
    for index, (kind, names) in enumerate(plan):
        if kind not in RAILS:
            raise PlanError(f"row {index}: kind {kind} is neither n nor p")
        specs = []
        for name in names:
            if name.startswith("+"):
                specs.append(Spec("gap", gap=float(name[1:])))
                continue
            base, _, plate = name.partition(".")
            members = PARALLEL.get(base) or SERIES.get(base) or [base]
            for member in members:
                if member not in elements:
                    raise PlanError(f"row {index}: {member} is not in the netlist")
                if (member, plate) in placed:
                    raise PlanError(f"row {index}: {name} is placed twice")
                placed[(member, plate)] = index
            element = elements[members[0]]
            if element.kind == "mim":
                if plate not in ("top", "bottom"):
                    raise PlanError(f"row {index}: place {base} as {base}.bottom and {base}.top")
                if kind != "n":
                    raise PlanError(f"row {index}: MIM contacts go in n rows, where no well needs bridging")
                specs.append(Spec("plate", base, element, plate=plate))
            elif element.kind != kind:
                raise PlanError(f"row {index}: {name} is a {element.kind}fet in a {kind} row")
            elif base in PARALLEL:
                element = check_parallel(base, members, elements)
                specs.append(Spec("parallel", base, element, len(members), tuple(element.nets)))
            elif base in SERIES:
                nets, diodes = check_series(base, members, elements)
                specs.append(Spec("series", base, element, len(members), nets, diodes))
            else:
                specs.append(Spec("single", base, element, 1, tuple(element.nets)))
        rows.append((kind, specs))
    for name, element in elements.items():
        for plate in (["bottom", "top"] if element.kind == "mim" else [""]):
            if (name, plate) not in placed:
                raise PlanError(f"{name}{'.' + plate if plate else ''} is in the netlist but not in the plan")
    for name, element in elements.items():
        if element.kind == "mim":
            if placed[(name, "top")] != placed[(name, "bottom")]:
                raise PlanError(f"{name}: both plate contacts must sit in one row")
            order = [spec.plate for spec in rows[placed[(name, "top")]][1] if spec.name == name]
            if order != ["bottom", "top"]:
                raise PlanError(f"{name}: its bottom contact must come before its top contact")
    return rows


def via1(cell, x, y, wide=False):
    """Draw a via1 cut with met1 and met2 pads, the 0.085 um enclosure along y, or along x when wide."""
    a, b = (0.16, 0.13) if wide else (0.13, 0.16)
    p.rect(cell, "via", snap(x - 0.075), snap(y - 0.075), snap(x + 0.075), snap(y + 0.075))
    p.rect(cell, "met1", snap(x - a), snap(y - b), snap(x + a), snap(y + b))
    p.rect(cell, "met2", snap(x - a), snap(y - b), snap(x + a), snap(y + b))


def columns(l, count):
    """Left edges of a primitive transistor's contact columns, in um from its diffusion corner."""
    pitch = (p.SOURCE_DRAIN + p.nm(l)) / 1000
    return [snap(i * pitch + p.GATE_TO_CONTACT / 1000) for i in range(count + 1)]


def rail_strip():
    """The tap strip's met1 box of any primitive transistor, which the row rail follows."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    return p.nfet_hv(scratch.create_cell("dry"), 0, 0, 0.42, 0.5)["bulk"].box


def draw_transistor(layout, spec, kind):
    """Draw a transistor item in its own cell with terminal vias and rail straps; return the Item."""
    cell = layout.create_cell(f"{CELL}_{spec.name}")
    rail = RAILS[kind]
    drain, gate, source, bulk = spec.nets
    element = spec.element
    series = spec.form == "series"
    if series:
        stack = p.nfet_hv_stack if kind == "n" else p.pfet_hv_stack
        device = stack(cell, 0, 0, element.w, element.l, spec.count, diode=spec.diodes)
        if spec.diodes:
            gate = None
    else:
        make = p.nfet_hv if kind == "n" else p.pfet_hv
        device = make(cell, 0, 0, element.w, element.l, nf=spec.count)
    if bulk != rail:
        raise PlanError(f"{spec.name}: bulk {bulk} differs from the {kind} row's {rail}, which its tap joins")
    item = Item(spec.name, "device", cell, device.box, bulk=device["bulk"].box)
    cols = columns(element.l, spec.count)
    sources = [0] if series else list(range(0, spec.count + 1, 2))
    drains = [spec.count] if series else list(range(1, spec.count + 1, 2))

    # Strap the source to the rail, or give it a via
    if source == rail:
        for i in sources:
            p.rect(cell, "met1", snap(cols[i] - 0.03), item.bulk.top, snap(cols[i] + 0.2), device["source"].box.bottom)
    else:
        x, y = snap(cols[0] + 0.085), snap(device["source"].box.bottom + 0.13)
        via1(cell, x, y, wide=True)
        item.terminals.append(Terminal(item, "source", source, x, y))

    # Give the drain a via, and drop it to the rail when it is the rail's net
    x, y = snap(cols[drains[0]] + 0.085), snap(device["drain"].box.top - 0.1)
    via1(cell, x, y, wide=True)
    if drain == rail:
        rail_y = snap(item.bulk.bottom + 0.1)
        via1(cell, x, rail_y, wide=True)
        p.rect(cell, "met2", snap(x - STUB_HALF), rail_y, snap(x + STUB_HALF), y)
    else:
        item.terminals.append(Terminal(item, "drain", drain, x, y))

    # Give the gate a via
    if gate is not None:
        if gate == rail:
            raise PlanError(f"{spec.name}: a gate on {rail} cannot pass its source column to the rail")
        x, y = snap(cols[0] + 0.04), snap(device["gate"].box.top - 0.1)
        via1(cell, x, y, wide=True)
        item.terminals.append(Terminal(item, "gate", gate, x, y))
    return item


def draw_plate(layout, spec, kind, rail):
    """Draw a MIM plate contact slot; a plate on the rail's net drops straight onto the rail."""
    element = spec.element
    net = element.nets[0] if spec.plate == "top" else element.nets[1]
    cell = layout.create_cell(f"{CELL}_{spec.name}_{spec.plate}")
    item = Item(f"{spec.name}.{spec.plate}", "plate", cell, db.DBox(0, 0, SLOT, 0), cap=spec.name,
                plate=spec.plate, size=(element.w, element.l), bulk=rail)
    upper = "met4" if spec.plate == "top" else "met3"
    if net == RAILS[kind]:
        item.pad_y = snap(rail.center().y)
        p.via_stack(cell, SLOT / 2, item.pad_y, upper, "met1")
    else:
        item.pad_y = snap(rail.top + 1.2)
        p.via_stack(cell, SLOT / 2, item.pad_y, upper, "met2")
        item.terminals.append(Terminal(item, "plate", net, SLOT / 2, item.pad_y))
    return item


def draw_items(layout, specs):
    """Draw every planned item once; return the rows as (kind, [Item or gap width])."""
    rail = rail_strip()
    rows = []
    for index, (kind, row_specs) in enumerate(specs):
        items = []
        for spec in row_specs:
            if spec.form == "gap":
                if kind == "p" and spec.gap < ROW_GAP[("p", "p")]:
                    raise PlanError(f"row {index}: pfet wells closer than {ROW_GAP[('p', 'p')]} um must abut")
                if kind == "n" and spec.gap < ROW_GAP[("n", "n")]:
                    raise PlanError(f"row {index}: nfets closer than {ROW_GAP[('n', 'n')]} um must abut")
                items.append(spec.gap)
            elif spec.form == "plate":
                items.append(draw_plate(layout, spec, kind, rail))
            else:
                items.append(draw_transistor(layout, spec, kind))
        rows.append((kind, items))
    return rows


def line_up(drawn, nudges):
    """Set each item's x from the left, with free space where the plan or a nudge asks; return the rows."""
    rows = []
    for kind, entries in drawn:
        items, cursor = [], 0.0
        for entry in entries:
            if isinstance(entry, float):
                cursor = snap(cursor + entry)
                continue
            cursor = snap(cursor + nudges.get(entry.name, 0.0))
            entry.x = snap(cursor - entry.outline.left)
            cursor = snap(entry.x + entry.outline.right)
            for terminal in entry.terminals:
                terminal.way, terminal.channel, terminal.pin = "", -1, None
            items.append(entry)
        if not any(item.kind == "device" for item in items):
            raise PlanError(f"a {kind} row holds no transistor")
        rows.append((kind, items))
    return rows


def row_extent(kind, items):
    """Local y extents of a row, mirrored for p rows: metal (met1 and met2) and device outline."""
    metal, outline = db.DBox(), db.DBox()
    for item in items:
        for name in ("met1", "met2"):
            metal += item.cell.dbbox_per_layer(p.layer(item.cell, name))
        if item.kind == "device":
            outline += item.outline
    if kind == "p":
        metal = db.DBox(metal.left, -metal.top, metal.right, -metal.bottom)
        outline = db.DBox(outline.left, -outline.top, outline.right, -outline.bottom)
    return metal, outline


def choose_ways(rows):
    """Send gates to the pair's channel and sources the other way; drains and plates go where their net is."""
    count = len(rows)
    for index, (kind, items) in enumerate(rows):
        gate_side = index + 1 if kind == "n" else index
        source_side = index if kind == "n" else index + 1
        across = index - 1 if kind == "n" else index + 1
        for item in items:
            for terminal in item.terminals:
                terminal.sides = (gate_side, source_side)
                if terminal.net in RAILS.values():
                    if terminal.role != "gate" and 0 <= across < count and rows[across][0] != kind \
                            and RAILS[rows[across][0]] == terminal.net:
                        terminal.way, terminal.channel, terminal.across = "rail", source_side, across
                        continue
                    raise PlanError(f"{item.name}: its {terminal.role} on {terminal.net} has no rail to reach")
                if terminal.role == "gate":
                    terminal.way, terminal.channel = "channel", gate_side
                elif terminal.role == "source":
                    terminal.way, terminal.channel = "channel", source_side
    forced = defaultdict(int)
    for _, items in rows:
        for item in items:
            for terminal in item.terminals:
                if terminal.way:
                    forced[(terminal.net, terminal.channel)] += 1
    for _, items in rows:
        for item in items:
            for terminal in item.terminals:
                if not terminal.way:
                    gate_side, source_side = terminal.sides
                    away = forced[(terminal.net, source_side)] > forced[(terminal.net, gate_side)]
                    terminal.way, terminal.channel = "channel", source_side if away else gate_side


def terminal_x(item, terminal):
    """The terminal's stub x in the core."""
    return snap(item.x + terminal.x)


def collect_pins(rows, trunks):
    """Gather each channel's stubs and trunk landings."""
    pins = defaultdict(list)
    for index, (kind, items) in enumerate(rows):
        for item in items:
            for terminal in item.terminals:
                if terminal.way == "channel":
                    side = "lower" if terminal.channel == index + 1 else "upper"
                    terminal.pin = Pin(terminal.net, terminal_x(item, terminal), side, terminal=terminal)
                    pins[terminal.channel].append(terminal.pin)
    for trunk in trunks:
        trunk.landings = {}
        for channel in trunk.channels:
            same = [pin for pin in pins[channel] if pin.side == "landing" and pin.net == trunk.net and pin.x == trunk.x]
            if not same:
                same = [Pin(trunk.net, trunk.x, "landing", LAND_HALF)]
                pins[channel].append(same[0])
            trunk.landings[channel] = same[0]
    return pins


def plan_trunks(rows, pins, banned, right):
    """Join each net's tracks in successive channels with met3 trunks, and lead ports out to the edge."""
    count = len(rows)
    channels = defaultdict(set)
    for channel, found in pins.items():
        for pin in found:
            channels[pin.net].add(channel)
    trunks = []
    for net, found in sorted(channels.items()):
        found = sorted(found)
        for a, b in zip(found, found[1:]):
            trunks.append(Trunk(net, [a, b], 2 * a, 2 * b))
        if net in PORTS:
            if net in BOTTOM_PORTS or found[0] <= count - found[-1]:
                trunks.append(Trunk(net, [found[0]], -1, 2 * found[0]))
            else:
                trunks.append(Trunk(net, [found[-1]], 2 * found[-1], 2 * count + 1))
    trunks.sort(key=lambda trunk: (trunk.low - trunk.high, trunk.net, trunk.low))
    grid = [snap(0.3 + 0.05 * i) for i in range(int((right - 0.6) / 0.05) + 1)]
    ordered = {channel: sorted(found, key=lambda pin: pin.x) for channel, found in pins.items()}
    xs = {channel: [pin.x for pin in found] for channel, found in ordered.items()}
    done = []
    for trunk in trunks:
        mine = {channel: [pin for pin in pins[channel] if pin.net == trunk.net] for channel in trunk.channels}
        landed = {other.x for other in done if other.net == trunk.net and set(other.channels) & set(trunk.channels)}
        own = sorted({pin.x for group in mine.values() for pin in group} | landed)
        crossing = [other for other in done if other.low <= trunk.high and trunk.low <= other.high]
        walls = [(low, high) for net, low, high, first, last in banned
                 if net in (None, trunk.net) and first <= trunk.high and trunk.low <= last]
        best = None
        for x in sorted(set(grid) | set(own)):
            if not 0.3 <= x <= right - 0.3:
                continue
            if any(0 < abs(x - other) < LAND_HALF + STUB_HALF + SPACE for other in own):
                continue
            if any(abs(x - other.x) < 2 * TRUNK_HALF + TRUNK_SPACE and not (other.net == trunk.net and other.x == x)
                   for other in crossing):
                continue
            if any(low <= x <= high for low, high in walls):
                continue

            # Weigh the track stretched to reach x, and every new order the landing forces on other stubs
            cost = 0.0
            for channel in trunk.channels:
                spread = [pin.x for pin in mine[channel]]
                cost += 1.5 * (max(0.0, min(spread) - x) + max(0.0, x - max(spread)))
                sides = {pin.side for pin in mine[channel] if pin.x == x}
                near = ordered[channel][bisect.bisect_left(xs[channel], x - 0.6):bisect.bisect_right(xs[channel], x + 0.6)]
                for pin in near:
                    if pin.net == trunk.net or abs(pin.x - x) >= pin.half + LAND_HALF + SPACE:
                        continue
                    if not ("upper" in sides and pin.side != "upper" or "lower" in sides and pin.side != "lower"):
                        cost += 20.0
            if best is None or cost < best[0]:
                best = (cost, x)
        if best is None:
            raise PlanError(f"no free x for a {trunk.net} trunk from position {trunk.low} to {trunk.high}")
        trunk.x = best[1]
        done.append(trunk)
    return done


def split_nets(pins):
    """Cut each net's track at its stub columns so that the pieces may sit at different levels."""
    by_net = defaultdict(list)
    for pin in pins:
        by_net[pin.net].append(pin)
    segments = []
    for net, group in sorted(by_net.items()):
        stubs = sorted({pin.x for pin in group if pin.side != "landing"})
        landings = [pin for pin in group if pin.side == "landing"]
        points = stubs or [landings[0].x]
        pairs = list(zip(points, points[1:])) or [(points[0], points[0])]
        pieces = [Segment(net, low, high, [pin for pin in group if pin.side != "landing" and pin.x in (low, high)])
                  for low, high in pairs]

        # Stretch the end pieces over landings beyond the stubs, since a landing never splits a track
        outer = [landing.x for landing in landings]
        pieces[0].low = min([pieces[0].low] + outer)
        pieces[-1].high = max([pieces[-1].high] + outer)
        for landing in landings:
            next(piece for piece in pieces if piece.low <= landing.x <= piece.high).pins.append(landing)
        for piece in pieces:
            left = max([TRACK_END] + [pin.half for pin in piece.pins if pin.x == piece.low])
            right = max([TRACK_END] + [pin.half for pin in piece.pins if pin.x == piece.high])
            piece.reach = (piece.low - left, piece.high + right)
        segments.extend(pieces)
    return segments


def route_channel(index, pins, floor=None):
    """Give each track segment a level so that no two nets' met2 overlap; return the Route.

    floor gives the lower row's metal top under an x span; segments over tall devices then wait for the
    levels to rise past them, and shorter ones fill the levels below.
    """
    segments = split_nets(pins)
    owners = defaultdict(list)
    for number, segment in enumerate(segments):
        for pin in segment.pins:
            owners[id(pin)].append(number)

    # Order segments wherever a stub from above would cross one from below
    below = defaultdict(set)
    for a in pins:
        for b in pins:
            if a.net == b.net or abs(a.x - b.x) >= a.half + b.half + SPACE:
                continue
            if a.side == "upper" and b.side in ("lower", "landing") or a.side == "landing" and b.side == "lower":
                for upper in owners[id(a)]:
                    below[upper].update(owners[id(b)])
            elif a.side == b.side and a.side != "landing":
                raise PlanError(f"channel {index}: stubs of {a.net} and {b.net} at x = {a.x} and {b.x} clash")

    # Fill levels from the bottom, left edge first
    lows = {number: floor(*segment.reach) + EDGE if floor else 0.0 for number, segment in enumerate(segments)}
    remaining, level, height = set(range(len(segments))), 0, None
    while remaining:
        ready = sorted((number for number in remaining if not below[number] & remaining),
                       key=lambda number: segments[number].reach)
        if not ready:
            raise Knot(index, sorted({segments[number].net for number in remaining if below[number] & remaining}))
        lowest = min(lows[number] for number in ready)
        height = lowest if height is None else max(height + PITCH, lowest)
        ready = [number for number in ready if lows[number] <= height + SLACK]
        last = None
        for number in ready:
            segment = segments[number]
            if last is not None and not (segment.net == last.net and segment.low == last.high) \
                    and segment.reach[0] < last.reach[1] + SPACE:
                continue
            segment.level = level
            remaining.discard(number)
            last = segment
        level += 1

    # Widen a gap where the ends of two stubs face each other across it
    touches = {id(pin): sorted(segments[number].level for number in owners[id(pin)]) for pin in pins}
    gaps = [PITCH] * max(level - 1, 0)
    for a in pins:
        for b in pins:
            if a.net == b.net or a.side == "lower" or b.side == "upper" or abs(a.x - b.x) >= a.half + b.half + SPACE:
                continue
            a_low, b_high = touches[id(a)][0], touches[id(b)][-1]
            if a_low <= b_high and not (a.side == b.side == "landing" and a_low != b_high):
                raise PlanError(f"channel {index}: {a.net} and {b.net} overlap at x = {a.x}")
            if a_low == b_high + 1:
                ends = (LAND_END if a.side == "landing" else STUB_END) + (LAND_END if b.side == "landing" else STUB_END)
                gaps[b_high] = max(gaps[b_high], snap(ends + SPACE))
    return Route(segments, gaps, level, touches)


def knotted_landings(knot, pins, trunks):
    """Ban each landing in a knot from the stretch where it would sit against another net's stub."""
    found = []
    for trunk in trunks:
        landing = trunk.landings.get(knot.channel)
        if landing is None or trunk.net not in knot.nets:
            continue
        for pin in pins:
            reach = pin.half + LAND_HALF + SPACE
            if pin.net != trunk.net and pin.side != "landing" and abs(pin.x - landing.x) < reach:
                found.append((trunk.net, snap(pin.x - reach), snap(pin.x + reach), 2 * knot.channel, 2 * knot.channel))
    return found


def knotted_item(knot, pins, rows):
    """Pick an n-row item whose stub takes part in a knot, to move it aside."""
    found = []
    for a in pins:
        for b in pins:
            if a.side == "upper" and b.side == "lower" and a.net != b.net and {a.net, b.net} <= set(knot.nets) \
                    and abs(a.x - b.x) < a.half + b.half + SPACE:
                found += [pin.terminal.item for pin in (a, b)]
    n_items = {item.name for kind, items in rows if kind == "n" for item in items}
    found = [item for item in found if item.name in n_items]
    if not found:
        raise knot
    return max(found, key=lambda item: item.x).name


def check_rail_drops(rows, pins):
    """Refuse a rail drop that would cross another net's stub in the channel it spans."""
    n_items = {item.name for kind, items in rows if kind == "n" for item in items}
    for kind, items in rows:
        for item in items:
            for terminal in item.terminals:
                if terminal.way != "rail":
                    continue
                x = terminal_x(item, terminal)
                for pin in pins[terminal.channel]:
                    if abs(pin.x - x) < pin.half + STUB_HALF + SPACE:
                        other = pin.terminal.item.name if pin.terminal else item.name
                        name = item.name if item.name in n_items else other
                        raise Blocked(name, f"{item.name}: its drop to the {terminal.net} rail at x = {x} "
                                            f"crosses {pin.net} in channel {terminal.channel}")


def well_box(items):
    """The box that fills a p row's wells in the row's unmirrored coordinates, since wells of unequal depth
    side by side leave notches narrower than the 2 um HV n-well spacing."""
    box = db.DBox()
    for item in items:
        if item.kind == "device":
            box += item.outline.moved(item.x, 0)
    return box


@dataclass
class Profile:
    """A row's items seen from a channel: x span, metal and outline y in row coordinates, mirrored for p."""

    left: float
    right: float
    metal: tuple
    outline: tuple = None


def profiles(kind, items):
    """The row's items and its rail as Profiles."""
    found = []
    for item in items:
        metal = db.DBox()
        for name in ("met1", "met2"):
            metal += item.cell.dbbox_per_layer(p.layer(item.cell, name))
        low, high = (metal.bottom, metal.top) if kind == "n" else (-metal.top, -metal.bottom)
        outline = (item.outline.bottom, item.outline.top) if kind == "n" and item.kind == "device" else None
        found.append(Profile(item.x + item.outline.left, item.x + item.outline.right, (low, high), outline))
    if kind == "p":
        well = well_box(items)
        found.append(Profile(well.left, well.right, None, (-well.top, -well.bottom)))
    bulk = items[0].bulk
    rail = (bulk.bottom, bulk.top) if kind == "n" else (-bulk.top, -bulk.bottom)
    found.append(Profile(-1e9, 1e9, rail))
    return found


def reach_of(shapes, low, high, side):
    """The highest metal top (side +1) or lowest metal bottom (side -1) of shapes within [low, high] in x."""
    found = [shape.metal[1] if side > 0 else -shape.metal[0] for shape in shapes
             if shape.metal and shape.left < high + CLEAR and low - CLEAR < shape.right]
    return side * max(found)


def floor(shapes, channel):
    """The lower row's metal top under an x span, for a channel between two rows; None for the outer ones."""
    if not 0 < channel < len(shapes):
        return None
    return lambda low, high: reach_of(shapes[channel - 1], low, high, 1)


def stack(rows, extents, routes):
    """Place rows and channels from the bottom, each level as low as the rows beneath its segments allow."""
    heights = {channel: (2 * EDGE + sum(route.gaps)) if route.levels else 0.0 for channel, route in routes.items()}
    shapes = [profiles(kind, items) for kind, items in rows]
    origins, level_ys = [snap(heights[0] - extents[0][0].bottom)], {}
    for index in range(1, len(rows)):
        base, route = origins[-1], routes[index]
        gap = ROW_GAP[(rows[index - 1][0], rows[index][0])]

        # Raise each level over the lower row's metal beneath its segments
        ys, needs = [], []
        for level in range(route.levels):
            segments = [segment for segment in route.segments if segment.level == level]
            need = max(base + reach_of(shapes[index - 1], *segment.reach, 1) + EDGE for segment in segments)
            ys.append(snap(need if level == 0 else max(ys[-1] + route.gaps[level - 1], need)))
            needs += [ys[-1] + EDGE - reach_of(shapes[index], *segment.reach, -1) for segment in segments]
        if ys:
            level_ys[index] = ys

        # Lift the upper row clear of the levels, and its items clear of the lower row's
        for lower in shapes[index - 1]:
            for upper in shapes[index]:
                if lower.metal and upper.metal and lower.left < upper.right + CLEAR and upper.left < lower.right + CLEAR:
                    needs.append(base + lower.metal[1] + CLEAR - upper.metal[0])
                if lower.outline and upper.outline and lower.left < upper.right + gap and upper.left < lower.right + gap:
                    needs.append(base + lower.outline[1] + gap - upper.outline[0])
        origins.append(snap(max(needs)))

    # Stack the outer channels flat against their rows
    for channel, row, side in ((0, 0, -1), (len(rows), len(rows) - 1, 1)):
        route = routes[channel]
        if route.levels:
            edge = origins[row] + (extents[row][0].bottom - heights[channel] if side < 0 else extents[row][0].top)
            level_ys[channel] = [snap(edge + EDGE + sum(route.gaps[:level])) for level in range(route.levels)]
    return origins, level_ys


def via_y(kind, origin, terminal):
    """Global y of a terminal's via."""
    return snap(origin + (terminal.y if kind == "n" else -terminal.y))


def cap_boxes(rows, origins):
    """Each MIM's capm box, met3 bottom plate box and contact centres, from its plate contact slots."""
    ends, sizes = defaultdict(dict), {}
    for index, (kind, items) in enumerate(rows):
        for item in items:
            if item.kind == "plate":
                ends[item.cap][item.plate] = db.DPoint(snap(item.x + SLOT / 2), snap(origins[index] + item.pad_y))
                sizes[item.cap] = item.size
    caps = {}
    for cap, contact in ends.items():
        width, length = sizes[cap]
        bottom, top = contact["bottom"], contact["top"]
        left = snap(bottom.x + 0.44)
        low = snap((bottom.y + top.y) / 2 - length / 2)
        capm = db.DBox(left, low, snap(left + width), snap(low + length))
        plate = db.DBox(capm.left - 0.74, capm.bottom - 0.14, capm.right + 0.14, capm.top + 0.14)
        if not (capm.bottom + 0.25 <= top.y <= capm.top - 0.25 and plate.bottom + 0.245 <= bottom.y <= plate.top - 0.245):
            raise PlanError(f"{cap}: its plate contacts are too far apart in y for a {length} um cap")
        need = snap(capm.right + MIM_KEEP + 0.3)
        if top.x < need:
            raise Blocked(f"{cap}.top", f"{cap}.top sits at x = {top.x} but must lie right of x = {need}")
        caps[cap] = (capm, plate, top, bottom)

    # Keep each MIM's met3 clear of the other MIMs
    for cap, (capm, plate, top, _) in caps.items():
        pad = db.DBox(top.x - 0.245, top.y - 0.245, top.x + 0.245, top.y + 0.245)
        for other, (other_capm, other_plate, _, _) in caps.items():
            if other == cap:
                continue
            if plate.enlarged(MIM_GAP, MIM_GAP).overlaps(other_plate) or pad.enlarged(MIM_KEEP, MIM_KEEP).overlaps(
                    other_capm) or pad.enlarged(PLATE_KEEP, PLATE_KEEP).overlaps(other_plate):
                mover = cap if capm.left >= other_capm.left else other
                raise Blocked(f"{mover}.bottom", f"{cap} and {other} sit closer than the MIM spacing rules allow")
    return caps


def cap_clashes(caps, trunks, routes, level_ys):
    """Bans for trunks whose met3 comes within the MIM spacing rules of a cap, from their drawn y span."""
    zones = []
    for capm, plate, top, _ in caps.values():
        zones.append(capm.enlarged(MIM_KEEP, MIM_KEEP) + plate.enlarged(PLATE_KEEP, PLATE_KEEP))
        zones.append(db.DBox(top.x, top.y, top.x, top.y).enlarged(0.245 + TRUNK_SPACE, 0.245 + TRUNK_SPACE))
    found = []
    for trunk in trunks:
        ys = [level_ys[channel][routes[channel].touches[id(trunk.landings[channel])][0]] for channel in trunk.channels]
        low = -1e9 if trunk.low < 0 else min(ys) - TRUNK_HALF
        high = 1e9 if trunk.high > 2 * len(routes) else max(ys) + TRUNK_HALF
        for zone in zones:
            if zone.left < trunk.x + TRUNK_HALF and trunk.x - TRUNK_HALF < zone.right and zone.bottom < high \
                    and low < zone.top:
                found.append((trunk.net, snap(zone.left - TRUNK_HALF), snap(zone.right + TRUNK_HALF),
                              trunk.low, trunk.high))
    return found


def route(rows, extents):
    """Route the channels and trunks, moving trunks that stray near a MIM or knot a channel; return the Plan."""
    right = max(item.x + item.outline.right for _, items in rows for item in items)
    choose_ways(rows)
    banned = []
    for _ in range(40):
        pins = collect_pins(rows, [])
        trunks = plan_trunks(rows, pins, banned, right)
        pins = collect_pins(rows, trunks)
        check_rail_drops(rows, pins)
        shapes = [profiles(kind, items) for kind, items in rows]
        try:
            routes = {channel: route_channel(channel, pins[channel], floor(shapes, channel))
                      for channel in range(len(rows) + 1)}
        except Knot as knot:
            stubs = [pin for pin in pins[knot.channel] if pin.side != "landing"]
            try:
                route_channel(knot.channel, stubs, floor(shapes, knot.channel))
            except Knot as tight:
                raise Blocked(knotted_item(tight, stubs, rows), str(tight))
            found = knotted_landings(knot, pins[knot.channel], trunks)
            if not found or set(found) <= set(banned):
                raise
            banned = sorted(set(banned) | set(found), key=str)
            continue
        origins, level_ys = stack(rows, extents, routes)
        caps = cap_boxes(rows, origins)
        found = cap_clashes(caps, trunks, routes, level_ys)
        if not found:
            return Plan(origins, routes, level_ys, trunks, caps)
        banned = sorted(set(banned) | set(found), key=str)
    raise PlanError("the trunks do not settle clear of the MIMs and of each other")


def ring_box(rows, extents, origins, level_ys):
    """The guard ring's inner box, clear of wells and implants and, more closely, of routing; and the VDD riser x."""
    devices, metal = db.DBox(), db.DBox()
    for index, (kind, items) in enumerate(rows):
        row_metal, outline = extents[index]
        left = min(item.x + item.outline.left for item in items)
        right = max(item.x + item.outline.right for item in items)
        devices += db.DBox(left, origins[index] + outline.bottom, right, origins[index] + outline.top)
        metal += db.DBox(left, origins[index] + row_metal.bottom, right, origins[index] + row_metal.top)
    for ys in level_ys.values():
        metal += db.DBox(devices.left, ys[0] - STUB_END, devices.right, ys[-1] + STUB_END)
    vdd_x = snap(devices.right + 0.2)
    metal += db.DBox(vdd_x - 0.16, metal.bottom, vdd_x + 0.16, metal.top)
    inner = devices.enlarged(RING_MARGIN, RING_MARGIN) + metal.enlarged(METAL_MARGIN, METAL_MARGIN)
    return db.DBox(snap(inner.left), snap(inner.bottom), snap(inner.right), snap(inner.top)), vdd_x


def draw(top, rows, extents, plan):
    """Place the row cells and draw rails, stubs, tracks, trunks, MIMs, the VDD riser, the ring and labels."""
    count = len(rows)
    origins, routes, level_ys = plan.origins, plan.routes, plan.level_ys

    def levels(channel, pin):
        """The ys of the track levels a pin meets."""
        return [level_ys[channel][level] for level in routes[channel].touches[id(pin)]]

    # Place the row cells
    for index, (kind, items) in enumerate(rows):
        mirror = db.Trans.M0 if kind == "p" else db.Trans.R0
        for item in items:
            top.insert(db.CellInstArray(item.cell.cell_index(), db.Trans(mirror, p.nm(item.x), p.nm(origins[index]))))

    # Draw the ring
    inner, vdd_x = ring_box(rows, extents, origins, level_ys)
    ring = p.guard_ring(top, inner, hv=True)
    outer = inner.enlarged(0.29, 0.29)

    # Fill the p rows' wells
    for index, (kind, items) in enumerate(rows):
        if kind == "p":
            well = well_box(items).transformed(db.DTrans(db.DTrans.M0)).moved(0, origins[index])
            for name in ("nwell", "hvi"):
                p.rect(top, name, snap(well.left), snap(well.bottom), snap(well.right), snap(well.top))

    # Draw the rails: n rails reach the ring, p rails the VDD riser
    vdd_rails = []
    for index, (kind, items) in enumerate(rows):
        bulk = items[0].bulk
        low, high = (bulk.bottom, bulk.top) if kind == "n" else (-bulk.top, -bulk.bottom)
        y0, y1 = snap(origins[index] + low), snap(origins[index] + high)
        if kind == "n":
            p.rect(top, "met1", snap(inner.left - 0.145), y0, snap(inner.right + 0.145), y1)
        else:
            first = next(item for item in items if item.kind == "device")
            p.rect(top, "met1", snap(first.x + first.bulk.left), y0, snap(vdd_x + 0.16), y1)
            vdd_rails.append(snap((y0 + y1) / 2))
            via1(top, vdd_x, vdd_rails[-1], wide=True)
    p.rect(top, "met2", snap(vdd_x - 0.13), snap(min(vdd_rails) - 0.13), snap(vdd_x + 0.13), snap(outer.top))
    p.label_pin(top, "met2", vdd_x, snap(outer.top - 0.15), "VDD")
    p.label_pin(top, "met1", ring["bulk"].x, ring["bulk"].y, "VSS")

    # Draw stubs from terminals to their tracks, and drops across a channel to the far rail
    stubs, vias = defaultdict(list), defaultdict(list)
    for index, (kind, items) in enumerate(rows):
        for item in items:
            for terminal in item.terminals:
                x = terminal_x(item, terminal)
                y = via_y(kind, origins[index], terminal)
                if terminal.way == "rail":
                    other_kind, other_items = rows[terminal.across]
                    bulk = other_items[0].bulk
                    if other_kind == "p":
                        target = snap(origins[terminal.across] - bulk.bottom - 0.1)
                    else:
                        target = snap(origins[terminal.across] + bulk.bottom + 0.1)
                    via1(top, x, target, wide=True)
                    reach = 0.0
                else:
                    ys = levels(terminal.channel, terminal.pin)
                    for level_y in ys:
                        if all(abs(x - other) >= 0.32 for other in vias[level_y]):
                            p.rect(top, "via", snap(x - 0.075), snap(level_y - 0.075), snap(x + 0.075),
                                   snap(level_y + 0.075))
                            vias[level_y].append(x)
                    target = min(ys) if min(ys) < y else max(ys)
                    reach = STUB_END
                low = snap(min(y, target) - (reach if target < y else 0))
                high = snap(max(y, target) + (reach if target > y else 0))
                p.rect(top, "met2", snap(x - STUB_HALF), low, snap(x + STUB_HALF), high)
                stubs[terminal.net].append((x, low, high))

    # Fill between stubs of one net that run closer than the met2 spacing
    for net, found in stubs.items():
        for i, (x1, low1, high1) in enumerate(found):
            for x2, low2, high2 in found[i + 1:]:
                low, high = max(low1, low2), min(high1, high2)
                if 0 < abs(x1 - x2) < 2 * STUB_HALF + SPACE and low < high:
                    p.rect(top, "met2", snap(min(x1, x2) - STUB_HALF), low, snap(max(x1, x2) + STUB_HALF), high)

    # Draw the tracks
    for channel, route_found in routes.items():
        for segment in route_found.segments:
            y = level_ys[channel][segment.level]
            p.rect(top, "met1", snap(segment.low - TRACK_END), snap(y - TRACK_HALF), snap(segment.high + TRACK_END),
                   snap(y + TRACK_HALF))

    # Draw the trunks with their landings, and lead ports out through the ring
    for trunk in plan.trunks:
        ys = [levels(channel, trunk.landings[channel])[0] for channel in trunk.channels]
        for y in ys:
            p.rect(top, "via", snap(trunk.x - 0.075), snap(y - 0.075), snap(trunk.x + 0.075), snap(y + 0.075))
            p.rect(top, "via2", snap(trunk.x - 0.1), snap(y - 0.1), snap(trunk.x + 0.1), snap(y + 0.1))
            p.rect(top, "met2", snap(trunk.x - LAND_HALF), snap(y - LAND_END), snap(trunk.x + LAND_HALF),
                   snap(y + LAND_END))
        low = outer.bottom if trunk.low < 0 else min(ys) - TRUNK_HALF
        high = outer.top if trunk.high > 2 * count else max(ys) + TRUNK_HALF
        p.rect(top, "met3", snap(trunk.x - TRUNK_HALF), snap(low), snap(trunk.x + TRUNK_HALF), snap(high))
        if trunk.low < 0 or trunk.high > 2 * count:
            p.label_pin(top, "met3", trunk.x, snap(low + 0.15 if trunk.low < 0 else high - 0.15), trunk.net)
    missing = [net for net in PORTS if net not in RAILS.values()
               and not any(trunk.net == net and (trunk.low < 0 or trunk.high > 2 * count) for trunk in plan.trunks)]
    if missing:
        raise PlanError(f"ports {missing} reach no pin")

    # Draw the MIMs and strap each top plate to its contact on met4
    for capm, _, contact, _ in plan.caps.values():
        p.mim_cap(top, capm.left, capm.bottom, capm.width(), capm.height())
        p.rect(top, "met4", snap(capm.center().x), snap(contact.y - 0.25), snap(contact.x + 0.245), snap(contact.y + 0.25))


def build(layout, plan=None):
    """Draw pdm_core as a flat cell of layout and return it."""
    print(f"reading {NETLIST.relative_to(ROOT) if NETLIST.is_relative_to(ROOT) else NETLIST}")
    ports, elements = read_netlist(NETLIST, CELL)
    if ports != PORTS:
        raise PlanError(f"{CELL} has ports {ports}, expected {PORTS}")
    transistors = sum(1 for element in elements.values() if element.kind != "mim")
    print(f"{transistors} transistors and {len(elements) - transistors} MIM capacitors")
    specs = expand_plan(elements, plan or ROWS)

    # Draw the devices once
    top = layout.create_cell(CELL)
    drawn = draw_items(layout, specs)

    # Line up the rows and route them, nudging an n-row item right when a clash calls for it
    nudges = defaultdict(float)
    for _ in range(NUDGES):
        rows = line_up(drawn, nudges)
        extents = [row_extent(kind, items) for kind, items in rows]
        try:
            found = route(rows, extents)
            break
        except Blocked as blocked:
            nudges[blocked.item] += NUDGE
            print(f"moving {blocked.item} {NUDGE} um right: {blocked}")
    else:
        raise PlanError(f"no routing after {NUDGES} nudges; change the plan")
    for index, (kind, items) in enumerate(rows):
        print(f"row {index} ({kind}): {len(items)} items, {max(item.x + item.outline.right for item in items):.2f} um")
    for channel, route_found in sorted(found.routes.items()):
        print(f"channel {channel}: {route_found.levels} levels, {len(route_found.segments)} track segments")
    print(f"{len(found.trunks)} met3 trunks")

    # Draw the routing and flatten
    draw(top, rows, extents, found)
    top.flatten(True)
    box = top.dbbox()
    print(f"{CELL} outline {box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.1f} um2")
    return top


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

# ATRIS layout primitives

from dataclasses import dataclass, field

import klayout.db as db

GRID = 5

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "hvi": (75, 20),
    "diode": (81, 23),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvntm": (125, 20),
}

PIN = {"nwell": (64, 16), "poly": (66, 16), "li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16),
       "met4": (71, 16)}

LABEL = {"nwell": (64, 5), "poly": (66, 5), "li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Rules in nm
CONTACT = 170
CONTACT_SPACE = 170
MCON_SPACE = 190
GATE_TO_CONTACT = 60
SOURCE_DRAIN = GATE_TO_CONTACT + CONTACT + GATE_TO_CONTACT
DIFF_ENCLOSURE = 60
TAP_ENCLOSURE = 120
LI_ENCLOSURE = 80
M1_ENCLOSURE = 30
M1_ENCLOSURE_DIRECTION = 60
M1_SPACE = 140
BUS_WIDTH = 230
POLY_ENDCAP = 130
POLY_CONTACT_ENCLOSURE = 50
GATE_CONTACT_MARGIN = 115
POLY_CONTACT_TO_DIFF = {"n": 190, "p": 235}
NPC_ENCLOSURE = 100
IMPLANT_ENCLOSURE = 125
HVI_ENCLOSURE = 185
HV_WELL_ENCLOSURE = 330
LV_WELL_ENCLOSURE = 180
WELL_WIDTH = 840
TAP_WIDTH = 290
MV_TAP_GAP = 500

STACK = ["poly", "li", "met1", "met2", "met3", "met4"]

# Cut between two layers: size, space, (lower enclosure, lower one direction), (upper enclosure, upper one direction)
CUTS = {
    "licon": (170, 170, (50, 80), (0, 80)),
    "mcon": (170, 190, (0, 0), (30, 60)),
    "via": (150, 170, (55, 85), (55, 85)),
    "via2": (200, 200, (40, 85), (65, 65)),
    "via3": (200, 200, (60, 90), (65, 65)),
}
CUT_NAMES = ["licon", "mcon", "via", "via2", "via3"]

MIN_WIDTH = {"poly": 150, "li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}
MIN_AREA = {"poly": 0, "li": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}


@dataclass
class Terminal:
    """A place to connect to: a layer name and a box in um."""

    layer: str
    box: db.DBox

    @property
    def x(self):
        """Centre x in um, on the grid."""
        return snap(self.box.center().x)

    @property
    def y(self):
        """Centre y in um, on the grid."""
        return snap(self.box.center().y)


@dataclass
class Device:
    """What a primitive drew: its outline (bounding box of all layers) in um, its terminals and a stack's nodes."""

    box: db.DBox
    terminals: dict
    nodes: list = field(default_factory=list)

    def __getitem__(self, name):
        """The terminal of that name."""
        return self.terminals[name]


def nm(value):
    """Convert um to integer nm, refusing values off the 5 nm grid."""
    result = round(value * 1000)
    if abs(result - value * 1000) > 1e-6 or result % GRID:
        raise ValueError(f"{value} um is not on the {GRID} nm grid")
    return result


def snap(value):
    """Round um to the nearest grid point."""
    return round(round(value * 1000 / GRID) * GRID / 1000, 3)


def _down(value):
    """Round nm down to the grid."""
    return value // GRID * GRID


def _up(value, step=GRID):
    """Round nm up to a multiple of step."""
    return -(-value // step) * step


def layer(cell, name, purpose=None):
    """Layer index in the cell's layout for a layer name, with purpose "pin" or "label" if given."""
    table = {None: LAYERS, "pin": PIN, "label": LABEL}[purpose]
    number, datatype = table[name]
    return cell.layout().layer(number, datatype)


def _cuts(low, high, size, space):
    """Lower edges of as many cuts as fit in [low, high], centred on the grid."""
    count = (high - low + space) // (size + space)
    if count < 1:
        raise ValueError(f"no {size} nm cut fits in {high - low} nm")
    used = count * size + (count - 1) * space
    start = low + _down((high - low - used) // 2)
    return [start + i * (size + space) for i in range(count)]


class _Sketch:
    """Shapes in nm around a local origin, placed into a cell all at once."""

    def __init__(self):
        """Start with no shapes."""
        self.shapes = []

    def box(self, name, left, bottom, right, top):
        """Add a box on a layer; return it."""
        shape = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.shapes.append((name, shape))
        return shape

    def array(self, name, xs, ys, size):
        """Add square cuts at every pair of lower-left corners."""
        for x in xs:
            for y in ys:
                self.box(name, x, y, x + size, y + size)

    def extent(self, *names):
        """Bounding box of the shapes on the named layers, or of all."""
        found = db.Box()
        for name, shape in self.shapes:
            if not names or name in names:
                found += shape
        return found

    def place(self, cell, x, y):
        """Insert the shapes with the local origin at (x, y) um."""
        if cell.layout().dbu != 0.001:
            raise ValueError("the layout must use a 1 nm database unit")
        shift = db.Trans(nm(x), nm(y))
        for name, shape in self.shapes:
            cell.shapes(layer(cell, name)).insert(shape.transformed(shift))
        return shift

    def device(self, cell, x, y, terminals, nodes=()):
        """Place the shapes and return the Device with its terminals moved along."""
        shift = self.place(cell, x, y)
        moved = {name: _terminal(one, shift) for name, one in terminals.items() if one is not None}
        return Device(_um(self.extent().transformed(shift)), moved, [_terminal(one, shift) for one in nodes])


def _um(box):
    """A box in nm as a DBox in um."""
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def _terminal(local, shift):
    """A (layer, box in nm) pair, moved, as a Terminal."""
    name, box = local
    return Terminal(name, _um(box.transformed(shift)))


def _contacted_strip(sketch, left, bottom, right, top, vertical):
    """Draw licon, li, mcon and met1 along a strip of tap or diffusion; return the met1 box."""
    if vertical:
        xs = [left + _down((right - left - CONTACT) // 2)]
        ys = _cuts(bottom + TAP_ENCLOSURE, top - TAP_ENCLOSURE, CONTACT, CONTACT_SPACE)
        sketch.array("licon", xs, ys, CONTACT)
        li = sketch.box("li", xs[0], bottom + TAP_ENCLOSURE - LI_ENCLOSURE, xs[0] + CONTACT, top - TAP_ENCLOSURE + LI_ENCLOSURE)
        mys = _cuts(li.bottom + M1_ENCLOSURE_DIRECTION, li.top - M1_ENCLOSURE_DIRECTION, CONTACT, MCON_SPACE)
        sketch.array("mcon", xs, mys, CONTACT)
        return sketch.box("met1", xs[0] - M1_ENCLOSURE, li.bottom, xs[0] + CONTACT + M1_ENCLOSURE, li.top)
    ys = [bottom + _down((top - bottom - CONTACT) // 2)]
    xs = _cuts(left + TAP_ENCLOSURE, right - TAP_ENCLOSURE, CONTACT, CONTACT_SPACE)
    sketch.array("licon", xs, ys, CONTACT)
    li = sketch.box("li", left + TAP_ENCLOSURE - LI_ENCLOSURE, ys[0], right - TAP_ENCLOSURE + LI_ENCLOSURE, ys[0] + CONTACT)
    mxs = _cuts(li.left + M1_ENCLOSURE_DIRECTION, li.right - M1_ENCLOSURE_DIRECTION, CONTACT, MCON_SPACE)
    sketch.array("mcon", mxs, ys, CONTACT)
    return sketch.box("met1", li.left, ys[0] - M1_ENCLOSURE, li.right, ys[0] + CONTACT + M1_ENCLOSURE)


def _mos(cell, x, y, polarity, w, l, count, series, diode, tap):
    """Draw count 5 V gates over one diffusion, in parallel fingers or in series; return the Device."""
    width, length = nm(w), nm(l)
    if not 420 <= width <= 10000 or not 500 <= length <= 10000:
        raise ValueError(f"w = {w} um and l = {l} um must lie within 0.42 to 10 um and 0.5 to 10 um")
    if not 1 <= count <= 8:
        raise ValueError(f"{count} gates: 1 to 8 are drawn")
    sketch = _Sketch()
    pitch = SOURCE_DRAIN + length
    right = count * pitch + SOURCE_DRAIN
    implant, tap_implant = ("nsdm", "psdm") if polarity == "n" else ("psdm", "nsdm")

    # Draw diffusion and implant
    sketch.box("diff", 0, 0, right, width)
    tap_top = -MV_TAP_GAP
    tap_bottom = tap_top - TAP_WIDTH
    implant_bottom = -IMPLANT_ENCLOSURE
    side = HVI_ENCLOSURE if polarity == "n" else HV_WELL_ENCLOSURE
    sketch.box(implant, -side, implant_bottom, right + side, width + IMPLANT_ENCLOSURE)

    # Contact each source and drain column
    contact_ys = _cuts(DIFF_ENCLOSURE, width - DIFF_ENCLOSURE, CONTACT, CONTACT_SPACE)
    strap_bottom = contact_ys[0] - LI_ENCLOSURE
    strap_top = contact_ys[-1] + CONTACT + LI_ENCLOSURE
    columns = [i * pitch + GATE_TO_CONTACT for i in range(count + 1)]
    straps = []
    for column in columns:
        sketch.array("licon", [column], contact_ys, CONTACT)
        straps.append(sketch.box("li", column, strap_bottom, column + CONTACT, strap_top))

    # Draw gates with their poly contacts
    contact_bottom = width + POLY_CONTACT_TO_DIFF[polarity]
    contact_top = contact_bottom + CONTACT
    gate_contacts = []
    for k in range(count):
        gate = SOURCE_DRAIN + k * pitch
        sketch.box("poly", gate, -POLY_ENDCAP, gate + length, contact_top + POLY_CONTACT_ENCLOSURE)
        xs = _cuts(gate + GATE_CONTACT_MARGIN, gate + length - GATE_CONTACT_MARGIN, CONTACT, CONTACT_SPACE)
        sketch.array("licon", xs, [contact_bottom], CONTACT)
        gate_contacts.append((xs[0], xs[-1] + CONTACT))
    sketch.box("npc", gate_contacts[0][0] - NPC_ENCLOSURE, contact_bottom - NPC_ENCLOSURE,
               gate_contacts[-1][1] + NPC_ENCLOSURE, contact_top + NPC_ENCLOSURE)

    # Choose which columns carry source and drain
    if series:
        sources, drains = [0], [count]
    else:
        sources, drains = list(range(0, count + 1, 2)), list(range(1, count + 1, 2))
    bus_top = contact_top + M1_ENCLOSURE
    bus_bottom = contact_bottom - M1_ENCLOSURE
    source_top = strap_bottom - M1_SPACE
    source_bottom = source_top - BUS_WIDTH

    # Strap the end columns to met1
    mcon_ys = _cuts(strap_bottom + M1_ENCLOSURE_DIRECTION, strap_top - M1_ENCLOSURE_DIRECTION, CONTACT, MCON_SPACE)
    for i in sources + drains:
        column = columns[i]
        sketch.array("mcon", [column], mcon_ys, CONTACT)
        low, high = (source_bottom, strap_top) if i in sources else (strap_bottom, bus_top)
        sketch.box("met1", column - M1_ENCLOSURE, low, column + CONTACT + M1_ENCLOSURE, high)
    source = sketch.box("met1", columns[sources[0]] - M1_ENCLOSURE, source_bottom,
                        columns[sources[-1]] + CONTACT + M1_ENCLOSURE, source_top)
    drain = sketch.box("met1", columns[drains[0]] - M1_ENCLOSURE_DIRECTION, bus_bottom,
                       columns[drains[-1]] + CONTACT + M1_ENCLOSURE_DIRECTION, bus_top)

    # Join the gates, or tie each gate to its drain
    gate = None
    if series and diode:
        for k, (low, high) in enumerate(gate_contacts):
            node = straps[k + 1]
            sketch.box("li", low, contact_bottom - LI_ENCLOSURE, high, contact_top + LI_ENCLOSURE)
            sketch.box("li", high, contact_bottom, node.right, contact_top)
            sketch.box("li", node.left, node.top, node.right, contact_top + LI_ENCLOSURE)
    else:
        bar_right = gate_contacts[-1][1] + LI_ENCLOSURE
        if diode:
            bar_right = max(bar_right, columns[drains[-1]] + CONTACT)
        sketch.box("li", columns[0], contact_bottom, bar_right, contact_top)
        sketch.box("mcon", columns[0], contact_bottom, columns[0] + CONTACT, contact_top)

        # Widen the gate pad outwards, since 0.14 um below it runs the source strap and met1 needs 0.083 um2
        gate = sketch.box("met1", columns[0] - 150, bus_bottom, columns[0] + CONTACT + M1_ENCLOSURE_DIRECTION, bus_top)
        if diode:
            sketch.array("mcon", [columns[i] for i in drains], [contact_bottom], CONTACT)

    # Draw the bulk tap below the diffusion
    bulk = None
    if tap:
        sketch.box("tap", 0, tap_bottom, right, tap_top)
        sketch.box(tap_implant, -side, tap_bottom - IMPLANT_ENCLOSURE, right + side, implant_bottom)
        bulk = _contacted_strip(sketch, 0, tap_bottom, right, tap_top, vertical=False)

    _mark_hv(sketch, polarity, right, width)

    terminals = {"source": ("met1", source), "drain": ("met1", drain), "bulk": ("met1", bulk) if bulk else None,
                 "gate": ("met1", gate) if gate else None}
    nodes = [("li", strap) for strap in straps] if series else []
    return sketch.device(cell, x, y, terminals, nodes)


def _mark_hv(sketch, polarity, right, width):
    """Mark the thick oxide over a transistor's shapes, with the n tip implant for an nfet or the well for a pfet."""
    front = sketch.extent("diff", "tap", "poly").enlarged(HVI_ENCLOSURE, HVI_ENCLOSURE)
    if polarity == "n":
        sketch.box("hvntm", -HVI_ENCLOSURE, -HVI_ENCLOSURE, right + HVI_ENCLOSURE, width + HVI_ENCLOSURE)
    else:
        front += sketch.extent("diff", "tap").enlarged(HV_WELL_ENCLOSURE, HV_WELL_ENCLOSURE)
        sketch.box("nwell", front.left, front.bottom, front.right, front.top)
    sketch.box("hvi", front.left, front.bottom, front.right, front.top)


def nfet_hv(cell, x, y, w, l, nf=1, diode=False, tap=True):
    """Draw an nfet_g5v0d10v5 of nf fingers, each w by l um, diffusion corner at (x, y); gate, source, drain, bulk on met1."""
    return _mos(cell, x, y, "n", w, l, nf, series=False, diode=diode, tap=tap)


def pfet_hv(cell, x, y, w, l, nf=1, diode=False, tap=True):
    """Draw a pfet_g5v0d10v5 of nf fingers, each w by l um, diffusion corner at (x, y), in its own n-well with an n tap."""
    return _mos(cell, x, y, "p", w, l, nf, series=False, diode=diode, tap=tap)


def nfet_hv_stack(cell, x, y, w, l, count, diode=True, tap=True):
    """Draw count nfet_g5v0d10v5 in series on one diffusion from (x, y), each gate tied to its drain unless diode is False."""
    return _mos(cell, x, y, "n", w, l, count, series=True, diode=diode, tap=tap)


def pfet_hv_stack(cell, x, y, w, l, count, diode=True, tap=True):
    """Draw count pfet_g5v0d10v5 in series on one diffusion from (x, y) in one n-well, gates tied to drains unless not diode."""
    return _mos(cell, x, y, "p", w, l, count, series=True, diode=diode, tap=tap)


def _tap(cell, x, y, w, h, implant, hv, well):
    """Draw a contacted tap under the given implant, with well and thick oxide as asked."""
    sketch = _Sketch()
    width, height = nm(w), nm(h)
    if min(width, height) < TAP_WIDTH or max(width, height) < 450:
        raise ValueError(f"a tap of {w} by {h} um is too small for a contact and the met1 area rule")
    sketch.box("tap", 0, 0, width, height)
    sketch.box(implant, -IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE, width + IMPLANT_ENCLOSURE, height + IMPLANT_ENCLOSURE)
    bulk = _contacted_strip(sketch, 0, 0, width, height, vertical=height > width)
    if well:
        margin = HV_WELL_ENCLOSURE if hv else LV_WELL_ENCLOSURE
        x_margin = max(margin, _up((WELL_WIDTH - width) // 2))
        y_margin = max(margin, _up((WELL_WIDTH - height) // 2))
        sketch.box("nwell", -x_margin, -y_margin, width + x_margin, height + y_margin)
    if hv:
        margin = HV_WELL_ENCLOSURE if well else HVI_ENCLOSURE
        sketch.box("hvi", -margin, -margin, width + margin, height + margin)
    return sketch.device(cell, x, y, {"bulk": ("met1", bulk)})


def ptap(cell, x, y, w=0.5, h=0.29, hv=False):
    """Draw a contacted p+ substrate tap of w by h um from (x, y), inside thick oxide if hv; terminal bulk on met1."""
    return _tap(cell, x, y, w, h, "psdm", hv, well=False)


def ntap(cell, x, y, w=0.5, h=0.29, hv=False, well=True):
    """Draw a contacted n+ tap of w by h um from (x, y), with its own n-well unless well is False; terminal bulk on met1."""
    return _tap(cell, x, y, w, h, "nsdm", hv, well)


def _ring(sketch, name, box, width):
    """Draw a closed ring of the given width whose inner edge is box (nm)."""
    left, bottom, right, top = box.left - width, box.bottom - width, box.right + width, box.top + width
    sketch.box(name, left, bottom, right, box.bottom)
    sketch.box(name, left, box.top, right, top)
    sketch.box(name, left, box.bottom, box.left, box.top)
    sketch.box(name, box.right, box.bottom, right, box.top)


def _guard_ring(sketch, inner, width, hv):
    """Sketch a contacted p+ ring outside inner (nm); return its lower met1 side."""
    if width < TAP_WIDTH or width % (2 * GRID):
        raise ValueError(f"a ring {width} nm wide holds no contact or puts it off the grid")
    middle = (width - CONTACT) // 2
    outer = inner.enlarged(width, width)
    _ring(sketch, "tap", inner, width)
    _ring(sketch, "psdm", inner.enlarged(-IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE), width + 2 * IMPLANT_ENCLOSURE)
    _ring(sketch, "li", inner.enlarged(middle, middle), CONTACT)
    _ring(sketch, "met1", inner.enlarged(middle - M1_ENCLOSURE, middle - M1_ENCLOSURE), CONTACT + 2 * M1_ENCLOSURE)

    # Contact the four sides apart from the corners
    low_y, high_y = outer.bottom + middle, inner.top + middle
    low_x, high_x = outer.left + middle, inner.right + middle
    xs = _cuts(inner.left + TAP_ENCLOSURE, inner.right - TAP_ENCLOSURE, CONTACT, CONTACT_SPACE)
    ys = _cuts(inner.bottom + TAP_ENCLOSURE, inner.top - TAP_ENCLOSURE, CONTACT, CONTACT_SPACE)
    sketch.array("licon", xs, [low_y, high_y], CONTACT)
    sketch.array("licon", [low_x, high_x], ys, CONTACT)
    mxs = _cuts(inner.left + TAP_ENCLOSURE, inner.right - TAP_ENCLOSURE, CONTACT, MCON_SPACE)
    mys = _cuts(inner.bottom + TAP_ENCLOSURE, inner.top - TAP_ENCLOSURE, CONTACT, MCON_SPACE)
    sketch.array("mcon", mxs, [low_y, high_y], CONTACT)
    sketch.array("mcon", [low_x, high_x], mys, CONTACT)
    if hv:
        cover = outer.enlarged(HVI_ENCLOSURE, HVI_ENCLOSURE)
        sketch.box("hvi", cover.left, cover.bottom, cover.right, cover.top)
    return db.Box(low_x - M1_ENCLOSURE, low_y - M1_ENCLOSURE, high_x + CONTACT + M1_ENCLOSURE, low_y + CONTACT + M1_ENCLOSURE)


def guard_ring(cell, box, width=0.29, hv=False):
    """Draw a closed, contacted p+ ring of width um just outside box (a DBox in um); terminal bulk is its lower side on met1."""
    inner = db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))
    sketch = _Sketch()
    bulk = _guard_ring(sketch, inner, nm(width), hv)
    return sketch.device(cell, 0, 0, {"bulk": ("met1", bulk)})


def mim_cap(cell, x, y, w, l):
    """Draw a cap_mim_m3_1 of w by l um from (x, y); terminals top (met4, the kit's first pin) and bottom (met3, at the left)."""
    width, length = nm(w), nm(l)
    if not 1000 <= width <= 10000 or not 1000 <= length <= 10000:
        raise ValueError(f"a MIM of {w} by {l} um: 1 to 10 um are drawn")
    sketch = _Sketch()
    margin, strip = 140, 600
    sketch.box("capm", 0, 0, width, length)
    bottom = sketch.box("met3", -margin - strip, -margin, width + margin, length + margin)
    xs = _cuts(margin, width - margin, 200, 200)
    ys = _cuts(margin, length - margin, 200, 200)
    sketch.array("via3", xs, ys, 200)
    top = sketch.box("met4", 0, 0, width, length)
    strip_box = db.Box(bottom.left, bottom.bottom, -margin, bottom.top)
    return sketch.device(cell, x, y, {"top": ("met4", top), "bottom": ("met3", strip_box)})


def photodiode(cell, x, y, w=10, l=10, ring=True, hv=False):
    """Draw an n+ diode_pw2nd_05v5 (_11v0 if hv) of w by l um from (x, y) in a p+ ring; cathode and anode on met1."""
    width, length = nm(w), nm(l)
    sketch = _Sketch()
    sketch.box("diff", 0, 0, width, length)
    sketch.box("nsdm", -IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE, width + IMPLANT_ENCLOSURE, length + IMPLANT_ENCLOSURE)
    sketch.box("diode", 0, 0, width, length)

    # Contact the cathode along its top edge only, to keep the light path clear
    ys = [length - DIFF_ENCLOSURE - CONTACT]
    xs = _cuts(TAP_ENCLOSURE, width - TAP_ENCLOSURE, CONTACT, CONTACT_SPACE)
    sketch.array("licon", xs, ys, CONTACT)
    li = sketch.box("li", xs[0] - LI_ENCLOSURE, ys[0], xs[-1] + CONTACT + LI_ENCLOSURE, ys[0] + CONTACT)
    mxs = _cuts(li.left + M1_ENCLOSURE_DIRECTION, li.right - M1_ENCLOSURE_DIRECTION, CONTACT, MCON_SPACE)
    sketch.array("mcon", mxs, ys, CONTACT)
    cathode = sketch.box("met1", li.left, ys[0] - M1_ENCLOSURE, li.right, ys[0] + CONTACT + M1_ENCLOSURE)

    # Keep the ring's p+ implant 0.38 um from the cathode's n+ implant
    anode = None
    if ring:
        gap = 2 * IMPLANT_ENCLOSURE + 400
        anode = _guard_ring(sketch, db.Box(-gap, -gap, width + gap, length + gap), TAP_WIDTH, hv=False)
    if hv:
        sketch.box("hvntm", -HVI_ENCLOSURE, -HVI_ENCLOSURE, width + HVI_ENCLOSURE, length + HVI_ENCLOSURE)
        cover = sketch.extent("diff", "tap").enlarged(HVI_ENCLOSURE, HVI_ENCLOSURE)
        sketch.box("hvi", cover.left, cover.bottom, cover.right, cover.top)
    return sketch.device(cell, x, y, {"cathode": ("met1", cathode), "anode": ("met1", anode) if anode else None})


def rect(cell, layer_name, x1, y1, x2, y2):
    """Draw a box on a layer; return it as a DBox."""
    box = db.Box(nm(x1), nm(y1), nm(x2), nm(y2))
    cell.shapes(layer(cell, layer_name)).insert(box)
    return _um(box)


def wire(cell, layer_name, points, width):
    """Draw a Manhattan wire of width um through points [(x, y), ...] with square ends; return its bounding DBox."""
    half = nm(width) // 2
    if nm(width) % (2 * GRID):
        raise ValueError(f"a wire {width} um wide puts its edges off the grid")
    region = db.Region()
    corners = [(nm(px), nm(py)) for px, py in points]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"the segment from {(x1, y1)} to {(x2, y2)} nm is not Manhattan")
        region.insert(db.Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))
    region.merge()
    cell.shapes(layer(cell, layer_name)).insert(region)
    return _um(region.bbox())


def via_stack(cell, x, y, bottom, top, w=0, h=0):
    """Draw cuts and pads between two of poly, li, met1 ... met4, centred at (x, y), at least w by h um; terminals bottom and top."""
    low, high = sorted((STACK.index(bottom), STACK.index(top)))
    if low == high:
        raise ValueError("a via stack needs two different layers")
    names, cuts = STACK[low:high + 1], [CUTS[name] for name in CUT_NAMES[low:high]]

    # Size the common footprint for every cut and pad
    width, height = nm(w), nm(h)
    for size, _space, (lower, lower_direction), (upper, upper_direction) in cuts:
        width = max(width, size + 2 * max(lower_direction, upper_direction))
        height = max(height, size + 2 * max(lower, upper))
    for name in names:
        width, height = max(width, MIN_WIDTH[name]), max(height, MIN_WIDTH[name])
        while width * height < MIN_AREA[name]:
            width, height = (width + 10, height) if width <= height else (width, height + 10)
    width, height = _up(width, 10), _up(height, 10)

    sketch = _Sketch()
    left, lower_edge, right, upper_edge = -width // 2, -height // 2, width // 2, height // 2
    for name in names:
        sketch.box(name, left, lower_edge, right, upper_edge)
    for cut, (size, space, (lower, lower_direction), (upper, upper_direction)) in zip(CUT_NAMES[low:high], cuts):
        x_margin, y_margin = max(lower_direction, upper_direction), max(lower, upper)
        xs = _cuts(left + x_margin, right - x_margin, size, space)
        ys = _cuts(lower_edge + y_margin, upper_edge - y_margin, size, space)
        sketch.array(cut, xs, ys, size)
        if cut == "licon":
            sketch.box("npc", xs[0] - NPC_ENCLOSURE, ys[0] - NPC_ENCLOSURE,
                       xs[-1] + size + NPC_ENCLOSURE, ys[-1] + size + NPC_ENCLOSURE)
    pad = db.Box(left, lower_edge, right, upper_edge)
    return sketch.device(cell, x, y, {"bottom": (names[0], pad), "top": (names[-1], pad)})


def label_pin(cell, layer_name, x, y, name, size=None):
    """Draw a pin shape with its text at (x, y) um on a layer so that Magic and netgen see a port."""
    half = _up(max(nm(size) if size else 0, MIN_WIDTH.get(layer_name, 170)), 10) // 2
    box = db.Box(nm(x) - half, nm(y) - half, nm(x) + half, nm(y) + half)
    cell.shapes(layer(cell, layer_name)).insert(box)
    cell.shapes(layer(cell, layer_name, "pin")).insert(box)
    cell.shapes(layer(cell, layer_name, "pin")).insert(db.Text(name, db.Trans(nm(x), nm(y))))
    return _um(box)


# A chain's contact columns sit 65 nm from each gate, so that a gate pad and a column pad side by side
# keep the 0.14 um met1 and met2 spacing at their 0.26 um via1 width
CHAIN_GATE_TO_CONTACT = 65
PAD_HALF_X = 130
PAD_HALF_Y = 160


def chain(cell, x, y, polarity, w, lengths, columns, tap=True):
    """Draw gates of lengths (um) in series on one diffusion w um wide, from (x, y).

    columns gives each contact column's use: "pad" (met1 pad with via1 beside the gate pads), "rail" (strapped
    to the bulk tap) or "" (no metal). Terminals: gate0, gate1, ... and col0, col1, ... for padded columns, each a
    0.26 x 0.32 um met1 pad centred on its via1, and bulk. The via1 and met2 pads are drawn too.
    """
    width = nm(w)
    gates = [nm(length) for length in lengths]
    if not 420 <= width <= 10000 or not all(500 <= gate <= 10000 for gate in gates):
        raise ValueError(f"w = {w} um and l = {lengths} um must lie within 0.42 to 10 um and 0.5 to 10 um")
    if len(columns) != len(gates) + 1:
        raise ValueError(f"{len(gates)} gates need {len(gates) + 1} column uses, not {len(columns)}")
    sketch = _Sketch()
    implant, tap_implant = ("nsdm", "psdm") if polarity == "n" else ("psdm", "nsdm")
    gap = CHAIN_GATE_TO_CONTACT

    # Lay out the columns and gates from the left
    lefts, gate_lefts, cursor = [], [], 0
    for index in range(len(gates) + 1):
        lefts.append(cursor + gap)
        cursor += gap + CONTACT + gap
        if index < len(gates):
            gate_lefts.append(cursor)
            cursor += gates[index]
    right = cursor

    # Draw diffusion and implant
    sketch.box("diff", 0, 0, right, width)
    side = HVI_ENCLOSURE if polarity == "n" else HV_WELL_ENCLOSURE
    sketch.box(implant, -side, -IMPLANT_ENCLOSURE, right + side, width + IMPLANT_ENCLOSURE)

    # Contact every column with li
    contact_ys = _cuts(DIFF_ENCLOSURE, width - DIFF_ENCLOSURE, CONTACT, CONTACT_SPACE)
    strap_bottom = contact_ys[0] - LI_ENCLOSURE
    strap_top = contact_ys[-1] + CONTACT + LI_ENCLOSURE
    mcon_ys = _cuts(strap_bottom + M1_ENCLOSURE_DIRECTION, strap_top - M1_ENCLOSURE_DIRECTION, CONTACT, MCON_SPACE)
    for column in lefts:
        sketch.array("licon", [column], contact_ys, CONTACT)
        sketch.box("li", column, strap_bottom, column + CONTACT, strap_top)

    # Draw each gate with one poly contact above the diffusion
    contact_bottom = width + POLY_CONTACT_TO_DIFF[polarity]
    contact_top = contact_bottom + CONTACT
    pad_y = contact_bottom + CONTACT // 2
    terminals = {}
    for index, (left, length) in enumerate(zip(gate_lefts, gates)):
        sketch.box("poly", left, -POLY_ENDCAP, left + length, contact_top + POLY_CONTACT_ENCLOSURE)
        centre = left + length // 2 // GRID * GRID
        cut = centre - CONTACT // 2
        sketch.box("licon", cut, contact_bottom, cut + CONTACT, contact_top)
        sketch.box("li", cut, contact_bottom - LI_ENCLOSURE, cut + CONTACT, contact_top + LI_ENCLOSURE)
        sketch.box("mcon", cut, contact_bottom, cut + CONTACT, contact_top)
        terminals[f"gate{index}"] = _pad(sketch, centre, pad_y)
    sketch.box("npc", gate_lefts[0] - NPC_ENCLOSURE // 2, contact_bottom - NPC_ENCLOSURE,
               gate_lefts[-1] + gates[-1] + NPC_ENCLOSURE // 2, contact_top + NPC_ENCLOSURE)

    # Draw the bulk tap below the diffusion
    tap_top = -MV_TAP_GAP
    tap_bottom = tap_top - TAP_WIDTH
    bulk = None
    if tap:
        sketch.box("tap", 0, tap_bottom, right, tap_top)
        sketch.box(tap_implant, -side, tap_bottom - IMPLANT_ENCLOSURE, right + side, -IMPLANT_ENCLOSURE)
        bulk = _contacted_strip(sketch, 0, tap_bottom, right, tap_top, vertical=False)

    # Strap the columns to their pads or to the tap
    for index, (column, use) in enumerate(zip(lefts, columns)):
        if use == "":
            continue
        sketch.array("mcon", [column], mcon_ys, CONTACT)
        if use == "pad":
            sketch.box("met1", column - M1_ENCLOSURE, strap_bottom, column + CONTACT + M1_ENCLOSURE, pad_y)
            terminals[f"col{index}"] = _pad(sketch, column + CONTACT // 2, pad_y)
        elif use == "rail":
            if bulk is None:
                raise ValueError(f"column {index} goes to the rail, but the chain has no tap")
            sketch.box("met1", column - M1_ENCLOSURE, bulk.top, column + CONTACT + M1_ENCLOSURE, strap_top)
        else:
            raise ValueError(f"column use {use!r} is neither pad, rail nor empty")

    _mark_hv(sketch, polarity, right, width)
    terminals["bulk"] = bulk
    return sketch.device(cell, x, y, {name: ("met1", box) for name, box in terminals.items() if box is not None})


def _pad(sketch, x, y):
    """Draw a via1 with its met1 and met2 pads centred at (x, y) nm; return the met1 pad."""
    sketch.box("via", x - 75, y - 75, x + 75, y + 75)
    sketch.box("met2", x - PAD_HALF_X, y - PAD_HALF_Y, x + PAD_HALF_X, y + PAD_HALF_Y)
    return sketch.box("met1", x - PAD_HALF_X, y - PAD_HALF_Y, x + PAD_HALF_X, y + PAD_HALF_Y)

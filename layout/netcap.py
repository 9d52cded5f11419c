#!/usr/bin/env python3
# Net capacitance of the extracted core

import argparse
import ast
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
MOSFETS = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet"}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Electric constant in F/m (CODATA 2018)
EPSILON_0 = 8.8541878128e-12

# Magic's type names for the wiring layers, lowest first
WIRING = {"poly": "*poly", "li": "allli", "met1": "allm1", "met2": "allm2", "met3": "allm3", "met4": "allm4"}

# The hand sum and the extraction must agree within this factor either way, so a
# factor of 2 in either figure always falls outside.
TOLERANCE = 1.35


class NetcapError(Exception):
    pass


@dataclass
class Kit:
    """Constants from the kit: MOSFETs and MIM in fF and um, wiring in aF and um."""

    mosfets: dict = field(default_factory=dict)
    mim_area: float = 0.0
    mim_perimeter: float = 0.0
    wiring: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)


@dataclass
class Row:
    name: str
    supply: bool
    wiring: float | None
    load: float | None


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise NetcapError(f"no {what} at {path}")
    return path.read_text(errors="replace")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetcapError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    return Path(root) / os.environ.get("PDK", "sky130A")


# Kit constants

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def nominal(name, raw, path):
    """A model parameter's value with the Monte Carlo term dropped."""
    text = raw.strip("{}'\"")
    # MC_MM_SWITCH is 0 outside mismatch runs, so toxe's mismatch term adds nothing at tt.
    match = re.fullmatch(rf"({NUMBER})(\+MC_MM_SWITCH\*.*)?", text)
    if not match:
        raise NetcapError(f"{path}: {name} = {raw} is not a plain number")
    return float(match[1])


def model_parameters(path, names):
    """The named parameters of a binned BSIM4 model file, which must agree in every bin."""
    text = read_text(path, "model file")
    found = {name: set() for name in names}
    for line in text.splitlines():
        if not line.startswith("+"):
            continue
        for name, raw in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", line):
            if name.lower() in found:
                found[name.lower()].add(nominal(name, raw, path))
    values = {}
    for name, seen in found.items():
        if len(seen) != 1:
            raise NetcapError(f"{path}: {name} has {len(seen)} different values in its bins, not one")
        values[name] = seen.pop()
    return values


def mim_parameters(path):
    """camimc and cpmimc of the typical corner, in F/um^2 and F/um."""
    text = read_text(path, "capacitor parameter file")
    values = {}
    for name, raw in re.findall(r"^\+\s*(camimc|cpmimc)\s*=\s*([^\s;]+)", text, re.M):
        if name in values:
            raise NetcapError(f"{path}: {name} is set twice")
        values[name] = nominal(name, raw, path)
    missing = {"camimc", "cpmimc"} - set(values)
    if missing:
        raise NetcapError(f"{path}: no {', '.join(sorted(missing))}")
    return values


def wiring_parameters(path):
    """Nominal area and fringe capacitance to substrate of each wiring layer from Magic's extract section."""
    lines = read_text(path, "Magic tech file").splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == "extract")
    except StopIteration:
        raise NetcapError(f"{path}: no extract section") from None
    wanted = {magic: layer for layer, magic in WIRING.items()}
    values = {}
    styles = 0
    units = None
    nominal_active = True
    for line in lines[start + 1:]:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "end":
            break

        # Read the first style only, and only where the nominal variant () applies
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break
            continue
        if words[0] == "variants":
            choices = "".join(words[1:]).split(",")
            nominal_active = "()" in choices or choices == ["*"]
            continue
        if not nominal_active:
            continue
        if words[0] == "units":
            units = words[1]
        if words[0] not in ("defaultareacap", "defaultperimeter"):
            continue

        # Lines with an extra plane pair are overlaps to wells, not to substrate
        if len(words) != 4 or words[1] not in wanted:
            continue
        key = (wanted[words[1]], words[0])
        try:
            value = float(words[3])
        except ValueError:
            raise NetcapError(f"{path}: {line.strip()} has no number") from None
        if key in values and values[key] != value:
            raise NetcapError(f"{path}: {words[0]} {words[1]} is set twice for the nominal variant")
        values[key] = value

    # Values are aF/um^2 and aF/um only while the style says "units microns"
    if units != "microns":
        raise NetcapError(f"{path}: the extract style does not use microns, so its capacitances are not in aF/um")
    missing = [f"{kind} {WIRING[layer]}" for layer in WIRING for kind in ("defaultareacap", "defaultperimeter")
               if (layer, kind) not in values]
    if missing:
        raise NetcapError(f"{path}: no nominal {', '.join(missing)}")
    return {layer: (values[(layer, "defaultareacap")], values[(layer, "defaultperimeter")]) for layer in WIRING}


def load_kit(root=None):
    root = Path(root) if root else kit_root()
    kit = Kit()

    # Read MOSFET constants: toxe, epsrox, cgso, cgdo, cjs and cjsws (F/m^2, F/m) of
    # libs.ref/sky130_fd_pr/spice/sky130_fd_pr__{n,p}fet_g5v0d10v5__tt.pm3.spice
    for model, kind in MOSFETS.items():
        path = root / "libs.ref/sky130_fd_pr/spice" / f"{model}__tt.pm3.spice"
        values = model_parameters(path, ("toxe", "epsrox", "cgso", "cgdo", "cjs", "cjsws"))
        kit.mosfets[kind] = {
            "cox": values["epsrox"] * EPSILON_0 / values["toxe"] * 1e3,
            "overlap": (values["cgso"] + values["cgdo"]) * 1e9,
            "cj": values["cjs"] * 1e3,
            "cjsw": values["cjsws"] * 1e9,
            "toxe": values["toxe"],
            "epsrox": values["epsrox"],
        }
        kit.sources[kind] = path

    # Read MIM constants: camimc and cpmimc (F/um^2, F/um) of libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice,
    # which the tt section of libs.tech/ngspice/sky130.lib.spice includes
    path = root / "libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice"
    values = mim_parameters(path)
    kit.mim_area = values["camimc"] * 1e15
    kit.mim_perimeter = values["cpmimc"] * 1e15
    kit.sources["mim"] = path

    # Read wiring constants: defaultareacap and defaultperimeter (aF/um^2, aF/um) of each layer in
    # libs.tech/magic/sky130A.tech, extract style ngspice, nominal variant
    path = root / "libs.tech/magic" / f"{root.name}.tech"
    kit.wiring = wiring_parameters(path)
    kit.sources["wiring"] = path
    return kit


# Netlists

def logical_lines(text, path):
    """(line number, text) of each statement, with '+' continuations joined and comments left out."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise NetcapError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append((number, raw))
    return lines


def spice_number(text):
    """A SPICE number with an optional scale suffix, or None."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?", text, re.I)
    if not match:
        return None
    value = float(match[1]) * scales.get((match[2] or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def extracted_wiring(path):
    """Each extracted net's Cw values in farads, and every Cw as (net, net, farads); every Cw line must parse."""
    text = read_text(path, "extracted netlist")
    wiring = {}
    capacitors = []
    for number, line in logical_lines(text, path):
        words = line.split()
        if words[0].lower() == ".subckt":
            for port in words[2:]:
                wiring.setdefault(port, [])
            continue

        # Nets on the extracted devices count as extracted even without wiring
        if words[0][0] in "Xx":
            for node in [word for word in words[1:] if "=" not in word][:-1]:
                wiring.setdefault(node, [])
            continue
        if not words[0].lower().startswith("cw"):
            continue

        if len(words) != 4:
            raise NetcapError(f"{path}:{number}: a Cw line needs NAME NET NET VALUE,"
                              f" not {len(words)} fields: {line.strip()}")
        value = spice_number(words[3])
        if value is None:
            raise NetcapError(f"{path}:{number}: {words[3]} is not a number: {line.strip()}")
        if words[1] == words[2]:
            raise NetcapError(f"{path}:{number}: {words[0]} joins {words[1]} to itself")
        wiring.setdefault(words[1], []).append(value)
        wiring.setdefault(words[2], []).append(value)
        capacitors.append((words[1], words[2], value))
    if not capacitors:
        raise NetcapError(f"{path}: no Cw line, so there is no wiring capacitance to report"
                          " (was it extracted without capacitance?)")
    return wiring, capacitors


def evaluate(text, parameters, name, depth=0):
    """A parameter value: a plain number or an expression over the device's own parameters."""
    plain = spice_number(text)
    if plain is not None:
        return plain
    if depth > 10:
        raise NetcapError(f"{name}: parameters refer to each other in a loop")
    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError:
        raise NetcapError(f"{name}: cannot read the value {text}") from None

    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
                 ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -walk(node.operand) if isinstance(node.op, ast.USub) else walk(node.operand)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in parameters:
                raise NetcapError(f"{name}: {text} uses {node.id}, which the device does not set")
            return evaluate(parameters[key], parameters, name, depth + 1)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() == "int"
                and len(node.args) == 1 and not node.keywords):
            return float(math.trunc(walk(node.args[0])))
        raise NetcapError(f"{name}: cannot evaluate {text}")

    try:
        return walk(tree)
    except ZeroDivisionError:
        raise NetcapError(f"{name}: {text} divides by zero") from None


def device_loads(path, kit):
    """Gate, junction and MIM capacitance in fF that the schematic's devices put on each net, and the device count."""
    text = read_text(path, "schematic netlist")
    loads = {}
    devices = 0
    subcircuits = 0

    def add(net, value):
        loads[net] = loads.get(net, 0.0) + value

    for number, line in logical_lines(text, path):
        try:
            words = shlex.split(line)
        except ValueError as error:
            raise NetcapError(f"{path}:{number}: {error}") from None
        head = words[0].lower()
        if head == ".subckt":
            subcircuits += 1
            if subcircuits > 1:
                raise NetcapError(f"{path}:{number}: a second subcircuit; the table covers one flat cell")
            for port in words[2:]:
                loads.setdefault(port, 0.0)
            continue
        if head in (".ends", ".end"):
            continue
        if not head.startswith("x"):
            raise NetcapError(f"{path}:{number}: cannot read this line: {line.strip()}")

        # Split the instance into nodes, model and parameters
        first = next((i for i, word in enumerate(words) if "=" in word), len(words))
        if first < 3:
            raise NetcapError(f"{path}:{number}: no nodes or model: {line.strip()}")
        model, nodes = words[first - 1], words[1:first - 1]
        parameters = {}
        for word in words[first:]:
            key, _, text = word.partition("=")
            parameters[key.lower()] = text
        name = f"{path}:{number} {words[0]}"

        def value(key, default=None):
            if key not in parameters:
                if default is None:
                    raise NetcapError(f"{name}: no {key}")
                return default
            return evaluate(parameters[key], parameters, name)

        multiplier = value("m", 1.0)
        if model in MOSFETS:
            if len(nodes) != 4:
                raise NetcapError(f"{name}: a MOSFET needs 4 nodes, not {len(nodes)}")
            constants = kit.mosfets[MOSFETS[model]]
            drain, gate, source, _ = nodes
            width, length = value("w"), value("l")
            add(gate, multiplier * (width * length * constants["cox"] + width * constants["overlap"]))
            add(drain, multiplier * (value("ad") * constants["cj"] + value("pd") * constants["cjsw"]))
            add(source, multiplier * (value("as") * constants["cj"] + value("ps") * constants["cjsw"]))
        elif model == MIM:
            # The kit's subcircuit also narrows each side by m3_dw (-0.025 um), which this load leaves
            # out. It puts the 3.65 um plates about 1.3 % above the simulated value.
            if len(nodes) != 2:
                raise NetcapError(f"{name}: a MIM needs 2 nodes, not {len(nodes)}")
            width, length = value("w"), value("l")
            plate = multiplier * (width * length * kit.mim_area + 2 * (width + length) * kit.mim_perimeter)
            for node in nodes:
                add(node, plate)
        else:
            raise NetcapError(f"{name}: no capacitance model for {model}")
        devices += 1
    if devices == 0:
        raise NetcapError(f"{path}: no devices")
    return loads, devices


# Table

def by_key(names, path):
    """Names by their lower-case form; two names that differ only in case are refused."""
    keyed = {}
    for name in names:
        key = name.lower()
        if key in keyed and keyed[key] != name:
            raise NetcapError(f"{path}: {keyed[key]} and {name} differ only in case")
        keyed[key] = name
    return keyed


def build_rows(wiring, loads, extracted_path="extracted netlist", schematic_path="schematic netlist"):
    """One row per net, largest wiring first, ties and nets without wiring by name."""
    extracted = by_key(wiring, extracted_path)
    schematic = by_key(loads, schematic_path)
    rows = []
    for key in set(extracted) | set(schematic):
        name = schematic.get(key, extracted.get(key))
        total = math.fsum(wiring[extracted[key]]) * 1e15 if key in extracted else None
        load = loads[schematic[key]] if key in schematic else None
        rows.append(Row(name, name.upper() in SUPPLIES, total, load))
    rows.sort(key=lambda row: (row.wiring is None, -(row.wiring or 0.0), row.name.lower(), row.name))
    return rows


def totals(rows, capacitors):
    """Wiring summed over the signal rows, over all rows, and over the capacitors themselves (each once)."""
    signal = math.fsum(row.wiring for row in rows if row.wiring is not None and not row.supply)
    every = math.fsum(row.wiring for row in rows if row.wiring is not None)
    return signal, every, math.fsum(value for _, _, value in capacitors) * 1e15


def figure(value):
    return "-" if value is None else f"{value:.3f}"


def header(kit, extracted_path, cw_count, schematic_path, device_count):
    lines = ["Net capacitance of the extracted core",
             f"extracted netlist: {extracted_path} ({cw_count} Cw capacitors)",
             f"schematic netlist: {schematic_path} ({device_count} devices)",
             "kit constants at tt:"]
    for kind, constants in kit.mosfets.items():
        lines.append(f"  {kind}_g5v0d10v5: Cox {constants['cox']:.4f} fF/um^2 (epsrox {constants['epsrox']:g},"
                     f" toxe {constants['toxe'] * 1e9:.3g} nm), overlap cgso+cgdo {constants['overlap']:.4f} fF/um,"
                     f" cj {constants['cj']:.4f} fF/um^2, cjsw {constants['cjsw']:.4f} fF/um, from {kit.sources[kind]}")
    lines.append(f"  cap_mim_m3_1: camimc {kit.mim_area:.3f} fF/um^2, cpmimc {kit.mim_perimeter:.3f} fF/um,"
                 f" from {kit.sources['mim']}")
    layers = ", ".join(f"{layer} {area:g}/{fringe:g}" for layer, (area, fringe) in kit.wiring.items())
    lines.append(f"  wiring to substrate, defaultareacap/defaultperimeter in aF/um^2 and aF/um: {layers},"
                 f" from {kit.sources['wiring']}")
    return lines


def text_table(rows, sums):
    width = max([len(row.name) for row in rows] + [5])
    lines = [f"{'Net':<{width}}  {'Kind':<6}  {'Wiring (fF)':>11}  {'Device load (fF)':>16}"]
    for row in rows:
        kind = "supply" if row.supply else "signal"
        lines.append(f"{row.name:<{width}}  {kind:<6}  {figure(row.wiring):>11}  {figure(row.load):>16}")
    signal, every, once = sums
    lines += ["",
              f"signal nets, wiring summed: {signal:.3f} fF",
              f"all nets, wiring summed: {every:.3f} fF (a coupling capacitor counts at both its nets)",
              f"all Cw capacitors, each once: {once:.3f} fF"]
    return lines


def rst_table(rows, sums, command, extracted_path):
    lines = [f".. Generated by {command} from {extracted_path}", "",
             ".. list-table:: Wiring and device capacitance of each net of the core", "   :header-rows: 1", "",
             "   * - Net", "     - Kind", "     - Wiring (fF)", "     - Device load (fF)"]
    for row in rows:
        lines += [f"   * - {row.name}", f"     - {'supply' if row.supply else 'signal'}",
                  f"     - {figure(row.wiring)}", f"     - {figure(row.load)}"]
    signal, every, once = sums
    for name, value in (("Signal nets", signal), ("All nets", every), ("All Cw capacitors, each once", once)):
        lines += [f"   * - {name}", "     - total", f"     - {value:.3f}", "     -"]
    return "\n".join(lines) + "\n"


# Hand check

def hand_sum(gds_path, label, wiring_constants):
    """The net's name, rows of (layer, area over field in um^2, perimeter in um, fF) and the hand sum in fF."""
    try:
        import klayout.db as db
    except ImportError:
        raise NetcapError("the hand check needs the klayout module (run it with /opt/eda/bin/python3)") from None
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from primitives import LABEL, LAYERS, PIN

    if not Path(gds_path).is_file():
        raise NetcapError(f"no GDS at {gds_path}")
    layout = db.Layout()
    layout.read(str(gds_path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise NetcapError(f"{gds_path}: {len(tops)} top cells, not one")
    top = tops[0]
    print(f"extracting the nets of {top.name} from {gds_path} with KLayout", flush=True)

    # Conductors and cuts
    netlister = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: netlister.make_layer(layout.layer(*LAYERS[name]), name)
              for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3",
                           "via3", "met4", "capm")}
    source_drain = layers["diff"] - layers["poly"]

    # A via3 on capm lands on the MIM top plate, not on met3, so it is split off to keep the plates apart.
    plate_via = layers["via3"] & layers["capm"]
    metal_via = layers["via3"] - layers["capm"]
    pairs = [("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"),
             ("via2", "met3"), ("poly", "licon"), ("tap", "licon"), ("licon", "li")]
    for lower, upper in pairs:
        netlister.connect(layers[lower], layers[upper])
    for name in ("diff", "tap", "poly", "li", "met1", "met2", "met3", "met4", "capm"):
        netlister.connect(layers[name])
    netlister.connect(source_drain)
    netlister.connect(source_drain, layers["licon"])
    netlister.connect(layers["met3"], metal_via)
    netlister.connect(metal_via, layers["met4"])
    netlister.connect(layers["capm"], plate_via)
    netlister.connect(plate_via, layers["met4"])

    # Labels on the drawing, pin and label purposes
    for name in WIRING:
        for table in (LAYERS, PIN, LABEL):
            if name in table:
                texts = netlister.make_text_layer(layout.layer(*table[name]), f"{name}_text_{table[name][1]}")
                netlister.connect(layers[name], texts)
    netlister.extract_netlist()

    # Find the net by its label
    circuit = netlister.netlist().circuit_by_name(top.name)
    named = [net for net in circuit.each_net() if net.name]
    found = [net for net in named if label.lower() in (part.lower() for part in net.name.split(","))]
    if not found:
        labels = ", ".join(sorted(net.name for net in named)) or "none"
        raise NetcapError(f"{gds_path}: no net is labelled {label} (labelled nets: {labels})")
    if len(found) > 1:
        raise NetcapError(f"{gds_path}: {len(found)} separate nets are labelled {label}")
    net = found[0]

    # Sum each layer over field: anything on a lower conductor of any net is left out
    def drawn(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))

    unit = layout.dbu
    below = drawn("diff") + drawn("tap")
    rows = []
    for name, (area_cap, fringe_cap) in wiring_constants.items():
        shapes = netlister.shapes_of_net(net, layers[name], True).merged()
        over_field = shapes - below
        area = over_field.area() * unit * unit
        perimeter = shapes.edges().outside_part(below).length() * unit
        rows.append((name, area, perimeter, (area * area_cap + perimeter * fringe_cap) * 1e-3))
        below = below + drawn(name)
        if name == "met3":
            below = below + drawn("capm")
    return net.name, rows, math.fsum(row[3] for row in rows)


def compare(hand, extracted, tolerance=TOLERANCE):
    """Ratio hand / extracted and whether it lies within the tolerance factor either way."""
    if not (math.isfinite(hand) and math.isfinite(extracted)) or hand <= 0 or extracted <= 0:
        raise NetcapError(f"cannot compare a hand sum of {hand} fF with an extracted {extracted} fF")
    ratio = hand / extracted
    return ratio, 1 / tolerance <= ratio <= tolerance


def supply_share(capacitors, net):
    """The net's Cw to each supply, and its total, in fF."""
    shares = {supply: [] for supply in SUPPLIES}
    total = []
    for first, second, value in capacitors:
        if net.lower() not in (first.lower(), second.lower()):
            continue
        total.append(value)
        other = second if first.lower() == net.lower() else first
        if other.upper() in shares:
            shares[other.upper()].append(value)
    return {supply: math.fsum(values) * 1e15 for supply, values in shares.items()}, math.fsum(total) * 1e15


def hand_check(args, kit, wiring, capacitors):
    """Print the hand sum of one net beside its extracted capacitance to the supplies; True when they agree."""
    if args.hand.upper() in SUPPLIES:
        raise NetcapError(f"{args.hand} is a supply, whose capacitance to the substrate is not extracted as Cw")
    name, rows, hand = hand_sum(args.gds, args.hand, kit.wiring)
    extracted_name = by_key(wiring, args.extracted).get(args.hand.lower())
    if extracted_name is None:
        raise NetcapError(f"{args.extracted}: no net {args.hand}")
    # Compare with the net's Cw to the supplies. Magic puts the capacitance to substrate on VSS, which is
    # tied to the substrate, and that to the n-well on VDD. Coupling to signal nets is left out on both sides.
    # What is left differs in two ways that pull against each other: the extraction also holds coupling to
    # supply wiring (ratio below 1), and the hand sum counts the whole fringe even where a neighbour takes
    # part of it (ratio above 1). A net that runs mostly over field therefore lands near 1.
    shares, total = supply_share(capacitors, extracted_name)
    extracted = math.fsum(shares.values())

    print(f"\nHand check of {name} in {args.gds}")
    print(f"{'Layer':<6}  {'Area over field (um^2)':>22}  {'Perimeter (um)':>14}  {'To substrate (fF)':>17}")
    for layer, area, perimeter, capacitance in rows:
        print(f"{layer:<6}  {area:>22.3f}  {perimeter:>14.3f}  {capacitance:>17.3f}")
    print(f"hand sum: {hand:.3f} fF")
    print(f"extracted Cw to VSS {shares['VSS']:.3f} fF and to VDD {shares['VDD']:.3f} fF, together {extracted:.3f} fF"
          f" (net total {total:.3f} fF)")
    ratio, agrees = compare(hand, extracted)
    print(f"hand / extracted to supplies: {ratio:.3f}, limit {1 / TOLERANCE:.3f} to {TOLERANCE:.3f}:"
          f" {'agrees' if agrees else 'DISAGREES'}")
    print(f"hand / extracted total: {hand / total:.3f} (for information; the total also holds coupling to signal nets)")
    return agrees


def main(argv):
    parser = argparse.ArgumentParser(prog=Path(argv[0]).name, description="Wiring capacitance of each net of the"
                                     " extracted core beside its device load.")
    parser.add_argument("extracted", help="Magic's extracted netlist with Cw capacitors")
    parser.add_argument("schematic", help="the schematic netlist from xschem")
    parser.add_argument("--out", help="also write the table as an RST list-table to this file")
    parser.add_argument("--hand", metavar="NET", help="check one labelled net against a hand sum from the GDS")
    parser.add_argument("--gds", help="the drawn core, for --hand")
    args = parser.parse_args(argv[1:])
    if args.hand and not args.gds:
        parser.error("--hand needs --gds")

    try:
        print(f"reading the kit constants under {kit_root()}", flush=True)
        kit = load_kit()
        print(f"reading {args.extracted}", flush=True)
        wiring, capacitors = extracted_wiring(args.extracted)
        print(f"reading {args.schematic}", flush=True)
        loads, device_count = device_loads(args.schematic, kit)
        rows = build_rows(wiring, loads, args.extracted, args.schematic)
        sums = totals(rows, capacitors)

        print()
        print("\n".join(header(kit, args.extracted, len(capacitors), args.schematic, device_count)))
        print()
        print("\n".join(text_table(rows, sums)))
        if args.out:
            command = shlex.join(["python3", *argv])
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(rst_table(rows, sums, command, args.extracted))
            print(f"\nwrote {args.out}")
        if args.hand and not hand_check(args, kit, wiring, capacitors):
            return 1
    except NetcapError as error:
        print(f"netcap: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

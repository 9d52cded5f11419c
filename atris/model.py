# Pixel model at the present sizes

import functools
import os
import re
import time
from pathlib import Path

import numpy as np

from atris import invariants, tables
from atris.spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/pdm_core.spice"
FS_BENCH = ROOT / "benches/fs.sp"
PREDICTIONS = ROOT / "design/pdm_pixel/predictions.yaml"

# Corners of the specification: library section, temperature, supply and the capacitor corner
CORNERS = {"tt": ("tt", 27, 3.3, "typical"), "slow": ("ss", 70, 2.97, "high"), "fast": ("ff", 0, 3.63, "low")}
CAPACITOR_FILES = {"typical": "res_typical__cap_typical__lin.spice", "high": "res_high__cap_high__lin.spice",
                   "low": "res_low__cap_low__lin.spice"}
TRIM_TEMPERATURE = 27
BENCH_PARAMETERS = ("code_nominal", "i1_nominal", "i2_nominal", "i3")


class ModelError(Exception):
    pass


# Inputs

@functools.lru_cache(maxsize=None)
def table(path):
    """A device table, read once a run, since the sizing search reads the same few many times."""
    return tables.read_table(path)



def read_sizes(path=NETLIST):
    """Unit counts and sizes of the matched devices and the capacitors, from the core's netlist."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no core netlist at {path}; run make netlists")
    devices = {}
    for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        found = dict(re.findall(r"\b([WL])=([0-9.eE+-]+)", line))
        if "W" in found and "L" in found:
            devices[words[0].upper()] = (words[1:5], float(found["W"]), float(found["L"]))

    def units(prefix):
        found = sorted(name for name in devices if re.fullmatch(prefix + r"[A-Z]?", name))
        if not found:
            raise ModelError(f"{path.name}: no {prefix[1:]} devices")
        shapes = {devices[name][1:] for name in found}
        if len(shapes) != 1:
            raise ModelError(f"{path.name}: the {prefix[1:]} units differ in size: {sorted(shapes)}")
        return len(found), *shapes.pop()

    sizes = {"m1": units("XM1"), "m2": units("XM2"), "m3": units("XM3")}
    for name, key in (("XCINT", "cint"), ("XCRES", "creset")):
        if name not in devices:
            raise ModelError(f"{path.name}: no {name}")
        sizes[key] = devices[name][1:]
    return sizes


def bench_parameters(path=FS_BENCH):
    """The nominal code and bias currents that the fs bench drives, so that the model uses the same ones."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    values = {}
    for name in BENCH_PARAMETERS:
        found = re.search(rf"\b{name}=([0-9.]+)([a-z]?)\b", text)
        if not found:
            raise ModelError(f"no {name} in {path}")
        values[name] = float(found[1]) * {"": 1, "n": 1e-9, "u": 1e-6, "p": 1e-12}[found[2]]
    return values


def capacitor_parameters(corner):
    """The kit's MIM area and edge capacitance at a capacitor corner, read from its r+c file."""
    root, kit = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not root or not kit:
        raise ModelError("PDK_ROOT and PDK must name the kit")
    path = Path(root) / kit / "libs.tech/ngspice/r+c" / CAPACITOR_FILES[corner]
    text = path.read_text() if path.is_file() else ""
    found = {name: re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", text) for name in ("camimc", "cpmimc")}
    if not all(found.values()):
        raise ModelError(f"no camimc and cpmimc in {path}")
    return float(found["camimc"][1]), float(found["cpmimc"][1])


# Figures

def mim_capacitance(width, length, corner, edge_offset):
    """C of one MIM at a corner: the kit's area and edge terms, with the edge moved by what the table fit shows.

    The kit grows each side of the plate by its edge bias, which the typical table reads as a smaller edge
    term (0.164 against 0.19 fF/um); that offset is carried to the other corners."""
    area, edge = capacitor_parameters(corner)
    return area * width * length + (edge + edge_offset) * 2 * (width + length)


def edge_offset(folder):
    """The typical table's edge term less the kit's typical cpmimc."""
    fit = tables.capacitance_fit(table(Path(folder) / "mim_tt.csv"))
    return fit["edge_f_um"] - capacitor_parameters("typical")[1]


def bias_currents(code, bench):
    """I1 and I2 at a trim code: codes below the nominal one raise I1, codes above it raise I2, on a log scale."""
    step = 8 ** (1 / 63)
    nominal = bench["code_nominal"]
    return (bench["i1_nominal"] * step ** max(0.0, nominal - code), bench["i2_nominal"] * step ** max(0.0, code - nominal))


def threshold(rows, sizes, i1, i2):
    """TH - IN: the M2 stack at I2 less the M1 units at I1, read from the table.

    A stack of b units with one gate and bulk behaves as one device b times as long. It is read at that
    length, or at the table's longest one with the same current a square, because a short unit at b times
    the current misses the long device's weaker short-channel shift (about 3 % of Vth here). The a units of
    M1 in parallel share I1."""
    count1, width1, length1 = sizes["m1"]
    count2, width2, length2 = sizes["m2"]
    stack = min(count2 * length2, max(tables.LENGTHS))
    reference = tables.vgs_at(rows, width2, stack, i2 * count2 * length2 / stack)
    return reference - tables.vgs_at(rows, width1, length1, i1 / count1)


@functools.lru_cache(maxsize=None)
def single_pelgrom(path, relative):
    """Pelgrom coefficient of one device, the pair difference's over the root of 2."""
    return tables.pelgrom(table(path), relative=relative)[0] / np.sqrt(2)


@functools.lru_cache(maxsize=None)
def slope_factor(path, celsius):
    """Weak-inversion n of the table's 4/8 device."""
    return tables.device_figures(table(path), celsius, 4.0, 8.0)["n"]


def corner_rows(folder, process, celsius):
    return table(Path(folder) / f"nfet_{process}_{celsius}.csv")


def predict(spec, sizes, bench, folder=tables.TABLES, mirror=(0.42, 8.0)):
    """Vth, Creset, the ideal count at the nominal code, the trim code and the static current at every corner,
    and the count's mismatch sigma with its terms at tt."""
    offset = edge_offset(folder)
    codes = np.arange(int(spec["trim"]["codes"]))
    frame_charge = spec["frame_time"] * spec["full_scale_current"]
    target = spec["full_scale_code"]
    figures = {}
    for corner, (process, celsius, supply, capacitor) in CORNERS.items():
        creset = mim_capacitance(*sizes["creset"], capacitor, offset)
        rows = corner_rows(folder, process, celsius)
        i1, i2 = bias_currents(bench["code_nominal"], bench)
        vth = threshold(rows, sizes, i1, i2)

        # Trim at 27 C with the corner's process and passives, to the code nearest full scale
        trim_rows = corner_rows(folder, process, TRIM_TEMPERATURE)
        counts = np.array([frame_charge / (creset * threshold(trim_rows, sizes, *bias_currents(code, bench)))
                           for code in codes])
        code = int(codes[np.argmin(np.abs(counts - target))])
        trimmed = threshold(rows, sizes, *bias_currents(code, bench))
        figures[corner] = {
            "vth_v": round(vth, 5),
            "creset_ff": round(creset * 1e15, 3),
            "fs_count_ideal_nominal": round(frame_charge / (creset * vth), 1),
            "trim_code": code,
            "fs_count_ideal_trimmed": round(frame_charge / (creset * trimmed), 1),
            "static_ua_nominal": round((i1 + i2) * 1e6, 4),
        }
    spread = mismatch(sizes, bench, folder, mirror)
    figures["tt"]["fs_sigma"] = round(spread.total, 5)
    figures["tt"].update({f"fs_sigma_{name}": round(value, 5) for name, value in spread.terms.items()})
    return figures


def gate_efficiency(rows, width, length, current):
    """gm/ID at a size and current, from the table's VGS at 1 % above and below the current."""
    step = 0.01
    rise = tables.vgs_at(rows, width, length, current * (1 + step)) - tables.vgs_at(rows, width, length, current * (1 - step))
    if rise <= 0:
        raise ModelError(f"VGS does not rise with the current at W={width:g} L={length:g}")
    return 2 * step / rise


def mismatch(sizes, bench, folder=tables.TABLES, mirror=(0.42, 8.0)):
    """The count's relative sigma at tt and the nominal code, folded from the kit's Pelgrom coefficients.

    M1 against M2, the I2/I1 mirrors (MP1 and MP2 and the fs bench's two periphery branches, all of the
    mirror size), Creset and M1 against M3 are folded. Charge injection and the dump length are left out,
    since the model has no term for them yet."""
    folder = Path(folder)
    process, celsius = "tt", 27
    single = {device: single_pelgrom(folder / f"pairs_{device}_{process}.csv", device == "mim")
              for device in ("nfet", "pfet", "mim")}
    nfets = corner_rows(folder, process, celsius)
    pfets = table(folder / f"pfet_{process}_{celsius}.csv")
    i1, i2 = bias_currents(bench["code_nominal"], bench)
    vth = threshold(nfets, sizes, i1, i2)
    n = slope_factor(folder / f"nfet_{process}_{celsius}.csv", celsius)

    # Gate areas of the matched devices
    count1, width1, length1 = sizes["m1"]
    count2, width2, length2 = sizes["m2"]
    _, width3, length3 = sizes["m3"]
    area1, area2, area3 = count1 * width1 * length1, count2 * width2 * length2, width3 * length3
    mirror_area = mirror[0] * mirror[1]

    # Sigma of each contributor in its own unit
    threshold_m1_m2 = single["nfet"] * np.sqrt(1 / area1 + 1 / area2)
    ratio = np.sqrt(sum((gate_efficiency(pfets, *mirror, current) * single["pfet"] / np.sqrt(mirror_area)) ** 2 * 2
                        for current in (i1, i2)))
    capacitor = single["mim"] / np.sqrt(sizes["creset"][0] * sizes["creset"][1])
    threshold_m1_m3 = single["nfet"] * np.sqrt(1 / area1 + 1 / area3)

    # Tres and tau enter only the dump-length term, which is left out, so any positive pair serves here
    weights = invariants.sensitivities(vth, n, celsius + 273.15, 255, 1.0, 1.0)
    return invariants.fold({"m1_m2": weights["m1_m2"] * threshold_m1_m2,
                            "bias_ratio": weights["bias_ratio"] * ratio,
                            "creset": weights["creset"] * capacitor,
                            "m1_m3": weights["m1_m3"] * threshold_m1_m3})


def write_predictions(path, figures, sources):
    lines = ["# Generated by python3 -m atris predict (atris/model.py) from " + sources + "; do not edit",
             "# Ideal counts take the packet as Creset times Vth, without the dump and precharge residues;",
             "# fs_sigma folds M1 against M2, the bias mirrors, Creset and M1 against M3, without injection or Tres"]
    for corner, values in figures.items():
        lines.append(f"{corner}:")
        lines += [f"  {key}: {value}" for key, value in values.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# Command

def add_arguments(parser):
    parser.add_argument("spec", nargs="?", default=str(ROOT / "specs/pdm_pixel.yaml"))
    parser.add_argument("--netlist", default=str(NETLIST), help="core netlist to read the sizes from")
    parser.add_argument("--tables", default=str(tables.TABLES))
    parser.add_argument("--out", default=str(PREDICTIONS))


def run(arguments):
    started = time.time()
    try:
        spec = load_spec(arguments.spec)
        sizes = read_sizes(arguments.netlist)
        figures = predict(spec, sizes, bench_parameters(), Path(arguments.tables))
    except (SpecError, ModelError, tables.TableError) as error:
        print(f"atris predict: {error}")
        return 1
    for corner, values in figures.items():
        print(f"{corner:5} " + "  ".join(f"{key} {value}" for key, value in values.items()))
    names = [str(Path(path).resolve().relative_to(ROOT)) if Path(path).resolve().is_relative_to(ROOT) else str(path)
             for path in (arguments.spec, arguments.netlist)]
    write_predictions(arguments.out, figures, f"{names[0]}, the sizes in {names[1]} and the device tables")
    print(f"atris predict: wrote {arguments.out} in {time.time() - started:.1f} s")
    return 0

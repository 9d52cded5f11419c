# Device tables

import os
import re
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tables"
RUNS = ROOT / "build/tables"

# Sweep plan
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (0, 27, 70)
DEVICES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
WIDTHS = (0.42, 1.0, 4.0)
LENGTHS = (0.5, 2.0, 8.0)
VGS_STEP = 0.025
VGS_TOP = 3.3
DRAIN_VOLTAGES = (0.1, 1.65, 3.3)
SATURATED = 1.65
MIM_SIDES = (2.0, 4.0, 8.0, 16.0)
MIM_FREQUENCY = 1e6

# Mismatch runs: pairs of each size, diode-connected at this current a square, at 27 C
PAIR_SIZES = {"nfet": ((0.42, 0.5), (1.0, 1.0), (2.0, 2.0), (4.0, 4.0)),
              "pfet": ((0.42, 0.5), (1.0, 1.0), (2.0, 2.0), (4.0, 4.0))}
PAIR_CURRENT = 100e-9
THRESHOLD_DENSITY = 1e-9
MIM_PAIR_SIDES = (2.0, 4.0, 8.0)
PAIRS = 100
CHUNK = 100
SEED = 17
KIT_PELGROM = {"nfet": 8.2e-3, "pfet": 12e-3, "mim": 0.47e-2}

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
MINUTES = 10


class TableError(Exception):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def model_library():
    """The kit's ngspice library, from PDK_ROOT and PDK."""
    root, kit = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not root or not kit:
        raise TableError("PDK_ROOT and PDK must name the kit")
    library = Path(root) / kit / "libs.tech/ngspice/sky130.lib.spice"
    if not library.is_file():
        raise TableError(f"no ngspice library at {library}")
    return library


def size_name(width, length):
    return f"w{width:g}_l{length:g}".replace(".", "p")


# Decks

def sweep_deck(device, process, celsius, library):
    """Drain current of every size against VGS at each VDS, one device type, corner and temperature."""
    model = DEVICES[device]
    sign = "" if device == "nfet" else "-"
    lines = [f"* {device} {process} {celsius} C drain current sweep", f".lib {library} {process}", f".temp {celsius}",
             # pfet sweeps run with the gate and drain below the grounded source
             "vg 0 g dc 0" if sign else "vg g 0 dc 0", "vd 0 d dc 0" if sign else "vd d 0 dc 0"]
    probes = []
    for width in WIDTHS:
        for length in LENGTHS:
            name = size_name(width, length)
            lines += [f"vm_{name} d d_{name} dc 0", f"xm_{name} d_{name} g 0 0 {model} w={width} l={length}"]
            probes.append(f"i(vm_{name})")
    lines += [".control", "set num_threads=1", f"foreach drain {' '.join(f'{v:g}' for v in DRAIN_VOLTAGES)}",
              "  alter vd dc = $drain", f"  dc vg 0 {VGS_TOP} {VGS_STEP}", f"  wrdata sweep_{{$drain}}.txt {' '.join(probes)}",
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mim_deck(process, library):
    """Capacitance of each MIM size from its current at one frequency."""
    lines = [f"* cap_mim_m3_1 {process} capacitance", f".lib {library} {process}", ".temp 27", "va a 0 dc 0 ac 1"]
    probes = []
    for width in MIM_SIDES:
        for length in MIM_SIDES:
            name = size_name(width, length)
            lines += [f"vm_{name} a t_{name} dc 0", f"xc_{name} t_{name} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}"]
            probes.append(f"i(vm_{name})")
    lines += [".control", "set num_threads=1", f"ac lin 1 {MIM_FREQUENCY:g} {MIM_FREQUENCY:g}",
              f"wrdata mim.txt {' '.join(f'imag({probe})' for probe in probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_deck(device, process, library, seed=SEED):
    """Gate voltage of each device of many diode-connected pairs, with the kit's mismatch switched on."""
    model = DEVICES[device]
    lines = [f"* {device} {process} mismatch pairs", f".lib {library} {process}_mm", ".temp 27", f".option seed={seed}"]
    probes = []
    for width, length in PAIR_SIZES[device]:
        current = PAIR_CURRENT * width / length
        for pair in range(PAIRS):
            for side in "ab":
                node = f"g_{size_name(width, length)}_{pair}{side}"
                if device == "nfet":
                    lines += [f"i{node} 0 {node} dc {current:.4g}", f"x{node} {node} {node} 0 0 {model} w={width} l={length}"]
                else:
                    lines += [f"i{node} {node} 0 dc {current:.4g}", f"x{node} {node} {node} 0 0 {model} w={width} l={length}"]
                probes.append(f"v({node})")
    lines += [".control", "set num_threads=1", "op", f"wrdata pairs.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mim_pair_deck(process, library, seed=SEED):
    """Capacitance of many MIM pairs, with the kit's mismatch switched on."""
    lines = [f"* cap_mim_m3_1 {process} mismatch pairs", f".lib {library} {process}_mm", ".temp 27", f".option seed={seed}",
             "va a 0 dc 0 ac 1"]
    probes = []
    for side_length in MIM_PAIR_SIDES:
        for pair in range(PAIRS):
            for side in "ab":
                name = f"{size_name(side_length, side_length)}_{pair}{side}"
                lines += [f"vm_{name} a t_{name} dc 0",
                          f"xc_{name} t_{name} 0 sky130_fd_pr__cap_mim_m3_1 w={side_length} l={side_length}"]
                probes.append(f"imag(i(vm_{name}))")
    lines += [".control", "set num_threads=1", f"ac lin 1 {MIM_FREQUENCY:g} {MIM_FREQUENCY:g}"]
    # Write in chunks, since ngspice limits the length of one command line
    for start in range(0, len(probes), CHUNK):
        lines.append(f"wrdata mimpairs_{start // CHUNK}.txt {' '.join(probes[start:start + CHUNK])}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, text):
    """Run one deck in its own folder on one thread; fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=MINUTES * 60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise TableError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"ngspice ran out of its {MINUTES} minutes in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if done.returncode != 0 or errors:
        raise TableError(f"ngspice failed in {folder} ({done.returncode}): {errors[:3]}")


def read_columns(path, count):
    """Values of a wrdata file, without its repeated scale columns; fail unless it holds count vectors."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path.name} in {path.parent}")
    try:
        data = np.atleast_2d(np.loadtxt(path))
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None
    if data.shape[1] != 2 * count:
        raise TableError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], data[:, 1::2]


# Jobs

def sweep_job(job):
    device, process, celsius, runs, library = job
    folder = Path(runs) / f"{device}_{process}_{celsius}"
    run_ngspice(folder, sweep_deck(device, process, celsius, library))
    sizes = [(width, length) for width in WIDTHS for length in LENGTHS]
    rows = []
    for drain in DRAIN_VOLTAGES:
        gate, currents = read_columns(folder / f"sweep_{drain:g}.txt", len(sizes))
        for index, (width, length) in enumerate(sizes):
            for vgs, current in zip(gate, currents[:, index]):
                rows.append((width, length, drain, abs(vgs), abs(current)))
    return f"{device}_{process}_{celsius}", np.array(rows)


def mim_job(job):
    process, runs, library = job
    folder = Path(runs) / f"mim_{process}"
    run_ngspice(folder, mim_deck(process, library))
    sizes = [(width, length) for width in MIM_SIDES for length in MIM_SIDES]
    _, values = read_columns(folder / "mim.txt", len(sizes))
    capacitance = np.abs(values[0]) / (2 * np.pi * MIM_FREQUENCY)
    return f"mim_{process}", np.array([(width, length, value) for (width, length), value in zip(sizes, capacitance)])


def pair_job(job):
    device, process, runs, library = job
    folder = Path(runs) / f"pairs_{device}_{process}"
    if device == "mim":
        run_ngspice(folder, mim_pair_deck(process, library))
        sizes = [(side, side) for side in MIM_PAIR_SIDES]
        total = 2 * PAIRS * len(sizes)
        chunks = [read_columns(folder / f"mimpairs_{index}.txt", min(CHUNK, total - index * CHUNK))[1][0]
                  for index in range(-(-total // CHUNK))]
        values = np.abs(np.concatenate(chunks)) / (2 * np.pi * MIM_FREQUENCY)
    else:
        run_ngspice(folder, pair_deck(device, process, library))
        sizes = PAIR_SIZES[device]
        _, values = read_columns(folder / "pairs.txt", 2 * PAIRS * len(sizes))
        values = np.abs(values[0])
    if values.size != 2 * PAIRS * len(sizes):
        raise TableError(f"{folder}: {values.size} values, expected {2 * PAIRS * len(sizes)}")
    rows = []
    for index, (width, length) in enumerate(sizes):
        block = values[index * 2 * PAIRS:(index + 1) * 2 * PAIRS].reshape(PAIRS, 2)
        for first, second in block:
            rows.append((width, length, first, second))
    return f"pairs_{device}_{process}", np.array(rows)


# Writing and reading

HEADERS = {"sweep": "w_um,l_um,vds_v,vgs_v,id_a", "mim": "w_um,l_um,c_f", "pairs": "w_um,l_um,first,second"}


def header_kind(name):
    return "mim" if name.startswith("mim_") else "pairs" if name.startswith("pairs_") else "sweep"


def write_table(folder, name, rows):
    kind = header_kind(name)
    path = Path(folder) / f"{name}.csv"
    with path.open("w") as handle:
        handle.write(f"# Generated by atris tables (atris/tables.py) from the kit's sky130.lib.spice; do not edit\n")
        handle.write(HEADERS[kind] + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    return path


def read_table(path):
    """Rows of one generated table as a float array; fail on a missing, foreign or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table at {path}; run atris tables")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# Generated by atris tables"):
        raise TableError(f"{path} is not a table that atris tables wrote")
    expected = HEADERS[header_kind(path.stem)]
    if lines[1] != expected:
        raise TableError(f"{path}: header '{lines[1]}', expected '{expected}'")
    width = len(expected.split(","))
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path} line {number}: '{line}' is not {width} numbers") from None
        if len(values) != width or not np.all(np.isfinite(values)):
            raise TableError(f"{path} line {number}: '{line}' is not {width} numbers")
        rows.append(values)
    return np.array(rows)


# Extraction

def curve(rows, width, length, drain):
    """VGS and ID of one size at one VDS, in VGS order."""
    pick = (np.isclose(rows[:, 0], width) & np.isclose(rows[:, 1], length) & np.isclose(rows[:, 2], drain))
    if pick.sum() < 10:
        raise TableError(f"no sweep of W={width:g} L={length:g} at VDS={drain:g} in the table")
    order = np.argsort(rows[pick, 3])
    return rows[pick, 3][order], rows[pick, 4][order]


def slope_factor(vgs, current, celsius, floor=1e-12):
    """Weak-inversion slope n at the steepest point of the log current, above the leakage floor."""
    usable = current > floor
    if usable.sum() < 5:
        raise TableError("fewer than 5 points above the leakage floor")
    slope = np.gradient(np.log(current[usable]), vgs[usable])
    steepest = np.sort(slope)[-3:].mean()
    if steepest <= 0:
        raise TableError("the current does not rise with VGS")
    return 1.0 / (thermal_voltage(celsius) * steepest)


def weak_slope_factor(vgs, current, celsius, ispec, leakage):
    """Median local n from 100 times the leakage current up to an inversion coefficient of 0.1.

    The kit's HV devices have no single slope: near the leakage floor the local n dips well below its value
    at the nanoamperes where the pixel's devices work, so the steepest point alone reads low."""
    slope = np.gradient(np.log(current), vgs)
    window = (current > 100 * leakage) & (current < 0.1 * ispec) & (slope > 0)
    if window.sum() < 3:
        raise TableError("fewer than 3 points of weak inversion above the leakage floor")
    return float(np.median(1.0 / (thermal_voltage(celsius) * slope[window])))


def specific_current(vgs, current, celsius, n):
    """ID where gm/ID times n Ut falls to its EKV value at an inversion coefficient of 1, (1 - exp(-sqrt(IC)))/sqrt(IC)."""
    usable = current > 1e-12
    efficiency = np.gradient(np.log(current[usable]), vgs[usable]) * n * thermal_voltage(celsius)
    target = 1 - np.exp(-1)
    below = np.nonzero((efficiency[:-1] >= target) & (efficiency[1:] < target))[0]
    if not below.size:
        raise TableError("gm/ID never falls through the moderate-inversion level")
    index = below[0]
    fraction = (efficiency[index] - target) / (efficiency[index] - efficiency[index + 1])
    log_current = np.log(current[usable])
    return float(np.exp(log_current[index] + fraction * (log_current[index + 1] - log_current[index]))), \
        float(vgs[usable][index] + fraction * (vgs[usable][index + 1] - vgs[usable][index]))


def device_figures(rows, celsius, width, length):
    """n, Ispec per square, threshold (VGS at an inversion coefficient of 1) and early voltage of one size."""
    vgs, current = curve(rows, width, length, SATURATED)
    n = slope_factor(vgs, current, celsius)

    # Refine n over the weak-inversion window that Ispec sets, and Ispec with it
    for _ in range(3):
        ispec, vth = specific_current(vgs, current, celsius, n)
        n = weak_slope_factor(vgs, current, celsius, ispec, current[0])
    ispec, vth = specific_current(vgs, current, celsius, n)
    _, high = curve(rows, width, length, DRAIN_VOLTAGES[-1])
    at = np.interp(vth, vgs, current), np.interp(vth, vgs, high)
    conductance = (at[1] - at[0]) / (DRAIN_VOLTAGES[-1] - SATURATED)
    early = at[0] / conductance if conductance > 0 else float("inf")
    return {"n": n, "ispec_square": ispec * length / width, "vth": vth, "early_v": early}


def capacitance_fit(rows):
    """Capacitance per area and per edge from C = Ca W L + Cp 2 (W + L), by least squares."""
    if len(rows) < 3:
        raise TableError("fewer than 3 capacitor sizes to fit")
    width, length, value = rows[:, 0], rows[:, 1], rows[:, 2]
    matrix = np.column_stack([width * length, 2 * (width + length)])
    (area, edge), *_ = np.linalg.lstsq(matrix, value, rcond=None)
    return {"area_f_um2": float(area), "edge_f_um": float(edge)}


def pelgrom(rows, relative=False):
    """Pelgrom coefficient A of the pair difference, sigma = A / sqrt(W L), by least squares through the origin.

    For transistors the difference is of VGS in V; for capacitors it is relative, so A is a fraction times um."""
    sizes = sorted({(row[0], row[1]) for row in rows})
    if len(sizes) < 2:
        raise TableError("fewer than 2 pair sizes to fit a Pelgrom coefficient")
    inverse, sigma = [], []
    for width, length in sizes:
        pick = np.isclose(rows[:, 0], width) & np.isclose(rows[:, 1], length)
        first, second = rows[pick, 2], rows[pick, 3]
        if pick.sum() < 20:
            raise TableError(f"only {pick.sum()} pairs of W={width:g} L={length:g}")
        difference = (first - second) / ((first + second) / 2) if relative else first - second
        inverse.append(1 / np.sqrt(width * length))
        sigma.append(np.std(difference, ddof=1))
    inverse, sigma = np.array(inverse), np.array(sigma)
    return float(inverse @ sigma / (inverse @ inverse)), dict(zip(sizes, sigma))


def vgs_at(rows, width, length, current, drain=SATURATED):
    """VGS that carries current at a size, read from the table: log-current interpolation at each tabulated size,
    then bilinear in log W and log L at the same current a square."""
    if not (current > 0 and width > 0 and length > 0):
        raise TableError("the current, W and L must be positive")
    widths, lengths = sorted(set(rows[:, 0])), sorted(set(rows[:, 1]))
    if not (widths[0] <= width <= widths[-1] and lengths[0] <= length <= lengths[-1]):
        raise TableError(f"W={width:g} L={length:g} lies outside the table's sizes")
    density = current * length / width

    def at_size(table_width, table_length):
        vgs, drain_current = curve(rows, table_width, table_length, drain)
        scaled = np.log(drain_current * table_length / table_width)
        if not (scaled[0] < np.log(density) < scaled[-1]):
            raise TableError(f"{current:.3g} A lies outside the sweep of W={table_width:g} L={table_length:g}")
        rising = np.maximum.accumulate(scaled)
        return float(np.interp(np.log(density), rising, vgs))

    def bracket(values, value):
        upper = min(max(int(np.searchsorted(values, value)), 1), len(values) - 1)
        low, high = values[upper - 1], values[upper]
        return low, high, (np.log(value) - np.log(low)) / (np.log(high) - np.log(low))

    w_low, w_high, w_part = bracket(widths, width)
    l_low, l_high, l_part = bracket(lengths, length)
    return ((1 - w_part) * (1 - l_part) * at_size(w_low, l_low) + w_part * (1 - l_part) * at_size(w_high, l_low)
            + (1 - w_part) * l_part * at_size(w_low, l_high) + w_part * l_part * at_size(w_high, l_high))


# Command

def add_arguments(parser):
    parser.add_argument("--out", default=str(TABLES), help="folder for the tables (default tables/)")
    parser.add_argument("--runs", default=str(RUNS), help="folder for the ngspice runs")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once (default: the cores this process may use)")
    parser.add_argument("--figures", metavar="RST",
                        help="only read the tables and write their extracted figures to this file")
    parser.add_argument("--check", action="store_true",
                        help="regenerate into the runs folder and compare with the committed tables instead of writing them")


def jobs(runs, library):
    sweeps = [(device, process, celsius, runs, library) for device in DEVICES for process in PROCESSES
              for celsius in TEMPERATURES]
    mims = [(process, runs, library) for process in PROCESSES]
    pairs = [(device, process, runs, library) for device in ("nfet", "pfet", "mim") for process in PROCESSES]
    return sweeps, mims, pairs


def generate(out, runs, workers):
    library = model_library()
    runs.mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    sweeps, mims, pairs = jobs(runs, library)
    written = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = ([pool.submit(pair_job, job) for job in pairs] + [pool.submit(sweep_job, job) for job in sweeps]
                   + [pool.submit(mim_job, job) for job in mims])
        for future in futures:
            name, rows = future.result()
            written.append(write_table(out, name, rows))
            print(f"atris tables: wrote {name}.csv ({len(rows)} rows)", flush=True)
    return written


def summary(folder):
    """Extracted figures of every corner and temperature, and the Pelgrom coefficients against the kit's."""
    folder = Path(folder)
    lines = []
    for device in DEVICES:
        for process in PROCESSES:
            for celsius in TEMPERATURES:
                rows = read_table(folder / f"{device}_{process}_{celsius}.csv")
                figures = device_figures(rows, celsius, 4.0, 8.0)
                lines.append((device, process, celsius, figures))
    pelgroms = {}
    for device in ("nfet", "pfet", "mim"):
        for process in PROCESSES:
            coefficient, _ = pelgrom(read_table(folder / f"pairs_{device}_{process}.csv"), relative=device == "mim")
            pelgroms[(device, process)] = coefficient
    capacitors = {process: capacitance_fit(read_table(folder / f"mim_{process}.csv")) for process in PROCESSES}
    return lines, pelgroms, capacitors


def figures_table(folder):
    """The extracted figures as reStructuredText tables, for the documents."""
    lines, pelgroms, capacitors = summary(folder)
    out = [".. list-table:: Extracted figures at W/L = 4/8, VDS = 1.65 V", "   :header-rows: 1", "",
           "   * - Device", "     - Process", "     - Temperature (C)", "     - n", "     - Ispec a square (nA)",
           "     - VGS at IC = 1 (V)", "     - Early voltage (V)"]
    for device, process, celsius, figures in lines:
        out += [f"   * - {device}", f"     - {process}", f"     - {celsius}", f"     - {figures['n']:.3f}",
                f"     - {figures['ispec_square'] * 1e9:.1f}", f"     - {figures['vth']:.3f}",
                f"     - {figures['early_v']:.1f}"]
    out += ["", ".. list-table:: VGS at 1 nA a square, tt at 27 C, VDS = 1.65 V", "   :header-rows: 1", "",
            "   * - Device", "     - W (um)"] + [f"     - L = {length:g} um (V)" for length in LENGTHS]
    for device in DEVICES:
        rows = read_table(Path(folder) / f"{device}_tt_27.csv")
        for width in WIDTHS:
            out += [f"   * - {device}", f"     - {width:g}"]
            out += [f"     - {vgs_at(rows, width, length, THRESHOLD_DENSITY * width / length):.3f}" for length in LENGTHS]
    out += ["", ".. list-table:: Pelgrom coefficients at 27 C against the kit's", "   :header-rows: 1", "",
            "   * - Device", "     - Process", "     - Pair difference", "     - One device", "     - Kit",
            "     - One device over kit"]
    for (device, process), value in pelgroms.items():
        unit, scale = ("% um", 100) if device == "mim" else ("mV um", 1000)
        single = value / np.sqrt(2)
        out += [f"   * - {device}", f"     - {process}", f"     - {value * scale:.2f} {unit}",
                f"     - {single * scale:.2f} {unit}", f"     - {KIT_PELGROM[device] * scale:.2f} {unit}",
                f"     - {single / KIT_PELGROM[device]:.2f}"]
    out += ["", ".. list-table:: MIM capacitance at 27 C", "   :header-rows: 1", "",
            "   * - Library section", "     - Per area (fF/um2)", "     - Per edge (fF/um)"]
    for process, fit in capacitors.items():
        out += [f"   * - {process}", f"     - {fit['area_f_um2'] * 1e15:.3f}", f"     - {fit['edge_f_um'] * 1e15:.3f}"]
    return "\n".join(out)


def compare(committed, fresh, names, tolerance=1e-3):
    """Names of the tables whose fresh values differ from the committed ones by more than tolerance, relative."""
    differing = []
    for name in names:
        old, new = read_table(Path(committed) / name), read_table(Path(fresh) / name)
        if old.shape != new.shape or not np.allclose(old, new, rtol=tolerance, atol=1e-18):
            differing.append(name)
    return differing


def run(arguments):
    started = time.time()
    out, runs = Path(arguments.out).resolve(), Path(arguments.runs).resolve()
    try:
        if arguments.figures:
            text = figures_table(out)
            Path(arguments.figures).write_text(f".. Generated by atris tables --figures from {out.name}/*.csv\n\n{text}\n")
            print(f"{text}\n\natris tables: wrote {arguments.figures}")
            return 0
        if arguments.check:
            written = generate(runs / "fresh", runs, arguments.workers)
            names = sorted(path.name for path in written)
            differing = compare(out, runs / "fresh", names)
            extra = sorted(path.name for path in out.glob("*.csv") if path.name not in names)
            if differing or extra:
                print(f"atris tables: differ from the committed tables: {differing}; not generated: {extra}")
                return 1
            print(f"atris tables: {len(names)} tables agree with {out}")
        else:
            generate(out, runs, arguments.workers)
        print(figures_table(runs / "fresh" if arguments.check else out))
    except TableError as error:
        print(f"atris tables: {error}")
        return 1
    print(f"atris tables: {time.time() - started:.0f} s on {arguments.workers} workers")
    return 0



#!/usr/bin/env python3
# Sequencer study on the schematic with estimated wiring

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import supply_budget  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CANDIDATES = BENCHES / "sequencers"
NETCAP_TABLE = ROOT / "doc/netcap_table.rst"
REFERENCE = CANDIDATES / "committed.spice"
LIMITS = ROOT / "signoff/pdm_pixel.limits.toml"
SUPPLIES = {"VDD", "VSS"}
PORTS = ["VDD", "VSS", "IN", "VB1", "VBR", "VB3", "FRST", "SPIKE"]
CHAIN_WIRING = 0.1
SHARES = ("static", "output", "comparator", "sequencer")
SHARE_WINDOW = (4e-6, 16e-6)
SHARE_STEP = "2n"
LEAST_EDGES = 8
MINUTES = 20
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)

PIXEL = """
.subckt pdm_pixel VDD VSS IN VB1 VBR VB3 FRST SPIKE
x1 VDD VSS IN VB1 VBR VB3 FRST SPIKE pdm_core
XD1 VSS IN sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
.ends
"""


class StudyError(Exception):
    pass


def joined_lines(text):
    """Netlist lines with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_candidate(path):
    """A candidate's subcircuit lines, devices and study notes."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no candidate netlist at {path}")
    notes, devices, body, inside = {}, {}, [], False
    for line in joined_lines(path.read_text()):
        found = re.match(r"^\*\s*study (\w+):(.*)$", line)
        if found:
            notes[found[1]] = found[2].split()
            continue
        words = re.sub(r"'[^']*'", "0", line).split()
        if words and words[0].lower() == ".subckt":
            if words[1] != "pdm_core" or words[2:] != PORTS:
                raise StudyError(f"{path.name}: expected .subckt pdm_core {' '.join(PORTS)}")
            inside = True
            continue
        if words and words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words or words[0].startswith("*"):
            continue
        if not words[0].upper().startswith("X"):
            raise StudyError(f"{path.name}: '{words[0]}' is not a kit device")
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise StudyError(f"{path.name}: {words[0]} names no kit model")
        at = words.index(model)
        devices[words[0][1:].upper()] = (model, words[1:at])
        body.append(line)
    if inside or not devices:
        raise StudyError(f"{path.name}: no complete pdm_core subcircuit")
    for key in ("crossing", "output", "comparator", "static"):
        if key not in notes:
            raise StudyError(f"{path.name}: no 'study {key}:' line")
        missing = [name for name in notes[key] if key != "crossing" and name.upper() not in devices]
        if missing:
            raise StudyError(f"{path.name}: study {key} names {missing}, which are not devices")
    return {"name": path.stem, "path": path, "notes": notes, "devices": devices, "body": body}


def terminals(candidate):
    """Device terminals on each net, gates and bulks left out, and whether the net reaches a gate."""
    count, gated = Counter(), set()
    for model, nets in candidate["devices"].values():
        if "cap_mim" in model:
            count.update(nets[:2])
        else:
            count.update([nets[0], nets[2]])
            count[nets[1]] += 1
            gated.add(nets[1])
    return count, gated


def read_netcap_table(path):
    """Wiring of each signal net from the generated net capacitance table."""
    if not Path(path).is_file():
        raise StudyError(f"no net capacitance table at {path}")
    rows = re.findall(r"\* - (\S+)\n\s+- (\S+)\n\s+- (\S+)\n\s+- (\S+)", Path(path).read_text())
    if not rows:
        raise StudyError(f"{path} holds no table rows")
    wiring = {}
    for net, kind, value, _ in rows:
        if kind == "signal":
            try:
                wiring[net] = float(value)
            except ValueError:
                raise StudyError(f"{path}: wiring of {net} is '{value}', not a number") from None
    return wiring


def fit_wiring(reference, measured):
    """Wiring per terminal for nets kept in one strip and for nets that cross strips, by least squares."""
    count, _ = terminals(reference)
    crossing = set(reference["notes"]["crossing"])
    coefficients = {}
    for kind in ("local", "crossing"):
        nets = [net for net in measured if count[net] >= 3 and (net in crossing) == (kind == "crossing")]
        if len(nets) < 3:
            raise StudyError(f"only {len(nets)} {kind} nets to fit the wiring rule")
        x = np.array([count[net] for net in nets], dtype=float)
        y = np.array([measured[net] for net in nets])
        coefficients[kind] = float(x @ y / (x @ x))
    return coefficients


def estimate_wiring(candidate, coefficients):
    """Estimated wiring of each net: per terminal by its class, and a fixed value inside a chain."""
    count, gated = terminals(candidate)
    crossing = set(candidate["notes"]["crossing"])
    wiring = {}
    for net, number in count.items():
        if net in SUPPLIES:
            continue
        if number == 2 and net not in gated and net not in PORTS:
            wiring[net] = CHAIN_WIRING
        else:
            wiring[net] = number * coefficients["crossing" if net in crossing else "local"]
    return wiring


def fixed_wiring(candidate, coefficients, value):
    """The estimated wiring, with every net of the candidate's 'study switched:' line set to value fF."""
    if not isinstance(value, (int, float)) or not np.isfinite(value) or value < 0:
        raise StudyError(f"a switched net's wiring must be a number of fF, 0 or more, not {value!r}")
    switched = candidate["notes"].get("switched")
    if not switched:
        raise StudyError(f"{candidate['name']}: no 'study switched:' line names the switched nets")
    count, _ = terminals(candidate)
    unknown = [net for net in switched if net not in count]
    if unknown:
        raise StudyError(f"{candidate['name']}: study switched names {unknown}, which are not nets of the core")
    wiring = estimate_wiring(candidate, coefficients)
    wiring.update({net: float(value) for net in switched})
    return wiring


def draws_from_vdd(model, nets):
    """Whether a device is a transistor with its drain, gate or source on VDD."""
    return "cap_mim" not in model and "VDD" in nets[:3]


def share_of(candidate, name):
    for share in ("static", "output", "comparator"):
        if name in [device.upper() for device in candidate["notes"][share]]:
            return share
    return "sequencer"


def core_text(candidate, wiring, split=None):
    """The pdm_core subcircuit with its wiring estimates; split "share" puts each VDD device on its share's
    supply, and split "device" puts each on a supply of its own."""
    if split not in (None, "share", "device"):
        raise StudyError(f"unknown split {split!r}")
    sources = []
    lines = [f".subckt pdm_core {' '.join(PORTS)}"]
    for line in candidate["body"]:
        words = line.split()
        name = words[0][1:].upper()
        model, nets = candidate["devices"][name]
        if split and draws_from_vdd(model, nets):
            supply = share_of(candidate, name) if split == "share" else name.lower()
            words = [words[0]] + [f"vdd_{supply}" if net == "VDD" and position < 3 else net
                                  for position, net in enumerate(nets)] + words[1 + len(nets):]
            sources.append(name.lower())
        lines.append(" ".join(words))
    lines += [f"Cwire_{net} {net} VSS {value:.3f}f" for net, value in sorted(wiring.items())]
    if split == "share":
        lines += [f"Vshare_{share} VDD vdd_{share} 0" for share in SHARES]
    if split == "device":
        lines += [f"Vdev_{name} VDD vdd_{name} 0" for name in sources]
    lines.append(".ends")
    return "\n".join(lines) + "\n" + PIXEL


def deck(bench, netlist, corner):
    """A project bench with the corner's models, supply and temperature and the candidate's netlist."""
    process, vdd, temp, passives, rescap = supply_budget.CORNERS[corner]
    text = (BENCHES / bench).read_text()
    text, libs = re.subn(r"(?m)^\.lib .*$", lambda _: supply_budget.models(process, passives, rescap), text)
    text, includes = re.subn(r"(?m)^\.include .*pdm_pixel\.spice$", f".include {netlist}\n.temp {temp}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}", text)
    if (libs, includes, supplies) != (1, 1, 1):
        raise StudyError(f"{bench}: expected one .lib, one pixel .include and one .param vdd line")
    return text


def run_ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=MINUTES * 60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise StudyError(f"ngspice ran over {MINUTES} minutes in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"^\s*error|timestep too small", line, re.I)]
    if done.returncode != 0 or errors:
        raise StudyError(f"ngspice failed in {folder} ({done.returncode}): {errors[:3]}")
    return log


def figures(log, names, where):
    found = {name.lower(): float(value) for name, value in FIGURE.findall(log)}
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{where}: no {', '.join(missing)} in the log")
    return {name: found[name] for name in names}


def run_bench(job):
    """One bench of one candidate at one corner; return its figures."""
    name, corner, bench, netlist, folder = job
    folder = Path(folder)
    log = run_ngspice(folder, deck(f"{bench}.sp", netlist, corner))
    if bench == "fs":
        return figures(log, ["fs_count_untrimmed", "supply_ua"], folder)
    if bench == "overload":
        return figures(log, ["overload_margin"], folder)
    vdd = supply_budget.CORNERS[corner][1]
    post = subprocess.run([sys.executable, str(BENCHES / "timing_post.py")], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd)))
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise StudyError(f"timing post failed in {folder}: {(post.stdout + post.stderr).strip()[-300:]}")
    return figures(post.stdout, ["comparator_delay_ns", "packet_ns", "tres_ns", "tpre_ns", "sd_sp_gap_ns",
                                 "spike_peak_min_ratio", "runt_count"], folder)


def charge_by_share(time_points, spike, currents, vdd):
    """Counts a frame and the charge a count of each share, in fC, over whole periods of the window."""
    edges = supply_budget.rising_edges(time_points, spike, vdd)
    edges = edges[(edges >= SHARE_WINDOW[0]) & (edges <= SHARE_WINDOW[1])]
    if len(edges) < LEAST_EDGES:
        raise StudyError(f"{len(edges)} SPIKE edges in the share window, at least {LEAST_EDGES} needed")
    inside = (time_points >= edges[0]) & (time_points <= edges[-1])
    periods = len(edges) - 1
    counts = 100e-6 * periods / (edges[-1] - edges[0])
    charge = {share: np.trapezoid(current[inside], time_points[inside]) / periods * 1e15
              for share, current in currents.items()}
    return counts, charge


def window_charges(netlist, corner, folder, sources, data_name):
    """Counts a frame and the charge a count through each named 0 V source of the core, over the share window."""
    folder = Path(folder)
    vdd = supply_budget.CORNERS[corner][1]
    text = deck("fs.sp", str(netlist), corner)
    probes = " ".join(f"v.xdut.x1.{source}#branch" for source in sources.values())
    control = (f".control\nset num_threads=1\nsave v(spike) {probes}\ntran {SHARE_STEP} {SHARE_WINDOW[1] + 1e-6}\n"
               f"wrdata {data_name} v(spike) {probes}\n.endc\n.end\n")
    run_ngspice(folder, text[:text.index(".control")] + control)
    data = np.loadtxt(folder / data_name)
    if data.ndim != 2 or data.shape[1] != 2 * (len(sources) + 1):
        raise StudyError(f"{folder}: {data_name} has {data.shape} columns, expected {2 * (len(sources) + 1)}")
    currents = {name: data[:, 3 + 2 * index] for index, name in enumerate(sources)}
    return charge_by_share(data[:, 0], data[:, 1], currents, vdd)


def run_shares(job):
    """Charge a count by share, from a window at full scale with each share on its own supply source."""
    name, corner, netlist, folder = job
    counts, charge = window_charges(netlist, corner, folder, {share: f"vshare_{share}" for share in SHARES}, "shares.txt")
    return {"share_counts": counts, **{f"charge_{share}_fc": value for share, value in charge.items()}}


def vdd_devices(candidate):
    """Names of the transistors that draw from VDD, in netlist order."""
    return [name for name, (model, nets) in candidate["devices"].items() if draws_from_vdd(model, nets)]


def extracted_shares(text):
    """An extracted pdm_core with each VDD transistor on its share's supply, and the share of each device.

    Extraction renames the devices, so each pfet on VDD is classed by what its channel reaches through
    series pfets: a gate on VB1 or VBR, or VB3 feeding vbn, is static, VB3 feeding CMP is the comparator,
    a chain that ends on SPIKE or PRE is the output, and everything else is the sequencer."""
    lines = joined_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+pdm_core\b", line)]
    if len(starts) != 1:
        raise StudyError("the extracted netlist holds no single .subckt pdm_core")
    end = next((index for index in range(starts[0], len(lines)) if re.match(r"(?i)^\.ends", lines[index])), None)
    if end is None:
        raise StudyError("the extracted pdm_core has no .ends")
    transistors = {}
    for index in range(starts[0] + 1, end):
        words = lines[index].split()
        if words and words[0].upper().startswith("X") and len(words) > 5 and "fet_g5v0d10v5" in words[5]:
            transistors[index] = (words[5], [net.upper() for net in words[1:5]])
    if not transistors:
        raise StudyError("the extracted pdm_core holds no 5 V transistors")

    def channel_nodes(node):
        return [(index, nets) for index, (model, nets) in transistors.items() if node in (nets[0], nets[2])]

    def reach(index, node, seen):
        """Nodes that a pfet chain reaches from node, through pfets that touch it alone."""
        found = {node}
        users = channel_nodes(node)
        if node in ("VDD", "VSS") or len(users) != 2:
            return found
        for other, nets in users:
            if other != index and other not in seen and "pfet" in transistors[other][0]:
                onward = nets[2] if nets[0] == node else nets[0]
                found |= reach(other, onward, seen | {index})
        return found

    shares = {}
    for index, (model, nets) in transistors.items():
        if "pfet" not in model or "VDD" not in (nets[0], nets[2]):
            continue
        node = nets[2] if nets[0] == "VDD" else nets[0]
        reached, gate = reach(index, node, {index}), nets[1]
        if gate in ("VB1", "VBR") or (gate == "VB3" and "VBN" in reached):
            shares[index] = "static"
        elif gate == "VB3" and "CMP" in reached:
            shares[index] = "comparator"
        elif reached & {"SPIKE", "PRE"}:
            shares[index] = "output"
        else:
            shares[index] = "sequencer"
    if "static" not in shares.values() or "output" not in shares.values():
        raise StudyError("no static or no output device found on VDD in the extracted pdm_core")

    # Put each VDD terminal of a classed pfet on its share's supply
    for index, share in shares.items():
        words = lines[index].split()
        words[1:5] = [f"vdd_{share}" if net.upper() == "VDD" and position != 3 else net
                      for position, net in enumerate(words[1:5])]
        lines[index] = " ".join(words)
    lines[end:end] = [f"Vshare_{share} VDD vdd_{share} 0" for share in SHARES]
    body = "\n".join(lines[starts[0]:end + len(SHARES) + 1])
    return body + "\n" + PIXEL, {share: sum(1 for value in shares.values() if value == share) for share in SHARES}


def run_extracted(job):
    """Charge a count by share of an extracted core at one corner."""
    name, corner, netlist, folder = job
    return (name, corner), run_shares((name, corner, netlist, folder))


def run_devices(candidate, corner, wiring, folder):
    """Charge a count of every VDD device, from the share window with each device on its own source."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "pdm_pixel_devices.spice"
    netlist.write_text(f"* {candidate['name']} with estimated wiring, devices split\n" + core_text(candidate, wiring, "device"))
    sources = {name: f"vdev_{name.lower()}" for name in vdd_devices(candidate)}
    return window_charges(netlist, corner, folder, sources, "devices.txt")


def device_table(candidate, corner, counts, charge):
    """The charge a count of each VDD device, largest first, with its share and the supply it makes."""
    if not charge:
        raise StudyError(f"{candidate['name']}: no device charges to tabulate")
    order = sorted(charge.items(), key=lambda item: (-item[1], item[0]))
    total = sum(charge.values())
    lines = [f".. list-table:: Charge a count by device, {candidate['name']} at {corner} ({counts:.0f} counts, "
             f"{total * counts / 100e-6 * 1e-9:.3f} uA)", "   :header-rows: 1", "",
             "   * - Device", "     - Share", "     - Charge (fC)", "     - Of the total (%)"]
    for name, value in order:
        lines += [f"   * - {name}", f"     - {share_of(candidate, name)}", f"     - {value:.1f}",
                  f"     - {100 * value / total:.1f}"]
    return "\n".join(lines)


def by_device(paths, corner, runs):
    """Tables of the charge a count by device for each candidate at one corner."""
    reference = read_candidate(REFERENCE)
    coefficients = fit_wiring(reference, read_netcap_table(NETCAP_TABLE))
    tables = []
    for path in paths:
        candidate = read_candidate(path)
        wiring = estimate_wiring(candidate, coefficients)
        counts, charge = run_devices(candidate, corner, wiring, runs / candidate["name"] / corner / "devices")
        tables.append(device_table(candidate, corner, counts, charge))
        print(f"{candidate['name']} {corner} devices done", flush=True)
    return coefficients, "\n\n".join(tables)


def run_fixed(job):
    """Counts and charge a count by share of one candidate, corner and fixed switched-net wiring."""
    name, corner, value, netlist, folder = job
    return (name, corner, value), run_shares((name, corner, netlist, folder))


def fixed_study(paths, values, corners, runs, workers):
    """Supply of each candidate with its switched nets at each fixed wiring, at each corner."""
    reference = read_candidate(REFERENCE)
    coefficients = fit_wiring(reference, read_netcap_table(NETCAP_TABLE))
    jobs = []
    candidates = [read_candidate(path) for path in paths]
    for candidate in candidates:
        for value in values:
            wiring = fixed_wiring(candidate, coefficients, value)
            folder = runs / candidate["name"] / f"fixed_{value:g}"
            folder.mkdir(parents=True, exist_ok=True)
            split = folder / "pdm_pixel_split.spice"
            split.write_text(f"* {candidate['name']} with switched nets at {value:g} fF, shares split\n"
                             + core_text(candidate, wiring, "share"))
            jobs += [(candidate["name"], corner, value, str(split), str(folder / corner)) for corner in corners]
    results = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for key, result in pool.map(run_fixed, jobs):
            results[key] = result
            print(f"{key[0]} {key[1]} at {key[2]:g} fF done", flush=True)
    return candidates, results


def supply_limit_ua(path=LIMITS):
    """The specification's supply limit in uA, from the supply_current row of the locked limits."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the specification's limits at {path}: {error}") from None
    found = [row for row in rows if row.get("name") == "supply_current"]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)) or found[0].get("unit") != "uA":
        raise StudyError(f"{path} holds no single supply_current row with a max in uA")
    return float(found[0]["max"])


def fixed_table(candidates, values, corners, results):
    """The supply at each fixed wiring of the switched nets, beside the charge a count that the row allows."""
    limit = supply_limit_ua()
    lines = [".. list-table:: Supply with every switched net at a fixed wiring", "   :header-rows: 1", "",
             "   * - Candidate", "     - Switched nets", "     - Wiring a net (fF)", "     - Corner", "     - Counts",
             "     - Charge a count (fC)", "     - Row allows (fC)", "     - Supply (uA)"]
    for candidate in candidates:
        for value in values:
            for corner in corners:
                result = results[(candidate["name"], corner, value)]
                counts = result["share_counts"]
                charge = sum(result[f"charge_{share}_fc"] for share in SHARES)
                lines += [f"   * - {candidate['name']}", f"     - {len(candidate['notes']['switched'])}",
                          f"     - {value:g}", f"     - {corner}", f"     - {counts:.0f}", f"     - {charge:.0f}",
                          f"     - {limit * 100e-6 / counts * 1e9:.0f}",
                          f"     - {charge * counts / 100e-6 * 1e-9:.3f}"]
    return "\n".join(lines)


def extracted_study(sources, corners, runs, workers):
    """Charge a count by share of each named extracted core at each corner."""
    jobs = []
    for name, path in sources:
        if not Path(path).is_file():
            raise StudyError(f"no extracted netlist at {path}")
        body, counts = extracted_shares(Path(path).read_text())
        folder = runs / f"extracted_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        split = folder / "pdm_pixel_split.spice"
        split.write_text(f"* {name}: the extracted core from {path}, shares split\n{body}")
        print(f"{name}: {counts} pfets on VDD by share", flush=True)
        jobs += [(name, corner, str(split), str(folder / corner)) for corner in corners]
    results = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for key, result in pool.map(run_extracted, jobs):
            results[key] = result
            print(f"{key[0]} {key[1]} shares done", flush=True)
    return results


def extracted_table(names, corners, results):
    """Charge a count by share after extraction, with the supply that it makes."""
    lines = [".. list-table:: Charge a count by share after extraction", "   :header-rows: 1", "",
             "   * - Core", "     - Corner", "     - Counts", "     - Static (fC)", "     - Output (fC)",
             "     - Comparator (fC)", "     - Sequencer (fC)", "     - Supply (uA)"]
    for name in names:
        for corner in corners:
            result = results[(name, corner)]
            counts = result["share_counts"]
            charge = [result[f"charge_{share}_fc"] for share in SHARES]
            lines += [f"   * - {name}", f"     - {corner}", f"     - {counts:.0f}"]
            lines += [f"     - {value:.1f}" for value in charge]
            lines.append(f"     - {sum(charge) * counts / 100e-6 * 1e-9:.3f}")
    return "\n".join(lines)


def named_netlists(pairs):
    """NAME=NETLIST pairs of --extracted."""
    found = []
    for pair in pairs:
        name, _, path = pair.partition("=")
        if not name or not path or not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise StudyError(f"--extracted takes NAME=NETLIST, not '{pair}'")
        found.append((name, path))
    return found


def wiring_values(text):
    """The list of fixed wirings given to --fixed-wiring, in fF."""
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise StudyError(f"--fixed-wiring takes fF values separated by commas, not '{text}'") from None
    for value in values:
        if not np.isfinite(value) or value < 0:
            raise StudyError(f"--fixed-wiring: {value:g} fF is not a wiring, 0 or more")
    return values


def study(paths, corners, runs, workers):
    reference = read_candidate(REFERENCE)
    coefficients = fit_wiring(reference, read_netcap_table(NETCAP_TABLE))
    print(f"wiring rule from the net capacitance table: {coefficients['local']:.3f} fF a terminal in one strip, "
          f"{coefficients['crossing']:.3f} fF a terminal across strips, {CHAIN_WIRING} fF inside a chain", flush=True)
    candidates = [read_candidate(path) for path in paths]
    jobs, shares = [], []
    estimates = {}
    for candidate in candidates:
        wiring = estimate_wiring(candidate, coefficients)
        estimates[candidate["name"]] = sum(wiring.values())
        folder = runs / candidate["name"]
        folder.mkdir(parents=True, exist_ok=True)
        plain, split = folder / "pdm_pixel.spice", folder / "pdm_pixel_split.spice"
        plain.write_text(f"* {candidate['name']} with estimated wiring\n" + core_text(candidate, wiring))
        split.write_text(f"* {candidate['name']} with estimated wiring, shares split\n" + core_text(candidate, wiring, "share"))
        print(f"{candidate['name']}: {len(candidate['devices'])} devices, {estimates[candidate['name']]:.1f} fF of "
              f"estimated wiring", flush=True)
        for corner in corners:
            for bench in ("fs", "timing", "overload"):
                jobs.append((candidate["name"], corner, bench, str(plain), str(folder / corner / bench)))
            shares.append((candidate["name"], corner, str(split), str(folder / corner / "shares")))
    results = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_bench, job): job[:3] for job in jobs}
        futures.update({pool.submit(run_shares, job): job[:2] + ("shares",) for job in shares})
        for future, key in futures.items():
            name, corner, _ = key
            results.setdefault((name, corner), {}).update(future.result())
            print(f"{name} {corner} {key[2]} done", flush=True)
    return candidates, estimates, coefficients, results


def table(candidates, estimates, corners, results):
    header = ["Candidate", "Corner", "Devices", "Wiring (fF)", "Counts", "Supply (uA)", "Static (fC)", "Output (fC)",
              "Comparator (fC)", "Sequencer (fC)", "Comparator delay (ns)", "Packet (ns)", "SD to SP gap (ns)",
              "SPIKE peak", "Runts", "Overload margin"]
    rows = []
    for candidate in candidates:
        for corner in corners:
            found = results[(candidate["name"], corner)]
            rows.append([candidate["name"], corner, len(candidate["devices"]), f"{estimates[candidate['name']]:.1f}",
                         f"{found['fs_count_untrimmed']:.0f}", f"{found['supply_ua']:.3f}",
                         *[f"{found[f'charge_{share}_fc']:.1f}" for share in SHARES],
                         f"{found['comparator_delay_ns']:.1f}", f"{found['packet_ns']:.1f}",
                         f"{found['sd_sp_gap_ns']:.2f}", f"{found['spike_peak_min_ratio']:.2f}",
                         f"{found['runt_count']:.0f}", f"{found['overload_margin']:.0f}"])
    lines = [".. list-table:: Sequencer candidates on the schematic with estimated wiring", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def source_names(paths):
    """The candidate paths as the header of a generated table names them, relative to the project where they can be."""
    return " ".join(str(Path(path).resolve().relative_to(ROOT)) if Path(path).resolve().is_relative_to(ROOT) else str(path)
                    for path in paths)


def report(text, started, out, header):
    """Print a generated table and write it under its generator's header line."""
    print(f"\n{text}\n\n{time.time() - started:.0f} s")
    if out:
        Path(out).write_text(f"{header}\n\n{text}\n")
        print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="Run each sequencer candidate through the fs, timing and overload "
                                                 "benches on the schematic, with wiring estimated from the net "
                                                 "capacitance table")
    parser.add_argument("candidates", nargs="*", help="candidate netlists (default: benches/sequencers/*.spice)")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--out", help="write the table here")
    parser.add_argument("--runs", default=str(ROOT / "build/sequencer_study"))
    parser.add_argument("--workers", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--by-device", metavar="CORNER",
                        help="instead of the study, split the charge a count by VDD device at this corner")
    parser.add_argument("--extracted", metavar="NAME=NETLIST", nargs="+",
                        help="instead of the study, split the charge a count of extracted pdm_core netlists by share")
    parser.add_argument("--fixed-wiring", metavar="FF,...",
                        help="instead of the study, give every switched net each of these wirings and report the supply")
    arguments = parser.parse_args()
    paths = arguments.candidates or sorted(CANDIDATES.glob("*.spice"))
    corners = arguments.corners.split(",")
    unknown = [corner for corner in corners if corner not in supply_budget.CORNERS]
    if unknown:
        print(f"sequencer study: unknown corners {unknown}")
        return 2
    started = time.time()
    if arguments.extracted:
        try:
            sources = named_netlists(arguments.extracted)
            results = extracted_study(sources, corners, Path(arguments.runs).resolve(), arguments.workers)
        except StudyError as error:
            print(f"sequencer study: {error}")
            return 1
        report(extracted_table([name for name, _ in sources], corners, results), started, arguments.out,
               ".. Generated by benches/sequencer_study.py --extracted "
               + " ".join(f"{name}=NETLIST" for name, _ in sources) + " from the signoff extraction of each core")
        return 0
    if arguments.fixed_wiring is not None:
        try:
            values = wiring_values(arguments.fixed_wiring)
            candidates, results = fixed_study(paths, values, corners, Path(arguments.runs).resolve(), arguments.workers)
        except StudyError as error:
            print(f"sequencer study: {error}")
            return 1
        report(fixed_table(candidates, values, corners, results), started, arguments.out,
               f".. Generated by benches/sequencer_study.py --fixed-wiring {arguments.fixed_wiring} from {source_names(paths)}")
        return 0
    if arguments.by_device:
        if arguments.by_device not in supply_budget.CORNERS:
            print(f"sequencer study: unknown corner {arguments.by_device}")
            return 2
        try:
            coefficients, text = by_device(paths, arguments.by_device, Path(arguments.runs).resolve())
        except StudyError as error:
            print(f"sequencer study: {error}")
            return 1
        report(text, started, arguments.out,
               f".. Generated by benches/sequencer_study.py --by-device {arguments.by_device} from {source_names(paths)}")
        return 0
    try:
        candidates, estimates, coefficients, results = study(paths, corners, Path(arguments.runs).resolve(),
                                                             arguments.workers)
    except StudyError as error:
        print(f"sequencer study: {error}")
        return 1
    rule = (f"Wiring estimated at {coefficients['local']:.3f} fF a terminal in one strip, "
            f"{coefficients['crossing']:.3f} fF a terminal across strips and {CHAIN_WIRING} fF inside a chain.")
    report(table(candidates, estimates, corners, results), started, arguments.out,
           f".. Generated by benches/sequencer_study.py from {source_names(paths)}\n.. {rule}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Pixel supply budget

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

FULL_SCALE = 255.0
SENSOR_CURRENT = 10e-9
WINDOW = (4e-6, 14e-6)
STATIC_WINDOW = (3e-6, 6e-6)
MINIMUM_EDGES = 8
SEARCH_LIMIT = 7
WORKERS = 6
FS_BENCH = Path(__file__).resolve().parent / "fs.sp"

# process, supply, temperature, passives, rescap pair
CORNERS = {
    "tt": ("tt", 3.3, 27, "nom", "typical"),
    "slow": ("ss", 2.97, 70, "high", "high"),
    "fast": ("ff", 3.63, 0, "low", "low"),
}

# case, corner, fixed code (None searches the trim)
CASES = [("tt", "tt", None), ("slow", "slow", None), ("fast", "fast", None),
         ("tt_code0", "tt", 0), ("tt_code63", "tt", 63)]


class BudgetError(Exception):
    pass


def models(process, passives, rescap):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    pair = f"rescap/res_{rescap}__cap_{rescap}"
    kinds = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")
    files = [f"continuous/parameters_{kind}.spice" for kind in (f"fet_{process}", f"res_{passives}", f"cap_{passives}")]
    files += [f"continuous/models_{kind}.spice" for kind in kinds]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice"]
    files += [f"{pair}.spice", f"{pair}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    return "\n".join(lines + [f".include {library / name}" for name in files])


def stimulus(vdd, isens, code):
    """The fs bench's parameters, periphery and sources, with this run's supply, light and code."""
    text = FS_BENCH.read_text()
    first, last = text.find("\n.param vdd="), text.find("\nxdut ")
    if first < 0 or last < 0:
        raise BudgetError(f"{FS_BENCH} has no .param vdd line or no xdut instance")
    block = text[first + 1:text.index("\n", last + 1)]
    for pattern, value in ((r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}"),
                           (r"(?m)^\.param isens=\S+$", f".param isens={isens}"),
                           (r"(?m)^\.param code=\S+", f".param code={code}")):
        block, found = re.subn(pattern, value, block)
        if found != 1:
            raise BudgetError(f"{FS_BENCH}: expected one line matching {pattern}")
    return block


def simulate(folder, netlist, conditions, code, isens, stop):
    process, vdd, temp, passives, rescap = conditions
    deck = f"""* supply budget run
{models(process, passives, rescap)}
.include {netlist}
.temp {temp}
{stimulus(vdd, isens, code)}
.control
set num_threads=1
option klu method=gear reltol=1e-4
save v(spike) vdd#branch
tran 5n {stop} 0 2n
wrdata wave.txt v(spike) vdd#branch
.endc
.end
"""

    # run ngspice in the case's own folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"^\s*error|timestep too small", line, re.I)]
    if done.returncode != 0 or errors or not (folder / "wave.txt").exists():
        raise BudgetError(f"ngspice failed in {folder} ({done.returncode}): {errors[:3]}")
    data = np.loadtxt(folder / "wave.txt")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise BudgetError(f"ngspice stopped at {data[-1, 0]:.4g} s in {folder}")

    # make the supply current positive into the pixel
    return data[:, 0], data[:, 1], -data[:, 3]


def average(time_points, current, start, stop):
    inside = (time_points >= start) & (time_points <= stop)
    return np.trapezoid(current[inside], time_points[inside]) / (time_points[inside][-1] - time_points[inside][0])


def rising_edges(time_points, spike, vdd):
    """Times at which SPIKE rises through half the supply, interpolated between samples."""
    high = spike > vdd / 2
    index = np.nonzero(high[1:] & ~high[:-1])[0]
    slope = (spike[index + 1] - spike[index]) / (time_points[index + 1] - time_points[index])
    return time_points[index] + (vdd / 2 - spike[index]) / slope


def rate_run(folder, netlist, conditions, code, isens):
    vdd = conditions[1]
    time_points, spike, current = simulate(folder, netlist, conditions, code, isens, WINDOW[1])

    edges = rising_edges(time_points, spike, vdd)
    edges = edges[(edges >= WINDOW[0]) & (edges <= WINDOW[1])]
    if len(edges) < MINIMUM_EDGES:
        raise BudgetError(f"{folder}: {len(edges)} SPIKE edges in the window, at least {MINIMUM_EDGES} needed")
    rate = 100e-6 * (len(edges) - 1) / (edges[-1] - edges[0])

    # Average over whole periods, first edge to last, so that a part period does not bias the mean.
    return rate, average(time_points, current, edges[0], edges[-1])


def search(name, netlist, corner, runs):
    # The trim is set once per die at 27 C and 3.3 V, so the search keeps only the corner's process and passives.
    conditions = CORNERS[corner][:1] + (3.3, 27) + CORNERS[corner][3:]

    # bisect the codes, the rate falling as the code rises
    lower, upper, rates = -1, 64, {}
    for _ in range(SEARCH_LIMIT):
        if upper - lower <= 1:
            break
        code = (lower + upper) // 2
        rates[code], _ = rate_run(runs / name / f"search_code{code}", netlist, conditions, code, SENSOR_CURRENT)
        print(f"{name}: code {code} gives {rates[code]:.1f} counts", flush=True)
        if rates[code] <= FULL_SCALE:
            upper = code
        else:
            lower = code

    # check the bracket and take the nearer code
    if upper - lower > 1 or lower < 0 or upper > 63:
        seen = ", ".join(f"code {code} {rate:.1f}" for code, rate in sorted(rates.items()))
        raise BudgetError(f"{name}: trim search did not bracket {FULL_SCALE:.0f} counts ({seen})")
    return min((lower, upper), key=lambda code: abs(rates[code] - FULL_SCALE))


def budget(name, netlist, corner, code, runs):
    conditions = CORNERS[corner]
    if code is None:
        code = search(name, netlist, corner, runs)
        print(f"{name}: trim code {code}", flush=True)

    # measure the static current in the dark
    time_points, _, current = simulate(runs / name / "static", netlist, conditions, code, 0, STATIC_WINDOW[1])
    static = average(time_points, current, *STATIC_WINDOW)

    # scale the light to full scale
    rate, _ = rate_run(runs / name / "rate_10n", netlist, conditions, code, SENSOR_CURRENT)
    full_scale_current = SENSOR_CURRENT * FULL_SCALE / rate

    # run at full scale
    isens = f"{full_scale_current:.6e}"
    counts, supply = rate_run(runs / name / "full_scale", netlist, conditions, code, isens)
    switched = (supply - static) * 100e-6 / counts / conditions[1]
    print(f"{name}: Ifs {full_scale_current * 1e9:.3f} nA, {counts:.1f} counts, {supply * 1e6:.3f} uA", flush=True)
    return name, corner, code, full_scale_current * 1e9, static * 1e6, counts, switched * 1e15, supply * 1e6


def table(rows):
    cells = [["Case", "Corner", "Code", "Ifs (nA)", "Static (uA)", "Counts per frame",
              "Switched charge a count (fF at VDD)", "Supply at full scale (uA)"]]
    for name, corner, code, current, static, counts, switched, supply in rows:
        process, vdd, temp = CORNERS[corner][:3]
        cells.append([name, f"{process}, {vdd} V, {temp} C", code, f"{current:.3f}", f"{static:.3f}",
                      f"{counts:.1f}", f"{switched:.1f}", f"{supply:.3f}"])
    lines = [".. list-table:: Pixel supply at full scale", "   :header-rows: 1", ""]
    for row in cells:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Supply of the pixel at full scale, per corner and trim code")
    parser.add_argument("netlist")
    parser.add_argument("--out")
    parser.add_argument("--runs", default=str(Path(__file__).resolve().parent.parent / "build" / "supply_budget"))
    arguments = parser.parse_args()
    netlist = Path(arguments.netlist).resolve()
    if not netlist.is_file():
        print(f"supply budget: no netlist at {netlist}")
        return 1
    runs = Path(arguments.runs).resolve()

    # run the cases in parallel
    started = time.time()
    print(f"supply budget: {len(CASES)} cases of {netlist}, run folders in {runs}", flush=True)
    try:
        with ProcessPoolExecutor(max_workers=min(WORKERS, len(CASES))) as pool:
            futures = [pool.submit(budget, name, netlist, corner, code, runs) for name, corner, code in CASES]
            rows = [future.result() for future in futures]
    except BudgetError as error:
        print(f"supply budget: {error}")
        return 1

    # report the table
    text = table(rows)
    print(f"\n{text}\n\nworst supply {max(row[-1] for row in rows):.3f} uA against 1 uA, "
          f"{time.time() - started:.0f} s")
    if arguments.out:
        root = Path(__file__).resolve().parent.parent
        source = netlist.relative_to(root) if netlist.is_relative_to(root) else netlist
        Path(arguments.out).write_text(f".. Generated by benches/supply_budget.py from {source}\n\n{text}\n")
        print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

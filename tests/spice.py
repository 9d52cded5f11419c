# ngspice helpers for the tests

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def run_deck(text, folder, name="deck.sp", minutes=10):
    """Run one ngspice deck in its own folder and return the figures it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text(text)
    print(f"running ngspice on {deck}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=minutes * 60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*Error", line, re.I)]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed ({done.returncode}): {errors[:3]}")
    return {name.lower(): float(value) for name, value in FIGURE.findall(log)}


def bench_text(name):
    """A bench from benches/, with its include paths made absolute."""
    path = ROOT / "benches" / name
    text = path.read_text()
    return re.sub(r"(?m)^(\.include\s+)(\S+)", lambda m: m[1] + str((path.parent / m[2]).resolve()), text)


def control_block(text, start):
    """The lines of a deck's control section from the comment that starts with `start` to .endc."""
    lines = text.splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith("* " + start))
    last = next(i for i, line in enumerate(lines) if line.strip() == ".endc")
    return "\n".join(lines[first:last])

"""Generates figures.toml beside it from the noise bench on the committed netlists at tt, ss_hot and ff_cold.

Run it again whenever gotsa size changes cells/; the tests that read the file fail until then.
"""

import hashlib
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from gotsa import bench, enc, ngspice, noise_groups
from gotsa.netlist import CELLS, FOLDER

HERE = Path(__file__).resolve().parent

# The vbn filter's stack, whose share a test holds against the model's vbn term
STACK = r"n\.xdut\.xbias\.xmln\d*\."


def fingerprint():
    """sha256 of the committed netlists, in the order the benches read them."""
    digest = hashlib.sha256()
    for name in CELLS:
        digest.update((ROOT / FOLDER / f"{name}.spice").read_bytes())
    return digest.hexdigest()


# ngspice runs an .op of its own once the .control section is done, which can warn of a singular matrix at
# ff_cold after every figure is printed; only that part of the log may hold such a warning
DONE = "Note: Simulation executed from .control section"


def figures(name, folder):
    try:
        return bench.deck_figures("noise", name, folder)
    except ngspice.SimulationError:
        log = (folder / "ngspice.log").read_text()
        before, done, after = log.partition(DONE)
        late = [line for line in after.splitlines() if ngspice.ERROR.search(line)]
        if not done or not all("singular matrix" in line for line in late):
            raise
        return collect(before)


def collect(text):
    found = {}
    for figure, value in ngspice.FIGURE.findall(text):
        found.setdefault(figure, []).append(float(value))
    return found


def corner(name, folder):
    found = figures(name, folder)
    signal = found["signal_v_e"][0]
    text = (folder / noise_groups.TOTALS).read_text()
    groups = noise_groups.groups(text, signal)
    _, sources = noise_groups.parse(text)
    stack = math.sqrt(sum(value**2 for source, value in sources if re.match(STACK, source))) / signal
    lines = [f"[{name}]", f"trim_code = {found['trim_code'][0]:g}", f"signal_v_e = {signal:.6e}",
             f"enc_e = {found['enc_e'][0]:.4f}", f"vbn_stack_e = {stack:.4f}"]
    lines += [f"{group} = {value:.4f}" for group, value in groups.items()]
    return "\n".join(lines) + "\n"


def main():
    folder = ROOT / "build" / "enc_bench"
    tasks = [lambda name=name: corner(name, folder / name) for name in enc.CORNERS]
    sections = ngspice.run_all(tasks)
    head = (f"# Written by tests/cases/enc_bench/make.py from benches/noise.sp on the netlists of cells/\n"
            f"netlists = \"{fingerprint()}\"\n\n")
    (HERE / "figures.toml").write_text(head + "\n".join(sections))


if __name__ == "__main__":
    main()

"""Batch ngspice runs, each in a folder of its own on one thread."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gotsa import kit

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# ngspice often exits 0 after an error, so its output is searched too
ERROR = re.compile(r"^\s*(error\b|.*\berror:|.*could not find|.*unknown (subckt|model|parameter)|.*singular matrix"
                   r"|.*timestep too small|.*no such vector)", re.I | re.M)

TIMEOUT_S = 600

# A first Newton pass of an .op can report a singular matrix on the rppd's internal nodes and then reach its
# point by gmin or source stepping. Such a run stands, unless any stepping or the transient op failed, since
# the transient op can settle in a state with the amplifier off.
SINGULAR = re.compile(r"^\s*warning: singular matrix", re.I)
STEPPED = re.compile(r"^\s*note: (dynamic gmin|true gmin|source) stepping completed", re.I | re.M)
STEP_FAILED = re.compile(r"stepping failed|transient op", re.I)

# A SPICE number with its scale and unit, such as 1p, 50meg, 16u or 200fF
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?([a-z]*)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class SimulationError(RuntimeError):
    """An ngspice run that failed, or a figure that it did not print."""


@dataclass
class Run:
    folder: Path
    output: str

    def figures(self):
        """Every 'name = value' line of the run; a value that isn't a number raises."""
        found = {}
        for name, value in FIGURE.findall(self.output):
            try:
                found[name] = float(value)
            except ValueError:
                raise SimulationError(f"{self.folder}: {name} = {value} is not a number") from None
        return found

    def figure(self, name):
        figures = self.figures()
        if name not in figures:
            raise SimulationError(f"{self.folder}: ngspice printed no {name}")
        return figures[name]


def spice_number(text, unit=""):
    """The value of a SPICE number, whose unit, if it is written, must be the one given."""
    found = NUMBER.match(text.strip().lower())
    if found is None or found.group(3) not in ("", unit.lower()):
        raise ValueError(f"{text} is not a number of {unit or 'no unit'} (write, for example, 1p, 50meg or 16u)")
    number, scale, _ = found.groups()
    return float(number) * (SCALE[scale] if scale else 1.0)


def workers():
    """Cores this process may use, so that each ngspice run gets one."""
    return max(1, len(os.sched_getaffinity(0)))


def run(deck, folder, files=(), kit_name=kit.KIT, timeout=TIMEOUT_S):
    """Run a deck (a path, or its text) in its own folder and return the run."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Kit set-up, one thread
    spiceinit = kit.ngspice_folder(kit_name) / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    for path in files:
        shutil.copy(path, folder)
    if isinstance(deck, Path):
        shutil.copy(deck, folder / deck.name)
        name = deck.name
    else:
        name = "deck.sp"
        (folder / name).write_text(deck)

    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    environment = {**os.environ, "PDK": kit_name, "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(
            ["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, env=environment, timeout=timeout
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder / name}: ngspice did not finish within {timeout} s") from None

    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    error = None if recovered(output) else ERROR.search(output)
    if done.returncode or error:
        reason = error.group(0).strip() if error else f"exit status {done.returncode}"
        raise SimulationError(f"{folder / name}: {reason} (log in {folder / 'ngspice.log'})")
    return Run(folder, output)


def recovered(output):
    """True when the run's only errors are singular matrices that gmin or source stepping got past."""
    errors = [found.group(0) for found in ERROR.finditer(output)]
    return (bool(errors) and all(SINGULAR.match(line) for line in errors) and not STEP_FAILED.search(output)
            and len(STEPPED.findall(output)) >= len(errors))


def run_all(tasks, jobs=None):
    """Call each task on a pool of one worker per core and return their results in order."""
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        return list(pool.map(lambda task: task(), tasks))

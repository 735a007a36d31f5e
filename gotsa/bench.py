"""Our own ngspice runs of the channel's schematic at a corner, beside the sign-off's benches."""

import re
from pathlib import Path

from gotsa import corners, kit, ngspice, noise_groups
from gotsa.netlist import CELLS, FOLDER

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# The channel's detector, trim code and load at shout, as every bench draws them
DETECTOR = """Cdet in vss {cdet}
Vdetector in cathode 0
Ddetector vss cathode detector
.model detector d is={ileak} eg=0 xti=0
Vtrim0 tp0 vss {vdd}
Vtrim1 tp1 vss 0
Cload shout vss 100f
.nodeset v(in)=0.57 v(out)=0.57
.options itl1=500
"""


def header(corner_name, cdet="1p", ileak="100p", vdd=None):
    """Models, temperature and parameters of one corner, named or given as a kit.Corner."""
    corner = corner_name if isinstance(corner_name, kit.Corner) else kit.corner(corner_name)
    supply = corner.vdd if vdd is None else vdd
    return (corner.sections() + f".temp {corner.temp:g}\n"
            + f".param vdd={supply:g} cdet={cdet} ileak={ileak}\n")


def cells(folder=FOLDER, replace=None):
    """The netlists of every cell, with replace (cell -> text) standing in for some."""
    replace = replace or {}
    return "".join(replace.get(name) or (Path(folder) / f"{name}.spice").read_text() for name in CELLS)


def run(title, body, corner_name, folder, cdet="1p", ileak="100p", vdd=None, replace=None):
    """Run a deck of the channel at a corner and return its figures."""
    text = f"* {title}\n" + header(corner_name, cdet, ileak, vdd) + cells(replace=replace) + body
    return ngspice.run(text, folder).figures()


def operating_point(corner_name, folder, probes, cdet="1p", ileak="100p", replace=None):
    """An .op of the closed channel, printing each probe (name -> ngspice expression) as a figure."""
    lines = ["Vsupply vdd 0 {vdd}", "Vground vss 0 0", "Xdut vdd vss in out fb shout tp0 tp1 csa", "Vfeedback out fb 0",
             DETECTOR, ".control", "op"]
    for name, expression in probes.items():
        lines += [f"let {name} = {expression}", f"print {name}"]
    lines += [".endc", ".end", ""]
    return run("operating point of the channel", "\n".join(lines), corner_name, folder, cdet, ileak, replace=replace)


def feedback_probed(folder=FOLDER):
    """csa_feedback with a zero-volt source between Mf's source and in, to read Mf's current."""
    text = (Path(folder) / "csa_feedback.spice").read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("XMF "):
            words = line.split()
            words[3] = "mf_source"
            line = " ".join(words) + "\nVmf mf_source in 0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def edge(corner_name, folder, charge="200f", cdet="1p", replace=None):
    """Transient of a hit: the 10 to 90% rise of out, and the charge Mf returns above its rest current up to
    the edge's end."""
    body = f"""Vsupply vdd 0 {{vdd}}
Vground vss 0 0
Xdut vdd vss in out fb shout tp0 tp1 csa
Vfeedback out fb 0
{DETECTOR}
* A pulse of -Q into in: a 0.9 ns top and 100 ps edges carry exactly Q, as in the benches
Iinject in vss pulse(0 {{{charge}/1n}} 1u 100p 100p 0.9n 1)
.options reltol=1e-4 abstol=1e-14 chgtol=1e-18
.control
tran 0.5n 3u 0 0.5n
let rest = v(out)[0]
let step = {charge} / 200f
meas tran start find v(out) at=0.99u
meas tran top max v(out) from=1u to=3u
let low = start + 0.1 * (top - start)
let high = start + 0.9 * (top - start)
meas tran t10 when v(out)=low rise=1
meas tran t90 when v(out)=high rise=1
let rise_ns = (t90 - t10) * 1e9
print rise_ns
meas tran idle find i(v.xdut.xfeedback.vmf) at=0.99u
let excess = i(v.xdut.xfeedback.vmf) - idle
meas tran returned integ excess from=1u to=t90
let returned_fc = returned * 1e15
print returned_fc
meas tran dip min v(in) from=1u to=3u
meas tran level find v(in) at=0.99u
let dip_mv = (level - dip) * 1e3
print dip_mv
.endc
.end
"""
    replace = replace or {"csa_feedback": feedback_probed()}
    return run("edge of out for a hit", body, corner_name, folder, cdet, replace=replace)


# Instances of the top cell and the cell each one is
TOP = {"xinput": "csa_input", "xamp": "csa_amp", "xfeedback": "csa_feedback", "xbias": "csa_bias"}


def transistors(folder=FOLDER):
    """(probe path, device) of every MOS in the channel, as ngspice names it under Xdut."""
    found = []
    for instance, cell in TOP.items():
        for line in (Path(folder) / f"{cell}.spice").read_text().splitlines():
            words = line.split()
            if words and words[0].upper().startswith("XM") and len(words) > 5 and words[5].startswith("sg13_hv_"):
                found.append((f"xdut.{instance}.{words[0].lower()}", words[5]))
    return found


def headroom(corner_name, folder):
    """VDS - Vdsat of every MOS at an .op of the channel, in volts, keyed by its path."""
    devices = transistors()
    probes = {}
    for number, (path, device) in enumerate(devices):
        point = f"@n.{path}.n{device}"
        probes[f"headroom{number}"] = f"abs({point}[vds]) - abs({point}[vdss])"
    found = operating_point(corner_name, folder, probes)
    return {path: found[f"headroom{number}"] for number, (path, _) in enumerate(devices)}


# The charge bench's trim search expects this measure to fail for a code whose pulse outlasts the window
MAY_FAIL = ("search_back",)
FAILED_MEASURE = re.compile(r"^\s*Error: measure\s+(\w+)\s")


def deck_body(name):
    """benches/NAME.sp without its title and its own parameter defaults."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise ngspice.SimulationError(f"there is no bench {path}")
    lines = path.read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not line.startswith(".param cdet")) + "\n"


def deck_figures(name, corner, folder, may_fail=MAY_FAIL):
    """A bench of benches/ on the schematic at a corner: each figure's name with all its printed values."""
    text = f"* {name} at {getattr(corner, 'name', corner)}\n" + header(corner) + cells() + deck_body(name)
    return printed(text, folder, may_fail)[0]


def printed(text, folder, may_fail=MAY_FAIL):
    """Run a deck: each figure's name with all its printed values, and the whole output. An ngspice error
    fails the run unless every error line is a failed measure listed in may_fail."""
    try:
        output = ngspice.run(text, folder).output
    except ngspice.SimulationError:
        # A run that found no ngspice or timed out leaves no log, and its own error says why
        log = Path(folder) / "ngspice.log"
        if not log.is_file():
            raise
        output = log.read_text()
        errors = [line for line in output.splitlines() if ngspice.ERROR.search(line)]
        failed = [FAILED_MEASURE.match(line) for line in errors]
        if not errors or not all(match and match.group(1) in may_fail for match in failed):
            raise
    found = {}
    for figure, value in ngspice.FIGURE.findall(output):
        try:
            number = float(value)
        except ValueError:
            raise ngspice.SimulationError(f"{folder}: {figure} = {value} is not a number") from None
        found.setdefault(figure, []).append(number)
    return found, output


def crossing_main(args):
    """gotsa crossing: a bench at a crossing, printing what it prints, and for the noise bench its groups as
    signoff's post script gives them."""
    corner = corners.crossing(args.case)
    folder = Path(args.out) / f"{args.bench}_{corner.name}"
    found = deck_figures(args.bench, corner, folder)
    if args.bench == "noise":
        if "signal_v_e" not in found:
            raise ngspice.SimulationError(f"{folder}: the noise bench printed no signal_v_e")
        try:
            groups = noise_groups.groups((folder / noise_groups.TOTALS).read_text(), found["signal_v_e"][0])
        except (OSError, noise_groups.GroupError) as error:
            raise ngspice.SimulationError(f"{folder}: {error}") from None
        found |= {f"enc_{group}_e": [value] for group, value in groups.items()}
    for name, values in found.items():
        for value in values:
            print(f"{args.bench} {corner.name}: {name} = {value:.6g}")
    return 0


def times(folder):
    """Seconds of ngspice of each bench in a signoff run's spec folder: (bench, runs, total, longest)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ngspice.SimulationError(f"{folder} holds no signoff run")
    found = []
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        # signoff writes each run's deck just before ngspice starts, and ngspice writes its log to the end
        spans = [(run / "run.log").stat().st_mtime - (run / "run.sp").stat().st_mtime
                 for run in bench.iterdir() if (run / "run.sp").is_file() and (run / "run.log").is_file()]
        if not spans:
            raise ngspice.SimulationError(f"{bench} holds no finished run")
        found.append((bench.name, len(spans), sum(spans), max(spans)))
    return found


def times_main(args):
    """gotsa bench-times: the time of each bench of the last signoff run."""
    for name, runs, total, longest in times(args.folder):
        print(f"time bench {name}: {runs} runs, {total:.0f} s of ngspice, longest {longest:.0f} s")
    return 0

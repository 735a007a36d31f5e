"""ENC of each group of noise sources, from the noise bench's per-source totals."""

import math
import os
import re
import sys
from pathlib import Path

TOTALS = "noise_totals.txt"

# ngspice's integrated output noise of every source, in V rms, one line each
TOTAL = re.compile(r"^onoise_total(?:_(.+?))? = (\S+)\s*$")
SIGNAL = re.compile(r"^signal_v_e = (\S+)\s*$", re.M)

# Groups by instance path under the bench's Xdut, first match taken. The shaper's amplifier group holds its
# feed from csa_bias. The gate group is the line to Mf's gate: both followers, their control loop and Mr.
# The bias group is the rest of csa_bias, whose lines into the amplifier are filtered.
GROUPS = (
    ("m1", r"n\.xdut\.xinput\."),
    ("mirror", r"n\.xdut\.xamp\.xm[235]\."),
    ("mf", r"n\.xdut\.xfeedback\.xmf\."),
    ("detector", r"ddetector(_|$)"),
    ("shaper_resistors", r"n\.xdut\.xshaper\.x(r[23]|sw)"),
    ("shaper_amplifier", r"n\.xdut\.xshaper\.xm|n\.xdut\.xbias\.xm[pq]s\."),
    ("gate", r"n\.xdut\.xbias\.xm(fp|rp|fs|rs|cd|cc|cl|pr)\.|n\.xdut\.xfeedback\.xmr\."),
    ("bias", r"n\.xdut\.xbias\."),
    ("rest", r""),
)

# The sources must add up to ngspice's own total within this
CLOSURE = 1e-3


class GroupError(RuntimeError):
    """Totals that can't be read or don't add up."""


def parse(text):
    """ngspice's total and the total of every elementary source, in V rms. A name that starts another, followed
    by '_', is a device's sum, which is left out: ngspice's own sums of a PSP or rppd device need not equal the
    root sum of its parts, while the parts add up to the output's total. Names can repeat (two flicker sources of
    one device), so each line counts."""
    total = None
    sources = []
    for line in text.splitlines():
        if not line.startswith("onoise_total"):
            continue
        found = TOTAL.match(line)
        if found is None:
            raise GroupError(f"can't read the noise total line: {line}")
        name, value = found.groups()
        try:
            number = float(value)
        except ValueError:
            raise GroupError(f"the noise total of {name or 'the output'} is not a number: {value}") from None
        if not (math.isfinite(number) and number >= 0):
            raise GroupError(f"the noise total of {name or 'the output'} is {value}")
        if name is None:
            total = number
        else:
            sources.append((name, number))
    if total is None:
        raise GroupError("the totals hold no onoise_total")
    if not sources:
        raise GroupError("the totals hold no source")
    names = {name for name, _ in sources}
    sums = {name for name in names if any(other.startswith(name + "_") for other in names)}
    return total, [(name, value) for name, value in sources if name not in sums]


def group_of(name):
    for group, pattern in GROUPS:
        if re.match(pattern, name):
            return group
    raise GroupError(f"no group for {name}")


def groups(text, signal_v_e):
    """ENC in electrons of each group, from the totals and the peak per electron at shout."""
    if not (math.isfinite(signal_v_e) and signal_v_e > 0):
        raise GroupError(f"the peak per electron must be a positive number of volts, not {signal_v_e}")
    total, sources = parse(text)
    squares = {group: 0.0 for group, _ in GROUPS}
    for name, value in sources:
        squares[group_of(name)] += value**2
    summed = math.sqrt(sum(squares.values()))
    if abs(summed - total) > CLOSURE * total:
        raise GroupError(f"the sources add up to {summed:.6g} V against ngspice's total of {total:.6g} V")
    return {group: math.sqrt(value) / signal_v_e for group, value in squares.items()}


def signal(log_text):
    found = SIGNAL.findall(log_text)
    if len(found) != 1:
        raise GroupError(f"the bench printed signal_v_e {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise GroupError(f"signal_v_e = {found[0]} is not a number") from None


def main(argv=None):
    """After a noise bench run: the folder holds the totals and the bench's log (run.log, or the given name)."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    log = folder / (argv[1] if len(argv) > 1 else "run.log")
    try:
        found = groups((folder / TOTALS).read_text(), signal(log.read_text()))
    except (OSError, GroupError) as error:
        print(f"noise groups: {error}", file=sys.stderr)
        return 1
    for group, value in found.items():
        print(f"enc_{group}_e = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

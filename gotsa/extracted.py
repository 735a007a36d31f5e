"""Capacitance between two nets of a netlist that signoff extracted."""

from dataclasses import dataclass

from gotsa.ngspice import spice_number
from gotsa.sizes import mim_capacitance

# Capacitor devices whose value we can take from the kit's model
MODELS = {"cap_cmim": mim_capacitance}

# Extracted Cf against the Cf of the sizes
CF_TOLERANCE = 0.02


class ExtractedError(ValueError):
    """A netlist that can't be read as signoff writes it."""


@dataclass(frozen=True)
class Between:
    """Capacitance in farads between two nets, split into devices and wiring."""

    devices: float
    wiring: float
    device_count: int
    wiring_count: int

    @property
    def total(self):
        return self.devices + self.wiring


def lines_of(text):
    """Logical lines, with '+' continuations joined and comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ExtractedError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def parameters(words, number):
    found = {}
    for word in words:
        if "=" not in word:
            raise ExtractedError(f"line {number}: {word} is not a name=value parameter")
        name, value = word.split("=", 1)
        found[name.lower()] = value
    return found


def capacitance_between(text, first, second):
    """Devices by the kit's model and every wiring capacitor between two nets, in either order."""
    pair = {first, second}
    devices = wiring = 0.0
    device_count = wiring_count = 0
    opened = closed = False

    for number, line in lines_of(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            opened = True
            continue
        if head == ".ends":
            closed = True
            continue
        if head.startswith("."):
            raise ExtractedError(f"line {number}: unexpected control line {words[0]}")

        # Wiring capacitor: name, two nets, value
        if head.startswith("c"):
            if len(words) != 4:
                raise ExtractedError(f"line {number}: a capacitor needs two nets and a value: {line}")
            try:
                value = spice_number(words[3], "F")
            except ValueError as error:
                raise ExtractedError(f"line {number}: {error}") from None
            if value < 0:
                raise ExtractedError(f"line {number}: negative capacitance {words[3]}")
            if set(words[1:3]) == pair:
                wiring += value
                wiring_count += 1
            continue

        # Device: the model follows the nets, which a capacitor has two of
        if head.startswith("x"):
            model = next((word for word in words[1:] if word.lower().startswith("cap_")), None)
            if model is None:
                continue
            if model not in MODELS:
                raise ExtractedError(f"line {number}: no model of ours for capacitor {model}")
            at = words.index(model)
            if at != 3:
                raise ExtractedError(f"line {number}: {model} needs two nets: {line}")
            sizes = parameters(words[4:], number)
            try:
                width, length = (spice_number(sizes[key], "m") * 1e6 for key in ("w", "l"))
            except KeyError as missing:
                raise ExtractedError(f"line {number}: {model} has no {missing.args[0]}") from None
            except ValueError as error:
                raise ExtractedError(f"line {number}: {error}") from None
            if set(words[1:3]) == pair:
                devices += MODELS[model](width, length)
                device_count += 1
            continue

        if head[0] not in "rdmq":
            raise ExtractedError(f"line {number}: unknown element {words[0]}")

    if not (opened and closed):
        raise ExtractedError("the netlist has no complete .subckt ... .ends")
    return Between(devices, wiring, device_count, wiring_count)


def check_cf(text, sizes):
    """Cf between fb and in of an extracted csa_feedback, refused beyond 2% of the Cf the sizes ask for."""
    found = capacitance_between(text, "fb", "in")
    error = found.total / sizes.cf - 1
    if abs(error) > CF_TOLERANCE:
        raise ExtractedError(
            f"Cf between fb and in is {found.total * 1e15:.2f} fF ({found.devices * 1e15:.2f} fF of units and "
            f"{found.wiring * 1e15:.2f} fF of wiring), {error:+.1%} from the {sizes.cf * 1e15:g} fF asked for"
        )
    return found

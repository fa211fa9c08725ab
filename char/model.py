# Characterisation model

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dimrail import ngspice
from dimrail.intent import inputs, outputs

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dimrail.limits.toml"

# Set the grid and budget
SLEWS_NS = (0.02, 0.08, 0.2, 0.5, 1.2)
LOADS_PF = (0.001, 0.005, 0.015, 0.04, 0.1)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLE_NS = 12.0
STEP_PS = 10
BUDGET_CORE_SECONDS = 60

# Set the latch constraint search
CONSTRAINT_SLEWS_NS = (0.02, 0.08, 0.5)
CONSTRAINTS = ("setup_falling", "hold_falling")
QUICK_SLEW_NS = 0.05
SEARCH_COPIES = 8
SEARCH_ROUNDS = 8
SEARCH_RESOLUTION_NS = 0.0005
SEARCH_SETTLE_NS = 2.0
SEARCH_STEP_PS = 20

# A held output may move this far towards the other rail, short of the half that signoff allows
HOLD_EXCURSION = 0.4


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    side: tuple
    positive: bool
    kind: str = "combinational"

    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.side)


@dataclass(frozen=True)
class Latch:
    enable: str
    data: str
    output: str


@dataclass(frozen=True)
class Search:
    kind: str
    edge: int
    data_slew: float
    enable_slew: float


# Read corners and cell function

def read_corners(path=LIMITS):
    # Parse the limits file
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read corners from {path}: {error}") from error

    # Read each corner
    corners = []
    for corner in data.get("corner", []):
        try:
            corners.append(Corner(corner["name"], corner["process"], float(corner["vdd"]),
                                  float(corner["temp"]), dict(corner.get("params", {}))))
        except KeyError as error:
            raise CharError(f"{path}: corner without {error}") from error
    if not corners:
        raise CharError(f"{path}: no corner")
    return corners


def supply_volts(intent, corner):
    """Return each supply voltage of the cell at a corner. VDD takes the corner's vdd and a ground
    supply 0 V. Any other supply takes the corner parameter of its lower-case name, and a supply
    that the corner does not give is refused."""
    volts = {}
    for name, nominal in intent["supplies"].items():
        if name == "VDD":
            volts[name] = corner.vdd
        elif nominal == 0:
            volts[name] = 0.0
        elif name.lower() in corner.params:
            volts[name] = float(corner.params[name.lower()])
        else:
            raise CharError(f"corner {corner.name} gives no {name.lower()} for supply {name}")
    return volts


_TOKENS = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|^()])")


def evaluate(function, levels):
    """Return the value of a Liberty function of pin names with !, ^, & and | at the given levels,
    binding in that order as Liberty does. A word that is no input is refused."""
    # Split into tokens
    text = function.strip()
    tokens, position = [], 0
    while position < len(text):
        match = _TOKENS.match(text, position)
        if match is None:
            raise CharError(f"cannot read function {function!r} at {text[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
    for token in tokens:
        if token not in "!&|^()" and token not in levels:
            raise CharError(f"function {function!r} names {token}, which is no input")

    # Descend from the loosest operator
    def operand(at):
        if at >= len(tokens):
            raise CharError(f"cannot read function {function!r}: it ends early")
        token = tokens[at]
        if token == "!":
            value, at = operand(at + 1)
            return not value, at
        if token == "(":
            value, at = either(at + 1)
            if at >= len(tokens) or tokens[at] != ")":
                raise CharError(f"cannot read function {function!r}: a bracket is not closed")
            return value, at + 1
        if token in "&|^)":
            raise CharError(f"cannot read function {function!r} at {token!r}")
        return bool(levels[token]), at + 1

    def chain(at, mark, inner, join):
        value, at = inner(at)
        while at < len(tokens) and tokens[at] == mark:
            other, at = inner(at + 1)
            value = join(value, other)
        return value, at

    def exclusive(at):
        return chain(at, "^", operand, lambda first, second: first != second)

    def both(at):
        return chain(at, "&", exclusive, lambda first, second: first and second)

    def either(at):
        return chain(at, "|", both, lambda first, second: first or second)

    value, at = either(0)
    if at != len(tokens):
        raise CharError(f"cannot read function {function!r} at {tokens[at]!r}")
    return value


def arcs(intent):
    """Return every input-to-output arc with each side state that lets the input switch the output."""
    signals = inputs(intent)
    found = []
    for output, pin in intent["pins"].items():
        function = pin.get("function")
        if pin["direction"] != "output" or not function:
            continue
        # Try every side state
        for name in signals:
            others = [other for other in signals if other != name]
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                low = evaluate(function, dict(side, **{name: 0}))
                high = evaluate(function, dict(side, **{name: 1}))
                if low != high:
                    found.append(Arc(name, output, tuple(sorted(side.items())), high))
    return found


def latch_of(intent):
    """Return the enable, data and output pins of an isolation latch, or None for any other cell. An
    isolation latch is an isolation cell with an output that has no function."""
    pins = intent["pins"]
    roles = {pin.get("isolation"): name for name, pin in pins.items()}
    free = [name for name in outputs(intent) if not pins[name].get("function")]
    if intent.get("kind") != "isolation" or not free or "enable" not in roles or "data" not in roles:
        return None
    return Latch(roles["enable"], roles["data"], free[0])


def latch_arcs(latch):
    """Return the data arc of the open latch and the arc from the rising enable."""
    return [Arc(latch.data, latch.output, ((latch.enable, 1),), True),
            Arc(latch.enable, latch.output, (), True, "rising_edge")]


def level(intent, volts, pin, bit):
    return volts[intent["pins"][pin]["domain"]] if bit else 0.0


# Run decks and read figures

def run_ngspice(deck_text, run_dir):
    try:
        return ngspice.run(deck_text, run_dir).figures
    except ngspice.SpiceError as error:
        raise CharError(str(error)) from error


def need(values, name, where):
    if name not in values:
        raise CharError(f"{where}: ngspice printed no {name}")
    return values[name]

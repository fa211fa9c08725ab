# Cell characterisation

import argparse
import itertools
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dimrail.intent import inputs, outputs, read_intent
from dimrail.ngspice import SpiceError, environment, prepare

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dimrail.limits.toml"

SLEWS_NS = (0.02, 0.08, 0.2, 0.5, 1.2)
LOADS_PF = (0.001, 0.005, 0.015, 0.04, 0.1)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLE_NS = 12.0
STEP_PS = 10
BUDGET_CORE_SECONDS = 60

# Latch constraints and the search for them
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


# Read the corners and the cell's function

def read_corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read corners from {path}: {error}") from error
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
    """Each supply of the cell at a corner: VDD is the corner's vdd, VSS 0 V, others a parameter."""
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
    """Evaluate a Liberty function of pin names with !, &, | and ^."""
    text = function.strip()
    tokens, position = [], 0
    while position < len(text):
        match = _TOKENS.match(text, position)
        if match is None:
            raise CharError(f"cannot read function {function!r} at {text[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
    words = []
    for token in tokens:
        if token in levels:
            words.append("True" if levels[token] else "False")
        elif token in {"!": "not", "&": "and", "|": "or", "^": "!=", "(": "(", ")": ")"}:
            words.append({"!": "not", "&": "and", "|": "or", "^": "!="}.get(token, token))
        else:
            raise CharError(f"function {function!r} names {token}, which is no input")
    try:
        return bool(eval(" ".join(words), {"__builtins__": {}}))
    except SyntaxError as error:
        raise CharError(f"cannot read function {function!r}") from error


def arcs(intent):
    """Every input-to-output arc with the side states that let it switch the output."""
    signals = inputs(intent)
    found = []
    for output, pin in intent["pins"].items():
        function = pin.get("function")
        if pin["direction"] != "output" or not function:
            continue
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
    """Enable, data and output of an isolation latch: an isolation cell whose output has no function."""
    pins = intent["pins"]
    roles = {pin.get("isolation"): name for name, pin in pins.items()}
    free = [name for name in outputs(intent) if not pins[name].get("function")]
    if intent.get("kind") != "isolation" or not free or "enable" not in roles or "data" not in roles:
        return None
    return Latch(roles["enable"], roles["data"], free[0])


def latch_arcs(latch):
    """Data to output while the latch is open, and the output taking the data as the enable rises."""
    return [Arc(latch.data, latch.output, ((latch.enable, 1),), True),
            Arc(latch.enable, latch.output, (), True, "rising_edge")]


# Write and run the decks

def header(cell, corner, netlist, volts):
    """Title, models, netlist, options and a source for each supply."""
    return [f"* {cell} characterisation at {corner.name}",
            f".lib cornerMOSlv.lib mos_{corner.process}",
            f".lib cornerMOShv.lib mos_{corner.process}",
            f".include {netlist}",
            f".temp {corner.temp:g}",
            # Gear integration with a tight truncation tolerance, because the trapezoidal default
            # at a 10 ps step misplaces output edges of under 20 ps by 2 ps
            ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09",
            *(f"v{supply.lower()} {supply.lower()} 0 {value:g}" for supply, value in volts.items())]


def instance(intent, nets):
    ports = list(intent["pins"])
    return "xdut " + " ".join(nets[port] for port in ports) + f" {intent['cell']}"


def run_ngspice(deck_text, run_dir):
    try:
        run_dir = prepare(run_dir, deck_text)
    except SpiceError as error:
        raise CharError(str(error)) from error
    with open(run_dir / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment())
    text = (run_dir / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower() and "no error" not in text.lower():
        raise CharError(f"ngspice failed in {run_dir}, see ngspice.log")
    values = {}
    for name, value in re.findall(r"^\s*([a-z_0-9()]+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE):
        values[name] = float(value)
    return values


def level(intent, volts, pin, bit):
    return volts[intent["pins"][pin]["domain"]] if bit else 0.0


def arc_deck(intent, corner, netlist, arc, slew, load):
    """One input edge up then down, with the side inputs held, into a load capacitor."""
    cell = intent["cell"]
    volts = supply_volts(intent, corner)
    high_in = level(intent, volts, arc.pin, 1)
    out_supply = volts[intent["pins"][arc.output]["domain"]]
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    first, second = 1.0, 1.0 + ramp + SETTLE_NS
    stop = second + ramp + SETTLE_NS
    nets = {name: name.lower() for name in intent["pins"]}
    lines = header(cell, corner, netlist, volts)
    for name, bit in arc.side:
        lines.append(f"v{name.lower()} {name.lower()} 0 {level(intent, volts, name, bit):g}")
    lines.append(f"v{arc.pin.lower()} {arc.pin.lower()} 0 pwl(0 0 {first}n 0 {first + ramp:.6g}n {high_in:g} "
                 f"{second}n {high_in:g} {second + ramp:.6g}n 0)")
    lines.append(f"cload {arc.output.lower()} 0 {load}p")
    lines.append(instance(intent, nets))

    # Measure delays, slews and the charge from each supply per edge
    output = arc.output.lower()
    in_mid, low, high, mid = high_in / 2, out_supply * SLEW_LOW, out_supply * SLEW_HIGH, out_supply / 2
    out_first, out_second = ("rise", "fall") if arc.positive else ("fall", "rise")
    lines += [".control", f"tran {STEP_PS}p {stop:.6g}n 0 {10 * STEP_PS}p",
              f"meas tran delay_{out_first} trig v({arc.pin.lower()}) val={in_mid:g} rise=1 "
              f"targ v({output}) val={mid:g} {out_first}=1",
              f"meas tran delay_{out_second} trig v({arc.pin.lower()}) val={in_mid:g} fall=1 "
              f"targ v({output}) val={mid:g} {out_second}=1"]
    for edge, (start, end) in (("rise", (low, high)), ("fall", (high, low))):
        lines.append(f"meas tran slew_{edge} trig v({output}) val={start:g} {edge}=1 "
                     f"targ v({output}) val={end:g} {edge}=1")
    for edge_name, (begin, end) in (("in_rise", (first, second)), ("in_fall", (second, stop))):
        for supply, value in volts.items():
            if value > 0:
                lines.append(f"meas tran q_{supply.lower()}_{edge_name} integ i(v{supply.lower()}) "
                             f"from={begin}n to={end:.6g}n")
                lines.append(f"meas tran i_{supply.lower()}_{edge_name}_end find i(v{supply.lower()}) "
                             f"at={end - 0.05:.6g}n")
        lines.append(f"meas tran q_pin_{edge_name} integ i(v{arc.pin.lower()}) from={begin}n to={end:.6g}n")
    lines += ["quit", ".endc", ".end", ""]
    window = {"in_rise": second - first, "in_fall": stop - second}
    return "\n".join(lines), volts, window


def leakage_deck(intent, corner, netlist, state):
    cell = intent["cell"]
    volts = supply_volts(intent, corner)
    nets = {name: name.lower() for name in intent["pins"]}
    lines = header(cell, corner, netlist, volts)
    for name, bit in state:
        lines.append(f"v{name.lower()} {name.lower()} 0 {level(intent, volts, name, bit):g}")
    lines.append(instance(intent, nets))
    lines += [".control", "op"]
    for name in list(volts) + [name for name, _ in state]:
        lines.append(f"print i(v{name.lower()})")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), volts


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {volts:g}" for time, volts in points) + ")"


def edge_points(times, start, high, slews):
    """A waveform from start that turns over at each time, given as its midpoint, with a straight ramp."""
    points, now = [(0, high if start else 0.0)], start
    for time, slew in zip(times, slews):
        ramp = slew / (SLEW_HIGH - SLEW_LOW)
        points += [(time - ramp / 2, high if now else 0.0), (time + ramp / 2, 0.0 if now else high)]
        now = 1 - now
    return points


def enable_deck(intent, corner, netlist, arc, slew, load, latch):
    """The enable rises onto a stored value opposite to the data, once for each output edge."""
    cell = intent["cell"]
    volts = supply_volts(intent, corner)
    high = level(intent, volts, latch.enable, 1)
    out_supply = volts[intent["pins"][latch.output]["domain"]]
    ramp, quick = slew / (SLEW_HIGH - SLEW_LOW), QUICK_SLEW_NS / (SLEW_HIGH - SLEW_LOW)

    # Close on 0, raise the data, open; close on 1, lower the data, open
    close = 1.0
    data_up = close + quick + 2.0
    open_rise = data_up + quick + 2.0
    close_high = open_rise + ramp + SETTLE_NS
    data_down = close_high + ramp + 2.0
    open_fall = data_down + quick + 2.0
    stop = open_fall + ramp + SETTLE_NS
    enable_times = (close + quick / 2, open_rise + ramp / 2, close_high + ramp / 2, open_fall + ramp / 2)
    enable_slews = (QUICK_SLEW_NS, slew, slew, slew)

    nets = {name: name.lower() for name in intent["pins"]}
    lines = header(cell, corner, netlist, volts)
    lines.append(f"v{latch.enable.lower()} {latch.enable.lower()} 0 "
                 f"{pwl(edge_points(enable_times, 1, high, enable_slews))}")
    lines.append(f"v{latch.data.lower()} {latch.data.lower()} 0 "
                 f"{pwl(edge_points((data_up + quick / 2, data_down + quick / 2), 0, high, (QUICK_SLEW_NS,) * 2))}")
    lines.append(f"cload {latch.output.lower()} 0 {load}p")
    lines.append(instance(intent, nets))

    # Measure delays, slews and charges of the two opening edges
    enable, output = latch.enable.lower(), latch.output.lower()
    low, top, mid = out_supply * SLEW_LOW, out_supply * SLEW_HIGH, out_supply / 2
    lines += [".control", f"tran {STEP_PS}p {stop:.6g}n 0 {10 * STEP_PS}p",
              f"meas tran delay_rise trig v({enable}) val={high / 2:g} rise=1 targ v({output}) val={mid:g} rise=1",
              f"meas tran delay_fall trig v({enable}) val={high / 2:g} rise=2 targ v({output}) val={mid:g} fall=1",
              f"meas tran slew_rise trig v({output}) val={low:g} rise=1 targ v({output}) val={top:g} rise=1",
              f"meas tran slew_fall trig v({output}) val={top:g} fall=1 targ v({output}) val={low:g} fall=1"]
    # The windows take the names that arc_point reads, although both open on a rising enable
    windows = {"in_rise": (open_rise, close_high), "in_fall": (open_fall, stop)}
    for edge_name, (begin, end) in windows.items():
        for supply, value in volts.items():
            if value > 0:
                lines.append(f"meas tran q_{supply.lower()}_{edge_name} integ i(v{supply.lower()}) "
                             f"from={begin:.6g}n to={end:.6g}n")
                lines.append(f"meas tran i_{supply.lower()}_{edge_name}_end find i(v{supply.lower()}) "
                             f"at={end - 0.05:.6g}n")

    # The enable's own charge on its rise and on the fall that closes the latch on 1
    lines.append(f"meas tran q_pin_in_rise integ i(v{enable}) from={open_rise:.6g}n to={close_high:.6g}n")
    lines.append(f"meas tran q_pin_in_fall integ i(v{enable}) from={close_high:.6g}n to={data_down:.6g}n")
    lines += ["quit", ".endc", ".end", ""]
    window = {edge: end - begin for edge, (begin, end) in windows.items()}
    return "\n".join(lines), volts, window


def search_deck(intent, corner, netlist, latch, search, gaps):
    """One copy of the cell for each gap between the data edge and the closing enable edge.

    A setup gap is the enable's midpoint less the data's, a hold gap the data's less the enable's.
    """
    cell = intent["cell"]
    volts = supply_volts(intent, corner)
    high = level(intent, volts, latch.enable, 1)
    out_supply = volts[intent["pins"][latch.output]["domain"]]
    ramps = [slew / (SLEW_HIGH - SLEW_LOW) for slew in (search.data_slew, search.enable_slew)]
    reference = 1.0 + sum(ramps) + max(0.0, -min(gaps))
    stop = reference + max(0.0, max(gaps)) + max(ramps) + SEARCH_SETTLE_NS
    nets = {name: name.lower() for name in intent["pins"]}
    lines = header(cell, corner, netlist, volts)
    for index, gap in enumerate(gaps):
        data_time, enable_time = ((reference, reference + gap) if search.kind == "setup_falling"
                                  else (reference + gap, reference))
        copy = {name: f"{net}_{index}" if name in (latch.enable, latch.data, latch.output) else net
                for name, net in nets.items()}
        lines.append(f"v{copy[latch.enable]} {copy[latch.enable]} 0 "
                     f"{pwl(edge_points((enable_time,), 1, high, (search.enable_slew,)))}")
        lines.append(f"v{copy[latch.data]} {copy[latch.data]} 0 "
                     f"{pwl(edge_points((data_time,), 1 - search.edge, high, (search.data_slew,)))}")
        lines.append(f"cload_{index} {copy[latch.output]} 0 {LOADS_PF[0]}p")
        lines.append(instance(intent, copy).replace("xdut", f"xdut{index}", 1))
    lines += [".control", f"tran 1p {stop:.6g}n 0 {SEARCH_STEP_PS}p"]
    for index in range(len(gaps)):
        output = f"{latch.output.lower()}_{index}"
        lines.append(f"meas tran end_{index} find v({output}) at={stop - 0.01:.6g}n")
        lines.append(f"meas tran most_{index} max v({output}) from=0.5n to={stop - 0.01:.6g}n")
        lines.append(f"meas tran least_{index} min v({output}) from=0.5n to={stop - 0.01:.6g}n")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), out_supply


def stores(search, values, out_supply, index, where):
    """Whether copy index ends on the value that the constraint keeps, and a held output stays near its rail."""
    end = need(values, f"end_{index}", where) / out_supply
    wanted = search.edge if search.kind == "setup_falling" else 1 - search.edge
    settled = end >= 0.9 if wanted else end <= 0.1
    if search.kind == "setup_falling":
        return settled
    moved = (need(values, f"most_{index}", where) / out_supply if wanted == 0
             else 1 - need(values, f"least_{index}", where) / out_supply)
    return settled and moved < HOLD_EXCURSION


def find_boundary(works, low, high, copies=SEARCH_COPIES, rounds=SEARCH_ROUNDS, resolution=SEARCH_RESOLUTION_NS):
    """The least gap above which every gap tried works, narrowing a failing low and a working high.

    Only the first round simulates the two ends. Later rounds take them as known, because a gap
    within a picosecond or two of the boundary can go either way in decks whose edges fall at
    other absolute times.
    """
    def tried(gaps):
        results = works(gaps)
        if len(results) != len(gaps):
            raise CharError(f"{len(results)} results for {len(gaps)} gaps")
        return results

    gaps = [low + (high - low) * index / (copies - 1) for index in range(copies)]
    results = tried(gaps)
    if results[0] or not results[-1]:
        raise CharError(f"no boundary between {low:.4g} ns and {high:.4g} ns: the ends give {results[0]} "
                        f"and {results[-1]}")
    for _ in range(rounds):
        first = max(index for index, ok in enumerate(results) if not ok) + 1
        low, high = gaps[first - 1], gaps[first]
        if high - low <= resolution:
            return high
        inner = [low + (high - low) * index / (copies + 1) for index in range(1, copies + 1)]
        gaps, results = [low, *inner, high], [False, *tried(inner), True]
    raise CharError(f"the boundary is still wider than {resolution} ns after {rounds} rounds")


def search_constraint(intent, corner, netlist, latch, search, run_dir):
    """Setup or hold at one pair of slews: the least gap at which the latch still keeps the right value."""
    ramps = [slew / (SLEW_HIGH - SLEW_LOW) for slew in (search.data_slew, search.enable_slew)]
    low, high = -sum(ramps) - 0.2, sum(ramps) + 0.5
    where = f"{intent['cell']} {corner.name} {search}"
    rounds = itertools.count()

    def works(gaps):
        text, out_supply = search_deck(intent, corner, netlist, latch, search, gaps)
        values = run_ngspice(text, Path(run_dir) / f"round{next(rounds)}")
        return [stores(search, values, out_supply, index, where) for index in range(len(gaps))]

    return find_boundary(works, low, high)


def stored_leakage(intent, corner, netlist, latch, stored, run_dir):
    """Currents with the enable low and the data pin left without a source, holding a written value.

    A transient writes the value with the enable high and then lowers it; its node voltages seed the
    operating point, in which the data pin has no source and settles where the pass gate's own
    leakage puts it.
    """
    cell = intent["cell"]
    volts = supply_volts(intent, corner)
    high = level(intent, volts, latch.enable, 1)
    nets = {name: name.lower() for name in intent["pins"]}

    # Write the value and keep the node voltages
    write = header(cell, corner, netlist, volts) + [
        f"v{latch.enable.lower()} {latch.enable.lower()} 0 {pwl(edge_points((2.0,), 1, high, (QUICK_SLEW_NS,)))}",
        f"v{latch.data.lower()} {latch.data.lower()} 0 {high if stored else 0:g}",
        instance(intent, nets), ".control", f"tran {STEP_PS}p 5n 0 {10 * STEP_PS}p", "wrnodev nodes.txt",
        "quit", ".endc", ".end", ""]
    run_ngspice("\n".join(write), Path(run_dir) / "write")
    nodes = Path(run_dir) / "write" / "nodes.txt"
    try:
        found = re.findall(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)", nodes.read_text(), re.MULTILINE)
    except OSError as error:
        raise CharError(f"{cell} {corner.name}: no node voltages after the write ({error})") from error
    seeds = [f".nodeset v({node})={value}" for node, value in found
             if node.startswith("xdut.") or node == latch.output.lower()]
    if not seeds:
        raise CharError(f"{cell} {corner.name}: the write left no inner node voltage in {nodes}")

    # Hold with the data pin undriven
    hold = header(cell, corner, netlist, volts) + [
        f"v{latch.enable.lower()} {latch.enable.lower()} 0 0", instance(intent, nets), *seeds,
        ".control", "op"] + [f"print i(v{name.lower()})" for name in [*volts, latch.enable]] + [
        f"print v({latch.output.lower()})", f"print v({latch.data.lower()})", "quit", ".endc", ".end", ""]
    return run_ngspice("\n".join(hold), Path(run_dir) / "hold"), volts


# Jobs for the process pool

def _job(job):
    kind, cell, corner, netlist, run_dir, details = job
    intent = read_intent(cell)
    started = time.perf_counter()
    latch = latch_of(intent)
    if kind == "search":
        values = {"boundary": search_constraint(intent, corner, netlist, latch, details, run_dir)}
        return kind, details, values, None, None, time.perf_counter() - started
    if kind == "stored":
        values, volts = stored_leakage(intent, corner, netlist, latch, dict(details)[latch.output], run_dir)
        return kind, details, values, volts, None, time.perf_counter() - started
    if kind == "arc" and details[0].kind == "rising_edge":
        text, volts, window = enable_deck(intent, corner, netlist, *details, latch)
    elif kind == "arc":
        text, volts, window = arc_deck(intent, corner, netlist, *details)
    else:
        (text, volts), window = leakage_deck(intent, corner, netlist, details), None
    values = run_ngspice(text, run_dir)
    return kind, details, values, volts, window, time.perf_counter() - started


def need(values, name, where):
    if name not in values:
        raise CharError(f"{where}: ngspice printed no {name}")
    return values[name]


def arc_point(arc, values, volts, window, load, where):
    """Delays and slews in ns, energies in pJ and input charge in pC for one table point."""
    out_first = "rise" if arc.positive else "fall"
    point = {key: need(values, key, where) * 1e9 for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall")}
    energies = {}
    for edge in ("in_rise", "in_fall"):
        total = 0.0
        for supply, value in volts.items():
            if value > 0:
                charge = -need(values, f"q_{supply.lower()}_{edge}", where)
                leak = -need(values, f"i_{supply.lower()}_{edge}_end", where) * window[edge] * 1e-9
                total += value * (charge - leak)
        energies[edge] = total * 1e12
    output_rises_on = "in_rise" if out_first == "rise" else "in_fall"
    point["output_rise_edge"] = output_rises_on
    point["energy"] = energies
    point["pin_charge"] = {edge: need(values, f"q_pin_{edge}", where) * 1e12 for edge in ("in_rise", "in_fall")}
    return point


def tabulate(intent, corner, found, results):
    """Gather the runs into NLDM tables, pin capacitances and per-state leakage."""
    record = {"cell": intent["cell"], "corner": corner.__dict__, "supplies": supply_volts(intent, corner),
              "slews_ns": list(SLEWS_NS),
              "loads_pf": list(LOADS_PF), "arcs": [], "pins": {}, "leakage": []}
    volts = supply_volts(intent, corner)
    points = {}
    for kind, details, values, _, window, _ in results:
        if kind == "arc":
            arc, slew, load = details
            where = f"{intent['cell']} {corner.name} {arc.pin}->{arc.output} slew {slew} load {load}"
            points[(arc, slew, load)] = arc_point(arc, values, volts, window, load, where)

    # Tables per arc, indexed by input slew then load
    for arc in found:
        out_volts = volts[intent["pins"][arc.output]["domain"]]
        tables = {key: [] for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                      "rise_power", "fall_power")}
        for slew in SLEWS_NS:
            rows = {key: [] for key in tables}
            for load in LOADS_PF:
                point = points[(arc, slew, load)]
                rows["cell_rise"].append(point["delay_rise"])
                rows["cell_fall"].append(point["delay_fall"])
                rows["rise_transition"].append(point["slew_rise"])
                rows["fall_transition"].append(point["slew_fall"])
                rising = point["output_rise_edge"]
                falling = "in_fall" if rising == "in_rise" else "in_rise"

                # Leave out the load's C V^2, which the supply spends on the rising output
                rows["rise_power"].append(point["energy"][rising] - load * out_volts ** 2)
                rows["fall_power"].append(point["energy"][falling])
            for key in tables:
                tables[key].append(rows[key])
        entry = {"pin": arc.pin, "output": arc.output, "side": dict(arc.side), "positive": arc.positive,
                 "when": arc.when(), **tables}
        if arc.kind != "combinational":
            entry["type"] = arc.kind
        record["arcs"].append(entry)

        # Input capacitance from the charge that the driver gives at the smallest load
        point = points[(arc, SLEWS_NS[1], LOADS_PF[0])]
        in_volts = level(intent, volts, arc.pin, 1)
        pin = record["pins"].setdefault(arc.pin, {"rise_capacitance": 0.0, "fall_capacitance": 0.0})
        pin["rise_capacitance"] = max(pin["rise_capacitance"], -point["pin_charge"]["in_rise"] / in_volts)
        pin["fall_capacitance"] = max(pin["fall_capacitance"], point["pin_charge"]["in_fall"] / in_volts)

    # Leakage from every supply and input pin, in pW
    for kind, details, values, source_volts, _, _ in results:
        if kind != "leak":
            continue
        state = dict(details)
        powers = {}
        for name in list(source_volts) + list(state):
            current = need(values, f"i(v{name.lower()})", f"{intent['cell']} {corner.name} leakage {state}")
            value = source_volts[name] if name in source_volts else level(intent, volts, name, state[name])
            powers[name] = -value * current * 1e12
        record["leakage"].append({"state": state, "powers_pw": powers, "total_pw": sum(powers.values())})

    # Stored states, from the supplies and the low enable, with the output checked against the value
    latch = latch_of(intent)
    for kind, details, values, source_volts, _, _ in results:
        if kind != "stored":
            continue
        state = dict(details)
        where = f"{intent['cell']} {corner.name} stored {state}"
        out_volts = volts[intent["pins"][latch.output]["domain"]]
        shown = need(values, f"v({latch.output.lower()})", where) / out_volts
        if not (shown >= 0.9 if state[latch.output] else shown <= 0.1):
            raise CharError(f"{where}: the output is at {shown * out_volts:.3g} V, so the value was lost")
        sources = dict(source_volts, **{latch.enable: 0.0})
        powers = {name: -value * need(values, f"i(v{name.lower()})", where) * 1e12 for name, value in sources.items()}
        record["leakage"].append({"state": state, "powers_pw": powers, "total_pw": sum(powers.values()),
                                  "data_volts": need(values, f"v({latch.data.lower()})", where)})

    # Setup and hold tables, indexed by data slew then enable slew
    searches = {details: values["boundary"] for kind, details, values, _, _, _ in results if kind == "search"}
    if searches:
        record["latch"] = {"enable": latch.enable, "data": latch.data, "output": latch.output}
        record["constraint_slews_ns"] = list(CONSTRAINT_SLEWS_NS)
        record["constraints"] = []
        for constraint in CONSTRAINTS:
            entry = {"pin": latch.data, "related": latch.enable, "type": constraint}
            for edge, key in ((1, "rise_constraint"), (0, "fall_constraint")):
                entry[key] = [[searches[Search(constraint, edge, data_slew, enable_slew)]
                               for enable_slew in CONSTRAINT_SLEWS_NS] for data_slew in CONSTRAINT_SLEWS_NS]
            record["constraints"].append(entry)
    return record


def characterize(cell, corner, netlist, run_root, workers):
    intent = read_intent(cell)
    latch = latch_of(intent)
    found = latch_arcs(latch) if latch else arcs(intent)
    if not found:
        raise CharError(f"{cell}: no arc from any input to an output with a function")
    jobs = []
    run_root = Path(run_root) / cell / corner.name
    netlist = str(Path(netlist).resolve())

    # Searches go first, because each runs several decks in turn
    if latch:
        searches = [Search(*details) for details in itertools.product(CONSTRAINTS, (1, 0), CONSTRAINT_SLEWS_NS,
                                                                       CONSTRAINT_SLEWS_NS)]
        for index, search in enumerate(searches):
            jobs.append(("search", cell, corner, netlist, run_root / f"search{index:02d}", search))
    for index, details in enumerate(itertools.product(found, SLEWS_NS, LOADS_PF)):
        jobs.append(("arc", cell, corner, netlist, run_root / f"arc{index:03d}", details))

    # Leakage with every input driven, or for a latch only while it is open, then with each value stored
    signals = inputs(intent)
    states = [tuple(zip(signals, bits)) for bits in itertools.product((0, 1), repeat=len(signals))]
    if latch:
        states = [state for state in states if dict(state)[latch.enable]]
    for index, state in enumerate(states):
        jobs.append(("leak", cell, corner, netlist, run_root / f"leak{index:02d}", state))
    if latch:
        for stored in (0, 1):
            jobs.append(("stored", cell, corner, netlist, run_root / f"stored{stored}",
                         ((latch.enable, 0), (latch.output, stored))))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(_job, jobs))
    record = tabulate(intent, corner, found, results)
    record["core_seconds"] = sum(result[-1] for result in results)
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise cells with ngspice on their extracted netlists")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--run", default="build/char/runs")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        corners = read_corners()
        for cell in args.cells:
            netlist = Path(args.extracted) / f"{cell}.spice"
            if not netlist.is_file():
                raise CharError(f"no extracted netlist {netlist}; run signoff extract first")
            for corner in corners:
                started = time.perf_counter()
                record = characterize(cell, corner, netlist, args.run, args.jobs)
                out = Path(args.out) / f"{cell}.{corner.name}.json"
                out.parent.mkdir(parents=True, exist_ok=True)
                out.write_text(json.dumps(record, indent=1) + "\n")
                print(f"{cell} {corner.name}: {record['core_seconds']:.1f} core-s against a budget of "
                      f"{BUDGET_CORE_SECONDS} ({time.perf_counter() - started:.1f} s on {args.jobs} workers)",
                      flush=True)
    except CharError as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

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

from dimrail.intent import inputs, read_intent
from dimrail.ngspice import SpiceError, environment, prepare

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dimrail.limits.toml"

SLEWS_NS = (0.02, 0.08, 0.2, 0.5, 1.2)
LOADS_PF = (0.001, 0.005, 0.015, 0.04, 0.1)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLE_NS = 12.0
STEP_PS = 10
BUDGET_CORE_SECONDS = 60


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

    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.side)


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


# Write and run the decks

def header(cell, corner, netlist):
    return [f"* {cell} characterisation at {corner.name}",
            f".lib cornerMOSlv.lib mos_{corner.process}",
            f".lib cornerMOShv.lib mos_{corner.process}",
            f".include {netlist}",
            f".temp {corner.temp:g}",
            # Gear integration with a tight truncation tolerance, because the trapezoidal default
            # at a 10 ps step misplaces output edges of under 20 ps by 2 ps
            ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"]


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
    lines = header(cell, corner, netlist)
    for supply, value in volts.items():
        lines.append(f"v{supply.lower()} {supply.lower()} 0 {value:g}")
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
    lines = header(cell, corner, netlist)
    for supply, value in volts.items():
        lines.append(f"v{supply.lower()} {supply.lower()} 0 {value:g}")
    for name, bit in state:
        lines.append(f"v{name.lower()} {name.lower()} 0 {level(intent, volts, name, bit):g}")
    lines.append(instance(intent, nets))
    lines += [".control", "op"]
    for name in list(volts) + [name for name, _ in state]:
        lines.append(f"print i(v{name.lower()})")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), volts


# Jobs for the process pool

def _job(job):
    kind, cell, corner, netlist, run_dir, details = job
    intent = read_intent(cell)
    started = time.perf_counter()
    if kind == "arc":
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
        record["arcs"].append({"pin": arc.pin, "output": arc.output, "side": dict(arc.side),
                               "positive": arc.positive, "when": arc.when(), **tables})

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
    return record


def characterize(cell, corner, netlist, run_root, workers):
    intent = read_intent(cell)
    found = arcs(intent)
    if not found:
        raise CharError(f"{cell}: no arc from any input to an output with a function")
    jobs = []
    run_root = Path(run_root) / cell / corner.name
    netlist = str(Path(netlist).resolve())
    for index, details in enumerate(itertools.product(found, SLEWS_NS, LOADS_PF)):
        jobs.append(("arc", cell, corner, netlist, run_root / f"arc{index:03d}", details))
    signals = inputs(intent)
    for index, bits in enumerate(itertools.product((0, 1), repeat=len(signals))):
        jobs.append(("leak", cell, corner, netlist, run_root / f"leak{index:02d}", tuple(zip(signals, bits))))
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

# Ratio margin study

import argparse
import functools
import json
import math
import re
import statistics
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from dimrail import ngspice  # noqa: E402
from dimrail.ratio import RatioError, kit_stack as ratio_kit_stack  # noqa: E402
from dimrail.unit_currents import POINTS, per_square, read_table  # noqa: E402

COMMAND = "python benches/studies/ratio_margin.py"
EXTRACTED = ROOT / "build" / "extracted" / "di_lsup_x1.spice"
MARGINS = ROOT / "dimrail" / "data" / "margins.toml"
COLD_POINTS = ("ss_cold", "sf_cold", "fs_cold")
OPTIONS = "method=gear reltol=1e-3 trtol=0.15"
SAMPLES = 30
JOBS = 6
WINDOW_NS = 20
RESOLUTION = 0.002
LOW, HIGH = 0.1, 0.9


class StudyError(Exception):
    pass


PRINTING = threading.Lock()


def say(text):
    with PRINTING:
        print(text, flush=True)


# Model strengths

TABLE = read_table()


def strength(model, w, l, point, gate, drain):
    return w / l * per_square(TABLE, model, point, gate, drain, l)


def series(*strengths):
    return 1 / sum(1 / value for value in strengths)


@functools.cache
def kit_stack(edge):
    try:
        return tuple((device.model, device.w, device.l) for device in ratio_kit_stack(edge))
    except RatioError as error:
        raise StudyError(str(error)) from error


# Netlist pieces

def header(title, point, seed, oxides):
    process, temp, vdd, vddh = POINTS[point]
    section = f"mos_{process}_mismatch" if seed else f"mos_{process}"
    lines = [f"* {title}"]
    lines += [f".lib cornerMOS{oxide}.lib {section}" for oxide in oxides]
    lines += [f".option {OPTIONS}" + (f" seed={seed}" if seed else ""), f".temp {temp}",
              f".param vdd={vdd} vddh={vddh}", "vdd vdd 0 {vdd}", "vddh vddh 0 {vddh}", "vss vss 0 0"]
    return lines


def transient(stop_ns, checks):
    lines = [".control", f"tran 5p {stop_ns}n"]
    lines += [f"meas tran {name} find v({node}) at={time}n" for name, node, time in checks]
    return lines + [".endc", ".end", ""]


def operating_point(names):
    return [".control", "op", *(f"print abs(i({name}))" for name in names), ".endc", ".end", ""]


def extracted_cell(width):
    """The extracted di_lsup_x1 with both pull-downs at the given width. Diffusion areas and
    perimeters follow the width, so the junctions scale with the device."""
    text = EXTRACTED.read_text()
    found = 0

    def resize(match):
        nonlocal found
        found += 1
        line = match[0]
        old = float(re.search(r"\bw=([\d.]+)u", line)[1])
        for key in ("ad", "as"):
            area = float(re.search(rf"\b{key}=([\d.]+)p", line)[1])
            line = re.sub(rf"\b{key}=[\d.]+p", f"{key}={area * width / old:.6g}p", line)
        for key in ("pd", "ps"):
            perimeter = float(re.search(rf"\b{key}=([\d.]+)u", line)[1])
            line = re.sub(rf"\b{key}=[\d.]+u", f"{key}={perimeter + 2 * (width - old):.6g}u", line)
        return re.sub(r"\bw=[\d.]+u", f"w={width:.6g}u", line)

    text = re.sub(r"(?m)^X\S+ .* sg13_hv_nmos .*\bw=1\.9u .*$", resize, text)
    if found != 2:
        raise StudyError(f"{EXTRACTED} holds {found} hv NMOS of 1.9 um, not the two pull-downs")
    return text


def flat_cell(text):
    """The extracted cell's devices at the top level, where its pins are the deck's own nets."""
    body = [line for line in text.splitlines() if not re.match(r"(?i)\.(subckt|ends)\b", line)]
    return "\n".join(body)


def find_device(lines, model, gate, node):
    """The index of the one device of model gated by gate with a diffusion on node."""
    hits = [index for index, line in enumerate(lines)
            if re.match(r"(?i)X\S+ ", line) and f" {model} " in line and line.split()[2].lower() == gate.lower()
            and node.lower() in (word.lower() for word in line.split()[1:4:2])]
    if len(hits) != 1:
        raise StudyError(f"{len(hits)} devices of {model} gated by {gate} touch {node}")
    return hits[0]


@functools.cache
def extracted_size(model, gate, node):
    lines = EXTRACTED.read_text().splitlines()
    line = lines[find_device(lines, model, gate, node)]
    return tuple(float(re.search(rf"\b{key}=([\d.]+)u", line)[1]) for key in ("w", "l"))


def sense(lines, model, gate, node, name):
    """Move the terminal on node of the one device of model gated by gate onto a sense source."""
    index = find_device(lines, model, gate, node)
    words = lines[index].split()
    side = 1 if words[1].lower() == node.lower() else 3
    words[side] = f"{node}_{name}"
    lines[index] = " ".join(words)
    lines.append(f"v{name} {node} {node}_{name} 0")


# Fights

@dataclass(frozen=True)
class Sweep:
    key: str
    kind: str
    direction: str
    write: str
    swept: str
    grid: tuple
    passes_above: bool

    def table(self):
        return f"{self.kind}.{self.direction}"


class Dcvsl(Sweep):
    def cell(self, value):
        return extracted_cell(value)

    def deck(self, point, value, seed):
        vdd, vddh = POINTS[point][2:]
        lines = header(f"di_lsup_x1 flip, pull-downs {value:.4g} um", point, seed, ("lv", "hv"))
        lines += [".include cell.spice",
                  f"va a 0 pulse(0 {{vdd}} 1n 50p 50p {WINDOW_NS + 1}n {4 * WINDOW_NS}n)",
                  "xdut a y vdd vddh vss di_lsup_x1", "cload y 0 10f"]
        fall = 1 + 0.05 + WINDOW_NS + 1
        lines += transient(fall + WINDOW_NS + 1, [
            ("x_set", "xdut.x", 1 + WINDOW_NS), ("y_set", "y", 1 + WINDOW_NS),
            ("x_reset", "xdut.x", fall + WINDOW_NS), ("y_reset", "y", fall + WINDOW_NS)])
        lines.insert(-3, f"meas tran delay_rise trig v(a) val={vdd / 2} rise=1 targ v(y) val={vddh / 2} rise=1")
        lines.insert(-3, f"meas tran delay_fall trig v(a) val={vdd / 2} fall=1 targ v(y) val={vddh / 2} fall=1")
        return "\n".join(lines)

    def passes(self, values, point):
        vddh = POINTS[point][3]
        return (values["x_set"] < LOW * vddh and values["y_set"] > HIGH * vddh
                and values["x_reset"] > HIGH * vddh and values["y_reset"] < LOW * vddh)

    def currents_deck(self, point, value):
        lines = header(f"di_lsup_x1 fight currents, pull-downs {value:.4g} um", point, None, ("lv", "hv"))
        body = flat_cell(extracted_cell(value)).splitlines()
        sense(body, "sg13_hv_nmos", "A", "x", "writer")
        sense(body, "sg13_hv_pmos", "xb", "x", "holder")
        lines += body + ["va a 0 {vdd}", "vforce_x x 0 {vddh/2}", "vforce_xb xb 0 0"]
        return "\n".join(lines + operating_point(["vwriter", "vholder"]))

    def model(self, point, value):
        _, length = extracted_size("sg13_hv_nmos", "A", "x")
        writer = strength("sg13_hv_nmos", value, length, point, "VDD", "VDDH")
        holder = strength("sg13_hv_pmos", *extracted_size("sg13_hv_pmos", "xb", "x"), point, "VSS", "VDDH")
        return writer, holder


@dataclass(frozen=True)
class Keeper(Sweep):
    oxide: str = "lv"

    rise = property(lambda self: self.direction == "rise")

    def sizes(self, value):
        """Keeper NMOS and PMOS width and length in um.

        An lv keeper is swept by length and an hv keeper by width at the least hv length. The
        device that does not hold is 0.3/0.5 um in lv and 0.3/0.45 um in hv."""
        if self.oxide == "hv":
            return ((value, 0.45), (0.3, 0.45)) if self.rise else ((0.3, 0.45), (value, 0.45))
        if self.rise:
            return (0.3, value), (0.3, 0.5)
        return (0.3, 0.5), (0.6, value)

    def circuit(self, point, value, seed, title):
        (wn, ln), (wp, lp) = self.sizes(value)
        driver = "sg13g2_nor4_1" if self.rise else "sg13g2_nand4_1"
        lines = header(title, point, seed, ("lv", "hv") if self.oxide == "hv" else ("lv",))
        lines += [".include sg13g2_stdcell.spice",
                  f"xdriver d in in in in vdd vss {driver}",
                  "xpass_n x vdd dt vss sg13_lv_nmos w=0.5u l=0.13u",
                  "xpass_p x vss dt vdd sg13_lv_pmos w=0.75u l=0.13u",
                  "xforward_n xb x vss vss sg13_lv_nmos w=0.5u l=0.13u",
                  "xforward_p xb x vdd vdd sg13_lv_pmos w=0.75u l=0.13u",
                  f"xkeep_n xk xb vss vss sg13_{self.oxide}_nmos w={wn:.6g}u l={ln:.6g}u",
                  f"xkeep_p xk xb vdd vdd sg13_{self.oxide}_pmos w={wp:.6g}u l={lp:.6g}u",
                  "xout_n y xb vss vss sg13_lv_nmos w=0.5u l=0.13u",
                  "xout_p y xb vdd vdd sg13_lv_pmos w=0.75u l=0.13u",
                  "cload y 0 10f"]
        return lines

    def deck(self, point, value, seed):
        label = f"{self.oxide} {'NMOS' if self.rise else 'PMOS'}"
        lines = self.circuit(point, value, seed, f"keeper {self.direction} write, keeper {label} {value:.4g} um")
        start, end = ("{vdd}", "0") if self.rise else ("0", "{vdd}")
        lines += ["vwriter d dt 0", "vholder x xk 0",
                  f"vin in 0 pulse({start} {end} 1n 50p 50p {4 * WINDOW_NS}n {8 * WINDOW_NS}n)"]
        lines += transient(WINDOW_NS + 2, [("x_end", "x", 1 + WINDOW_NS), ("xb_end", "xb", 1 + WINDOW_NS)])
        return "\n".join(lines)

    def passes(self, values, point):
        vdd = POINTS[point][2]
        if self.rise:
            return values["x_end"] > HIGH * vdd and values["xb_end"] < LOW * vdd
        return values["x_end"] < LOW * vdd and values["xb_end"] > HIGH * vdd

    def currents_deck(self, point, value):
        lines = self.circuit(point, value, None, f"keeper {self.direction} fight currents at {value:.4g} um")
        held = "{vdd}" if self.rise else "0"
        lines += ["vwriter d dt 0", "vholder x xk 0", f"vin in 0 {'0' if self.rise else '{vdd}'}",
                  "vforce_x x 0 {vdd/2}", f"vforce_xb xb 0 {held}"]
        return "\n".join(lines + operating_point(["vwriter", "vholder"]))

    def model(self, point, value):
        if self.rise:
            stack = [strength(model, w, l, point, "VSS", "VDD") for model, w, l in kit_stack("rise")]
        else:
            stack = [strength(model, w, l, point, "VDD", "VDD") for model, w, l in kit_stack("fall")]
        gate = (strength("sg13_lv_nmos", 0.5, 0.13, point, "VDD", "VDD")
                + strength("sg13_lv_pmos", 0.75, 0.13, point, "VSS", "VDD"))
        writer = series(*stack, gate)
        (wn, ln), (wp, lp) = self.sizes(value)
        if self.rise:
            holder = strength(f"sg13_{self.oxide}_nmos", wn, ln, point, "VDD", "VDD")
        else:
            holder = strength(f"sg13_{self.oxide}_pmos", wp, lp, point, "VSS", "VDD")
        return writer, holder


class Restorer(Sweep):
    set_write = property(lambda self: self.write == "set")

    def sizes(self, value):
        """Restorer and latch PMOS width in um."""
        return (value, 0.3) if self.set_write else (0.3, value)

    def circuit(self, point, value, seed, title):
        restorer, latch = self.sizes(value)
        lines = header(title, point, seed, ("lv", "hv"))
        lines += ["xinv_n a_n a vss vss sg13_lv_nmos w=0.5u l=0.13u",
                  "xinv_p a_n a vdd vdd sg13_lv_pmos w=0.75u l=0.13u",
                  "xpd xw a vss vss sg13_hv_nmos w=1.9u l=0.45u",
                  "xlat_n z x vss vss sg13_hv_nmos w=0.3u l=0.9u",
                  f"xlat_p zh x vddh vddh sg13_hv_pmos w={latch:.6g}u l=0.45u",
                  f"xrst xh z vddh vddh sg13_hv_pmos w={restorer:.6g}u l=0.9u",
                  "xreset zw a_n vss vss sg13_hv_nmos w=1.9u l=0.45u",
                  "xout_n y z vss vss sg13_hv_nmos w=1u l=0.45u",
                  "xout_p y z vddh vddh sg13_hv_pmos w=1.16u l=0.45u",
                  "cload y 0 10f"]
        if self.set_write:
            lines += ["vwriter x xw 0", "vholder xh x 0", "vzw zw z 0", "vzh zh z 0"]
        else:
            lines += ["vwriter z zw 0", "vholder zh z 0", "vxw x xw 0", "vxh xh x 0"]
        return lines

    def deck(self, point, value, seed):
        lines = self.circuit(point, value, seed, f"restorer half latch {self.write} write at {value:.4g} um")
        fall = 1 + 0.05 + WINDOW_NS + 1
        lines.append(f"va a 0 pulse(0 {{vdd}} 1n 50p 50p {WINDOW_NS + 1}n {4 * WINDOW_NS}n)")
        lines += transient(fall + WINDOW_NS + 1, [
            ("x_set", "x", 1 + WINDOW_NS), ("z_set", "z", 1 + WINDOW_NS),
            ("x_reset", "x", fall + WINDOW_NS), ("z_reset", "z", fall + WINDOW_NS)])
        return "\n".join(lines)

    def passes(self, values, point):
        vddh = POINTS[point][3]
        done = values["x_set"] < LOW * vddh and values["z_set"] > HIGH * vddh
        if self.set_write:
            return done
        if not done:
            raise StudyError("the set write failed, so the reset write cannot be judged")
        return values["z_reset"] < LOW * vddh and values["x_reset"] > HIGH * vddh

    def currents_deck(self, point, value):
        lines = self.circuit(point, value, None, f"restorer {self.write} fight currents at {value:.4g} um")
        if self.set_write:
            lines += ["va a 0 {vdd}", "vforce_x x 0 {vddh/2}", "vforce_z z 0 0"]
        else:
            lines += ["va a 0 0", "vforce_z z 0 {vddh/2}", "vforce_x x 0 0"]
        return "\n".join(lines + operating_point(["vwriter", "vholder"]))

    def model(self, point, value):
        restorer, latch = self.sizes(value)
        writer = strength("sg13_hv_nmos", 1.9, 0.45, point, "VDD", "VDDH")
        if self.set_write:
            holder = strength("sg13_hv_pmos", restorer, 0.9, point, "VSS", "VDDH")
        else:
            holder = strength("sg13_hv_pmos", latch, 0.45, point, "VSS", "VDDH")
        return writer, holder


def grid(start, stop, step):
    count = round((stop - start) / step)
    return tuple(round(start + index * step, 6) for index in range(count + 1))


SWEEPS = [
    Dcvsl("dcvsl_flip", "dcvsl", "fall", "flip", "MN_x and MN_xb width", grid(0.6, 1.9, 0.1), True),
    Keeper("keeper_rise", "keeper", "rise", "rise", "keeper NMOS length at 0.3 um width",
           (0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0), True),
    Keeper("keeper_fall", "keeper", "fall", "fall", "keeper PMOS length at 0.6 um width",
           (0.13, 0.15, 0.175, 0.2, 0.225, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6), True),
    Keeper("keeper_rise_hv", "keeper", "rise", "rise", "hv keeper NMOS width at 0.45 um length",
           grid(0.3, 1.5, 0.1), False, "hv"),
    Keeper("keeper_fall_hv", "keeper", "fall", "fall", "hv keeper PMOS width at 0.45 um length",
           grid(0.5, 12.0, 0.5), False, "hv"),
    Restorer("restorer_set", "restorer", "fall", "set", "MP_rst width at 0.9 um length", grid(0.3, 1.2, 0.1), False),
    Restorer("restorer_reset", "latch", "fall", "reset", "MP_lat width at 0.45 um length",
             grid(0.3, 1.0, 0.1), False),
]


def rule_ratio(sweep, value):
    """The ratio that the rule reports: the lowest of the cold points, with its point."""
    ratios = {}
    for point in COLD_POINTS:
        writer, holder = sweep.model(point, value)
        ratios[point] = writer / holder
    point = min(ratios, key=ratios.get)
    return ratios[point], point


# Simulation runs

class Runner:
    def __init__(self, folder, jobs):
        self.folder = Path(folder)
        self.slots = threading.Semaphore(jobs)
        self.lock = threading.Lock()
        self.count = 0

    def run(self, name, deck, cell=None, wanted=()):
        """Run one deck in its own folder and return its figures. A folder that already holds a
        finished run of the same deck and cell is read again."""
        files = {"cell.spice": cell} if cell is not None else None
        with self.slots:
            try:
                done = ngspice.run(deck, self.folder / name, files=files, reuse=True)
            except ngspice.SpiceError as error:
                raise StudyError(str(error)) from error
        if done.simulated:
            with self.lock:
                self.count += 1

        # The decks print currents as abs(i(source)); take the source's name alone
        values = {re.sub(r"^abs\(i\((\w+)\)\)$", r"\1", key): value for key, value in done.figures.items()}
        missing = [key for key in wanted if key not in values]
        if missing:
            raise StudyError(f"ngspice gave no {', '.join(missing)} in {done.folder}")
        return values


def label(value):
    return f"{value:.4f}"


class Study:
    def __init__(self, runner, samples):
        self.runner = runner
        self.samples = samples

    def flips(self, sweep, point, value, seed=None):
        deck = sweep.deck(point, value, seed)
        cell = sweep.cell(value) if isinstance(sweep, Dcvsl) else None
        wanted = [name for name, _, _ in re.findall(r"meas tran (\w+) find v\((\S+)\) at=(\S+)", deck)]
        where = f"{sweep.key}/{point}/" + (f"seed{seed}/" if seed else "") + label(value)
        values = self.runner.run(where, deck, cell, wanted)
        return sweep.passes(values, point), values

    def currents(self, sweep, point, value):
        where = f"{sweep.key}/{point}/currents/{label(value)}"
        values = self.runner.run(where, sweep.currents_deck(point, value), None, ["vwriter", "vholder"])
        return values["vwriter"], values["vholder"]

    def bisect(self, sweep, point, failing, passing, seed=None):
        """Narrow a failing and a passing value down to the resolution."""
        while abs(passing - failing) > RESOLUTION * max(failing, passing):
            middle = round((failing + passing) / 2, 6)
            if self.flips(sweep, point, middle, seed)[0]:
                passing = middle
            else:
                failing = middle
        return failing, passing

    def sweep_point(self, sweep, point):
        outcomes = []
        for value in sweep.grid:
            passed, values = self.flips(sweep, point, value)
            writer, holder = self.currents(sweep, point, value)
            model_writer, model_holder = sweep.model(point, value)
            outcomes.append({"value": value, "passes": passed, "model": model_writer / model_holder,
                             "ngspice": writer / holder, "writer_a": writer, "holder_a": holder,
                             "model_writer_a": model_writer, "model_holder_a": model_holder,
                             "delays_ns": [values[name] * 1e9 for name in ("delay_rise", "delay_fall")
                                           if name in values]})
        verdicts = [item["passes"] for item in outcomes]
        if not sweep.passes_above:
            verdicts = verdicts[::-1]
        changes = sum(first != second for first, second in zip(verdicts, verdicts[1:]))
        if changes != 1 or verdicts[0] or not verdicts[-1]:
            pattern = " ".join(f"{item['value']:g}:{'pass' if item['passes'] else 'fail'}" for item in outcomes)
            raise StudyError(f"{sweep.key} at {point}: the grid holds no single failure boundary ({pattern})")
        index = next(number for number, item in enumerate(outcomes) if item["passes"] != outcomes[0]["passes"])
        failing, passing = outcomes[index - 1]["value"], outcomes[index]["value"]
        if not sweep.passes_above:
            failing, passing = passing, failing
        failing, passing = self.bisect(sweep, point, failing, passing)
        model_writer, model_holder = sweep.model(point, failing)
        ratio, ratio_point = rule_ratio(sweep, failing)
        say(f"  {sweep.key} at {point}: fails at {failing:.4f} um, passes at {passing:.4f} um, "
            f"model ratio {model_writer / model_holder:.3f}, rule ratio {ratio:.3f} ({ratio_point})")
        return {"grid": outcomes, "failing": failing, "passing": passing,
                "model": model_writer / model_holder, "rule": ratio, "rule_point": ratio_point}

    def sample(self, sweep, point, seed, failing, passing):
        """Bracket one mismatch sample's boundary, starting from the nominal one, and narrow it."""
        step = abs(passing - failing)
        toward_fail = -1 if sweep.passes_above else 1
        for _ in range(40):
            if not self.flips(sweep, point, failing, seed)[0]:
                break
            passing, failing = failing, round(failing + toward_fail * step, 6)
            if failing <= 0:
                raise StudyError(f"{sweep.key} sample {seed} passes down to no size")
        else:
            raise StudyError(f"{sweep.key} sample {seed} never fails")
        for _ in range(40):
            if self.flips(sweep, point, passing, seed)[0]:
                break
            failing, passing = passing, round(passing - toward_fail * step, 6)
        else:
            raise StudyError(f"{sweep.key} sample {seed} never passes")
        failing, _ = self.bisect(sweep, point, failing, passing, seed)
        ratio, _ = rule_ratio(sweep, failing)
        say(f"  {sweep.key} sample {seed}: fails at {failing:.4f} um, rule ratio {ratio:.3f}")
        return failing, ratio

    def mismatch(self, sweep, point, nominal, pool):
        spread = max(abs(nominal["passing"] - nominal["failing"]), 0.05 * nominal["failing"])
        passing = nominal["failing"] + (spread if sweep.passes_above else -spread)
        seeds = range(1, self.samples + 1)
        found = list(pool.map(lambda seed: self.sample(sweep, point, seed, nominal["failing"], round(passing, 6)),
                              seeds))
        ratios = [ratio for _, ratio in found]
        mean, sigma = statistics.mean(ratios), statistics.stdev(ratios)

        # Cover the worst sample too, where it lies past three sigma
        return {"point": point, "seeds": list(seeds), "failing": [value for value, _ in found], "ratios": ratios,
                "mean": mean, "sigma": sigma, "worst": max(ratios), "covered": max(mean + 3 * sigma, max(ratios))}


# Report and margins

def margins_text(results):
    lines = ["# Ratio rule margins, one for each fight type and write direction",
             f"# Written from the ratio margin study by {COMMAND} --write; see the user guide page Ratio margin study.",
             "# margin: the ratio below which the rule fires. boundary: the rule's ratio at the largest nominal",
             "# failing design, found at point. samples: mismatch samples at that point.", ""]
    tables = {}
    for sweep in SWEEPS:
        tables.setdefault(sweep.table(), []).append(dict(results[sweep.key], key=sweep.key))
    for table, entries in tables.items():
        binding = max(entries, key=lambda entry: entry["margin"])
        lines += [f"[{table}]", f"margin = {binding['margin']:.2f}", f"boundary = {binding['boundary']:.3f}",
                  f'point = "{binding["point"]}"', f"samples = {binding['samples']}",
                  f'run = "{COMMAND} --write"']
        if len(entries) > 1:
            others = ", ".join(f"{entry['key']} {entry['margin']:.2f}" for entry in entries)
            lines.insert(-6, f"# The {binding['key']} sweep sets the margin ({others}).")
        lines.append("")
    return "\n".join(lines)


def summary(sweep, result):
    print(f"\n{sweep.key}: {sweep.swept}, {sweep.table()} ({sweep.write} write)")
    print("  point    fails at  passes at  model ratio  rule ratio")
    for point in COLD_POINTS:
        entry = result["points"][point]
        print(f"  {point:8} {entry['failing']:8.4f}  {entry['passing']:9.4f}  {entry['model']:11.3f}  "
              f"{entry['rule']:10.3f}")
    print("  size     point    verdict  model  ngspice  error %")
    for point in COLD_POINTS:
        for item in result["points"][point]["grid"]:
            error = 100 * (item["model"] / item["ngspice"] - 1)
            print(f"  {item['value']:7.3f}  {point:8} {'pass' if item['passes'] else 'fail':7}  "
                  f"{item['model']:6.3f}  {item['ngspice']:7.3f}  {error:7.1f}")
    spread = result["mismatch"]
    print(f"  mismatch at {spread['point']}, {len(spread['ratios'])} samples: failing size "
          f"{min(spread['failing']):.4f} to {max(spread['failing']):.4f} um, rule ratio mean {spread['mean']:.3f}, "
          f"sigma {spread['sigma']:.4f}, worst {spread['worst']:.3f}, "
          f"mean + 3 sigma {spread['mean'] + 3 * spread['sigma']:.3f}")
    print(f"  boundary {result['boundary']:.3f} at {result['point']}, margin {result['margin']:.2f}", flush=True)


def tables(results):
    """The study page's tables in reStructuredText, from a results file."""
    names = {sweep.key: sweep for sweep in SWEEPS}
    label = {"set": "set", "reset": "reset", "flip": "", "rise": "", "fall": ""}
    lines = [".. list-table:: Failure boundaries at each cold point", "   :header-rows: 1", "",
             "   * - Fight", "     - Point", "     - Fails at (um)", "     - Ratio at the point", "     - Rule ratio"]
    for key, result in results.items():
        sweep = names[key]
        title = sweep.table() + (f", {label[sweep.write]}" if label[sweep.write] else "") + \
            (f" ({sweep.swept})" if isinstance(sweep, Keeper) else "")
        for point in COLD_POINTS:
            entry = result["points"][point]
            worst = " (worst)" if point == result["point"] else ""
            lines += [f"   * - {title}", f"     - {point}{worst}", f"     - {entry['failing']:.3f}",
                      f"     - {entry['model']:.3f}", f"     - {entry['rule']:.3f}"]
    lines += ["", ".. list-table:: Mismatch at the worst point, 30 samples each", "   :header-rows: 1", "",
              "   * - Fight", "     - Point", "     - Failing sizes (um)", "     - Mean ratio", "     - Sigma",
              "     - Worst sample", "     - Mean + 3 sigma"]
    for key, result in results.items():
        spread = result["mismatch"]
        lines += [f"   * - {key}", f"     - {spread['point']}",
                  f"     - {min(spread['failing']):.3f} to {max(spread['failing']):.3f}",
                  f"     - {spread['mean']:.3f}", f"     - {spread['sigma']:.3f}", f"     - {spread['worst']:.3f}",
                  f"     - {spread['mean'] + 3 * spread['sigma']:.3f}"]
    for key, result in results.items():
        sweep = names[key]
        lines += ["", f".. csv-table:: {key}, {sweep.swept}",
                  '   :header: "size (um)", ' + ", ".join(f'"{point[:2]} model", "{point[:2]} ngspice", '
                                                        f'"{point[:2]} error %"' for point in COLD_POINTS), ""]
        grids = [result["points"][point]["grid"] for point in COLD_POINTS]
        for items in zip(*grids):
            cells = [f"{items[0]['value']:g}"]
            for item in items:
                error = 100 * (item["model"] / item["ngspice"] - 1)
                cells += [f"{item['model']:.3f}", f"{item['ngspice']:.3f}", f"{error:+.0f}"]
            lines.append("   " + ", ".join(cells))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the ratio rule's margins from ngspice failure boundaries")
    parser.add_argument("--run", default=str(ROOT / "build" / "studies" / "ratio_margin"))
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--only", nargs="*", default=None, help="sweeps to run, by key")
    parser.add_argument("--write", action="store_true", help=f"write {MARGINS.relative_to(ROOT)}")
    parser.add_argument("--tables", action="store_true", help="print the study page's tables from the last run")
    args = parser.parse_args(argv)
    if args.tables:
        found = Path(args.run) / "results.json"
        try:
            print(tables(json.loads(found.read_text())))
        except (OSError, json.JSONDecodeError, KeyError) as error:
            print(f"ratio_margin: cannot read {found}: {error}", file=sys.stderr)
            return 1
        return 0
    if args.samples < 20:
        parser.error("take at least 20 mismatch samples")
    if args.write and args.only:
        parser.error("--write needs every sweep")
    if not EXTRACTED.is_file():
        print(f"ratio_margin: {EXTRACTED.relative_to(ROOT)} is missing; run make first", file=sys.stderr)
        return 1

    runner = Runner(args.run, args.jobs)
    study = Study(runner, args.samples)
    sweeps = [sweep for sweep in SWEEPS if args.only is None or sweep.key in args.only]
    results = {}
    try:
        with ThreadPoolExecutor(max_workers=args.jobs * 2) as pool:
            # Sweep every point and find its boundary
            started = time.monotonic()
            say(f"sweeping {len(sweeps)} fights at {', '.join(COLD_POINTS)}")
            futures = {(sweep.key, point): pool.submit(study.sweep_point, sweep, point)
                       for sweep in sweeps for point in COLD_POINTS}
            for sweep in sweeps:
                points = {point: futures[(sweep.key, point)].result() for point in COLD_POINTS}
                worst = max(COLD_POINTS, key=lambda point: points[point]["rule"])
                results[sweep.key] = {"points": points, "point": worst, "boundary": points[worst]["rule"],
                                      "write": sweep.write}
            say(f"sweeps done in {time.monotonic() - started:.0f} s, {runner.count} runs")

            # Sample mismatch at each worst point
            for sweep in sweeps:
                result = results[sweep.key]
                started = time.monotonic()
                say(f"mismatch for {sweep.key} at {result['point']}, {args.samples} samples")
                result["mismatch"] = study.mismatch(sweep, result["point"], result["points"][result["point"]], pool)
                result["samples"] = args.samples
                result["margin"] = math.ceil(result["mismatch"]["covered"] * 100) / 100
                say(f"mismatch for {sweep.key} done in {time.monotonic() - started:.0f} s, {runner.count} runs")
                if result["margin"] <= result["boundary"]:
                    raise StudyError(f"{sweep.key}: margin {result['margin']} is not above the boundary "
                                     f"{result['boundary']:.3f}")
    except StudyError as error:
        print(f"ratio_margin: {error}", file=sys.stderr)
        return 1

    for sweep in sweeps:
        summary(sweep, results[sweep.key])
    Path(args.run).mkdir(parents=True, exist_ok=True)
    (Path(args.run) / "results.json").write_text(json.dumps(results, indent=1))
    print(f"\n{runner.count} ngspice runs; results in {Path(args.run) / 'results.json'}")
    if args.write:
        MARGINS.write_text(margins_text(results))
        print(f"wrote {MARGINS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Pseudo-NMOS output level study

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from dimrail import ngspice  # noqa: E402
from dimrail.unit_currents import POINTS  # noqa: E402

RUN = ROOT / "build" / "studies" / "vol"
JOBS = 4
CORNERS = ("tt", "ss")
FAMILIES = {"lv": ("sg13_lv_nmos", "sg13_lv_pmos", 0.13), "hv": ("sg13_hv_nmos", "sg13_hv_pmos", 0.45)}
RATIOS = (0.1, 0.2, 0.3, 0.5, 0.75, 1.0)
WIDTH_UM = 1.0
PULL_DOWN_FINGERS = 20
LINEAR_VDS = 0.05
STEP = 0.01
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class VolError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    corner: str
    supply: float
    vt: float
    kprime: float
    vdsat: float
    lam: float
    worst: float = 0.0
    worst_at: float = 0.0

    def current(self, vgs, vds, squares):
        """Drain current of the unified model, all voltages as magnitudes."""
        vgt = vgs - self.vt
        if vgt <= 0:
            return 0.0
        vmin = min(vgt, vds, self.vdsat)
        return self.kprime * squares * (vgt * vmin - vmin * vmin / 2) * (1 + self.lam * vds)


def family_of(model):
    return "hv" if "_hv_" in model else "lv"


def length_of(model):
    return FAMILIES[family_of(model)][2]


def supply_of(family, corner):
    _, _, vdd, vddh = POINTS[corner]
    return vddh if family == "hv" else vdd


def corner_lines(title, family, corner):
    process, temp, _, _ = POINTS[corner]
    return [f"* {title}", *ngspice.model_lines(process, (family,)), f".temp {temp}"]


# Build the decks

def extraction_deck(model, corner):
    family = family_of(model)
    supply = supply_of(family, corner)
    sign = -1 if model.endswith("pmos") else 1
    instance = f"{model} w={WIDTH_UM}u l={length_of(model)}u"

    # Give a PMOS negative gate and drain levels, because its source and body sit at 0 V
    return "\n".join(corner_lines(f"{model} unit device at {corner}", family, corner) + [
        "vgl gl 0 0",
        f"vdl dl 0 {sign * LINEAR_VDS:g}",
        f"xlinear dl gl 0 0 {instance}",
        f"vgs gs 0 {sign * supply:g}",
        "vds ds 0 0",
        f"xoutput ds gs 0 0 {instance}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgl 0 {sign * supply:g} {sign * STEP:g}",
        "wrdata transfer.txt i(vdl)",
        f"dc vds 0 {sign * supply:g} {sign * STEP:g}",
        "wrdata output.txt i(vds)",
        ".endc", ".end", ""])


def inverter_deck(family, corner, ratio):
    nmos, pmos, length = FAMILIES[family]
    supply = supply_of(family, corner)
    return "\n".join(corner_lines(f"pseudo-NMOS inverter, {family} at {corner}, load ratio {ratio:g}",
                                  family, corner) + [
        f"vdd vdd 0 {supply:g}",
        f"xpull out vdd 0 0 {nmos} w={WIDTH_UM}u l={length}u m={PULL_DOWN_FINGERS}",
        f"xload out 0 vdd vdd {pmos} w={WIDTH_UM}u l={length}u m={load_fingers(ratio)}",
        ".control", "op", "print v(out)", ".endc", ".end", ""])


def load_fingers(ratio):
    fingers = ratio * PULL_DOWN_FINGERS
    if abs(fingers - round(fingers)) > 1e-9 or round(fingers) < 1:
        raise VolError(f"load ratio {ratio:g} is not a whole number of 1 um fingers against {PULL_DOWN_FINGERS}")
    return round(fingers)


# Run and read back

def simulate(run_dir, deck):
    try:
        done = ngspice.run(deck, run_dir)
    except ngspice.SpiceError as error:
        raise VolError(str(error)) from error
    return done.folder, done.text


def read_columns(text, names, where):
    """Rows of numbers under a wrdata header of exactly the given vector names."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split() != names:
        raise VolError(f"{where}: header is not {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names) or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise VolError(f"{where}: line {number} is not {len(names)} numbers: {line.strip()!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise VolError(f"{where}: no rows")
    return numpy.array(rows)


def read_sweep(path, vector, stop):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise VolError(f"missing sweep {path}: {error}") from error
    table = read_columns(text, ["v-sweep", vector], path)
    sweep, current = numpy.abs(table[:, 0]), numpy.abs(table[:, 1])
    expected = numpy.arange(round(stop / STEP) + 1) * STEP
    if len(sweep) != len(expected) or numpy.max(numpy.abs(sweep - expected)) > 1e-6:
        raise VolError(f"{path}: sweep does not run from 0 to {stop:g} V in {STEP:g} V steps")
    return sweep, current


def read_level(text, where):
    found = re.findall(rf"(?m)^v\(out\)\s*=\s*({NUMBER})\s*$", text)
    if len(found) != 1:
        raise VolError(f"{where}: ngspice printed {len(found)} values of v(out)")
    return float(found[0])


# Extract the parameters

def threshold(vgs, current):
    """Linear extrapolation of the transfer curve at its steepest point, less half the drain level."""
    slope = numpy.gradient(current, vgs)
    steepest = int(numpy.argmax(slope))
    if steepest in (0, len(vgs) - 1) or slope[steepest] <= 0:
        raise VolError("the transfer curve has no interior point of highest gm")
    return vgs[steepest] - current[steepest] / slope[steepest] - LINEAR_VDS / 2


def fit_output(vds, current, vgt, squares):
    """k' from the point at LINEAR_VDS, and lambda and V_DSAT from a straight line through the upper
    half of the curve, whose intercept at 0 V is the saturation current without channel shortening."""
    linear = int(numpy.argmin(numpy.abs(vds - LINEAR_VDS)))
    kprime = current[linear] / (squares * (vgt * vds[linear] - vds[linear] ** 2 / 2))

    upper = vds >= vds[-1] / 2
    slope, intercept = numpy.polyfit(vds[upper], current[upper], 1)
    if kprime <= 0 or intercept <= 0:
        raise VolError("the output curve gives no positive k' or saturation current")
    lam = slope / intercept

    # Solve k' W/L (V_GT V_DSAT - V_DSAT^2 / 2) = intercept for the root below V_GT
    reach = vgt * vgt - 2 * intercept / (kprime * squares)
    if reach <= 0:
        raise VolError("the saturation current exceeds the long-channel current at this k'")
    vdsat = vgt - reach ** 0.5
    if vdsat >= vds[-1] / 2:
        raise VolError(f"V_DSAT {vdsat:.3f} V lies inside the upper half that was fitted as saturated")
    return float(kprime), float(vdsat), float(lam)


def worst_error(device, vds, current, squares):
    """Largest relative error of the unified model along the output curve, and where it is."""
    errors = [(device.current(device.supply, volts, squares) / amps - 1, volts)
              for volts, amps in zip(vds, current) if volts > 0]
    error, volts = max(errors, key=lambda pair: abs(pair[0]))
    return float(error), float(volts)


def extract(model, corner, run_root):
    run_dir, _ = simulate(Path(run_root) / f"{model}_{corner}", extraction_deck(model, corner))
    supply = supply_of(family_of(model), corner)
    vgs, transfer = read_sweep(run_dir / "transfer.txt", "i(vdl)", supply)
    vds, output = read_sweep(run_dir / "output.txt", "i(vds)", supply)
    vt = threshold(vgs, transfer)
    if not 0 < vt < supply:
        raise VolError(f"{model} at {corner}: threshold {vt:.3f} V lies outside the supply")
    squares = WIDTH_UM / length_of(model)
    kprime, vdsat, lam = fit_output(vds, output, supply - vt, squares)
    device = Device(model, corner, supply, float(vt), kprime, vdsat, lam)
    worst, worst_at = worst_error(device, vds, output, squares)
    return replace(device, worst=worst, worst_at=worst_at)


# Predict the output low level

def formula(pull, load, ratio):
    """V_OL = (k_p / k_n) |V_DSATp|, with k = k' W/L."""
    return ratio * load.kprime / pull.kprime * load.vdsat


def neglected(pull, load):
    """The factor that the short form drops as V_OL goes to 0. It holds the V_DSATp^2 / 2 term, the
    difference of the two thresholds and the load's channel-length modulation."""
    return (load.supply - load.vt - load.vdsat / 2) / (pull.supply - pull.vt) * (1 + load.lam * load.supply)


def long_channel(pull, load, ratio):
    """The PMOS saturated at its own V_GT, the NMOS linear with the quadratic term kept."""
    vgtn, vgtp = pull.supply - pull.vt, load.supply - load.vt
    drive = ratio * load.kprime / pull.kprime * vgtp * vgtp / 2
    if drive >= vgtn * vgtn / 2:
        raise VolError("the long-channel load current exceeds the pull-down's whole linear range")
    return vgtn - (vgtn * vgtn - 2 * drive) ** 0.5


def unified(pull, load, ratio):
    """The output level where both unified-model currents are equal, found by bisection."""
    squares = WIDTH_UM / length_of(pull.model) * PULL_DOWN_FINGERS
    supply = pull.supply
    low, high = 0.0, supply
    for _ in range(60):
        middle = (low + high) / 2
        sink = pull.current(supply, middle, squares)
        source = load.current(supply, supply - middle, squares * ratio)
        if sink < source:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def inverter(job):
    family, corner, ratio, run_root = job
    where = f"{family} at {corner}, ratio {ratio:g}"
    run_dir, stdout = simulate(Path(run_root) / f"inverter_{family}_{corner}_{ratio:g}",
                               inverter_deck(family, corner, ratio))
    level = read_level(stdout, f"{where} ({run_dir})")
    if not 0 < level < supply_of(family, corner):
        raise VolError(f"{where}: v(out) {level:g} V lies outside the supply")
    return level


# Run the study

def extract_all(run_root, models, corners, jobs):
    pairs = [(model, corner) for corner in corners for model in models]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        devices = {}
        for device in pool.map(lambda pair: extract(*pair, run_root), pairs):
            devices[(device.model, device.corner)] = device
            print(f"extracted {device.model} at {device.corner}: V_T {device.vt:.3f} V, "
                  f"k' {device.kprime * 1e6:.1f} uA/V2, V_DSAT {device.vdsat:.3f} V", flush=True)
    return devices


def compare(devices, run_root, families, corners, ratios, jobs):
    points = [(family, corner, ratio, run_root) for family in families for corner in corners for ratio in ratios]
    rows = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for (family, corner, ratio, _), level in zip(points, pool.map(inverter, points)):
            nmos, pmos, _ = FAMILIES[family]
            pull, load = devices[(nmos, corner)], devices[(pmos, corner)]
            short = formula(pull, load, ratio)
            row = {"family": family, "corner": corner, "ratio": ratio, "formula": short,
                   "corrected": neglected(pull, load) * short, "long": long_channel(pull, load, ratio),
                   "unified": unified(pull, load, ratio), "ngspice": level}
            rows.append(row)
            print(f"simulated {family} at {corner}, ratio {ratio:g}: V_OL {level * 1e3:.1f} mV", flush=True)
    return rows


def report(devices, rows):
    print("\nExtracted parameters, W = 1 um")
    print(f"{'device':14} {'corner':6} {'supply':>6} {'V_T':>6} {'k_uA/V2':>8} {'V_DSAT':>7} {'lambda':>7} "
          f"{'worst_%':>8} {'at_V':>5}")
    for device in devices.values():
        print(f"{device.model:14} {device.corner:6} {device.supply:6.2f} {device.vt:6.3f} "
              f"{device.kprime * 1e6:8.1f} {device.vdsat:7.3f} {device.lam:7.3f} {100 * device.worst:+8.1f} "
              f"{device.worst_at:5.2f}")

    print("\nFactor that the short form drops")
    for family, (nmos, pmos, _) in FAMILIES.items():
        for corner in CORNERS:
            if (nmos, corner) in devices and (pmos, corner) in devices:
                print(f"{family:6} {corner:6} {neglected(devices[(nmos, corner)], devices[(pmos, corner)]):.3f}")

    print("\nV_OL in mV, formula (k_p/k_n)|V_DSATp| against ngspice")
    print(f"{'family':6} {'corner':6} {'ratio':>5} {'formula':>8} {'F_x_form':>8} {'long':>8} {'unified':>8} "
          f"{'ngspice':>8} {'error_mV':>9} {'error_%':>8}")
    for row in rows:
        error = row["formula"] - row["ngspice"]
        print(f"{row['family']:6} {row['corner']:6} {row['ratio']:5.2f} {row['formula'] * 1e3:8.1f} "
              f"{row['corrected'] * 1e3:8.1f} {row['long'] * 1e3:8.1f} {row['unified'] * 1e3:8.1f} "
              f"{row['ngspice'] * 1e3:8.1f} {error * 1e3:+9.1f} {100 * error / row['ngspice']:+8.1f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the pseudo-NMOS V_OL formula with ngspice")
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"take 1 to {JOBS} jobs")

    # Extract devices, then simulate inverters
    models = [model for nmos, pmos, _ in FAMILIES.values() for model in (nmos, pmos)]
    try:
        devices = extract_all(args.run, models, CORNERS, args.jobs)
        rows = compare(devices, args.run, FAMILIES, CORNERS, RATIOS, args.jobs)
    except VolError as error:
        print(f"vol: {error}", file=sys.stderr)
        return 1
    report(devices, rows)
    print(f"\n{len(devices) + len(rows)} ngspice runs in {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

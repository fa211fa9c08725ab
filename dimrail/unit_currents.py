# Unit device currents

import argparse
import csv
import io
import itertools
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "dimrail" / "data" / "unit_currents.csv"
COMMAND = "python -m dimrail.unit_currents"

# List each point as process, temperature, VDD and VDDH
POINTS = {
    "tt": ("tt", 25, 1.2, 3.3),
    "ss": ("ss", 125, 1.08, 3.0),
    "ss_cold": ("ss", -40, 1.08, 3.6),
    "sf_cold": ("sf", -40, 1.08, 3.6),
    "fs_cold": ("fs", -40, 1.08, 3.6),
}
# Give each length class its own current per square, because a long lv device is far stronger
# than W/L times its current at the least L
LV_LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0)
HV_LENGTHS_UM = (0.45, 0.6, 0.9, 1.3, 1.8, 2.5, 3.6, 5.0)
LENGTHS_UM = {"sg13_lv_nmos": LV_LENGTHS_UM, "sg13_lv_pmos": LV_LENGTHS_UM,
              "sg13_hv_nmos": HV_LENGTHS_UM, "sg13_hv_pmos": HV_LENGTHS_UM}
WIDTH_UM = 1.0

# Bias each class as in a fight, with the gate at the first supply and the drain at half of the
# second. An NMOS source sits at 0 V and a PMOS source at the full level of the drain supply.
BIASES = {
    "sg13_lv_nmos": [("VDD", "VDD"), ("VDD", "VDDH")],
    "sg13_lv_pmos": [("VSS", "VDD")],
    "sg13_hv_nmos": [("VDD", "VDD"), ("VDD", "VDDH"), ("VDDH", "VDDH")],
    "sg13_hv_pmos": [("VSS", "VDD"), ("VSS", "VDDH"), ("VDD", "VDDH")],
}
HEADER = ["device", "point", "gate", "drain", "length_um", "amps_per_square"]


class UnitError(Exception):
    pass


def levels(point):
    _, _, vdd, vddh = POINTS[point]
    return {"VSS": 0.0, "VDD": vdd, "VDDH": vddh}


def deck(device, point, gate, drain, length):
    process, temp, _, _ = POINTS[point]
    volts = levels(point)
    supply = volts[drain]
    if device.endswith("nmos"):
        source, bulk, gate_volts = 0.0, 0.0, volts[gate]
    else:
        source, bulk, gate_volts = supply, supply, volts[gate]
    oxide = "hv" if "_hv_" in device else "lv"
    return "\n".join([
        f"* {device} at {point}, L = {length} um",
        *ngspice.model_lines(process, (oxide,)),
        f".temp {temp}",
        f"vd d 0 {supply / 2:g}",
        f"vg g 0 {gate_volts:g}",
        f"vs s 0 {source:g}",
        f"vb b 0 {bulk:g}",
        f"xm d g s b {device} w={WIDTH_UM}u l={length}u",
        ".control", "op", "print i(vd)", "quit", ".endc", ".end", ""])


def run(job):
    device, point, gate, drain, length, run_dir = job
    try:
        current = ngspice.run(deck(device, point, gate, drain, length), run_dir,
                              wanted=("i(vd)",)).figures["i(vd)"]
    except ngspice.SpiceError as error:
        raise UnitError(f"no drain current for {device} at {point}, L = {length} um: {error}") from error
    squares = WIDTH_UM / length
    return device, point, gate, drain, length, abs(current) / squares


def measure(run_root, workers):
    jobs = []
    for device, point in itertools.product(LENGTHS_UM, POINTS):
        for (gate, drain), length in itertools.product(BIASES[device], LENGTHS_UM[device]):
            jobs.append((device, point, gate, drain, length,
                         Path(run_root) / f"{device}_{point}_{gate}_{drain}_l{length}"))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run, jobs))


def render(rows):
    text = io.StringIO()
    text.write(f"# Drain current per square of each kit MOS class at the bias of a fight, written by {COMMAND}\n")
    text.write(f"# (dimrail/unit_currents.py): W = {WIDTH_UM} um at each length class, the gate at the named supply,\n")
    text.write("# the drain at half of the other named supply, the source and body at its rail\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(HEADER)
    for device, point, gate, drain, length, amps in rows:
        writer.writerow([device, point, gate, drain, f"{length:g}", f"{amps:.5e}"])
    return text.getvalue()


def read_table(path=TABLE):
    """Unit currents keyed by (device, point, gate, drain), each a tuple of (length, amps) by length."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise UnitError(f"cannot read unit currents {path}: {error}") from error
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != HEADER:
        raise UnitError(f"{path}: header is {header}, expected {HEADER}")
    table = {}
    for number, row in enumerate(reader, 2):
        if len(row) != len(HEADER):
            raise UnitError(f"{path}: row {number} has {len(row)} fields")
        try:
            length, amps = float(row[4]), float(row[5])
        except ValueError as error:
            raise UnitError(f"{path}: row {number} length {row[4]!r} or current {row[5]!r} "
                            f"is not a number") from error
        if length <= 0 or amps <= 0:
            raise UnitError(f"{path}: row {number} length {length} or current {amps} is not positive")
        entries = table.setdefault(tuple(row[:4]), {})
        if length in entries:
            raise UnitError(f"{path}: row {number} repeats L = {length:g} um for {', '.join(row[:4])}")
        entries[length] = amps
    if not table:
        raise UnitError(f"{path}: no rows")
    return {key: tuple(sorted(entries.items())) for key, entries in table.items()}


def per_square(table, device, point, gate, drain, length):
    """Current per square of a device of the given length, between the two nearest length classes.

    Both current and length are taken on log scales, where the current per square bends gently.
    A length outside the measured classes has no value."""
    key = (device, point, gate, drain)
    if key not in table:
        raise UnitError(f"no unit current for {device} at {point} with the gate at {gate} "
                        f"and the drain at half of {drain}")
    classes = table[key]
    shortest, longest = classes[0][0], classes[-1][0]
    if not shortest * (1 - 1e-9) <= length <= longest * (1 + 1e-9):
        raise UnitError(f"L = {length:g} um of {device} lies outside its length classes "
                        f"({shortest:g} to {longest:g} um)")
    if len(classes) == 1:
        return classes[0][1]
    for (short, low), (long, high) in zip(classes, classes[1:]):
        if length <= long * (1 + 1e-9):
            break
    where = (math.log(length) - math.log(short)) / (math.log(long) - math.log(short))
    where = min(max(where, 0.0), 1.0)
    return math.exp(math.log(low) + where * (math.log(high) - math.log(low)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure unit device currents at the bias of each fight")
    parser.add_argument("--out", default=str(TABLE))
    parser.add_argument("--run", default="build/unit_currents")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        rows = measure(args.run, args.jobs)
    except UnitError as error:
        print(f"unit_currents: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(render(rows))
    print(f"wrote {args.out} with {len(rows)} rows", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Deck pieces and the extracted cell

import functools
from pathlib import Path

from dimrail import ngspice
from dimrail.netlist import NetlistError, read_netlist
from dimrail.unit_currents import POINTS

from . import OPTIONS, StudyError

ROOT = Path(__file__).resolve().parents[3]
CELL = "di_lsup_x1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
PULL_DOWN_UM = 1.9
UNITS = {"w": "u", "ad": "p", "as": "p", "pd": "u", "ps": "u"}


def header(title, point, seed, oxides):
    process, temp, vdd, vddh = POINTS[point]
    lines = [f"* {title}", *ngspice.model_lines(process, oxides, mismatch=bool(seed))]
    lines += [f".option {OPTIONS}" + (f" seed={seed}" if seed else ""), f".temp {temp}",
              f".param vdd={vdd} vddh={vddh}", "vdd vdd 0 {vdd}", "vddh vddh 0 {vddh}", "vss vss 0 0"]
    return lines


def transient(stop_ns, checks):
    lines = [".control", f"tran 5p {stop_ns}n"]
    lines += [f"meas tran {name} find v({node}) at={time}n" for name, node, time in checks]
    return lines + [".endc", ".end", ""]


def operating_point(names):
    return [".control", "op", *(f"print abs(i({name}))" for name in names), ".endc", ".end", ""]


@functools.cache
def extracted_devices():
    try:
        return tuple(read_netlist(EXTRACTED, CELL).transistors)
    except NetlistError as error:
        raise StudyError(str(error)) from error


def find_device(model, gate, node):
    """The one device of model gated by gate with a diffusion on node."""
    found = [device for device in extracted_devices()
             if device.model == model and device.gate.lower() == gate.lower()
             and node.lower() in (net.lower() for net in device.diffusion())]
    if len(found) != 1:
        raise StudyError(f"{len(found)} devices of {model} gated by {gate} touch {node}")
    return found[0]


def line_of(lines, device):
    """The index of a device's line, which the reader names without its X."""
    found = [index for index, line in enumerate(lines)
             if line.split()[:1] and line.split()[0].lower() == f"x{device.name}".lower()]
    if len(found) != 1:
        raise StudyError(f"{EXTRACTED} holds {len(found)} lines of device X{device.name}")
    return found[0]


def in_unit(value, unit):
    try:
        return float(value[:-1]) if value.endswith(unit) else None
    except ValueError:
        return None


def resized(line, old, width):
    """A device line at another width, with its diffusion areas and perimeters."""
    words = line.split()
    seen = set()
    for index, word in enumerate(words):
        key, _, value = word.partition("=")
        if key not in UNITS:
            continue
        unit = UNITS[key]
        number = in_unit(value, unit)
        if number is None:
            raise StudyError(f"{EXTRACTED}: cannot read {word} of {words[0]} in {unit}")

        # Scale the junctions with the device, the areas by the width and the perimeters by both edges
        if key == "w":
            number = width
        elif unit == "p":
            number = number * width / old
        else:
            number = number + 2 * (width - old)
        words[index] = f"{key}={number:.6g}{unit}"
        seen.add(key)
    if seen != set(UNITS):
        raise StudyError(f"{EXTRACTED}: {words[0]} gives no {', '.join(sorted(set(UNITS) - seen))}")
    return " ".join(words)


def extracted_cell(width):
    """The extracted di_lsup_x1 with both pull-downs at the given width."""
    pull_downs = [device for device in extracted_devices()
                  if device.model == "sg13_hv_nmos" and device.w == PULL_DOWN_UM]
    if len(pull_downs) != 2:
        raise StudyError(f"{EXTRACTED} holds {len(pull_downs)} hv NMOS of {PULL_DOWN_UM} um, not the two pull-downs")
    lines = EXTRACTED.read_text().split("\n")
    for device in pull_downs:
        index = line_of(lines, device)
        lines[index] = resized(lines[index], device.w, width)
    return "\n".join(lines)


def flat_cell(text):
    """The cell's devices at the top level, where its pins are the deck's nets."""
    kept = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() not in (".subckt", ".ends"):
            kept.append(line)
    return "\n".join(kept)


def extracted_size(model, gate, node):
    device = find_device(model, gate, node)
    return device.w, device.l


def sense(lines, model, gate, node, name):
    """Move the terminal on node of one device onto a sense source."""
    device = find_device(model, gate, node)
    index = line_of(lines, device)
    words = lines[index].split()
    side = 1 if device.drain.lower() == node.lower() else 3
    words[side] = f"{node}_{name}"
    lines[index] = " ".join(words)
    lines.append(f"v{name} {node} {node}_{name} 0")

# Ratio model against ngspice

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dimrail.netlist import read_netlist  # noqa: E402
from dimrail import ngspice  # noqa: E402
from dimrail.unit_currents import POINTS, TABLE, per_square, read_table  # noqa: E402

SCHEMATIC = ROOT / "cells" / "di_lsup_x1" / "di_lsup_x1.cdl"

# A factor of 2 in either current or in the ratio must fail, and the model's own error at
# this point (about 10 % on the ratio) must pass.
TOLERANCE = 1.3


def kit_run(folder, deck):
    return ngspice.run(deck, folder).text


def flip_devices():
    """The pull-down on X gated by A, and the PMOS on X gated by XB."""
    circuit = read_netlist(SCHEMATIC, "di_lsup_x1")

    def find(kind, gate):
        found = [device for device in circuit.transistors
                 if device.kind == kind and device.gate == gate and "X" in device.diffusion()]
        assert len(found) == 1, f"{len(found)} devices of kind {kind} gated by {gate} on X"
        return found[0]

    return find("n", "A"), find("p", "XB")


def test_flip_ratio_at_ss_cold(tmp_path):
    point = "ss_cold"
    process, temp, vdd, vddh = POINTS[point]
    writer, holder = flip_devices()
    print(f"writer {writer.name} {writer.model} {writer.w}/{writer.l} um, "
          f"holder {holder.name} {holder.model} {holder.w}/{holder.l} um at {point}")

    # Take the model's strengths from the committed table
    table = read_table()
    writer_model = writer.w / writer.l * per_square(table, writer.model, point, "VDD", "VDDH", writer.l)
    holder_model = holder.w / holder.l * per_square(table, holder.model, point, "VSS", "VDDH", holder.l)

    # Bias both devices as at the start of the flip, X at half VDDH
    deck = "\n".join([
        f"* di_lsup_x1 flip currents at {point}",
        *ngspice.model_lines(process, ("hv",)),
        f".temp {temp}",
        f"vx x 0 {vddh / 2:g}",
        f"vgate a 0 {vdd:g}",
        f"vrail vddh 0 {vddh:g}",
        "vwriter x xw 0",
        "vholder xh x 0",
        f"xwriter xw a 0 0 {writer.model} w={writer.w}u l={writer.l}u",
        f"xholder xh 0 vddh vddh {holder.model} w={holder.w}u l={holder.l}u",
        ".control", "op", "print i(vwriter) i(vholder)", ".endc", ".end", ""])
    output = kit_run(tmp_path, deck)
    currents = dict(re.findall(r"(?m)^i\((\w+)\)\s*=\s*([-+0-9.eE]+)", output))
    writer_spice, holder_spice = float(currents["vwriter"]), float(currents["vholder"])

    model_ratio, spice_ratio = writer_model / holder_model, writer_spice / holder_spice
    print(f"writer: model {writer_model * 1e6:.2f} uA, ngspice {writer_spice * 1e6:.2f} uA")
    print(f"holder: model {holder_model * 1e6:.2f} uA, ngspice {holder_spice * 1e6:.2f} uA")
    print(f"ratio: model {model_ratio:.3f}, ngspice {spice_ratio:.3f}, "
          f"error {100 * (model_ratio / spice_ratio - 1):+.1f} %")
    assert writer_spice > 0 and holder_spice > 0
    for model, spice in ((writer_model, writer_spice), (holder_model, holder_spice), (model_ratio, spice_ratio)):
        assert 1 / TOLERANCE < model / spice < TOLERANCE


def test_unit_currents_are_current(tmp_path):
    fresh = tmp_path / "unit_currents.csv"
    print(f"measuring the unit currents afresh into {fresh}")
    result = subprocess.run([sys.executable, "-m", "dimrail.unit_currents", "--out", str(fresh),
                             "--run", str(tmp_path / "runs"), "--jobs", "6"],
                            cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    committed, measured = TABLE.read_text().splitlines(), fresh.read_text().splitlines()
    changed = [f"{old} -> {new}" for old, new in zip(committed, measured) if old != new]
    print(f"{len(measured)} lines, {len(changed)} changed")
    assert len(committed) == len(measured), "the table has another number of rows"
    assert not changed, "\n".join(changed[:10])


# Keepers of every length class against ngspice

KEEPERS = [("sg13_lv_nmos", 0.3, 0.5, "fs_cold"), ("sg13_lv_nmos", 0.3, 1.5, "fs_cold"),
           ("sg13_lv_nmos", 0.3, 3.0, "fs_cold"), ("sg13_lv_pmos", 0.6, 0.37, "ss_cold"),
           ("sg13_hv_nmos", 0.3, 0.45, "fs_cold"), ("sg13_hv_pmos", 0.3, 0.45, "ss_cold")]

# A keeper's strength must follow ngspice within this factor at every length, where W/L times
# the current at the least length was 4.5 times too strong at 3 um
KEEPER_TOLERANCE = 1.15


@pytest.mark.parametrize("model, width, length, point", KEEPERS)
def test_keeper_strength_follows_ngspice(tmp_path, model, width, length, point):
    process, temp, vdd, _ = POINTS[point]
    oxide = "hv" if "_hv_" in model else "lv"
    nmos = model.endswith("nmos")

    # Bias the keeper as in a write, its drain at half VDD and its gate on
    table = read_table()
    gate = "VDD" if nmos else "VSS"
    expected = width / length * per_square(table, model, point, gate, "VDD", length)
    source = 0 if nmos else vdd
    deck = "\n".join([
        f"* {model} keeper {width}/{length} um at {point}",
        *ngspice.model_lines(process, (oxide,)),
        f".temp {temp}",
        f"vd d 0 {vdd / 2:g}",
        f"vg g 0 {vdd if nmos else 0:g}",
        f"vs s 0 {source:g}",
        f"xkeep d g s s {model} w={width}u l={length}u",
        ".control", "op", "print i(vd)", ".endc", ".end", ""])
    output = kit_run(tmp_path, deck)
    measured = abs(float(re.search(r"(?m)^i\(vd\)\s*=\s*([-+0-9.eE]+)", output)[1]))
    print(f"{model} {width}/{length} um at {point}: model {expected * 1e6:.3f} uA, "
          f"ngspice {measured * 1e6:.3f} uA, error {100 * (expected / measured - 1):+.1f} %")
    assert 1 / KEEPER_TOLERANCE < expected / measured < KEEPER_TOLERANCE

# Datasheet figures

import argparse
import os
import sys
from pathlib import Path

from .liberty_reader import LibertyError, lookup, read_liberty

KIT_LIBS = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
SLEW_NS, LOAD_PF = 0.08, 0.015

# Pick kit cells to compare
COMPARED = {"di_lsup_x1": None, "di_iso_lo_x1": "sg13g2_and2_1", "di_lsdn_x1": None,
            "di_iso_latch_x1": "sg13g2_dlhq_1", "di_lsup_x2": "sg13g2_buf_2", "di_lsdn_x2": None,
            "di_iso_hi_x1": "sg13g2_or2_1"}
LEAKAGE_REFERENCE = "sg13g2_buf_1"


def delays(cell, where, load):
    # Look up each delay arc
    found = []
    for pin in cell.each("pin"):
        for timing in pin.each("timing"):
            if timing.attributes.get("timing_type", "combinational").startswith(("setup", "hold", "min_pulse")):
                continue
            related = timing.attributes["related_pin"]
            rise = lookup(timing.find("cell_rise"), SLEW_NS, load, where)
            fall = lookup(timing.find("cell_fall"), SLEW_NS, load, where)
            found.append((f"{related}->{pin.names[0]}", rise * 1000, fall * 1000))
    return found


def leakage(cell):
    """Return the cell's mean leakage, its worst state's leakage and that state's when."""
    states = [(float(group.attributes["value"]), group.attributes.get("when", "")) for group in cell.each("leakage_power")]
    if not states:
        raise LibertyError(f"cell {cell.names[0]} has no leakage_power state")
    return (float(cell.attributes["cell_leakage_power"]), *max(states))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the datasheet figures from the Liberty files")
    parser.add_argument("--lib", default="views/lib")
    parser.add_argument("--load", type=float, default=LOAD_PF, help="output load in pF")
    args = parser.parse_args(argv)

    # Print the header
    kit_dir = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
    print(f"delays at an input slew of {SLEW_NS} ns into {args.load} pF, leakage in pW from every source")
    print(f"{'corner':<7}{'cell':<16}{'arc':<11}{'rise ps':>9}{'fall ps':>9}{'mean pW':>10}{'worst pW':>10}"
          f"{'area um2':>10}  worst state")

    # Print every compared cell
    try:
        for corner, kit_name in KIT_LIBS.items():
            own = read_liberty(Path(args.lib) / corner / f"dimrail_{corner}.lib")
            kit = read_liberty(kit_dir / kit_name)
            rows = []
            for name, other in COMPARED.items():
                rows.append(own.find("cell", name))
                if other:
                    rows.append(kit.find("cell", other))
            rows.append(kit.find("cell", LEAKAGE_REFERENCE))
            for cell in rows:
                mean, worst, state = leakage(cell)
                area = float(cell.attributes["area"])
                for index, (arc, rise, fall) in enumerate(delays(cell, cell.names[0], args.load)):
                    figures = f"{mean:>10.1f}{worst:>10.1f}{area:>10.3f}  {state}" if index == 0 else ""
                    print(f"{corner:<7}{cell.names[0]:<16}{arc:<11}{rise:>9.1f}{fall:>9.1f}{figures}")
    except LibertyError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

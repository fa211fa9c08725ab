# Dimrail benchmark

import argparse
import sys
import time
import tracemalloc
from pathlib import Path

from .cli import ROOT, KIT_LIBRARY, built_cells, intent_for
from .netlist import NetlistError, extract, kit_path, read_netlist
from .rules import Checker

KIT_SAMPLE = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor4_1", "sg13g2_mux4_1", "sg13g2_xor2_1",
              "sg13g2_dlhq_1", "sg13g2_dfrbp_1", "sg13g2_sdfbbp_1", "sg13g2_tiehi", "sg13g2_ebufn_2")
BUDGET_SECONDS = 1.0
GOAL_SECONDS = 0.2


def measure(cell, gds, run_root):
    # Extract the cell
    started = time.perf_counter()
    netlist = extract(gds, cell, Path(run_root) / cell)
    extracted = time.perf_counter() - started

    # Time the check
    intent = intent_for(cell)
    started = time.perf_counter()
    findings = Checker(read_netlist(netlist, cell), intent).run()
    checked = time.perf_counter() - started

    # Trace the memory in a second run, because tracing slows Python several times over and
    # would spoil the timing
    tracemalloc.start()
    Checker(read_netlist(netlist, cell), intent).run()
    _, peak = tracemalloc.get_traced_memory()
    tracemalloc.stop()
    return extracted, checked, peak, len(findings)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dimrail.bench",
                                     description="Time Dimrail on the di_ cells and a sample of kit cells")
    parser.add_argument("--run", default="build/dimrail/bench")
    args = parser.parse_args(argv)

    # Gather di_ and kit cells
    kit_gds = kit_path(KIT_LIBRARY / "gds" / "sg13g2_stdcell.gds")
    cells = [(cell, ROOT / "build" / "gds" / f"{cell}.gds") for cell in built_cells()]
    cells += [(cell, kit_gds) for cell in KIT_SAMPLE]

    # Time each cell
    print(f"{'cell':<20}{'extract s':>10}{'check s':>10}{'peak MiB':>10}{'findings':>10}")
    worst = 0.0
    for cell, gds in cells:
        try:
            extracted, checked, peak, count = measure(cell, gds, args.run)
        except NetlistError as error:
            print(f"{cell:<20} error: {error}")
            return 2
        worst = max(worst, checked)
        print(f"{cell:<20}{extracted:>10.2f}{checked:>10.3f}{peak / 2**20:>10.2f}{count:>10}", flush=True)

    # Compare with the budget
    print(f"slowest check {worst:.3f} s against a budget of {BUDGET_SECONDS} s and a goal of {GOAL_SECONDS} s")
    print("peak MiB counts the Python allocations of the check, from reading the netlist to the findings")
    return 0


if __name__ == "__main__":
    sys.exit(main())

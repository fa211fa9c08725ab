# Cell characterisation

import argparse
import itertools
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from dimrail.intent import inputs, modes, read_intent
from .decks import arc_deck, edge_points, enable_deck, header, instance, leakage_deck, pwl
from .model import (BUDGET_CORE_SECONDS, CONSTRAINT_SLEWS_NS, CONSTRAINTS, LOADS_PF, QUICK_SLEW_NS, SLEWS_NS, STEP_PS,
                    CharError, Search, arcs, latch_arcs, latch_of, level, read_corners, run_ngspice, supply_volts)
from .search import search_constraint
from .tables import tabulate


# Measure a stored state

def stored_leakage(intent, corner, netlist, latch, stored, run_dir, data=None):
    """Return the figures of an operating point that holds a written value with the enable low, and
    the supply voltages. With data None the data pin has no source and settles where the pass
    gate's own leakage puts it.
    """
    cell = intent["cell"]
    volts = supply_volts(intent, corner)
    high = level(intent, volts, latch.enable, 1)
    nets = {name: name.lower() for name in intent["pins"]}

    # Write the value
    write = header(cell, corner, netlist, volts) + [
        f"v{latch.enable.lower()} {latch.enable.lower()} 0 {pwl(edge_points((2.0,), 1, high, (QUICK_SLEW_NS,)))}",
        f"v{latch.data.lower()} {latch.data.lower()} 0 {high if stored else 0:g}",
        instance(intent, nets), ".control", f"tran {STEP_PS}p 5n 0 {10 * STEP_PS}p", "wrnodev nodes.txt",
        "quit", ".endc", ".end", ""]
    run_ngspice("\n".join(write), Path(run_dir) / "write")

    # Seed the inner nodes
    nodes = Path(run_dir) / "write" / "nodes.txt"
    try:
        found = re.findall(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)", nodes.read_text(), re.MULTILINE)
    except OSError as error:
        raise CharError(f"{cell} {corner.name}: no node voltages after the write ({error})") from error
    seeds = [f".nodeset v({node})={value}" for node, value in found
             if node.startswith("xdut.") or node == latch.output.lower()]
    if not seeds:
        raise CharError(f"{cell} {corner.name}: the write left no inner node voltage in {nodes}")

    # Hold the value
    sources = [*volts, latch.enable]
    driven = []
    if data is not None:
        sources.append(latch.data)
        driven.append(f"v{latch.data.lower()} {latch.data.lower()} 0 {level(intent, volts, latch.data, data):g}")
    hold = header(cell, corner, netlist, volts) + [
        f"v{latch.enable.lower()} {latch.enable.lower()} 0 0", *driven, instance(intent, nets), *seeds,
        ".control", "op"] + [f"print i(v{name.lower()})" for name in sources] + [
        f"print v({latch.output.lower()})", f"print v({latch.data.lower()})", "quit", ".endc", ".end", ""]
    return run_ngspice("\n".join(hold), Path(run_dir) / "hold"), volts


def floating_states(intent, signals, states):
    """Return the driven input states, followed by states that leave the floating pins of a mode
    without a source.

    Where a mode at the nominal supplies holds some inputs and lets others float, as an
    isolation cell's isolated mode does, the held levels are added once more with the floating
    pins undriven. The driven states stay, because a block may still drive those pins."""
    nominal = {name: float(volts) for name, volts in intent.get("supplies", {}).items()}
    found = list(states)

    # Add each floating mode's states
    for mode in modes(intent):
        if not mode.floating or not mode.held or mode.supplies != nominal:
            continue
        free = [name for name in signals if name not in mode.held and name not in mode.floating]
        for bits in itertools.product((0, 1), repeat=len(free)):
            levels = {**mode.held, **dict(zip(free, bits))}
            state = tuple((name, levels[name]) for name in signals if name in levels)
            if state not in found:
                found.append(state)
    return found


# Run one pool job

def _job(job):
    kind, cell, corner, netlist, run_dir, details = job
    intent = read_intent(cell)
    started = time.perf_counter()
    latch = latch_of(intent)

    # Search a constraint
    if kind == "search":
        values = {"boundary": search_constraint(intent, corner, netlist, latch, details, run_dir)}
        return kind, details, values, None, None, time.perf_counter() - started

    # Hold a stored value
    if kind == "stored":
        held = dict(details)
        values, volts = stored_leakage(intent, corner, netlist, latch, held[latch.output], run_dir,
                                       held.get(latch.data))
        return kind, details, values, volts, None, time.perf_counter() - started

    # Run arc and leakage decks
    if kind == "arc" and details[0].kind == "rising_edge":
        text, volts, window = enable_deck(intent, corner, netlist, *details, latch)
    elif kind == "arc":
        text, volts, window = arc_deck(intent, corner, netlist, *details)
    else:
        (text, volts), window = leakage_deck(intent, corner, netlist, details), None
    values = run_ngspice(text, run_dir)
    return kind, details, values, volts, window, time.perf_counter() - started


def characterize(cell, corner, netlist, run_root, workers):
    # Find the arcs
    intent = read_intent(cell)
    latch = latch_of(intent)
    found = latch_arcs(latch) if latch else arcs(intent)
    if not found:
        raise CharError(f"{cell}: no arc from any input to an output with a function")
    jobs = []
    run_root = Path(run_root) / cell / corner.name
    netlist = str(Path(netlist).resolve())

    # Queue the searches first, because each runs several decks in turn
    if latch:
        searches = [Search(*details) for details in itertools.product(CONSTRAINTS, (1, 0), CONSTRAINT_SLEWS_NS,
                                                                       CONSTRAINT_SLEWS_NS)]
        for index, search in enumerate(searches):
            jobs.append(("search", cell, corner, netlist, run_root / f"search{index:02d}", search))

    # Queue the arc points
    for index, details in enumerate(itertools.product(found, SLEWS_NS, LOADS_PF)):
        jobs.append(("arc", cell, corner, netlist, run_root / f"arc{index:03d}", details))

    # Queue leakage with every input driven. A latch is driven only while it is open, because its
    # closed states are measured below with a value stored.
    signals = inputs(intent)
    states = [tuple(zip(signals, bits)) for bits in itertools.product((0, 1), repeat=len(signals))]
    if latch:
        states = [state for state in states if dict(state)[latch.enable]]
    else:
        states = floating_states(intent, signals, states)
    for index, state in enumerate(states):
        jobs.append(("leak", cell, corner, netlist, run_root / f"leak{index:02d}", state))

    # Queue the stored values
    if latch:
        for stored, data in itertools.product((0, 1), (None, 0, 1)):
            held = ((latch.enable, 0), (latch.output, stored))
            if data is not None:
                held += ((latch.data, data),)
            name = f"stored{stored}" + ("" if data is None else f"_data{data}")
            jobs.append(("stored", cell, corner, netlist, run_root / name, held))

    # Run the jobs and tabulate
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

    # Characterise every corner
    try:
        corners = read_corners()
        for cell in args.cells:
            netlist = Path(args.extracted) / f"{cell}.spice"
            if not netlist.is_file():
                raise CharError(f"no extracted netlist {netlist}; run signoff extract first")
            for corner in corners:
                started = time.perf_counter()
                record = characterize(cell, corner, netlist, args.run, args.jobs)

                # Write the record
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

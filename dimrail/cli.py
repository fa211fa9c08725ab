# Dimrail command line

import argparse
import json
import os
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

from layout.lef_reader import LefError, read_lef
from .intent import IntentError, kit_intent, read_intent
from .netlist import NetlistError, extract, kit_path, load_gds, read_netlist
from .rules import CheckError, Checker

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBRARY = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
CONFIG = ROOT / "signoff" / "dimrail.toml"
HEADER = ("cell", "rule", "mode", "state", "nets", "devices", "figure")
CLEAN, FIRED, FAILED = 0, 1, 2


class Result:
    def __init__(self, cell, findings=(), error=None, seconds=None, note=None, fights=()):
        self.cell = cell
        self.findings = list(findings)
        self.fights = list(fights)
        self.error = error
        self.seconds = seconds or {}
        self.note = note

    def status(self):
        if self.error:
            return FAILED
        return FIRED if self.findings else CLEAN


# Check one cell

def intent_for(cell, intent_path=None):
    if intent_path:
        return read_intent(cell, intent_path)
    own = ROOT / "cells" / cell / "intent.toml"
    if own.is_file():
        return read_intent(cell, own)

    # Default a kit cell's intent
    lef = read_lef(kit_path(KIT_LIBRARY / "lef" / "sg13g2_stdcell.lef"))
    if cell not in lef.macros:
        raise CheckError(f"no intent for {cell}: it has no cells/{cell}/intent.toml and is no kit cell")
    return kit_intent(cell, lef.macros[cell])


def top_cell(gds):
    layout = load_gds(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise NetlistError(f"{gds} has {len(tops)} top cells; name one with --cell")
    return tops[0].name


def check_cell(cell=None, gds=None, netlist=None, intent_path=None, modes=None, run_root="build/dimrail"):
    started = time.perf_counter()
    seconds = {}
    try:
        # Extract unless given a netlist
        if netlist is None:
            cell = cell or top_cell(gds)
            netlist = extract(gds, cell, Path(run_root) / cell)
            seconds["extract"] = time.perf_counter() - started
        elif cell is None:
            raise CheckError("a netlist needs --cell")

        # Read the intent and netlist
        checked = time.perf_counter()
        intent = intent_for(cell, intent_path)
        signals = [name for name, pin in intent["pins"].items() if "use" not in pin]
        circuit = read_netlist(netlist, cell, empty_ok=not signals)
        if not circuit.transistors and not circuit.diodes and not signals:
            return Result(cell, seconds=seconds, note="no devices and no signal pins, nothing to check")

        # Run the rules
        checker = Checker(circuit, intent)
        findings = checker.run(modes)
        seconds["check"] = time.perf_counter() - checked
        error = "; ".join(dict.fromkeys(checker.unjudged)) or None
        return Result(cell, findings, error=error, seconds=seconds, fights=checker.fights)
    except (CheckError, NetlistError, IntentError, LefError) as error:
        return Result(cell or str(gds or netlist), error=str(error), seconds=seconds)


# Report the results

def print_table(results, stream=sys.stdout):
    # Print the findings
    rows = [finding.row() for result in results for finding in result.findings]
    widths = [max([len(title)] + [len(row[index]) for row in rows]) for index, title in enumerate(HEADER)]
    print("  ".join(title.ljust(width) for title, width in zip(HEADER, widths)).rstrip(), file=stream)
    for row in rows:
        print("  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip(), file=stream)

    # List the judged fights
    fights = [(result.cell, fight) for result in results for fight in result.fights]
    if fights:
        print("", file=stream)
        print("fights judged by the ratio rule", file=stream)
        for cell, fight in fights:
            verdict = "passes" if fight.passes() else "FAILS" if fight.judged() else "NOT JUDGED"
            margin = f"{fight.margin:g}" if fight.judged() else "none"
            print(f"  {cell}  {fight.mode}  {fight.change}  {fight.net}  {fight.kind or 'unknown'} {fight.direction}  "
                  f"ratio {fight.ratio:.3f} at {fight.point}  margin {margin}  {verdict}", file=stream)

    # Add notes and errors
    for result in results:
        if result.note:
            print(f"note {result.cell}: {result.note}", file=stream)
        if result.error:
            print(f"error {result.cell}: {result.error}", file=stream)

    # Count the cells by status
    clean = sum(result.status() == CLEAN for result in results)
    fired = sum(result.status() == FIRED for result in results)
    failed = sum(result.status() == FAILED for result in results)
    print(f"{len(results)} cells: {clean} clean, {fired} with findings, {failed} not checked", file=stream)


def write_json(results, path):
    data = {"cells": [{"cell": result.cell, "status": ("clean", "findings", "error")[result.status()],
                       "error": result.error, "note": result.note, "seconds": result.seconds,
                       "findings": [asdict(finding) for finding in result.findings],
                       "fights": [asdict(fight) for fight in result.fights]}
                      for result in results]}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def finish(results, json_path):
    print_table(results)
    if json_path:
        write_json(results, json_path)
    return max((result.status() for result in results), default=FAILED)


# Run the commands

def built_cells():
    cells = []
    for intent in sorted((ROOT / "cells").glob("*/intent.toml")):
        cell = intent.parent.name
        if (ROOT / "build" / "gds" / f"{cell}.gds").is_file():
            cells.append(cell)
    return cells


def library_layouts(config):
    """Return the layout path of each cell that the [library] table of a sign-off configuration
    lists, keyed by cell name. A missing or malformed table is refused with CheckError."""
    try:
        library = tomllib.loads(Path(config).read_bytes().decode("utf-8")).get("library")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read {config}: {error}") from None
    if not isinstance(library, dict):
        raise CheckError(f"{config} has no [library] table")

    # Check the cells and layout
    cells, layout = library.get("cells"), library.get("layout")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise CheckError(f"{config}: [library] cells must list the cells by name")
    if not isinstance(layout, str) or "{cell}" not in layout:
        raise CheckError(f"{config}: [library] layout must be a path that holds {{cell}}")

    # Relative layouts are read from the project, wherever the command runs
    return {cell: ROOT / layout.replace("{cell}", cell) for cell in cells}


def _kit_job(job):
    cell, gds, run_root = job
    return check_cell(cell, gds=gds, run_root=run_root)


def main(argv=None):
    # Declare the commands
    parser = argparse.ArgumentParser(prog="dimrail", description="Circuit-level QA rules for SG13G2 cells")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="check one cell")
    check.add_argument("gds", nargs="?")
    check.add_argument("--cell")
    check.add_argument("--netlist", help="an extracted netlist to read in place of extracting the GDS")
    check.add_argument("--intent")
    check.add_argument("--mode", action="append")
    check.add_argument("--json")
    check.add_argument("--run", default="build/dimrail")
    library = commands.add_parser("lib", help="check every cell that the sign-off configuration lists")
    library.add_argument("--config", default=str(CONFIG), help="the sign-off configuration whose [library] to check")
    library.add_argument("--json", default="build/dimrail/lib.json")
    kit = commands.add_parser("kit", help="check every sg13g2_stdcell cell")
    kit.add_argument("--json", default="build/dimrail/kit.json")
    kit.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    # Check one cell
    if args.command == "check":
        if not args.gds and not args.netlist:
            parser.error("check needs a GDS or --netlist")
        result = check_cell(args.cell, gds=args.gds, netlist=args.netlist, intent_path=args.intent,
                            modes=args.mode, run_root=args.run)
        return finish([result], args.json)

    # Check the library cells
    if args.command == "lib":
        try:
            layouts = library_layouts(args.config)
        except CheckError as error:
            print(f"dimrail: {error}", file=sys.stderr)
            return FAILED

        # Check the built cells
        results, missing = [], []
        for cell, gds in layouts.items():
            if not gds.is_file():
                missing.append(cell)
                results.append(Result(cell, error=f"{gds} does not exist; run make first"))
                continue
            print(f"checking {cell}", flush=True)
            results.append(check_cell(cell, gds=gds))
        status = finish(results, args.json)

        # Name the missing layouts last
        for cell in missing:
            print(f"dimrail: {cell} is listed in {args.config} but has no layout {layouts[cell]}", file=sys.stderr)
        return status

    # Read the kit library
    try:
        lef = read_lef(kit_path(KIT_LIBRARY / "lef" / "sg13g2_stdcell.lef"))
        gds = kit_path(KIT_LIBRARY / "gds" / "sg13g2_stdcell.gds")
    except (NetlistError, LefError) as error:
        print(f"dimrail: {error}", file=sys.stderr)
        return FAILED

    # Check kit cells in parallel
    jobs = [(cell, gds, "build/dimrail/kit") for cell in sorted(lef.macros)]
    print(f"checking {len(jobs)} kit cells with {args.jobs} workers", flush=True)
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(_kit_job, jobs))
    return finish(results, args.json)


if __name__ == "__main__":
    sys.exit(main())

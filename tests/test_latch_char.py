# Isolation latch characterisation tests

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.decks import search_deck  # noqa: E402
from char.model import (  # noqa: E402
    CONSTRAINT_SLEWS_NS, CharError, Corner, Search, latch_arcs, latch_of, run_ngspice)
from char.search import find_boundary, stores  # noqa: E402
from char.liberty import write_library  # noqa: E402
from char.verilog import SLEW_INDEX, write_model  # noqa: E402
from dimrail import ngspice  # noqa: E402
from dimrail.intent import read_intent  # noqa: E402
from dimrail.netlist import read_netlist  # noqa: E402
from test_characterize import models, second_run  # noqa: E402

TT = Corner("tt", "tt", 1.2, 25.0, {"vddh": 3.3})
CELL = "di_iso_latch_x1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
RECORD = ROOT / "build" / "char" / f"{CELL}.tt.json"


def record():
    if not RECORD.is_file():
        pytest.fail(f"no characterisation {RECORD}; run make lib first")
    return json.loads(RECORD.read_text())


# Find the latch and its arcs

def test_latch_of_intent():
    print("reading the latch roles of di_iso_latch_x1 and di_iso_lo_x1")
    latch = latch_of(read_intent(CELL))
    assert (latch.enable, latch.data, latch.output) == ("ISO_N", "A", "Y")
    assert latch_of(read_intent("di_iso_lo_x1")) is None
    found = latch_arcs(latch)
    assert [(arc.pin, arc.side, arc.kind) for arc in found] == [
        ("A", (("ISO_N", 1),), "combinational"), ("ISO_N", (), "rising_edge")]


# Search on a made-up cell

@pytest.mark.parametrize("limit", [-0.2871, 0.0, 0.0423, 1.3])
def test_boundary_just_past_limit(limit):
    print(f"searching for a limit of {limit} ns")
    found = find_boundary(lambda gaps: [gap >= limit for gap in gaps], -2.0, 2.0)
    assert limit <= found <= limit + 0.0005


def test_boundary_needs_failing_low_end():
    print("searching where the low end already works")
    with pytest.raises(CharError, match="no boundary"):
        find_boundary(lambda gaps: [True] * len(gaps), -1.0, 1.0)
    print("searching where the high end still fails")
    with pytest.raises(CharError, match="no boundary"):
        find_boundary(lambda gaps: [False] * len(gaps), -1.0, 1.0)


def test_boundary_above_last_failure():
    # A lone failure above working gaps moves the boundary above it
    print("searching with a failure inside the working range")
    found = find_boundary(lambda gaps: [gap >= 0.1 and not 0.3 <= gap < 0.31 for gap in gaps], -1.0, 1.0,
                          rounds=1, copies=101, resolution=0.05)
    assert found == pytest.approx(0.32)


def test_boundary_with_short_answer():
    print("searching with a result missing")
    with pytest.raises(CharError, match="results for"):
        find_boundary(lambda gaps: [False] + [True] * (len(gaps) - 2), -1.0, 1.0)


def test_boundary_round_limit():
    print("searching with too few rounds for the resolution")
    with pytest.raises(CharError, match="still wider"):
        find_boundary(lambda gaps: [gap >= 0.123 for gap in gaps], -1.0, 1.0, rounds=2)


# Garbled or missing search results

def test_missing_end_level():
    search = Search("setup_falling", 1, 0.02, 0.02)
    values = {"end_0": 1.19, "most_0": 1.2, "least_0": 0.0}
    print("judging a copy whose end level ngspice did not print")
    with pytest.raises(CharError, match="printed no end_1"):
        stores(search, values, 1.2, 1, "probe")
    print("judging a held copy whose excursion ngspice did not print")
    with pytest.raises(CharError, match="printed no most_0"):
        stores(Search("hold_falling", 1, 0.02, 0.02), {"end_0": 0.0}, 1.2, 0, "probe")


def test_garbled_search_output(tmp_path):
    print("running a search deck whose measurement names a missing node")
    intent = read_intent(CELL)
    search = Search("setup_falling", 1, 0.02, 0.02)
    text, supply = search_deck(intent, TT, NETLIST.resolve(), latch_of(intent), search, [0.0, 0.1])
    text = text.replace("v(y_1)", "v(y_9)")
    with pytest.raises(CharError):
        values = run_ngspice(text, tmp_path / "garbled")
        stores(search, values, supply, 1, "probe")


# Re-simulate the stated limits just either side

@pytest.mark.parametrize("kind", ["setup_falling", "hold_falling"])
@pytest.mark.parametrize("edge", [1, 0])
def test_stated_limit_both_ways(tmp_path, kind, edge):
    stated = next(item for item in record()["constraints"] if item["type"] == kind)
    key = "rise_constraint" if edge else "fall_constraint"
    intent = read_intent(CELL)
    latch = latch_of(intent)
    for data_at, enable_at in ((0, 0), (1, 2)):
        limit = stated[key][data_at][enable_at]
        search = Search(kind, edge, CONSTRAINT_SLEWS_NS[data_at], CONSTRAINT_SLEWS_NS[enable_at])
        gaps = [limit - 0.002, limit + 0.002]
        text, supply = search_deck(intent, TT, NETLIST.resolve(), latch, search, gaps)
        values = run_ngspice(text, tmp_path / f"both{data_at}{enable_at}")
        results = [stores(search, values, supply, index, "probe") for index in range(2)]
        print(f"  {kind} {key} at slews {search.data_slew}, {search.enable_slew} ns: {limit * 1e3:.2f} ps, "
              f"2 ps short {results[0]}, 2 ps past {results[1]}")
        assert results == [False, True]


# Compare the stored states' leakage with a deck written apart from the characteriser

def test_stored_leakage_second_run(tmp_path):
    items = {(item["state"]["Y"], item["state"].get("A")): item for item in record()["leakage"]
             if item["state"].get("ISO_N") == 0}
    assert set(items) == {(stored, data) for stored in (0, 1) for data in (None, 0, 1)}
    found = {}
    for stored, data in ((0, None), (1, None), (0, 1), (1, 0)):
        # Set the loop with nodesets on its own nets, and leave A with no source or drive it
        # through the supply's ammeter to the other level
        high, low = ("1.2", "0") if stored else ("0", "1.2")
        if data is None:
            source, watts = "", "1.2 * i(vm_vdd)"
        elif data:
            source, watts = "vm_a supply a 0\n", "1.2 * (i(vm_vdd) + i(vm_a))"
        else:
            source, watts = "va a 0 0\n", "1.2 * i(vm_vdd)"
        deck = (f"* {CELL} stored {stored} with A {data} through an ammeter\n{models('tt')}.include {NETLIST}\n"
                f".temp 25\nvsupply supply 0 1.2\nvm_vdd supply vdd 0\nvss vss 0 0\nviso iso_n 0 0\n{source}"
                f"xcell a iso_n y vdd vss {CELL}\n.nodeset v(xcell.x)={high} v(xcell.xb)={low}\n"
                f".control\nop\nlet watts = {watts}\necho leak_pw = $&watts\n"
                "let out = v(y)\necho out_v = $&out\nquit\n.endc\n.end\n")
        values = second_run(deck, tmp_path / f"stored{stored}_{data}")
        found[stored, data] = values["leak_pw"] * 1e12
        table = items[stored, data]["total_pw"]
        print(f"  stored {stored}, A {data}: table {table:.2f} pW, ammeter deck {found[stored, data]:.2f} pW, "
              f"Y at {values['out_v']:.3f} V")
        assert abs(values["out_v"] - 1.2 * stored) < 0.05
        assert abs(found[stored, data] - table) < 0.03 * table

    # The compared states must differ by more than the tolerance, so that a swapped state shows
    for first, second in (((0, None), (1, None)), ((0, 1), (0, None))):
        assert abs(found[first] - found[second]) > 2 * 0.03 * max(found[first], found[second])


# Sweep the data edge against the closing edge, apart from the characteriser's bisection

def capture_sweep(tmp_path, offsets_ps):
    """Y after ISO_N has closed, for A rising at each offset (ps) from the closing edge's midpoint.

    Every copy sees ISO_N fall at one time and A rise at its own, both with a 0.08 ns slew."""
    ramp = 0.08 / 0.6
    close = 3.0
    lines = [f"* {CELL} capture sweep", models("tt"), f".include {NETLIST}", ".temp 25",
             "vdd vdd 0 1.2", "vss vss 0 0",
             f"viso iso_n 0 pwl(0 0 1n 0 {1 + ramp:.6g}n 1.2 {close - ramp / 2:.6g}n 1.2 {close + ramp / 2:.6g}n 0)"]
    for index, offset in enumerate(offsets_ps):
        middle = close + offset / 1000
        lines += [f"va{index} a{index} 0 pwl(0 0 {middle - ramp / 2:.6g}n 0 {middle + ramp / 2:.6g}n 1.2)",
                  f"x{index} a{index} iso_n y{index} vdd vss {CELL}", f"c{index} y{index} 0 1f"]
    lines += [".control", "tran 1p 6n 0 20p"]
    lines += [f"meas tran y{index}_end find v(y{index}) at=5.9n" for index in range(len(offsets_ps))]
    lines += ["quit", ".endc", ".end", ""]
    values = second_run("\n".join(lines), tmp_path / "sweep")
    return [values[f"y{index}_end"] for index in range(len(offsets_ps))]


def test_capture_point_by_sweep(tmp_path):
    # With a single capture point, A rising before it is stored and after it is not, with no level
    # between, and the hold of that edge is minus its setup
    constraints = {item["type"]: item["rise_constraint"][1][1] * 1000 for item in record()["constraints"]}
    setup, hold = constraints["setup_falling"], constraints["hold_falling"]
    offsets = [round(-setup + step * 0.5, 3) for step in range(-12, 13)]
    print(f"sweeping A's rise from {offsets[0]} ps to {offsets[-1]} ps about the closing edge, "
          f"against setup {setup:.2f} ps and hold {hold:.2f} ps in the Liberty")
    levels = capture_sweep(tmp_path, offsets)
    stored = [level > 0.6 for level in levels]
    for offset, level in zip(offsets, levels):
        print(f"  A at {offset:+8.2f} ps: Y {level:.3f} V")
    assert all(level < 0.12 or level > 1.08 for level in levels)
    assert stored[0] and not stored[-1]
    last = max(index for index, kept in enumerate(stored) if kept)
    assert all(stored[: last + 1]) and not any(stored[last + 1:])
    capture = (offsets[last] + offsets[last + 1]) / 2
    print(f"  capture point {capture:+.2f} ps: setup {-capture:.2f} ps, hold {capture:.2f} ps")
    assert abs(-capture - setup) <= 2.0
    assert abs(capture - hold) <= 2.0


# Compare the keeper study's drawn keeper with the characteriser

def test_keeper_study_matches_the_drawn_cell(tmp_path):
    deck = (ROOT / "benches" / "studies" / "latch_keeper.sp").read_text()
    print(f"running the keeper study with {CELL} written from its CDL")
    schematic = ngspice.subcircuit(read_netlist(ROOT / "cells" / CELL / f"{CELL}.cdl", CELL))
    values = ngspice.run(deck, tmp_path / "keeper", files={f"{CELL}.spice": schematic}).figures
    states = ("a0", "a1", "s0", "s1")
    study = max(values[f"leak_drawn_{state}_pw"] for state in states)
    # The study's stored states leave A without a source, as the characteriser's floating ones do
    table = max(item["total_pw"] for item in record()["leakage"] if item["floating"] or item["state"]["ISO_N"])
    print(f"worst state of the drawn keeper: study {study:.1f} pW on the schematic, characteriser {table:.1f} pW")
    print("  worst of each option: " + ", ".join(
        f"{name} {max(values[f'leak_{name}_{state}_pw'] for state in states):.1f} pW"
        for name in ("drawn", "first", "short", "clocked")))
    assert abs(study - table) < 0.03 * table


# Check the written views

def test_latch_views():
    latch_record = record()
    intent = read_intent(CELL)
    print("writing Liberty and Verilog for di_iso_latch_x1")
    text = write_library("probe", [latch_record], {CELL: intent}, {CELL: 10.0})
    for line in ('latch (IQ, IQN) {', 'enable : "ISO_N";', 'data_in : "A";', 'function : "IQ";',
                 "timing_type : rising_edge;", "timing_type : setup_falling;", "timing_type : hold_falling;",
                 "variable_1 : constrained_pin_transition;", "isolation_cell_enable_pin : true;",
                 "isolation_cell_data_pin : true;", 'when : "!ISO_N&Y&A";', 'when : "!ISO_N&Y&!A";',
                 'when : "!ISO_N&!Y&A";', 'when : "!ISO_N&!Y&!A";', 'when : "A&ISO_N";', 'when : "!A&ISO_N";',
                 '/* A floating, "!ISO_N&Y" : ', '/* A floating, "!ISO_N&!Y" : '):
        assert line in text, line
    model = write_model(intent, latch_record)
    for line in ("always @(A or ISO_N)", "assign Y = IQ;", "(posedge ISO_N => (Y +: A))",
                 "$setuphold(negedge ISO_N, A, ", "`ifdef USE_POWER_PINS"):
        assert line in model, line


def test_setuphold_is_the_stated_entry():
    latch_record = record()
    model = (ROOT / "views" / "verilog" / f"{CELL}.v").read_text()
    at = latch_record["constraint_slews_ns"].index(latch_record["slews_ns"][SLEW_INDEX])
    limits = {item["type"]: max(item[key][at][at] for key in ("rise_constraint", "fall_constraint"))
              for item in latch_record["constraints"]}
    line = f"$setuphold(negedge ISO_N, A, {limits['setup_falling']:.4f}, {limits['hold_falling']:.4f});"
    print(f"matching the committed model's limits with the tt tables: {line}")
    assert line in model, line

# Dimrail rule tests

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dimrail.intent import IntentError, read_intent  # noqa: E402
from dimrail.netlist import NetlistError, model_limits, read_netlist  # noqa: E402
from dimrail.rules import CheckError, Checker  # noqa: E402

CASES = ROOT / "tests" / "cases" / "dimrail"
STATIC, FLOATING, DOMAIN, RATIO, WEAK = "static path", "floating", "domain", "ratio", "weak level"

# Rules that each case must fire, in every mode (None) or in the one mode named
EXPECTED = [
    # One firing and one clean case per rule
    ("inverter", None, set()),
    ("antenna_inverter", None, set()),
    ("well_tap", None, set()),
    ("pseudo_nmos_inverter", None, {STATIC}),
    # The NMOS-only pass device floats X while EN = 0 and hands it a weak 1 while EN = 1
    ("pass_gate_float", None, {FLOATING, WEAK}),
    ("pass_output", None, {FLOATING}),
    ("pass_output_three_state", None, set()),
    ("lv_clamp_vddh", None, {DOMAIN}),
    ("hv_clamp_vddh", None, set()),
    ("hv_drives_lv", None, {DOMAIN}),
    ("shared_well", None, {DOMAIN}),
    ("joined_supplies", None, {DOMAIN}),

    # A net whose every channel leads to supplies at one voltage is held there, at 0 V apart
    # but not at 0.1 V apart
    ("dead_node", "core_off", set()),
    ("dead_node", "core_0v1", {STATIC, FLOATING}),
    ("separate_wells", None, set()),

    # Just inside and just past each limit
    ("second_supply_1v20", None, set()),
    ("second_supply_1v25", None, {DOMAIN}),
    ("body_equal", None, set()),
    ("body_0v05_low", None, {DOMAIN}),
    ("supply_discharge", "normal", set()),
    ("supply_discharge", "core_off", set()),
    ("supply_discharge", "core_residue", {STATIC}),

    # Worst picks in both orders
    ("three_sources", None, {STATIC}),
    ("three_sources_reversed", None, {STATIC}),
    ("leak_drain_high", None, {STATIC}),
    ("leak_source_high", None, {STATIC}),
    ("body_drain_high", None, {DOMAIN}),
    ("body_source_high", None, {DOMAIN}),

    # Design review findings 5, 6 and 12
    ("lsup_en", "normal", set()),
    ("lsup_en", "core_off", set()),
    ("lsup_en_leak", "normal", {STATIC}),
    ("lsup_en_leak", "core_off", {STATIC}),
    ("iso_latch", None, set()),
    ("iso_latch_no_feedback", None, {FLOATING}),

    # A feedback inverter as strong as a logic gate is no keeper that the weakest kit driver can write
    ("iso_latch_strong_keeper", None, {RATIO}),
    ("lsdn", "normal", set()),
    ("lsdn", "vddh_off", {STATIC}),

    # Weak level: pass devices of one type, a restorer, and a 1 below a PMOS source. A 1 below
    # the source also turns the PMOS on at switch level, which the static-path rule reports.
    ("nmos_pass_inverter", None, {WEAK}),
    ("nmos_pass_restorer", None, set()),
    ("tgate_inverter", None, set()),
    ("pmos_pass_inverter", None, {WEAK}),
    ("core_one_hv_pmos", None, {STATIC, WEAK}),
    ("core_one_hv_pmos_reversed", None, {STATIC, WEAK}),
    ("hv_inverter_a3v30", None, set()),
    ("hv_inverter_a3v25", None, {STATIC, WEAK}),

    # Edits of the kit deck's extraction of the di_ cells. Without its pull-up the output floats,
    # a pair device made NMOS leaves XB in a lasting fight with A = 0 (and X too with A = 1), and a
    # pair gate on A fights the pull-down with A = 1. A pass NMOS gated from inside the cell makes
    # fights that the ratio rule cannot judge; the rules that can report are checked here.
    ("lsup_extracted", None, set()),
    ("lsup_pullup_removed", None, {FLOATING}),
    ("lsdn_pullup_removed", None, {FLOATING}),

    # An output device gated by the rail that turns it off is off in every state, however its
    # drain moves, so the output floats where that device should drive it
    ("lsdn_pullup_off", None, {FLOATING}),
    ("lsdn_pulldown_off", None, {FLOATING}),
    ("lsup_pullup_off", None, {FLOATING}),
    ("lsup_pair_nmos", None, {STATIC, FLOATING}),
    ("lsup_pair_gate_a", None, {STATIC, WEAK}),
    ("iso_lo_pass_from_y", None, {WEAK}),
    ("iso_lo_pass_from_xb", None, {STATIC}),
    ("iso_lo_pass_from_x", None, {WEAK}),

    # Mistakes planted in copies of the x2 schematics: a missing pull-down finger weakens the flip, a
    # pair finger gated by its own drain is a load that no write turns off, an lv output finger
    # gated by the 3.3 V input, and an input finger drained onto Y
    ("lsup_x2_finger_missing", None, {RATIO}),
    ("lsup_x2_pair_diode", None, {STATIC}),
    ("lsdn_x2_out_gate_a", None, {DOMAIN, STATIC}),
    ("lsdn_x2_in_drain_y", None, {STATIC}),

    # di_iso_hi_x1 with A and ISO_N exchanged inside a copy, and with an NMOS clamp to VSS in place
    # of its PMOS clamp, which fights a high A while transparent and leaves X floating while isolated
    ("iso_hi_pins_swapped", "normal", set()),
    ("iso_hi_pins_swapped", "isolated", {STATIC}),
    ("iso_hi_nmos_clamp", "normal", {STATIC, FLOATING}),
    ("iso_hi_nmos_clamp", "isolated", {FLOATING}),

    # Netlists as the kit's deck, Magic and the kit's CDL write them
    ("tap_no_value", None, set()),
    ("magic_inverter", None, set()),
    ("cdl_hierarchy", None, set()),
    ("lowercase_pins", None, set()),
    ("child_labels", None, {FLOATING}),
    ("renamed_supplies", None, set()),

    # A child's label that reuses a top pin name, the device lines of the kit's CDL and SPICE
    # views, and every MOS class at each limit of its model's range
    ("child_label_reuses_pin", None, set()),
    ("child_label_reuses_pin_reversed", None, set()),
    ("cdl_mos_forms", None, set()),
    ("cdl_global_substrate", None, set()),
    ("cdl_lvsres", None, set()),
    ("cdl_metal_resistor", None, set()),
    ("cdl_diodes", None, set()),
    ("cdl_capacitors", None, set()),
    ("spice_device_calls", None, set()),
    ("mos_at_limits", None, set()),
]

# Figure that each case gives for the rule
FIGURES = [
    ("three_sources", STATIC, "VDDH 3.3 V to VSS 0 V"),
    ("three_sources_reversed", STATIC, "VDDH 3.3 V to VSS 0 V"),
    ("leak_drain_high", STATIC, "VDDH 3.3 V to VDD 1.2 V"),
    ("leak_source_high", STATIC, "VDDH 3.3 V to VDD 1.2 V"),
    ("supply_discharge", STATIC, "VDD 0.1 V to VSS 0 V"),
    ("body_drain_high", DOMAIN, "PMOS body 1.2 V below 3.3 V"),
    ("body_source_high", DOMAIN, "PMOS body 1.2 V below 3.3 V"),
    ("body_0v05_low", DOMAIN, "PMOS body 3.25 V below 3.3 V"),
    ("core_one_hv_pmos", WEAK, "X 1 at 1.2 V gates P_H with its source at 3.3 V"),
    ("core_one_hv_pmos_reversed", WEAK, "X 1 at 1.2 V gates P_H with its source at 3.3 V"),
    ("hv_inverter_a3v25", WEAK, "A 1 at 3.25 V gates P_H with its source at 3.3 V"),
    ("lsup_pair_nmos", STATIC, "VDDH 3.3 V to VSS 0 V"),
    ("iso_lo_pass_from_x", WEAK, "$6 0 only through p and diode-connected devices, gates $5"),
]


@dataclass(frozen=True)
class Miss:
    key: str
    reported: object
    reason: str


# Planted cases that every rule must be able to judge, so that the check ends with 0 or 1
JUDGED = ["lsup_x2_finger_missing", "lsup_x2_pair_diode", "lsdn_x2_out_gate_a", "lsdn_x2_in_drain_y",
          "lsdn_pullup_off", "lsdn_pulldown_off", "lsup_pullup_off"]

# Cases that Dimrail gets wrong today, with what it reports instead
KNOWN_MISSES = []


def judge(key, observed, expected):
    misses = [miss for miss in KNOWN_MISSES if miss.key == key]
    if not misses:
        assert observed == expected, key
        return
    print(f"  known miss: {misses[0].reason}")
    assert observed != expected, f"{key} now passes; take it off KNOWN_MISSES"
    assert observed == misses[0].reported, f"{key} fails in a new way"


def checker(case):
    circuit = read_netlist(CASES / f"{case}.cir", case)
    return Checker(circuit, read_intent(case, CASES / f"{case}.toml"))


def check(case, mode=None):
    findings = checker(case).run([mode] if mode else None)
    for finding in findings:
        print("  " + "  ".join(finding.row()))
    return findings


def only(findings, rule):
    return [finding for finding in findings if finding.rule == rule]


# Check the rule set of every case

@pytest.mark.parametrize("case, mode, rules", EXPECTED,
                         ids=[f"{case}-{mode or 'all'}" for case, mode, _ in EXPECTED])
def test_rules_fired(case, mode, rules):
    print(f"checking {case} in {mode or 'every mode'}, expecting {sorted(rules) or 'nothing'}")
    fired = {finding.rule for finding in check(case, mode)}
    judge(f"{case} {mode or 'all modes'}", fired, rules)


@pytest.mark.parametrize("case, rule, figure", FIGURES, ids=[case for case, _, _ in FIGURES])
def test_worst_figure(case, rule, figure):
    print(f"checking the {rule} figure of {case}")
    figures = sorted({finding.figure for finding in only(check(case), rule)})
    judge(f"{case} figure", figures, [figure])


@pytest.mark.parametrize("case", JUDGED)
def test_planted_case_is_judged(case):
    print(f"checking that every fight of {case} can be judged")
    found = checker(case)
    found.run()
    for text in found.unjudged:
        print(f"  unjudged: {text}")
    judge(f"{case} judged", not found.unjudged, True)


def test_known_misses_are_listed_cases():
    keys = {f"{case} {mode or 'all modes'}" for case, mode, _ in EXPECTED}
    keys |= {f"{case} figure" for case, _, _ in FIGURES}
    keys |= {f"{case} judged" for case in JUDGED}
    print(f"matching {len(KNOWN_MISSES)} known misses against the case tables")
    assert [miss.key for miss in KNOWN_MISSES if miss.key not in keys] == []


# Check what the findings name

def test_pseudo_nmos_path():
    print("checking the path through the pseudo-NMOS inverter")
    findings = check("pseudo_nmos_inverter")
    assert [(finding.mode, finding.state, finding.nets, finding.devices, finding.figure)
            for finding in findings] == [
        ("normal", "A=1", ("VDD", "Y", "VSS"), ("P_LOAD", "N_PD"), "VDD 1.2 V to VSS 0 V")]


def test_three_sources_path():
    for case in ("three_sources", "three_sources_reversed"):
        print(f"checking the path through {case}")
        findings = only(check(case), STATIC)
        assert [(finding.nets, finding.devices) for finding in findings] == [
            (("VDDH", "X", "VSS"), ("P_HIGH", "N_LOW"))]


def test_pass_gate_float_states():
    print("checking that X floats exactly while EN = 0")
    findings = only(check("pass_gate_float"), FLOATING)
    assert sorted(finding.state for finding in findings) == ["A=0 EN=0", "A=1 EN=0"]
    assert {(finding.nets, finding.devices, finding.figure) for finding in findings} == {
        (("X",), ("N", "P"), "gates a device")}


def test_pass_output_float():
    print("checking that the output pin of pass_output floats while EN = 0")
    findings = check("pass_output")
    assert {(finding.state, finding.nets, finding.figure) for finding in findings} == {
        ("A=0 EN=0", ("Y",), "output pin"), ("A=1 EN=0", ("Y",), "output pin")}


def test_lv_drain_on_vddh():
    print("checking the lv clamp on VDDH")
    findings = check("lv_clamp_vddh")
    assert [(finding.mode, finding.nets, finding.devices, finding.figure) for finding in findings] == [
        ("any", ("VDDH",), ("N_CLAMP",), "lv drain on VDDH")]


def test_hv_inverter_into_lv_gate():
    print("checking the lv gates behind the VDDH inverter")
    findings = check("hv_drives_lv")
    assert {(finding.state, finding.nets, finding.devices, finding.figure) for finding in findings} == {
        ("A=0", ("X",), ("N",), "lv gate at 3.3 V"), ("A=0", ("X",), ("P",), "lv gate at 3.3 V")}


def test_second_supply_past_core():
    print("checking the lv inverter on a 1.25 V VDDH")
    figures = {finding.figure for finding in check("second_supply_1v25")}
    assert figures == {"lv gate on B", "lv source on VDDH", "lv drain at 1.25 V"}


def test_shared_well():
    print("checking the well that holds a core and a VDDH PMOS")
    findings = only(check("shared_well"), DOMAIN)
    assert [(finding.nets, finding.devices, finding.figure) for finding in findings] == [
        (("VDDH",), ("P", "P_H"), "one well holds lv PMOS on VDD and hv PMOS on VDDH")]


def test_lsup_en_leak_to_off_core():
    print("checking the VDDH path into the off VDD of lsup_en_leak")
    findings = only(check("lsup_en_leak", "core_off"), STATIC)
    assert [(finding.state, set(finding.nets), finding.devices) for finding in findings] == [
        ("EN=0 A=float", {"VDD", "VDDH"}, ("P_LEAK",))]
    assert set(findings[0].figure.split(" to ")) == {"VDDH 3.3 V", "VDD 0 V"}


def test_iso_latch_without_feedback():
    print("checking that only X floats once the feedback inverter is removed")
    findings = check("iso_latch_no_feedback")
    assert {finding.nets for finding in findings} == {("X",)}
    assert {finding.mode for finding in findings} == {"normal", "isolated"}
    assert all("ISO_N=0" in finding.state for finding in findings)


def test_lsdn_vddh_off():
    print("checking the path through the hv inverter of lsdn with A floating")
    findings = check("lsdn", "vddh_off")
    assert [(finding.state, finding.nets, finding.devices, finding.figure) for finding in findings] == [
        ("A=float", ("VDD", "A_N", "VSS"), ("P_IN", "N_IN"), "VDD 1.2 V to VSS 0 V")]


def test_weak_one_report():
    print("checking the path and gated device of the weak 1 on X")
    findings = only(check("nmos_pass_inverter"), WEAK)
    assert [(finding.mode, finding.state, finding.nets, finding.devices, finding.figure) for finding in findings] == [
        ("normal", "A=1", ("X", "A"), ("N_PASS", "P"), "X 1 only through n devices, gates P")]


def test_weak_zero_report():
    print("checking the path and gated device of the weak 0 on X")
    findings = only(check("pmos_pass_inverter"), WEAK)
    assert [(finding.state, finding.nets, finding.devices, finding.figure) for finding in findings] == [
        ("A=0", ("X", "A"), ("P_PASS", "N"), "X 0 only through p devices, gates N")]


# Check what the edits of the di_ cells report

@pytest.mark.parametrize("case", ["lsup_pullup_removed", "lsdn_pullup_removed"])
def test_output_pullup_removed(case):
    print(f"checking that Y of {case} floats where it should be 1")
    findings = check(case)
    assert [(finding.state, finding.nets, finding.figure) for finding in findings] == [
        ("A=1", ("Y",), "output pin")]


@pytest.mark.parametrize("case, state", [("lsdn_pullup_off", "A=1"), ("lsdn_pulldown_off", "A=0"),
                                         ("lsup_pullup_off", "A=1")])
def test_output_device_held_off(case, state):
    print(f"checking that Y of {case} floats with {state}, where the held-off device should drive it")
    findings = check(case)
    assert [(finding.state, finding.nets, finding.figure) for finding in findings] == [(state, ("Y",), "output pin")]


def test_pair_device_made_nmos():
    print("checking the fight that lasts with A = 0 once a cross-coupled PMOS is an NMOS")
    findings = only(check("lsup_pair_nmos"), STATIC)
    assert {(finding.state, finding.nets, finding.devices) for finding in findings} == {
        ("A=0 [$3=0]", ("VDDH", "$6", "VSS"), ("$7", "$3")),
        ("A=1", ("VDDH", "$3", "VSS"), ("$6", "$2"))}


def test_pair_gate_on_input():
    print("checking the fight with A = 1 once a cross-coupled PMOS is gated by A")
    findings = only(check("lsup_pair_gate_a"), STATIC)
    assert [(finding.state, finding.nets, finding.devices, finding.figure) for finding in findings] == [
        ("A=1", ("VDDH", "$3", "VSS"), ("$6", "$2"), "VDDH 3.3 V to VSS 0 V")]


def test_unknown_fight_is_named():
    print("checking that a fight of no known type is named and never judged")
    rules = checker("iso_lo_pass_from_y")
    findings = rules.run()
    print(f"  unjudged: {rules.unjudged}")
    assert {finding.rule for finding in findings} == {WEAK}
    assert [fight.kind for fight in rules.fights] == [None]
    assert rules.unjudged == ["the fight on $6 at A=1 ISO_N=1, ISO_N falls (mode normal; writers $4; holders $3) "
                              "matches no fight type of the ratio margin study"]


def test_unsettled_write_is_unjudged():
    print("checking that a write that never settles is left unjudged after the static path")
    rules = checker("iso_lo_pass_from_xb")
    findings = rules.run()
    assert [(finding.rule, finding.state) for finding in findings] == [(STATIC, "A=1 ISO_N=0")]
    assert len(rules.unjudged) == 1 and "does not settle" in rules.unjudged[0]


def test_lasting_fight_needs_its_writer():
    # With X stored at 0 and A = 0, XB fights between its pull-down and the pair PMOS. In the drawn
    # cell the pull-down flips X, so the fight is a write; in the edited cell X cannot follow.
    print("checking that the drawn cell keeps no fight as a stored state")
    for case, fought in (("lsup_extracted", []), ("lsup_pair_nmos", [("$6",), ("$3",)])):
        rules = checker(case)
        states = list(rules.solutions(rules.modes[0], floating_levels=False))
        print(f"  {case}: {[(label, solution.fights) for label, solution in states]}")
        assert [solution.fights for _, solution in states if solution.fights] == fought


# Check the readers of kit, Magic and CDL netlists

def test_tap_without_value():
    print("reading a tap written with no value")
    circuit = read_netlist(CASES / "tap_no_value.cir", "tap_no_value")
    assert circuit.aliases == {"$1": "VSS"}
    assert {device.name: device.bulk for device in circuit.transistors} == {"$1": "VSS", "$2": "VDD"}


def test_magic_devices():
    print("reading Magic's device calls and wiring capacitance")
    circuit = read_netlist(CASES / "magic_inverter.cir", "magic_inverter")
    assert sorted((device.model, device.drain, device.gate, device.source, device.w, device.l)
                  for device in circuit.transistors) == [
        ("sg13_lv_nmos", "Y", "A", "VSS", 0.5, 0.13), ("sg13_lv_pmos", "Y", "A", "VDD", 0.75, 0.13)]
    assert circuit.diodes == []


def test_cdl_hierarchy():
    print("flattening a CDL buffer of two inverter instances")
    circuit = read_netlist(CASES / "cdl_hierarchy.cir", "cdl_hierarchy")
    assert sorted((device.name, device.drain, device.gate, device.bulk, device.w)
                  for device in circuit.transistors) == [
        ("I0.N0", "NET1", "A", "VSS", 1.0), ("I0.P0", "NET1", "A", "VDD", 0.75),
        ("I1.N0", "Y", "NET1", "VSS", 1.0), ("I1.P0", "Y", "NET1", "VDD", 0.75)]


def test_lowercase_pins():
    print("matching lower-case intent pins to the netlist")
    rules = checker("lowercase_pins")
    assert rules.circuit.pins == ("i", "o", "vdd", "vss")
    assert rules.run() == []


def test_child_labels():
    print("naming nets that child labels join by the parent's pins")
    rules = checker("child_labels")
    assert sorted(rules.circuit.pins) == ["core", "ngate", "pgate", "vdd", "vss"]
    assert [(finding.state, finding.nets) for finding in rules.run()] == [("core=0", ("pgate",))]


def test_renamed_supplies():
    print("judging the DCVSL fights of di_lsup_x1 with its supplies named vdd and iovdd")
    fights = {}
    for case in ("lsup_extracted", "renamed_supplies"):
        rules = checker(case)
        assert rules.run() == []
        fights[case] = sorted((fight.net, fight.kind, fight.direction, fight.point, round(fight.ratio, 6))
                              for fight in rules.fights)
        print(f"  {case}: {fights[case]}")
    assert fights["renamed_supplies"] == fights["lsup_extracted"]
    assert len(fights["lsup_extracted"]) == 2


# Check diodes and taps in the reader

def test_diodes_and_taps():
    print("reading antenna_inverter and well_tap")
    antenna = read_netlist(CASES / "antenna_inverter.cir", "antenna_inverter")
    assert sorted((diode.model, diode.anode, diode.cathode) for diode in antenna.diodes) == [
        ("dantenna", "VSS", "A"), ("dpantenna", "A", "VDD")]
    tapped = read_netlist(CASES / "well_tap.cir", "well_tap")
    print(f"  well_tap aliases {tapped.aliases}")
    assert tapped.aliases == {"NW": "VDD"}
    assert {device.name: device.bulk for device in tapped.transistors} == {"N": "VSS", "P": "VDD"}


# Check the di_ schematics

@pytest.mark.parametrize("cell, transistors", [("di_iso_lo_x1", 9), ("di_lsup_x1", 9), ("di_lsdn_x1", 4),
                                               ("di_iso_latch_x1", 10), ("di_lsup_x2", 18), ("di_lsdn_x2", 8),
                                               ("di_iso_hi_x1", 9)])
def test_di_schematic_clean(cell, transistors):
    path = ROOT / "cells" / cell / f"{cell}.cdl"
    print(f"reading {path.relative_to(ROOT)}")
    circuit = read_netlist(path, cell)
    intent = read_intent(cell)
    print(f"  {len(circuit.transistors)} transistors, modes {[mode['name'] for mode in intent.get('mode', [])]}")
    assert len(circuit.transistors) == transistors
    assert Checker(circuit, intent).run() == []


def test_di_lsdn_x1_vddh_off():
    print("checking di_lsdn_x1 in the mode that its intent leaves unspecified")
    cell = "di_lsdn_x1"
    circuit = read_netlist(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    findings = Checker(circuit, read_intent(cell)).run(["vddh_off"])
    for finding in findings:
        print(f"  {finding.rule}: {finding.state} {finding.nets} {finding.figure}")
    assert [(finding.rule, finding.state, finding.figure) for finding in findings] == [
        (STATIC, "A=float", "VDD 1.2 V to VSS 0 V")]


# Check input that must be refused

def test_missing_netlist(tmp_path):
    print("reading a netlist that does not exist")
    with pytest.raises(NetlistError, match="does not exist"):
        read_netlist(tmp_path / "inverter.cir", "inverter")


BAD_NETLISTS = [
    ("garbled", "garbled", "must have four nodes"),
    ("rppd_load", "rppd_load", "class rppd, which Dimrail does not know"),
    ("misnamed", "misnamed", "holds no subcircuit misnamed"),
    ("inverter", "inverter_x2", "holds no subcircuit inverter_x2"),
    ("tap_one_net", "tap_one_net", "tap PTAP1 needs two nets before its name in .*tap_one_net.cir, line 5"),
    ("magic_three_terminals", "magic_three_terminals",
     "SG13_LV_NMOS 0 has 3 terminals, not 4 in .*magic_three_terminals.cir, line 3"),
    ("cdl_undefined_child", "cdl_undefined_child", "calls CDL_ABSENT, which the netlist does not define"),
]


@pytest.mark.parametrize("case, cell, message", BAD_NETLISTS, ids=[cell for _, cell, _ in BAD_NETLISTS])
def test_bad_netlist(case, cell, message):
    print(f"reading {case}.cir as {cell}")
    with pytest.raises(NetlistError, match=message):
        read_netlist(CASES / f"{case}.cir", cell)


BAD_INTENTS = [
    ("mode_missing_supply", "mode core_off must give a voltage to each of"),
    ("mode_holds_output", "mode normal holds Y, which is no input"),
]


@pytest.mark.parametrize("case, message", BAD_INTENTS, ids=[case for case, _ in BAD_INTENTS])
def test_bad_intent(case, message):
    print(f"reading {case}.toml")
    with pytest.raises(IntentError, match=message):
        read_intent(case, CASES / f"{case}.toml")


def test_intent_pin_not_in_netlist():
    print("checking an intent whose EN pin the netlist lacks")
    circuit = read_netlist(CASES / "pin_missing.cir", "pin_missing")
    with pytest.raises(CheckError, match="pins EN of the intent are not in the netlist"):
        Checker(circuit, read_intent("pin_missing", CASES / "pin_missing.toml"))


@pytest.mark.parametrize("case, message", [
    ("signal_pins_joined", "pins A, B are one net in the layout"),
    ("pin_two_nets", r"pin Y is on 2 nets \(Y, Y\|O\)"),
    ("child_label_missing", "pins pgate of the intent are not in the netlist"),
])
def test_pins_refused(case, message):
    print(f"checking the pins of {case}")
    with pytest.raises(CheckError, match=message):
        checker(case)


def test_unknown_mode():
    print("asking for a mode that lsdn does not declare")
    checker = Checker(read_netlist(CASES / "lsdn.cir", "lsdn"), read_intent("lsdn", CASES / "lsdn.toml"))
    with pytest.raises(CheckError, match="no mode core_off"):
        checker.run(["core_off"])


def test_undecided_ring():
    print("checking a three-inverter ring, which settles nowhere")
    circuit = read_netlist(CASES / "ring_oscillator.cir", "ring_oscillator")
    checker = Checker(circuit, read_intent("ring_oscillator", CASES / "ring_oscillator.toml"))
    with pytest.raises(CheckError, match="ring_oscillator"):
        checker.run()





# Check child labels that reuse a pin name of the top cell

@pytest.mark.parametrize("case", ["child_label_reuses_pin", "child_label_reuses_pin_reversed"])
def test_child_label_reuses_pin(case):
    print(f"checking that the top cell's pins of {case} stay on their own nets")
    rules = checker(case)
    assert sorted(rules.circuit.pins) == ["A", "VDD", "VSS", "Y"]
    assert {device.gate for device in rules.circuit.transistors} == {"A"}
    assert all("Y" in device.diffusion() for device in rules.circuit.transistors)
    assert rules.run() == []


def test_pin_on_two_nets_by_suffix():
    print("checking a pin label that the deck writes on two nets as Y and Y$1")
    with pytest.raises(CheckError, match=r"pin Y is on 2 nets \(Y, Y\$1\)"):
        checker("pin_two_nets_suffix")


def draw_child_label_cell(path, top_label_on_gate):
    """An NMOS from Y to VSS gated by A, with a child cell whose label Y sits on the A metal.

    With top_label_on_gate the top cell itself labels Y a second time on the A metal, a short that
    must still be refused."""
    import klayout.db as db
    from layout.layers import ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("child_label_gds")
    child = layout.create_cell("child_label_piece")

    def box(cell, layer, left, bottom, right, top_edge):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))

    def label(cell, name, x, y):
        cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    # Draw the NMOS and its three wires
    box(top, ACTIV, 0.0, 0.0, 1.2, 0.5)
    box(top, GATPOLY, 0.535, -0.5, 0.665, 0.9)
    box(top, GATPOLY, 0.45, 0.55, 0.75, 0.9)
    for left, bottom in ((0.17, 0.17), (0.87, 0.17), (0.52, 0.62)):
        box(top, CONT, left, bottom, left + 0.16, bottom + 0.16)
    box(top, METAL1, 0.1, -1.5, 0.4, 0.4)
    box(top, METAL1, 0.8, 0.1, 1.1, 2.5)
    box(top, METAL1, 0.45, 0.57, 0.75, 2.5)
    label(top, "VSS", 0.25, -1.2)
    label(top, "Y", 0.95, 2.2)
    label(top, "A", 0.6, 2.2)
    if top_label_on_gate:
        label(top, "Y", 0.6, 1.2)

    # Place a child whose own label Y lands on the A metal
    box(child, METAL1, 0.0, 0.0, 0.3, 0.6)
    label(child, "Y", 0.15, 0.3)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0.45, 1.5))))
    layout.write(str(path))


CHILD_LABEL_INTENT = """cell = "child_label_gds"

[supplies]
VDD = 1.2
VSS = 0.0

[pins.A]
direction = "input"
domain = "VDD"

[pins.Y]
direction = "output"
domain = "VDD"

[pins.VSS]
direction = "inout"
use = "ground"
"""


def test_child_label_in_gds(tmp_path):
    from dimrail.netlist import extract

    intent_path = tmp_path / "child_label_gds.toml"
    intent_path.write_text(CHILD_LABEL_INTENT)
    intent = read_intent("child_label_gds", intent_path)
    for shorted in (False, True):
        gds = tmp_path / f"child_label_{'shorted' if shorted else 'clean'}.gds"
        draw_child_label_cell(gds, shorted)
        print(f"extracting {gds.name} flat with the kit deck")
        netlist = extract(gds, "child_label_gds", tmp_path / gds.stem)
        subcircuit = next(line for line in netlist.read_text().splitlines() if line.startswith(".SUBCKT"))
        print(f"  {subcircuit}")
        circuit = read_netlist(netlist, "child_label_gds")
        assert circuit.top_labels == {"A", "VSS", "Y"}
        if shorted:
            # The top cell's own labels name A|Y, which a netlist read alone would take for a child label
            assert "A|Y" in subcircuit.split()
            with pytest.raises(CheckError, match="pins A, Y are one net"):
                Checker(circuit, intent)
            continue

        # The child's Y names nothing, so A is the gate and only the pull-up is missing
        assert sorted(subcircuit.split()[2:]) == ["A", "VSS", "Y"]
        rules = Checker(circuit, intent)
        assert [(finding.rule, finding.state, finding.nets) for finding in rules.run()] == [
            (FLOATING, "A=0", ("Y",))]


# Check the device lines of the kit's CDL and SPICE views

def test_cdl_mos_forms():
    print("reading CDL MOS lines with m=, ng=, nrd= and nrs= under CDL option lines")
    rules = checker("cdl_mos_forms")
    assert sorted((device.name, device.drain, device.gate, device.bulk, device.w, device.l)
                  for device in rules.circuit.transistors) == [
        ("N0<0>", "NET1", "a", "vss", 0.5, 0.13), ("N1", "y", "NET1", "vss", 1.48, 0.13),
        ("P0<0>", "NET1", "a", "vdd", 0.75, 0.13), ("P1", "y", "NET1", "vdd", 2.0, 0.13)]
    assert rules.run() == []


def test_cdl_global_substrate():
    print("joining the global sub! of two CDL instances to the parent's tap")
    circuit = read_netlist(CASES / "cdl_global_substrate.cir", "cdl_global_substrate")
    assert {device.name: device.bulk for device in circuit.transistors if device.kind == "n"} == {
        "I0.N0": "VSS", "I1.N0": "VSS"}
    assert checker("cdl_global_substrate").run() == []


@pytest.mark.parametrize("case", ["cdl_lvsres", "cdl_metal_resistor"])
def test_net_breaker_is_a_wire(case):
    print(f"reading the net breaker of {case} as a wire")
    circuit = read_netlist(CASES / f"{case}.cir", case)
    assert circuit.aliases == {"NET1": "Y"}
    assert {device.drain for device in circuit.transistors} == {"Y"}
    assert checker(case).run() == []


def test_cdl_diodes():
    print("reading CDL antenna diodes with m=, w= and l=")
    circuit = read_netlist(CASES / "cdl_diodes.cir", "cdl_diodes")
    assert sorted((diode.model, diode.anode, diode.cathode) for diode in circuit.diodes) == [
        ("dantenna", "VSS", "A"), ("dpantenna", "A", "VDD")]
    assert checker("cdl_diodes").run() == []


def test_cdl_capacitors():
    print("reading MIM capacitors, which keep their nets and conduct nothing")
    circuit = read_netlist(CASES / "cdl_capacitors.cir", "cdl_capacitors")
    assert sorted((capacitor.model, capacitor.nets) for capacitor in circuit.capacitors) == [
        ("cap_cmim", ("Y", "VDD")), ("cap_cmim", ("Y", "VSS")), ("rfcmim", ("Y", "MID", "SUB!"))]
    assert {"MID", "SUB!"} <= circuit.nets()
    assert checker("cdl_capacitors").run() == []


def test_spice_device_calls():
    print("reading the device calls of the kit's SPICE views, sizes in um")
    circuit = read_netlist(CASES / "spice_device_calls.cir", "spice_device_calls")
    assert sorted((device.model, device.w, device.l) for device in circuit.transistors) == [
        ("sg13_lv_nmos", 0.5, 0.13), ("sg13_lv_pmos", 0.75, 0.13)]
    assert len(circuit.diodes) == 2
    assert checker("spice_device_calls").run() == []


@pytest.mark.parametrize("case, message", [
    ("cdl_rppd_sub", "device R0 on PAD, CORE, SUB! is of class rppd, which Dimrail does not know"),
    ("cdl_rhigh_sub", "device R1 on PAD, CORE, VSS is of class rhigh, which Dimrail does not know"),
    ("cdl_rsil_three_nets", "device S1 on PAD, CORE, VSS is of class rsil, which Dimrail does not know"),
    ("spice_rppd_call", "device R on PAD, CORE, VSS is of class rppd, which Dimrail does not know"),
    ("cdl_npn", "device 0 on VDD, NET1, Y, SUB! is of class npn13g2, which Dimrail does not know"),
])
def test_conducting_device_refused(case, message):
    print(f"reading {case}, whose resistor or bipolar device no switch-level rule can judge")
    with pytest.raises(NetlistError, match=re.escape(message)):
        read_netlist(CASES / f"{case}.cir", case)


@pytest.mark.parametrize("case, message", [
    ("cdl_resistor_one_net", "resistor rppd has 1 net before its name, not 2 in .*cdl_resistor_one_net.cir, line 5"),
    ("cdl_resistor_two_values", "resistor lvsres has 0.1 0.2 where one value can stand in "
                                ".*cdl_resistor_two_values.cir, line 5"),
    ("mos_no_size", "sg13_lv_nmos N gives no W or L in .*mos_no_size.cir, line 3"),
])
def test_garbled_device_line(case, message):
    print(f"reading {case}, whose device line is garbled")
    with pytest.raises(NetlistError, match=message):
        read_netlist(CASES / f"{case}.cir", case)


def kit_views():
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref"
    return sorted(root.glob("*/cdl/*.cdl")) + sorted(root.glob("*/spice/*.sp*"))


def test_kit_views_read():
    # Every line of a file is read whichever cell is asked for, so one cell a file reads them all
    views = kit_views()
    print(f"reading {len(views)} CDL and SPICE views of the kit")
    assert len(views) > 3
    for path in views:
        first = next(line.split()[1] for line in path.read_text(errors="replace").splitlines()
                     if line.upper().startswith(".SUBCKT "))
        try:
            read_netlist(path, first)
        except NetlistError as error:
            assert "is of class rppd, which Dimrail does not know" in str(error), str(error)
        print(f"  {path.name}: read")


def test_kit_view_cells():
    # Only cells that hold a poly resistor may be refused, and no standard cell holds one
    views = [path for path in kit_views() if path.parent.parent.name in ("sg13g2_stdcell", "sg13g2_io")]
    assert len(views) == 4
    for path in views:
        names = [line.split()[1] for line in path.read_text(errors="replace").splitlines()
                 if line.upper().startswith(".SUBCKT ")]
        print(f"reading each of the {len(names)} cells of {path.name}")
        refused = []
        for name in names:
            try:
                read_netlist(path, name)
            except NetlistError as error:
                assert "is of class rppd, which Dimrail does not know" in str(error), str(error)
                refused.append(name)
        print(f"  refused for their rppd resistors: {', '.join(refused) or 'none'}")
        if "stdcell" in path.name:
            assert refused == []


# Check the model range of each MOS class

def test_model_limits():
    print("reading the valid W and L range of each MOS class from the kit's model files")
    limits = {model: (found.lmin, found.lmax, found.wmin, found.wmax) for model, found in model_limits().items()}
    print(f"  {limits}")
    assert limits == {"sg13_lv_nmos": (0.13, 10.0, 0.15, 10.0), "sg13_lv_pmos": (0.13, 10.0, 0.15, 10.0),
                      "sg13_hv_nmos": (0.45, 10.0, 0.3, 10.0), "sg13_hv_pmos": (0.4, 10.0, 0.3, 10.0)}


def test_mos_at_limits():
    print("reading devices at the least and greatest size of every MOS class")
    rules = checker("mos_at_limits")
    assert len(rules.circuit.transistors) == 8
    assert rules.run() == []


def test_hv_nmos_short():
    print("reading an hv NMOS drawn at L = 0.13 um")
    message = (r"sg13_hv_nmos N_H with W = 1 um and L = 0.13 um lies outside the range of sg13_hv_nmos, "
               r"W 0.3 to 10 um and L 0.45 to 10 um \(sg13g2_moshv_parm.lib, line \d+\) in .*hv_nmos_short.cir, line 3")
    with pytest.raises(NetlistError, match=message):
        read_netlist(CASES / "hv_nmos_short.cir", "hv_nmos_short")


def test_hv_nmos_short_exit_status(tmp_path):
    print("checking hv_nmos_short on the command line")
    result = subprocess.run([sys.executable, "-m", "dimrail.cli", "check", "--netlist", CASES / "hv_nmos_short.cir",
                             "--cell", "hv_nmos_short", "--intent", CASES / "hv_nmos_short.toml"],
                            cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    print(result.stdout + result.stderr)
    assert result.returncode == 2
    assert "sg13_hv_nmos N_H with W = 1 um and L = 0.13 um lies outside the range" in result.stdout


@pytest.mark.parametrize("case, device", [
    ("lv_nmos_l_0u12", "sg13_lv_nmos N with W = 0.5 um and L = 0.12 um"),
    ("lv_nmos_l_10u01", "sg13_lv_nmos N with W = 0.5 um and L = 10.01 um"),
    ("lv_pmos_w_0u14", "sg13_lv_pmos P with W = 0.14 um and L = 0.13 um"),
    ("lv_nmos_finger_10u01", "sg13_lv_nmos N0 with W = 20.02 um in 2 fingers of 10.01 um and L = 0.13 um"),
    ("hv_nmos_l_0u44", "sg13_hv_nmos N_H with W = 1 um and L = 0.44 um"),
    ("hv_pmos_l_0u39", "sg13_hv_pmos P_H with W = 1 um and L = 0.39 um"),
    ("hv_pmos_l_10u01", "sg13_hv_pmos P_H with W = 1 um and L = 10.01 um"),
    ("hv_nmos_w_0u29", "sg13_hv_nmos N_H with W = 0.29 um and L = 0.45 um"),
    ("hv_pmos_finger_10u01", "sg13_hv_pmos P0 with W = 30.03 um in 3 fingers of 10.01 um and L = 0.45 um"),
])
def test_mos_past_limit(case, device):
    print(f"reading {case}, a device just past the range of its class")
    with pytest.raises(NetlistError, match=re.escape(device) + f" lies outside the range of .* in .*{case}.cir, line [34]"):
        read_netlist(CASES / f"{case}.cir", case)


def kit_with_models(root, hv_models):
    """A kit folder whose models hold the kit's own lv file and the given hv file, if any."""
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    kit_models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    shutil.copy(kit_models / "sg13g2_moslv_parm.lib", models)
    if hv_models:
        shutil.copy(CASES / hv_models, models / "sg13g2_moshv_parm.lib")
    return root


@pytest.mark.parametrize("hv_models, message", [
    ("models_range_garbled.lib", r"sg13g2_moshv_parm.lib, line 3: cannot read the valid range"),
    ("models_no_range.lib", r"sg13g2_moshv_parm.lib, line 3: the valid range stated here gives 0 L ranges for pmos"),
    (None, r"cannot read model file .*sg13g2_moshv_parm.lib"),
], ids=["garbled", "no_range", "missing"])
def test_model_file_refused(tmp_path, monkeypatch, hv_models, message):
    print(f"reading an hv inverter against {hv_models or 'no hv model file'}")
    kit = kit_with_models(tmp_path / "nokit", hv_models)
    result = subprocess.run([sys.executable, "-m", "dimrail.cli", "check", "--netlist", CASES / "hv_inverter_a3v30.cir",
                             "--cell", "hv_inverter_a3v30", "--intent", CASES / "hv_inverter_a3v30.toml"],
                            cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(ROOT), PDK_ROOT=str(kit)),
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(result.stdout + result.stderr)
    assert result.returncode == 2
    assert re.search(message, result.stdout)

    # Refuse it in this process too, where the cache may already hold the kit's own model files
    monkeypatch.setenv("PDK_ROOT", str(kit))
    with pytest.raises(NetlistError, match=message):
        read_netlist(CASES / "hv_inverter_a3v30.cir", "hv_inverter_a3v30")


def test_model_range_without_kit(monkeypatch):
    print("reading a MOS netlist with PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NetlistError, match="PDK_ROOT is not set"):
        read_netlist(CASES / "inverter.cir", "inverter")

# Characterisation tests

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.model import (  # noqa: E402
    CharError, Corner, arcs, evaluate, need, read_corners, run_ngspice, supply_volts)
from char.liberty import LibertyError, cell_area, write_library  # noqa: E402
from char.verilog import LOAD_INDEX, SLEW_INDEX  # noqa: E402
from dimrail.intent import read_intent  # noqa: E402
from dimrail import ngspice  # noqa: E402

TT = Corner("tt", "tt", 1.2, 25.0, {"vddh": 3.3})


# Check the function reader and arcs

def test_evaluate():
    print("evaluating AND, inverted and exclusive functions")
    assert evaluate("A & ISO_N", {"A": 1, "ISO_N": 1}) is True
    assert evaluate("A & ISO_N", {"A": 1, "ISO_N": 0}) is False
    assert evaluate("!A", {"A": 0}) is True
    assert evaluate("A ^ B", {"A": 1, "B": 0}) is True
    assert evaluate("A | !(B & C)", {"A": 0, "B": 1, "C": 1}) is False


@pytest.mark.parametrize("function, levels, expected", [
    # A chain of exclusive ORs is odd parity, never a chained comparison
    ("A ^ B ^ C", {"A": 1, "B": 0, "C": 1}, False),
    ("A ^ B ^ C", {"A": 1, "B": 1, "C": 1}, True),
    # ! binds before ^, ^ before &, and & before |, in either order of writing
    ("!A ^ B", {"A": 1, "B": 1}, True),
    ("A & B ^ C", {"A": 1, "B": 0, "C": 1}, True),
    ("B ^ C & A", {"A": 1, "B": 0, "C": 1}, True),
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, True),
    ("B & C | A", {"A": 1, "B": 0, "C": 0}, True),
])
def test_evaluate_precedence(function, levels, expected):
    print(f"evaluating {function!r} at {levels}")
    assert evaluate(function, levels) is expected


@pytest.mark.parametrize("function, message", [("A & Q", "names Q"), ("A &", "cannot read function"),
                                               ("A + B", "cannot read function"), ("(A & B", "not closed"),
                                               ("A B", "cannot read function"), ("A & )", "cannot read function")])
def test_garbled_function(function, message):
    print(f"evaluating {function!r}")
    with pytest.raises(CharError, match=message):
        evaluate(function, {"A": 1, "B": 1})


def test_arcs_of_isolation_cell():
    print("finding the arcs of di_iso_lo_x1")
    found = arcs(read_intent("di_iso_lo_x1"))
    assert [(arc.pin, arc.output, arc.side, arc.positive) for arc in found] == [
        ("A", "Y", (("ISO_N", 1),), True), ("ISO_N", "Y", (("A", 1),), True)]
    assert [arc.when() for arc in found] == ["ISO_N", "A"]


def test_arcs_of_inverting_function():
    intent = {"cell": "probe", "supplies": {"VDD": 1.2, "VSS": 0.0},
              "pins": {"A": {"direction": "input", "domain": "VDD"},
                       "Y": {"direction": "output", "domain": "VDD", "function": "!A"},
                       "VDD": {"direction": "inout", "use": "power"}, "VSS": {"direction": "inout", "use": "ground"}}}
    print("finding the arc of an inverter")
    found = arcs(intent)
    assert [(arc.pin, arc.positive) for arc in found] == [("A", False)]


# Check corners and supplies

def test_locked_corners():
    print("reading the locked corners")
    corners = read_corners()
    assert [(corner.name, corner.process, corner.vdd, corner.params["vddh"]) for corner in corners] == [
        ("tt", "tt", 1.2, 3.3), ("ss", "ss", 1.08, 3.0)]


def test_garbled_corners(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]\nname = "tt"\n')
    print("reading a garbled limits file")
    with pytest.raises(CharError, match="cannot read corners"):
        read_corners(path)
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    print("reading a corner without vdd")
    with pytest.raises(CharError, match="corner without 'vdd'"):
        read_corners(path)
    print("reading a limits file that does not exist")
    with pytest.raises(CharError, match="cannot read corners"):
        read_corners(tmp_path / "absent.toml")


def test_supply_without_parameter():
    print("asking a corner without vddh for VDDH")
    corner = Corner("tt", "tt", 1.2, 25.0, {})
    with pytest.raises(CharError, match="gives no vddh"):
        supply_volts(read_intent("di_lsup_x1"), corner)
    assert supply_volts(read_intent("di_lsup_x1"), TT) == {"VDD": 1.2, "VDDH": 3.3, "VSS": 0.0}


# Check that failed runs fail

def test_garbled_deck(tmp_path):
    print("running a deck with an unknown model")
    deck = "* broken\nm1 d g s b nomodel w=1u l=1u\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(CharError, match="ngspice failed"):
        run_ngspice(deck, tmp_path / "run")


def test_missing_measurement():
    print("asking for a value that ngspice did not print")
    with pytest.raises(CharError, match="printed no delay_rise"):
        need({"delay_fall": 1e-10}, "delay_rise", "probe")


def test_liberty_needs_capacitance():
    record = json.loads((ROOT / "build" / "char" / "di_lsup_x1.tt.json").read_text())
    record["pins"] = {}
    print("writing Liberty for a record without input capacitance")
    with pytest.raises(LibertyError, match="no capacitance measured on A"):
        write_library("probe", [record], {"di_lsup_x1": read_intent("di_lsup_x1")}, {"di_lsup_x1": 38.1})


def test_area_needs_macro(tmp_path):
    print("reading the area of a cell that its LEF does not hold")
    with pytest.raises(LibertyError, match="has no MACRO"):
        cell_area("di_absent_x1", ROOT / "views" / "lef" / "di_lsup_x1.lef")
    assert round(cell_area("di_lsup_x1", ROOT / "views" / "lef" / "di_lsup_x1.lef"), 4) == 38.1024


def test_specify_delays_are_the_stated_entry():
    for cell in ("di_lsup_x1", "di_iso_lo_x1"):
        record = json.loads((ROOT / "build" / "char" / f"{cell}.tt.json").read_text())
        model = (ROOT / "views" / "verilog" / f"{cell}.v").read_text()
        print(f"matching the specify delays of {cell} with its tt tables")
        for arc in record["arcs"]:
            rise = arc["cell_rise"][SLEW_INDEX][LOAD_INDEX]
            fall = arc["cell_fall"][SLEW_INDEX][LOAD_INDEX]
            line = f"({arc['pin']} +=> {arc['output']}) = ({rise:.4f}, {fall:.4f});"
            assert line in model, line


# Compare figures that signoff does not simulate with decks written apart from the characteriser

def second_run(deck, folder):
    return ngspice.run(deck, folder).figures


def models(process):
    return "".join(f"{line}\n" for line in ngspice.model_lines(process))


def test_leakage_of_unpicked_state(tmp_path):
    # signoff simulates three leakage states; with A and ISO_N both high is the fourth
    record = json.loads((ROOT / "build" / "char" / "di_iso_lo_x1.tt.json").read_text())
    table = next(item["total_pw"] for item in record["leakage"] if item["state"] == {"A": 1, "ISO_N": 1})
    netlist = ROOT / "build" / "extracted" / "di_iso_lo_x1.spice"
    deck = (f"* di_iso_lo_x1 leakage through ammeters\n{models('tt')}.include {netlist}\n.temp 25\n"
            "vsupply supply 0 1.2\nvm_vdd supply vdd 0\nvm_a supply a 0\nvm_iso supply iso_n 0\n"
            "vm_vss vss 0 0\nxcell a iso_n y vdd vss di_iso_lo_x1\n.control\nop\n"
            "let watts = 1.2 * (i(vm_vdd) + i(vm_a) + i(vm_iso))\n"
            "echo leak_pw = $&watts\nquit\n.endc\n.end\n")
    values = second_run(deck, tmp_path / "leak")
    second = values.get("leak_pw", 0) * 1e12
    print(f"  table {table:.2f} pW, ammeter deck {second:.2f} pW")
    assert abs(second - table) < 0.02 * table


def test_vddh_share_of_leakage(tmp_path):
    record = json.loads((ROOT / "build" / "char" / "di_lsup_x1.tt.json").read_text())
    state = next(item for item in record["leakage"] if item["state"] == {"A": 0})
    share = state["powers_pw"]["VDDH"] / state["total_pw"]
    netlist = ROOT / "build" / "extracted" / "di_lsup_x1.spice"
    deck = (f"* di_lsup_x1 supply shares\n{models('tt')}.include {netlist}\n.temp 25\n"
            "vcore core 0 1.2\nvhigh high 0 3.3\nvm_vdd core vdd 0\nvm_vddh high vddh 0\n"
            "va a 0 0\nvss vss 0 0\nxcell a y vdd vddh vss di_lsup_x1\n.control\nop\n"
            "let core_w = 1.2 * i(vm_vdd)\nlet high_w = 3.3 * i(vm_vddh)\n"
            "echo core_w = $&core_w\necho high_w = $&high_w\nquit\n.endc\n.end\n")
    values = second_run(deck, tmp_path / "share")
    second = values["high_w"] / (values["high_w"] + values["core_w"])
    print(f"  VDDH share {share:.4f} in the record, {second:.4f} from the ammeter deck")
    assert abs(second - share) < 0.02 * share


def test_rise_energy_of_isolation_cell(tmp_path):
    # The rising output costs a third of the falling one here, so a swapped edge shows
    record = json.loads((ROOT / "build" / "char" / "di_iso_lo_x1.tt.json").read_text())
    arc = next(arc for arc in record["arcs"] if arc["pin"] == "A")
    rise, fall = arc["rise_power"][0][0], arc["fall_power"][0][0]
    slew, load = record["slews_ns"][0], record["loads_pf"][0]
    ramp = slew / 0.6
    netlist = ROOT / "build" / "extracted" / "di_iso_lo_x1.spice"
    deck = (f"* di_iso_lo_x1 rising output energy\n{models('tt')}.include {netlist}\n.temp 25\n"
            ".option method=gear trtol=0.15\n"
            f"vdd vdd 0 1.2\nvss vss 0 0\nviso iso_n 0 1.2\nva a 0 pwl(0 0 2n 0 {2 + ramp}n 1.2)\n"
            f"cout y 0 {load}p\nxcell a iso_n y vdd vss di_iso_lo_x1\n.control\ntran 5p 8n 0 50p\n"
            "meas tran charge integ i(vdd) from=2n to=8n\nmeas tran tail find i(vdd) at=7.95n\n"
            f"let joules = -1.2 * (charge - tail * 6e-9) - {load}e-12 * 1.44\n"
            "echo rise_j = $&joules\nquit\n.endc\n.end\n")
    values = second_run(deck, tmp_path / "energy")
    second = values["rise_j"] * 1e12
    print(f"  rise_power {rise:.5f} pJ and fall_power {fall:.5f} pJ in the table, rising edge {second:.5f} pJ")
    assert abs(second - rise) < 0.05 * rise
    assert abs(second - fall) > 0.5 * fall


# Leakage states with floating pins

def synthetic_intent(modes):
    return {"cell": "probe", "supplies": {"VDD": 1.2, "VSS": 0.0},
            "pins": {"A": {"direction": "input", "domain": "VDD"}, "ISO_N": {"direction": "input", "domain": "VDD"},
                     "Y": {"direction": "output", "domain": "VDD"},
                     "VDD": {"direction": "inout", "use": "power"}, "VSS": {"direction": "inout", "use": "ground"}},
            "mode": modes}


ALL_DRIVEN = [(("A", 0), ("ISO_N", 0)), (("A", 0), ("ISO_N", 1)), (("A", 1), ("ISO_N", 0)), (("A", 1), ("ISO_N", 1))]
NORMAL = {"name": "normal", "supplies": {"VDD": 1.2, "VSS": 0.0}}


@pytest.mark.parametrize("extra, expected", [
    ({"name": "isolated", "supplies": {"VDD": 1.2, "VSS": 0.0}, "held": {"ISO_N": 0}, "floating": ["A"]},
     ALL_DRIVEN + [(("ISO_N", 0),)]),
    ({"name": "isolated", "supplies": {"VDD": 1.2, "VSS": 0.0}, "held": {"ISO_N": 1}, "floating": ["A"]},
     ALL_DRIVEN + [(("ISO_N", 1),)]),
    ({"name": "core_off", "supplies": {"VDD": 0.0, "VSS": 0.0}, "held": {"ISO_N": 0}, "floating": ["A"]}, ALL_DRIVEN),
    ({"name": "held_only", "supplies": {"VDD": 1.2, "VSS": 0.0}, "held": {"ISO_N": 0}}, ALL_DRIVEN),
])
def test_floating_states(extra, expected):
    from char.characterize import floating_states
    intent = synthetic_intent([NORMAL, extra])
    found = floating_states(intent, ["A", "ISO_N"], list(ALL_DRIVEN))
    print(f"mode {extra['name']} holding {extra.get('held')}: {found}")
    assert found == expected

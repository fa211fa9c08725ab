# Leakage states in the views

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.datasheet import leakage  # noqa: E402
from char.liberty import LibertyError, state_weights, write_library  # noqa: E402
from char.liberty_reader import Group, read_liberty  # noqa: E402
from char.verilog import VerilogError, write_model  # noqa: E402
from dimrail import ngspice  # noqa: E402
from dimrail.intent import read_intent  # noqa: E402

LIBERTY = ROOT / "build" / "lib" / "tt" / "dimrail_tt.lib"
EXTRACTED = ROOT / "build" / "extracted"

# Each cell's standby bench, the cells it holds and the figure of its worst state
BENCHES = {
    "di_iso_lo_x1": ("iso_standby", ("di_iso_lo_x1", "di_iso_hi_x1"), "leak_worst_lo_pw"),
    "di_iso_hi_x1": ("iso_standby", ("di_iso_lo_x1", "di_iso_hi_x1"), "leak_worst_hi_pw"),
    "di_iso_latch_x1": ("iso_latch_standby", ("di_iso_latch_x1",), "leak_worst_pw"),
    "di_lsup_x1": ("lsup_standby", ("di_lsup_x1", "di_lsup_x2"), "leak_worst_pw"),
    "di_lsup_x2": ("lsup_standby", ("di_lsup_x1", "di_lsup_x2"), "leak_worst_x2_pw"),
    "di_lsdn_x1": ("lsdn_standby", ("di_lsdn_x1", "di_lsdn_x2"), "leak_worst_pw"),
    "di_lsdn_x2": ("lsdn_standby", ("di_lsdn_x1", "di_lsdn_x2"), "leak_worst_x2_pw"),
}
_runs = {}


def bench_figures(name, cells, folder):
    """Run a standby bench at tt on the extracted netlists, once for every cell that reads it."""
    if name not in _runs:
        title, rest = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
        includes = "".join(f".include {EXTRACTED / f'{cell}.spice'}\n" for cell in cells)
        models = "".join(f"{line}\n" for line in ngspice.model_lines("tt"))
        deck = f"{title}\n{models}{includes}.temp 25\n{rest}"
        print(f"running benches/{name}.sp at tt on the extracted {', '.join(cells)}")
        _runs[name] = ngspice.run(deck, folder / name).figures
    return _runs[name]


# Compare the worst Liberty state with the standby bench

@pytest.mark.parametrize("cell", sorted(BENCHES))
def test_worst_liberty_state_is_the_bench_worst(tmp_path_factory, cell):
    name, cells, figure = BENCHES[cell]
    library = read_liberty(LIBERTY)
    value, when = leakage(library.find("cell", cell))[1:]
    figures = bench_figures(name, cells, tmp_path_factory.mktemp("bench"))
    print(f"  {cell}: worst Liberty state {when} {value:.2f} pW, bench {name} {figures[figure]:.2f} pW")
    assert figures[figure] == pytest.approx(value, rel=0.01)


def test_isolated_state_with_a_driven():
    # The isolated state with A driven high is the worst of di_iso_lo_x1 at tt
    cell = read_liberty(LIBERTY).find("cell", "di_iso_lo_x1")
    states = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.each("leakage_power")}
    print(f"  di_iso_lo_x1 states at tt: {states}")
    assert set(states) == {"!A&!ISO_N", "!A&ISO_N", "A&!ISO_N", "A&ISO_N"}
    assert max(states, key=states.get) == "A&!ISO_N"


# Weights of the driven states

def test_weights_of_complete_states():
    states = [{"ISO_N": 1, "A": 0}, {"ISO_N": 1, "A": 1}, {"ISO_N": 0, "Y": 0, "A": 0}, {"ISO_N": 0, "Y": 0, "A": 1},
              {"ISO_N": 0, "Y": 1, "A": 0}, {"ISO_N": 0, "Y": 1, "A": 1}]
    print("weighting a transparent latch's two states and its four held ones")
    assert state_weights("probe", states) == [0.25, 0.25, 0.125, 0.125, 0.125, 0.125]


@pytest.mark.parametrize("states, match", [
    ([{"A": 0, "ISO_N": 0}, {"A": 1, "ISO_N": 0}, {"ISO_N": 0}, {"A": 0, "ISO_N": 1}, {"A": 1, "ISO_N": 1}],
     "2 leakage states match"),
    ([{"A": 0, "ISO_N": 0}, {"A": 1, "ISO_N": 0}, {"A": 0, "ISO_N": 1}], "0 leakage states match A&ISO_N"),
    ([], "no driven leakage state"),
])
def test_weights_refuse_overlap_and_gaps(states, match):
    print(f"weighting {states}")
    with pytest.raises(LibertyError, match=match):
        state_weights("probe", states)


def probe_record(leakage_items, latch=False):
    record = {"cell": "probe", "corner": {"name": "tt", "temp": 25.0, "vdd": 1.2}, "supplies": {"VDD": 1.2, "VSS": 0.0},
              "slews_ns": [0.02, 0.08], "loads_pf": [0.001, 0.005], "arcs": [], "pins": {"A": {"rise_capacitance": 0.001,
              "fall_capacitance": 0.001}, "ISO_N": {"rise_capacitance": 0.001, "fall_capacitance": 0.001}},
              "leakage": leakage_items}
    if latch:
        record["latch"] = {"enable": "ISO_N", "data": "A", "output": "Y"}
    return record


def probe_intent():
    intent = read_intent("di_iso_latch_x1")
    return dict(intent, cell="probe")


def item(total, floating=(), **state):
    return {"state": state, "floating": list(floating), "powers_pw": {"VDD": total}, "total_pw": total}


def test_cell_leakage_power_is_the_weighted_mean():
    # Unequal weights, so a plain mean of the six states gives another figure
    items = [item(100.0, ISO_N=1, A=0), item(200.0, ISO_N=1, A=1), item(10.0, ISO_N=0, Y=0, A=0),
             item(20.0, ISO_N=0, Y=0, A=1), item(30.0, ISO_N=0, Y=1, A=0), item(40.0, ISO_N=0, Y=1, A=1),
             item(999.0, floating=("A",), ISO_N=0, Y=1)]
    record = probe_record(items, latch=True)
    record["constraints"] = [{"pin": "A", "related": "ISO_N", "type": "setup_falling", "rise_constraint": [[0.1]],
                              "fall_constraint": [[0.1]]}]
    record["constraint_slews_ns"] = [0.02]
    text = write_library("probe", [record], {"probe": probe_intent()}, {"probe": 10.0})
    expected = 100 / 4 + 200 / 4 + (10 + 20 + 30 + 40) / 8
    print(f"cell_leakage_power against {expected} pW worked out from the weights")
    assert f"cell_leakage_power : {expected:g};" in text
    assert '/* A floating, "!ISO_N&Y" : 999 */' in text
    assert 'value : 999' not in text


def test_latch_without_constraints_is_refused():
    record = probe_record([item(1.0, ISO_N=1), item(2.0, ISO_N=0)], latch=True)
    print("writing a latch record with no setup and hold")
    with pytest.raises(LibertyError, match="probe: the latch has no setup and hold"):
        write_library("probe", [record], {"probe": probe_intent()}, {"probe": 10.0})
    with pytest.raises(VerilogError, match="probe: the latch has no setup and hold"):
        write_model(probe_intent(), record)


# Worst state of a cell in the datasheet figures

@pytest.mark.parametrize("values", [(10.0, 30.0, 20.0), (30.0, 10.0, 20.0), (20.0, 10.0, 30.0)])
def test_datasheet_names_the_worst_state(values):
    cell = Group("cell", ["probe"], {"cell_leakage_power": "5"})
    whens = ["!A", "A&B", "A&!B"]
    for value, when in zip(values, whens):
        cell.groups.append(Group("leakage_power", [], {"value": str(value), "when": when}))
    mean, worst, state = leakage(cell)
    print(f"states {dict(zip(whens, values))}: worst {state} {worst}")
    assert (mean, worst, state) == (5.0, 30.0, whens[values.index(30.0)])


def test_datasheet_needs_a_state():
    from char.liberty_reader import LibertyError as ReaderError
    with pytest.raises(ReaderError, match="no leakage_power"):
        leakage(Group("cell", ["probe"], {"cell_leakage_power": "5"}))


def test_latch_with_one_constraint_is_refused():
    record = probe_record([item(1.0, ISO_N=1), item(2.0, ISO_N=0)], latch=True)
    record["constraint_slews_ns"] = [0.02, 0.08]
    record["constraints"] = [{"pin": "A", "related": "ISO_N", "type": "setup_falling",
                              "rise_constraint": [[0.1, 0.1], [0.1, 0.1]], "fall_constraint": [[0.1, 0.1], [0.1, 0.1]]}]
    print("writing a latch model with a setup table and no hold table")
    with pytest.raises(VerilogError, match="not both setup and hold"):
        write_model(probe_intent(), record)
    print("writing it with no table at the delays' slew")
    record["constraint_slews_ns"] = [0.02, 0.5]
    with pytest.raises(VerilogError, match="no setup or hold table at the delays' slew"):
        write_model(probe_intent(), record)


def test_cell_without_ground_pin_is_refused():
    intent = probe_intent()
    intent["pins"] = {name: pin for name, pin in intent["pins"].items() if name != "VSS"}
    record = probe_record([item(1.0, ISO_N=1, A=0), item(1.0, ISO_N=1, A=1), item(2.0, ISO_N=0)])
    print("writing a cell whose intent has no ground pin")
    with pytest.raises(LibertyError, match="probe: the intent gives no ground pin"):
        write_library("probe", [record], {"probe": intent}, {"probe": 10.0})

# Dimrail command line tests

import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dimrail.cli import CONFIG, intent_for, library_layouts  # noqa: E402
from dimrail.netlist import extract, read_netlist  # noqa: E402
from dimrail.rules import Checker  # noqa: E402
from layout.build import build  # noqa: E402

CASES = ROOT / "tests" / "cases" / "dimrail"
DIMRAIL = Path(sys.executable).parent / "dimrail"
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds",
               "sg13g2_stdcell.gds")
KIT_CELLS = ("sg13g2_tiehi", "sg13g2_tielo", "sg13g2_antennanp")
CLEAN, FIRED, FAILED = 0, 1, 2


def dimrail(*arguments, cwd, env=None, command="check"):
    command = [str(DIMRAIL), command, *map(str, arguments)]
    print("  " + " ".join(command[1:]))
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL, env=env)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"    {line}")
    print(f"  exit {result.returncode}")
    return result


def case_arguments(case):
    return ["--netlist", CASES / f"{case}.cir", "--cell", case, "--intent", CASES / f"{case}.toml"]


# Check exit codes on hand-written cases

EXIT_CODES = [
    ("inverter", None, CLEAN),
    ("iso_latch", None, CLEAN),
    ("second_supply_1v20", None, CLEAN),
    ("pseudo_nmos_inverter", None, FIRED),
    ("pass_gate_float", None, FIRED),
    ("lv_clamp_vddh", None, FIRED),
    ("second_supply_1v25", None, FIRED),
    ("supply_discharge", "core_off", CLEAN),
    ("supply_discharge", "core_residue", FIRED),
    ("lsdn", "normal", CLEAN),
    ("lsdn", "vddh_off", FIRED),
    ("nmos_pass_inverter", None, FIRED),
    ("nmos_pass_restorer", None, CLEAN),
    ("tgate_inverter", None, CLEAN),
    ("pmos_pass_inverter", None, FIRED),
    ("core_one_hv_pmos", None, FIRED),
    ("lsup_pullup_removed", None, FIRED),
    ("lsup_pair_nmos", None, FIRED),
    ("lsup_pair_gate_a", None, FIRED),
    ("tap_no_value", None, CLEAN),
    ("magic_inverter", None, CLEAN),
    ("cdl_hierarchy", None, CLEAN),
    ("lowercase_pins", None, CLEAN),
    ("renamed_supplies", None, CLEAN),
]
SUMMARY = {CLEAN: "1 cells: 1 clean, 0 with findings, 0 not checked",
           FIRED: "1 cells: 0 clean, 1 with findings, 0 not checked"}


@pytest.mark.parametrize("case, mode, code", EXIT_CODES,
                         ids=[f"{case}-{mode or 'all'}" for case, mode, _ in EXIT_CODES])
def test_exit_code(tmp_path, case, mode, code):
    print(f"checking {case} in {mode or 'every mode'}")
    result = dimrail(*case_arguments(case), *(["--mode", mode] if mode else []), cwd=tmp_path)
    assert result.returncode == code
    assert result.stdout.splitlines()[-1] == SUMMARY[code]


def test_json_report(tmp_path):
    report = tmp_path / "report" / "lsdn.json"
    print(f"writing the lsdn findings to {report.name}")
    result = dimrail(*case_arguments("lsdn"), "--json", report, cwd=tmp_path)
    assert result.returncode == FIRED

    # Read back the one finding
    data = json.loads(report.read_text())
    cells = data["cells"]
    assert [(cell["cell"], cell["status"], cell["error"]) for cell in cells] == [("lsdn", "findings", None)]
    assert cells[0]["findings"] == [{
        "cell": "lsdn", "rule": "static path", "mode": "vddh_off", "state": "A=float",
        "nets": ["VDD", "A_N", "VSS"], "devices": ["P_IN", "N_IN"], "figure": "VDD 1.2 V to VSS 0 V"}]
    assert "lsdn  static path  vddh_off  A=float" in result.stdout


# Check input that must be refused

REFUSED = [
    ("garbled", "cannot read netlist"),
    ("nmos_pass_garbled", "cannot read netlist"),
    ("rppd_load", "class rppd, which Dimrail does not know"),
    ("pin_missing", "pins EN of the intent are not in the netlist"),
    ("misnamed", "holds no subcircuit misnamed"),
    ("mode_missing_supply", "must give a voltage to each of"),
    ("mode_holds_output", "holds Y, which is no input"),
    ("ring_oscillator", "ring_oscillator: no fixed point"),
    ("tap_one_net", "tap_one_net.cir, line 5"),
    ("magic_three_terminals", "magic_three_terminals.cir, line 3"),
    ("child_label_missing", "pins pgate of the intent are not in the netlist"),
]


@pytest.mark.parametrize("case, message", REFUSED, ids=[case for case, _ in REFUSED])
def test_refused_case(tmp_path, case, message):
    print(f"checking {case}, which must not run")
    result = dimrail(*case_arguments(case), cwd=tmp_path)
    assert result.returncode == FAILED
    assert message in result.stdout


def test_unjudged_fight_after_findings(tmp_path):
    print("checking that a fight of no known type stops the check only after the other rules")
    report = tmp_path / "report.json"
    result = dimrail(*case_arguments("iso_lo_pass_from_y"), "--json", report, cwd=tmp_path)
    assert result.returncode == FAILED
    lines = result.stdout.splitlines()
    assert lines[1].startswith("iso_lo_pass_from_y  weak level  normal  A=0 ISO_N=1")
    assert any(line.endswith("unknown fall  ratio 1.000 at ss_cold  margin none  NOT JUDGED") for line in lines)
    assert "matches no fight type of the ratio margin study" in lines[-2]
    cell = json.loads(report.read_text())["cells"][0]
    assert (cell["status"], [finding["rule"] for finding in cell["findings"]]) == ("error", ["weak level"])


@pytest.mark.parametrize("case", ["inverter", "nmos_pass_inverter"])
def test_missing_netlist(tmp_path, case):
    print(f"checking {case} from a netlist that does not exist")
    result = dimrail("--netlist", tmp_path / f"{case}.cir", "--cell", case,
                     "--intent", CASES / f"{case}.toml", cwd=tmp_path)
    assert result.returncode == FAILED
    assert "does not exist" in result.stdout


def test_unknown_mode(tmp_path):
    print("asking lsdn for a mode it does not declare")
    result = dimrail(*case_arguments("lsdn"), "--mode", "core_off", cwd=tmp_path)
    assert result.returncode == FAILED
    assert "no mode core_off in the intent" in result.stdout


def test_netlist_without_cell(tmp_path):
    print("giving a netlist without --cell")
    result = dimrail("--netlist", CASES / "inverter.cir", "--intent", CASES / "inverter.toml", cwd=tmp_path)
    assert result.returncode == FAILED
    assert "a netlist needs --cell" in result.stdout


def test_nothing_to_check(tmp_path):
    print("giving neither a GDS nor a netlist")
    result = dimrail(cwd=tmp_path)
    assert result.returncode == FAILED
    assert "check needs a GDS or --netlist" in result.stderr


@pytest.mark.parametrize("cell", [None, "garbled"])
def test_garbled_gds(tmp_path, cell):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    print(f"checking a garbled GDS {'as ' + cell if cell else 'for its top cell'}")
    result = dimrail(gds, *(["--cell", cell] if cell else []), "--run", tmp_path / "run", cwd=tmp_path)
    assert result.returncode == FAILED
    assert "cannot read GDS" in result.stdout


def test_missing_gds(tmp_path):
    print("checking a GDS that does not exist")
    result = dimrail(tmp_path / "absent.gds", "--run", tmp_path / "run", cwd=tmp_path)
    assert result.returncode == FAILED
    assert "absent.gds does not exist" in result.stdout


def test_wrong_kit(tmp_path):
    print("checking a kit cell with PDK_ROOT on a kit that is not there")
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = dimrail("--netlist", CASES / "inverter.cir", "--cell", "sg13g2_inv_1", cwd=tmp_path, env=env)
    assert result.returncode == FAILED
    assert "cannot read LEF" in result.stdout


# Check kit cells extracted live

@pytest.fixture(scope="module")
def kit_netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    print(f"\nextracting {', '.join(KIT_CELLS)} from {KIT_GDS}")
    with ThreadPoolExecutor(max_workers=len(KIT_CELLS)) as pool:
        paths = pool.map(lambda cell: extract(KIT_GDS, cell, folder / cell), KIT_CELLS)
        return dict(zip(KIT_CELLS, paths))


@pytest.mark.parametrize("cell", KIT_CELLS)
def test_kit_cell(kit_netlists, tmp_path, cell):
    """Each of these kit cells is clean.

    sg13g2_antennanp holds nothing but its two antenna diodes, from VSS to A and from A to VDD.
    The netlist reader keeps a diode's nets, so pin A is found, but the switch graph is built from
    transistors alone, because a diode that is never forward biased conducts nothing. With no
    transistor there is no path, gate, output or fight to report, and A is driven in every state,
    so a finding on this cell would be a fault in Dimrail."""
    netlist = kit_netlists[cell]
    circuit = read_netlist(netlist, cell)
    print(f"checking {cell}: {len(circuit.transistors)} transistors, {len(circuit.diodes)} diodes")
    if cell == "sg13g2_antennanp":
        assert (len(circuit.transistors), len(circuit.diodes)) == (0, 2)
    assert Checker(circuit, intent_for(cell)).run() == []

    # Run the same netlist through the command line
    result = dimrail("--netlist", netlist, "--cell", cell, cwd=tmp_path)
    assert result.returncode == CLEAN
    assert result.stdout.splitlines()[-1] == SUMMARY[CLEAN]


# Check the library that the sign-off configuration lists

def library_config(tmp_path, cells, layout):
    config = tmp_path / "dimrail.toml"
    config.write_text("[library]\ncells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]\n"
                      f'layout = "{layout}"\n')
    return config


def test_library_cell_without_layout(tmp_path):
    cells = list(library_layouts(CONFIG))
    missing = cells[len(cells) // 2]
    print(f"copying the built layouts of {len(cells)} listed cells, all but {missing}")
    folder = tmp_path / "gds"
    folder.mkdir()
    for cell in cells:
        built = ROOT / "build" / "gds" / f"{cell}.gds"
        assert built.is_file(), f"{built} is missing; run make first"
        if cell != missing:
            shutil.copy(built, folder)

    # Check the copy, which must stop at the missing cell only after the others
    config = library_config(tmp_path, cells, f"{folder}/{{cell}}.gds")
    report = tmp_path / "lib.json"
    result = dimrail("--config", config, "--json", report, command="lib", cwd=tmp_path)
    assert result.returncode == FAILED
    assert f"dimrail: {missing} is listed in {config} but has no layout {folder / missing}.gds" in result.stderr
    summary = result.stdout.splitlines()[-1]
    assert summary.startswith(f"{len(cells)} cells: ") and summary.endswith(", 1 not checked")
    statuses = {cell["cell"]: (cell["status"], cell["error"]) for cell in json.loads(report.read_text())["cells"]}
    assert list(statuses) == cells
    assert statuses[missing] == ("error", f"{folder / missing}.gds does not exist; run make first")
    assert all(status != "error" for cell, (status, _) in statuses.items() if cell != missing)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("[library\ncells = [\"di_lsup_x1\"]\n", "cannot read"),
    ('[library]\ncells = []\nlayout = "{cell}.gds"\n', "[library] cells must list the cells by name"),
    ('[library]\ncells = ["di_lsup_x1"]\n', "[library] layout must be a path that holds {cell}"),
    ('[routed]\ngds = "block.gds"\n', "has no [library] table"),
], ids=["missing", "garbled", "no_cells", "no_layout", "no_library"])
def test_library_config_refused(tmp_path, text, message):
    config = tmp_path / "dimrail.toml"
    if text is not None:
        config.write_text(text)
    print(f"checking the library of a configuration that {'does not exist' if text is None else 'is wrong'}")
    result = dimrail("--config", config, "--json", tmp_path / "lib.json", command="lib", cwd=tmp_path)
    assert result.returncode == FAILED
    assert message in result.stderr
    assert not (tmp_path / "lib.json").exists()


# Check freshly built di_ cells, from the kit deck's extraction, signoff's extraction and the CDL

def judged(report):
    cell = json.loads(report.read_text())["cells"][0]
    findings = sorted((finding["rule"], finding["mode"], finding["state"]) for finding in cell["findings"])
    # Leave out the stored levels, which name the seeded net of each netlist
    fights = sorted((fight["mode"], re.sub(r" \[.*\]", "", fight["change"]), fight["kind"], fight["direction"],
                     fight["point"], round(fight["ratio"], 3)) for fight in cell["fights"])
    return cell["status"], findings, fights


@pytest.mark.parametrize("cell", ["di_iso_lo_x1", "di_lsup_x1", "di_lsdn_x1", "di_iso_latch_x1", "di_lsup_x2",
                                  "di_lsdn_x2", "di_iso_hi_x1"])
def test_built_cell(tmp_path, cell):
    print(f"building {cell} into {tmp_path}")
    gds = build(cell, tmp_path / "gds", tmp_path / "magic")
    print(f"checking {gds.name}")
    result = dimrail(gds, "--run", tmp_path / "dimrail", "--json", tmp_path / "kit.json", cwd=tmp_path)
    assert result.returncode == CLEAN
    assert result.stdout.splitlines()[-1] == SUMMARY[CLEAN]

    # Read the same cell from signoff's extraction and from its schematic
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert extracted.is_file(), f"{extracted} is missing; run make first"
    reports = {"kit": judged(tmp_path / "kit.json")}
    for name, netlist in (("signoff", extracted), ("cdl", ROOT / "cells" / cell / f"{cell}.cdl")):
        result = dimrail("--netlist", netlist, "--cell", cell, "--json", tmp_path / f"{name}.json", cwd=tmp_path)
        assert result.returncode == CLEAN
        reports[name] = judged(tmp_path / f"{name}.json")
    print(f"  {reports['kit']}")
    assert reports["signoff"] == reports["kit"] == reports["cdl"]


def test_child_labels_in_gds(tmp_path):
    # Put di_lsdn_x1 inside a parent that labels its A and Y pins IN and OUT, and leave out the
    # OUT label in a second parent. The kit deck names each net by both labels.
    print("building di_lsdn_x1 inside a parent with labels of its own")
    import klayout.db as db
    from layout.layers import METAL1_TEXT

    child = build("di_lsdn_x1", tmp_path / "gds", tmp_path / "magic")
    intent = (ROOT / "cells" / "di_lsdn_x1" / "intent.toml").read_text()
    intent = intent.replace("[pins.A]", "[pins.IN]").replace("[pins.Y]", "[pins.OUT]").replace('"A"', '"IN"')
    results = {}
    for name, labels in (("lsdn_parent", {"A": "IN", "Y": "OUT"}), ("lsdn_parent_missing", {"A": "IN"})):
        layout = db.Layout()
        layout.read(str(child))
        parent = layout.create_cell(name)
        parent.insert(db.CellInstArray(layout.cell("di_lsdn_x1").cell_index(), db.Trans()))
        layer = layout.layer(*METAL1_TEXT)
        for shape in layout.cell("di_lsdn_x1").shapes(layer).each():
            text = shape.text
            parent.shapes(layer).insert(db.Text(labels.get(text.string, text.string), text.trans))
        gds = tmp_path / f"{name}.gds"
        layout.write(str(gds), db.SaveLayoutOptions())
        (tmp_path / f"{name}.toml").write_text(intent.replace('cell = "di_lsdn_x1"', f'cell = "{name}"'))
        results[name] = dimrail(gds, "--cell", name, "--intent", tmp_path / f"{name}.toml", "--run",
                                tmp_path / "run", cwd=tmp_path)

    netlist = next((tmp_path / "run" / "lsdn_parent").glob("*.cir")).read_text()
    assert "A|IN" in netlist.replace("IN|A", "A|IN")
    assert results["lsdn_parent"].returncode == CLEAN
    assert results["lsdn_parent_missing"].returncode == FAILED
    assert "pins OUT of the intent are not in the netlist" in results["lsdn_parent_missing"].stdout


def test_makefile_cells_are_the_library():
    # The Makefile builds its own list of cells, which must be the library that dimrail lib checks
    text = (ROOT / "Makefile").read_text()
    listed = re.search(r"^CELLS := (.*)$", text, re.MULTILINE)
    assert listed, "no CELLS line in the Makefile"
    print(f"Makefile cells: {listed.group(1)}")
    assert listed.group(1).split() == list(library_layouts(CONFIG))

# Ratio rule tests

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dimrail.intent import read_intent  # noqa: E402
from dimrail.netlist import read_netlist  # noqa: E402
from dimrail.ratio import RatioError, RatioModel, read_margins  # noqa: E402
from dimrail.rules import Checker  # noqa: E402
from dimrail.unit_currents import TABLE, UnitError, per_square, read_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ratio"
OTHER_CASES = ROOT / "tests" / "cases" / "dimrail"
DIMRAIL = Path(sys.executable).parent / "dimrail"
KINDS = ("dcvsl.fall", "keeper.rise", "keeper.fall", "restorer.fall", "latch.fall")


def margins_file(tmp_path, values, name="margins.toml"):
    lines = ["# margins for a test"]
    for key, value in values.items():
        kind, direction = key.split(".")
        lines += [f"[{kind}.{direction}]", f"margin = {value}"]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def model(tmp_path, values=None, table=TABLE):
    values = values or {key: 0.5 for key in KINDS}
    return RatioModel(table, margins_file(tmp_path, values))


def check(case, ratio_model, folder=CASES):
    circuit = read_netlist(folder / f"{case}.cir", case)
    checker = Checker(circuit, read_intent(case, folder / f"{case}.toml"), ratio_model)
    findings = checker.run()
    for fight in checker.fights:
        print(f"  {fight.change}  {fight.net}  {fight.kind} {fight.direction}  ratio {fight.ratio:.4f} "
              f"at {fight.point}")
    return findings, checker.fights


# Find each kind of fight

def test_keeper_writes(tmp_path):
    print("writing a keeper latch from its pin, both ways")
    _, fights = check("keeper", model(tmp_path))
    found = {(fight.kind, fight.direction, fight.point) for fight in fights}
    assert found == {("keeper", "rise", "fs_cold"), ("keeper", "fall", "sf_cold")}
    assert all(fight.holders in (("N_KEEP",), ("P_KEEP",)) for fight in fights)


def test_restorer_writes(tmp_path):
    print("setting and resetting a level-restorer half latch")
    _, fights = check("restorer", model(tmp_path))
    found = {(fight.net, fight.kind, fight.direction, fight.holders) for fight in fights}
    assert found == {("X", "restorer", "fall", ("P_RST",)), ("Z", "latch", "fall", ("P_LAT",))}


def test_static_load_is_no_fight(tmp_path):
    print("checking that a pseudo-NMOS load, which holds nothing, is no ratio fight")
    findings, fights = check("pseudo_nmos_inverter", model(tmp_path), OTHER_CASES)
    assert fights == []
    assert {finding.rule for finding in findings} == {"static path"}


def test_keeper_rise_by_hand(tmp_path):
    # Writer: the four series PMOS of sg13g2_nor4_1 (1.12/0.13 um) in series with the transmission
    # gate (0.5/0.13 um NMOS beside 0.75/0.13 um PMOS). Holder: the keeper NMOS (0.3/0.5 um).
    # Read the rows of the length classes that these devices sit on
    table = read_table()
    point = "fs_cold"
    pmos = dict(table[("sg13_lv_pmos", point, "VSS", "VDD")])[0.13]
    nmos = dict(table[("sg13_lv_nmos", point, "VDD", "VDD")])
    stack = 1 / (4 / (1.12 / 0.13 * pmos))
    gate = 0.5 / 0.13 * nmos[0.13] + 0.75 / 0.13 * pmos
    writer = 1 / (1 / stack + 1 / gate)
    holder = 0.3 / 0.5 * nmos[0.5]
    _, fights = check("keeper", model(tmp_path))
    rule = next(fight.ratio for fight in fights if fight.direction == "rise")
    print(f"  by hand {writer / holder:.5f}, rule {rule:.5f}")
    assert rule == pytest.approx(writer / holder, rel=1e-9)


# Judge at the margin

@pytest.mark.parametrize("kind, case, scale, fires", [
    ("keeper.rise", "keeper", 1.001, True), ("keeper.rise", "keeper", 0.999, False),
    ("restorer.fall", "restorer", 1.001, True), ("restorer.fall", "restorer", 0.999, False),
])
def test_margin_limit(tmp_path, kind, case, scale, fires):
    _, fights = check(case, model(tmp_path))
    kind_name, direction = kind.split(".")
    ratio = min(fight.ratio for fight in fights if (fight.kind, fight.direction) == (kind_name, direction))
    values = {key: 0.1 for key in KINDS}
    values[kind] = ratio * scale
    print(f"judging {case} with the {kind} margin at {scale} times its ratio {ratio:.4f}")
    findings, _ = check(case, model(tmp_path, values))
    assert bool([finding for finding in findings if finding.rule == "ratio"]) == fires


def test_lsup_flip_passes_committed_margin():
    print("judging di_lsup_x1's schematic with the committed margins")
    circuit = read_netlist(ROOT / "cells" / "di_lsup_x1" / "di_lsup_x1.cdl", "di_lsup_x1")
    checker = Checker(circuit, read_intent("di_lsup_x1"))
    findings = checker.run()
    for fight in checker.fights:
        print(f"  {fight.change}  {fight.net}  ratio {fight.ratio:.4f} at {fight.point}, margin {fight.margin}")
    assert [finding for finding in findings if finding.rule == "ratio"] == []
    assert len(checker.fights) == 2 and all(fight.kind == "dcvsl" for fight in checker.fights)


# Pick the worst cold point, with the table's rows in either order

@pytest.mark.parametrize("weak_point, reverse", [("ss_cold", False), ("ss_cold", True),
                                                 ("fs_cold", False), ("fs_cold", True)])
def test_worst_point(tmp_path, weak_point, reverse):
    lines = TABLE.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    header, *rows = [line for line in lines if not line.startswith("#")]

    # Weaken the hv pull-down at one point until it is the worst
    edited = []
    for row in rows:
        fields = row.split(",")
        if fields[0] == "sg13_hv_nmos" and fields[1] == weak_point:
            fields[5] = f"{float(fields[5]) * 0.5:.5e}"
        edited.append(",".join(fields))
    if reverse:
        edited.reverse()
    table = tmp_path / "units.csv"
    table.write_text("\n".join(comments + [header] + edited) + "\n")
    print(f"weakening the hv NMOS at {weak_point}, rows {'reversed' if reverse else 'in order'}")
    _, fights = check("restorer", model(tmp_path, table=table))
    assert {fight.point for fight in fights} == {weak_point}


# Refuse missing and garbled data

def test_missing_table(tmp_path):
    print("loading a unit-current table that does not exist")
    with pytest.raises(RatioError, match="cannot read unit currents"):
        RatioModel(tmp_path / "absent.csv", margins_file(tmp_path, {"dcvsl.fall": 0.5}))


HEADER = "device,point,gate,drain,length_um,amps_per_square\n"


@pytest.mark.parametrize("text, message", [
    ("device,point\nsg13_lv_nmos,tt\n", "header is"),
    ("device,point,gate,drain,amps_per_square\nsg13_lv_nmos,tt,VDD,VDD,1e-5\n", "header is"),
    (HEADER + "sg13_lv_nmos,tt,VDD,VDD,0.13,lots\n", "is not a number"),
    (HEADER + "sg13_lv_nmos,tt,VDD,VDD,short,1e-5\n", "is not a number"),
    (HEADER + "sg13_lv_nmos,tt,VDD\n", "has 3 fields"),
    (HEADER + "sg13_lv_nmos,tt,VDD,VDD,0.13,-1e-5\n", "is not positive"),
    (HEADER + "sg13_lv_nmos,tt,VDD,VDD,0,1e-5\n", "is not positive"),
    (HEADER + "sg13_lv_nmos,tt,VDD,VDD,0.13,1e-5\nsg13_lv_nmos,tt,VDD,VDD,0.13,2e-5\n", "repeats L"),
])
def test_garbled_table(tmp_path, text, message):
    path = tmp_path / "units.csv"
    path.write_text(text)
    print(f"loading a garbled unit-current table ({message})")
    with pytest.raises(RatioError, match=message):
        RatioModel(path, margins_file(tmp_path, {"dcvsl.fall": 0.5}))


# Current per square between length classes

def classes_table(tmp_path, rows):
    path = tmp_path / "units.csv"
    path.write_text(HEADER + "".join(f"sg13_lv_nmos,fs_cold,VDD,VDD,{length},{amps}\n" for length, amps in rows))
    return read_table(path)


@pytest.mark.parametrize("reverse", [False, True])
def test_length_classes(tmp_path, reverse):
    # Current per square that goes as L^0.5 between classes is exact on the log scales
    rows = [(0.25, 1e-5), (1.0, 2e-5), (4.0, 3e-5)]
    table = classes_table(tmp_path, rows[::-1] if reverse else rows)
    print(f"interpolating between length classes, rows {'reversed' if reverse else 'in order'}")
    values = {length: per_square(table, "sg13_lv_nmos", "fs_cold", "VDD", "VDD", length)
              for length in (0.25, 0.5, 1.0, 2.0, 4.0)}
    print("  " + ", ".join(f"{length:g} um: {amps:.4e}" for length, amps in values.items()))
    assert values[0.25] == pytest.approx(1e-5) and values[1.0] == pytest.approx(2e-5)
    assert values[4.0] == pytest.approx(3e-5)
    assert values[0.5] == pytest.approx(1e-5 * 2 ** 0.5)
    assert values[2.0] == pytest.approx((2e-5 * 3e-5) ** 0.5)

    # Lengths read back from a netlist may miss a class end by a rounding error
    for length, amps in ((0.25 * (1 - 1e-12), 1e-5), (4.0 * (1 + 1e-12), 3e-5)):
        assert per_square(table, "sg13_lv_nmos", "fs_cold", "VDD", "VDD", length) == pytest.approx(amps)


@pytest.mark.parametrize("length", [0.249, 4.01])
def test_length_outside_classes(tmp_path, length):
    table = classes_table(tmp_path, [(0.25, 1e-5), (1.0, 2e-5), (4.0, 3e-5)])
    print(f"asking for L = {length} um, just outside the classes")
    with pytest.raises(UnitError, match="outside its length classes"):
        per_square(table, "sg13_lv_nmos", "fs_cold", "VDD", "VDD", length)


def test_device_outside_classes_stops_rule(tmp_path):
    # A keeper longer than the longest class has no strength, so the check cannot judge it
    print("judging a keeper NMOS longer than the longest length class")
    text = (CASES / "keeper.cir").read_text()
    assert text.count("L=0.5u") == 2
    (tmp_path / "long.cir").write_text(text.replace("L=0.5u", "L=9u").replace("keeper", "long"))
    intent = (CASES / "keeper.toml").read_text().replace('"keeper"', '"long"')
    (tmp_path / "long.toml").write_text(intent)
    circuit = read_netlist(tmp_path / "long.cir", "long")
    checker = Checker(circuit, read_intent("long", tmp_path / "long.toml"), model(tmp_path))
    checker.run()
    print(f"  unjudged: {checker.unjudged}")
    assert checker.unjudged and all("outside its length classes" in text for text in checker.unjudged)


@pytest.mark.parametrize("text, message", [
    ("[dcvsl.fall\nmargin = 0.5\n", "cannot read margins"),
    ("[dcvsl.fall]\nmargin = -0.5\n", "no positive margin"),
    ("[dcvsl.fall]\nboundary = 0.5\n", "no positive margin"),
    ("dcvsl = 0.5\n", "is not a table"),
    ("# nothing\n", "no margin"),
])
def test_garbled_margins(tmp_path, text, message):
    path = tmp_path / "margins.toml"
    path.write_text(text)
    print(f"loading garbled margins ({message})")
    with pytest.raises(RatioError, match=message):
        read_margins(path)


def test_fight_without_margin(tmp_path):
    print("judging a keeper with no keeper margin")
    circuit = read_netlist(CASES / "keeper.cir", "keeper")
    checker = Checker(circuit, read_intent("keeper", CASES / "keeper.toml"), model(tmp_path, {"dcvsl.fall": 0.5}))
    assert checker.run() == []
    print(f"  unjudged: {checker.unjudged}")
    assert checker.unjudged and all("no margin for a keeper write" in text for text in checker.unjudged)
    assert not any(fight.judged() for fight in checker.fights)


def test_cli_exits_2_without_kit_stack(tmp_path):
    # The kit stacks that drive a writing pin come from the kit's CDL, so a missing kit must stop it
    print("checking that dimrail refuses a cell when the ratio data cannot be read")
    result = subprocess.run([str(DIMRAIL), "check", "--netlist", CASES / "keeper.cir", "--cell", "keeper",
                             "--intent", CASES / "keeper.toml"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path / "nokit")})
    print(result.stdout[-400:])
    assert result.returncode == 2


# Plant the weak_pulldown fault in a copy of the cell

def test_weak_pulldown_fires_ratio_only(tmp_path):
    from layout.build import build

    copy = tmp_path / "project"
    shutil.copytree(ROOT / "cells" / "di_lsup_x1", copy / "cells" / "di_lsup_x1")
    patch = ROOT / "tests" / "cases" / "faults" / "weak_pulldown.patch"
    print(f"applying {patch.name} to a copy of the cell")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PULL_DOWN_W, OUT_N_W = 900, 1000" in (copy / "cells" / "di_lsup_x1" / "di_lsup_x1.py").read_text()

    print("building the patched layout and checking it")
    gds = build("di_lsup_x1", tmp_path / "gds", tmp_path / "magic", cells_dir=copy / "cells")
    result = subprocess.run([str(DIMRAIL), "check", str(gds), "--cell", "di_lsup_x1", "--intent",
                             str(copy / "cells" / "di_lsup_x1" / "intent.toml"), "--run", str(tmp_path / "run"),
                             "--json", str(tmp_path / "report.json")], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 1
    report = json.loads((tmp_path / "report.json").read_text())
    rules = {finding["rule"] for finding in report["cells"][0]["findings"]}
    assert rules == {"ratio"}


def test_study_page_states_the_margins():
    # The margins table of the Ratio margin study must be the file that the rule reads
    page = (ROOT / "doc" / "studies" / "ratio_margin.rst").read_text()
    table = page[page.index(".. list-table:: Margins in dimrail/data/margins.toml"):]
    table = table[:table.index("\n\n", table.index("* - "))]
    rows = [row.split("\n") for row in table.split("   * - ")[2:]]
    stated = {row[0].strip(): float(row[3].strip().removeprefix("- ")) for row in rows}
    committed = {f"{kind}.{direction}": value for (kind, direction), value in read_margins().items()}
    print(f"study page {stated}, margins file {committed}")
    assert stated == committed

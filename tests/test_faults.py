# Fault case tests

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dimrail.netlist import read_netlist  # noqa: E402

FAULTS = ROOT / "tests" / "cases" / "faults"
DIMRAIL = Path(sys.executable).parent / "dimrail"
CLEAN, FIRED = 0, 1

# Each fault: the cell it is planted in, a schematic line that the patched copy must hold (or, after
# a "-", must no longer hold), and the rules it fires
CASES = {
    "lv_nmos_on_vddh": ("di_lsup_x1", "MN_x X A VSS VSS sg13_lv_nmos w=1.9u l=0.13u", {"domain"}),
    "pseudo_nmos_load": ("di_iso_lo_x1", "MP_load X VSS VDD VDD sg13_lv_pmos w=0.3u l=0.13u", {"static path"}),
    "iso_pins_swapped": ("di_iso_lo_x1", "MN_pass X A ISO_N VSS sg13_lv_nmos w=0.5u l=0.13u", {"static path"}),
    "keeper_removed": ("di_iso_latch_x1", "-MN_keep X XB VSS VSS sg13_hv_nmos w=0.3u l=0.45u", {"floating"}),
}


def copy_cell(cell, project):
    # Copy the layout builders too, since a fault may sit in the code that a cell shares
    shutil.copytree(ROOT / "cells" / cell, project / "cells" / cell)
    shutil.copytree(ROOT / "layout", project / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    return project


def apply(name, project):
    patch = FAULTS / f"{name}.patch"
    print(f"applying {patch.name} to a copy of the cell and the layout builders")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def check(cell, project, work):
    """Build the copy, run dimrail check on it and return the exit status and the findings."""
    print(f"building {cell} from {project.name}")
    result = subprocess.run([sys.executable, "-m", "layout.build", cell, "--out", str(work / "gds"),
                             "--run", str(work / "magic")], cwd=project, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    gds = work / "gds" / f"{cell}.gds"
    command = [str(DIMRAIL), "check", str(gds), "--cell", cell,
               "--intent", str(project / "cells" / cell / "intent.toml"),
               "--run", str(work / "run"), "--json", str(work / "report.json")]
    print(f"checking {cell} with dimrail")
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}")
    print(f"  exit {result.returncode}")
    report = json.loads((work / "report.json").read_text())
    return result.returncode, report["cells"][0]["findings"]


def plant(name, tmp_path):
    """Check the unpatched copy, then plant the fault and check it again."""
    cell, line, _ = CASES[name]
    project = copy_cell(cell, tmp_path / "project")

    # Check the unpatched copy first, so that only the patch can make a rule fire
    status, findings = check(cell, project, tmp_path / "clean")
    assert (status, findings) == (CLEAN, [])

    # Plant the fault
    apply(name, project)
    schematic = (project / "cells" / cell / f"{cell}.cdl").read_text()
    if line.startswith("-"):
        assert line[1:] not in schematic
    else:
        assert line in schematic
    return check(cell, project, tmp_path / "fault")


def rules_of(findings):
    return {finding["rule"] for finding in findings}


# Read the patch headers

def test_patches_say_deliberate():
    patches = sorted(FAULTS.glob("*.patch"))
    assert {f"{name}.patch" for name in CASES} <= {patch.name for patch in patches}
    for patch in patches:
        header = patch.read_text().split("\ndiff ")[0]
        print(f"reading the header of {patch.name}")
        assert "deliberate test bug" in header.lower()


# Plant each fault

def test_lv_nmos_on_vddh_fires_domain_only(tmp_path):
    status, findings = plant("lv_nmos_on_vddh", tmp_path)
    assert status == FIRED
    assert rules_of(findings) == CASES["lv_nmos_on_vddh"][2]

    # Confirm that the kit extracts the pull-down as lv, which it does only outside the thick oxide
    print("reading the extracted netlist of the patched copy")
    netlist = tmp_path / "fault" / "run" / "di_lsup_x1" / "di_lsup_x1_extracted.cir"
    devices = read_netlist(netlist, "di_lsup_x1").transistors
    lv_pull_downs = [device for device in devices
                     if (device.kind, device.oxide) == ("n", "lv") and device.w == pytest.approx(1.9)]
    assert len(lv_pull_downs) == 1
    assert all(finding["figure"].startswith("lv ") and finding["figure"].endswith(" at 3.3 V")
               for finding in findings)


def test_pseudo_nmos_load_fires_static_path_only(tmp_path):
    status, findings = plant("pseudo_nmos_load", tmp_path)
    assert status == FIRED
    assert rules_of(findings) == CASES["pseudo_nmos_load"][2]
    assert {finding["mode"] for finding in findings} == {"normal", "isolated"}


def test_iso_pins_swapped_fires_static_path_when_isolated(tmp_path):
    status, findings = plant("iso_pins_swapped", tmp_path)
    assert status == FIRED
    assert rules_of(findings) == CASES["iso_pins_swapped"][2]
    assert {finding["mode"] for finding in findings} == {"isolated"}
    assert {finding["state"] for finding in findings} == {"ISO_N=0 A=float"}


def test_keeper_removed_fires_floating_only(tmp_path):
    status, findings = plant("keeper_removed", tmp_path)
    assert status == FIRED
    assert rules_of(findings) == CASES["keeper_removed"][2]

    # X has no label in the layout, so the extracted net is known by the one inverter that it gates
    assert len({tuple(finding["nets"]) for finding in findings}) == 1
    assert {finding["figure"] for finding in findings} == {"gates a device"}
    assert all(len(finding["devices"]) == 2 for finding in findings)
    assert {finding["mode"] for finding in findings} == {"normal", "isolated"}

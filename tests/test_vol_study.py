# Pseudo-NMOS output level study

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "studies" / "vol.py"
GUIDE = ROOT / "doc" / "studies" / "vol.rst"

spec = importlib.util.spec_from_file_location("vol_study", SCRIPT)
vol = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vol)

# A factor of 2 in either level must fail
TOLERANCE = 0.05


def guide_rows():
    """Rows of every list-table in the guide, as lists of cell texts."""
    rows = []
    for line in GUIDE.read_text().splitlines():
        first = re.match(r"^\s*\* - (.*)$", line)
        more = re.match(r"^\s+- (.*)$", line)
        if first:
            rows.append([first[1].strip()])
        elif more and rows:
            rows[-1].append(more[1].strip())
    return rows


def stated_levels(family, corner, ratio):
    found = [row for row in guide_rows()
             if len(row) == 10 and row[:2] == [family, corner] and row[2] == f"{ratio:g}"]
    assert len(found) == 1, f"the guide holds {len(found)} rows for {family} at {corner}, ratio {ratio:g}"
    row = found[0]
    return float(row[3]) / 1e3, float(row[7]) / 1e3


def test_lv_tt_point_matches_guide(tmp_path):
    family, corner, ratio = "lv", "tt", 0.3
    nmos, pmos, _ = vol.FAMILIES[family]
    formula_stated, ngspice_stated = stated_levels(family, corner, ratio)
    print(f"guide: {family} at {corner}, ratio {ratio:g}: short form {formula_stated * 1e3:.1f} mV, "
          f"ngspice {ngspice_stated * 1e3:.1f} mV")

    # Extract both devices afresh
    pull = vol.extract(nmos, corner, tmp_path)
    load = vol.extract(pmos, corner, tmp_path)
    for device in (pull, load):
        print(f"extracted {device.model}: V_T {device.vt:.3f} V, k' {device.kprime * 1e6:.1f} uA/V2, "
              f"V_DSAT {device.vdsat:.3f} V")
    formula = vol.formula(pull, load, ratio)

    # Simulate the inverter
    level = vol.inverter((family, corner, ratio, tmp_path))
    print(f"now: short form {formula * 1e3:.1f} mV, ngspice {level * 1e3:.1f} mV")

    assert abs(formula / formula_stated - 1) < TOLERANCE
    assert abs(level / ngspice_stated - 1) < TOLERANCE


def test_garbled_sweep_raises():
    header = "v-sweep i(vdl)\n"
    print("feeding the sweep reader a bad header, a garbled line and no rows")
    with pytest.raises(vol.VolError, match="header"):
        vol.read_columns("Index v-sweep i(vdl)\n0 0 1e-3\n", ["v-sweep", "i(vdl)"], "garbled")
    with pytest.raises(vol.VolError, match="line 3"):
        vol.read_columns(header + "0 1e-3\n0.01 1.2e-3 junk\n", ["v-sweep", "i(vdl)"], "garbled")
    with pytest.raises(vol.VolError, match="line 2"):
        vol.read_columns(header + "0 nan\n", ["v-sweep", "i(vdl)"], "garbled")
    with pytest.raises(vol.VolError, match="no rows"):
        vol.read_columns(header, ["v-sweep", "i(vdl)"], "garbled")


def test_short_sweep_raises(tmp_path):
    print("feeding the sweep reader a sweep that stops early, and a missing file")
    short = tmp_path / "short.txt"
    short.write_text("v-sweep i(vdl)\n0 0\n0.01 1e-6\n")
    with pytest.raises(vol.VolError, match="does not run"):
        vol.read_sweep(short, "i(vdl)", 1.2)
    with pytest.raises(vol.VolError, match="missing"):
        vol.read_sweep(tmp_path / "absent.txt", "i(vdl)", 1.2)


def test_missing_level_raises(tmp_path):
    print("feeding the level reader text without v(out), then a deck with an unknown device")
    with pytest.raises(vol.VolError, match="0 values"):
        vol.read_level("No. of Data Rows : 1\nv(out) = \n", "garbled")
    with pytest.raises(vol.VolError, match="0 values"):
        vol.read_level("v(out) = 4.5e-02 V\n", "garbled")

    deck = vol.inverter_deck("lv", "tt", 0.3).replace("sg13_lv_pmos", "sg13_lv_nothing")
    with pytest.raises(vol.VolError):
        _, stdout = vol.simulate(tmp_path / "broken", deck)
        vol.read_level(stdout, "broken deck")

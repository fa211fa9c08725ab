# Kit bounds tests

import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout.kit_bounds import (ACTIV, NWELL, PR_BOUNDARY, PSD, KitError,  # noqa: E402
                               read_kit)

WIDTH = 6240
HEIGHT = 3780
NWELL_NAMES = ("nwell_bottom", "nwell_top", "nwell_side_reach", "nwell_bottom_near_side",
               "pmos_psd_bottom", "pmos_psd_top", "pmos_psd_side_reach")
GDS_NAMES = NWELL_NAMES + ("tap_psd_bottom", "tap_psd_top", "tap_psd_side_reach",
                           "tap_psd_past_vss", "tap_activ_bottom", "tap_activ_top",
                           "tap_activ_past_vss", "ntap_activ_bottom", "ntap_activ_top")


@dataclass
class Cell:
    name: str
    width: int = WIDTH
    extra: dict = field(default_factory=dict)
    without: tuple = ()
    vss: tuple = (-220, 220)
    vdd: tuple = (3560, 4000)
    in_gds: bool = True
    in_lef: bool = True


def ordinary_shapes(width):
    # Draw the taps in pieces and the NWell tap around a hole, so that only a
    # merged reading with edge orientation gives the right strip edges.
    nwell = db.Polygon([db.Point(-240, 1750), db.Point(-240, 4170),
                        db.Point(width + 240, 4170), db.Point(width + 240, 1750)])
    return {
        PR_BOUNDARY: [db.Box(0, 0, width, HEIGHT)],
        NWELL: [nwell],
        PSD: [db.Box(-70, -180, width // 2, 180), db.Box(width // 2 - 100, -180, width + 70, 180),
              db.Box(-70, 1760, width + 70, 3600)],
        ACTIV: [db.Box(0, -150, width, 0), db.Box(0, 0, width, 150),
                db.Box(0, 3630, width, 3730), db.Box(0, 3830, width, 3930),
                db.Box(0, 3730, 2000, 3830), db.Box(2100, 3730, width, 3830),
                db.Box(310, 100, 1120, 1330), db.Box(310, 2075, 1120, 3700)],
    }


def um(value):
    return f"{value / 1000:g}"


def write_lef(path, cells, site=True):
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    if site:
        lines += ["SITE  CoreSite", "    CLASS       CORE ;", "    SYMMETRY    Y ;",
                  "    SIZE        0.48 BY 3.78 ;", "END  CoreSite", ""]
    for cell in cells:
        if not cell.in_lef:
            continue
        lines += [f"MACRO {cell.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;",
                  f"  SIZE {um(cell.width)} BY {um(HEIGHT)} ;", "  SITE CoreSite ;"]
        for pin, use, rail in (("VDD", "POWER", cell.vdd), ("VSS", "GROUND", cell.vss)):
            if rail is None:
                continue
            lines += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {use} ;",
                      f'    NETEXPR "{pin} {pin}!" ;', "    PORT", "      LAYER Metal1 ;",
                      f"        RECT 0 {um(rail[0])} {um(cell.width)} {um(rail[1])} ;",
                      "        RECT 0.33 0.2 0.59 1.2 ;", "    END", f"  END {pin}"]
        lines += ["  PIN A", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT",
                  "      LAYER Metal1 ;", "        RECT 0.31 1.52 0.625 1.85 ;", "    END",
                  "  END A", "  OBS", "    LAYER Metal1 ;", "      RECT 1 1 2 2 ;", "  END",
                  f"END {cell.name}", ""]
    lines.append("END LIBRARY")
    Path(path).write_text("\n".join(lines) + "\n")


def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for cell in cells:
        if not cell.in_gds:
            continue
        target = layout.create_cell(cell.name)
        shapes = ordinary_shapes(cell.width)
        for layer, extra in cell.extra.items():
            shapes[layer] = shapes[layer] + extra
        for layer, items in shapes.items():
            if layer in cell.without:
                continue
            index = layout.layer(*layer)
            for item in items:
                target.shapes(index).insert(item)
    layout.write(str(path))


def write_library(directory, cells, site=True):
    lef = Path(directory) / "cells.lef"
    gds = Path(directory) / "cells.gds"
    write_lef(lef, cells, site)
    write_gds(gds, cells)
    return lef, gds


# Check the real kit

def test_real_kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set on this machine"
    print("reading the sg13g2_stdcell LEF and GDS from $PDK_ROOT")
    kit = read_kit()
    print(f"measured {len(kit.cells)} cells, skipped {[(s.cell, s.reason) for s in kit.skipped]}")
    assert len(kit.cells) == 84
    assert kit.skipped == ()
    assert kit.dbu == pytest.approx(0.001)

    print("checking site and rails")
    assert (kit.site_name, kit.site_width, kit.site_height) == ("CoreSite", 480, 3780)
    assert kit.vss_rail == (-220, 220)
    assert kit.vdd_rail == (3560, 4000)
    assert kit.um(kit.vdd_rail[1]) == 4.0

    print("checking template edges")
    template = kit.template
    assert (template.nwell_bottom, template.nwell_top, template.nwell_side_reach) == (1750, 4170, 240)
    assert (template.pmos_psd_bottom, template.pmos_psd_top, template.pmos_psd_side_reach) == (1760, 3600, 70)
    assert (template.tap_psd_bottom, template.tap_psd_top, template.tap_psd_side_reach) == (-180, 180, 70)
    assert (template.tap_activ_bottom, template.tap_activ_top) == (-150, 150)
    assert (template.ntap_activ_bottom, template.ntap_activ_top) == (3630, 3930)

    print("checking worst case")
    worst = kit.worst
    assert (worst.nwell_bottom.value, worst.nwell_bottom.cell) == (1595, "sg13g2_dlhq_1")
    assert worst.nwell_bottom.cells == ("sg13g2_dlhq_1",)
    assert (worst.nwell_bottom_near_side.value, worst.nwell_bottom_near_side.cell) == (1615, "sg13g2_mux4_1")
    assert worst.nwell_top.value == 4170
    assert worst.nwell_side_reach.value == 300
    assert worst.nwell_side_reach.cells == ("sg13g2_dlhq_1", "sg13g2_slgcp_1")
    assert worst.nwell_side_reach.cell == "sg13g2_dlhq_1"
    assert worst.tap_activ_past_vss.value == 150
    assert worst.tap_psd_past_vss.value == 180
    assert len(worst.tap_psd_past_vss.cells) == 84
    for name in ("nwell_bottom", "nwell_bottom_near_side", "nwell_side_reach"):
        value = getattr(worst, name)
        print(f"  {name} {kit.um(value.value):.3f} um set by {value.cell}")


def test_module_report():
    print("importing layout.kit_bounds in a fresh interpreter")
    quiet = subprocess.run([sys.executable, "-c", "import layout.kit_bounds"], cwd=ROOT,
                           capture_output=True, text=True, check=True)
    assert quiet.stdout == "" and quiet.stderr == ""

    print("running python -m layout.kit_bounds")
    report = subprocess.run([sys.executable, "-m", "layout.kit_bounds"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    print(report.stdout)
    assert "1.595  sg13g2_dlhq_1" in report.stdout
    assert "1.615  sg13g2_mux4_1" in report.stdout
    assert "no cell skipped" in report.stdout


# Check worst case picks

NOTCH_LEFT, NOTCH_RIGHT = 2800, 3400
WORSE = {
    "nwell_bottom": ({NWELL: [db.Box(NOTCH_LEFT, 1749, NOTCH_RIGHT, 1750)]}, 1749),
    "nwell_bottom_near_side": ({NWELL: [db.Box(1000, 1749, 1500, 1750)]}, 1749),
    "nwell_top": ({NWELL: [db.Box(NOTCH_LEFT, 4170, NOTCH_RIGHT, 4171)]}, 4171),
    "nwell_side_reach": ({NWELL: [db.Box(WIDTH + 240, 1750, WIDTH + 241, 4170)]}, 241),
    "tap_activ_past_vss": ({ACTIV: [db.Box(0, -151, WIDTH, -150)]}, 151),
    "tap_psd_past_vss": ({PSD: [db.Box(-70, -181, WIDTH + 70, -180)]}, 181),
}
ORDINARY = {"nwell_bottom": 1750, "nwell_bottom_near_side": 1750, "nwell_top": 4170,
            "nwell_side_reach": 240, "tap_activ_past_vss": 150, "tap_psd_past_vss": 180}


@pytest.mark.parametrize("worse_first", [True, False], ids=["worse_first", "worse_second"])
@pytest.mark.parametrize("bound", sorted(WORSE))
def test_worst_pick(tmp_path, bound, worse_first):
    extra, value = WORSE[bound]
    worse, ordinary = ("cell_a", "cell_b") if worse_first else ("cell_b", "cell_a")
    print(f"{bound}: {worse} is worse at {value} nm, {ordinary} is ordinary")
    lef, gds = write_library(tmp_path, [Cell(worse, extra=extra), Cell(ordinary)])
    kit = read_kit(lef, gds)
    picked = getattr(kit.worst, bound)
    print(f"  picked {picked.value} nm from {picked.cells}")
    assert (picked.value, picked.cells) == (value, (worse,))
    assert picked.cell == worse
    for other, expected in ORDINARY.items():
        if other != bound and not (bound == "nwell_bottom_near_side" and other == "nwell_bottom"):
            assert getattr(kit.worst, other).value == expected, other


def test_worst_tie_takes_first_name(tmp_path):
    print("two identical cells tie on every bound")
    lef, gds = write_library(tmp_path, [Cell("cell_b"), Cell("cell_a")])
    kit = read_kit(lef, gds)
    for bound, expected in ORDINARY.items():
        picked = getattr(kit.worst, bound)
        assert (picked.value, picked.cell, picked.cells) == (expected, "cell_a", ("cell_a", "cell_b"))


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("touching_first", [True, False])
def test_near_side_band(tmp_path, side, touching_first):
    def notch(start, stop, bottom):
        if side == "right":
            start, stop = WIDTH - stop, WIDTH - start
        return {NWELL: [db.Box(start, bottom, stop, 1750)]}

    # Cut a deep notch that only touches the 2 um line and a shallow one 1 nm inside it
    touching = Cell("cell_a" if touching_first else "cell_b", extra=notch(2000, 2500, 1600))
    entering = Cell("cell_b" if touching_first else "cell_a", extra=notch(1999, 2500, 1700))
    print(f"{side} side: {touching.name} touches 2 um at 1600, {entering.name} enters at 1700")
    lef, gds = write_library(tmp_path, [touching, entering])
    kit = read_kit(lef, gds)
    print(f"  near side {kit.worst.nwell_bottom_near_side}, anywhere {kit.worst.nwell_bottom}")
    assert (kit.worst.nwell_bottom_near_side.value, kit.worst.nwell_bottom_near_side.cells) == \
        (1700, (entering.name,))
    assert (kit.worst.nwell_bottom.value, kit.worst.nwell_bottom.cells) == (1600, (touching.name,))


# Check the template

def test_template_takes_most_common(tmp_path):
    odd = {
        NWELL: [db.Box(-300, 1600, WIDTH + 300, 1750), db.Box(0, 4170, WIDTH, 4200)],
        PSD: [db.Box(-200, 1700, WIDTH, 1760), db.Box(0, -250, 100, -180), db.Box(0, 180, WIDTH, 200)],
        ACTIV: [db.Box(0, -200, WIDTH, -150), db.Box(0, 3500, WIDTH, 3630)],
    }
    print("cell_a and cell_e deviate on every edge, cell_b to cell_d are ordinary")
    cells = [Cell("cell_a", extra=odd), Cell("cell_b"), Cell("cell_c"), Cell("cell_d"),
             Cell("cell_e", extra=odd)]
    lef, gds = write_library(tmp_path, cells)
    kit = read_kit(lef, gds)
    template = kit.template
    print(f"  {template}")
    assert (template.nwell_bottom, template.nwell_top, template.nwell_side_reach) == (1750, 4170, 240)
    assert (template.pmos_psd_bottom, template.pmos_psd_top, template.pmos_psd_side_reach) == (1760, 3600, 70)
    assert (template.tap_psd_bottom, template.tap_psd_top, template.tap_psd_side_reach) == (-180, 180, 70)
    assert (template.tap_activ_bottom, template.tap_activ_top) == (-150, 150)
    assert (template.ntap_activ_bottom, template.ntap_activ_top) == (3630, 3930)
    assert kit.worst.nwell_bottom.cell == "cell_a"


@pytest.mark.parametrize("lower_first", [True, False])
def test_template_tie_takes_first_name(tmp_path, lower_first):
    lower = Cell("cell_a" if lower_first else "cell_b",
                 extra={NWELL: [db.Box(NOTCH_LEFT, 1700, NOTCH_RIGHT, 1750)]})
    upper = Cell("cell_b" if lower_first else "cell_a")
    print(f"{lower.name} has NWell bottom 1700, {upper.name} 1750, one vote each")
    lef, gds = write_library(tmp_path, [lower, upper])
    kit = read_kit(lef, gds)
    print(f"  template nwell_bottom {kit.template.nwell_bottom}")
    assert kit.template.nwell_bottom == (1700 if lower_first else 1750)


# Check skipped cells

def test_skipped_cells(tmp_path):
    cells = [Cell("cell_a"), Cell("fill_a", without=(NWELL,)), Cell("fill_b", without=(PR_BOUNDARY,)),
             Cell("lef_only", in_gds=False), Cell("gds_only", in_lef=False),
             Cell("no_taps", without=(ACTIV, PSD)), Cell("no_power", vdd=None)]
    print("library with cells that must be skipped for some bounds")
    lef, gds = write_library(tmp_path, cells)
    kit = read_kit(lef, gds)
    for skip in kit.skipped:
        print(f"  skipped {skip.cell}: {skip.reason} {skip.bounds}")
    reasons = {(skip.cell, skip.reason): skip.bounds for skip in kit.skipped}

    assert set(reasons[("fill_a", "no NWell, so it bounds no NWell edge and has no PMOS pSD")]) == set(NWELL_NAMES)
    assert set(reasons[("fill_b", "no prBoundary, so its width and origin are unknown")]) == set(GDS_NAMES)
    assert set(reasons[("lef_only", "not in the GDS")]) == set(GDS_NAMES)
    assert reasons[("no_taps", "no pSD crosses y = 0")]
    assert reasons[("no_taps", "no Activ crosses y = 0")]
    assert reasons[("no_taps", "no Activ crosses the top of its prBoundary")]
    assert reasons[("no_power", "no USE POWER pin in the LEF")] == ("vdd_rail",)
    assert set(reasons[("gds_only", "in the GDS but not in the LEF")]) == set(GDS_NAMES)
    assert {skip.cell for skip in kit.skipped} == {"fill_a", "fill_b", "lef_only", "gds_only",
                                                   "no_taps", "no_power"}
    assert kit.cells == ("cell_a", "fill_a", "no_power", "no_taps")
    assert kit.worst.nwell_bottom.cells == ("cell_a", "no_power", "no_taps")
    assert kit.worst.tap_activ_past_vss.cells == ("cell_a", "fill_a", "no_power")


# Check failures

def test_rails_disagree(tmp_path):
    print("cell_b has its VSS rail 10 nm taller than cell_a")
    lef, gds = write_library(tmp_path, [Cell("cell_a"), Cell("cell_b", vss=(-220, 230))])
    with pytest.raises(KitError, match="disagree on the USE GROUND rail"):
        read_kit(lef, gds)


def test_lef_and_gds_sizes_disagree(tmp_path):
    print("cell_a is 6.24 um wide in the LEF and 6.72 um in the GDS")
    lef, gds = write_library(tmp_path, [Cell("cell_a")])
    write_gds(gds, [Cell("cell_a", width=WIDTH + 480)])
    with pytest.raises(KitError, match="disagree"):
        read_kit(lef, gds)


def test_missing_lef(tmp_path):
    print("missing LEF")
    _, gds = write_library(tmp_path, [Cell("cell_a")])
    with pytest.raises(KitError, match="does not exist"):
        read_kit(tmp_path / "absent.lef", gds)


def test_missing_gds(tmp_path):
    print("missing GDS")
    lef, _ = write_library(tmp_path, [Cell("cell_a")])
    with pytest.raises(KitError, match="does not exist"):
        read_kit(lef, tmp_path / "absent.gds")


def test_garbled_lef(tmp_path):
    print("LEF with a RECT line cut short")
    lef, gds = write_library(tmp_path, [Cell("cell_a")])
    text = lef.read_text()
    rail = "RECT 0 -0.22 6.24 0.22 ;"
    assert rail in text
    lef.write_text(text.replace(rail, "RECT 0 -0.22 6.2", 1))
    with pytest.raises(KitError, match="cannot read RECT"):
        read_kit(lef, gds)


def test_truncated_lef(tmp_path):
    print("LEF cut off inside a MACRO")
    lef, gds = write_library(tmp_path, [Cell("cell_a")])
    text = lef.read_text()
    lef.write_text(text[:text.index("END VSS")])
    with pytest.raises(KitError, match="file ends inside"):
        read_kit(lef, gds)


def test_garbled_gds(tmp_path):
    print("GDS of random bytes")
    lef, gds = write_library(tmp_path, [Cell("cell_a")])
    gds.write_bytes(os.urandom(4096))
    with pytest.raises(KitError, match="cannot read GDS"):
        read_kit(lef, gds)


def test_gds_without_lef_cells(tmp_path):
    print("GDS whose only cell is not in the LEF")
    lef, gds = write_library(tmp_path, [Cell("cell_a")])
    write_gds(gds, [Cell("cell_z")])
    with pytest.raises(KitError, match="none of the cells"):
        read_kit(lef, gds)


def test_lef_without_site(tmp_path):
    print("LEF with no SITE CoreSite")
    lef, gds = write_library(tmp_path, [Cell("cell_a")], site=False)
    with pytest.raises(KitError, match="does not define"):
        read_kit(lef, gds)


def test_pdk_root_unset(monkeypatch):
    print("PDK_ROOT unset and no paths given")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        read_kit()

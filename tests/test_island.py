# VDDH island bound tests

import dataclasses
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout.island import (  # noqa: E402
    DECK_FILE, TABLE_FILE, diagonal, island_bounds, read_rules, tap_cut)
from layout.kit_bounds import KitError, Worst, read_kit  # noqa: E402
from layout import lsup  # noqa: E402
from layout.build import load_recipe  # noqa: E402
from layout.cell import CellLayout  # noqa: E402


@pytest.fixture(scope="module")
def kit():
    return read_kit()


@pytest.fixture(scope="module")
def rules():
    return read_rules()


def shifted(kit, bound, by):
    """A kit record whose worst case for one bound is moved by some nanometres."""
    worst = getattr(kit.worst, bound)
    moved = Worst(worst.value + by, "probe_cell", ("probe_cell",))
    return dataclasses.replace(kit, worst=dataclasses.replace(kit.worst, **{bound: moved}))


# Check the bounds against the kit as installed

def test_bounds_of_installed_kit(kit, rules):
    bounds = island_bounds(kit, rules)
    print(f"  island {bounds.bottom}..{bounds.top}, side {bounds.side}, P+ {bounds.p_bottom}..{bounds.p_top}, "
          f"oxide {bounds.oxide_bottom}..{bounds.oxide_top}, hv N+ {bounds.n_bottom}..{bounds.n_top}")
    assert (bounds.bottom, bounds.top, bounds.side) == (390, 1590, 2100)
    assert (bounds.p_bottom, bounds.p_top) == (700, 1280)
    assert (bounds.oxide_bottom, bounds.oxide_top) == (430, 3350)
    assert (bounds.n_bottom, bounds.n_top) == (2080, 3080)


def test_rules_of_installed_kit(rules):
    print(f"  rules {rules}")
    assert rules["NW_b1"] == 1800
    assert (rules["NW_c1_dig"], rules["NW_d1_dig"], rules["NW_e1_dig"]) == (310, 310, 240)
    assert rules["TGO_e"] == 860


# Move each worst case 10 nm past the installed kit and watch the bound follow

@pytest.mark.parametrize("bound, field, sign", [
    ("nwell_top", "top", -1),
    ("tap_activ_past_vss", "bottom", 1),
    ("nwell_side_reach", "side", 1),
])
def test_bound_follows_kit(kit, rules, bound, field, sign):
    before = getattr(island_bounds(kit, rules), field)
    after = getattr(island_bounds(shifted(kit, bound, 10), rules), field)
    print(f"  {bound} +10 nm moves {field} from {before} to {after}")
    assert after == before + sign * 10


def test_side_uses_the_corner(kit, rules):
    # A neighbour well that starts well above the island top allows a shorter side run
    low = island_bounds(kit, rules).side
    high = island_bounds(shifted(kit, "nwell_bottom_near_side", 600), rules).side
    print(f"  side {low} with the kit's near-side well, {high} with it 0.6 um higher")
    assert high < low


def test_no_room_for_p_plus(kit, rules):
    # Lower the row-above well 600 nm so the island top meets its bottom
    print("squeezing the island until no P+ fits")
    with pytest.raises(KitError, match="no room for hv P\\+"):
        island_bounds(shifted(kit, "nwell_top", 600), rules)


def test_oxide_above_p_plus(kit, rules):
    # A TGO.b 10 nm wider than the kit's puts the oxide edge 10 nm above where the P+ needs it
    print("pushing the thick oxide edge above the P+ band")
    assert island_bounds(kit, dict(rules, TGO_b=rules["TGO_b"] + 10)).oxide_bottom == 430
    with pytest.raises(KitError, match="thick oxide must start"):
        island_bounds(kit, dict(rules, TGO_b=rules["TGO_b"] + 20))


def test_diagonal():
    print("corner runs: straight, diagonal and clear")
    assert diagonal(1800, 0) == 1800
    assert diagonal(1800, 160) == 1795
    assert diagonal(1800, 1800) == 0
    assert diagonal(1800, 2000) == 0


# Check the rule reader on missing and garbled files

def copy_rule_files(tmp_path, kit_root):
    table = tmp_path / "table.json"
    deck = tmp_path / "deck.drc"
    table.write_text((kit_root / TABLE_FILE).read_text())
    deck.write_text((kit_root / DECK_FILE).read_text())
    return table, deck


@pytest.fixture
def rule_files(tmp_path, kit):
    return copy_rule_files(tmp_path, Path(kit.lef).parents[4])


def test_rule_files_copied(rule_files):
    table, deck = rule_files
    print("reading the copied rule files")
    assert read_rules(table, deck)["NW_b1"] == 1800


def test_missing_table(tmp_path, rule_files):
    print("reading a rule table that does not exist")
    with pytest.raises(KitError, match="cannot read DRC rule table"):
        read_rules(tmp_path / "absent.json", rule_files[1])


def test_garbled_table(rule_files):
    table, deck = rule_files
    table.write_text(table.read_text()[:500])
    print("reading a truncated rule table")
    with pytest.raises(KitError, match="no drc_rules table"):
        read_rules(table, deck)


def test_table_lacks_rule(rule_files):
    table, deck = rule_files
    data = json.loads(table.read_text())
    del data["drc_rules"]["NW_b1"]
    table.write_text(json.dumps(data))
    print("reading a rule table without NW_b1")
    with pytest.raises(KitError, match="no value for NW_b1"):
        read_rules(table, deck)


def test_table_value_not_number(rule_files):
    table, deck = rule_files
    data = json.loads(table.read_text())
    data["drc_rules"]["TGO_e"] = "wide"
    table.write_text(json.dumps(data))
    print("reading a rule table whose TGO_e is a word")
    with pytest.raises(KitError, match="TGO_e: 'wide' is not a number"):
        read_rules(table, deck)


def test_deck_lacks_digibnd_rule(rule_files):
    table, deck = rule_files
    deck.write_text(deck.read_text().replace('"NW.d1.dig"', '"NW.d1.other"'))
    print("reading a deck without NW.d1.dig")
    with pytest.raises(KitError, match="no rule NW.d1.dig"):
        read_rules(table, deck)


def test_deck_value_garbled(rule_files):
    table, deck = rule_files
    deck.write_text(deck.read_text().replace("inside DigiBnd = 0.24", "inside DigiBnd = about a quarter"))
    print("reading a deck whose NW.e1.dig value is words")
    with pytest.raises(KitError, match="NW.e1.dig gives no value"):
        read_rules(table, deck)


# Check that the up shifter refuses a cell the kit's bounds no longer fit

def test_lsup_fits_installed_kit(kit):
    recipe = load_recipe("di_lsup_x1")
    plan = lsup.floorplan(CellLayout("di_lsup_x1", recipe.SITES, kit), recipe.SIZES)
    island = plan["island"]
    print(f"  island x {island[0]}..{island[2]}, oxide x {plan['oxide'][0]}..{plan['oxide'][2]}")
    assert island[1:4:2] == (390, 1590)
    assert island[0] >= 2100 and recipe.SITES * 480 - island[2] >= 2100


def test_lsup_side_bound_limit(kit):
    # Neighbour wells 195 nm further in still fit on the right, 200 nm do not
    recipe = load_recipe("di_lsup_x1")
    print("planning di_lsup_x1 with neighbour wells 195 nm further in")
    lsup.floorplan(CellLayout("di_lsup_x1", recipe.SITES, shifted(kit, "nwell_side_reach", 195)), recipe.SIZES)
    print("planning di_lsup_x1 with neighbour wells 200 nm further in")
    cell = CellLayout("di_lsup_x1", recipe.SITES, shifted(kit, "nwell_side_reach", 200))
    with pytest.raises(lsup.LayoutError, match="island ends at"):
        lsup.floorplan(cell, recipe.SIZES)


# Put the substrate tap cut on the site grid

def test_lsup_tap_cut(kit):
    recipe = load_recipe("di_lsup_x1")
    plan = lsup.floorplan(CellLayout("di_lsup_x1", recipe.SITES, kit), recipe.SIZES)
    print(f"  island x {plan['island'][0]}..{plan['island'][2]}, tap cut {plan['tap_cut']}")
    assert plan["tap_cut"] == (2880, 8160)
    assert plan["tap_cut"][0] <= plan["island"][0] and plan["tap_cut"][1] >= plan["island"][2]


@pytest.mark.parametrize("left, right, cut", [
    (2880, 8160, (2880, 8160)),
    (2885, 8155, (2880, 8160)),
    (2875, 8165, (2400, 8640)),
])
def test_tap_cut_on_grid(kit, rules, left, right, cut):
    print(f"widening a cut from {left} to {right} nm to the site grid")
    assert tap_cut(left, right, kit, 21 * kit.site_width, rules) == cut


@pytest.mark.parametrize("left, right", [(475, 5000), (5000, 9605), (-10, 5000)])
def test_tap_cut_leaves_no_edge_tap(kit, rules, left, right):
    print(f"refusing a cut from {left} to {right} nm that reaches a cell edge on the grid")
    with pytest.raises(KitError, match="leaves no tap at a cell edge"):
        tap_cut(left, right, kit, 20 * kit.site_width, rules)


def test_tap_cut_site_narrower_than_activ_space(kit, rules):
    narrow = dataclasses.replace(kit, site_width=rules["Act_b"] - 5)
    print(f"refusing a tap cut on a {narrow.site_width} nm site")
    with pytest.raises(KitError, match="narrower than Act.b"):
        tap_cut(2000, 3000, narrow, 40 * narrow.site_width, rules)
    tap_cut(2000, 3000, dataclasses.replace(kit, site_width=rules["Act_b"]), 40 * rules["Act_b"], rules)

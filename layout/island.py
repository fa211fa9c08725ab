# VDDH island bounds

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .kit_bounds import KitError, kit_file, to_dbu

DRC = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks")
TABLE_FILE = DRC / "sg13g2_tech_default.json"
DECK_FILE = DRC / "sg13g2_maximal.drc"
GRID = 5

# Rules the island, its tap and the pin access need. The main deck takes its values from the JSON
# table, and only the maximal deck states the DigiBnd variants and the Metal2 endcap of Via1, so those
# are read from its output descriptions.
TABLE_RULES = ("NW_b", "NW_b1", "NW_c", "NW_f", "TGO_a", "TGO_b", "TGO_e",
               "pSD_c", "pSD_d1", "pSD_f", "pSD_i1", "pSD_j1", "Cnt_g1", "Act_b", "V1_a", "V1_c", "V1_c1",
               "Mn_b", "Mn_c")
DIGIBND_RULES = ("NW.c1.dig", "NW.d1.dig", "NW.e1.dig")
DECK_RULES = DIGIBND_RULES + ("M2.c1",)

_OUTPUT = re.compile(r'\.output\("([^"]+)",\s*"([^"]*)"\)')
_VALUE = re.compile(r"=\s*(-?[0-9.]+)\s*$")


def _read_text(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {what} {path}: {error}") from error


def _rule_dbu(value, dbu, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{where}: {value!r} is not a number")
    return to_dbu(value, dbu, where)


def read_rules(table=None, deck=None, dbu=0.001):
    """Rule values in database units, keyed as the JSON table names them."""
    table_path = kit_file(table, TABLE_FILE)
    deck_path = kit_file(deck, DECK_FILE)

    # Read the main deck's table
    try:
        values = json.loads(_read_text(table_path, "DRC rule table"))["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"{table_path}: no drc_rules table ({error})") from error
    rules = {}
    for name in TABLE_RULES:
        if name not in values:
            raise KitError(f"{table_path}: no value for {name}")
        rules[name] = _rule_dbu(values[name], dbu, f"{table_path}: {name}")

    # Read the DigiBnd rules
    found = dict(_OUTPUT.findall(_read_text(deck_path, "DRC deck")))
    for name in DECK_RULES:
        if name not in found:
            raise KitError(f"{deck_path}: no rule {name}")
        match = _VALUE.search(found[name])
        if match is None:
            raise KitError(f"{deck_path}: rule {name} gives no value in {found[name]!r}")
        rules[name.replace(".", "_")] = _rule_dbu(float(match.group(1)), dbu, f"{deck_path}: {name}")
    return rules


def up(value):
    return -(-value // GRID) * GRID


def diagonal(distance, offset):
    """Least run along one axis that keeps distance to a corner offset along the other."""
    if offset >= distance:
        return 0
    return up(math.ceil(math.sqrt(distance * distance - offset * offset)))


@dataclass(frozen=True)
class Island:
    bottom: int
    top: int
    side: int
    p_bottom: int
    p_top: int
    oxide_bottom: int
    oxide_top: int
    n_bottom: int
    n_top: int
    oxide_edge: int
    rules: dict


def island_bounds(kit, rules):
    """Bounds of a VDDH NWell island in the lower half of a row cell, in database units."""
    height = kit.site_height
    worst = kit.worst

    # Clear the wells above
    above = 2 * height - worst.nwell_top.value
    top = above - rules["NW_b1"]

    # The bottom clears the facing substrate tap and the same island mirrored across VSS.
    bottom = max(worst.tap_activ_past_vss.value + rules["NW_f"], up(-(-rules["NW_b"] // 2)))

    # Clear the side neighbour well
    side = worst.nwell_side_reach.value + diagonal(rules["NW_b1"],
                                                   worst.nwell_bottom_near_side.value - top)

    # Bound P+ and hv N+
    p_bottom = bottom + rules["NW_c1_dig"]
    p_top = top - rules["NW_c1_dig"]
    n_bottom = p_top + rules["pSD_i1"] + rules["pSD_j1"]
    n_top = above - rules["NW_d1_dig"]

    # Bound the thick oxide
    oxide_edge = up(rules["TGO_e"] // 2)
    oxide_bottom = max(worst.tap_activ_past_vss.value + rules["TGO_b"], oxide_edge)
    facing_ntap = 2 * height - kit.template.ntap_activ_top
    oxide_top = min(height - oxide_edge, facing_ntap - rules["TGO_b"])

    # Refuse a kit without room
    if p_top - p_bottom <= 0:
        raise KitError(f"no room for hv P+ in the island ({kit.um(bottom)} to {kit.um(top)} um)")
    if oxide_bottom > p_bottom - rules["TGO_a"]:
        raise KitError(f"thick oxide must start at {kit.um(oxide_bottom)} um, above "
                       f"{kit.um(p_bottom - rules['TGO_a'])} um where the island's P+ needs it")
    if n_top + rules["TGO_a"] > oxide_top:
        raise KitError(f"hv N+ up to {kit.um(n_top)} um leaves the thick oxide that must end at "
                       f"{kit.um(oxide_top)} um")
    if n_top <= n_bottom:
        raise KitError(f"no room for hv N+ above the island ({kit.um(n_bottom)} to {kit.um(n_top)} um)")
    return Island(bottom, top, side, p_bottom, p_top, oxide_bottom, oxide_top, n_bottom, n_top,
                  oxide_edge, dict(rules))


def tap_cut(left, right, kit, width, rules):
    """Cut in the substrate tap under an island, its ends widened out to the site grid.

    A cell in the row below shares the tap across the VSS line, at any site offset and either
    way round. With both ends on the site grid, two facing cuts overlap by whole sites or not at
    all, and a cut end meets a facing tap only at a cell edge, so the hole they leave is never
    narrower than Act.b."""
    site = kit.site_width
    if site < rules["Act_b"]:
        raise KitError(f"a {kit.um(site)} um site is narrower than Act.b ({kit.um(rules['Act_b'])} um), "
                       f"so no tap cut on the site grid clears it")
    start = left // site * site
    end = -(-right // site) * site
    if start <= 0 or end >= width:
        raise KitError(f"the tap cut from {kit.um(left)} to {kit.um(right)} um, widened to the site grid, "
                       f"leaves no tap at a cell edge ({kit.um(start)} to {kit.um(end)} um in {kit.um(width)} um)")
    return start, end

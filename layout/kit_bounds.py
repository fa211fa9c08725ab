# Standard cell row bounds

import argparse
import os
import sys
from collections import Counter
from dataclasses import dataclass, fields
from pathlib import Path

import klayout.db as db

from .lef_reader import LefError, read_lef

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)
RAIL_LAYER = "Metal1"
NEAR_SIDE_UM = 2.0

LIBRARY = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
LEF_FILE = LIBRARY / "lef" / "sg13g2_stdcell.lef"
GDS_FILE = LIBRARY / "gds" / "sg13g2_stdcell.gds"

NWELL_BOUNDS = ("nwell_bottom", "nwell_top", "nwell_side_reach")
NEAR_SIDE_BOUNDS = ("nwell_bottom_near_side",)
PMOS_PSD_BOUNDS = ("pmos_psd_bottom", "pmos_psd_top", "pmos_psd_side_reach")
TAP_PSD_BOUNDS = ("tap_psd_bottom", "tap_psd_top", "tap_psd_side_reach", "tap_psd_past_vss")
TAP_ACTIV_BOUNDS = ("tap_activ_bottom", "tap_activ_top", "tap_activ_past_vss")
NTAP_ACTIV_BOUNDS = ("ntap_activ_bottom", "ntap_activ_top")
GDS_BOUNDS = (NWELL_BOUNDS + NEAR_SIDE_BOUNDS + PMOS_PSD_BOUNDS + TAP_PSD_BOUNDS
              + TAP_ACTIV_BOUNDS + NTAP_ACTIV_BOUNDS)

WORST_SENSE = {
    "nwell_bottom": min,
    "nwell_bottom_near_side": min,
    "nwell_top": max,
    "nwell_side_reach": max,
    "tap_activ_past_vss": max,
    "tap_psd_past_vss": max,
}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Worst:
    value: int
    cell: str
    cells: tuple


@dataclass(frozen=True)
class Skip:
    cell: str
    reason: str
    bounds: tuple


@dataclass(frozen=True)
class Template:
    nwell_bottom: int
    nwell_top: int
    nwell_side_reach: int
    pmos_psd_bottom: int
    pmos_psd_top: int
    pmos_psd_side_reach: int
    tap_psd_bottom: int
    tap_psd_top: int
    tap_psd_side_reach: int
    tap_activ_bottom: int
    tap_activ_top: int
    ntap_activ_bottom: int
    ntap_activ_top: int


@dataclass(frozen=True)
class WorstCase:
    nwell_bottom: Worst
    nwell_bottom_near_side: Worst
    nwell_top: Worst
    nwell_side_reach: Worst
    tap_activ_past_vss: Worst
    tap_psd_past_vss: Worst


@dataclass(frozen=True)
class Kit:
    lef: str
    gds: str
    dbu: float
    site_name: str
    site_width: int
    site_height: int
    vss_rail: tuple
    vdd_rail: tuple
    template: Template
    worst: WorstCase
    cells: tuple
    skipped: tuple

    def um(self, value):
        return round(value * self.dbu, 9)


# Read the LEF

def _read_lef(path):
    try:
        return read_lef(path)
    except LefError as error:
        raise KitError(str(error)) from error


def to_dbu(value, dbu, where):
    scaled = value / dbu
    rounded = round(scaled)
    if abs(scaled - rounded) > 1e-6:
        raise KitError(f"{where}: {value} um is off the {dbu} um grid")
    return int(rounded)


# Find the site and rails

def _core_site(lef, dbu):
    names = sorted({macro.site for macro in lef.macros.values() if macro.site})
    if not names:
        raise KitError(f"{lef.path}: no MACRO names a SITE")
    if len(names) > 1:
        raise KitError(f"{lef.path}: cells name different sites {names}")
    name = names[0]
    if name not in lef.sites:
        raise KitError(f"{lef.path}: cells use SITE {name}, which the LEF does not define")
    (width, height), line = lef.sites[name]
    where = f"{lef.path}:{line}"
    return name, to_dbu(width, dbu, where), to_dbu(height, dbu, where)


def _rails(lef, dbu, use, skipped):
    bound = "vss_rail" if use == "GROUND" else "vdd_rail"
    found = {}
    for name in sorted(lef.macros):
        macro = lef.macros[name]
        width = to_dbu(macro.size[0], dbu, f"{lef.path}:{macro.size_line}")
        pins = [pin for pin in macro.pins if pin.use == use]
        if not pins:
            skipped.append(Skip(name, f"no USE {use} pin in the LEF", (bound,)))
            continue

        # Collect full-width rails
        spans = set()
        for pin in pins:
            for rect in pin.rects:
                if rect.layer != RAIL_LAYER:
                    continue
                where = f"{lef.path}:{rect.line}"
                x1, y1, x2, y2 = (to_dbu(value, dbu, where) for value in rect.box)

                # A rail may overhang the cell, because sg13g2_nor3_2 draws its VSS rail out to
                # 4.325 um in a 4.32 um cell.
                if min(x1, x2) <= 0 and max(x1, x2) >= width:
                    spans.add((min(y1, y2), max(y1, y2)))
        if not spans:
            skipped.append(Skip(name, f"no full-width {RAIL_LAYER} RECT on its USE {use} pin",
                                (bound,)))
            continue
        if len(spans) > 1:
            raise KitError(f"{lef.path}: MACRO {name} has several USE {use} rails {sorted(spans)}")
        found[name] = spans.pop()

    # Require the cells to agree
    values = sorted(set(found.values()))
    if not values:
        raise KitError(f"{lef.path}: no cell has a full-width {RAIL_LAYER} USE {use} rail")
    if len(values) > 1:
        examples = {value: next(name for name in sorted(found) if found[name] == value)
                    for value in values}
        listing = ", ".join(f"{cell} {value}" for value, cell in examples.items())
        raise KitError(f"{lef.path}: cells disagree on the USE {use} rail ({listing})")
    return values[0]


# Read and measure the GDS

def read_gds(path):
    if not Path(path).is_file():
        raise KitError(f"GDS {path} does not exist or is not a file")
    if not os.access(path, os.R_OK):
        raise KitError(f"GDS {path} is not readable")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"cannot read GDS {path}: {error}") from error
    return layout


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def _crossing(region, y):
    return [polygon for polygon in region.each()
            if polygon.bbox().bottom < y < polygon.bbox().top]


def _horizontal_edges(polygons, facing):
    # Merged region edges keep the inside on their right, so an edge running
    # in +x is a top edge and one running in -x is a bottom edge.
    heights = []
    for polygon in polygons:
        for edge in db.Region(polygon).edges().each():
            if edge.dy() == 0 and (edge.dx() > 0) == (facing == "top"):
                heights.append(edge.y1)
    return heights


def _box(polygons):
    box = db.Box()
    for polygon in polygons:
        box += polygon.bbox()
    return box


def _side_reach(box, width):
    return max(-box.left, box.right - width)


def _measure(layout, cell, width, height, near_side):
    values = {}
    skips = []
    nwell = _region(layout, cell, NWELL)
    psd = _region(layout, cell, PSD)
    activ = _region(layout, cell, ACTIV)

    # Measure NWell inside the cell
    if nwell.is_empty():
        skips.append(("no NWell, so it bounds no NWell edge and has no PMOS pSD",
                      NWELL_BOUNDS + NEAR_SIDE_BOUNDS + PMOS_PSD_BOUNDS))
    else:
        extent = nwell.bbox()
        inside = nwell & db.Region(db.Box(0, extent.bottom, width, extent.top))
        if inside.is_empty():
            skips.append(("no NWell inside its width", NWELL_BOUNDS))
        else:
            values["nwell_bottom"] = inside.bbox().bottom
            values["nwell_top"] = inside.bbox().top
            values["nwell_side_reach"] = _side_reach(extent, width)

        # Near side means NWell area strictly within 2 um of x = 0 or x = width, inside or outside the cell.
        bands = db.Region(db.Box(-near_side, extent.bottom, near_side, extent.top))
        bands.insert(db.Box(width - near_side, extent.bottom, width + near_side, extent.top))
        near = nwell & bands
        if near.is_empty():
            skips.append(("no NWell near either side", NEAR_SIDE_BOUNDS))
        else:
            values["nwell_bottom_near_side"] = near.bbox().bottom

        # Find the PMOS pSD
        pmos = [polygon for polygon in psd.overlapping(nwell).each()
                if not polygon.bbox().bottom < 0 < polygon.bbox().top]
        if not pmos:
            skips.append(("no pSD over its NWell apart from the tap", PMOS_PSD_BOUNDS))
        else:
            box = _box(pmos)
            values["pmos_psd_bottom"] = box.bottom
            values["pmos_psd_top"] = box.top
            values["pmos_psd_side_reach"] = _side_reach(box, width)

    # Measure substrate tap pSD
    tap_psd = _crossing(psd, 0)
    if not tap_psd:
        skips.append(("no pSD crosses y = 0", TAP_PSD_BOUNDS))
    else:
        box = _box(tap_psd)
        values["tap_psd_bottom"] = box.bottom
        values["tap_psd_top"] = min(y for y in _horizontal_edges(tap_psd, "top") if y > 0)
        values["tap_psd_side_reach"] = _side_reach(box, width)
        values["tap_psd_past_vss"] = -box.bottom

    # Measure substrate tap Activ
    tap_activ = _crossing(activ, 0)
    if not tap_activ:
        skips.append(("no Activ crosses y = 0", TAP_ACTIV_BOUNDS))
    else:
        bottom = _box(tap_activ).bottom
        values["tap_activ_bottom"] = bottom
        values["tap_activ_top"] = min(y for y in _horizontal_edges(tap_activ, "top") if y > 0)
        values["tap_activ_past_vss"] = -bottom

    # Measure NWell tap Activ
    ntap_activ = _crossing(activ, height)
    if not ntap_activ:
        skips.append(("no Activ crosses the top of its prBoundary", NTAP_ACTIV_BOUNDS))
    else:
        values["ntap_activ_bottom"] = max(
            y for y in _horizontal_edges(ntap_activ, "bottom") if y < height)
        values["ntap_activ_top"] = _box(ntap_activ).top

    return values, skips


def _most_common(samples):
    # Break a tie in favour of the value met first in cell name order.
    counts = Counter(value for _, value in samples)
    first = {}
    for index, (_, value) in enumerate(samples):
        first.setdefault(value, index)
    return max(counts, key=lambda value: (counts[value], -first[value]))


def _worst(samples, sense):
    value = sense(value for _, value in samples)
    cells = tuple(name for name, sample in samples if sample == value)
    return Worst(value, cells[0], cells)


# Build the kit record

def kit_file(path, relative):
    if path is not None:
        return Path(path)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set and no path was given for {relative.name}")
    return Path(root) / relative


def read_kit(lef=None, gds=None):
    lef_path = kit_file(lef, LEF_FILE)
    gds_path = kit_file(gds, GDS_FILE)
    if not lef_path.is_file():
        raise KitError(f"LEF {lef_path} does not exist or is not a file")
    lef_data = _read_lef(lef_path)
    layout = read_gds(gds_path)
    dbu = layout.dbu

    skipped = []
    site_name, site_width, site_height = _core_site(lef_data, dbu)
    vss_rail = _rails(lef_data, dbu, "GROUND", skipped)
    vdd_rail = _rails(lef_data, dbu, "POWER", skipped)

    # Match LEF and GDS cells
    if not any(layout.cell(name) is not None for name in lef_data.macros):
        raise KitError(f"{gds_path} contains none of the cells in {lef_path}")
    for cell in sorted(layout.top_cells(), key=lambda cell: cell.name):
        if cell.name not in lef_data.macros:
            skipped.append(Skip(cell.name, "in the GDS but not in the LEF", GDS_BOUNDS))

    # Measure every LEF cell
    near_side = to_dbu(NEAR_SIDE_UM, dbu, "near side distance")
    samples = {bound: [] for bound in GDS_BOUNDS}
    measured = []
    for name in sorted(lef_data.macros):
        macro = lef_data.macros[name]
        cell = layout.cell(name)
        if cell is None:
            skipped.append(Skip(name, "not in the GDS", GDS_BOUNDS))
            continue
        boundary = _region(layout, cell, PR_BOUNDARY)
        if boundary.is_empty():
            skipped.append(Skip(name, "no prBoundary, so its width and origin are unknown",
                                GDS_BOUNDS))
            continue
        if not boundary.is_box():
            raise KitError(f"{gds_path}: prBoundary of {name} is not one rectangle")
        box = boundary.bbox()
        if (box.left, box.bottom) != (0, 0):
            raise KitError(f"{gds_path}: prBoundary of {name} starts at "
                           f"({box.left}, {box.bottom}), not at the origin")
        where = f"{lef_data.path}:{macro.size_line}"
        size = tuple(to_dbu(value, dbu, where) for value in macro.size)
        if size != (box.width(), box.height()):
            raise KitError(f"{name}: LEF SIZE {size} and GDS prBoundary "
                           f"{(box.width(), box.height())} disagree")

        values, skips = _measure(layout, cell, box.width(), box.height(), near_side)
        for bound, value in values.items():
            samples[bound].append((name, value))
        for reason, bounds in skips:
            skipped.append(Skip(name, reason, bounds))
        measured.append(name)

    # Require every bound
    for bound, found in samples.items():
        if not found:
            raise KitError(f"no cell in {gds_path} gives {bound}")

    # Take common and worst values
    template = Template(**{item.name: _most_common(samples[item.name])
                           for item in fields(Template)})
    worst = WorstCase(**{item.name: _worst(samples[item.name], WORST_SENSE[item.name])
                         for item in fields(WorstCase)})
    return Kit(str(lef_path), str(gds_path), dbu, site_name, site_width, site_height,
               vss_rail, vdd_rail, template, worst, tuple(measured), tuple(skipped))


# Print the report

def _span(kit, span):
    return f"{kit.um(span[0]):.3f} .. {kit.um(span[1]):.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.kit_bounds",
                                     description="Report the sg13g2_stdcell row bounds.")
    parser.add_argument("--lef", help="cell LEF (default from $PDK_ROOT)")
    parser.add_argument("--gds", help="cell GDS (default from $PDK_ROOT)")
    arguments = parser.parse_args(argv)
    try:
        kit = read_kit(arguments.lef, arguments.gds)
    except KitError as error:
        print(f"kit_bounds: {error}", file=sys.stderr)
        return 1

    # Print site and rails
    print(f"LEF  {kit.lef}")
    print(f"GDS  {kit.gds}")
    print(f"{len(kit.cells)} cells measured, {len(kit.skipped)} skip records")
    print()
    print(f"{'row':<26}{'um':>16}")
    print(f"{kit.site_name + ' width':<26}{kit.um(kit.site_width):>16.3f}")
    print(f"{kit.site_name + ' height':<26}{kit.um(kit.site_height):>16.3f}")
    print(f"{'VSS rail y':<26}{_span(kit, kit.vss_rail):>16}")
    print(f"{'VDD rail y':<26}{_span(kit, kit.vdd_rail):>16}")

    # Print template edges
    print()
    print(f"{'template':<26}{'um':>16}")
    for item in fields(Template):
        print(f"{item.name:<26}{kit.um(getattr(kit.template, item.name)):>16.3f}")

    # Print worst case
    print()
    print(f"{'worst case':<26}{'um':>16}  cell")
    for item in fields(WorstCase):
        worst = getattr(kit.worst, item.name)
        others = len(worst.cells) - 1
        tied = ", ".join(worst.cells) if others < 3 else f"{worst.cell} and {others} more"
        print(f"{item.name:<26}{kit.um(worst.value):>16.3f}  {tied}")

    # Print skipped cells
    print()
    if not kit.skipped:
        print("no cell skipped")
    for skip in kit.skipped:
        print(f"skipped {skip.cell}: {skip.reason} ({', '.join(skip.bounds)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Up shifter array DRC

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import layers  # noqa: E402
from layout.build import build, load_recipe  # noqa: E402
from layout.island import read_rules  # noqa: E402
from layout.kit_bounds import read_kit  # noqa: E402
from layout.wells import WellError, island_spacing  # noqa: E402

CELL = "di_lsup_x1"
CELLS = ("di_lsup_x1", "di_lsup_x2")
TOP = "lsup_array"
BELOW_CELL = "sg13g2_dlhq_1"
SITES = 21
BESIDE_CELL = "sg13g2_slgcp_1"

# Sites from each upright shifter to the dlhq_1 under it: its right well end under the island,
# its well across the whole island, and its left well end under the island
BELOW_SITES = {"di_lsup_x1": (-2, 8, 4), "di_lsup_x2": (-2, 8, 10)}

PLANT_GAP = 1000
PLANT_SIZE = 700

DRC_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc")
DECKS = {
    "main": DRC_DIR / "ihp-sg13g2.drc",
    "maximal": DRC_DIR / "rule_decks" / "sg13g2_maximal.drc",
}


class DrcError(Exception):
    pass


class ReportError(Exception):
    pass


# Read a DRC report

@dataclass
class Report:
    top_cell: str
    rules: tuple
    findings: Counter
    markers: dict


_PATH_PART = re.compile(r"'((?:[^'\\]|\\.)*)'|([^.']+)")


def _category_name(text):
    # Markers quote each part of their rule path, as in 'NW.b1'
    return ".".join(quoted or bare for quoted, bare in _PATH_PART.findall(text or ""))


def _declared(categories, parent=""):
    for category in categories.findall("category"):
        name = parent + (category.findtext("name") or "")
        yield name
        nested = category.find("categories")
        if nested is not None:
            yield from _declared(nested, name + ".")


def read_report(path):
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"cannot read DRC report {path}: {error}") from error
    if root.tag != "report-database":
        raise ReportError(f"{path}: root element is <{root.tag}>, not <report-database>")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise ReportError(f"{path}: no <categories> or no <items> section")

    rules = tuple(_declared(categories))
    if not rules:
        raise ReportError(f"{path}: declares no rules")

    # Count the markers of each rule
    findings = Counter()
    markers = {}
    for item in items.findall("item"):
        rule = _category_name(item.findtext("category"))
        if rule not in rules:
            raise ReportError(f"{path}: a marker names undeclared rule {item.findtext('category')!r}")
        findings[rule] += 1
        markers.setdefault(rule, []).extend(value.text or "" for value in item.iter("value"))
    return Report(root.findtext("top-cell") or "", rules, findings, markers)


def listing(findings):
    return ", ".join(f"{rule} {count}" for rule, count in sorted(findings.items()))


# Run a kit deck

def run_deck(deck, gds, out_dir, top=TOP):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise DrcError("klayout is not on PATH")
    deck = Path(deck)
    report = Path(out_dir) / f"{deck.stem}.lyrdb"
    log = Path(out_dir) / f"{deck.stem}.log"
    report.unlink(missing_ok=True)

    # Both decks read the thread count from threads, and the main deck takes every core
    # when it is missing. Density is a deck of its own (rule_decks/density.drc) and is not
    # run, because its coverage windows are sized for a die and no cell array meets them.
    command = [klayout, "-b", "-r", str(deck),
               "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", f"topcell={top}",
               "-rd", "run_mode=flat", "-rd", "threads=1"]
    started = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, check=False)
    seconds = time.monotonic() - started
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise DrcError(f"{deck.name} exited with {result.returncode}, log {log}:\n{tail}")

    data = read_report(report)
    if data.top_cell != top:
        raise DrcError(f"{report} is for top cell {data.top_cell!r}, not {top!r}")
    return data, seconds


# Build the array

@dataclass
class Array:
    cell: str
    path: Path
    width: int
    island: db.Box
    below: str
    beside: str
    placements: list
    faced: list


def copy_cell(layout, gds, name):
    source = db.Layout()
    source.read(str(gds))
    found = source.cell(name)
    assert found is not None, f"{gds} has no cell {name}"
    assert source.dbu == layout.dbu, f"{gds} is on a {source.dbu} um grid"
    cell = layout.create_cell(name)
    cell.copy_tree(found)
    return cell


def merged(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()


def placement(left, width, height, row, mirrored=False):
    # Row 0 is upright, row -1 is flipped about the VSS line and row 1 about the VDD line
    code = {(False, False): db.Trans.R0, (False, True): db.Trans.M90,
            (True, False): db.Trans.M0, (True, True): db.Trans.R180}[(row != 0, mirrored)]
    return db.Trans(code, left + width if mirrored else left, 2 * height if row == 1 else 0)


def build_array(kit, cell_gds, below, beside, path, shifter=CELL):
    layout = db.Layout()
    layout.dbu = kit.dbu
    top = layout.create_cell(TOP)
    cells = {shifter: copy_cell(layout, cell_gds, shifter)}
    for name in (below, beside):
        cells[name] = copy_cell(layout, kit.gds, name)
    widths = {name: merged(layout, cell, layers.PR_BOUNDARY).bbox().width() for name, cell in cells.items()}
    width, height, site = widths[shifter], kit.site_height, kit.site_width

    # Find the VDDH island, the one NWell of the cell clear of the core well
    wells = merged(layout, cells[shifter], layers.NWELL)
    islands = [polygon.bbox() for polygon in wells.each() if polygon.bbox().top < kit.template.nwell_bottom]
    assert len(islands) == 1, f"{shifter} has {len(islands)} NWell islands below the core well"

    # Lay out the upright row
    uprights = [width + widths[beside] + index * width for index in range(4)]
    rows = [(beside, -widths[beside], 0, False), (shifter, 0, 0, False), (beside, width, 0, False),
            (shifter, uprights[0], 0, False), (shifter, uprights[1], 0, False),
            (shifter, uprights[2], 0, True), (shifter, uprights[3], 0, False)]

    # Put the worst well cell under three upright cells, then the shifter under itself
    faced = []
    for left, sites in zip((0, uprights[0], uprights[1]), BELOW_SITES[shifter]):
        rows.append((below, left + sites * site, -1, False))
        faced.append((islands[0].moved(left, 0), left + sites * site))
    rows.append((shifter, uprights[2], -1, True))
    rows.append((shifter, uprights[3], -1, False))

    # Fill the flipped row above
    for left in range(-widths[beside], uprights[3] + width, widths[below]):
        rows.append((below, left, 1, False))

    placements = []
    for placed, left, row, mirrored in rows:
        trans = placement(left, widths[placed], height, row, mirrored)
        top.insert(db.CellInstArray(cells[placed].cell_index(), trans))
        placements.append((placed, trans))

    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return Array(shifter, Path(path), width, islands[0], below, beside, placements, faced)


# Build the array of facing pairs

@dataclass(frozen=True)
class Pair:
    shared: str
    upper_mirrored: bool
    lower_mirrored: bool
    filled: bool
    offset: int

    def name(self):
        flips = "".join("M" if mirrored else "R" for mirrored in (self.upper_mirrored, self.lower_mirrored))
        return f"{self.shared} {flips} {'filled' if self.filled else 'bare'} {self.offset:+d}"


def facing_pairs(sites, lower_sites=None):
    """Every pairing of two cells across a shared rail: both orientations of each, every site
    offset at which they overlap, with fill in the neighbouring sites and without."""
    lower_sites = lower_sites or sites
    return [Pair(shared, upper, lower, filled, offset)
            for shared in ("VSS", "VDD") for upper in (False, True) for lower in (False, True)
            for filled in (False, True) for offset in range(1 - lower_sites, sites)]


def mirrored_pair(pair, sites, lower_sites):
    """The pair that is the mirror image of this one about a vertical line."""
    return Pair(pair.shared, not pair.upper_mirrored, not pair.lower_mirrored, pair.filled,
                sites - lower_sites - pair.offset)


def build_facing_array(kit, cell_gds, fill, path, pairs, shifter=CELL, lower=None, lower_gds=None):
    layout = db.Layout()
    layout.dbu = kit.dbu
    top = layout.create_cell(TOP)
    lower = lower or shifter
    cells = {shifter: copy_cell(layout, cell_gds, shifter), fill: copy_cell(layout, kit.gds, fill)}
    if lower != shifter:
        cells[lower] = copy_cell(layout, lower_gds, lower)
    widths = {name: merged(layout, cell, layers.PR_BOUNDARY).bbox().width() for name, cell in cells.items()}
    height, site = kit.site_height, kit.site_width

    # Give each pair a tile of its own, far enough from the next that nothing interacts
    margin, gap = 4 * site, 10 * site
    reach = widths[lower] - site + margin
    tile_width = reach + widths[shifter] - site + widths[lower] + margin + gap
    columns = 8
    placed = []
    for index, pair in enumerate(pairs):
        x0 = (index % columns) * tile_width + reach
        y0 = (index // columns) * 5 * height
        rows = (0, -1) if pair.shared == "VSS" else (1, 0)
        lower_left = x0 + pair.offset * site
        members = [(shifter, x0, rows[0], pair.upper_mirrored), (lower, lower_left, rows[1], pair.lower_mirrored)]

        # Fill every other site of both rows from a few sites before the pair to a few after
        if pair.filled:
            start = min(x0, lower_left) - margin
            end = max(x0 + widths[shifter], lower_left + widths[lower]) + margin
            for row, left, name in ((rows[0], x0, shifter), (rows[1], lower_left, lower)):
                for x in range(start, end, widths[fill]):
                    if not left <= x < left + widths[name]:
                        members.append((fill, x, row, False))
        for member, left, row, mirrored in members:
            trans = placement(left, widths[member], height, row, mirrored)
            trans = db.Trans(0, False, 0, y0) * trans
            top.insert(db.CellInstArray(cells[member].cell_index(), trans))
        placed.append((pair, x0, y0))

    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return placed


@pytest.fixture(scope="module")
def kit():
    return read_kit()


@pytest.fixture(scope="module", params=CELLS)
def cell_name(request):
    return request.param


@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    # Build each cell once for the whole module, so the mixed pairs reuse the cells' own builds
    found = {}

    def gds(cell_name):
        if cell_name not in found:
            folder = tmp_path_factory.mktemp("lsup_cell")
            print(f"\nbuilding {cell_name} into {folder}")
            found[cell_name] = build(cell_name, folder / "gds", folder / "run", kit)
        return found[cell_name]
    return gds


@pytest.fixture(scope="module")
def cell_gds(built, cell_name):
    return built(cell_name)


@pytest.fixture(scope="module")
def array(kit, cell_name, cell_gds, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lsup_array")
    worst = kit.worst
    below = worst.nwell_bottom.cell
    beside = next(name for name in worst.nwell_side_reach.cells if name != below)

    print(f"placing {cell_name} between {beside} on each side, {below} below and above")
    made = build_array(kit, cell_gds, below, beside, folder / f"{TOP}.gds", cell_name)
    counts = Counter(name for name, _ in made.placements)
    print(f"  {TOP}.gds: {', '.join(f'{count} {name}' for name, count in sorted(counts.items()))}")
    return made


def instances(array, name):
    layout = db.Layout()
    layout.read(str(array.path))
    cell = layout.cell(name)
    boundary = merged(layout, cell, layers.PR_BOUNDARY).bbox()
    wells = merged(layout, cell, layers.NWELL)
    return [(trans, boundary.transformed(trans), wells.transformed(trans))
            for placed, trans in array.placements if placed == name]


# Check the neighbours and their placement

def test_worst_case_neighbours(kit):
    worst = kit.worst
    print(f"deepest NWell {worst.nwell_bottom.cell} at {kit.um(worst.nwell_bottom.value)} um")
    print(f"widest NWell reach {', '.join(worst.nwell_side_reach.cells)} "
          f"at {kit.um(worst.nwell_side_reach.value)} um")
    assert worst.nwell_bottom.cell == BELOW_CELL
    assert set(worst.nwell_side_reach.cells) == {BELOW_CELL, BESIDE_CELL}


def test_array_placement(kit, array):
    height = kit.site_height

    print(f"checking that {array.beside} abuts {array.cell} on both sides")
    left, right = sorted((box for _, box, _ in instances(array, array.beside)), key=lambda box: box.left)
    assert (left.right, right.left) == (0, array.width)
    assert all((box.bottom, box.top) == (0, height) for box in (left, right))

    print(f"checking that each {array.below} below has its NWell under the island")
    below = {box.left: wells.bbox() for _, box, wells in instances(array, array.below) if box.top == 0}
    facing = []
    for island, left in array.faced:
        reach = below[left]
        assert reach.top < 0 and reach.left < island.right and reach.right > island.left
        facing.append((island.left < reach.left, reach.right < island.right))
        print(f"  NWell {reach.left - island.left}..{reach.right - island.left} nm from the island's "
              f"left end, {island.bottom - reach.top} nm under it")
    assert sorted(facing) == [(False, False), (False, True), (True, False)]


# Run the kit decks

@pytest.mark.parametrize("deck", sorted(DECKS))
def test_array_drc(array, deck, tmp_path):
    print(f"running the {deck} deck on {array.path.name}")
    report, seconds = run_deck(DECKS[deck], array.path, tmp_path)
    print(f"  {len(report.rules)} rules checked in {seconds:.1f} s, "
          f"{sum(report.findings.values())} markers")
    assert report.findings == Counter(), f"{deck} deck reports {listing(report.findings)}"


def test_planted_fault_is_reported(array, tmp_path):
    layout = db.Layout()
    layout.read(str(array.path))
    top = layout.cell(TOP)

    # Plant a well under the island's right end, clear of every Activ, so the deck gives it a
    # net of its own. A well that touches a tap or a transistor is not reported, because the
    # deck joins every well through the transistor diffusion and NW.b1 then sees one net.
    island = array.island
    plant = db.Box(island.right - PLANT_SIZE // 2, island.bottom - PLANT_GAP - PLANT_SIZE,
                   island.right + PLANT_SIZE // 2, island.bottom - PLANT_GAP)
    assert (merged(layout, top, layers.ACTIV) & db.Region(plant)).is_empty()
    top.shapes(layout.layer(*layers.NWELL)).insert(plant)
    planted = tmp_path / f"{TOP}_planted.gds"
    layout.write(str(planted))

    print(f"running the main deck with an NWell at {plant}, {PLANT_GAP} nm under the island")
    report, seconds = run_deck(DECKS["main"], planted, tmp_path)
    print(f"  {listing(report.findings) or 'nothing'} in {seconds:.1f} s")
    assert report.findings["NW.b1"] >= 1

    # Look for the NW.b1 marker spanning the gap up to the island
    bottom = plant.to_dtype(layout.dbu).top
    top_edge = island.to_dtype(layout.dbu).bottom
    spans = [db.DPolygon.from_s(value.split(":", 1)[1]).bbox()
             for value in report.markers["NW.b1"] if value.startswith("polygon:")]
    print(f"  NW.b1 markers {', '.join(str(span) for span in spans)}")
    assert any(span.bottom <= bottom + 0.001 and span.top >= top_edge - 0.001 for span in spans)


# Face two copies across a shared rail at every offset and flip

# The pair that a review found with an Act.b gap of 0.15 um: the upright cell mirrored, the cell
# in the flipped row below eight sites to its right, every other site filled
REVIEW_CASE = Pair("VSS", True, False, True, 8)
FILL = "sg13g2_fill_1"
UNSNAPPED_CUT = ROOT / "tests" / "cases" / "layout" / "tap_cut_on_island.patch"


@pytest.fixture(scope="module")
def facing(kit, cell_name, cell_gds, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lsup_facing")
    pairs = facing_pairs(load_recipe(cell_name).SITES)
    print(f"placing {len(pairs)} facing pairs of {cell_name}")
    path = folder / "facing.gds"
    build_facing_array(kit, cell_gds, FILL, path, pairs, cell_name)
    return path


def test_facing_pairs_cover_the_review_case():
    pairs = facing_pairs(SITES)
    print(f"{len(pairs)} pairings: 2 shared rails, 4 flips, with and without fill, {2 * SITES - 1} offsets")
    assert len(pairs) == 2 * 4 * 2 * (2 * SITES - 1)
    assert REVIEW_CASE in pairs


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_facing_drc(facing, deck, tmp_path):
    print(f"running the {deck} deck on {facing.name}")
    report, seconds = run_deck(DECKS[deck], facing, tmp_path)
    print(f"  {len(report.rules)} rules checked in {seconds:.1f} s, {sum(report.findings.values())} markers")
    assert report.findings == Counter(), f"{deck} deck reports {listing(report.findings)}"


# The mirrored case shows the decks finding the same fault in a mirror image
@pytest.mark.parametrize("case", [REVIEW_CASE, mirrored_pair(REVIEW_CASE, SITES, SITES)], ids=["review", "mirrored"])
def test_cut_at_island_edges_is_caught(kit, tmp_path, case):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "cells" / CELL, copy / "cells" / CELL)
    print(f"applying {UNSNAPPED_CUT.name} to a copy of the cell")
    result = subprocess.run(["patch", "-p1", "-i", str(UNSNAPPED_CUT)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    gds = build(CELL, tmp_path / "gds", tmp_path / "run", kit, cells_dir=copy / "cells")
    path = tmp_path / "facing.gds"
    build_facing_array(kit, gds, FILL, path, [case])
    print(f"running the main deck on {case.name()}")
    report, _ = run_deck(DECKS["main"], path, tmp_path)
    print(f"  {listing(report.findings) or 'nothing'}")
    assert report.findings["Act.b"] >= 1


# Face the two up shifters across a shared rail at every offset and flip

# Place di_lsup_x2 above di_lsup_x1 only, and of each pair and its mirror image about a vertical
# line only one. The other order is the mirror image of a kept pair about the shared line, and
# the mirror about a vertical line swaps both flips and takes the offset to the other side.
# The decks judge a mirror image alike, and the fill cell is its own mirror image (checked
# below), so this halves the run without losing a placement.
MIXED = ("di_lsup_x2", "di_lsup_x1")


def one_of_each_mirror(pairs, sites, lower_sites):
    def key(pair):
        return (pair.offset, pair.upper_mirrored, pair.lower_mirrored)
    return [pair for pair in pairs if key(pair) < key(mirrored_pair(pair, sites, lower_sites))]


def mixed_pairs():
    sites, lower_sites = (load_recipe(name).SITES for name in MIXED)
    return one_of_each_mirror(facing_pairs(sites, lower_sites), sites, lower_sites)


@pytest.fixture(scope="module")
def mixed_facing(kit, built, tmp_path_factory):
    upper, lower = MIXED
    pairs = mixed_pairs()
    print(f"placing {len(pairs)} facing pairs of {upper} over {lower}")
    path = tmp_path_factory.mktemp("lsup_mixed") / "mixed.gds"
    build_facing_array(kit, built(upper), FILL, path, pairs, upper, lower, built(lower))
    return path


def test_mixed_pairs_cover_every_overlap():
    sites, lower_sites = (load_recipe(name).SITES for name in MIXED)
    every = facing_pairs(sites, lower_sites)
    offsets = sorted({pair.offset for pair in every})
    kept = mixed_pairs()
    print(f"{len(every)} pairings of {MIXED[0]} over {MIXED[1]}, offsets {offsets[0]} to {offsets[-1]} sites, "
          f"{len(kept)} placed")
    assert len(every) == 2 * 4 * 2 * (sites + lower_sites - 1)
    assert (offsets[0], offsets[-1]) == (1 - lower_sites, sites - 1)

    # Check that each pairing is placed or mirrors a placed one, never both
    mirrors = {mirrored_pair(pair, sites, lower_sites) for pair in kept}
    assert len(kept) == len(every) // 2
    assert set(kept) | mirrors == set(every) and not set(kept) & mirrors


def test_fill_is_its_own_mirror_image(kit):
    layout = db.Layout()
    layout.read(str(kit.gds))
    cell = layout.cell(FILL)
    width = merged(layout, cell, layers.PR_BOUNDARY).bbox().width()
    print(f"mirroring {FILL} about its centre line")
    for index in layout.layer_indexes():
        shapes = db.Region(cell.begin_shapes_rec(index)).merged()
        flipped = shapes.transformed(db.Trans(db.Trans.M90, width, 0))
        assert (shapes ^ flipped).is_empty(), f"{FILL} is not symmetric on {layout.get_info(index)}"


def test_mixed_pairs_placed(kit, mixed_facing):
    layout = db.Layout()
    layout.read(str(mixed_facing))
    site = kit.site_width

    # Find each placed cell's boundary
    print(f"checking the cells of {mixed_facing.name}")
    outlines, boxes = {}, {}
    for instance in layout.cell(TOP).each_inst():
        cell = instance.cell
        if cell.name not in outlines:
            outlines[cell.name] = merged(layout, cell, layers.PR_BOUNDARY).bbox()
        boxes.setdefault(cell.name, []).append(outlines[cell.name].transformed(instance.trans))

    # Check that each upper cell faces exactly one lower cell, at each placed offset
    upper, lower = (boxes[name] for name in MIXED)
    pairs = mixed_pairs()
    assert len(upper) == len(lower) == len(pairs)
    offsets = Counter()
    for above in upper:
        below = [box for box in lower if box.top == above.bottom and box.left < above.right and box.right > above.left]
        assert len(below) == 1, f"{MIXED[0]} at {above} faces {len(below)} copies of {MIXED[1]}"
        offsets[(below[0].left - above.left) // site] += 1
    assert offsets == Counter(pair.offset for pair in pairs)

    # Check that no two cells overlap
    every = [box for found in boxes.values() for box in found]
    print(f"  {len(upper)} pairs, {len(every) - 2 * len(upper)} fill cells")
    assert db.Region(every).merged().area() == sum(box.area() for box in every)


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_mixed_facing_drc(mixed_facing, deck, tmp_path):
    print(f"running the {deck} deck on {mixed_facing.name}")
    report, seconds = run_deck(DECKS[deck], mixed_facing, tmp_path)
    print(f"  {len(report.rules)} rules checked in {seconds:.1f} s, {sum(report.findings.values())} markers")
    assert report.findings == Counter(), f"{deck} deck reports {listing(report.findings)}"


# Measure wells of different nets

def island_region(array):
    region = db.Region()
    for name, trans in array.placements:
        if name == array.cell:
            region.insert(array.island.transformed(trans))
    return region.merged()


def test_island_to_other_wells(kit, array):
    # The main deck joins every well through transistor diffusion and the maximal deck has no
    # NW.b1, so neither sees the VDDH island against a VDD well. Measure it here instead.
    layout = db.Layout()
    layout.read(str(array.path))
    spacing = read_rules(dbu=kit.dbu)["NW_b1"]
    islands = island_region(array)
    print(f"measuring {islands.count()} islands against every other NWell for {spacing} nm")
    found = island_spacing(layout, layout.cell(TOP), islands, spacing)
    nearest = min(pair.distance() for pair in
                  islands.separation_check(merged(layout, layout.cell(TOP), layers.NWELL)
                                           .not_interacting(islands), 3 * spacing,
                                           False, db.Metrics.Euclidian).each())
    print(f"  {found.count()} pairs closer, nearest well {nearest} nm away")
    assert found.is_empty(), f"{found.count()} pairs closer than {spacing} nm, first {next(found.each())}"


@pytest.mark.parametrize("gap, caught", [(1800, False), (1795, True)])
def test_island_spacing_plant(kit, array, gap, caught):
    layout = db.Layout()
    layout.read(str(array.path))
    top = layout.cell(TOP)
    island = array.island
    plant = db.Box(island.right - PLANT_SIZE // 2, island.bottom - gap - PLANT_SIZE,
                   island.right + PLANT_SIZE // 2, island.bottom - gap)
    top.shapes(layout.layer(*layers.NWELL)).insert(plant)
    print(f"planting an NWell {gap} nm under the island")
    found = island_spacing(layout, top, island_region(array), read_rules(dbu=kit.dbu)["NW_b1"])
    print(f"  {found.count()} pairs closer than NW.b1")
    assert (not found.is_empty()) == caught


def test_well_joining_island_fails(array):
    layout = db.Layout()
    layout.read(str(array.path))
    top = layout.cell(TOP)
    island = array.island
    top.shapes(layout.layer(*layers.NWELL)).insert(db.Box(island.right - 100, island.bottom - 900,
                                                          island.right + 100, island.bottom + 100))
    print("planting an NWell that runs into the island")
    with pytest.raises(WellError, match="joins a VDDH island"):
        island_spacing(layout, top, island_region(array), 1800)


# Check the harness fails

GOOD_REPORT = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>lsup_array</top-cell>
 <categories>
  <category><name>NW.b1</name><categories></categories></category>
  <category><name>Act.a</name><categories></categories></category>
 </categories>
 <cells><cell><name>lsup_array</name></cell></cells>
 <items>
  <item><category>'NW.b1'</category><values><value>polygon: (0,0;0,1;1,1;1,0)</value></values></item>
  <item><category>'NW.b1'</category><values><value>polygon: (2,0;2,1;3,1;3,0)</value></values></item>
 </items>
</report-database>
"""

BAD_REPORTS = {
    "empty": ("", "cannot read DRC report"),
    "truncated": (GOOD_REPORT[:GOOD_REPORT.index("<items>") + 30], "cannot read DRC report"),
    "binary": (b"\x00\xff\xfe garbage \x9c", "cannot read DRC report"),
    "other_root": ("<netlist><items/></netlist>", "not <report-database>"),
    "no_items": (GOOD_REPORT.replace("<items>", "<markers>").replace("</items>", "</markers>"), "no <items>"),
    "no_rules": ("<report-database><categories/><items/></report-database>", "declares no rules"),
    "undeclared_rule": (GOOD_REPORT.replace("'NW.b1'", "'NW.x'", 1), "undeclared rule \"'NW.x'\""),
}


def test_good_report(tmp_path):
    path = tmp_path / "good.lyrdb"
    path.write_text(GOOD_REPORT)
    print("reading a report with two NW.b1 markers")
    report = read_report(path)
    assert report.top_cell == TOP
    assert report.rules == ("NW.b1", "Act.a")
    assert report.findings == Counter({"NW.b1": 2})
    assert report.markers["NW.b1"][1] == "polygon: (2,0;2,1;3,1;3,0)"
    assert listing(report.findings) == "NW.b1 2"


@pytest.mark.parametrize("case", sorted(BAD_REPORTS))
def test_bad_report(tmp_path, case):
    text, message = BAD_REPORTS[case]
    path = tmp_path / "bad.lyrdb"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    print(f"reading a garbled report ({case.replace('_', ' ')})")
    with pytest.raises(ReportError, match=message):
        read_report(path)


def test_missing_report(tmp_path):
    print("reading a report that was never written")
    with pytest.raises(ReportError, match="cannot read DRC report"):
        read_report(tmp_path / "absent.lyrdb")


def test_missing_klayout(tmp_path, monkeypatch):
    print("running a deck with klayout off PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DrcError, match="klayout is not on PATH"):
        run_deck(DECKS["main"], tmp_path / "array.gds", tmp_path)


def test_failing_deck(tmp_path):
    deck = tmp_path / "stops.drc"
    deck.write_text('raise "deck stopped"\n')
    print("running a deck that stops with an error")
    with pytest.raises(DrcError, match="exited with 1"):
        run_deck(deck, tmp_path / "array.gds", tmp_path)


def test_wrong_top_cell(array, tmp_path):
    print("running the maximal deck on a top cell that is not in the array")
    with pytest.raises(DrcError, match="exited with"):
        run_deck(DECKS["maximal"], array.path, tmp_path, top="nocell")
    assert not (tmp_path / "sg13g2_maximal.lyrdb").exists()

# Pin access on the routing tracks

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .island import read_rules
from .kit_bounds import KitError, kit_file, read_kit, to_dbu
from .lef_reader import LefError, read_lef

TRACKS_FILE = Path("platforms", "ihp-sg13g2", "make_tracks.tcl")
KIT_LEF = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
PIN_LAYER, ROUTE_LAYER = "Metal1", "Metal2"
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_buf_1")

_TRACKS = re.compile(r"make_tracks\s+(\S+)\s+-x_offset\s+(\S+)\s+-x_pitch\s+(\S+)"
                     r"\s+-y_offset\s+(\S+)\s+-y_pitch\s+(\S+)\s*$")


class TracksError(Exception):
    pass


@dataclass(frozen=True)
class Tracks:
    x_offset: int
    x_pitch: int
    y_offset: int
    y_pitch: int


def read_tracks(path, dbu=0.001):
    """Track grids of make_tracks.tcl, in database units, by layer."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise TracksError(f"cannot read tracks {path}: {error}") from error

    # Read each make_tracks line
    grids = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _TRACKS.match(line.strip())
        if match is None:
            raise TracksError(f"{path}:{number}: cannot read {line.strip()!r}")
        layer, *values = match.groups()
        try:
            numbers = [to_dbu(float(value), dbu, layer) for value in values]
        except (ValueError, KitError) as error:
            raise TracksError(f"{path}:{number}: {error}") from error
        if numbers[1] <= 0 or numbers[3] <= 0:
            raise TracksError(f"{path}:{number}: {layer} has a pitch that is not positive")
        grids[layer] = Tracks(*numbers)
    if not grids:
        raise TracksError(f"{path}: no make_tracks line")
    return grids


def phases(offset, pitch, step, edge=0):
    """Track positions modulo the pitch, as seen from a cell placed on every step, upright and
    mirrored (a mirrored cell of extent edge sees the grid reflected about its far side)."""
    found = set()
    for count in range(pitch):
        origin = count * step
        found.add((offset - origin) % pitch)
        found.add((origin + edge - offset) % pitch)
    return sorted(found)


@dataclass(frozen=True)
class Via:
    """A Via1 at an access point: its Metal1 landing and its Metal2 pad, each with the endcap
    enclosure on two sides and the plain one on the other two, in either orientation, and the
    Metal2 space that the pad keeps from the cell's own Metal2."""
    landings: tuple
    pads: tuple
    space: int


def via(rules):
    cut = rules["V1_a"]
    landing = (cut + 2 * rules["V1_c1"], cut + 2 * rules["V1_c"])
    pad = (cut + 2 * rules["M2_c1"], cut + 2 * rules["Mn_c"])
    return Via((landing, landing[::-1]), (pad, pad[::-1]), rules["Mn_b"])


def centred(x, y, size):
    width, height = size
    return db.Box(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


def access_points(region, x_phase, y_phase, tracks, shape, blocked=None):
    """Track crossings on a pin where a Via1 lands inside its Metal1 and its Metal2 pad keeps
    its space from the blocked Metal2."""
    bounds = region.bbox()
    first_x = bounds.left + (x_phase - bounds.left) % tracks.x_pitch
    first_y = bounds.bottom + (y_phase - bounds.bottom) % tracks.y_pitch
    near = blocked.sized(shape.space - 1) if blocked is not None else db.Region()
    found = []
    for x in range(first_x, bounds.right + 1, tracks.x_pitch):
        for y in range(first_y, bounds.top + 1, tracks.y_pitch):
            lands = any((db.Region(centred(x, y, size)) - region).is_empty() for size in shape.landings)
            clear = any((db.Region(centred(x, y, size)) & near).is_empty() for size in shape.pads)
            if lands and clear:
                found.append((x, y))
    return found


@dataclass
class PinAccess:
    cell: str
    pin: str
    counts: dict

    def least(self):
        return min(self.counts.values())


def shapes(rects, layer, dbu, where):
    region = db.Region()
    for rect in rects:
        if rect.layer == layer:
            region.insert(db.Box(*(to_dbu(value, dbu, where) for value in rect.box)))
    return region.merged()


def pin_access(macro, tracks, site, height, shape, dbu=0.001):
    """Access points of every signal pin of a LEF macro at every placement phase."""
    width = to_dbu(macro.size[0], dbu, f"{macro.name} SIZE")
    x_phases = phases(tracks.x_offset, tracks.x_pitch, site, width)
    y_phases = phases(tracks.y_offset, tracks.y_pitch, height, height)
    obstruction = shapes(macro.obstructions, ROUTE_LAYER, dbu, f"{macro.name} OBS")
    metal2 = {pin.name: shapes(pin.rects, ROUTE_LAYER, dbu, f"{macro.name} {pin.name}") for pin in macro.pins}
    found = []
    for pin in macro.pins:
        if pin.use.upper() in ("POWER", "GROUND"):
            continue
        region = shapes(pin.rects, PIN_LAYER, dbu, f"{macro.name} {pin.name}")
        if region.is_empty():
            raise TracksError(f"{macro.name}: pin {pin.name} has no {PIN_LAYER} shape")

        # Block the cell's other Metal2
        blocked = obstruction.dup()
        for name, other in metal2.items():
            if name != pin.name:
                blocked += other

        # Count access at every phase
        counts = {(x, y): len(access_points(region, x, y, tracks, shape, blocked))
                  for x in x_phases for y in y_phases}
        found.append(PinAccess(macro.name, pin.name, counts))
    return found


def check(lef_paths, kit_cells=(), tracks_path=None):
    """Pin access of every macro in the LEF files, and of the named kit cells for comparison."""
    kit = read_kit()
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    grids = read_tracks(Path(tracks_path) if tracks_path else flow / TRACKS_FILE, kit.dbu)
    if ROUTE_LAYER not in grids:
        raise TracksError(f"{tracks_path or flow / TRACKS_FILE}: no tracks for {ROUTE_LAYER}")
    shape = via(read_rules(dbu=kit.dbu))

    # Read the macros
    ours = [macro for path in lef_paths for macro in read_lef(path).macros.values()]
    library = read_lef(kit_file(None, KIT_LEF)).macros if kit_cells else {}
    missing = [name for name in kit_cells if name not in library]
    if missing:
        raise TracksError(f"no kit cell {', '.join(missing)} in {KIT_LEF.name}")

    def count(macros):
        return [result for macro in macros
                for result in pin_access(macro, grids[ROUTE_LAYER], kit.site_width, kit.site_height, shape, kit.dbu)]
    return count(ours), count(library[name] for name in kit_cells)


def print_table(results):
    for result in results:
        counts = [count for _, count in sorted(result.counts.items())]
        print(f"{result.cell:<18}{result.pin:<7}{min(counts):>6}{max(counts):>6}  {' '.join(map(str, counts))}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.tracks",
                                     description="Count Via1 access points of each signal pin on the Metal2 tracks")
    parser.add_argument("lef", nargs="+")
    parser.add_argument("--kit", nargs="*", default=list(KIT_CELLS), help="kit cells to count beside them")
    parser.add_argument("--tracks", help="make_tracks.tcl of the platform")
    args = parser.parse_args(argv)
    try:
        ours, kit_cells = check(args.lef, args.kit, args.tracks)
    except (TracksError, KitError, LefError) as error:
        print(f"tracks: {error}", file=sys.stderr)
        return 2

    # Print the counts
    print(f"{'cell':<18}{'pin':<7}{'least':>6}{'most':>6}  access points at each track phase")
    print_table(ours)
    if kit_cells:
        print("kit cells, for comparison")
        print_table(kit_cells)
    short = [f"{result.cell} {result.pin}" for result in ours if result.least() == 0]
    if short:
        print(f"{len(short)} of {len(ours)} pins have no access point at some phase: {', '.join(short)}")
        return 1
    print(f"{len(ours)} pins, each with an access point at every phase")
    return 0


if __name__ == "__main__":
    sys.exit(main())

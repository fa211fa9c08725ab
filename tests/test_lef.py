# LEF abstract tests

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dimrail.intent import read_intent  # noqa: E402
from char.lef import LefError, write_lef  # noqa: E402
from layout import layers  # noqa: E402
from layout.build import build  # noqa: E402
from layout.kit_bounds import read_kit  # noqa: E402

CELL = "di_iso_lo_x1"
PINS = {
    "A": ("INPUT", "SIGNAL"),
    "ISO_N": ("INPUT", "SIGNAL"),
    "Y": ("OUTPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}


@dataclass
class Pin:
    direction: str = None
    use: str = None
    shape: str = None
    rects: list = field(default_factory=list)


@dataclass
class Abstract:
    size: tuple = None
    site: str = None
    pins: dict = field(default_factory=dict)
    obstruction: list = field(default_factory=list)


def nm(text):
    return round(float(text) * 1000)


def parse_lef(text):
    abstract = Abstract()
    pin = None
    layer = None
    in_obstruction = False
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0] == "#":
            continue
        keyword = words[0]
        if keyword == "SIZE":
            abstract.size = (nm(words[1]), nm(words[3]))
        elif keyword == "SITE" and pin is None:
            abstract.site = words[1]
        elif keyword == "PIN":
            pin = abstract.pins.setdefault(words[1], Pin())
        elif keyword == "END" and pin is not None and words[1:] and words[1] in abstract.pins:
            pin = None
        elif keyword == "OBS":
            in_obstruction = True
        elif keyword == "DIRECTION":
            pin.direction = words[1]
        elif keyword == "USE":
            pin.use = words[1]
        elif keyword == "SHAPE":
            pin.shape = words[1]
        elif keyword == "LAYER":
            layer = words[1]
        elif keyword == "RECT":
            rect = (layer, db.Box(*(nm(word) for word in words[1:5])))
            if pin is not None:
                pin.rects.append(rect)
            else:
                assert in_obstruction, line
                abstract.obstruction.append(rect)
    return abstract


def rect_region(rects, layer_name):
    return db.Region([box for name, box in rects if name == layer_name]).merged()


# Build the real cell once

@pytest.fixture(scope="session")
def kit():
    return read_kit()


@pytest.fixture(scope="session")
def built(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    run = tmp_path_factory.mktemp("magic")
    print(f"building {CELL} into {out}")
    gds = build(CELL, out, run, kit)
    text = write_lef(gds, CELL, read_intent(CELL), kit)
    return gds, text


def test_macro_header(built):
    _, text = built
    abstract = parse_lef(text)
    print(f"SIZE {abstract.size}, SITE {abstract.site}")
    assert f"MACRO {CELL}" in text.splitlines()
    assert "  SIZE 4.8 BY 3.78 ;" in text.splitlines()
    assert abstract.size == (4800, 3780)
    assert abstract.site == "CoreSite"


def test_pins(built):
    _, text = built
    abstract = parse_lef(text)
    print(f"pins {list(abstract.pins)}")
    assert list(abstract.pins) == list(PINS)
    for net, (direction, use) in PINS.items():
        pin = abstract.pins[net]
        print(f"  {net} {pin.direction} {pin.use} {pin.shape}, {len(pin.rects)} rects")
        assert (pin.direction, pin.use) == (direction, use), net
        assert pin.shape == ("ABUTMENT" if use in ("POWER", "GROUND") else None), net
        assert pin.rects, net


def test_metal_covered(built):
    gds, text = built
    abstract = parse_lef(text)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(CELL)
    rects = [rect for pin in abstract.pins.values() for rect in pin.rects] + abstract.obstruction
    for name, pair in (("Metal1", layers.METAL1), ("Metal2", layers.METAL2)):
        # A layer that the GDS does not hold at all is empty, as Metal2 in a cell wired on Metal1
        index = layout.find_layer(*pair)
        metal = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        lef = rect_region(rects, name)
        print(f"{name}: GDS area {metal.area()}, LEF area {lef.area()}")
        assert (metal - lef).is_empty(), f"{name} in the GDS but not in the LEF: {metal - lef}"
        assert (lef - metal).is_empty(), f"{name} in the LEF but not in the GDS: {lef - metal}"
        assert lef.area() == metal.area()


def test_no_rect_twice(built):
    _, text = built
    abstract = parse_lef(text)
    rects = [rect for pin in abstract.pins.values() for rect in pin.rects] + abstract.obstruction
    print(f"{len(rects)} rects in the abstract")
    seen = set()
    for name, box in rects:
        key = (name, box.left, box.bottom, box.right, box.top)
        assert key not in seen, f"{name} {box} reported twice"
        seen.add(key)


def test_committed_view(built):
    _, text = built
    path = ROOT / "views" / "lef" / f"{CELL}.lef"
    print(f"comparing {path.relative_to(ROOT)} with the fresh abstract")
    assert path.read_text() == text


# Check failures on small layouts

PROBE = "probe_x1"
WIDTH = 960
PROBE_INTENT = {
    "cell": PROBE,
    "supplies": {"VDD": 1.2, "VSS": 0.0},
    "pins": {
        "A": {"direction": "input", "domain": "VDD"},
        "VDD": {"direction": "inout", "use": "power"},
        "VSS": {"direction": "inout", "use": "ground"},
    },
}


def probe_shapes():
    return {
        layers.PR_BOUNDARY: [db.Box(0, 0, WIDTH, 3780)],
        layers.METAL1: [db.Box(0, -220, WIDTH, 220), db.Box(0, 3560, WIDTH, 4000),
                        db.Box(300, 1400, 560, 2000), db.Box(700, 1000, 860, 2500)],
        layers.METAL1_PIN: [db.Box(0, -220, WIDTH, 220), db.Box(0, 3560, WIDTH, 4000),
                            db.Box(300, 1400, 560, 2000)],
        layers.METAL1_TEXT: [db.Text("VSS", 480, 0), db.Text("VDD", 480, 3780),
                             db.Text("A", 430, 1700)],
    }


def write_probe(path, shapes, name=PROBE):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for pair, items in shapes.items():
        index = layout.layer(*pair)
        for item in items:
            cell.shapes(index).insert(item)
    layout.write(str(path))
    return path


def test_probe_writes(tmp_path, kit):
    print("writing the abstract of the unaltered probe cell")
    gds = write_probe(tmp_path / "probe.gds", probe_shapes())
    abstract = parse_lef(write_lef(gds, PROBE, PROBE_INTENT, kit))
    assert list(abstract.pins) == ["A", "VDD", "VSS"]
    assert abstract.pins["A"].rects == [("Metal1", db.Box(300, 1400, 560, 2000))]
    assert abstract.obstruction == [("Metal1", db.Box(700, 1000, 860, 2500))]


def test_unreadable_gds(tmp_path, kit):
    print("GDS of random bytes")
    gds = tmp_path / "probe.gds"
    gds.write_bytes(os.urandom(4096))
    with pytest.raises(LefError, match="probe.gds"):
        write_lef(gds, PROBE, PROBE_INTENT, kit)


def test_missing_cell(tmp_path, kit):
    print("GDS whose only cell is probe_x2")
    gds = write_probe(tmp_path / "probe.gds", probe_shapes(), name="probe_x2")
    with pytest.raises(LefError, match=f"holds no cell {PROBE}"):
        write_lef(gds, PROBE, PROBE_INTENT, kit)


def test_boundary_off_origin(tmp_path, kit):
    print("prBoundary starting at x = 480")
    shapes = probe_shapes()
    shapes[layers.PR_BOUNDARY] = [db.Box(480, 0, WIDTH + 480, 3780)]
    gds = write_probe(tmp_path / "probe.gds", shapes)
    with pytest.raises(LefError, match="prBoundary must start at the origin"):
        write_lef(gds, PROBE, PROBE_INTENT, kit)


def test_label_off_pin(tmp_path, kit):
    print("label A placed on the unlabelled Metal1 strap")
    shapes = probe_shapes()
    shapes[layers.METAL1_TEXT][2] = db.Text("A", 780, 1700)
    gds = write_probe(tmp_path / "probe.gds", shapes)
    with pytest.raises(LefError, match="label A on Metal1 lies on no pin shape"):
        write_lef(gds, PROBE, PROBE_INTENT, kit)


def test_diagonal_metal(tmp_path, kit):
    print("45-degree Metal1 polygon beside the pins")
    shapes = probe_shapes()
    diagonal = db.Polygon([db.Point(600, 2700), db.Point(800, 2700), db.Point(1000, 2900),
                           db.Point(800, 2900)])
    shapes[layers.METAL1] = shapes[layers.METAL1] + [diagonal]
    gds = write_probe(tmp_path / "probe.gds", shapes)
    with pytest.raises(LefError, match="not Manhattan"):
        write_lef(gds, PROBE, PROBE_INTENT, kit)


def test_pin_missing_from_layout(tmp_path, kit):
    print("intent names a pin B that the layout lacks")
    intent = dict(PROBE_INTENT, pins=dict(PROBE_INTENT["pins"], B={"direction": "input",
                                                                   "domain": "VDD"}))
    gds = write_probe(tmp_path / "probe.gds", probe_shapes())
    with pytest.raises(LefError, match=r"missing \['B'\], unknown \[\]"):
        write_lef(gds, PROBE, intent, kit)


def test_pin_missing_from_intent(tmp_path, kit):
    print("layout labels a pin A that the intent lacks")
    pins = {net: pin for net, pin in PROBE_INTENT["pins"].items() if net != "A"}
    intent = dict(PROBE_INTENT, pins=pins)
    gds = write_probe(tmp_path / "probe.gds", probe_shapes())
    with pytest.raises(LefError, match=r"missing \[\], unknown \['A'\]"):
        write_lef(gds, PROBE, intent, kit)


def test_pin_without_metal(tmp_path, kit):
    print("pin shape and label A with no Metal1 under them")
    shapes = probe_shapes()
    shapes[layers.METAL1] = [box for box in shapes[layers.METAL1] if box != db.Box(300, 1400, 560, 2000)]
    gds = write_probe(tmp_path / "probe.gds", shapes)

    # An empty PORT is not valid LEF, so a pin the layout draws no metal for counts as missing
    with pytest.raises(LefError, match=r"\bA\b"):
        text = write_lef(gds, PROBE, PROBE_INTENT, kit)
        print(f"  abstract written anyway, pin A has {len(parse_lef(text).pins['A'].rects)} rects")


def test_pins_sharing_metal(tmp_path, kit):
    print("labels A and VSS on one merged Metal1 polygon")
    shapes = probe_shapes()
    shapes[layers.METAL1] = shapes[layers.METAL1] + [db.Box(300, 200, 560, 1400)]
    gds = write_probe(tmp_path / "probe.gds", shapes)
    with pytest.raises(LefError, match="share metal on Metal1"):
        write_lef(gds, PROBE, PROBE_INTENT, kit)

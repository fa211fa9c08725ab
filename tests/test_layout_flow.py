# Layout flow tests

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dimrail.intent import IntentError, read_intent  # noqa: E402
from layout import layers  # noqa: E402
from layout.cell import CellLayout  # noqa: E402
from layout.kit_bounds import read_kit  # noqa: E402
from layout.magic_devices import Device, DeviceError, generate  # noqa: E402


@pytest.fixture(scope="module")
def kit():
    return read_kit()


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    assert index is not None, f"layer {pair} is missing"
    return db.Region(cell.begin_shapes_rec(index)).merged()


# Check the Magic device generators

def test_unknown_device_kind(tmp_path):
    run_dir = tmp_path / "run"
    print("asking for an sg13_lv_nfet, which has no generator")
    with pytest.raises(DeviceError, match="no generator for sg13_lv_nfet"):
        generate([Device("sg13_lv_nfet", 500, 130)], run_dir)

    print("checking that Magic never started")
    assert not (run_dir / "magic.log").exists()


def test_pdk_root_unset(tmp_path, monkeypatch):
    print("generating with PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeviceError, match="PDK_ROOT is not set"):
        generate([Device("sg13_lv_nmos", 500, 130)], tmp_path / "run")


def test_generate_nmos(tmp_path):
    device = Device("sg13_lv_nmos", 500, 130)
    print(f"running Magic for {device.cell_name}")
    generated = generate([device], tmp_path / "run")
    assert list(generated) == [device]
    assert (tmp_path / "run" / f"{device.cell_name}.gds").is_file()

    print("measuring Activ and GatPoly")
    layout = generated[device]
    cell = layout.cell(device.cell_name)
    activ = region(layout, cell, layers.ACTIV)
    poly = region(layout, cell, layers.GATPOLY)
    print(f"  Activ {activ.bbox()}, GatPoly {poly.bbox()}")
    assert activ.count() == 1 and poly.count() == 1
    assert (activ.bbox().width(), activ.bbox().height()) == (810, 500)
    assert poly.bbox().width() == 130
    assert poly.bbox().height() > 500

    # Gate length plus the same diffusion extension on each side
    extension = (activ.bbox().width() - poly.bbox().width()) // 2
    assert poly.bbox().left - activ.bbox().left == extension
    assert activ.bbox().right - poly.bbox().right == extension


# Check the row cell builder

def test_diff_contacts_too_short(kit):
    cell = CellLayout("probe_x1", 2, kit)
    print("contact column over 290 nm of Activ")
    with pytest.raises(ValueError, match="no room for a contact"):
        cell.diff_contacts(240, 1000, 1290)
    assert cell.shapes == []


def test_diff_contacts_two(kit):
    cell = CellLayout("probe_x1", 2, kit)
    print("contact column over 740 nm of Activ")
    box = cell.diff_contacts(240, 590, 1330)
    contacts = [shape for pair, shape in cell.shapes if pair == layers.CONT]
    metal = [shape for pair, shape in cell.shapes if pair == layers.METAL1]
    print(f"  contacts {contacts}, Metal1 {metal}")
    assert len(contacts) == 2
    assert len(metal) == 1 and metal[0] == db.Box(*box)

    print("checking contact size, spacing and centring")
    lower, upper = sorted(contacts, key=lambda contact: contact.bottom)
    assert all(contact.width() == 160 and contact.height() == 160 for contact in contacts)
    assert all(contact.center().x == 240 for contact in contacts)
    assert upper.bottom - lower.top >= 180
    assert lower.bottom - 590 == 1330 - upper.top
    assert lower.bottom - 590 >= 70
    assert metal[0].contains(lower.p1) and metal[0].contains(upper.p2)


def test_minimal_cell(kit, tmp_path):
    sites = 2
    cell = CellLayout("probe_x1", sites, kit)
    cell.device("MN", "sg13_lv_nmos", 500, 130, 480, 900)
    print("writing a two-site cell with one NMOS")
    path = cell.write(tmp_path / "gds" / "probe_x1.gds", tmp_path / "run")

    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("probe_x1")
    assert top is not None

    print("checking the prBoundary")
    boundary = region(layout, top, layers.PR_BOUNDARY)
    print(f"  prBoundary {boundary.bbox()}")
    assert boundary.count() == 1
    assert boundary.bbox() == db.Box(0, 0, sites * 480, 3780)

    print("checking the device was placed")
    activ = region(layout, top, layers.ACTIV)
    assert activ.interacting(db.Region(db.Box(480, 900, 481, 901))).bbox() == db.Box(75, 650, 885, 1150)

    print("checking the rail pins")
    texts = layout.find_layer(*layers.METAL1_TEXT)
    labels = {shape.text.string: db.Point(shape.text.x, shape.text.y) for shape in top.shapes(texts).each()
              if shape.is_text()}
    print(f"  Metal1 labels {labels}")
    assert set(labels) == {"VDD", "VSS"}
    metal = region(layout, top, layers.METAL1)
    marks = region(layout, top, layers.METAL1_PIN)
    for net, (bottom, top_y) in (("VSS", kit.vss_rail), ("VDD", kit.vdd_rail)):
        rail = db.Box(0, bottom, sites * 480, top_y)
        probe = db.Region(db.Box(labels[net], labels[net]).enlarged(1, 1))
        assert rail.contains(labels[net]), net
        assert marks.interacting(probe).bbox() == rail, net
        assert metal.interacting(probe).bbox() == rail, net


def test_narrow_core_well(kit, tmp_path):
    sites, core_right = 10, 1010
    cell = CellLayout("probe_x1", sites, kit, core_well=(0, core_right))
    print("writing a ten-site cell whose core well spans 1.01 um")
    path = cell.write(tmp_path / "probe_x1.gds", tmp_path / "run")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("probe_x1")
    template = kit.template
    width = sites * kit.site_width

    # The well covers the core span and a full-width band along the top edge
    nwell = region(layout, top, layers.NWELL)
    band_bottom = 2 * kit.site_height - template.nwell_top
    expected = db.Region(db.Box(-template.nwell_side_reach, template.nwell_bottom,
                                core_right + template.nwell_side_reach, template.nwell_top))
    expected += db.Region(db.Box(-template.nwell_side_reach, band_bottom,
                                 width + template.nwell_side_reach, template.nwell_top))
    print(f"  NWell {nwell}, band from {band_bottom}")
    assert (nwell ^ expected.merged()).is_empty()

    # The PMOS pSD follows the core span and the well tap the full width
    psd = region(layout, top, layers.PSD)
    assert psd.interacting(db.Region(db.Box(core_right + 200, 2000, core_right + 201, 2001))).is_empty()
    activ = region(layout, top, layers.ACTIV)
    ntap = activ.interacting(db.Region(db.Box(width - 10, 3700, width - 9, 3701)))
    assert ntap.bbox() == db.Box(0, template.ntap_activ_bottom, width, template.ntap_activ_top)


def test_tap_cut(kit, tmp_path):
    sites, cut = 10, (1300, 3100)
    cell = CellLayout("probe_x1", sites, kit, tap_cuts=[cut])
    print(f"writing a ten-site cell with its substrate tap cut from {cut[0]} to {cut[1]}")
    path = cell.write(tmp_path / "probe_x1.gds", tmp_path / "run")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("probe_x1")
    template = kit.template

    # The tap Activ stops at the cut, and every contact keeps its enclosure
    activ = region(layout, top, layers.ACTIV)
    tap = activ & db.Region(db.Box(-1000, template.tap_activ_bottom, 10000, template.tap_activ_top))
    print(f"  tap pieces {[str(piece.bbox()) for piece in tap.each()]}")
    assert [piece.bbox() for piece in tap.each()] == [
        db.Box(0, template.tap_activ_bottom, cut[0], template.tap_activ_top),
        db.Box(cut[1], template.tap_activ_bottom, sites * 480, template.tap_activ_top)]
    contacts = region(layout, top, layers.CONT) & db.Region(db.Box(-1000, -500, 10000, 500))
    xs = sorted(contact.bbox().center().x for contact in contacts.each())
    print(f"  tap contacts at {xs}")
    assert xs == [240, 720, 3600, 4080, 4560]


def test_device_skips_layers(kit, tmp_path):
    cell = CellLayout("probe_x1", 6, kit)
    cell.device("MP", "sg13_hv_pmos", 300, 450, 1440, 850, skip=(layers.NWELL, layers.THICKGATEOX))
    print("writing an hv PMOS without the generator's NWell and ThickGateOx")
    path = cell.write(tmp_path / "probe_x1.gds", tmp_path / "run")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("probe_x1")
    low = db.Region(db.Box(-1000, 250, 4000, 1500))
    print(f"  NWell below the core well: {region(layout, top, layers.NWELL) & low}")
    assert (region(layout, top, layers.NWELL) & low).is_empty()
    assert layout.find_layer(*layers.THICKGATEOX) is None
    assert not (region(layout, top, layers.ACTIV) & low).is_empty()


# Check the cell intent reader

GOOD_INTENT = """\
cell = "probe_x1"

[supplies]
VDD = 1.2
VSS = 0.0

[pins.A]
direction = "input"
domain = "VDD"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"
"""

BAD_INTENTS = {
    "garbled_toml": (GOOD_INTENT.replace('"probe_x1"', '"probe_x1'), "Illegal character"),
    "garbled_bytes": (b"\xff\xfe\x00cell = \x9c\x80\n", "intent.toml"),
    "wrong_cell": (GOOD_INTENT.replace('"probe_x1"', '"probe_x2"'), "expected probe_x1"),
    "no_pins": (GOOD_INTENT.split("[pins.A]")[0], "no pins"),
    "no_direction": (GOOD_INTENT.replace('direction = "input"\n', ""), "pin A has no direction"),
    "bad_direction": (GOOD_INTENT.replace('"input"', '"in"'), "pin A has no direction"),
    "pin_not_table": (GOOD_INTENT.replace('[pins.A]\ndirection = "input"\ndomain = "VDD"\n',
                                          '[pins]\nA = "input"\n'), "pin A is not a table"),
    "unknown_domain": (GOOD_INTENT.replace('domain = "VDD"', 'domain = "VDDH"'),
                       "pin A names no supply"),
}


def test_good_intent(tmp_path):
    path = tmp_path / "intent.toml"
    path.write_text(GOOD_INTENT)
    print("reading a well-formed intent")
    intent = read_intent("probe_x1", path)
    assert list(intent["pins"]) == ["A", "VDD", "VSS"]


@pytest.mark.parametrize("case", sorted(BAD_INTENTS))
def test_bad_intent(tmp_path, case):
    text, message = BAD_INTENTS[case]
    path = tmp_path / "intent.toml"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    print(f"reading an intent with {case.replace('_', ' ')}")
    with pytest.raises(IntentError, match=message):
        read_intent("probe_x1", path)


def test_missing_intent(tmp_path):
    print("reading an intent that does not exist")
    with pytest.raises(IntentError, match="no intent file"):
        read_intent("probe_x1", tmp_path / "intent.toml")
    with pytest.raises(IntentError, match="no intent file"):
        read_intent("di_absent_x1")


def test_lsup_intent():
    print("reading cells/di_lsup_x1/intent.toml")
    intent = read_intent("di_lsup_x1")
    pins = intent["pins"]
    assert list(pins) == ["A", "Y", "VDD", "VDDH", "VSS"]
    assert (pins["A"]["domain"], pins["Y"]["domain"]) == ("VDD", "VDDH")
    assert intent["supplies"] == {"VDD": 1.2, "VDDH": 3.3, "VSS": 0.0}


def test_real_intent():
    print("reading cells/di_iso_lo_x1/intent.toml")
    intent = read_intent("di_iso_lo_x1")
    pins = intent["pins"]
    print(f"  pins {list(pins)}")
    assert list(pins) == ["A", "ISO_N", "Y", "VDD", "VSS"]
    assert [pins[name]["direction"] for name in pins] == ["input", "input", "output", "inout", "inout"]
    assert (pins["VDD"]["use"], pins["VSS"]["use"]) == ("power", "ground")
    assert set(intent["supplies"]) == {"VDD", "VSS"}

# Pin access tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout.tracks import TracksError, check, phases, read_tracks  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tracks"
VIEWS = sorted((ROOT / "views" / "lef").glob("*.lef"))

# Pins of the drawn cells with no access point at some phase, each a row of signoff/pending
KNOWN_SHORT = set()


def counts(results):
    return {result.pin: [count for _, count in sorted(result.counts.items())] for result in results}


# Check the phases a cell sees

def test_seven_phases():
    print("listing the Metal2 phases of a 0.48 um site on 0.42 um tracks")
    assert phases(0, 420, 480, 3360) == [0, 60, 120, 180, 240, 300, 360]
    assert phases(0, 420, 3780, 3780) == [0]


def test_mirrored_phases():
    # A cell two sites wide on a 300 nm grid of 500 nm pitch sees other phases when mirrored
    print("listing the phases of a mirrored cell whose width is off the track pitch")
    assert phases(0, 500, 300, 600) == [0, 100, 200, 300, 400]
    assert phases(0, 500, 500, 300) == [0, 300]


# Count access points on hand-written pins

def test_pin_counts():
    print("counting access points on the probe pins")
    ours, _ = check([CASES / "pins.lef"], (), CASES / "make_tracks.tcl")
    found = counts(ours)
    for pin, values in found.items():
        print(f"  {pin}: {values}")

    # The landing just fits FIT, 5 nm of SHORT is missing, and SEVERAL is counted out below.
    # The Metal2 pad on CLEAR keeps exactly the 0.21 um Metal2 space, and on BLOCKED 5 nm less.
    assert found["FIT"] == [1] * 7
    assert found["SHORT"] == [0] * 7
    assert found["CLEAR"] == [1] * 7
    assert found["BLOCKED"] == [0] * 7
    assert found["SEVERAL"] == [4, 4, 3, 2, 3, 4, 4]
    assert "VDD" not in found


def test_several_by_hand():
    # SEVERAL spans x 0.1 to 1.1 and y 0.3 to 1.3 um. The 0.29 by 0.21 um landing fits at
    # y = 0.42 um with its centre at x 0.245 to 0.955 um, and at y = 0.84 um also upright, with
    # its centre at x 0.205 to 0.995 um. At phase 120 nm the tracks are at 0.12, 0.54 and
    # 0.96 um: 0.54 on the first row, 0.54 and 0.96 on the second, three in all.
    print("counting SEVERAL at phase 120 nm by hand")
    ours, _ = check([CASES / "pins.lef"], (), CASES / "make_tracks.tcl")
    several = next(result for result in ours if result.pin == "SEVERAL")
    assert several.counts[(120, 0)] == 3


# Refuse input that cannot be read

@pytest.mark.parametrize("name, message", [
    ("garbled_tracks.tcl", "garbled_tracks.tcl:2: cannot read"),
    ("off_grid_tracks.tcl", "off_grid_tracks.tcl:1: Metal2: 0.4205 um is off the 0.001 um grid"),
    ("absent.tcl", "cannot read tracks"),
])
def test_bad_tracks(name, message):
    print(f"reading {name}")
    with pytest.raises(TracksError, match=message):
        read_tracks(CASES / name)


def test_tracks_without_metal2(tmp_path):
    path = tmp_path / "make_tracks.tcl"
    path.write_text("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n")
    print("checking pins against tracks with no Metal2")
    with pytest.raises(TracksError, match="no tracks for Metal2"):
        check([CASES / "pins.lef"], (), path)


def test_cli_refuses_garbled_tracks():
    print("running the check on a garbled tracks file")
    result = subprocess.run([sys.executable, "-m", "layout.tracks", str(CASES / "pins.lef"), "--kit",
                             "--tracks", str(CASES / "garbled_tracks.tcl")], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 2
    assert "garbled_tracks.tcl:2" in result.stderr


# Count the drawn cells beside the kit's

def test_drawn_cells():
    print(f"counting the pins of {len(VIEWS)} committed LEF views and two kit cells")
    result = subprocess.run([sys.executable, "-m", "layout.tracks", *map(str, VIEWS)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    ours, kit = check(VIEWS, ("sg13g2_inv_1", "sg13g2_buf_1"))
    short = {(item.cell, item.pin) for item in ours if item.least() == 0}
    assert {item.cell for item in kit} == {"sg13g2_inv_1", "sg13g2_buf_1"}
    assert result.returncode == (1 if short else 0)
    if short != KNOWN_SHORT:
        assert short < KNOWN_SHORT, f"pins newly short of an access point: {sorted(short - KNOWN_SHORT)}"
        pytest.fail(f"now served at every phase, take them off KNOWN_SHORT and pending: {sorted(KNOWN_SHORT - short)}")

# Liberty reader tests

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.liberty_reader import LibertyError, lookup, read_liberty, table  # noqa: E402

SMALL = """\
/* probe */
library (probe) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (inv) {
    area : 2.5;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.05");
          values ( \\
            "1.0, 2.0", \\
            "3.0, 5.0" \\
          );
        }
      }
    }
  }
}
"""


def write(tmp_path, text):
    path = tmp_path / "probe.lib"
    path.write_text(text)
    return path


def test_small_library(tmp_path):
    print("reading a one-cell library")
    library = read_liberty(write(tmp_path, SMALL))
    cell = library.find("cell", "inv")
    assert cell.attributes["area"] == "2.5"
    assert library.complex["capacitive_load_unit"] == ["1", "pf"]
    rise = cell.find("pin", "Y").find("timing").find("cell_rise")
    assert table(rise, "probe") == ([0.1, 0.3], [0.01, 0.05], [[1.0, 2.0], [3.0, 5.0]])


def test_lookup_by_hand(tmp_path):
    rise = read_liberty(write(tmp_path, SMALL)).find("cell", "inv").find("pin", "Y").find("timing").find("cell_rise")
    print("looking up grid points, the centre and a point past the edge")
    assert lookup(rise, 0.1, 0.01, "probe") == 1.0
    assert lookup(rise, 0.3, 0.05, "probe") == 5.0

    # Centre: rows give 1.5 and 4.0, and halfway between them is 2.75
    assert lookup(rise, 0.2, 0.03, "probe") == pytest.approx(2.75)

    # Past the load edge by half a step along the first row: 2.0 + 0.5 * 1.0
    assert lookup(rise, 0.1, 0.07, "probe") == pytest.approx(2.5)


@pytest.mark.parametrize("case, text, message", [
    ("truncated", SMALL[:SMALL.index("timing")], "file ends inside a group"),
    ("no_semicolon", SMALL.replace('area : 2.5;', 'area : 2.5'), "does not end with ;"),
    ("not_library", SMALL.replace("library (probe)", "cell (probe)"), "does not start with library"),
    ("trailing_text", SMALL + "cell (x) { }\n", "text after the library group"),
    ("stray_mark", SMALL.replace("area : 2.5;", "area ; 2.5;"), "cannot read area"),
])
def test_garbled_library(tmp_path, case, text, message):
    print(f"reading a library with {case.replace('_', ' ')}")
    with pytest.raises(LibertyError, match=message):
        read_liberty(write(tmp_path, text))


def test_short_table(tmp_path):
    text = SMALL.replace('"3.0, 5.0"', '"3.0"')
    rise = read_liberty(write(tmp_path, text)).find("cell", "inv").find("pin", "Y").find("timing").find("cell_rise")
    print("reading a table with a value missing")
    with pytest.raises(LibertyError, match="2 by 2 with 3 values"):
        table(rise, "probe")


def test_missing_library(tmp_path):
    print("reading a library that does not exist")
    with pytest.raises(LibertyError, match="cannot read Liberty"):
        read_liberty(tmp_path / "absent.lib")


def test_missing_group(tmp_path):
    print("asking for a cell that the library does not hold")
    with pytest.raises(LibertyError, match="has no cell nocell"):
        read_liberty(write(tmp_path, SMALL)).find("cell", "nocell")


def test_written_library_reads_back():
    record = json.loads((ROOT / "build" / "char" / "di_lsup_x1.tt.json").read_text())
    library = read_liberty(ROOT / "build" / "lib" / "tt" / "dimrail_tt.lib")
    timing = library.find("cell", "di_lsup_x1").find("pin", "Y").find("timing")
    print("matching the written tt tables of di_lsup_x1 with its characterisation record")
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        slews, loads, rows = table(timing.find(key), key)
        assert slews == record["slews_ns"] and loads == record["loads_pf"]
        for row, expected in zip(rows, record["arcs"][0][key]):
            assert row == pytest.approx(expected, rel=1e-5)


def test_main_rail_of_two_rail_cells():
    library = read_liberty(ROOT / "views" / "lib" / "tt" / "dimrail_tt.lib")
    print("finding the main rail of every cell with two power pins")
    for cell in library.each("cell"):
        rails = {pin.names[0]: pin.attributes for pin in cell.each("pg_pin")}
        main = sorted(name for name, attributes in rails.items() if attributes.get("std_cell_main_rail") == "true")
        powers = [name for name, attributes in rails.items() if attributes.get("pg_type") == "primary_power"]
        print(f"  {cell.names[0]}: power {powers}, main {main}")
        assert main == (["VDD"] if len(powers) > 1 else [])
    assert any(len([p for p in cell.each("pg_pin") if p.attributes.get("pg_type") == "primary_power"]) > 1
               for cell in library.each("cell"))

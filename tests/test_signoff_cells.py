# Signoff cell domain tests

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.signoff_cells import OUT, cell_entry, render  # noqa: E402
from dimrail.intent import read_intent  # noqa: E402


def library_cells():
    text = (ROOT / "Makefile").read_text()
    match = re.search(r"^CELLS := (.+)$", text, re.MULTILINE)
    assert match, "Makefile names no CELLS"
    return match.group(1).split()


def test_committed_file_matches_intents():
    cells = library_cells()
    print(f"rendering the signoff domains of {', '.join(cells)}")
    expected = render(cells)
    committed = OUT.read_text()
    assert committed == expected, "signoff/cells.toml differs from the intents; run python -m char.signoff_cells"


def test_config_includes_it():
    print("checking that signoff/dimrail.toml includes signoff/cells.toml")
    text = (ROOT / "signoff" / "dimrail.toml").read_text()
    assert '"signoff/cells.toml"' in text.split("\n", 3)[1]


def test_up_shifter_entry():
    print("reading the up shifter's domains")
    bias, levels = cell_entry(read_intent("di_lsup_x1"))
    assert bias == {"VDDH": "vddh"}
    assert levels == {"Y": ["0.1 * vddh", "0.9 * vddh"]}


def test_core_cell_has_none():
    print("reading a cell that lives on VDD alone")
    assert cell_entry(read_intent("di_iso_lo_x1")) is None


def test_high_input_entry():
    intent = {"cell": "probe", "supplies": {"VDD": 1.2, "VDDH": 3.3, "VSS": 0.0},
              "pins": {"A": {"direction": "input", "domain": "VDDH"},
                       "Y": {"direction": "output", "domain": "VDD"},
                       "VDD": {"direction": "inout", "use": "power"},
                       "VDDH": {"direction": "inout", "use": "power"},
                       "VSS": {"direction": "inout", "use": "ground"}}}
    print("reading a down shifter with A on VDDH")
    bias, levels = cell_entry(intent)
    assert bias == {"VDDH": "vddh"}
    assert levels == {"A": ["0", "vddh"]}


def test_unknown_cell_fails():
    print("rendering a cell with no intent")
    with pytest.raises(Exception, match="no intent file"):
        render(["di_absent_x1"])

# ngspice runner tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dimrail import ngspice  # noqa: E402

DIVIDER = """* divider
v1 a 0 1.2
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc
.end
"""


def test_figures_read_back(tmp_path):
    print("running a divider and reading v(b) back")
    done = ngspice.run(DIVIDER, tmp_path / "run", wanted=("v(b)",))
    print(f"  {done.figures}")
    assert done.figures["v(b)"] == pytest.approx(0.9)
    assert (tmp_path / "run" / "deck.sp").read_text() == DIVIDER
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()
    assert done.simulated


def test_reuse_reads_a_finished_run(tmp_path):
    print("running the divider twice with reuse, then with another deck")
    first = ngspice.run(DIVIDER, tmp_path / "run", reuse=True)
    again = ngspice.run(DIVIDER, tmp_path / "run", reuse=True)
    changed = ngspice.run(DIVIDER.replace("3k", "1k"), tmp_path / "run", reuse=True)
    assert (first.simulated, again.simulated, changed.simulated) == (True, False, True)
    assert changed.figures["v(b)"] == pytest.approx(0.6)


def test_missing_figure_names_the_deck(tmp_path):
    print("asking for a figure that the deck never prints")
    with pytest.raises(ngspice.SpiceError, match=r"run/deck.sp printed no v\(c\)"):
        ngspice.run(DIVIDER, tmp_path / "run", wanted=("v(c)",))


def test_failed_run_names_the_deck(tmp_path):
    print("running a deck that includes a file that is not there")
    deck = DIVIDER.replace("v1 a 0 1.2", ".include absent.sp\nv1 a 0 1.2")
    with pytest.raises(ngspice.SpiceError, match=r"ngspice failed on .*run/deck.sp"):
        ngspice.run(deck, tmp_path / "run")
    assert not (tmp_path / "run" / "finished").exists()


def test_side_files(tmp_path):
    print("running a deck whose divider comes from an included file")
    deck = DIVIDER.replace("r1 a b 1k\nr2 b 0 3k", ".include part.sp")
    done = ngspice.run(deck, tmp_path / "run", files={"part.sp": "r1 a b 3k\nr2 b 0 1k\n"})
    assert done.figures["v(b)"] == pytest.approx(0.3)


def test_missing_ngspice(tmp_path, monkeypatch):
    print("running with ngspice off PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SpiceError, match="cannot start ngspice"):
        ngspice.run(DIVIDER, tmp_path / "run")


def test_missing_kit(tmp_path, monkeypatch):
    print("running with PDK_ROOT on a kit that is not there")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.SpiceError, match="cannot read the kit's .spiceinit"):
        ngspice.run(DIVIDER, tmp_path / "run")

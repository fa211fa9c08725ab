# Fault patch scope

import filecmp
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dimrail.cli import CONFIG, library_layouts  # noqa: E402

CASES = ROOT / "tests" / "cases"
PATCHES = sorted(CASES.glob("faults/*.patch")) + sorted(CASES.glob("layout/*.patch"))
LIBRARY = list(library_layouts(CONFIG))
SOURCES = ("cells", "layout")


class HeaderError(Exception):
    pass


def named_cells(text, library):
    """The library cells that a patch names in its header, the lines before its first diff line."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.startswith("diff ")]
    if not ends:
        raise HeaderError("no diff line, so the header has no end")
    header = "\n".join(lines[:ends[0]])
    if "deliberate test bug" not in header.lower():
        raise HeaderError("the header does not say that the patch is a deliberate test bug")

    # Every di_ name must be a library cell, so a misspelt name fails instead of being skipped
    words = set(re.findall(r"\w+", header))
    unknown = sorted(word for word in words if word.startswith("di_") and word not in library)
    if unknown:
        raise HeaderError(f"the header names {', '.join(unknown)}, which the library does not hold")
    cells = words & set(library)
    if not cells:
        raise HeaderError("the header names no library cell")
    return cells


# Build copies of the project

def copy_sources(project):
    for folder in SOURCES:
        shutil.copytree(ROOT / folder, project / folder, ignore=shutil.ignore_patterns("__pycache__"))


def build_cell(project, cell, out):
    # Give each build its own run folder, because Magic writes its device files there
    command = [sys.executable, "-m", "layout.build", cell, "--out", str(out / "gds"), "--run", str(out / "run" / cell)]
    return subprocess.run(command, cwd=project, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def build_library(project, out):
    """Build every library cell of the copy at project in parallel and return the GDS of each."""
    started = time.perf_counter()
    with ThreadPoolExecutor(max_workers=min(len(LIBRARY), os.cpu_count() or 1)) as pool:
        results = dict(zip(LIBRARY, pool.map(lambda cell: build_cell(project, cell, out), LIBRARY)))
    failed = {cell: result.stdout + result.stderr for cell, result in results.items() if result.returncode}
    assert not failed, "\n".join(f"{cell} did not build:\n{log}" for cell, log in failed.items())
    print(f"  built {len(LIBRARY)} cells in {time.perf_counter() - started:.1f} s", flush=True)
    return {cell: out / "gds" / f"{cell}.gds" for cell in LIBRARY}


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    copy_sources(folder / "project")
    print(f"building {len(LIBRARY)} library cells from an unpatched copy", flush=True)
    return build_library(folder / "project", folder)


# Read the patch headers

GOOD = "Deliberate test bug: shrinks the pull-downs of di_lsup_x1.\n\ndiff -ru a/x b/x\n"

HEADERS = {
    "one cell": (GOOD, {"di_lsup_x1"}),
    "two cells": ("Deliberate test bug: swaps the pins of di_iso_lo_x1 and di_iso_hi_x1.\n\ndiff -ru a/x b/x\n",
                  {"di_iso_lo_x1", "di_iso_hi_x1"}),
    "no header": ("diff -ru a/x b/x\n--- a/x\n+++ b/x\n", None),
    "no cell": ("Deliberate test bug: shrinks the pull-downs of the up shifters.\n\ndiff -ru a/x b/x\n", None),
    "cell only below the header": ("Deliberate test bug: shrinks the pull-downs.\n\ndiff -ru a/x b/x\n"
                                   "+# di_lsup_x1\n", None),
    "misspelt cell": ("Deliberate test bug: shrinks the pull-downs of di_lsup_x9.\n\ndiff -ru a/x b/x\n", None),
    "not marked": ("Shrinks the pull-downs of di_lsup_x1.\n\ndiff -ru a/x b/x\n", None),
    "no diff line": ("Deliberate test bug: shrinks the pull-downs of di_lsup_x1.\n", None),
    "empty": ("", None),
}


@pytest.mark.parametrize("case", sorted(HEADERS))
def test_header_parser(case):
    text, expected = HEADERS[case]
    print(f"reading a header with {case}")
    if expected is None:
        with pytest.raises(HeaderError):
            named_cells(text, LIBRARY)
    else:
        assert named_cells(text, LIBRARY) == expected


def test_every_patch_folder_holds_patches():
    for folder in ("faults", "layout"):
        found = [patch.name for patch in PATCHES if patch.parent.name == folder]
        print(f"tests/cases/{folder}: {', '.join(found)}")
        assert found


# Plant each patch and compare every cell

@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_patch_changes_exactly_the_cells_it_names(patch, clean, tmp_path):
    named = named_cells(patch.read_text(), LIBRARY)
    print(f"{patch.parent.name}/{patch.name} names {', '.join(sorted(named))}", flush=True)

    # Plant the patch in a fresh copy
    project = tmp_path / "project"
    copy_sources(project)
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # Rebuild every cell and compare the GDS byte for byte
    built = build_library(project, tmp_path)
    changed = {cell for cell in LIBRARY if not filecmp.cmp(built[cell], clean[cell], shallow=False)}
    print(f"  changed: {', '.join(sorted(changed)) or 'nothing'}", flush=True)
    assert changed == named, f"{patch.name} changes {sorted(changed)} but names {sorted(named)}"

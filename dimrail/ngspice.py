# ngspice run folders

import os
import shutil
from pathlib import Path

SPICEINIT = Path("ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")


class SpiceError(Exception):
    pass


def spiceinit():
    """The kit's .spiceinit, held to one thread."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    try:
        text = (Path(root) / SPICEINIT).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read the kit's .spiceinit: {error}") from error

    # Hold ngspice to one thread, because its own default takes every core and parallel runs
    # then slow each other down several times over
    return text + "\nset num_threads=1\n"


def prepare(run_dir, deck_text):
    """Make an empty run folder with the one-thread .spiceinit and the deck."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / ".spiceinit").write_text(spiceinit())
    (run_dir / "deck.sp").write_text(deck_text)
    return run_dir


def environment():
    return dict(os.environ, PDK="ihp-sg13g2")

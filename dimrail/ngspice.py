# ngspice runs

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

SPICEINIT = Path("ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
DECK, LOG, DONE = "deck.sp", "ngspice.log", "finished"

# Match printed figures
FIGURE = re.compile(r"^\s*([A-Za-z_][\w()]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", re.MULTILINE)

# Skip the error line of a measure that finds no crossing, because the wanted figures decide
# whether such a run can be used
FAILURE = re.compile(r"(?im)^\s*(error(?!: measure)|fatal)\b|timestep too small|aborted")


class SpiceError(Exception):
    pass


@dataclass
class Run:
    folder: Path
    text: str
    figures: dict
    simulated: bool


def model_lines(process, oxides=("lv", "hv"), mismatch=False):
    """The kit's model library lines of a process for each oxide, with the mismatch sections on request."""
    section = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
    return [f".lib cornerMOS{oxide}.lib {section}" for oxide in oxides]


def subcircuit(circuit):
    """A schematic of kit MOS (a netlist.Circuit) as a subcircuit of model calls.

    A CDL writes each MOS as an M line, which ngspice refuses because the kit's models are
    subcircuits, so a schematic must be written again as X lines before it is simulated."""
    if circuit.diodes or circuit.capacitors:
        raise SpiceError(f"{circuit.name} holds diodes or capacitors, and only MOS are written as model calls")
    pins = [circuit.aliases.get(pin, pin) for pin in circuit.pins]
    if len(set(pins)) != len(pins):
        raise SpiceError(f"{circuit.name} joins two of its pins ({' '.join(circuit.pins)})")
    lines = [f".subckt {circuit.name} {' '.join(pins)}"]
    lines += [f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
              f"w={device.w:g}u l={device.l:g}u" for device in circuit.transistors]
    return "\n".join(lines + [".ends", ""])


def spiceinit():
    """The kit's .spiceinit, held to one thread."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    try:
        text = (Path(root) / SPICEINIT).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read the kit's .spiceinit: {error}") from error

    # Hold ngspice to one thread, because its default takes every core and parallel runs then
    # slow each other down several times over
    return text + "\nset num_threads=1\n"


def environment():
    return dict(os.environ, PDK="ihp-sg13g2")


def prepare(run_dir, deck_text, files=None):
    """Make an empty run folder with the one-thread .spiceinit, the deck and any files it includes."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / ".spiceinit").write_text(spiceinit())
    (run_dir / DECK).write_text(deck_text)
    for name, text in (files or {}).items():
        (run_dir / name).write_text(text)
    return run_dir


def figures(text):
    return {name.lower(): float(value) for name, value in FIGURE.findall(text)}


def finished(run_dir, deck_text, files):
    """Whether a folder holds a finished run of exactly this deck and these files."""
    run_dir = Path(run_dir)
    if not (run_dir / DONE).is_file() or not (run_dir / LOG).is_file():
        return False
    expected = dict(files or {}, **{DECK: deck_text})
    return all((run_dir / name).is_file() and (run_dir / name).read_text() == text for name, text in expected.items())


def run(deck_text, run_dir, wanted=(), files=None, reuse=False):
    """Run one deck in a folder of its own and read back the figures that it prints.

    A run that ngspice fails, or that prints none of a wanted figure, is an error that names the
    deck. With reuse, a folder that already holds a finished run of the same deck is read again."""
    run_dir = Path(run_dir)
    deck = run_dir / DECK
    simulated = not (reuse and finished(run_dir, deck_text, files))
    if simulated:
        prepare(run_dir, deck_text, files)
        with open(run_dir / LOG, "w") as log:
            try:
                result = subprocess.run(["ngspice", "-b", DECK], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                                        stdin=subprocess.DEVNULL, env=environment())
            except OSError as error:
                raise SpiceError(f"cannot start ngspice for {deck}: {error}") from error
        text = (run_dir / LOG).read_text(errors="replace")
        if result.returncode != 0 or FAILURE.search(text):
            raise SpiceError(f"ngspice failed on {deck} (exit {result.returncode}), see {run_dir / LOG}")
        (run_dir / DONE).touch()
    text = (run_dir / LOG).read_text(errors="replace")
    values = figures(text)
    missing = [name for name in wanted if name.lower() not in values]
    if missing:
        raise SpiceError(f"{deck} printed no {', '.join(missing)}, see {run_dir / LOG}")
    return Run(run_dir, text, values, simulated)

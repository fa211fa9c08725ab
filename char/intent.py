# Cell intent reader

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DIRECTIONS = ("input", "output", "inout")


class IntentError(Exception):
    pass


def read_intent(cell_name, path=None):
    path = Path(path) if path else ROOT / "cells" / cell_name / "intent.toml"
    if not path.is_file():
        raise IntentError(f"no intent file {path}")
    try:
        intent = tomllib.loads(path.read_bytes().decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise IntentError(f"{path}: {error}") from error

    # Check the keys every view needs
    if intent.get("cell") != cell_name:
        raise IntentError(f"{path}: cell is {intent.get('cell')!r}, expected {cell_name}")
    pins = intent.get("pins")
    if not pins or not isinstance(pins, dict):
        raise IntentError(f"{path}: no pins table")
    supplies = intent.get("supplies", {})
    if not isinstance(supplies, dict):
        raise IntentError(f"{path}: supplies is not a table")
    for name, pin in pins.items():
        if not isinstance(pin, dict):
            raise IntentError(f"{path}: pin {name} is not a table")
        if pin.get("direction") not in DIRECTIONS:
            raise IntentError(f"{path}: pin {name} has no direction")
        if "use" not in pin and pin.get("domain") not in supplies:
            raise IntentError(f"{path}: pin {name} names no supply as its domain")
    return intent

# Cell intent reader

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DIRECTIONS = ("input", "output", "inout")
KIT_SUPPLY_VOLTS = {"POWER": 1.2, "GROUND": 0.0}


class IntentError(Exception):
    pass


@dataclass(frozen=True)
class Mode:
    name: str
    supplies: dict
    held: dict
    floating: tuple
    specified: bool = True


def read_intent(cell_name, path=None):
    # Find the intent file
    path = Path(path) if path else ROOT / "cells" / cell_name / "intent.toml"
    if not path.is_file():
        raise IntentError(f"no intent file {path}")

    # Parse and check the file
    try:
        intent = tomllib.loads(path.read_bytes().decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise IntentError(f"{path}: {error}") from error
    if intent.get("cell") != cell_name:
        raise IntentError(f"{path}: cell is {intent.get('cell')!r}, expected {cell_name}")
    check_intent(intent, path)
    return intent


def check_intent(intent, where):
    # Check the pins and supplies
    pins = intent.get("pins")
    if not pins or not isinstance(pins, dict):
        raise IntentError(f"{where}: no pins table")
    supplies = intent.get("supplies", {})
    if not isinstance(supplies, dict):
        raise IntentError(f"{where}: supplies is not a table")
    for name, volts in supplies.items():
        if isinstance(volts, bool) or not isinstance(volts, (int, float)):
            raise IntentError(f"{where}: supply {name} has no voltage")

    # Check each pin
    for name, pin in pins.items():
        if not isinstance(pin, dict):
            raise IntentError(f"{where}: pin {name} is not a table")
        if pin.get("direction") not in DIRECTIONS:
            raise IntentError(f"{where}: pin {name} has no direction")
        if "use" not in pin and pin.get("domain") not in supplies:
            raise IntentError(f"{where}: pin {name} names no supply as its domain")

    # Check the modes
    modes(intent, where)


def supply_roles(intent):
    """Return the role of each supply, judged by its nominal voltage and not by its name.

    A supply at 0 V is VSS, the lowest supply above 0 V is the core VDD and any higher one is
    VDDH. The unit-current table and the domain rule rely on these roles."""
    supplies = intent.get("supplies", {})
    positive = [volts for volts in supplies.values() if volts > 0]
    core = min(positive, default=0.0)
    return {name: "VSS" if volts <= 0 else "VDD" if abs(volts - core) < 1e-6 else "VDDH"
            for name, volts in supplies.items()}


def inputs(intent):
    return [name for name, pin in intent["pins"].items()
            if pin["direction"] == "input" and "use" not in pin]


def outputs(intent):
    return [name for name, pin in intent["pins"].items()
            if pin["direction"] in ("output", "inout") and "use" not in pin]


def modes(intent, where="intent"):
    """Return the supply modes of an intent. A cell that declares none has one mode, named normal,
    with every supply at its nominal voltage."""
    supplies = intent.get("supplies", {})
    declared = intent.get("mode")
    if declared is None:
        return [Mode("normal", dict(supplies), {}, ())]
    if not isinstance(declared, list) or not declared:
        raise IntentError(f"{where}: mode must be an array of tables")

    # Check each declared mode
    found = []
    signals = set(inputs(intent))
    for index, mode in enumerate(declared):
        if not isinstance(mode, dict) or not isinstance(mode.get("name"), str):
            raise IntentError(f"{where}: mode {index + 1} has no name")
        name = mode["name"]
        volts = mode.get("supplies")
        if not isinstance(volts, dict) or set(volts) != set(supplies):
            raise IntentError(f"{where}: mode {name} must give a voltage to each of {sorted(supplies)}")
        for supply, value in volts.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
                raise IntentError(f"{where}: mode {name} gives {supply} no voltage")

        # Check held and floating pins
        held = mode.get("held", {})
        if not isinstance(held, dict):
            raise IntentError(f"{where}: held of mode {name} is not a table")
        for pin, level in held.items():
            if pin not in signals:
                raise IntentError(f"{where}: mode {name} holds {pin}, which is no input")
            if level not in (0, 1) or isinstance(level, bool):
                raise IntentError(f"{where}: mode {name} holds {pin} at {level!r}, not 0 or 1")
        floating = mode.get("floating", [])
        if not isinstance(floating, list):
            raise IntentError(f"{where}: floating of mode {name} is not a list")
        for pin in floating:
            if pin not in signals:
                raise IntentError(f"{where}: mode {name} floats {pin!r}, which is no input")
            if pin in held:
                raise IntentError(f"{where}: mode {name} both holds and floats {pin}")

        # Keep the mode
        specified = mode.get("specified", True)
        if not isinstance(specified, bool):
            raise IntentError(f"{where}: specified of mode {name} is not true or false")
        found.append(Mode(name, {key: float(value) for key, value in volts.items()},
                          dict(held), tuple(floating), specified))

    # Refuse repeated names
    names = [mode.name for mode in found]
    if len(set(names)) != len(names):
        raise IntentError(f"{where}: mode names repeat in {names}")
    return found


def kit_intent(cell_name, macro):
    """Return the default intent of a kit cell from its LEF macro. Its supplies sit at 1.2 V and 0 V,
    and every signal pin is in the domain of the first power pin."""
    # Take supplies from pin uses
    supplies, pins = {}, {}
    for pin in macro.pins:
        if pin.use in KIT_SUPPLY_VOLTS:
            supplies[pin.name] = KIT_SUPPLY_VOLTS[pin.use]
    power = [name for name, volts in supplies.items() if volts > 0]

    # Give pins direction and domain
    for pin in macro.pins:
        direction = (pin.direction or "").lower()
        if pin.use in KIT_SUPPLY_VOLTS:
            pins[pin.name] = {"direction": "inout", "use": pin.use.lower()}
        elif direction in DIRECTIONS:
            if not power:
                raise IntentError(f"{cell_name}: signal pin {pin.name} but no power pin in the LEF")
            pins[pin.name] = {"direction": direction, "domain": power[0]}
            if pin.three_state:
                pins[pin.name]["three_state"] = True
        else:
            raise IntentError(f"{cell_name}: LEF pin {pin.name} has no direction")

    # Check the built intent
    intent = {"cell": cell_name, "kind": "kit", "supplies": supplies, "pins": pins}
    check_intent(intent, f"{cell_name} (kit default)")
    return intent

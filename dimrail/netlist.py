# Extracted netlist reader

import functools
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

from layout.kit_bounds import KitError, kit_file, read_gds
from .unionfind import UnionFind

LVS_RUNNER = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
MODELS = Path("ihp-sg13g2", "libs.tech", "ngspice", "models")
MODEL_FILES = {"lv": MODELS / "sg13g2_moslv_parm.lib", "hv": MODELS / "sg13g2_moshv_parm.lib"}

# The kit deck connects these text layers to a conductor, and their labels name nets
LABEL_LAYERS = ((8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25), (31, 25), (27, 25))

# Sort the kit models by class
MOS_CLASSES = {
    "sg13_lv_nmos": ("n", "lv"),
    "sg13_lv_pmos": ("p", "lv"),
    "sg13_hv_nmos": ("n", "hv"),
    "sg13_hv_pmos": ("p", "hv"),
}
DIODE_CLASSES = ("dantenna", "dpantenna", "schottky_nbl1", "isolbox", "diodevss_2kv", "diodevss_4kv",
                 "diodevdd_2kv", "diodevdd_4kv", "idiodevss_2kv", "idiodevss_4kv", "idiodevdd_2kv",
                 "idiodevdd_4kv", "nmoscl_2", "nmoscl_4")
TAP_CLASSES = ("ntap1", "ptap1")
POLY_RESISTORS = ("rsil", "rppd", "rhigh")
# Magic and CDL break a net with lvsres, and the kit deck with a metal resistor of a few
# milliohms. Each one is read as a short between its two nets.
WIRE_RESISTORS = ("lvsres", "res_metal1", "res_metal2", "res_metal3", "res_metal4", "res_metal5",
                  "res_topmetal1", "res_topmetal2")
CAPACITOR_CLASSES = ("cap", "cap_cmim", "rfcmim", "sg13_hv_svaricap")

# Map models to SPICE elements
ELEMENTS = dict({model: "M" for model in MOS_CLASSES}, **{model: "D" for model in DIODE_CLASSES},
                **{model: "R" for model in TAP_CLASSES + POLY_RESISTORS + WIRE_RESISTORS},
                **{model: "C" for model in CAPACITOR_CLASSES[1:]},
                **{model: "Q" for model in ("npn13g2", "npn13g2l", "npn13g2v", "pnpmpa")})

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*", re.IGNORECASE)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    oxide: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float

    def diffusion(self):
        return (self.drain, self.source)


@dataclass(frozen=True)
class Diode:
    name: str
    model: str
    anode: str
    cathode: str


@dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    nets: tuple


@dataclass
class Circuit:
    name: str
    pins: tuple
    transistors: list = field(default_factory=list)
    diodes: list = field(default_factory=list)
    aliases: dict = field(default_factory=dict)
    capacitors: list = field(default_factory=list)
    top_labels: frozenset = None

    def nets(self):
        found = set(self.pins)
        for device in self.transistors:
            found.update((device.drain, device.gate, device.source, device.bulk))
        for diode in self.diodes:
            found.update((diode.anode, diode.cathode))
        for capacitor in self.capacitors:
            found.update(capacitor.nets)
        return found

    def gate_nets(self):
        return {device.gate for device in self.transistors}

    def renamed(self, names):
        """Return a copy of the circuit with nets renamed through a mapping. Nets not in the mapping
        keep their names."""
        def name(net):
            return names.get(net, net)
        return Circuit(self.name, tuple(name(pin) for pin in self.pins),
                       [replace(device, drain=name(device.drain), gate=name(device.gate),
                                source=name(device.source), bulk=name(device.bulk))
                        for device in self.transistors],
                       [replace(diode, anode=name(diode.anode), cathode=name(diode.cathode))
                        for diode in self.diodes],
                       {alias: name(net) for alias, net in self.aliases.items()},
                       [replace(capacitor, nets=tuple(name(net) for net in capacitor.nets))
                        for capacitor in self.capacitors], self.top_labels)


# Read the model size ranges

@dataclass(frozen=True)
class Limits:
    lmin: float
    lmax: float
    wmin: float
    wmax: float
    source: str


RANGE = re.compile(r"([LW])\s*=\s*\(\s*(\S+)\s*-\s*(\S+)\s*\)\s*um\s*(nmos|pmos)?", re.IGNORECASE)
MODEL_CARD = re.compile(r"\.model\s+sg13g2_(lv|hv)_(nmos|pmos)_psp\s", re.IGNORECASE)


def model_limits():
    """Return the W and L range in um of every MOS class, as the kit's model files state it. A model
    file that states no range for one of its classes is refused."""
    limits = {}
    for oxide, relative in MODEL_FILES.items():
        path = kit_path(relative)
        found = read_model_limits(str(path))
        missing = [model for model, (_, of) in MOS_CLASSES.items() if of == oxide and model not in found]
        if missing:
            raise NetlistError(f"model file {path} states no valid range for {', '.join(missing)}")
        limits.update(found)
    return limits


@functools.lru_cache(maxsize=None)
def read_model_limits(path):
    """Return the valid range of each PSP model card in one model file, by kit class.

    The cards themselves hold no lmin, lmax, wmin or wmax. The comment block above each card is
    the only place that states its range."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read model file {path}: {error}") from None
    limits = {}
    stated, header, open_block = [], None, False
    for number, line in enumerate(lines, 1):
        comment = line[1:].strip() if line.startswith("*") else None
        if comment is not None and comment.lower().startswith("valid range for model"):
            # Open a range block
            stated, header, open_block = [], number, True
            comment = comment.split(":", 1)[-1].strip()
        elif comment is None or not comment or not open_block:
            # Read a model card
            open_block = False
            match = MODEL_CARD.match(line)
            if match:
                kind = match[2].lower()
                limits[f"sg13_{match[1].lower()}_{kind}"] = _card_limits(path, number, header, stated, kind)
            continue

        # Read one range line
        if comment[:1].upper() not in ("L", "W"):
            open_block = False
            continue
        match = RANGE.fullmatch(comment)
        try:
            low, high = float(match[2]), float(match[3])
        except (TypeError, ValueError):
            raise NetlistError(f"{path}, line {number}: cannot read the valid range in '{line.strip()}'") from None
        if not 0 < low < high:
            raise NetlistError(f"{path}, line {number}: the valid range {low:g} to {high:g} um is empty")
        stated.append((match[1].upper(), (match[4] or "").lower(), low, high))
    return limits


def _card_limits(path, number, header, stated, kind):
    """Return the Limits of one model card from the last range block above it. The block must give
    one L range and one W range for the card's type, or the card is refused."""
    if header is None:
        raise NetlistError(f"{path}, line {number}: no valid range is stated above this model card")
    ranges = {}
    for name in ("L", "W"):
        found = [(low, high) for stated_name, tag, low, high in stated if stated_name == name and tag in ("", kind)]
        if len(found) != 1:
            raise NetlistError(f"{path}, line {header}: the valid range stated here gives {len(found)} "
                               f"{name} ranges for {kind}, not one")
        ranges[name] = found[0]
    return Limits(*ranges["L"], *ranges["W"], f"{Path(path).name}, line {header}")


# Run the kit LVS deck

def lvs_runner():
    runner = kit_path(LVS_RUNNER)
    if not runner.is_file():
        raise NetlistError(f"no LVS runner at {runner}")
    return runner


def kit_path(relative):
    try:
        return kit_file(None, relative)
    except KitError as error:
        raise NetlistError(str(error)) from error


def load_gds(gds):
    try:
        return read_gds(gds)
    except KitError as error:
        raise NetlistError(str(error)) from error


def _labels(layout, cell):
    """Return the text shapes of one cell on the net label layers, keyed by layer index."""
    found = {}
    for layer, datatype in LABEL_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        if texts:
            found[index] = texts
    return found


def _child_labels_on_top_names(layout, top):
    """Return the labels of child cells that spell a label of the top cell itself, ignoring case.

    In flat mode the kit deck names a net after every label on it, a child's included. A child
    label that repeats a top pin name on another net would make that pin seem joined to the other
    net, and the top cell's own labels must win."""
    # Collect the top names
    names = {shape.text_string.casefold() for texts in _labels(layout, top).values() for shape in texts}

    # Find clashing child labels
    clashes = []
    for index in top.called_cells():
        for texts in _labels(layout, layout.cell(index)).values():
            clashes += [shape for shape in texts if shape.text_string.casefold() in names]
    return clashes


def extract(gds, cell_name, run_dir, deep=False):
    """Return the path of the netlist that the kit's LVS deck extracts from one cell of a GDS. A run
    that fails is refused, and the message names its log."""
    # Find the cell
    gds = Path(gds)
    layout = load_gds(gds)
    top = layout.cell(cell_name)
    if top is None:
        raise NetlistError(f"{gds} holds no cell {cell_name}")

    # Clear the run folder
    python = sys.executable
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    # Extract a copy without the child labels that reuse a top pin name. Deep mode needs no copy,
    # because every child stays a subcircuit whose labels name only its own nets.
    clashes = [] if deep else _child_labels_on_top_names(layout, top)
    if clashes:
        for shape in clashes:
            shape.delete()
        options = db.SaveLayoutOptions()
        options.select_cell(top.cell_index())
        gds = run_dir / gds.name
        layout.write(str(gds), options)

    # Run the deck
    command = [python, str(lvs_runner()), f"--layout={gds.resolve()}", f"--topcell={cell_name}",
               "--net_only", f"--run_dir={run_dir.resolve()}", f"--run_mode={'deep' if deep else 'flat'}"]
    log = run_dir / "extract.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)

    # The runner names its netlist after the GDS file, not after the cell
    netlist = run_dir / f"{gds.stem}_extracted.cir"
    if result.returncode != 0 or not netlist.is_file():
        raise NetlistError(f"kit LVS extraction of {cell_name} failed (exit {result.returncode}), see {log}")

    # List the top cell labels
    if not deep:
        names = sorted({shape.text_string for texts in _labels(layout, top).values() for shape in texts})
        top_labels_file(netlist).write_text("".join(f"{name}\n" for name in names))
    return netlist


def top_labels_file(netlist):
    return netlist.with_name(f"{netlist.stem}_top_labels.txt")


# Read the netlist devices

def _terminal(device, name):
    for terminal in device.device_class().terminal_definitions():
        if terminal.name == name:
            net = device.net_for_terminal(terminal.id())
            return net.expanded_name() if net is not None else None
    raise NetlistError(f"device {device.expanded_name()} has no terminal {name}")


def _terminals(device):
    return [_terminal(device, terminal.name) for terminal in device.device_class().terminal_definitions()]


def _parameter(device, name):
    for parameter in device.device_class().parameter_definitions():
        if parameter.name == name:
            return device.parameter(parameter.id())
    raise NetlistError(f"device {device.expanded_name()} has no parameter {name}")


def _resistor_model(word):
    """Return the kit class that a resistor model word names ($rhigh, res_rppd, lvsres), or None."""
    model = word.lower().lstrip("$")
    if model.startswith("res_") and model[4:] in POLY_RESISTORS:
        model = model[4:]
    return model if model in TAP_CLASSES + POLY_RESISTORS + WIRE_RESISTORS else None


class KitReader(db.NetlistSpiceReaderDelegate):
    """Reader of the device lines of the kit's LVS deck, of Magic's extraction and of CDL.

    Magic and CDL write devices as subcircuit calls (X0 d g s b sg13_lv_nmos), which are turned
    into devices here. CDL puts a lone slash before the subcircuit name and writes a model as
    $[rppd]. The kit's deck writes its tap resistors with no value (R$1 VSS $2 ptap1 A=1p P=4u),
    which the plain reader refuses. The plain reader also refuses a CDL resistor whose substrate is
    a parameter ($SUB=sub!)."""

    def __init__(self):
        super().__init__()
        self.failure = None
        self.sized = True
        self.limits = None

    def wants_subcircuit(self, name):
        return name.lower() in ELEMENTS

    def parse_element(self, text, element):
        # Strip CDL slashes and brackets
        words = [re.sub(r"^\$\[(.+)\]$", r"\1", word) for word in text.split() if word != "/"]
        if element == "R":
            words = self.resistor(words)

        # Note whether the line gives W and L, because the plain reader sizes a MOS without them
        # at 100 um
        self.sized = {word.split("=", 1)[0].upper() for word in words if "=" in word} >= {"W", "L"}
        return db.NetlistSpiceReaderDelegate.parse_element(self, " ".join(words), element)

    def resistor(self, words):
        """Return the words of a kit resistor line as its nets, model and R=value. Other lines pass
        unchanged."""
        # Split nets, model and settings
        found = [index for index, word in enumerate(words) if "=" not in word and _resistor_model(word)]
        if not found:
            return words
        at = found[0]
        model = _resistor_model(words[at])
        before = [word for word in words[:at] if "=" not in word]
        after = [word for word in words[at + 1:] if "=" not in word]
        settings = [word for word in words if "=" in word]
        substrate = [word.split("=", 1)[1] for word in settings if word.split("=", 1)[0].upper() in ("$SUB", "SUB")]
        settings = [word for word in settings if not word.startswith("$") and word.split("=", 1)[0].upper() != "SUB"]

        # Take a number before the model as its value, as SPICE does
        values = after
        if model in TAP_CLASSES:
            if len(before) != 2:
                self.error(f"tap {model.upper()} needs two nets before its name")
        elif len(before) == 3 and NUMBER.fullmatch(before[2]):
            values = [before.pop()] + after

        # Check the nets and value
        wanted = (2, 3) if model in POLY_RESISTORS and not substrate else (2,)
        if len(before) not in wanted or len(substrate) > 1:
            self.error(f"resistor {model} has {len(before)} net{'s' * (len(before) != 1)} before its name, "
                       f"not {' or '.join(map(str, wanted))}")
        nets = before + substrate
        if len(values) > 1 or (values and not NUMBER.fullmatch(values[0])):
            self.error(f"resistor {model} has {' '.join(values)} where one value can stand")

        # Add a missing R setting
        if not any(word.split("=", 1)[0].upper() == "R" for word in settings):
            settings.append(f"R={values[0] if values else 0}")
        return nets + [model] + settings

    def element(self, circuit, element, name, model, value, nets, parameters):
        # Turn subcircuit calls into devices
        if element == "X" and model.lower() in ELEMENTS:
            element = ELEMENTS[model.lower()]
            if element == "M" and len(nets) != 4:
                self.error(f"{model} {name} has {len(nets)} terminals, not 4")

        # Check the MOS size
        if element == "M" and model.lower() in MOS_CLASSES:
            self.check_size(model.lower(), name, parameters)
        return db.NetlistSpiceReaderDelegate.element(self, circuit, element, name, model, value, nets,
                                                     parameters)

    def check_size(self, model, name, parameters):
        """Refuse a MOS outside the length and width range of its model class."""
        if not self.sized:
            self.error(f"{model} {name} gives no W or L")

        # Load the model limits once
        sizes = {key.upper(): value for key, value in parameters.items()}
        if self.limits is None:
            try:
                self.limits = model_limits()
            except NetlistError as error:
                self.failure = error
                raise
        limits = self.limits[model]
        width, length = sizes["W"] * 1e6, sizes["L"] * 1e6
        fingers = sizes.get("NG")

        # Judge the upper width limit only where ng gives the finger width. The kit deck writes
        # parallel fingers as one device with their summed width and no ng.
        finger = width / fingers if fingers else width
        inside = (limits.lmin <= round(length, 6) <= limits.lmax and round(finger, 6) >= limits.wmin
                  and (not fingers or round(finger, 6) <= limits.wmax))
        if not inside:
            split = f" in {fingers:g} fingers of {finger:g} um" if fingers and fingers != 1 else ""
            self.error(f"{model} {name} with W = {width:g} um{split} and L = {length:g} um lies outside "
                       f"the range of {model}, W {limits.wmin:g} to {limits.wmax:g} um and "
                       f"L {limits.lmin:g} to {limits.lmax:g} um ({limits.source})")


def _load(path, cell_name):
    """Return the klayout.db netlist of a SPICE file and its subcircuit of the given name, which is
    None when the netlist holds no such subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")

    # Read through the kit delegate
    netlist = db.Netlist()
    reader = KitReader()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(reader))
    except RuntimeError as error:
        # Pass on a model file error of the delegate, which klayout reports as a RuntimeError
        if reader.failure:
            raise reader.failure from None
        raise NetlistError(f"cannot read netlist {path}: {error}") from error
    return netlist, netlist.circuit_by_name(cell_name.upper()) or netlist.circuit_by_name(cell_name)


def _global_nets(path):
    """Return the net names that a netlist declares global, in upper case as the reader writes them.

    CDL writes the declaration as a comment (*.GLOBAL sub!), which the SPICE reader skips."""
    shared = set()
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"\*?\.global\s+(.*)", line.strip(), re.IGNORECASE)
            if match:
                shared.update(name.upper() for name in match[1].split())
    return shared


def _flatten(netlist, circuit, path):
    """Flatten every child subcircuit into the circuit, so that a schematic is checked as drawn.

    A call to a subcircuit that the netlist does not define is refused. The reader makes up an
    empty circuit with numbered pins for such a call, and flattening it would drop the child
    unseen."""
    while True:
        children = {instance.circuit_ref().name: instance.circuit_ref() for instance in circuit.each_subcircuit()}
        if not children:
            return
        for child in children.values():
            pins = [pin.name() for pin in child.each_pin()]
            empty = not any(True for _ in child.each_device()) and not any(True for _ in child.each_subcircuit())
            if empty and pins and all(name.isdigit() for name in pins):
                raise NetlistError(f"{path}: {circuit.name} calls {child.name}, which the netlist does not define")
            netlist.flatten_circuit(child)


def read_netlist(path, cell_name, empty_ok=False):
    """Return the named subcircuit of a SPICE netlist as a flat Circuit.

    With empty_ok, a netlist that holds no subcircuit at all gives a circuit with no devices,
    as the kit's deck writes for a cell with nothing to extract (the fill cells)."""
    # Load and flatten the cell
    netlist, circuit = _load(path, cell_name)
    if circuit is None and empty_ok and not any(True for _ in netlist.each_circuit()):
        return Circuit(cell_name, ())
    if circuit is None:
        raise NetlistError(f"{path} holds no subcircuit {cell_name}")
    _flatten(netlist, circuit, path)

    # Keep pin names as roots
    pins = tuple(pin.name() for pin in circuit.each_pin())
    union = UnionFind()
    keep = set(pins)
    raw = []

    # Join the copies of a CDL global net (*.GLOBAL sub!), which flattening leaves in each child
    shared = _global_nets(path)
    for net in circuit.each_net():
        name = net.expanded_name()
        if "." in name and name.rsplit(".", 1)[1].upper() in shared:
            union.join(name.rsplit(".", 1)[1], name, keep)

    # Sort the devices by class
    for device in circuit.each_device():
        model = device.device_class().name.lower()
        name = device.expanded_name()
        if model in MOS_CLASSES:
            terminals = [_terminal(device, key) for key in ("D", "G", "S", "B")]
            if None in terminals:
                raise NetlistError(f"{cell_name}: {model} {name} has an unconnected terminal")
            raw.append(("mos", model, name, terminals,
                        _parameter(device, "W"), _parameter(device, "L")))
        elif model in DIODE_CLASSES:
            terminals = [_terminal(device, key) for key in ("A", "C")]
            raw.append(("diode", model, name, terminals))
        elif model in CAPACITOR_CLASSES:
            raw.append(("capacitor", model, name, tuple(net for net in _terminals(device) if net is not None)))
        elif model in TAP_CLASSES or model in WIRE_RESISTORS:
            nets = [net for net in _terminals(device)[:2] if net is not None]
            for net in nets[1:]:
                union.join(nets[0], net, keep)
        else:
            nets = ", ".join(net for net in _terminals(device) if net is not None)
            why = " (a resistor conducts in every state and is no switch)" if model in POLY_RESISTORS else ""
            raise NetlistError(f"{cell_name}: device {name} on {nets} is of class {model}, "
                               f"which Dimrail does not know{why}")

    # Rename the joined nets
    result = Circuit(cell_name, pins)
    for item in raw:
        if item[0] == "mos":
            _, model, name, (drain, gate, source, bulk), width, length = item
            kind, oxide = MOS_CLASSES[model]
            drain, gate, source, bulk = (union.find(net) for net in (drain, gate, source, bulk))
            result.transistors.append(Transistor(name, kind, oxide, model, drain, gate, source, bulk,
                                                 round(width, 6), round(length, 6)))
        elif item[0] == "capacitor":
            _, model, name, nets = item
            result.capacitors.append(Capacitor(name, model, tuple(union.find(net) for net in nets)))
        else:
            _, model, name, (anode, cathode) = item
            result.diodes.append(Diode(name, model, union.find(anode), union.find(cathode)))
    result.aliases = {net: union.find(net) for net in union.parent if union.find(net) != net}

    # Read the listed top labels
    listed = top_labels_file(Path(path))
    if listed.is_file():
        result.top_labels = frozenset(line for line in listed.read_text().splitlines() if line)
    return result


def block_cells(path, top):
    """Return the number of calls of each cell in a block netlist, keyed by lower-case cell name. A
    flat netlist is refused, because it holds no cell calls to count."""
    # Find the block
    _, circuit = _load(path, top)
    if circuit is None:
        raise NetlistError(f"{path} holds no subcircuit {top}")

    # Count the cell calls
    counts = {}
    for instance in circuit.each_subcircuit():
        name = instance.circuit_ref().name.lower()
        counts[name] = counts.get(name, 0) + 1
    if not counts:
        raise NetlistError(f"{top} in {path} is flat; extract blocks with --run_mode=deep")
    return counts

# Extracted netlist reader

import shutil
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

from layout.kit_bounds import KitError, kit_file, read_gds
from .unionfind import UnionFind

LVS_RUNNER = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")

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
CAPACITOR_CLASSES = ("cap", "cap_cmim", "rfcmim", "sg13_hv_svaricap")

# SPICE element of each kit device, for netlists that write devices as subcircuit calls (Magic, CDL)
ELEMENTS = dict({model: "M" for model in MOS_CLASSES}, **{model: "D" for model in DIODE_CLASSES},
                **{model: "R" for model in TAP_CLASSES + ("rsil", "rppd", "rhigh", "lvsres")},
                **{model: "C" for model in CAPACITOR_CLASSES[1:]},
                **{model: "Q" for model in ("npn13g2", "npn13g2l", "npn13g2v", "pnpmpa")})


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


@dataclass
class Circuit:
    name: str
    pins: tuple
    transistors: list = field(default_factory=list)
    diodes: list = field(default_factory=list)
    aliases: dict = field(default_factory=dict)

    def nets(self):
        found = set(self.pins)
        for device in self.transistors:
            found.update((device.drain, device.gate, device.source, device.bulk))
        for diode in self.diodes:
            found.update((diode.anode, diode.cathode))
        return found

    def gate_nets(self):
        return {device.gate for device in self.transistors}

    def renamed(self, names):
        """The same circuit with nets renamed through a mapping; nets not in it keep their names."""
        def name(net):
            return names.get(net, net)
        return Circuit(self.name, tuple(name(pin) for pin in self.pins),
                       [replace(device, drain=name(device.drain), gate=name(device.gate),
                                source=name(device.source), bulk=name(device.bulk))
                        for device in self.transistors],
                       [replace(diode, anode=name(diode.anode), cathode=name(diode.cathode))
                        for diode in self.diodes],
                       {alias: name(net) for alias, net in self.aliases.items()})


# Run the kit's LVS deck in extract-only mode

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


def extract(gds, cell_name, run_dir, deep=False):
    """Extract a cell from a GDS with the kit's LVS deck and return the netlist path."""
    gds = Path(gds)
    if load_gds(gds).cell(cell_name) is None:
        raise NetlistError(f"{gds} holds no cell {cell_name}")

    python = sys.executable
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    command = [python, str(lvs_runner()), f"--layout={gds.resolve()}", f"--topcell={cell_name}",
               "--net_only", f"--run_dir={run_dir.resolve()}", f"--run_mode={'deep' if deep else 'flat'}"]
    log = run_dir / "extract.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    # The runner names its netlist after the GDS file, not the cell
    netlist = run_dir / f"{gds.stem}_extracted.cir"
    if result.returncode != 0 or not netlist.is_file():
        raise NetlistError(f"kit LVS extraction of {cell_name} failed (exit {result.returncode}), see {log}")
    return netlist


# Read a netlist into switch-level devices

def _terminal(device, name):
    for terminal in device.device_class().terminal_definitions():
        if terminal.name == name:
            net = device.net_for_terminal(terminal.id())
            return net.expanded_name() if net is not None else None
    raise NetlistError(f"device {device.expanded_name()} has no terminal {name}")


def _parameter(device, name):
    for parameter in device.device_class().parameter_definitions():
        if parameter.name == name:
            return device.parameter(parameter.id())
    raise NetlistError(f"device {device.expanded_name()} has no parameter {name}")


class KitReader(db.NetlistSpiceReaderDelegate):
    """Reads the device lines of the kit's LVS deck, of Magic's extraction and of CDL.

    Magic and CDL write devices as subcircuit calls (X0 d g s b sg13_lv_nmos), which become devices
    here. CDL puts a lone slash before the subcircuit name. The kit's deck writes its tap resistors
    with no value (R$1 VSS $2 ptap1 A=1p P=4u), which the plain reader refuses."""

    def wants_subcircuit(self, name):
        return name.lower() in ELEMENTS

    def parse_element(self, text, element):
        text = " ".join(token for token in text.split() if token != "/")
        if element == "R":
            parts = self.parse_element_components(text)
            taps = [index for index, word in enumerate(parts.strings) if word.lower() in TAP_CLASSES]
            if taps and taps[0] != 2:
                self.error(f"tap {parts.strings[taps[0]]} needs two nets before its name")
            if taps and "R" not in parts.parameters:
                text += " R=0"
        return db.NetlistSpiceReaderDelegate.parse_element(self, text, element)

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element == "X" and model.lower() in ELEMENTS:
            element = ELEMENTS[model.lower()]
            if element == "M" and len(nets) != 4:
                self.error(f"{model} {name} has {len(nets)} terminals, not 4")
        return db.NetlistSpiceReaderDelegate.element(self, circuit, element, name, model, value, nets,
                                                     parameters)


def _load(path, cell_name):
    """Read a SPICE netlist with klayout.db and find a subcircuit, or None, by name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(KitReader()))
    except RuntimeError as error:
        raise NetlistError(f"cannot read netlist {path}: {error}") from error
    return netlist, netlist.circuit_by_name(cell_name.upper()) or netlist.circuit_by_name(cell_name)


def _flatten(netlist, circuit, path):
    """Pull every child subcircuit into the circuit, so that a schematic checks as drawn.

    The reader makes up an empty circuit with numbered pins for a call that nothing defines, and
    flattening it would drop the child unseen, so such a call is refused."""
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
    """Read a SPICE netlist and return the named subcircuit as a Circuit.

    With empty_ok, a netlist that holds no subcircuit at all gives a circuit with no devices,
    as the kit's deck writes for a cell with nothing to extract (the fill cells)."""
    netlist, circuit = _load(path, cell_name)
    if circuit is None and empty_ok and not any(True for _ in netlist.each_circuit()):
        return Circuit(cell_name, ())
    if circuit is None:
        raise NetlistError(f"{path} holds no subcircuit {cell_name}")
    _flatten(netlist, circuit, path)

    pins = tuple(pin.name() for pin in circuit.each_pin())
    union = UnionFind()
    keep = set(pins)
    raw = []

    # Sort devices into switches, diodes, capacitors and taps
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
            continue
        elif model in TAP_CLASSES:
            nets = [net for net in (_terminal(device, key) for key in
                                    [t.name for t in device.device_class().terminal_definitions()])
                    if net is not None]
            for net in nets[1:]:
                union.join(nets[0], net, keep)
        else:
            raise NetlistError(f"{cell_name}: device {name} is of class {model}, which Dimrail does not know")

    # Rename nets joined by taps
    result = Circuit(cell_name, pins)
    for item in raw:
        if item[0] == "mos":
            _, model, name, (drain, gate, source, bulk), width, length = item
            kind, oxide = MOS_CLASSES[model]
            drain, gate, source, bulk = (union.find(net) for net in (drain, gate, source, bulk))
            result.transistors.append(Transistor(name, kind, oxide, model, drain, gate, source, bulk,
                                                 round(width, 6), round(length, 6)))
        else:
            _, model, name, (anode, cathode) = item
            result.diodes.append(Diode(name, model, union.find(anode), union.find(cathode)))
    result.aliases = {net: union.find(net) for net in union.parent if union.find(net) != net}
    return result


def block_cells(path, top):
    """Count the cell subcircuits of a block netlist; a flat netlist is an error."""
    _, circuit = _load(path, top)
    if circuit is None:
        raise NetlistError(f"{path} holds no subcircuit {top}")
    counts = {}
    for instance in circuit.each_subcircuit():
        name = instance.circuit_ref().name.lower()
        counts[name] = counts.get(name, 0) + 1
    if not counts:
        raise NetlistError(f"{top} in {path} is flat; extract blocks with --run_mode=deep")
    return counts

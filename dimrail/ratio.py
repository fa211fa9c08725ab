# Ratio rule

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .netlist import NetlistError, read_netlist
from .switch import EPSILON, MAYBE, OFF, ON
from .unit_currents import TABLE, UnitError, per_square, read_table

ROOT = Path(__file__).resolve().parent.parent
MARGINS = ROOT / "dimrail" / "data" / "margins.toml"
COLD_POINTS = ("ss_cold", "sf_cold", "fs_cold")
KIT_CDL = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")

# Model an input pin's driver as the kit's weakest x1 stack for the edge it writes, the PMOS
# stack of a nor4 for a rise and the NMOS stack of a nand4 for a fall
PIN_DRIVERS = {"rise": ("sg13g2_nor4_1", "p"), "fall": ("sg13g2_nand4_1", "n")}


class RatioError(Exception):
    pass


@dataclass(frozen=True)
class Fight:
    mode: str
    change: str
    net: str
    kind: str
    direction: str
    writers: tuple
    holders: tuple
    ratio: float
    point: str
    margin: float

    def judged(self):
        return self.margin is not None

    def passes(self):
        return self.judged() and self.ratio >= self.margin

    def problem(self):
        """Return a message that says why the fight could not be judged."""
        if self.kind is None:
            return (f"the fight on {self.net} at {self.change} (mode {self.mode}; writers {', '.join(self.writers)}; "
                    f"holders {', '.join(self.holders)}) matches no fight type of the ratio margin study")
        return f"no margin for a {self.kind} write that goes {self.direction}, on {self.net} at {self.change}"


# Read the data files

def read_margins(path=MARGINS):
    # Parse the margins file
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RatioError(f"cannot read margins {path}: {error}") from error

    # Check each margin
    margins = {}
    for kind, directions in data.items():
        if not isinstance(directions, dict):
            raise RatioError(f"{path}: {kind} is not a table of directions")
        for direction, entry in directions.items():
            value = entry.get("margin") if isinstance(entry, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise RatioError(f"{path}: {kind}.{direction} has no positive margin")
            margins[(kind, direction)] = float(value)
    if not margins:
        raise RatioError(f"{path}: no margin")
    return margins


def kit_stack(edge):
    """Return the four devices of the kit's weakest x1 stack for a rise or fall edge. PDK_ROOT
    must be set."""
    # Read the kit cell
    cell, kind = PIN_DRIVERS[edge]
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RatioError("PDK_ROOT is not set")
    try:
        circuit = read_netlist(Path(root) / KIT_CDL, cell)
    except NetlistError as error:
        raise RatioError(str(error)) from error

    # Take its stack
    devices = [device for device in circuit.transistors if device.kind == kind]
    if len(devices) != 4:
        raise RatioError(f"{cell} has {len(devices)} devices of kind {kind}, not a stack of four")
    return devices


class RatioModel:
    def __init__(self, table_path=TABLE, margins_path=MARGINS):
        try:
            self.currents = read_table(table_path)
        except UnitError as error:
            raise RatioError(str(error)) from error
        self.margins = read_margins(margins_path)
        self.stacks = {edge: kit_stack(edge) for edge in PIN_DRIVERS}

    def strength(self, device, point, gate, drain):
        try:
            amps = per_square(self.currents, device.model, point, gate, drain, device.l)
        except UnitError as error:
            raise RatioError(f"{device.name}: {error}") from error
        return device.w / device.l * amps


# Find fights during a write

def supply_role(volts, supplies, roles):
    """Return the role (VSS, VDD or VDDH) of the supply at a given level of a mode, or None where no
    supply sits at that level. The core role wins where two supplies share the level."""
    if volts < EPSILON:
        return "VSS"
    found = {roles[name] for name, value in supplies.items() if abs(value - volts) < EPSILON and value > 0}
    if not found:
        return None
    return "VDD" if "VDD" in found else sorted(found)[0]


def conductance(nodes, edges, start, ends):
    """Return the effective conductance from one node to a set of grounded nodes of a network."""
    # Build the Laplacian
    index = {node: number for number, node in enumerate(nodes)}
    size = len(nodes)
    laplacian = np.zeros((size, size))
    for first, second, value in edges:
        a, b = index[first], index[second]
        laplacian[a, a] += value
        laplacian[b, b] += value
        laplacian[a, b] -= value
        laplacian[b, a] -= value

    # Fix start and end nodes
    fixed = {index[start]: 1.0}
    fixed.update({index[end]: 0.0 for end in ends})
    free = [number for number in range(size) if number not in fixed]
    volts = np.zeros(size)
    for number, value in fixed.items():
        volts[number] = value

    # Solve by least squares, because nodes that reach neither end make the block singular. Such
    # nodes carry no current and are left at zero.
    if free:
        block = laplacian[np.ix_(free, free)]
        right = -laplacian[np.ix_(free, list(fixed))] @ np.array(list(fixed.values()))
        volts[free] = np.linalg.lstsq(block, right, rcond=None)[0]
    return float(laplacian[index[start]] @ volts)


class FightFinder:
    def __init__(self, graph, supplies, roles, pins, load_model):
        self.graph = graph
        self.supplies = supplies
        self.roles = roles
        self.pins = pins
        self.load_model = load_model

    @property
    def model(self):
        # Read the ratio data only at the first fight, so that a cell without fights never needs it
        return self.load_model()

    def transition(self, mode, change, old, sources):
        """Return the judged fights on the way from a stored state to new inputs, letting each writer
        win. A change that does not settle is refused with RatioError."""
        # Start from the stored state
        values = dict(old.values)
        fights = {}
        limit = 4 * len(self.graph.nets) + 10
        for _ in range(limit):
            # Group the conducting nets
            edges = {device: self.edge(device, sources, values) for device in self.graph.devices}
            on = [device for device, state in edges.items() if state == ON]
            union, attached, _ = self.graph.conducting_groups(on, sources)
            groups = {}
            for net in union.parent:
                groups.setdefault(union.find(net), set()).add(net)

            # Settle each group's level
            updated = dict(values)
            for root, members in groups.items():
                touching = attached.get(root, set())
                levels = {round(volts, 6) for volts, _ in touching}
                if len(levels) == 1:
                    level = float(next(iter(levels)))
                    for net in members:
                        updated[net] = level
                elif len(levels) > 1:
                    fight = self.judge(mode, change, members, touching, edges, old, sources, values)
                    if fight is None:
                        continue

                    # Keep the strongest reading of each fight, which comes once every device of the
                    # writer has turned on
                    key = (fight.net, fight.holders)
                    if key not in fights or fight.ratio > fights[key].ratio:
                        fights[key] = fight

                    # Let the writer win
                    winner = min(volts for volts, _ in touching) if fight.direction == "fall" else \
                        max(volts for volts, _ in touching)
                    for net in members:
                        updated[net] = float(winner)

            # Stop at a fixed point
            if updated == values:
                return list(fights.values())
            values = updated
        raise RatioError(f"{self.graph.circuit.name}: the change {change} in mode {mode} does not settle "
                         f"after {limit} steps")

    def edge(self, device, sources, values):
        if device.gate in device.diffusion():
            return self.graph._diode(device, sources, values)
        gate = sources.get(device.gate, values.get(device.gate))
        if not isinstance(gate, float):
            return MAYBE
        if device.kind == "n":
            return ON if gate > EPSILON else OFF
        body = sources.get(device.bulk, values.get(device.bulk))
        if not isinstance(body, float):
            return MAYBE
        return ON if gate < self.graph.pmos_source(device, body, sources) - EPSILON else OFF

    def judge(self, mode, change, members, touching, edges, old, sources, values):
        # Take the conducting devices
        devices = [device for device, state in edges.items() if state == ON
                   and (device.drain in members or device.source in members)]

        # Take as holders the devices that stay on from the stored state and are gated by a loop
        # net. A device gated by its own drain is a load, whose fight the static-path rule reports.
        persisting = [device for device in devices if old.edges.get(device) == ON]
        stored = [device for device in persisting
                  if device.gate in self.graph.loop_nets and device.gate not in device.diffusion()]
        if not stored:
            return None

        # Split writer and holder sources
        changed = {net for net in sources if abs(sources[net] - old.sources.get(net, sources[net])) > EPSILON}
        held = self.reachable(members, persisting, sources)
        holder_sources = {(volts, net) for volts, net in touching if net in held and net not in changed}
        writer_sources = {(volts, net) for volts, net in touching} - holder_sources
        if not writer_sources or not holder_sources:
            return None
        writer_levels = {volts for volts, _ in writer_sources}
        holder_levels = {volts for volts, _ in holder_sources}
        if len(writer_levels) > 1 or len(holder_levels) > 1 or writer_levels == holder_levels:
            return None

        # Classify the fight
        direction = "fall" if min(writer_levels) < min(holder_levels) else "rise"
        net = self.fought_net(members)
        pins = [name for _, name in writer_sources if name in self.pins]
        kind = "keeper" if pins else self.kind(net, stored)
        margin = self.model.margins.get((kind, direction))
        drain = supply_role(max(volts for volts, _ in touching), self.supplies, self.roles)

        # Take the worst cold point
        worst = None
        for point in COLD_POINTS:
            writer = self.network_strength(net, members, devices, writer_sources, point, drain, sources,
                                           values, pins, direction)
            holder = self.network_strength(net, members, devices, holder_sources, point, drain, sources,
                                           values, [], direction)
            if holder <= 0:
                return None
            ratio = writer / holder
            if worst is None or ratio < worst[0]:
                worst = (ratio, point)

        # Name the writers and holders
        writers = tuple(sorted(device.name for device in devices if device not in stored))
        holders = tuple(sorted(device.name for device in stored))
        return Fight(mode, change, net, kind, direction, writers, holders, worst[0], worst[1], margin)

    def reachable(self, members, devices, sources):
        """Return the sources that the given devices join to the fought group."""
        found = set()
        frontier = set(members)
        seen = set(members)
        while frontier:
            net = frontier.pop()
            for device in devices:
                if net in device.diffusion():
                    other = device.source if net == device.drain else device.drain
                    if other in sources:
                        found.add(other)
                    elif other not in seen:
                        seen.add(other)
                        frontier.add(other)
        return found

    def fought_net(self, members):
        # Prefer loop nets, then gates
        loop = sorted(net for net in members if net in self.graph.loop_nets)
        if loop:
            return loop[0]
        gated = sorted(net for net in members if net in self.graph.circuit.gate_nets())
        return gated[0] if gated else sorted(members)[0]

    def kind(self, net, stored):
        """Return the type of a fight from the feedback between the fought net and a holder's gate,
        or None.

        A cross-coupled pair (dcvsl) has devices of the holder's kind only, both ways. A restorer is
        fed back through an inverter from the fought net. A latch holder is itself part of an
        inverter driven from its gate net, as the latch PMOS of a restorer's half latch is. Any other
        feedback has no type, and no margin judges it."""
        for holder in stored:
            back = {device.kind for device in self.graph.devices
                    if device.gate == net and holder.gate in device.diffusion()}
            forward = {device.kind for device in self.graph.devices
                       if device.gate == holder.gate and net in device.diffusion()}
            if back == {"n", "p"}:
                return "restorer"
            if forward == {"n", "p"}:
                return "latch"
            if back == forward == {holder.kind}:
                return "dcvsl"
        return None

    def network_strength(self, net, members, devices, ends, point, drain, sources, values, pins, direction):
        # Add the conducting devices
        nodes = sorted(members | {name for _, name in ends})
        edges = []
        for device in devices:
            if not ({device.drain, device.source} <= set(nodes)):
                continue

            # Leave out a device gated by the fought net from its own terminal. At the start of the
            # write its gate and drain sit together at the held level, and it carries no current.
            if device.gate in members and device.gate in device.diffusion():
                continue
            gate = sources.get(device.gate, values.get(device.gate))
            gate_supply = supply_role(gate, self.supplies, self.roles) if isinstance(gate, float) else None
            if gate_supply is None:
                raise RatioError(f"{device.name} has its gate at no supply's level in a fight")
            edges.append((device.drain, device.source, self.model.strength(device, point, gate_supply, drain)))

        # Add the pin drivers
        grounded = [name for _, name in ends]
        for pin in pins:
            stack = self.model.stacks[direction]
            gate = "VSS" if direction == "rise" else "VDD"
            resistance = sum(1 / self.model.strength(device, point, gate, drain) for device in stack)
            driver = f"{pin} driver"
            nodes.append(driver)
            edges.append((pin, driver, 1 / resistance))
            grounded = [driver if name == pin else name for name in grounded]
        return conductance(nodes, edges, net, grounded)

# Switch-level state evaluation

import itertools
from dataclasses import dataclass, field

import networkx as nx

from .unionfind import UnionFind

FIGHT = "fight"
FLOAT = "float"
MID = "mid"
ON, OFF, MAYBE = "on", "off", "maybe"
EPSILON = 1e-6

# Refuse a cell that needs more seeds than this, because every seed multiplies the branches to settle
SEED_LIMIT = 12


class Undecided(Exception):
    pass


class Oscillation(Undecided):
    pass


@dataclass
class Solution:
    values: dict
    edges: dict
    sources: dict
    mids: frozenset
    seeds: dict = field(default_factory=dict)
    guesses: dict = field(default_factory=dict)
    fights: tuple = ()

    def conducting(self):
        return [device for device, state in self.edges.items() if state == ON]

    def key(self):
        return tuple(sorted((net, str(value)) for net, value in self.values.items()))


def same(first, second):
    return isinstance(first, float) and isinstance(second, float) and abs(first - second) < EPSILON


class SwitchGraph:
    """Switch graph of a circuit, with nets as nodes and transistors as source-drain edges. The loop
    nets and the nets to seed are found when it is built."""

    def __init__(self, circuit, supplies, inputs):
        """The inputs map each input pin to the supply of its domain."""
        # Build the channel graph
        self.circuit = circuit
        self.nominal = dict(supplies)
        self.supplies = set(supplies)
        self.domains = dict(inputs)
        self.devices = list(circuit.transistors)
        self.nets = sorted(circuit.nets())
        self.graph = nx.MultiGraph()
        self.graph.add_nodes_from(self.nets)
        for device in self.devices:
            self.graph.add_edge(device.drain, device.source, key=device.name, device=device)

        # Find the groups and loops
        self.cut = set(supplies) | set(inputs)
        self.groups = self.channel_groups()
        self.group_supplies = self._group_supplies()
        self.loop_nets, self.seed_nets = self._loops()
        self._tops = {}

    def channel_groups(self):
        """Return the channel-connected group of each net, cut at supplies and input pins."""
        # Join through inner channels
        union = UnionFind(self.nets)
        for device in self.devices:
            if device.drain not in self.cut and device.source not in self.cut:
                union.join(device.drain, device.source)

        # Gather the groups
        groups = {}
        for net in self.nets:
            if net not in self.cut:
                groups.setdefault(union.find(net), set()).add(net)
        return {net: groups[union.find(net)] for net in self.nets if net not in self.cut}

    def _group_supplies(self):
        """Return the cut nets that each net's channel group reaches through any device, whatever its
        gate."""
        by_group = {}
        for device in self.devices:
            for terminal in device.diffusion():
                if terminal in self.groups:
                    by_group.setdefault(id(self.groups[terminal]), set()).update(
                        net for net in device.diffusion() if net in self.cut)
        return {net: frozenset(by_group.get(id(group), ())) for net, group in self.groups.items()}

    def _held(self, net, sources):
        """Return the level of a net whose every channel, on or off, leads only to supplies at one
        voltage with one of them switched off in the mode, or None.

        Leakage holds such a net at that voltage, as in a core inverter whose VDD and VSS are both
        at 0 V, and the net is not floating. An off channel to a powered rail is no path, and a net
        with only that floats. A net that an input can reach gets no such level."""
        reached = self.group_supplies.get(net, frozenset())
        if not reached or not reached <= self.supplies:
            return None
        if not any(self.nominal[supply] > EPSILON and sources.get(supply, 0.0) < EPSILON for supply in reached):
            return None
        levels = {round(sources[supply], 6) for supply in reached if supply in sources}
        return float(levels.pop()) if len(levels) == 1 else None

    def _loops(self):
        # Find the loop nets
        groups = self.groups
        depends = nx.DiGraph()
        for device in self.devices:
            if device.gate in self.cut:
                continue
            for terminal in device.diffusion():
                for net in groups.get(terminal, ()):
                    depends.add_edge(device.gate, net)
        loop_nets = set()
        for component in nx.strongly_connected_components(depends):
            if len(component) > 1 or any(depends.has_edge(net, net) for net in component):
                loop_nets.update(component)

        # Seed nets that break loops
        remaining = depends.subgraph(loop_nets).copy()
        seeds = []
        while True:
            cyclic = [net for component in nx.strongly_connected_components(remaining)
                      for net in component
                      if len(component) > 1 or remaining.has_edge(net, net)]
            if not cyclic:
                break

            # Pick a net that gates its own group first, because only seeding it breaks that loop
            pick = max(sorted(cyclic), key=lambda net: remaining.in_degree(net) * remaining.out_degree(net)
                       + (1000 if remaining.has_edge(net, net) else 0))
            seeds.append(pick)
            remaining.remove_node(pick)

        # Refuse too many seeds
        if len(seeds) > SEED_LIMIT:
            raise Undecided(f"{self.circuit.name}: {len(seeds)} loop nets to seed, more than {SEED_LIMIT}")
        return loop_nets, seeds

    def levels(self, net, sources):
        """Return the sorted voltages that a net can take, which are 0 V and every source that its
        channel group touches."""
        found = {0.0}
        group = self.groups.get(net, {net})
        for device in self.devices:
            for terminal in device.diffusion():
                if terminal in group:
                    for other in device.diffusion():
                        if other in sources:
                            found.add(sources[other])
        return sorted(found)

    def top(self, net, sources):
        """Return the highest voltage a net can take in any state of the mode that the sources
        belong to.

        A supply holds its level and an input may be at its domain's level. Any other net can keep
        charge from any state, so it reaches every such level that its channel group touches."""
        if net in self.supplies or net in self.domains:
            return self._high(net, sources)
        # Key the level by the mode's supplies alone, because the inputs' present levels do not move it
        key = (net, tuple(sorted((name, volts) for name, volts in sources.items() if name in self.supplies)))
        if key not in self._tops:
            group = self.groups.get(net, {net})
            found = [0.0]
            for device in self.devices:
                if group & set(device.diffusion()):
                    found += [self._high(other, sources) for other in device.diffusion()
                              if other in self.supplies or other in self.domains]
            self._tops[key] = max(found)
        return self._tops[key]

    def _high(self, net, sources):
        if net in self.domains:
            return sources.get(self.domains[net], self.nominal.get(self.domains[net], 0.0))
        return sources.get(net, self.nominal[net])

    # Settle one assignment

    def settle(self, sources, mids, seeds, guesses):
        values = {net: None for net in self.nets if net not in sources}
        for net in mids:
            values[net] = MID

        # Iterate to a fixed point
        limit = 4 * len(self.nets) + 10
        for _ in range(limit):
            edges = {device: self._edge(device, sources, values, seeds, guesses) for device in self.devices}
            updated = self._values(edges, sources, mids)
            if updated == values:
                return Solution(values, edges, dict(sources), frozenset(mids), dict(seeds), dict(guesses))
            values = updated
        raise Oscillation(f"{self.circuit.name}: no fixed point after {limit} passes")

    def _gate(self, net, sources, values, seeds, guesses):
        if net in sources:
            return sources[net]
        value = values.get(net)
        if value == MID or isinstance(value, float):
            return value
        if net in guesses:
            return guesses[net]
        return seeds.get(net)

    def _edge(self, device, sources, values, seeds, guesses):
        if device.gate in device.diffusion():
            return self._diode(device, sources, values)
        gate = self._gate(device.gate, sources, values, seeds, guesses)
        if gate is None:
            return MAYBE
        if gate == MID:
            return ON
        if device.kind == "n":
            return ON if gate > EPSILON else OFF
        body = self._gate(device.bulk, sources, values, seeds, guesses)
        if not isinstance(body, float):
            return MAYBE

        return ON if gate < self.pmos_source(device, body, sources) - EPSILON else OFF

    def pmos_source(self, device, body, sources):
        """Return the level that a PMOS gate must fall below. That is the body, or the highest level
        that either terminal can reach where that is lower, as for a core PMOS drawn in a VDDH
        well."""
        return min(body, max(self.top(net, sources) for net in device.diffusion()))

    def conducting_groups(self, devices, sources):
        """Join nets through the given devices, cut at sources, which hold their own level.

        Return the union of non-source nets, the sources that each group touches as (volts, net)
        keyed by root, and the devices that join two sources directly."""
        # Join the nets
        union = UnionFind(net for net in self.nets if net not in sources)
        touching, direct = {}, []
        for device in devices:
            first, second = device.drain, device.source
            if first in sources and second in sources:
                direct.append(device)
            elif first in sources or second in sources:
                source, other = (first, second) if first in sources else (second, first)
                touching.setdefault(other, set()).add((sources[source], source))
            else:
                union.join(first, second)

        # Attach the sources to roots
        attached = {}
        for net, found in touching.items():
            attached.setdefault(union.find(net), set()).update(found)
        return union, attached, direct

    def _diode(self, device, sources, values):
        """A MOS with its gate on one diffusion terminal conducts one way only.

        An NMOS can only pull its gate side down towards the other terminal, and a PMOS can only
        pull it up, so each conducts when the other terminal sits at the level it pulls to."""
        other = device.source if device.gate == device.drain else device.drain
        level = sources.get(other, values.get(other))
        if level == MID:
            return ON

        # Hold off a device gated by its own rail, unless the other terminal can pass that rail
        if device.gate in self.supplies and device.gate in sources:
            rail = sources[device.gate]
            if device.kind == "n" and rail < EPSILON:
                return OFF
            if device.kind == "p" and self.top(other, sources) < rail + EPSILON:
                return OFF

        # Judge the far terminal
        if not isinstance(level, float):
            return MAYBE
        if device.kind == "n":
            return ON if level < EPSILON else OFF
        return ON if level > EPSILON else OFF

    def _values(self, edges, sources, mids):
        # Group sure and possible paths
        definite, fixed_reach, _ = self.conducting_groups([d for d, state in edges.items() if state == ON], sources)
        possible, maybe_reach, _ = self.conducting_groups([d for d, state in edges.items() if state != OFF], sources)

        # Give each net its value
        values = {}
        for net in self.nets:
            if net in sources:
                continue
            if net in mids:
                values[net] = MID
                continue
            fixed = {round(volts, 6) for volts, _ in fixed_reach.get(definite.find(net), ())}
            maybe = {round(volts, 6) for volts, _ in maybe_reach.get(possible.find(net), ())}
            if len(fixed) > 1:
                values[net] = FIGHT
            elif fixed and maybe == fixed:
                values[net] = float(next(iter(fixed)))
            elif not maybe:
                held = self._held(net, sources)
                values[net] = FLOAT if held is None else held
            else:
                values[net] = None
        return values

    # Solve every stored state

    def solve(self, sources, mids=frozenset()):
        """Return every stored state of an input assignment, then every fight that no stored state
        ends.

        A branch that never settles is dropped, and Undecided is raised when every branch
        oscillates, as in a ring oscillator."""
        # Try every seed combination
        sources = {net: float(volts) for net, volts in sources.items()}
        choices = [self.levels(net, sources) for net in self.seed_nets]
        found, fought, oscillations = {}, {}, []
        for combination in itertools.product(*choices):
            seeds = dict(zip(self.seed_nets, combination))
            for solution in self._branch(sources, mids, seeds, {}, oscillations):
                verdict = self._consistent(solution)
                if verdict is True:
                    found.setdefault(solution.key(), solution)
                elif verdict:
                    solution.fights = verdict
                    fought.setdefault(solution.key(), solution)

        # Refuse a state without solutions
        if not found and not fought:
            if oscillations:
                raise Undecided(oscillations[0])
            state = ", ".join(f"{net}={volts:g}" for net, volts in sorted(sources.items()))
            raise Undecided(f"{self.circuit.name}: no consistent state with {state}")
        return list(found.values()) + [solution for key, solution in fought.items() if key not in found]

    def _branch(self, sources, mids, seeds, guesses, oscillations):
        # Settle this branch
        try:
            solution = self.settle(sources, mids, seeds, guesses)
        except Oscillation as error:
            oscillations.append(str(error))
            return []
        unsure = [device for device, state in solution.edges.items() if state == MAYBE]
        if not unsure:
            return [solution]

        # Guess the charge on floating and fighting gates. A guess only gates devices and never
        # sets a level of its own.
        open_nets = sorted({device.gate for device in unsure
                            if solution.values.get(device.gate) in (FLOAT, FIGHT) and device.gate not in guesses}
                           | {device.bulk for device in unsure
                              if solution.values.get(device.bulk) in (FLOAT, FIGHT) and device.bulk not in guesses})
        if not open_nets:
            names = ", ".join(sorted(device.name for device in unsure))
            raise Undecided(f"{self.circuit.name}: devices {names} stay undecided")

        # Branch on each guess
        results = []
        for combination in itertools.product(*(self.levels(net, sources) for net in open_nets)):
            results.extend(self._branch(sources, mids, seeds, dict(guesses, **dict(zip(open_nets, combination))),
                                        oscillations))
        return results

    def _consistent(self, solution):
        """Return True for a stored state, the fought loop nets for a lasting fight, and False
        otherwise.

        A fight on a loop net is a transient of a write when letting its writer win flips the loop,
        and it is never a stored state. The fight lasts when the loop net, taken at its writer's
        level, still fights, because the holder is then gated by something that the write does not
        reach. The writer is the side that reaches the net through devices gated by no loop net."""
        # Drop transient fights
        fights = tuple(sorted(net for net in self.loop_nets if solution.values.get(net) == FIGHT))
        for net in fights:
            charge = solution.guesses.get(net, solution.seeds.get(net))
            writers = self._writer_levels(solution, net)
            if not writers or (len(writers) == 1 and not same(charge, next(iter(writers)))):
                return False

        # Check that each seed holds
        for net, seed in solution.seeds.items():
            value = solution.values.get(net)
            if value == FLOAT and same(solution.guesses.get(net, seed), seed):
                continue
            if net in fights or same(value, seed):
                continue
            return False
        return fights or True

    def _writer_levels(self, solution, net):
        """Return the levels of the sources that reach a net through conducting devices gated by no
        loop net."""
        levels, seen, frontier = set(), {net}, [net]
        for current in frontier:
            for device in solution.conducting():
                if device.gate in self.loop_nets or current not in device.diffusion():
                    continue
                other = device.source if current == device.drain else device.drain
                if other in solution.sources:
                    levels.add(round(solution.sources[other], 6))
                elif other not in seen:
                    seen.add(other)
                    frontier.append(other)
        return levels

    # Trace paths for the report

    def path(self, solution, start, end, members):
        """Return the nets and devices of the shortest conducting path from one source to another
        through the given nets."""
        # Keep the conducting devices
        conducting = nx.MultiGraph()
        for device in solution.conducting():
            if {device.drain, device.source} <= members | {start, end}:
                conducting.add_edge(device.drain, device.source, key=device.name, device=device)

        # Take the shortest path
        nets = nx.shortest_path(conducting, start, end)
        devices = []
        for first, second in zip(nets, nets[1:]):
            devices.append(sorted(conducting.get_edge_data(first, second))[0])
        return nets, devices

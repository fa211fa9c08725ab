# Dimrail QA rules

import itertools
from dataclasses import dataclass

from .intent import inputs, modes, outputs, supply_roles
from .ratio import FightFinder, RatioError, RatioModel
from .switch import EPSILON, FLOAT, SwitchGraph, Undecided


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    cell: str
    rule: str
    mode: str
    state: str
    nets: tuple
    devices: tuple
    figure: str

    def row(self):
        return (self.cell, self.rule, self.mode, self.state, " ".join(self.nets),
                " ".join(self.devices), self.figure)


class Checker:
    def __init__(self, circuit, intent, ratio_model=None):
        # Start with no results
        self.ratio_model = ratio_model
        self.fights = []
        self.unjudged = []

        # Read the intent and netlist
        self.intent = intent
        self.supplies = dict(intent.get("supplies", {}))
        self.roles = supply_roles(intent)
        self.pins = intent["pins"]
        self.inputs = inputs(intent)
        self.outputs = outputs(intent)
        self.modes = modes(intent, intent.get("cell", circuit.name))
        self.circuit = circuit = circuit.renamed(self.pin_names(circuit))

        # Check every pin is present
        present = set(circuit.pins) | circuit.nets()
        self.joined = sorted(net for net in present if "|" in net and set(net.split("|")) <= set(self.supplies))
        present.update(name for net in self.joined for name in net.split("|"))
        missing = [pin for pin in self.pins if pin not in present]
        if missing:
            raise CheckError(f"{circuit.name}: pins {', '.join(missing)} of the intent are not in the netlist")

        # Find core and high nets
        self.core = max((volts for name, volts in self.supplies.items() if self.roles[name] == "VDD"), default=0.0)
        self.high_nets = {name for name, volts in self.supplies.items() if volts > self.core + EPSILON}
        self.high_nets |= {pin for pin in self.inputs
                           if self.supplies.get(self.pins[pin]["domain"], 0.0) > self.core + EPSILON}

        # Build the switch graph
        if self.joined:
            return
        try:
            self.graph = SwitchGraph(circuit, self.supplies, {pin: self.pins[pin]["domain"] for pin in self.inputs})
        except Undecided as error:
            raise CheckError(str(error)) from error

    def pin_names(self, circuit):
        """Return the intent's spelling of each net that carries an intent pin, keyed by net.

        Netlists differ in case from the intent, because the SPICE reader writes names in upper
        case. The kit's deck names a net after every label on it, the labels of child cells included
        (ngate|o), and a net takes the name of the one intent pin among its labels. Two supplies on
        one net keep both names (VDD|VDDH), which the domain rule reports. Two signal pins on one
        net are refused as a short.

        The deck tells apart two nets of the same name by a suffix (Y and Y$1). The suffix is
        dropped here, so that a pin on two nets is found and refused.

        A child label can repeat a top pin name on another net (A|Y beside Y). Extraction from a GDS
        removes such child labels before the deck runs and lists the top cell's own labels, and
        every pin name of its netlist is then exact. In a netlist given alone, where a net carries
        several pin names and one of them is the only pin name of another net, that name is taken
        as a child's label and the pin stays on the other net."""
        # Collect pin labels per net
        spelled = {name.casefold(): name for name in self.pins}
        found = {}
        for net in sorted(set(circuit.pins) | circuit.nets()):
            base, dollar, count = net.rpartition("$")
            named = base if dollar and base and count.isdigit() else net
            labels = list(dict.fromkeys(spelled[label.casefold()] for label in named.split("|")
                                        if label.casefold() in spelled))
            if labels:
                found[net] = labels

        # Guess child labels when unlisted
        alone = set()
        if getattr(circuit, "top_labels", None) is None:
            alone = {labels[0] for labels in found.values() if len(labels) == 1}

        # Name each pin net
        names = {}
        for net, labels in found.items():
            if len(labels) > 1:
                labels = [label for label in labels if label not in alone]
            if not labels:
                continue
            if len(labels) > 1 and not set(labels) <= set(self.supplies):
                raise CheckError(f"{circuit.name}: pins {', '.join(labels)} are one net in the layout")
            names[net] = "|".join(labels)

        # Refuse pins on several nets
        for name in set(names.values()):
            nets = sorted(net for net, renamed in names.items() if renamed == name)
            if len(nets) > 1:
                raise CheckError(f"{circuit.name}: pin {name} is on {len(nets)} nets ({', '.join(nets)})")
        return names

    # Enumerate the input states

    def states(self, mode, floating_levels):
        # Pick the free inputs
        free = [pin for pin in self.inputs if pin not in mode.held and pin not in mode.floating]
        if floating_levels:
            free += list(mode.floating)

        # Drive each combination
        for bits in itertools.product((0, 1), repeat=len(free)):
            levels = dict(mode.held)
            levels.update(zip(free, bits))
            sources = {name: mode.supplies[name] for name in self.supplies if name in self.circuit.nets()}
            for pin, bit in levels.items():
                sources[pin] = mode.supplies[self.pins[pin]["domain"]] if bit else 0.0
            mids = frozenset() if floating_levels else frozenset(mode.floating)
            label = " ".join([f"{pin}={levels[pin]}" for pin in self.inputs if pin in levels]
                             + [f"{pin}=float" for pin in sorted(mids)])
            yield label or "-", sources, mids

    def solutions(self, mode, floating_levels):
        for label, sources, mids in self.states(mode, floating_levels):
            try:
                found = self.graph.solve(sources, mids)
            except Undecided as error:
                raise CheckError(f"{error} (mode {mode.name}, {label})") from error
            for solution in found:
                stored = " ".join(f"{net}={value:g}" for net, value in sorted(solution.seeds.items()))
                yield (f"{label} [{stored}]" if stored and len(found) > 1 else label), solution

    # Run every rule

    def run(self, mode_names=None):
        # Evaluate a mode that the cell is not specified for only when it is asked for by name
        chosen = [mode for mode in self.modes
                  if (mode_names is None and mode.specified) or (mode_names is not None and mode.name in mode_names)]

        # Refuse unknown modes
        if mode_names is not None:
            unknown = set(mode_names) - {mode.name for mode in self.modes}
            if unknown:
                raise CheckError(f"{self.circuit.name}: no mode {', '.join(sorted(unknown))} in the intent")

        # Report joined supplies only
        if self.joined:
            return [self.finding("domain", "any", "any", [net], [],
                                 f"supplies {' and '.join(net.split('|'))} are one net; states not evaluated")
                    for net in self.joined]

        # Check the wells
        findings = []
        findings += self.well_findings()

        # Check each mode
        for mode in chosen:
            settled = list(self.solutions(mode, floating_levels=False))
            for label, solution in settled:
                findings += self.static_path(mode, label, solution)
                findings += self.domain(mode, label, solution)

            # Reuse the settled states when no input floats, because both evaluations then give
            # the same states
            if mode.floating:
                settled = list(self.solutions(mode, floating_levels=True))
            for label, solution in settled:
                findings += self.floating(mode, label, solution)
                findings += self.weak_level(mode, label, solution)
                if mode.floating:
                    findings += self.domain(mode, label, solution)
            findings += self.ratio(mode, settled)

        # Drop repeated findings
        unique = []
        for finding in findings:
            if finding not in unique:
                unique.append(finding)
        return unique

    def finding(self, rule, mode, state, nets, devices, figure):
        return Finding(self.circuit.name, rule, mode, state, tuple(nets), tuple(devices), figure)

    # Judge the ratio fights

    def load_ratio_model(self):
        if self.ratio_model is None:
            try:
                self.ratio_model = RatioModel()
            except RatioError as error:
                raise CheckError(str(error)) from error
        return self.ratio_model

    def ratio(self, mode, settled):
        """Return a ratio finding for each fight whose writer is too weak against a stored holder at
        its worst cold point. A fight that cannot be judged goes to unjudged, which is reported
        after every rule."""
        finder = FightFinder(self.graph, mode.supplies, self.roles, set(self.inputs), self.load_ratio_model)
        free = [pin for pin in self.inputs if pin not in mode.held and pin not in mode.floating]
        found = []
        for label, solution in settled:
            if solution.fights:
                continue

            # Flip each free input
            for pin in free:
                sources = dict(solution.sources)
                high = mode.supplies[self.pins[pin]["domain"]]
                rising = sources[pin] < EPSILON
                sources[pin] = high if rising else 0.0
                change = f"{label}, {pin} {'rises' if rising else 'falls'}"
                try:
                    fights = finder.transition(mode.name, change, solution, sources)
                except (RatioError, CheckError) as error:
                    self.unjudged.append(str(error))
                    continue

                # Report failing fights
                for fight in fights:
                    self.fights.append(fight)
                    if not fight.judged():
                        self.unjudged.append(fight.problem())
                    elif not fight.passes():
                        found.append(self.finding(
                            "ratio", mode.name, change, [fight.net], list(fight.writers + fight.holders),
                            f"{fight.kind} {fight.direction} ratio {fight.ratio:.3f} at {fight.point}, "
                            f"below the margin {fight.margin:g}"))
        return found

    # Find static paths

    def static_path(self, mode, label, solution):
        # Group the conducting nets
        union, attached, direct = self.graph.conducting_groups(solution.conducting(), solution.sources)
        members = {}
        for net in union.parent:
            members.setdefault(union.find(net), set()).add(net)

        # Report paths between levels
        found = []
        for root, touching in sorted(attached.items()):
            if max(volts for volts, _ in touching) - min(volts for volts, _ in touching) < EPSILON:
                continue
            high = max(touching, key=lambda item: (item[0], item[1]))
            low = min(touching, key=lambda item: (item[0], item[1]))
            nets, devices = self.graph.path(solution, high[1], low[1], members[root])
            found.append(self.finding("static path", mode.name, label, nets, devices,
                                      f"{high[1]} {high[0]:g} V to {low[1]} {low[0]:g} V"))

        # Report direct shorts
        for device in direct:
            ends = sorted(device.diffusion(), key=lambda net: (-solution.sources[net], net))
            high, low = solution.sources[ends[0]], solution.sources[ends[1]]
            if high - low > EPSILON:
                found.append(self.finding("static path", mode.name, label, ends, [device.name],
                                          f"{ends[0]} {high:g} V to {ends[1]} {low:g} V"))
        return found

    # Find floating nets

    def floating(self, mode, label, solution):
        # Index devices by gate
        gates = {}
        for device in self.graph.devices:
            gates.setdefault(device.gate, []).append(device.name)

        # Report floating gates and outputs
        found = []
        for net, value in sorted(solution.values.items()):
            if value != FLOAT:
                continue
            is_output = self.pins.get(net, {}).get("direction") == "output"
            if is_output and self.pins[net].get("three_state"):
                continue
            if net in gates or is_output:
                found.append(self.finding("floating", mode.name, label, [net], sorted(gates.get(net, [])),
                                          "gates a device" if net in gates else "output pin"))
        return found

    # Find weak levels

    def weak_level(self, mode, label, solution):
        # Index devices by gate
        gated = {}
        for device in self.graph.devices:
            if device.gate not in device.diffusion():
                gated.setdefault(device.gate, []).append(device)

        # Check each gated net
        links = self.channel_links(solution.conducting())
        reach = None
        found = []
        for net, devices in sorted(gated.items()):
            if net in self.supplies:
                continue
            level = solution.sources.get(net, solution.values.get(net))
            if not isinstance(level, float):
                continue
            high = level > EPSILON
            opposite = sorted((device for device in devices if device.kind == ("p" if high else "n")),
                              key=lambda device: device.name)
            if not opposite:
                continue
            names = [device.name for device in opposite]

            # Check for a strong path
            if net not in solution.sources:
                path = self.level_path(net, level, links[None], solution.sources)
                if path is None:
                    continue
                if self.level_path(net, level, links["p" if high else "n"], solution.sources) is None:
                    nets, through = path
                    weak = "n" if high else "p"
                    if any(device.gate in device.diffusion() for device in self.graph.devices
                           if device.name in through and device.kind != weak):
                        weak += " and diode-connected"
                    found.append(self.finding(
                        "weak level", mode.name, label, nets, through + names,
                        f"{net} {'1' if high else '0'} only through {weak} devices, gates {', '.join(names)}"))
                    continue

            # Report a 1 below the source of the PMOS that it gates, because it leaves that PMOS on
            if high:
                if reach is None:
                    reach = self.reach(solution)
                for device in opposite:
                    sides = [reach.get(side) for side in device.diffusion()]
                    top = max((volts for volts in sides if volts is not None), default=None)
                    if top is not None and top > level + EPSILON:
                        found.append(self.finding(
                            "weak level", mode.name, label, [net], [device.name],
                            f"{net} 1 at {level:g} V gates {device.name} with its source at {top:g} V"))
        return found

    @staticmethod
    def channel_links(conducting):
        """Return the neighbours of each net through conducting devices, keyed by None for any device
        and by n or p for each type.

        A diode-connected device stops a threshold short of the level on its far side. It gives no
        strong level of its type and stands only among the links of any type."""
        links = {None: {}, "n": {}, "p": {}}
        for device in conducting:
            diode = device.gate in device.diffusion()
            for key in (None,) if diode else (None, device.kind):
                links[key].setdefault(device.drain, []).append((device.source, device.name))
                links[key].setdefault(device.source, []).append((device.drain, device.name))
        return links

    @staticmethod
    def level_path(net, level, links, sources):
        """Return the shortest path (nets, devices) over the given links from a net to a source at
        its level, or None. Sources end a path and are never passed through."""
        previous = {net: None}
        queue = [net]
        for current in queue:
            if current in sources:
                if abs(sources[current] - level) < EPSILON:
                    nets, through = [current], []
                    while previous[nets[-1]] is not None:
                        back, name = previous[nets[-1]]
                        nets.append(back)
                        through.append(name)
                    return nets[::-1], through[::-1]
                continue
            for other, name in sorted(links.get(current, [])):
                if other not in previous:
                    previous[other] = (current, name)
                    queue.append(other)
        return None

    # Check the supply domains

    def reach(self, solution):
        """Return the highest source voltage that each net reaches through conducting channels, or
        None for a net that reaches none."""
        union, attached, _ = self.graph.conducting_groups(solution.conducting(), solution.sources)
        reach = dict(solution.sources)
        for net in union.parent:
            touching = attached.get(union.find(net))
            reach[net] = max(volts for volts, _ in touching) if touching else None
        return reach

    def domain(self, mode, label, solution):
        reach = self.reach(solution)
        found = []
        for device in self.graph.devices:
            # Check the lv terminals
            if device.oxide == "lv":
                for terminal, net in (("gate", device.gate), ("drain", device.drain), ("source", device.source)):
                    volts = reach.get(net)
                    if net in self.high_nets:
                        found.append(self.finding("domain", "any", "any", [net], [device.name],
                                                  f"lv {terminal} on {net}"))
                    elif volts is not None and volts > self.core + EPSILON:
                        found.append(self.finding("domain", mode.name, label, [net], [device.name],
                                                  f"lv {terminal} at {volts:g} V"))

            # Check the PMOS body
            if device.kind == "p":
                body = solution.sources.get(device.bulk, solution.values.get(device.bulk))
                sides = [reach.get(net) for net in device.diffusion()]
                sides = [volts for volts in sides if volts is not None]
                if isinstance(body, float) and sides and max(sides) > body + EPSILON:
                    found.append(self.finding("domain", mode.name, label, [device.bulk], [device.name],
                                              f"PMOS body {body:g} V below {max(sides):g} V"))
        return found

    def well_findings(self):
        # Sort the PMOS by well
        wells = {}
        for device in self.graph.devices:
            if device.kind == "p":
                supply = next((net for net in device.diffusion() if net in self.supplies), None)
                wells.setdefault(device.bulk, []).append((device, supply))

        # Report wells of mixed supplies
        found = []
        for bulk, members in sorted(wells.items()):
            lv = {supply for device, supply in members if device.oxide == "lv" and supply}
            hv = {supply for device, supply in members if device.oxide == "hv" and supply}
            if lv and hv and lv != hv:
                devices = sorted(device.name for device, _ in members)
                found.append(self.finding("domain", "any", "any", [bulk], devices,
                                          f"one well holds lv PMOS on {'/'.join(sorted(lv))} "
                                          f"and hv PMOS on {'/'.join(sorted(hv))}"))
        return found


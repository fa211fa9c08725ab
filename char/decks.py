# Characterisation decks

from dimrail import ngspice

from .model import (LOADS_PF, QUICK_SLEW_NS, SEARCH_SETTLE_NS, SEARCH_STEP_PS, SETTLE_NS, SLEW_HIGH, SLEW_LOW,
                    STEP_PS, level, supply_volts)


def header(cell, corner, netlist, volts):
    """Title, models, netlist, options and a source for each supply."""
    return [f"* {cell} characterisation at {corner.name}",
            *ngspice.model_lines(corner.process),
            f".include {netlist}",
            f".temp {corner.temp:g}",
            # Gear integration with a tight truncation tolerance, because the trapezoidal default
            # at a 10 ps step misplaces output edges of under 20 ps by 2 ps
            ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09",
            *(f"v{supply.lower()} {supply.lower()} 0 {value:g}" for supply, value in volts.items())]


def instance(intent, nets):
    ports = list(intent["pins"])
    return "xdut " + " ".join(nets[port] for port in ports) + f" {intent['cell']}"


def supply_charges(volts, edge_name, begin, end):
    """Charge from each powered supply over a window, and its current at the window's end."""
    lines = []
    for supply, value in volts.items():
        if value > 0:
            name = supply.lower()
            lines.append(f"meas tran q_{name}_{edge_name} integ i(v{name}) from={begin:.6g}n to={end:.6g}n")
            lines.append(f"meas tran i_{name}_{edge_name}_end find i(v{name}) at={end - 0.05:.6g}n")
    return lines


def arc_deck(intent, corner, netlist, arc, slew, load):
    """One input edge up then down, with the side inputs held, into a load capacitor."""
    cell = intent["cell"]
    volts = supply_volts(intent, corner)
    high_in = level(intent, volts, arc.pin, 1)
    out_supply = volts[intent["pins"][arc.output]["domain"]]
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    first, second = 1.0, 1.0 + ramp + SETTLE_NS
    stop = second + ramp + SETTLE_NS
    nets = {name: name.lower() for name in intent["pins"]}
    lines = header(cell, corner, netlist, volts)
    for name, bit in arc.side:
        lines.append(f"v{name.lower()} {name.lower()} 0 {level(intent, volts, name, bit):g}")
    lines.append(f"v{arc.pin.lower()} {arc.pin.lower()} 0 pwl(0 0 {first}n 0 {first + ramp:.6g}n {high_in:g} "
                 f"{second}n {high_in:g} {second + ramp:.6g}n 0)")
    lines.append(f"cload {arc.output.lower()} 0 {load}p")
    lines.append(instance(intent, nets))

    # Measure delays, slews and charges
    output = arc.output.lower()
    in_mid, low, high, mid = high_in / 2, out_supply * SLEW_LOW, out_supply * SLEW_HIGH, out_supply / 2
    out_first, out_second = ("rise", "fall") if arc.positive else ("fall", "rise")
    lines += [".control", f"tran {STEP_PS}p {stop:.6g}n 0 {10 * STEP_PS}p",
              f"meas tran delay_{out_first} trig v({arc.pin.lower()}) val={in_mid:g} rise=1 "
              f"targ v({output}) val={mid:g} {out_first}=1",
              f"meas tran delay_{out_second} trig v({arc.pin.lower()}) val={in_mid:g} fall=1 "
              f"targ v({output}) val={mid:g} {out_second}=1"]
    for edge, (start, end) in (("rise", (low, high)), ("fall", (high, low))):
        lines.append(f"meas tran slew_{edge} trig v({output}) val={start:g} {edge}=1 "
                     f"targ v({output}) val={end:g} {edge}=1")
    for edge_name, (begin, end) in (("in_rise", (first, second)), ("in_fall", (second, stop))):
        lines += supply_charges(volts, edge_name, begin, end)
        lines.append(f"meas tran q_pin_{edge_name} integ i(v{arc.pin.lower()}) from={begin}n to={end:.6g}n")
    lines += ["quit", ".endc", ".end", ""]
    window = {"in_rise": second - first, "in_fall": stop - second}
    return "\n".join(lines), volts, window


def leakage_deck(intent, corner, netlist, state):
    cell = intent["cell"]
    volts = supply_volts(intent, corner)
    nets = {name: name.lower() for name in intent["pins"]}
    lines = header(cell, corner, netlist, volts)
    for name, bit in state:
        lines.append(f"v{name.lower()} {name.lower()} 0 {level(intent, volts, name, bit):g}")
    lines.append(instance(intent, nets))
    lines += [".control", "op"]
    for name in list(volts) + [name for name, _ in state]:
        lines.append(f"print i(v{name.lower()})")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), volts


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {volts:g}" for time, volts in points) + ")"


def edge_points(times, start, high, slews):
    """A waveform from start that turns over at each time, given as its midpoint, with a straight ramp."""
    points, now = [(0, high if start else 0.0)], start
    for time, slew in zip(times, slews):
        ramp = slew / (SLEW_HIGH - SLEW_LOW)
        points += [(time - ramp / 2, high if now else 0.0), (time + ramp / 2, 0.0 if now else high)]
        now = 1 - now
    return points


def enable_deck(intent, corner, netlist, arc, slew, load, latch):
    """The enable rises onto a stored value opposite to the data, once for each output edge."""
    cell = intent["cell"]
    volts = supply_volts(intent, corner)
    high = level(intent, volts, latch.enable, 1)
    out_supply = volts[intent["pins"][latch.output]["domain"]]
    ramp, quick = slew / (SLEW_HIGH - SLEW_LOW), QUICK_SLEW_NS / (SLEW_HIGH - SLEW_LOW)

    # Schedule both openings
    close = 1.0
    data_up = close + quick + 2.0
    open_rise = data_up + quick + 2.0
    close_high = open_rise + ramp + SETTLE_NS
    data_down = close_high + ramp + 2.0
    open_fall = data_down + quick + 2.0
    stop = open_fall + ramp + SETTLE_NS
    enable_times = (close + quick / 2, open_rise + ramp / 2, close_high + ramp / 2, open_fall + ramp / 2)
    enable_slews = (QUICK_SLEW_NS, slew, slew, slew)

    nets = {name: name.lower() for name in intent["pins"]}
    lines = header(cell, corner, netlist, volts)
    lines.append(f"v{latch.enable.lower()} {latch.enable.lower()} 0 "
                 f"{pwl(edge_points(enable_times, 1, high, enable_slews))}")
    lines.append(f"v{latch.data.lower()} {latch.data.lower()} 0 "
                 f"{pwl(edge_points((data_up + quick / 2, data_down + quick / 2), 0, high, (QUICK_SLEW_NS,) * 2))}")
    lines.append(f"cload {latch.output.lower()} 0 {load}p")
    lines.append(instance(intent, nets))

    # Measure both opening edges
    enable, output = latch.enable.lower(), latch.output.lower()
    low, top, mid = out_supply * SLEW_LOW, out_supply * SLEW_HIGH, out_supply / 2
    lines += [".control", f"tran {STEP_PS}p {stop:.6g}n 0 {10 * STEP_PS}p",
              f"meas tran delay_rise trig v({enable}) val={high / 2:g} rise=1 targ v({output}) val={mid:g} rise=1",
              f"meas tran delay_fall trig v({enable}) val={high / 2:g} rise=2 targ v({output}) val={mid:g} fall=1",
              f"meas tran slew_rise trig v({output}) val={low:g} rise=1 targ v({output}) val={top:g} rise=1",
              f"meas tran slew_fall trig v({output}) val={top:g} fall=1 targ v({output}) val={low:g} fall=1"]
    # Name the windows as arc_point reads them, although both open on a rising enable
    windows = {"in_rise": (open_rise, close_high), "in_fall": (open_fall, stop)}
    for edge_name, (begin, end) in windows.items():
        lines += supply_charges(volts, edge_name, begin, end)

    # Take the enable's falling charge from the edge that closes the latch on 1, because both
    # openings are rising edges
    lines.append(f"meas tran q_pin_in_rise integ i(v{enable}) from={open_rise:.6g}n to={close_high:.6g}n")
    lines.append(f"meas tran q_pin_in_fall integ i(v{enable}) from={close_high:.6g}n to={data_down:.6g}n")
    lines += ["quit", ".endc", ".end", ""]
    window = {edge: end - begin for edge, (begin, end) in windows.items()}
    return "\n".join(lines), volts, window


def search_deck(intent, corner, netlist, latch, search, gaps):
    """One copy of the cell for each gap between the data edge and the closing enable edge.

    A setup gap is the enable's midpoint less the data's, a hold gap the data's less the enable's.
    """
    cell = intent["cell"]
    volts = supply_volts(intent, corner)
    high = level(intent, volts, latch.enable, 1)
    out_supply = volts[intent["pins"][latch.output]["domain"]]
    ramps = [slew / (SLEW_HIGH - SLEW_LOW) for slew in (search.data_slew, search.enable_slew)]
    reference = 1.0 + sum(ramps) + max(0.0, -min(gaps))
    stop = reference + max(0.0, max(gaps)) + max(ramps) + SEARCH_SETTLE_NS
    nets = {name: name.lower() for name in intent["pins"]}
    lines = header(cell, corner, netlist, volts)
    for index, gap in enumerate(gaps):
        data_time, enable_time = ((reference, reference + gap) if search.kind == "setup_falling"
                                  else (reference + gap, reference))
        copy = {name: f"{net}_{index}" if name in (latch.enable, latch.data, latch.output) else net
                for name, net in nets.items()}
        lines.append(f"v{copy[latch.enable]} {copy[latch.enable]} 0 "
                     f"{pwl(edge_points((enable_time,), 1, high, (search.enable_slew,)))}")
        lines.append(f"v{copy[latch.data]} {copy[latch.data]} 0 "
                     f"{pwl(edge_points((data_time,), 1 - search.edge, high, (search.data_slew,)))}")
        lines.append(f"cload_{index} {copy[latch.output]} 0 {LOADS_PF[0]}p")
        lines.append(instance(intent, copy).replace("xdut", f"xdut{index}", 1))
    lines += [".control", f"tran 1p {stop:.6g}n 0 {SEARCH_STEP_PS}p"]
    for index in range(len(gaps)):
        output = f"{latch.output.lower()}_{index}"
        lines.append(f"meas tran end_{index} find v({output}) at={stop - 0.01:.6g}n")
        lines.append(f"meas tran most_{index} max v({output}) from=0.5n to={stop - 0.01:.6g}n")
        lines.append(f"meas tran least_{index} min v({output}) from=0.5n to={stop - 0.01:.6g}n")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), out_supply

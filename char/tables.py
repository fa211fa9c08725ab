# Characterisation tables

from dimrail.intent import inputs

from .model import (CONSTRAINT_SLEWS_NS, CONSTRAINTS, LOADS_PF, SLEWS_NS, CharError, Search, latch_of, level, need,
                    supply_volts)


def arc_point(arc, values, volts, window, load, where):
    """Return the delays and slews in ns, energies in pJ and input charge in pC of one table point."""
    # Read the delays and slews
    out_first = "rise" if arc.positive else "fall"
    point = {key: need(values, key, where) * 1e9 for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall")}

    # Sum supply energy less leakage
    energies = {}
    for edge in ("in_rise", "in_fall"):
        total = 0.0
        for supply, value in volts.items():
            if value > 0:
                charge = -need(values, f"q_{supply.lower()}_{edge}", where)
                leak = -need(values, f"i_{supply.lower()}_{edge}_end", where) * window[edge] * 1e-9
                total += value * (charge - leak)
        energies[edge] = total * 1e12

    # Record edges, energy and charge
    output_rises_on = "in_rise" if out_first == "rise" else "in_fall"
    point["output_rise_edge"] = output_rises_on
    point["energy"] = energies
    point["pin_charge"] = {edge: need(values, f"q_pin_{edge}", where) * 1e12 for edge in ("in_rise", "in_fall")}
    return point


def tabulate(intent, corner, found, results):
    """Return the characterisation record of one cell at one corner, with NLDM tables, pin
    capacitances, per-state leakage and any latch constraints."""
    # Start the record
    record = {"cell": intent["cell"], "corner": corner.__dict__, "supplies": supply_volts(intent, corner),
              "slews_ns": list(SLEWS_NS),
              "loads_pf": list(LOADS_PF), "arcs": [], "pins": {}, "leakage": []}
    volts = supply_volts(intent, corner)

    # Read each arc point
    points = {}
    for kind, details, values, _, window, _ in results:
        if kind == "arc":
            arc, slew, load = details
            where = f"{intent['cell']} {corner.name} {arc.pin}->{arc.output} slew {slew} load {load}"
            points[(arc, slew, load)] = arc_point(arc, values, volts, window, load, where)

    # Tabulate each arc
    for arc in found:
        out_volts = volts[intent["pins"][arc.output]["domain"]]
        tables = {key: [] for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                      "rise_power", "fall_power")}
        for slew in SLEWS_NS:
            rows = {key: [] for key in tables}
            for load in LOADS_PF:
                point = points[(arc, slew, load)]
                rows["cell_rise"].append(point["delay_rise"])
                rows["cell_fall"].append(point["delay_fall"])
                rows["rise_transition"].append(point["slew_rise"])
                rows["fall_transition"].append(point["slew_fall"])
                rising = point["output_rise_edge"]
                falling = "in_fall" if rising == "in_rise" else "in_rise"

                # Leave out the load's C V^2, which the supply spends on the rising output
                rows["rise_power"].append(point["energy"][rising] - load * out_volts ** 2)
                rows["fall_power"].append(point["energy"][falling])
            for key in tables:
                tables[key].append(rows[key])
        entry = {"pin": arc.pin, "output": arc.output, "side": dict(arc.side), "positive": arc.positive,
                 "when": arc.when(), **tables}
        if arc.kind != "combinational":
            entry["type"] = arc.kind
        record["arcs"].append(entry)

        # Take the input capacitance from the charge that the driver gives at the second slew and
        # the smallest load
        point = points[(arc, SLEWS_NS[1], LOADS_PF[0])]
        in_volts = level(intent, volts, arc.pin, 1)
        pin = record["pins"].setdefault(arc.pin, {"rise_capacitance": 0.0, "fall_capacitance": 0.0})
        pin["rise_capacitance"] = max(pin["rise_capacitance"], -point["pin_charge"]["in_rise"] / in_volts)
        pin["fall_capacitance"] = max(pin["fall_capacitance"], point["pin_charge"]["in_fall"] / in_volts)

    # Add each leakage state
    signals = inputs(intent)
    for kind, details, values, source_volts, _, _ in results:
        if kind != "leak":
            continue
        state = dict(details)
        powers = {}
        for name in list(source_volts) + list(state):
            current = need(values, f"i(v{name.lower()})", f"{intent['cell']} {corner.name} leakage {state}")
            value = source_volts[name] if name in source_volts else level(intent, volts, name, state[name])
            powers[name] = -value * current * 1e12
        record["leakage"].append({"state": state, "floating": [name for name in signals if name not in state],
                                  "powers_pw": powers, "total_pw": sum(powers.values())})

    # Add the stored states
    latch = latch_of(intent)
    for kind, details, values, source_volts, _, _ in results:
        if kind != "stored":
            continue
        state = dict(details)
        where = f"{intent['cell']} {corner.name} stored {state}"
        out_volts = volts[intent["pins"][latch.output]["domain"]]
        shown = need(values, f"v({latch.output.lower()})", where) / out_volts

        # Refuse a lost value
        if not (shown >= 0.9 if state[latch.output] else shown <= 0.1):
            raise CharError(f"{where}: the output is at {shown * out_volts:.3g} V, so the value was lost")

        # Sum the source powers
        sources = dict(source_volts, **{latch.enable: 0.0})
        if latch.data in state:
            sources[latch.data] = level(intent, volts, latch.data, state[latch.data])
        powers = {name: -value * need(values, f"i(v{name.lower()})", where) * 1e12 for name, value in sources.items()}
        record["leakage"].append({"state": state, "floating": [] if latch.data in state else [latch.data],
                                  "powers_pw": powers, "total_pw": sum(powers.values()),
                                  "data_volts": need(values, f"v({latch.data.lower()})", where)})

    # Tabulate setup and hold
    searches = {details: values["boundary"] for kind, details, values, _, _, _ in results if kind == "search"}
    if searches:
        record["latch"] = {"enable": latch.enable, "data": latch.data, "output": latch.output}
        record["constraint_slews_ns"] = list(CONSTRAINT_SLEWS_NS)
        record["constraints"] = []
        for constraint in CONSTRAINTS:
            entry = {"pin": latch.data, "related": latch.enable, "type": constraint}
            for edge, key in ((1, "rise_constraint"), (0, "fall_constraint")):
                entry[key] = [[searches[Search(constraint, edge, data_slew, enable_slew)]
                               for enable_slew in CONSTRAINT_SLEWS_NS] for data_slew in CONSTRAINT_SLEWS_NS]
            record["constraints"].append(entry)
    return record

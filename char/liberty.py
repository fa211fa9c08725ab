# Liberty writer

import argparse
import itertools
import json
import sys
from pathlib import Path

from dimrail.intent import inputs, read_intent, supply_roles
from layout.lef_reader import LefError, read_lef

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "char/liberty.py"


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, record, values, indent, axes=("slews_ns", "loads_pf")):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f"{pad}  index_1 ({row(record[axes[0]])});",
             f"{pad}  index_2 ({row(record[axes[1]])});",
             f"{pad}  values ( \\"]
    lines += [f"{pad}    {row(line)}{', ' if index < len(values) - 1 else ''}\\"
              for index, line in enumerate(values)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def liberty_function(function):
    return function.replace(" ", "")


def cell_area(cell, lef_path):
    try:
        lef = read_lef(lef_path)
    except LefError as error:
        raise LibertyError(str(error)) from error
    if cell not in lef.macros:
        raise LibertyError(f"{lef_path} has no MACRO {cell}")
    width, height = lef.macros[cell].size
    return width * height


def when_of(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def state_weights(cell, states):
    """Return the chance of each state's levels, with every pin at 0 or 1 alike. The states must
    match every combination of their pins exactly once, and any other set is refused."""
    names = sorted({name for state in states for name in state})
    if not states:
        raise LibertyError(f"{cell}: no driven leakage state")

    # Refuse gaps and overlaps
    for bits in itertools.product((0, 1), repeat=len(names)):
        levels = dict(zip(names, bits))
        matched = [state for state in states if all(levels[name] == level for name, level in state.items())]
        if len(matched) != 1:
            shown = "&".join(name if level else f"!{name}" for name, level in levels.items())
            raise LibertyError(f"{cell}: {len(matched)} leakage states match {shown}, where one must")
    return [0.5 ** len(state) for state in states]


def supplies_of(intent):
    """Return the power and ground pins of the cell. A supply with no pin, such as VDDH of a down
    shifter, is left out."""
    pins = intent["pins"]
    power = [name for name, volts in intent["supplies"].items() if volts > 0 and name in pins]
    ground = [name for name, volts in intent["supplies"].items() if volts == 0 and name in pins]
    return power, ground


def write_cell(intent, record, area):
    # Start the cell group
    cell = intent["cell"]
    pins = intent["pins"]
    power, ground = supplies_of(intent)
    if not power or not ground:
        raise LibertyError(f"{cell}: the intent gives no {'power' if not power else 'ground'} pin")
    several = len([name for name, volts in intent["supplies"].items() if volts > 0]) > 1
    lines = [f"  cell ({cell}) {{", f"    area : {number(area)};"]

    # Mark the cell kind
    kind = intent.get("kind")
    if kind == "level_shifter":
        # Give ranges of 10 % around the nominal supplies, the same at every corner
        nominal = intent["supplies"]
        source = pins[inputs(intent)[0]]["domain"]
        target = next(pin["domain"] for pin in pins.values() if pin["direction"] == "output")
        lines += ["    is_level_shifter : true;",
                  f"    level_shifter_type : {'LH' if nominal[target] > nominal[source] else 'HL'};",
                  f"    input_voltage_range ({number(nominal[source] * 0.9)}, {number(nominal[source] * 1.1)});",
                  f"    output_voltage_range ({number(nominal[target] * 0.9)}, {number(nominal[target] * 1.1)});"]
    if kind == "isolation":
        lines.append("    is_isolation_cell : true;")

    # Write the driven leakage
    driven = [item for item in record["leakage"] if not item.get("floating")]
    weights = state_weights(cell, [item["state"] for item in driven])
    average = sum(weight * item["total_pw"] for weight, item in zip(weights, driven))
    lines += ["    /* cell_leakage_power weights each state below by the chance of its when, every pin",
              "       in it being 0 or 1 alike */",
              f"    cell_leakage_power : {number(average)};"]
    for item in driven:
        lines += ["    leakage_power () {", f"      value : {number(item['total_pw'])};",
                  f'      when : "{when_of(item["state"])}";', "    }"]

    # Give the states with an undriven pin as comments only. A when cannot name such a pin, and a
    # second when over the same levels would count that leakage twice.
    for item in record["leakage"]:
        if item.get("floating"):
            floating = " and ".join(item["floating"])
            lines.append(f'    /* {floating} floating, "{when_of(item["state"])}" : {number(item["total_pw"])} */')

    # Describe the latch storage
    latch = record.get("latch")
    if latch:
        if not record.get("constraints"):
            raise LibertyError(f"{cell}: the latch has no setup and hold constraints in its record")
        lines += ["    latch (IQ, IQN) {", f'      enable : "{latch["enable"]}";',
                  f'      data_in : "{latch["data"]}";', "    }"]

    # Write the supply pins
    roles = supply_roles(intent)
    main = [name for name in power if roles[name] == "VDD"] if len(power) > 1 else []
    for name in power + ground:
        pg_type = "primary_power" if name in power else "primary_ground"
        lines += [f"    pg_pin ({name}) {{", f"      voltage_name : {name};", f"      pg_type : {pg_type};"]
        if name in main:
            lines.append("      std_cell_main_rail : true;")
        lines.append("    }")

    # Write the signal pins
    for name, pin in pins.items():
        if "use" in pin:
            continue
        domain = pin["domain"]
        related = domain if domain in power else power[0]
        lines += [f"    pin ({name}) {{", f"      direction : {pin['direction']};",
                  f"      related_power_pin : {related};", f"      related_ground_pin : {ground[0]};"]
        if pin["direction"] == "input":
            capacitance = record["pins"].get(name)
            if capacitance is None:
                raise LibertyError(f"{cell}: no capacitance measured on {name}")
            rise, fall = capacitance["rise_capacitance"], capacitance["fall_capacitance"]
            lines += [f"      capacitance : {number((rise + fall) / 2)};",
                      f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};"]
            if several:
                lines.append(f"      input_signal_level : {domain};")
            if pin.get("isolation") == "enable":
                lines.append("      isolation_cell_enable_pin : true;")
            if pin.get("isolation") == "data":
                lines.append("      isolation_cell_data_pin : true;")

            # Add setup and hold
            for constraint in record.get("constraints", []):
                if constraint["pin"] != name:
                    continue
                lines += ["      timing () {", f'        related_pin : "{constraint["related"]}";',
                          f"        timing_type : {constraint['type']};"]
                for key in ("rise_constraint", "fall_constraint"):
                    lines += table(key, "constraint_template", record, constraint[key], 8,
                                   ("constraint_slews_ns", "constraint_slews_ns"))
                lines.append("      }")
        else:
            function = "IQ" if latch and latch["output"] == name else liberty_function(pin["function"])
            lines += [f'      function : "{function}";',
                      f"      max_capacitance : {number(record['loads_pf'][-1])};"]
            if several:
                lines.append(f"      output_signal_level : {domain};")

            # Add the timing arcs
            for arc in record["arcs"]:
                if arc["output"] != name:
                    continue
                kind = arc.get("type", "combinational")
                if kind != "combinational":
                    sense = "non_unate"
                else:
                    sense = "positive_unate" if arc["positive"] else "negative_unate"
                lines += ["      timing () {", f'        related_pin : "{arc["pin"]}";',
                          f"        timing_sense : {sense};", f"        timing_type : {kind};"]
                for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    lines += table(key, "delay_template", record, arc[key], 8)
                lines += ["      }", "      internal_power () {", f'        related_pin : "{arc["pin"]}";']
                for key in ("rise_power", "fall_power"):
                    lines += table(key, "energy_template", record, arc[key], 8)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write_library(name, records, intents, areas):
    # Write the library header
    first = records[0]
    corner = first["corner"]
    voltages = {}
    for record in records:
        voltages.update(record["supplies"])
    lines = [f"/* {name}, generated by {GENERATOR} from the project's ngspice runs on extracted netlists;"
             " do not edit */",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  input_threshold_pct_fall : 50;",
             "  input_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  slew_derate_from_library : 1;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_upper_threshold_pct_rise : 80;",
             "  nom_process : 1;",
             f"  nom_temperature : {number(corner['temp'])};",
             f"  nom_voltage : {number(corner['vdd'])};"]

    # Map each supply voltage
    for supply, value in sorted(voltages.items()):
        lines.append(f"  voltage_map ({supply}, {number(value)});")

    # Add conditions and templates
    lines += [f"  operating_conditions ({name}) {{", "    process : 1;",
              f"    temperature : {number(corner['temp'])};", f"    voltage : {number(corner['vdd'])};", "  }",
              f"  default_operating_conditions : {name};"]
    for template, variable in (("lu_table_template (delay_template)", "input_net_transition"),
                               ("power_lut_template (energy_template)", "input_transition_time")):
        lines += [f"  {template} {{", f"    variable_1 : {variable};",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({row(first['slews_ns'])});", f"    index_2 ({row(first['loads_pf'])});", "  }"]

    # Add the constraint template
    constrained = next((record for record in records if record.get("constraints")), None)
    if constrained:
        lines += ["  lu_table_template (constraint_template) {", "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;",
                  f"    index_1 ({row(constrained['constraint_slews_ns'])});",
                  f"    index_2 ({row(constrained['constraint_slews_ns'])});", "  }"]

    # Write each cell
    for record in records:
        lines += write_cell(intents[record["cell"]], record, areas[record["cell"]])
    lines += ["}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write one Liberty library per corner from characterisation")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--char", default="build/char")
    # Take each area from the LEF of this build, because make views copies that LEF over the
    # committed one only after the Liberty is written
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    args = parser.parse_args(argv)

    # Read the intents and areas
    try:
        intents = {cell: read_intent(cell) for cell in args.cells}
        areas = {cell: cell_area(cell, Path(args.lef) / f"{cell}.lef") for cell in args.cells}

        # Find the characterised corners
        corners = sorted({path.name.split(".")[1] for path in Path(args.char).glob("*.json")})
        if not corners:
            raise LibertyError(f"no characterisation records in {args.char}")

        # Write one library per corner
        for corner in corners:
            records = []
            for cell in args.cells:
                path = Path(args.char) / f"{cell}.{corner}.json"
                if not path.is_file():
                    raise LibertyError(f"no characterisation of {cell} at {corner} ({path})")
                records.append(json.loads(path.read_text()))
            name = f"dimrail_{corner}"
            out = Path(args.out) / corner / f"{name}.lib"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(write_library(name, records, intents, areas))
            print(f"wrote {out}", flush=True)
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Liberty for one corner, from the characteriser's results in build/characterise/CORNER/."""

import json
import math
import os
import sys
from pathlib import Path

from gorse.cells import DESCRIPTIONS
from gorse.characterise import Parser, grid
from gorse.characterise.cells import arcs, evaluate, leakage_states, state_key, states, when
from gorse.characterise.corners import LIMITS, read_corners

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = ("rise_energy_pj", "fall_energy_pj")
DELAY_TEMPLATE = "delay_template_5x5"
ENERGY_TEMPLATE = "energy_template_5x5"
CONSTRAINT_TEMPLATE = "constraint_template_3x3"
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising")

# A clear arc falls only
ARC_KEYS = {"clear": ("cell_fall", "fall_transition", "fall_energy_pj")}


class LibertyError(Exception):
    pass


def corner(name, limits=LIMITS):
    corners = read_corners(limits)
    if name not in corners:
        raise LibertyError(f"{limits} has no [[corner]] named {name!r}")
    return corners[name]


def number(value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise LibertyError(f"{value!r} is not a finite number")
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def table(name, template, values, size, indent):
    if len(values) != size[0] or any(len(line) != size[1] for line in values):
        raise LibertyError(f"{name}: table is not {size[0]} by {size[1]}")
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f"{pad}  values ( \\"]
    for index, line in enumerate(values):
        end = ", \\" if index < len(values) - 1 else " \\"
        lines.append(f'{pad}    "{row(line)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def kind(value):
    return {dict: "an object", list: "a list", str: "a string"}.get(type(value), repr(value))


def check_axis(path, results, key):
    if key not in results:
        raise LibertyError(f"{path}: no {key}")
    axis = results[key]
    if not isinstance(axis, list) or len(axis) < 2 or not all(finite(value) for value in axis):
        raise LibertyError(f"{path}: {key} is {kind(axis)}, not a list of at least two numbers")
    if any(later <= before for before, later in zip(axis, axis[1:])):
        raise LibertyError(f"{path}: {key} {axis} does not increase")
    return len(axis)


def check_table(path, where, values, size):
    if not isinstance(values, list) or len(values) != size[0] or \
            any(not isinstance(line, list) or len(line) != size[1] for line in values):
        raise LibertyError(f"{path}: {where} is not {size[0]} by {size[1]}")
    for i, line in enumerate(values):
        for j, value in enumerate(line):
            if not finite(value):
                raise LibertyError(f"{path}: {where}[{i}][{j}] is {value!r}, not a finite number")


def check_results(path, results):
    """Types and shapes of every field that the Liberty is written from."""
    size = (check_axis(path, results, "index_transition_ns"), check_axis(path, results, "index_load_pf"))
    for key in ("vdd", "temp"):
        if not finite(results.get(key)):
            raise LibertyError(f"{path}: {key} is {results.get(key)!r}, not a number")

    pins = results.get("pins")
    if not isinstance(pins, dict):
        raise LibertyError(f"{path}: pins is {kind(pins)}, not an object")
    for pin, values in pins.items():
        for key in ("rise_capacitance_pf", "fall_capacitance_pf"):
            value = values.get(key) if isinstance(values, dict) else None
            if not finite(value):
                raise LibertyError(f"{path}: pins.{pin}.{key} is {value!r}, not a finite number")

    leakage = results.get("leakage_nw")
    if not isinstance(leakage, list):
        raise LibertyError(f"{path}: leakage_nw is {kind(leakage)}, not a list")
    for index, entry in enumerate(leakage):
        where = f"leakage_nw[{index}]"
        if not isinstance(entry, dict):
            raise LibertyError(f"{path}: {where} is {kind(entry)}, not an object")
        state = entry.get("state")
        if not isinstance(state, dict) or any(type(value) is not int or value not in (0, 1) for value in state.values()):
            raise LibertyError(f"{path}: {where}.state is {state!r}, not pin levels of 0 or 1")
        if not finite(entry.get("value")):
            raise LibertyError(f"{path}: {where}.value is {entry.get('value')!r}, not a finite number")

    arcs_found = results.get("arcs")
    if not isinstance(arcs_found, list):
        raise LibertyError(f"{path}: arcs is {kind(arcs_found)}, not a list")
    for index, arc in enumerate(arcs_found):
        where = f"arcs[{index}]"
        if not isinstance(arc, dict):
            raise LibertyError(f"{path}: {where} is {kind(arc)}, not an object")
        for key in ("related", "pin", "sense"):
            if not isinstance(arc.get(key), str):
                raise LibertyError(f"{path}: {where}.{key} is {arc.get(key)!r}, not a name")
        where = f"arc {arc['related']} to {arc['pin']}"
        for key in ARC_KEYS.get(arc.get("type"), TABLES + ENERGIES):
            if key not in arc:
                raise LibertyError(f"{path}: {where} has no {key}")
            check_table(path, f"{where} {key}", arc[key], size)

    if "constraints" in results:
        check_flip_flop(path, results, size)


def check_flip_flop(path, results, size):
    """Constraint tables, pulse widths and clock energy of a flip-flop."""
    edges = check_axis(path, results, "constraint_index_ns")
    constraints = results["constraints"]
    if not isinstance(constraints, list) or not constraints:
        raise LibertyError(f"{path}: constraints is {kind(constraints)}, not a list of constraints")
    for index, entry in enumerate(constraints):
        if not isinstance(entry, dict) or entry.get("type") not in CONSTRAINT_TYPES:
            raise LibertyError(f"{path}: constraints[{index}] is not a constraint of a known type")
        for key in ("pin", "related"):
            if not isinstance(entry.get(key), str):
                raise LibertyError(f"{path}: constraints[{index}].{key} is {entry.get(key)!r}, not a name")
        found = [key for key in ("rise_constraint", "fall_constraint") if key in entry]
        if not found:
            raise LibertyError(f"{path}: {entry['type']} of {entry['pin']} has no table")
        for key in found:
            check_table(path, f"{entry['type']} of {entry['pin']} {key}", entry[key], (edges, edges))

    widths = results.get("pulse_widths_ns")
    if not isinstance(widths, dict) or not widths:
        raise LibertyError(f"{path}: pulse_widths_ns is {kind(widths)}, not an object of pins")
    for pin, levels in widths.items():
        if not isinstance(levels, dict) or not levels or set(levels) - {"high", "low"}:
            raise LibertyError(f"{path}: pulse_widths_ns.{pin} is not an object of high and low widths")
        for level, value in levels.items():
            if not finite(value) or value <= 0:
                raise LibertyError(f"{path}: pulse_widths_ns.{pin}.{level} is {value!r}, not a positive number")

    energy = results.get("clock_energy_pj")
    if not isinstance(energy, dict) or set(energy) != {"rise", "fall"}:
        raise LibertyError(f"{path}: clock_energy_pj is not an object of rise and fall tables")
    for key, values in energy.items():
        check_table(path, f"clock_energy_pj.{key}", values, size)


def read_results(folder, name, corner_name):
    path = Path(folder) / f"{name}.json"
    if not path.is_file():
        raise LibertyError(f"{name} at {corner_name}: no results in {path}")
    try:
        results = json.loads(path.read_text())
    except OSError as error:
        raise LibertyError(f"cannot read {path} ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path} is not JSON ({error})") from None
    if not isinstance(results, dict):
        raise LibertyError(f"{path} holds {kind(results)}, not an object of results")
    if results.get("cell") != name or results.get("corner") != corner_name:
        raise LibertyError(f"{name} at {corner_name}: {path} holds {results.get('cell')} at {results.get('corner')}")
    check_results(path, results)
    return results


def header(library, conditions, entry, index_transition, index_load, index_constraint=None):
    vdd, temp = entry.vdd, entry.temp
    lines = [
        f"/* Generated by gorse.characterise.liberty from the characteriser's ngspice runs at corner {entry.name}. Do not edit. */",
        f"library ({library}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, pf);",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_voltage : {number(vdd)};",
        f"  nom_temperature : {number(temp)};",
        f"  operating_conditions ({conditions}) {{",
        "    process : 1;",
        f"    voltage : {number(vdd)};",
        f"    temperature : {number(temp)};",
        "  }",
        f"  default_operating_conditions : {conditions};",
        f"  voltage_map (VDD, {number(vdd)});",
        "  voltage_map (VSS, 0);",
        f"  default_max_transition : {number(max(index_transition))};",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_cell_leakage_power : 0;",
        "  default_leakage_power_density : 0;",
    ]
    # Power templates name the slew axis input_transition_time, which OpenSTA needs for report_power
    for kind, name, slew in (("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
                             ("power_lut_template", ENERGY_TEMPLATE, "input_transition_time")):
        lines += [
            f"  {kind} ({name}) {{",
            f"    variable_1 : {slew};",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{row(index_transition)}");',
            f'    index_2 ("{row(index_load)}");',
            "  }",
        ]
    if index_constraint:
        lines += [
            f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
            "    variable_1 : related_pin_transition;",
            "    variable_2 : constrained_pin_transition;",
            f'    index_1 ("{row(index_constraint)}");',
            f'    index_2 ("{row(index_constraint)}");',
            "  }",
        ]
    return lines


def supply_pins():
    return [
        "    pg_pin (VDD) {",
        "      voltage_name : VDD;",
        "      pg_type : primary_power;",
        "    }",
        "    pg_pin (VSS) {",
        "      voltage_name : VSS;",
        "      pg_type : primary_ground;",
        "    }",
    ]


def physical_cell(cell):
    return [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};", "    dont_touch : true;",
            "    dont_use : true;", *supply_pins(), "  }"]


def statetable(cell):
    """The statetable group of a cell with one internal node, a row for each input state."""
    node, function = cell.node, cell.state[cell.node]
    level = {0: "L", 1: "H"}
    rows = []
    for state in states(cell.inputs):
        inputs = " ".join(level[state[pin]] for pin in cell.inputs)
        low, high = (evaluate(function, {**state, node: stored}) for stored in (0, 1))
        if low == high:
            rows.append(f"{inputs} : - : {level[low]}")
        elif (low, high) == (0, 1):
            rows.append(f"{inputs} : - : N")
        else:
            rows += [f"{inputs} : L : H", f"{inputs} : H : L"]
    lines = [f'    statetable ("{" ".join(cell.inputs)}", "{node}") {{']
    for index, text in enumerate(rows):
        opening = '      table : "' if index == 0 else "               "
        closing = '";' if index == len(rows) - 1 else ", \\"
        lines.append(opening + text + closing)
    return lines + ["    }"]


def logic_cell(cell, results, path):
    name = cell.name
    size = (len(results["index_transition_ns"]), len(results["index_load_pf"]))
    pins = results["pins"]
    lines = [f"  cell ({name}) {{", f"    area : {number(cell.area)};",
             *leakage_lines(cell, results["leakage_nw"], path)]

    if cell.state:
        lines += statetable(cell)

    for pin in cell.inputs:
        if pin not in pins:
            raise LibertyError(f"{path}: no capacitance for input {pin}")
        lines += [*input_pin(pin, pins[pin]), "    }"]

    measured = {(arc["related"], arc["pin"]): arc for arc in results["arcs"]}
    for pin, function in cell.outputs.items():
        behaviour = [f'      function : "{function}";']
        if cell.state:
            behaviour = [f'      state_function : "{function}";']
            if function == cell.node:
                behaviour.insert(0, f'      internal_node : "{cell.node}";')
        lines += [f"    pin ({pin}) {{", "      direction : output;", *behaviour,
                  '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                  f"      max_capacitance : {number(max(results['index_load_pf']))};"]
        for arc in arcs(cell):
            if arc.pin != pin:
                continue
            data = measured.get((arc.related, arc.pin))
            if data is None:
                raise LibertyError(f"{path}: no measured arc {arc.related} to {arc.pin}")
            if data["sense"] != arc.sense:
                raise LibertyError(f"{path}: arc {arc.related} to {arc.pin} is {data['sense']}, the function says {arc.sense}")
            lines += ["      timing () {", f'        related_pin : "{arc.related}";',
                      f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
            for key in TABLES:
                lines += table(key, DELAY_TEMPLATE, data[key], size, 8)
            lines += ["      }", "      internal_power () {", f'        related_pin : "{arc.related}";',
                      '        related_pg_pin : "VDD";']
            for key, group in zip(ENERGIES, ("rise_power", "fall_power")):
                lines += table(group, ENERGY_TEMPLATE, data[key], size, 8)
            lines += ["      }"]
        lines += ["    }"]
    lines += ["  }"]
    return lines


def leakage_lines(cell, leakage, path):
    expected = [state_key(state) for state in leakage_states(cell)]
    found = [state_key(entry["state"]) for entry in leakage]
    if sorted(found) != sorted(expected):
        raise LibertyError(f"{path}: leakage states {sorted(found)} are not every settled state once")
    values = [entry["value"] for entry in leakage]
    lines = [f"    cell_leakage_power : {number(sum(values) / len(values))};", *supply_pins()]
    for entry in leakage:
        lines += ["    leakage_power () {", f'      when : "{when(entry["state"])}";',
                  f"      value : {number(entry['value'])};", '      related_pg_pin : "VDD";', "    }"]
    return lines


def input_pin(pin, found, extra=()):
    rise, fall = found["rise_capacitance_pf"], found["fall_capacitance_pf"]
    return [f"    pin ({pin}) {{", "      direction : input;", *extra, '      related_power_pin : "VDD";',
            '      related_ground_pin : "VSS";', f"      capacitance : {number(max(rise, fall))};",
            f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};"]


def flip_flop_cell(cell, results, path):
    """A flip-flop as an ff group with a clear, its constraints on the input pins and its arcs on Q."""
    name = cell.name
    size = (len(results["index_transition_ns"]), len(results["index_load_pf"]))
    edges = len(results["constraint_index_ns"])
    flop = cell.flip_flop
    clock = flop["clocked_on"]
    pins = results["pins"]
    widths = results["pulse_widths_ns"]

    lines = [f"  cell ({name}) {{", f"    area : {number(cell.area)};", *leakage_lines(cell, results["leakage_nw"], path),
             f"    ff ({cell.node}, {cell.node}N) {{", f'      next_state : "{flop["next_state"]}";',
             f'      clocked_on : "{clock}";', f'      clear : "{flop["clear"]}";', "    }"]

    constraints = {}
    for entry in results["constraints"]:
        constraints.setdefault(entry["pin"], []).append(entry)
    for pin in cell.inputs:
        if pin not in pins:
            raise LibertyError(f"{path}: no capacitance for input {pin}")
        extra = ["      clock : true;"] if pin == clock else []
        lines += input_pin(pin, pins[pin], extra)
        for level, value in sorted(widths.get(pin, {}).items()):
            lines.append(f"      min_pulse_width_{level} : {number(value)};")
        if pin == clock:
            energy = results["clock_energy_pj"]
            point = (grid.CAPACITANCE_TRANSITION, grid.CAPACITANCE_LOAD)
            lines += ["      internal_power () {", '        related_pg_pin : "VDD";']
            for key, group in (("rise", "rise_power"), ("fall", "fall_power")):
                lines += [f"        {group} (scalar) {{", f'          values ("{number(energy[key][point[0]][point[1]])}");',
                          "        }"]
            lines.append("      }")
        for entry in constraints.get(pin, []):
            lines += ["      timing () {", f'        related_pin : "{entry["related"]}";',
                      f"        timing_type : {entry['type']};"]
            for key in ("rise_constraint", "fall_constraint"):
                if key in entry:
                    lines += table(key, CONSTRAINT_TEMPLATE, entry[key], (edges, edges), 8)
            lines.append("      }")
        lines.append("    }")
    unknown = set(constraints) - set(cell.inputs)
    if unknown:
        raise LibertyError(f"{path}: constraints on {', '.join(sorted(unknown))}, which is not an input")

    for pin, function in cell.outputs.items():
        lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function}";',
                  '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
                  f"      max_capacitance : {number(max(results['index_load_pf']))};"]
        for arc in results["arcs"]:
            if arc["pin"] != pin:
                continue
            keys = ARC_KEYS.get(arc["type"], TABLES)
            lines += ["      timing () {", f'        related_pin : "{arc["related"]}";',
                      f"        timing_sense : {arc['sense']};", f"        timing_type : {arc['type']};"]
            for key in TABLES:
                if key in keys:
                    lines += table(key, DELAY_TEMPLATE, arc[key], size, 8)
            lines += ["      }", "      internal_power () {", f'        related_pin : "{arc["related"]}";',
                      '        related_pg_pin : "VDD";']
            for key, group in zip(ENERGIES, ("rise_power", "fall_power")):
                if key in arc:
                    lines += table(group, ENERGY_TEMPLATE, arc[key], size, 8)
            lines += ["      }"]
        lines += ["    }"]
    lines += ["  }"]
    return lines


def library_text(corner_name, folder, cells=None, limits=LIMITS):
    entry = corner(corner_name, limits)
    names = list(DESCRIPTIONS) if cells is None else list(cells)
    unknown = [name for name in names if name not in DESCRIPTIONS]
    if unknown:
        raise LibertyError(f"{', '.join(unknown)} is not a cell of the library")
    logic = [DESCRIPTIONS[name] for name in names if not DESCRIPTIONS[name].physical]
    results = {cell.name: read_results(folder, cell.name, corner_name) for cell in logic}
    if not results:
        raise LibertyError("no cell with outputs was asked for")
    paths = {name: Path(folder) / f"{name}.json" for name in results}

    grids = {(tuple(r["index_transition_ns"]), tuple(r["index_load_pf"])) for r in results.values()}
    if len(grids) != 1:
        raise LibertyError(f"cells at {corner_name} were characterised on different grids")
    index_transition, index_load = (list(axis) for axis in grids.pop())
    for name, result in results.items():
        for key in ("vdd", "temp"):
            if result[key] != getattr(entry, key):
                raise LibertyError(f"{paths[name]}: {key} {result[key]} differs from corner {corner_name} ({getattr(entry, key)})")

    constraint_axes = {tuple(r["constraint_index_ns"]) for r in results.values() if "constraint_index_ns" in r}
    if len(constraint_axes) > 1:
        raise LibertyError(f"flip-flops at {corner_name} were characterised on different constraint grids")
    index_constraint = list(constraint_axes.pop()) if constraint_axes else None

    vdd = entry.vdd
    conditions = f"{corner_name}_{vdd:.2f}V_{entry.temp}C".replace(".", "p")
    lines = header(f"gorse_{corner_name}", conditions, entry, index_transition, index_load, index_constraint)
    for name in names:
        cell = DESCRIPTIONS[name]
        if cell.physical:
            lines += physical_cell(cell)
        elif cell.flip_flop:
            lines += flip_flop_cell(cell, results[name], paths[name])
        else:
            lines += logic_cell(cell, results[name], paths[name])
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = Parser("gorse.characterise.liberty")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--results", default="build/characterise")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--cells", nargs="+", help="default: every cell")
    arguments = parser.parse_args(argv)
    try:
        text = library_text(arguments.corner, Path(arguments.results) / arguments.corner, arguments.cells)
    except LibertyError as error:
        raise SystemExit(f"gorse.characterise.liberty: {error}; no Liberty written")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"gorse_{arguments.corner}.lib"
    scratch = target.with_suffix(".lib.partial")
    scratch.write_text(text)
    os.replace(scratch, target)
    return 0


if __name__ == "__main__":
    sys.exit(main())

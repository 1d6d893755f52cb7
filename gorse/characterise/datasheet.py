"""Area, input capacitance, FO4 delay and leakage of cells, read from Liberty files."""

import argparse
from bisect import bisect_right
from pathlib import Path

from liberty.parser import parse_liberty

# The FO4 input slew is the cell's own FO4 output slew, found by repeating the lookup this many times.
SLEW_ROUNDS = 8
START_SLEW_NS = 0.1


class DatasheetError(Exception):
    pass


def interpolate(axis_1, axis_2, values, x, y):
    """Bilinear lookup, extended linearly past the outermost index values as timing tools do."""
    def bracket(axis, value):
        if len(axis) < 2:
            raise DatasheetError("a table needs at least two index values on each axis")
        index = min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)
        low, high = axis[index], axis[index + 1]
        return index, (value - low) / (high - low)

    i, u = bracket(axis_1, x)
    j, v = bracket(axis_2, y)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def unit_scale(library, key, units):
    text = str(library[key]).strip('"').strip()
    for suffix, scale in units.items():
        if text.endswith(suffix):
            return float(text[: -len(suffix)] or 1) * scale
    raise DatasheetError(f"unknown {key} {text!r}")


def table(library, group, key):
    found = group.get_groups(key)
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} {key} tables where one was expected")
    values = found[0].get_array("values").tolist()
    template = library.get_groups("lu_table_template", found[0].args[0])
    own_1, own_2 = found[0]["index_1"], found[0]["index_2"]
    if own_1 is not None and own_2 is not None:
        axis_1, axis_2 = found[0].get_array("index_1")[0], found[0].get_array("index_2")[0]
    elif template:
        axis_1, axis_2 = template[0].get_array("index_1")[0], template[0].get_array("index_2")[0]
    else:
        raise DatasheetError(f"{key} has no index values")
    if template and str(template[0]["variable_1"]) != "input_net_transition":
        raise DatasheetError(f"{key}: index_1 of {found[0].args[0]} is not the input transition")
    return list(axis_1), list(axis_2), values


def cell_figures(library, name):
    cells = library.get_groups("cell", name)
    if not cells:
        raise DatasheetError(f"{name} is not in the library")
    cell = cells[0]
    pins = cell.get_groups("pin")
    inputs = [pin for pin in pins if str(pin["direction"]).strip('"') == "input"]
    outputs = [pin for pin in pins if str(pin["direction"]).strip('"') == "output"]
    if not inputs or len(outputs) != 1:
        raise DatasheetError(f"{name}: needs inputs and exactly one output")
    capacitance = max(float(pin["capacitance"]) for pin in inputs)
    load = 4 * capacitance

    delays = []
    for timing in outputs[0].get_groups("timing"):
        edges = []
        for delay_key, slew_key in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            delay_table, slew_table = table(library, timing, delay_key), table(library, timing, slew_key)
            slew = START_SLEW_NS
            for _ in range(SLEW_ROUNDS):
                slew = interpolate(*slew_table, slew, load)
            edges.append(interpolate(*delay_table, slew, load))
        delays.append(sum(edges) / 2)
    if not delays:
        raise DatasheetError(f"{name}: no timing arcs")

    return {"area_um2": float(cell["area"]), "capacitance_pf": capacitance,
            "fo4_delay_ns": max(delays), "leakage": float(cell["cell_leakage_power"])}


def axis_pair(library, group):
    """Both index axes of a table, from the table itself or its template."""
    template = library.get_groups("lu_table_template", group.args[0]) if group.args else []
    if group["index_1"] is not None and group["index_2"] is not None:
        return list(group.get_array("index_1")[0]), list(group.get_array("index_2")[0])
    if template and template[0]["index_1"] is not None and template[0]["index_2"] is not None:
        return list(template[0].get_array("index_1")[0]), list(template[0].get_array("index_2")[0])
    raise DatasheetError(f"table {group.args[0] if group.args else ''} has no two index axes")


def constraint(library, pin, kind, slew):
    """Larger of the rise and fall constraint of one type at this slew of both pins."""
    values = []
    for timing in pin.get_groups("timing"):
        if str(timing["timing_type"]).strip('"') != kind:
            continue
        for key in ("rise_constraint", "fall_constraint"):
            for group in timing.get_groups(key):
                values.append(interpolate(*axis_pair(library, group), group.get_array("values").tolist(), slew, slew))
    if not values:
        raise DatasheetError(f"pin {pin.args[0]} has no {kind} table")
    return max(values)


def pin_energy(library, pin, slew):
    """Rise plus fall energy of a pin's own internal power, the mean over its conditions."""
    sums = []
    for group in pin.get_groups("internal_power"):
        if group["related_pin"] is not None:
            continue
        total = 0.0
        for key in ("rise_power", "fall_power"):
            tables = group.get_groups(key)
            if len(tables) != 1:
                raise DatasheetError(f"pin {pin.args[0]}: an internal_power group has {len(tables)} {key}")
            values = tables[0].get_array("values")[0].tolist()
            if len(values) == 1:
                total += values[0]
                continue
            axis = (tables[0].get_array("index_1")[0] if tables[0]["index_1"] is not None else
                    library.get_groups("power_lut_template", tables[0].args[0])[0].get_array("index_1")[0])
            total += interpolate(list(axis), [0.0, 1.0], [[value, value] for value in values], slew, 0.0)
        sums.append(total)
    if not sums:
        raise DatasheetError(f"pin {pin.args[0]} has no internal power of its own")
    return sum(sums) / len(sums)


def flip_flop_figures(library, name, data="D", clock="CLK", output="Q"):
    """Area, CLK to Q at four D inputs of load, setup, hold, clock energy and leakage of a flip-flop."""
    cells = library.get_groups("cell", name)
    if not cells or not cells[0].get_groups("ff"):
        raise DatasheetError(f"{name} is not a flip-flop of the library")
    cell = cells[0]
    found = {pin.args[0]: pin for pin in cell.get_groups("pin")}
    for pin in (data, clock, output):
        if pin not in found:
            raise DatasheetError(f"{name} has no pin {pin}")
    load = 4 * float(found[data]["capacitance"])
    arcs = [timing for timing in found[output].get_groups("timing")
            if str(timing["timing_type"]).strip('"') == "rising_edge" and str(timing["related_pin"]).strip('"') == clock]
    if len(arcs) != 1:
        raise DatasheetError(f"{name}: {len(arcs)} rising_edge arcs from {clock} to {output}")

    edges, slews = [], []
    for delay_key, slew_key in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        delay_table, slew_table = table(library, arcs[0], delay_key), table(library, arcs[0], slew_key)
        slew = START_SLEW_NS
        for _ in range(SLEW_ROUNDS):
            slew = interpolate(*slew_table, slew, load)
        edges.append(interpolate(*delay_table, slew, load))
        slews.append(slew)
    slew = sum(slews) / 2

    return {"area_um2": float(cell["area"]), "clock_to_q_ns": sum(edges) / 2,
            "setup_ns": constraint(library, found[data], "setup_rising", slew),
            "hold_ns": constraint(library, found[data], "hold_rising", slew),
            "clock_energy_pj": pin_energy(library, found[clock], slew),
            "leakage": float(cell["cell_leakage_power"]), "slew_ns": slew, "load_pf": load}


def check_units(library):
    if str(library["time_unit"]).strip('"') != "1ns" or list(library["capacitive_load_unit"] or []) != [1, "pf"]:
        raise DatasheetError("the library's time and capacitance units must be 1ns and (1, pf)")


def leakage_scale_pw(library):
    return unit_scale(library, "leakage_power_unit", {"pW": 1.0, "nW": 1e3, "uW": 1e6, "mW": 1e9})


def main():
    parser = argparse.ArgumentParser(prog="python -m gorse.characterise.datasheet")
    parser.add_argument("liberty", help="a Liberty file")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--flip-flops", nargs="*", default=[], help="flip-flops, listed apart from the gates")
    arguments = parser.parse_args()
    if not arguments.cells and not arguments.flip_flops:
        parser.error("name at least one cell or flip-flop")
    try:
        library = parse_liberty(Path(arguments.liberty).read_text())
        check_units(library)
        scale = leakage_scale_pw(library)
        rows = [(name, cell_figures(library, name)) for name in arguments.cells]
        flops = [(name, flip_flop_figures(library, name)) for name in arguments.flip_flops]
    except (OSError, DatasheetError) as error:
        raise SystemExit(f"gorse.characterise.datasheet: {error}")

    if rows:
        print(f"{'cell':<16}{'area um2':>10}{'input fF':>10}{'FO4 ps':>9}{'leakage pW':>12}")
    for name, figures in rows:
        print(f"{name:<16}{figures['area_um2']:10.3f}{figures['capacitance_pf'] * 1e3:10.2f}"
              f"{figures['fo4_delay_ns'] * 1e3:9.1f}{figures['leakage'] * scale:12.4g}")
    if flops:
        print(f"{'flip-flop':<16}{'area um2':>10}{'CLK-Q ps':>10}{'setup ps':>10}{'hold ps':>9}"
              f"{'clock fJ':>10}{'leakage pW':>12}")
    for name, figures in flops:
        print(f"{name:<16}{figures['area_um2']:10.3f}{figures['clock_to_q_ns'] * 1e3:10.1f}"
              f"{figures['setup_ns'] * 1e3:10.1f}{figures['hold_ns'] * 1e3:9.1f}"
              f"{figures['clock_energy_pj'] * 1e3:10.2f}{figures['leakage'] * scale:12.4g}")


if __name__ == "__main__":
    main()

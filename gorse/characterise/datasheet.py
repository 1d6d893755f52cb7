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


def check_units(library):
    if str(library["time_unit"]).strip('"') != "1ns" or list(library["capacitive_load_unit"] or []) != [1, "pf"]:
        raise DatasheetError("the library's time and capacitance units must be 1ns and (1, pf)")


def leakage_scale_pw(library):
    return unit_scale(library, "leakage_power_unit", {"pW": 1.0, "nW": 1e3, "uW": 1e6, "mW": 1e9})


def main():
    parser = argparse.ArgumentParser(prog="python -m gorse.characterise.datasheet")
    parser.add_argument("liberty", help="a Liberty file")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args()
    try:
        library = parse_liberty(Path(arguments.liberty).read_text())
        check_units(library)
        scale = leakage_scale_pw(library)
        rows = [(name, cell_figures(library, name)) for name in arguments.cells]
    except (OSError, DatasheetError) as error:
        raise SystemExit(f"gorse.characterise.datasheet: {error}")

    print(f"{'cell':<16}{'area um2':>10}{'input fF':>10}{'FO4 ps':>9}{'leakage pW':>12}")
    for name, figures in rows:
        print(f"{name:<16}{figures['area_um2']:10.3f}{figures['capacitance_pf'] * 1e3:10.2f}"
              f"{figures['fo4_delay_ns'] * 1e3:9.1f}{figures['leakage'] * scale:12.4g}")


if __name__ == "__main__":
    main()

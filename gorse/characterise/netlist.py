"""Checks that a cell's netlist is the one signoff extract wrote for it."""

import re
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATICS = ROOT / "cells"

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = 4

# Parameters of each device line
EXTRACTED = ("w", "l", "ad", "as", "pd", "ps")
EXTRACTED_OPTIONAL = ("pre_layout",)
DRAWN = ("w", "l")
DRAWN_OPTIONAL = ("ng", "m")

# Largest value of each parameter, in metres or square metres. Every device of a cell is far
# smaller, and a value that lost its scale letter is a million times larger.
LARGEST = {"w": 1e-4, "l": 1e-4, "ad": 1e-10, "as": 1e-10, "pd": 1e-4, "ps": 1e-4}

# Width sums and length rounding
WIDTH_TOLERANCE_UM = 0.001
LENGTH_DIGITS_UM = 3

# No wire inside one cell comes near 1 pF, but a value cut short of its exponent does.
WIRE_LIMIT_F = 1e-12

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)


class NetlistError(Exception):
    pass


def quantity(text):
    """Value of a SPICE number with an optional scale letter, or None."""
    found = NUMBER.fullmatch(text)
    if not found:
        return None
    return float(found.group(1)) * SCALES[found.group(2).lower()] if found.group(2) else float(found.group(1))


def statements(path):
    """(line number, words) of every element and dot line, with continuation lines joined."""
    found = []
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise NetlistError(f"{path} line {line_number}: continuation line with nothing before it")
            found[-1][1].extend(text[1:].split())
            continue
        found.append((line_number, text.split()))
    return found


def transistor(path, line_number, words, required, optional):
    """(model, parameters) of one device line, with every parameter checked."""
    name = words[0]
    where = f"{path} line {line_number}: {name}"
    positional, parameters = [], {}
    for word in words[1:]:
        key, equals, text = word.partition("=")
        if not equals:
            if parameters:
                raise NetlistError(f"{where} has {word!r} among its parameters")
            positional.append(word)
            continue
        key = key.lower()
        if key in parameters:
            raise NetlistError(f"{where} gives {key} twice")
        if key not in required + optional:
            raise NetlistError(f"{where} has parameter {key}, which is not one of {', '.join(required + optional)}")
        value = quantity(text)
        if value is None:
            raise NetlistError(f"{where} has {word}, which is not a number")
        parameters[key] = value

    if not positional or positional[-1].lower() not in MODELS:
        model = positional[-1] if positional else "nothing"
        raise NetlistError(f"{where} is of model {model}, not {' or '.join(MODELS)}")
    if len(positional) != TERMINALS + 1:
        raise NetlistError(f"{where} has {len(positional) - 1} terminals, not {TERMINALS}")
    missing = [key for key in required if key not in parameters]
    if missing:
        raise NetlistError(f"{where} lacks {', '.join(missing)}")
    for key in required:
        value = parameters[key]
        if value < 0 or value == 0 and key in ("w", "l") or value > LARGEST[key]:
            raise NetlistError(f"{where} has {key}={value:g}, outside 0 to {LARGEST[key]:g}")
    return positional[-1].lower(), parameters


def subcircuits(path):
    """{name in lower case: (line number, words) of each element line in it}."""
    found, current = {}, None
    for line_number, words in statements(path):
        kind = words[0].lower()
        if kind == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{path} line {line_number}: a .subckt inside another or without a name")
            current = words[1].lower()
            if current in found:
                raise NetlistError(f"{path} line {line_number}: a second .subckt {words[1]}")
            found[current] = []
        elif kind == ".ends":
            current = None
        elif current is not None:
            found[current].append((line_number, words))
    return found


def widths(path, required, optional, top):
    """Total width in um of every (model, length in um) in the subcircuit `top` and those it places from the
    same file, and the lines that add to it."""
    blocks = subcircuits(path)
    if top.lower() not in blocks:
        raise NetlistError(f"{path} has no .subckt {top}")
    total, lines = defaultdict(float), defaultdict(list)

    def add(name, count, seen):
        for line_number, words in blocks[name]:
            if not words[0].lower().startswith("x"):
                continue
            positional = [word for word in words[1:] if "=" not in word]
            child = positional[-1].lower() if positional else ""
            if child in blocks:
                if child in seen:
                    raise NetlistError(f"{path} line {line_number}: {words[0]} places {child} inside itself")
                if len(positional) == len(words) - 1:
                    add(child, count, (*seen, child))
                    continue
                raise NetlistError(f"{path} line {line_number}: {words[0]} gives parameters to {child}")
            model, parameters = transistor(path, line_number, words, required, optional)
            key = (model, round(parameters["l"] * 1e6, LENGTH_DIGITS_UM))
            total[key] += parameters["w"] * parameters.get("m", 1) * 1e6 * count
            lines[key].append(line_number)

    add(top.lower(), 1, (top.lower(),))
    return total, lines


def check_lines(path):
    """Only transistors, wire capacitances and the subcircuit lines, as extraction writes them."""
    for line_number, words in statements(path):
        kind = words[0].lower()
        where = f"{path} line {line_number}"
        if kind.startswith("."):
            if kind not in (".subckt", ".ends"):
                raise NetlistError(f"{where}: {words[0]} is not a line that extraction writes")
        elif kind.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"{where}: {words[0]} has {len(words) - 1} fields, not two nodes and a value")
            value = quantity(words[3])
            if value is None or not 0 <= value < WIRE_LIMIT_F:
                raise NetlistError(f"{where}: {words[0]} has {words[3]}, not a wire capacitance below {WIRE_LIMIT_F:g} F")
        elif not kind.startswith("x"):
            raise NetlistError(f"{where}: {words[0]} is neither a transistor nor a wire capacitance")


def shown(path):
    """The path from the repository root where it lies inside it."""
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path


def check(cell, netlist, schematics=SCHEMATICS):
    """Raises NetlistError unless `netlist` holds the devices of the cell's schematic, as extracted."""
    netlist = Path(netlist)
    schematic = Path(schematics) / cell / f"{cell}.spice"
    if not netlist.is_file():
        raise NetlistError(f"no netlist at {netlist}; run signoff extract first")
    if not schematic.is_file():
        raise NetlistError(f"no schematic at {schematic} to check {netlist} against")

    check_lines(netlist)
    found, lines = widths(netlist, EXTRACTED, EXTRACTED_OPTIONAL, cell)
    drawn, _ = widths(schematic, DRAWN, DRAWN_OPTIONAL, cell)
    schematic = shown(schematic)

    # Widths summed over fingers
    for key in sorted(set(found) | set(drawn)):
        model, length = key
        have, want = found.get(key, 0.0), drawn.get(key, 0.0)
        if abs(have - want) <= WIDTH_TOLERANCE_UM:
            continue
        if key not in found:
            raise NetlistError(f"{netlist}: no {model} of l={length:g}u, {schematic} has w={want:g}u of it")
        where = ("line " if len(lines[key]) == 1 else "lines ") + ", ".join(str(line) for line in lines[key])
        drawn_text = f"w={want:g}u" if key in drawn else "none"
        raise NetlistError(f"{netlist} {where}: {model} of l={length:g}u adds up to w={have:g}u, "
                           f"{schematic} has {drawn_text}")

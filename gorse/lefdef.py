"""Readers for our LEF and for the DEF of a routed block, refusing every line they do not understand."""

import re
from dataclasses import dataclass, field
from fractions import Fraction
from typing import NamedTuple

from gorse.text import TextError, read_text


class Refusal(Exception):
    pass


SUPPLY_USES = {"POWER", "GROUND"}
SUPPLY_NAMES = {"VDD", "VSS"}
ROW_ORIENTATIONS = {"N", "S", "FN", "FS"}
ORIENTATIONS = ROW_ORIENTATIONS | {"E", "W", "FE", "FW"}
PLACED = {"PLACED", "FIXED", "COVER"}
DECIMAL = r"[-+]?(\d+\.?\d*|\.\d+)"


class Rect(NamedTuple):
    left: Fraction
    bottom: Fraction
    right: Fraction
    top: Fraction

    def __str__(self):
        return " ".join(microns(value) for value in self)


def microns(value):
    return f"{float(value):.4f}".rstrip("0").rstrip(".")


def number(word, where):
    if not re.fullmatch(DECIMAL, word):
        raise Refusal(f"{where}: {word!r} is not a number")
    return Fraction(word)


def integer(word, where):
    if not re.fullmatch(r"-?\d+", word):
        raise Refusal(f"{where}: {word!r} is not an integer")
    return int(word)


def read_lines(path):
    try:
        text = read_text(path)
    except TextError as error:
        raise Refusal(str(error)) from None
    return list(enumerate(text.splitlines(), 1))


# LEF reader

@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    shapes: dict = field(default_factory=dict)
    line: int = None

    @property
    def supply(self):
        return self.use in SUPPLY_USES or self.name in SUPPLY_NAMES

    @property
    def rects(self):
        return self.shapes.get("Metal1", [])


@dataclass
class Macro:
    name: str
    width: Fraction = None
    height: Fraction = None
    origin: tuple = (Fraction(0), Fraction(0))
    pins: dict = field(default_factory=dict)
    line: int = None


def name_of(words, line, where):
    if len(words) < 2 or words[1] == ";":
        raise Refusal(f"{where}: cannot read {line.strip()}")
    return words[1]


def read_lef(path):
    """Macros with their SIZE, ORIGIN and the RECTs of each pin by layer."""
    macros = {}
    macro = pin = layer = None
    ended = False
    for line_number, line in read_lines(path):
        words = line.split()
        where = f"{path}:{line_number}"
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if ended:
            raise Refusal(f"{where}: {line.strip()} after END LIBRARY")

        if macro is None:
            if key == "MACRO":
                name = name_of(words, line, where)
                if name in macros:
                    raise Refusal(f"{where}: a second MACRO {name}")
                macro = macros[name] = Macro(name, line=line_number)
            elif words == ["END", "LIBRARY"]:
                ended = True
            continue

        if pin is None:
            if key == "MACRO":
                raise Refusal(f"{where}: MACRO before END {macro.name}")
            if key == "PIN":
                name = name_of(words, line, where)
                if name in macro.pins:
                    raise Refusal(f"{where}: a second PIN {name} in {macro.name}")
                pin = macro.pins[name] = Pin(name, line=line_number)
                layer = None
            elif key == "ORIGIN":
                if len(words) != 4 or words[3] != ";":
                    raise Refusal(f"{where}: cannot read {line.strip()}")
                macro.origin = (number(words[1], where), number(words[2], where))
            elif key == "SIZE":
                if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                    raise Refusal(f"{where}: cannot read {line.strip()}")
                macro.width, macro.height = number(words[1], where), number(words[3], where)
            elif words == ["END", macro.name]:
                if macro.width is None:
                    raise Refusal(f"{where}: macro {macro.name} has no SIZE")
                macro = None
            continue

        if key == "USE":
            pin.use = name_of(words, line, where)
        elif key == "LAYER":
            layer = name_of(words, line, where)
        elif key in ("RECT", "POLYGON"):
            # A port drawn as anything but plain rectangles would be judged on part of its shape.
            if key == "POLYGON" or layer is None or len(words) != 6 or words[5] != ";":
                raise Refusal(f"{where}: cannot read {line.strip()} in {macro.name} pin {pin.name}")
            pin.shapes.setdefault(layer, []).append(Rect(*(number(word, where) for word in words[1:5])))
        elif key in ("MACRO", "PIN"):
            raise Refusal(f"{where}: {key} before END {pin.name} in {macro.name}")
        elif words == ["END", pin.name]:
            pin = None

    if macro is not None:
        raise Refusal(f"{path}: macro {macro.name} has no END")
    if not macros:
        raise Refusal(f"{path}: no MACRO")
    if not ended:
        raise Refusal(f"{path}: no END LIBRARY")
    return macros


# DEF reader

@dataclass
class Tracks:
    axis: str
    start: int
    count: int
    step: int
    layers: list
    line: int


@dataclass(eq=False)
class Component:
    name: str
    macro: str
    status: str
    x: int
    y: int
    orientation: str
    line: int


@dataclass
class Design:
    path: str
    name: str = None
    units: int = None
    tracks: list = field(default_factory=list)
    components: list = field(default_factory=list)


SKIPPED = {"VIAS", "PINS", "SPECIALNETS", "NETS", "PROPERTYDEFINITIONS", "NONDEFAULTRULES", "BLOCKAGES", "REGIONS",
           "GROUPS"}
INTEGER = r"-?\d+"
POINT = rf"\( {INTEGER} {INTEGER} \)"
HEADER = {
    "VERSION": r"VERSION \S+",
    "DIVIDERCHAR": r'DIVIDERCHAR "."',
    "BUSBITCHARS": r'BUSBITCHARS ".."',
    "DESIGN": r"DESIGN (?P<name>\S+)",
    "UNITS": r"UNITS DISTANCE MICRONS (?P<units>[1-9]\d*)",
    "DIEAREA": rf"DIEAREA {POINT}( {POINT})+",
    "ROW": rf"ROW \S+ \S+ {INTEGER} {INTEGER} (N|S|FN|FS|E|W|FE|FW)( DO \d+ BY \d+( STEP {INTEGER} {INTEGER})?)?"
           r"( \+ PROPERTY( \S+ \S+)+)?",
    "TRACKS": r"TRACKS (?P<axis>[XY]) (?P<start>-?\d+) DO (?P<count>\d+) STEP (?P<step>[1-9]\d*)"
              r"( MASK \d+( SAMEMASK)?)? LAYER (?P<layers>\S+( \S+)*)",
    "GCELLGRID": rf"GCELLGRID [XY] {INTEGER} DO \d+ STEP \d+",
}
REPEATED = {"ROW", "TRACKS", "GCELLGRID"}


class Statements:
    """Statements of a DEF file, each as its first line number and its words without the closing semicolon."""

    def __init__(self, path):
        self.path = path
        self.lines = iter(read_lines(path))
        self.last = None

    def next(self):
        words, first = [], None
        for line_number, line in self.lines:
            found = line.split()
            if not found or found[0].startswith("#"):
                continue
            self.last = line_number
            if not words and found[0] == "END":
                return line_number, found
            words += found
            first = first or line_number
            if words[-1] == ";":
                return first, words[:-1]
        if words:
            raise Refusal(f"{self.path}:{first}: statement has no closing ;")
        return None

    def skip(self, section, line_number):
        for _, line in self.lines:
            if line.split() == ["END", section]:
                return
        raise Refusal(f"{self.path}:{line_number}: {section} has no END {section}")


def read_def(path):
    design = Design(str(path))
    statements = Statements(path)
    seen = set()
    while True:
        found = statements.next()
        if found is None:
            raise Refusal(f"{path}: no END DESIGN")
        line_number, words = found
        where = f"{path}:{line_number}"
        if not words:
            raise Refusal(f"{where}: empty statement")
        key = words[0]

        if words == ["END", "DESIGN"]:
            if statements.next() is not None:
                raise Refusal(f"{path}:{statements.last}: statement after END DESIGN")
            break

        # OpenROAD writes each statement outside the sections on one line, so a missing ; shows up here.
        if statements.last != line_number:
            raise Refusal(f"{where}: statement runs on to line {statements.last}, a ; is missing")
        if key in seen and key not in REPEATED:
            raise Refusal(f"{where}: a second {key}")
        seen.add(key)
        if key in SKIPPED:
            statements.skip(key, line_number)
            continue
        if key == "COMPONENTS":
            if len(words) != 2:
                raise Refusal(f"{where}: cannot read {' '.join(words)}")
            read_components(statements, design, integer(words[1], where), line_number)
            continue

        matched = re.fullmatch(HEADER[key], " ".join(words)) if key in HEADER else None
        if matched is None:
            raise Refusal(f"{where}: cannot read {' '.join(words[:8])}")
        if key == "DESIGN":
            design.name = matched["name"]
        elif key == "UNITS":
            design.units = int(matched["units"])
        elif key == "TRACKS":
            design.tracks.append(Tracks(matched["axis"], int(matched["start"]), int(matched["count"]),
                                        int(matched["step"]), matched["layers"].split(), line_number))

    if design.units is None:
        raise Refusal(f"{path}: no UNITS DISTANCE MICRONS")
    return design


def read_components(statements, design, declared, first_line):
    entries = 0
    while True:
        found = statements.next()
        if found is None:
            raise Refusal(f"{design.path}:{first_line}: COMPONENTS has no END COMPONENTS")
        line_number, words = found
        if words == ["END", "COMPONENTS"]:
            break
        design.components.append(read_component(words, f"{design.path}:{line_number}", line_number))
        entries += 1

    if entries != declared:
        raise Refusal(f"{design.path}:{first_line}: COMPONENTS declares {declared} but lists {entries}")
    names = [component.name for component in design.components]
    if len(set(names)) != len(names):
        twice = sorted({name for name in names if names.count(name) > 1})
        raise Refusal(f"{design.path}: components listed twice: {' '.join(twice)}")


def read_component(words, where, line_number):
    if len(words) < 3 or words[0] != "-" or "+" in words[1:3] or (len(words) > 3 and words[3] != "+"):
        raise Refusal(f"{where}: cannot read component {' '.join(words)}")
    component = Component(words[1], words[2], "UNPLACED", None, None, None, line_number)

    options = []
    for word in words[3:]:
        if word == "+":
            options.append([])
        else:
            options[-1].append(word)

    placements = 0
    for option in options:
        key = option[0] if option else ""
        if key in PLACED:
            if len(option) != 6 or option[1] != "(" or option[4] != ")" or option[5] not in ORIENTATIONS:
                raise Refusal(f"{where}: cannot read + {' '.join(option)}")
            component.status = key
            component.x, component.y = integer(option[2], where), integer(option[3], where)
            component.orientation = option[5]
            placements += 1
        elif option == ["UNPLACED"]:
            placements += 1
        elif not option_fits(key, option[1:]):
            raise Refusal(f"{where}: cannot read + {' '.join(option)} in component {component.name}")
    if placements > 1:
        raise Refusal(f"{where}: component {component.name} has {placements} placements")
    return component


def option_fits(key, values):
    if key == "SOURCE":
        return values in (["NETLIST"], ["DIST"], ["USER"], ["TIMING"])
    if key in ("WEIGHT", "REGION", "EEQMASTER", "MASKSHIFT"):
        return len(values) == 1
    if key == "HALO":
        return len(values) == 4 or (len(values) == 5 and values[0] == "SOFT")
    if key == "ROUTEHALO":
        return len(values) == 3
    if key == "PROPERTY":
        return len(values) >= 2 and len(values) % 2 == 0
    return False

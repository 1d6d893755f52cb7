"""Two Liberty files compared value by value, each within 1 % or 1 ps of the first."""

import math
import re
import sys
from dataclasses import dataclass, field

from gorse.characterise import Parser
from gorse.text import TextError, read_text

RELATIVE = 0.01
TIME_UNIT = "1ns"
TIME_FLOOR_NS = 0.001

# A decimal value that lies exactly on its limit can land one rounding step past it in binary,
# so we allow a billionth of the limit on top.
ROUNDING = 1e-9

DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINTS = ("rise_constraint", "fall_constraint")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
TIME_ATTRIBUTES = ("min_pulse_width_high", "min_pulse_width_low", "min_period", "max_transition",
                   "min_transition", "default_max_transition")
IDENTIFIERS = ("related_pin", "when", "timing_type", "timing_sense", "related_pg_pin")

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
TOKEN = re.compile(r'(?P<space>\s+)|(?P<comment>/\*.*?\*/)|(?P<string>"[^"]*")|(?P<mark>[(){}:;,])'
                   r'|(?P<word>[^\s(){}:;,"]+)', re.S)


class ReadError(Exception):
    pass


# Syntax tree

@dataclass
class Token:
    kind: str
    text: str
    line: int

    def __str__(self):
        return f'"{self.text}"' if self.kind == "string" else self.text


@dataclass
class Attribute:
    name: str
    values: list
    line: int
    simple: bool


@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)


def tokens(text, path):
    text = re.sub(r"\\\r?\n", " \n", text)
    position, line = 0, 1
    while position < len(text):
        found = TOKEN.match(text, position)
        if found is None:
            raise ReadError(f"{path}:{line}: a string that is never closed")
        kind, piece = found.lastgroup, found.group()
        if kind == "word" and "/*" in piece:
            raise ReadError(f"{path}:{line}: a comment that is never closed")
        if kind in ("string", "mark", "word"):
            yield Token(kind, piece[1:-1] if kind == "string" else piece, line)
        line += piece.count("\n")
        position = found.end()


def parse(text, path):
    """The library group of a Liberty text, refusing anything outside groups and attributes."""
    found = list(tokens(text, path))
    top = Group("", [], 0)
    stack = [top]
    index = 0

    def unfinished():
        if len(stack) == 1:
            return f"{path}:{found[-1].line}: ends inside a statement"
        return f"{path}: ends inside {label(stack[-1])} opened on line {stack[-1].line}"

    def take(expected=None):
        nonlocal index
        if index >= len(found):
            raise ReadError(unfinished())
        token = found[index]
        if expected and not (token.kind == "mark" and token.text in expected):
            raise ReadError(f"{path}:{token.line}: expected {' or '.join(expected)}, found {token}")
        index += 1
        return token

    def value():
        token = take()
        if token.kind == "mark":
            raise ReadError(f"{path}:{token.line}: expected a value, found {token}")
        return token

    while index < len(found):
        token = take()
        if token.kind == "mark" and token.text == "}" and len(stack) > 1:
            stack.pop()
            continue
        if token.kind != "word":
            raise ReadError(f"{path}:{token.line}: expected a name, found {token}")
        mark = take((":", "("))
        if mark.text == ":":
            stack[-1].attributes.append(Attribute(token.text, [value()], token.line, True))
            take((";",))
            continue
        arguments = []
        if found[index:index + 1] and found[index].text == ")" and found[index].kind == "mark":
            take((")",))
        else:
            while True:
                arguments.append(value())
                if take((",", ")")).text == ")":
                    break
        if take(("{", ";")).text == "{":
            group = Group(token.text, [argument.text for argument in arguments], token.line)
            stack[-1].groups.append(group)
            stack.append(group)
        else:
            stack[-1].attributes.append(Attribute(token.text, arguments, token.line, False))

    if len(stack) > 1:
        raise ReadError(unfinished())
    if top.attributes or len(top.groups) != 1 or top.groups[0].kind != "library":
        raise ReadError(f"{path}: holds {len(top.groups)} groups and {len(top.attributes)} attributes"
                        " at the top, not one library group")
    return top.groups[0]


def read(path):
    try:
        text = read_text(path)
    except TextError as error:
        raise ReadError(str(error)) from None
    library = parse(text, path)

    units = [attribute for attribute in library.attributes if attribute.name == "time_unit"]
    if len(units) != 1 or not units[0].simple:
        raise ReadError(f"{path}: library needs exactly one time_unit, as a simple attribute")
    unit = units[0].values[0].text
    if unit != TIME_UNIT:
        raise ReadError(f"{path}:{units[0].line}: time_unit is {unit}, and only {TIME_UNIT} is compared")
    if not any(group.kind == "cell" for group in library.groups):
        raise ReadError(f"{path}: library holds no cell")
    return library


# Flat view, one item for each group, text and table

@dataclass
class Item:
    what: str
    line: int
    location: str
    text: str = ""
    rows: list = None
    table: str = ""
    time: bool = False


def number(text, path, line):
    if not NUMBER.fullmatch(text):
        raise ReadError(f"{path}:{line}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReadError(f"{path}:{line}: {text} is not a finite number")
    return value


def table_rows(attribute, path):
    if not attribute.values:
        raise ReadError(f"{path}:{attribute.line}: {attribute.name} holds no values")
    rows = [[number(entry.strip(), path, attribute.line) for entry in argument.text.split(",")]
            for argument in attribute.values]
    lengths = sorted({len(row) for row in rows})
    if len(lengths) != 1:
        raise ReadError(f"{path}:{attribute.line}: {attribute.name} has rows of {lengths} values")
    return rows


def identity(group):
    """The names that tell a group from its siblings, with the identifying attributes of an unnamed one."""
    if group.names:
        return tuple(group.names)
    found = {attribute.name: attribute.values[0].text for attribute in group.attributes
             if attribute.simple and attribute.name in IDENTIFIERS}
    return tuple(f"{name}={found[name]}" for name in IDENTIFIERS if name in found)


def label(group):
    shown = [name.split("=", 1)[-1] for name in identity(group)]
    return f"{group.kind} ({', '.join(shown)})" if shown else group.kind


def kind_of(name, parents):
    """Table kind of a numeric attribute, and whether it is a time."""
    inside = parents[-1].kind
    if name == "values" and inside in DELAYS:
        return inside, True
    if name == "values" and inside in CONSTRAINTS:
        timing = next((group for group in reversed(parents) if group.kind == "timing"), None)
        types = [attribute.values[0].text for attribute in timing.attributes
                 if attribute.simple and attribute.name == "timing_type"] if timing else []
        return f"{types[0] if types else 'timing'}.{inside}", True
    if name == "values":
        return inside, False
    if not any(group.kind == "cell" for group in parents):
        return "library", name in TIME_ATTRIBUTES
    if name == "cell_leakage_power" or (name == "value" and inside == "leakage_power"):
        return "leakage", False
    if name in CAPACITANCES:
        return "capacitance", False
    if name.startswith("min_pulse_width"):
        return "min_pulse_width", True
    return name, name in TIME_ATTRIBUTES


def flatten(library, path):
    """Every group, text and number of a library under a key that does not depend on file order."""
    items = {}

    def add(key, item):
        if key in items:
            raise ReadError(f"{path}:{item.line}: {item.location} appears twice (first on line {items[key].line})")
        items[key] = item

    library_key = (("library",),)
    add(library_key, Item("group", library.line, "library"))
    add(library_key + (("name",),), Item("text", library.line, "library name", text=" ".join(library.names)))

    # Walk without recursion, so that deep nesting in a garbled file stays a refusal
    pending = [(library, [library], library_key, [])]
    while pending:
        group, parents, key, labels = pending.pop()
        where = " / ".join(labels) if labels else "library"

        for attribute in group.attributes:
            name = attribute.name
            texts = [value.text for value in attribute.values]
            numeric = [value.kind == "word" and bool(NUMBER.fullmatch(value.text)) for value in attribute.values]
            location = f"{where} / {name}" if name != "values" else where

            if name == "values" or re.fullmatch(r"index_\d+", name):
                rows = table_rows(attribute, path)
                table, time = kind_of(name, parents)
                what = "numbers" if name == "values" else "index"
                add(key + ((name,),), Item(what, attribute.line, location, rows=rows, table=table, time=time))
            elif (name.endswith("_unit") or not any(numeric)) and attribute.simple:
                add(key + ((name,),), Item("text", attribute.line, location, text=" ".join(texts[0].split())))
            elif name.endswith("_unit") or not any(numeric):
                # A complex attribute can repeat under one name (define, voltage_map), so its words are its key
                add(key + ((name, *texts),), Item("text", attribute.line, f"{location} ({', '.join(texts)})"))
            else:
                names = [text for text, is_number in zip(texts, numeric) if not is_number]
                rows = [[number(text, path, attribute.line) for text, is_number in zip(texts, numeric) if is_number]]
                table, time = kind_of(name, parents)
                shown = f"{location} ({', '.join(names)})" if names else location
                add(key + ((name, *names),), Item("numbers", attribute.line, shown, rows=rows, table=table, time=time))

        children = []
        for child in group.groups:
            child_key = key + ((child.kind, *identity(child)),)
            child_labels = labels + [label(child)]
            add(child_key, Item("group", child.line, " / ".join(child_labels)))
            children.append((child, parents + [child], child_key, child_labels))
        pending += reversed(children)
    return items


# Comparison

@dataclass
class Worst:
    """Values of one table kind, and the one that comes nearest its limit."""
    count: int = 0
    outside: int = 0
    share: float = -1.0
    before: float = 0.0
    after: float = 0.0
    time: bool = False
    location: str = ""


@dataclass
class Comparison:
    kinds: dict
    problems: list

    @property
    def outside(self):
        return sum(worst.outside for worst in self.kinds.values())

    @property
    def count(self):
        return sum(worst.count for worst in self.kinds.values())

    @property
    def passed(self):
        return self.count > 0 and not self.problems and not self.outside


def limit(before, time):
    return max(RELATIVE * abs(before), TIME_FLOOR_NS if time else 0.0)


def share(before, after, time):
    """Difference as a share of its limit: 1 is on the limit, and any change from 0 has no limit."""
    difference = abs(after - before)
    allowed = limit(before, time)
    if difference == 0:
        return 0.0
    return difference / allowed if allowed else math.inf


def place(rows, row, column):
    if len(rows) > 1:
        return f" [{row}][{column}]"
    return f" [{column}]" if len(rows[0]) > 1 else ""


def grid(rows):
    return "; ".join(", ".join(repr(value) for value in row) for row in rows)


def shape(rows):
    return f"{len(rows)} by {len(rows[0])}"


def compare(before, after):
    """Every item of two flattened libraries, matched by key."""
    problems = []
    kinds = {}

    missing = [(key, "BEFORE") for key in before if key not in after] + \
              [(key, "AFTER") for key in after if key not in before]
    absent = {key for key, _ in missing}
    for key, side in missing:
        if not any(key[:length] in absent for length in range(1, len(key))):
            item = (before if side == "BEFORE" else after)[key]
            problems.append(f"only in {side}: {item.location} (line {item.line})")

    for key, old in before.items():
        new = after.get(key)
        if new is None or old.what == "group":
            continue
        if old.what != new.what:
            problems.append(f"{old.location}: {old.what} in BEFORE, {new.what} in AFTER")
        elif old.what == "text":
            if old.text != new.text:
                problems.append(f'{old.location}: "{old.text}" in BEFORE, "{new.text}" in AFTER')
        elif shape(old.rows) != shape(new.rows):
            problems.append(f"{old.location}: {shape(old.rows)} in BEFORE, {shape(new.rows)} in AFTER")
        elif old.what == "index":
            if old.rows != new.rows:
                problems.append(f'{old.location}: "{grid(old.rows)}" in BEFORE, "{grid(new.rows)}" in AFTER')
        else:
            worst = kinds.setdefault(old.table, Worst())
            for row, (values, changed) in enumerate(zip(old.rows, new.rows)):
                for column, (value, other) in enumerate(zip(values, changed)):
                    part = share(value, other, old.time)
                    worst.count += 1
                    worst.outside += part > 1 + ROUNDING
                    if part > worst.share:
                        worst.share, worst.before, worst.after, worst.time = part, value, other, old.time
                        worst.location = old.location + place(old.rows, row, column)
    return Comparison(kinds, problems)


def compare_files(before_path, after_path):
    return compare(flatten(read(before_path), before_path), flatten(read(after_path), after_path))


# Report

def largest(worst):
    if worst.share == 0:
        return "no difference"
    unit = " ns" if worst.time else ""
    difference = worst.after - worst.before
    relative = f"{100 * difference / abs(worst.before):+.3g} %" if worst.before else "from 0"
    if not math.isfinite(worst.share):
        against = "past a limit of 0"
    elif worst.share < 10:
        against = f"{100 * worst.share:.3g} % of its limit"
    else:
        against = f"{worst.share:.3g} times its limit"
    return (f"largest {difference:+.3g}{unit}, {worst.before:g} to {worst.after:g} ({relative}, {against})"
            f" at {worst.location}")


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def report(comparison, before_path, after_path):
    lines = [f"BEFORE {before_path}", f"AFTER  {after_path}",
             f"limit for delays, transitions, constraints and pulse widths: {100 * RELATIVE:g} % or"
             f" {TIME_FLOOR_NS:g} ns (1 ps), whichever is larger",
             f"limit for capacitance, energy, leakage and every other value: {100 * RELATIVE:g} % alone",
             "largest: the value that comes nearest its own limit, table entries as [index_1][index_2] from 0"]
    lines += comparison.problems
    width = max(len(name) for name in comparison.kinds) if comparison.kinds else 0
    for name, worst in comparison.kinds.items():
        outside = f", {worst.outside} outside" if worst.outside else ""
        lines.append(f"{name:<{width}}  {worst.count:5d} values{outside}  {largest(worst)}")
    if comparison.passed:
        lines.append("PASS")
    elif not comparison.count:
        lines.append("FAIL with no value to compare")
    else:
        problems = len(comparison.problems)
        structure = f" and {plural(problems, 'difference')} in structure" if problems else ""
        lines.append(f"FAIL with {plural(comparison.outside, 'value')} outside 1 % or 1 ps{structure}")
    return lines


def main(argv=None):
    parser = Parser("gorse.characterise.compare")
    parser.add_argument("before")
    parser.add_argument("after")
    arguments = parser.parse_args(argv)
    try:
        comparison = compare_files(arguments.before, arguments.after)
    except ReadError as error:
        raise SystemExit(f"gorse.characterise.compare: {error}; nothing compared")
    print("\n".join(report(comparison, arguments.before, arguments.after)))
    return 0 if comparison.passed else 1


if __name__ == "__main__":
    sys.exit(main())

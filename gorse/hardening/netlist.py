"""Transistors of each subcircuit of a SPICE netlist, for the deck to compare with its layouts."""

import re

from gorse.hardening import Fault

MOS_MODEL = re.compile(r"\w*[np]mos", re.I)
MOS_NODES = 4
SHOWN = 60


class Device:
    """One M or X line of a subcircuit, with its nodes and model or subcircuit last."""

    def __init__(self, number, line, words):
        self.number, self.line = number, line.strip()
        self.plain = [word for word in words[1:] if "=" not in word]
        match = re.search(r"(?i)\bm\s*=\s*(\d+)\b", line)
        self.count = int(match[1]) if match else 1
        self.model = self.plain[-1].lower() if self.plain else None

    def fault(self, ports):
        """Why the line cannot be counted, given the ports of each subcircuit, or None."""
        shown = f"line {self.number} '{self.line[:SHOWN]}'"
        if not self.plain:
            return f"{shown} names no model"
        nodes = len(self.plain) - 1
        given = f"{nodes} node{'s' * (nodes != 1)}"
        if MOS_MODEL.fullmatch(self.model):
            if nodes != MOS_NODES:
                return f"{shown} gives its MOS {given}, not {MOS_NODES}"
        elif self.model not in ports:
            return f"{shown} names {self.plain[-1]}, which is no MOS model and no subcircuit of the netlist"
        elif nodes != ports[self.model]:
            count = ports[self.model]
            return f"{shown} gives {self.plain[-1]} {given}, not its {count} port{'s' * (count != 1)}"
        return None


def logical_lines(text):
    """(number, text) of each line, with the + lines that continue it joined on."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return joined


def port_count(words):
    count = 0
    for word in words[2:]:
        if word.lower() == "params:":
            break
        count += "=" not in word
    return count


def unclosed(name, last, ports, before=""):
    """Reason for a subcircuit left without .ends, naming its last device line if that is cut short."""
    if last is not None and last.fault(ports) is not None:
        return (f"truncated netlist: subcircuit {name} has no .ends{before}, and its last line {last.number} "
                f"'{last.line[:SHOWN]}' is a device line cut short")
    return f"subcircuit {name} has no .ends{before or ' before the end of the file'}, so the netlist is truncated"


def read_statements(path):
    """(number, line, words) of each logical line that is not blank."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Fault(f"unreadable netlist ({error.__class__.__name__})") from None
    return [(number, line, line.split()) for number, line in logical_lines(text) if line.split()]


def subcircuit_devices(statements, ports):
    """{subcircuit in lower case: its M and X devices}."""
    devices, current, last = {}, None, None
    for number, line, words in statements:
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise Fault(f"line {number}: .subckt names no subcircuit")
            if current is not None:
                raise Fault(unclosed(current, last, ports, f" before .subckt {words[1]} on line {number}"))
            current, last = words[1].lower(), None
            devices[current] = []
        elif head == ".ends":
            if current is None:
                raise Fault(f"line {number}: .ends with no .subckt open")
            current = None
        elif current is not None and not head.startswith("*"):
            last = Device(number, line, words) if head[0] in "mx" else None
            if last is not None:
                devices[current].append(last)
    if current is not None:
        raise Fault(unclosed(current, last, ports))
    return devices


def total(name, own, children, seen=()):
    """Transistors of a subcircuit and of the subcircuits below it."""
    if name in seen:
        raise Fault(f"subcircuit {name} instantiates itself")
    return own[name] + sum(count * total(child, own, children, (*seen, name)) for child, count in children[name])


def transistor_counts(path):
    """{subcircuit in lower case: transistors in it and below}, with m= multipliers."""
    statements = read_statements(path)
    ports = {words[1].lower(): port_count(words) for _, _, words in statements
             if words[0].lower() == ".subckt" and len(words) > 1}
    if not ports:
        raise Fault("no .subckt in the netlist")

    own, children = {}, {}
    for name, listed in subcircuit_devices(statements, ports).items():
        for device in listed:
            reason = device.fault(ports)
            if reason is not None:
                raise Fault(reason)
        own[name] = sum(device.count for device in listed if MOS_MODEL.fullmatch(device.model))
        children[name] = [(device.model, device.count) for device in listed if not MOS_MODEL.fullmatch(device.model)]
    return {name: total(name, own, children) for name in own}

"""Track grid and Metal2 pin access of a routed block of gorse cells, read from its DEF and our LEF."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction

from gorse import template
from gorse.kit_rules import rule
from gorse.lefdef import PLACED, ROW_ORIENTATIONS, Rect, Refusal, microns, read_def, read_lef


def exact(value):
    return Fraction(str(value))


# Template and Via1 landing
METAL1_PITCH = exact(template.METAL1_PITCH)
METAL1_OFFSET = exact(template.METAL1_OFFSET)
METAL2_PITCH = exact(template.METAL2_PITCH)
METAL2_OFFSET = exact(template.METAL2_OFFSET)
JUDGED_TRACKS = [("Metal1", "Y", METAL1_PITCH, METAL1_OFFSET), ("Metal2", "X", METAL2_PITCH, METAL2_OFFSET)]

VIA1 = exact(rule("V1.a"))
LANDING_SIDE = VIA1 + 2 * exact(rule("V1.c"))
LANDING_END = VIA1 + 2 * exact(rule("V1.c1"))


# Track grid

def judge_tracks(design):
    """Failures of the Metal1 and Metal2 TRACKS against the template by layer, and the Metal2 X tracks."""
    failures = {}
    metal2 = None
    for layer, axis, pitch, offset in JUDGED_TRACKS:
        found = failures[layer] = []
        lines = [tracks for tracks in design.tracks if tracks.axis == axis and layer in tracks.layers]
        if not lines:
            found.append(f"no TRACKS {axis} line for {layer}")
            continue
        if len({(tracks.start, tracks.count, tracks.step) for tracks in lines}) > 1:
            numbers = ", ".join(str(tracks.line) for tracks in lines)
            found.append(f"conflicting TRACKS {axis} lines for {layer} at lines {numbers}")
            continue

        tracks = lines[0]
        start = Fraction(tracks.start, design.units)
        step = Fraction(tracks.step, design.units)
        where = f"{layer} TRACKS {axis} at line {tracks.line}"
        if step != pitch:
            found.append(f"{where}: step {microns(step)}, the template has {microns(pitch)}")
        if (start - offset) % pitch:
            found.append(f"{where}: start {microns(start)} is not {microns(offset)} modulo {microns(pitch)}")
        if tracks.count < 1:
            found.append(f"{where}: no tracks")
        if layer == "Metal2":
            metal2 = tracks
    return failures, metal2


# Pin shapes

def place(rect, macro, component, units):
    """A LEF rectangle of the macro in die coordinates, for a component in a row orientation."""
    left, bottom = rect.left + macro.origin[0], rect.bottom + macro.origin[1]
    right, top = rect.right + macro.origin[0], rect.top + macro.origin[1]
    width, height = macro.width, macro.height
    flips = {
        "N": (left, bottom, right, top),
        "S": (width - right, height - top, width - left, height - bottom),
        "FN": (width - right, bottom, width - left, top),
        "FS": (left, height - top, right, height - bottom),
    }
    x, y = Fraction(component.x, units), Fraction(component.y, units)
    moved = flips[component.orientation]
    return Rect(moved[0] + x, moved[1] + y, moved[2] + x, moved[3] + y)


def covers(spans, low, high):
    reach = low
    for left, right in sorted(spans):
        if left > reach:
            break
        reach = max(reach, right)
    return reach >= high


def landing_centre(shape, low, high, length):
    """The lowest y where the strip from low to high in x is inside the shape over the given length, or None."""
    edges = sorted({rect.bottom for rect in shape} | {rect.top for rect in shape})
    run = None
    for bottom, top in zip(edges, edges[1:]):
        spans = [(rect.left, rect.right) for rect in shape if rect.bottom <= bottom and rect.top >= top]
        if not covers(spans, low, high):
            run = None
            continue
        run = bottom if run is None else run
        if top - run >= length:
            return run + length / 2
    return None


def access_point(shape, tracks, units):
    """The first point on a Metal2 track where a Via1 and its Metal1 landing sit inside the shape, or None."""
    if not shape:
        return None
    start, step = Fraction(tracks.start, units), Fraction(tracks.step, units)
    first = max(0, math.ceil((min(rect.left for rect in shape) - start) / step))
    last = min(tracks.count - 1, math.floor((max(rect.right for rect in shape) - start) / step))
    for index in range(first, last + 1):
        x = start + index * step
        for across, along in ((LANDING_SIDE, LANDING_END), (LANDING_END, LANDING_SIDE)):
            y = landing_centre(shape, x - across / 2, x + across / 2, along)
            if y is not None:
                return x, y
    return None


def signal_shapes(design, macros):
    """Placed Metal1 shape of every signal pin, keyed by component and pin name."""
    shapes = {}
    for component in design.components:
        macro = macros[component.macro]
        for pin in macro.pins.values():
            if not pin.supply:
                shapes[component, pin.name] = [place(rect, macro, component, design.units) for rect in pin.rects]
    return shapes


# Whole check

@dataclass
class Verdict:
    summary: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def check(def_path, lef_path):
    verdict = Verdict()
    macros = read_lef(lef_path)
    design = read_def(def_path)
    verdict.summary.append(f"design {design.name}, components {len(design.components)}, "
                           f"{design.units} DBU per micron")

    unknown = sorted({component.macro for component in design.components if component.macro not in macros})
    if unknown:
        raise Refusal(f"{def_path}: macros not in {lef_path}: {' '.join(unknown)}")
    for component in design.components:
        where = f"{def_path}:{component.line}: component {component.name}"
        if component.status not in PLACED:
            raise Refusal(f"{where} is not placed")
        # Rotated placements are refused, since no gorse macro carries SYMMETRY R90.
        if component.orientation not in ROW_ORIENTATIONS:
            raise Refusal(f"{where} is placed {component.orientation}, and a gorse cell lies only N, S, FN or FS")

    failures, metal2 = judge_tracks(design)
    for layer, axis, pitch, offset in JUDGED_TRACKS:
        verdict.failures += failures[layer]
        state = "off the template" if failures[layer] else "on the template"
        verdict.summary.append(f"{layer} {axis} tracks, pitch {microns(pitch)} from {microns(offset)}: {state}")
    if metal2 is None:
        verdict.failures.append("pin access not judged without one Metal2 X track grid")
        return verdict

    shapes = signal_shapes(design, macros)
    reached = 0
    for (component, pin), shape in shapes.items():
        if access_point(shape, metal2, design.units) is not None:
            reached += 1
            continue
        drawn = ", ".join(f"({rect})" for rect in shape) or "no Metal1"
        verdict.failures.append(f"{component.name} {component.macro} {component.orientation} pin {pin}: "
                                f"no Metal2 track reaches a Via1 landing on {drawn}")
    verdict.summary.append(f"signal pins: {reached} of {len(shapes)} reach a Metal2 track with a Via1 landing")
    return verdict


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gorse.block.tracks",
                                     description="Judge the tracks and pin access of a routed gorse block.")
    parser.add_argument("def_path", metavar="ROUTED.def")
    parser.add_argument("lef_path", metavar="LEF")
    arguments = parser.parse_args(argv)

    try:
        verdict = check(arguments.def_path, arguments.lef_path)
    except Refusal as refusal:
        print(f"FAIL {refusal}")
        return 1

    for line in verdict.summary:
        print(line)
    for failure in verdict.failures:
        print(f"FAIL {failure}")
    count = len(verdict.failures)
    print("PASS" if verdict.passed else f"FAIL with {count} failure{'s' if count > 1 else ''}")
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())

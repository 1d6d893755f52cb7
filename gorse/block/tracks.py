"""Track grid and Metal2 pin access of a routed block of gorse cells, read from its DEF and our LEF."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from typing import NamedTuple

from gorse import template
from gorse.kit_rules import rule
from gorse.lefdef import PLACED, ROW_ORIENTATIONS, Rect, Refusal, microns, read_def, read_lef


def exact(value):
    return Fraction(str(value))


class Landing(NamedTuple):
    layer: str
    via: str
    side: Fraction
    end: Fraction


# Template tracks
METAL1_PITCH = exact(template.METAL1_PITCH)
METAL1_OFFSET = exact(template.METAL1_OFFSET)
METAL2_PITCH = exact(template.METAL2_PITCH)
METAL2_OFFSET = exact(template.METAL2_OFFSET)
JUDGED_TRACKS = [("Metal1", "Y", METAL1_PITCH, METAL1_OFFSET), ("Metal2", "X", METAL2_PITCH, METAL2_OFFSET)]

# Via landings, in trial order
VIA1 = exact(rule("V1.a"))
VIA2 = exact(rule("V2.a"))
VIA1_LANDING = Landing("Metal1", "Via1", VIA1 + 2 * exact(rule("V1.c")), VIA1 + 2 * exact(rule("V1.c1")))
VIA2_LANDING = Landing("Metal2", "Via2", VIA2 + 2 * exact(rule("V2.c")), VIA2 + 2 * exact(rule("V2.c1")))
LANDINGS = (VIA1_LANDING, VIA2_LANDING)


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


def landing_point(shape, positions, landing):
    """The first point on a track at one of the x positions where the landing, either way round, fits in the shape."""
    for x in positions:
        for across, along in ((landing.side, landing.end), (landing.end, landing.side)):
            y = landing_centre(shape, x - across / 2, x + across / 2, along)
            if y is not None:
                return x, y
    return None


def pin_access(shapes, positions):
    """The landing and point where a Metal2 track at one of the x positions reaches a pin's shapes by layer, or None."""
    for landing in LANDINGS:
        point = landing_point(shapes.get(landing.layer, []), positions, landing)
        if point is not None:
            return landing, point
    return None


def crossing(tracks, units, shapes):
    """X positions of the DEF tracks from the leftmost to the rightmost edge of the shapes."""
    rects = [rect for shape in shapes.values() for rect in shape]
    if not rects:
        return []
    start, step = Fraction(tracks.start, units), Fraction(tracks.step, units)
    first = max(0, math.ceil((min(rect.left for rect in rects) - start) / step))
    last = min(tracks.count - 1, math.floor((max(rect.right for rect in rects) - start) / step))
    return [start + index * step for index in range(first, last + 1)]


def signal_shapes(design, macros):
    """Placed Metal1 and Metal2 shapes of every signal pin by layer, keyed by component and pin name."""
    shapes = {}
    for component in design.components:
        macro = macros[component.macro]
        for pin in macro.pins.values():
            if pin.supply:
                continue
            shapes[component, pin.name] = {
                landing.layer: [place(rect, macro, component, design.units) for rect in pin.shapes[landing.layer]]
                for landing in LANDINGS if landing.layer in pin.shapes}
    return shapes


def unreached(component, pin, shapes):
    drawn = [f"a {landing.via} landing on {landing.layer} " + ", ".join(f"({rect})" for rect in shapes[landing.layer])
             for landing in LANDINGS if landing.layer in shapes]
    reason = f"no Metal2 track reaches {' or '.join(drawn)}" if drawn else "no Metal1 or Metal2 shape"
    return f"{component.name} {component.macro} {component.orientation} pin {pin}: {reason}"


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

    pins = signal_shapes(design, macros)
    reached = {landing: 0 for landing in LANDINGS}
    for (component, pin), shapes in pins.items():
        access = pin_access(shapes, crossing(metal2, design.units, shapes))
        if access is None:
            verdict.failures.append(unreached(component, pin, shapes))
        else:
            reached[access[0]] += 1
    ways = " and ".join(f"{count} by a {landing.via} landing on {landing.layer}" for landing, count in reached.items())
    verdict.summary.append(f"signal pins: {sum(reached.values())} of {len(pins)} reach a Metal2 track, {ways}")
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

"""The deck's printed figures and its KLayout report database."""

import klayout.db as db
import klayout.rdb as rdb

from gorse.hardening.layout import RESOLUTION
from gorse.hardening.rules import HARDENING_RULES

GENERATOR = "python -m gorse.hardening"
SUBCATEGORIES = (("HR2", "farthest", "where the tie distance was measured"),
                 ("HR2", "stranded", "tie contacts whose Metal1 does not reach their rail"),
                 ("HR3", "closest", "where the copy spacing was measured"))


def plural(count, word):
    return f"{count} {word}{'s' * (count != 1)}"


def notes(result):
    """What was found in a layout, for the line that names it."""
    found = [f"{plural(result.transistors, 'transistor')} in {plural(result.parts, 'part')}",
             f"{result.contacts} contacted tie contacts"]
    if result.copies:
        voters = f" and {plural(result.voters, 'voter')}" if result.voters else ""
        found.append(f"{result.copies} redundant copies{voters} in {plural(result.scopes, 'cell')}")
    if result.design_file is not None:
        count = len(result.branches)
        if count:
            indices = ", ".join(map(str, sorted(set(result.branches))))
            found.append(f"{plural(count, 'instance')} named in {result.design_file} on branches {indices}")
        else:
            found.append(f"no instance named in {result.design_file} on a branch")
    if not result.stranded.is_empty():
        found.append(f"{result.stranded.count()} tie contacts that reach no rail")
    if result.compared is not None:
        found.append("transistor count " + ("matches the netlist" if result.compared else "not in the netlist"))
    return found


def heading(result):
    return f"{result.path}: top cell {result.top}, {', '.join(notes(result))}"


def figures(result):
    """Lines of the figures, as far as the deck got."""
    lines = [f"unguarded_devices = {len(result.unguarded)}", f"tie_distance_um = {result.distance:.4f}"]
    if result.undecided:
        return lines
    if result.closest is None:
        lines.append("copy spacing not measured, no sensitive diffusions of two copies or branches to compare")
    else:
        lines.append(f"copy_spacing_um = {result.closest[0] * RESOLUTION:.4f}")
    lines.append(f"shared_wells = {len(result.shared)}")
    return lines


class Report:
    """A report database with a cell for each layout and a category for each rule."""

    def __init__(self, paths):
        self.database = rdb.ReportDatabase("hardening")
        self.database.generator = GENERATOR
        self.database.original_file = " ".join(str(path) for path in paths)
        self.database.description = "Hardening rules HR1 to HR4"
        if len(paths) == 1:
            self.database.top_cell_name = paths[0].stem
        self.categories = {}
        for name, rule in HARDENING_RULES.items():
            category = self.database.create_category(name)
            category.description = f"{name}: {rule.statement} (limit {rule.value:g} {rule.unit})"
            self.categories[name] = category
        for parent, name, text in SUBCATEGORIES:
            category = self.database.create_category(self.categories[parent], name)
            category.description = text
            self.categories[name] = category
        self.to_microns = db.CplxTrans(RESOLUTION)

    def item(self, cell, category, marker, text):
        item = self.database.create_item(cell.rdb_id(), self.categories[category].rdb_id())
        if isinstance(marker, db.Region):
            for polygon in marker.each():
                item.add_value(self.to_microns * polygon)
        else:
            item.add_value(self.to_microns * marker)
        item.add_value(text)

    def add(self, result):
        cell = self.database.create_cell(result.top, result.path.name)
        for gate, reason in result.unguarded:
            self.item(cell, "HR1", gate, reason)
        for name, shapes in (("HR2", result.beyond), ("farthest", result.farthest), ("stranded", result.stranded)):
            self.database.create_items(cell.rdb_id(), self.categories[name].rdb_id(), self.to_microns, shapes)
        for category, entries in (("HR3", result.near), ("closest", [result.closest] if result.closest else [])):
            for distance, first, second, marker in entries:
                self.item(cell, category, marker, f"{first.part.name} and {second.part.name}, "
                                                  f"{distance * RESOLUTION:.4f} um apart")
        for well, holders in result.shared:
            self.item(cell, "HR4", well, f"one NWell holds PMOS of {', '.join(holders)}")

    def save(self, path):
        self.database.save(str(path))

import klayout.db as db

from gorse import template
from gorse.pcells.draw import add_nm, centred_row, nm, on_grid
from gorse.kit_rules import rule

SIDES = ("bottom", "top", "left", "right")


def parse_sides(text):
    sides = [side for side in text.replace(",", " ").split() if side]
    unknown = set(sides) - set(SIDES)
    if unknown:
        raise ValueError(f"ring: unknown side {sorted(unknown)[0]!r}; use {', '.join(SIDES)}")
    return sides


def least_hole(kind):
    """Least hole that keeps the Activ apart, and for ptap1 also the pSD on either side."""
    least = rule("Act.b")
    if kind == "ptap1":
        least = max(least, rule("pSD.b") + 2 * rule("pSD.c1"))
    return least


def draw_ring(cell, kind, inner_width, inner_height, pitch=template.TIE_CONTACT_PITCH, contacted="bottom"):
    """Closed tie ring around the hole from (0, 0) to (inner_width, inner_height)."""
    if kind not in ("ptap1", "ntap1"):
        raise ValueError(f"ring: type {kind!r} is neither ptap1 nor ntap1")
    for label, value in (("inner width", inner_width), ("inner height", inner_height)):
        if value < least_hole(kind) - 1e-9:
            raise ValueError(f"ring: {label} {value:g} um is below {least_hole(kind):g} um (Act.b, pSD.b)")
        if not on_grid(value):
            raise ValueError(f"ring: {label} {value:g} um is off the 5 nm grid")
    if inner_width * inner_height < rule("Act.e") - 1e-9:
        raise ValueError(f"ring: the hole of {inner_width * inner_height:g} um2 is below Act.e ({rule('Act.e'):g} um2)")
    if pitch < rule("Cnt.a") + rule("Cnt.b") - 1e-9:
        raise ValueError(f"ring: contact pitch {pitch:g} um is below Cnt.a + Cnt.b")
    sides = parse_sides(contacted)

    bar, width, height = nm(template.TIE_WIDTH), nm(inner_width), nm(inner_height)
    runs = {
        "bottom": db.Box(-bar, -bar, width + bar, 0),
        "top": db.Box(-bar, height, width + bar, height + bar),
        "left": db.Box(-bar, 0, 0, height),
        "right": db.Box(width, 0, width + bar, height),
    }
    for run in runs.values():
        add_nm(cell, "Activ", run)

    # Contacts on the contacted runs
    cont, cap = nm(rule("Cnt.a")), nm(rule("M1.c1"))
    for side in sides:
        run = runs[side]
        if side in ("bottom", "top"):
            across = run.bottom + (bar - cont) // 2
            lows = centred_row(0, inner_width, rule("Cnt.a"), pitch)
            cuts = [db.Box(low, across, low + cont, across + cont) for low in lows]
            metal = db.Box(lows[0] - cap, run.bottom, lows[-1] + cont + cap, run.top)
        else:
            across = run.left + (bar - cont) // 2
            lows = centred_row(0, inner_height, rule("Cnt.a"), pitch)
            cuts = [db.Box(across, low, across + cont, low + cont) for low in lows]
            metal = db.Box(run.left, lows[0] - cap, run.right, lows[-1] + cont + cap)
        for cut in cuts:
            add_nm(cell, "Cont", cut)
        add_nm(cell, "Metal1", metal)

    # Select for ptap1
    if kind == "ptap1":
        grow = nm(rule("pSD.c1"))
        outer = db.Region(db.Box(-bar - grow, -bar - grow, width + bar + grow, height + bar + grow))
        hole = db.Region(db.Box(grow, grow, width - grow, height - grow))
        for polygon in (outer - hole).each():
            add_nm(cell, "pSD", polygon)


class Ring(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Type", default="ptap1", choices=[["ptap1", "ptap1"], ["ntap1", "ntap1"]])
        self.param("inner_width", self.TypeDouble, "Inner width (um)", default=2.10)
        self.param("inner_height", self.TypeDouble, "Inner height (um)", default=1.77)
        self.param("pitch", self.TypeDouble, "Contact pitch (um)", default=template.TIE_CONTACT_PITCH)
        self.param("contacted", self.TypeString, "Contacted runs", default="bottom")

    def display_text_impl(self):
        return f"ring {self.type} {self.inner_width:g}x{self.inner_height:g}"

    def produce_impl(self):
        draw_ring(self.cell, self.type, self.inner_width, self.inner_height, self.pitch, self.contacted)

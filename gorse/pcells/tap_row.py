import klayout.db as db

from gorse import template
from gorse.pcells.draw import add_nm, centred_row, nm, on_grid
from gorse.kit_rules import rule


def draw_tap_row(cell, kind, length, width=template.TIE_WIDTH, pitch=template.TIE_CONTACT_PITCH, contacted=True):
    """Tie bar from (0, 0) to (length, width). Contacts keep half a tie width from each end, as on a ring run."""
    if kind not in ("ptap1", "ntap1"):
        raise ValueError(f"tap_row: type {kind!r} is neither ptap1 nor ntap1")
    least = rule("Cnt.a") + 2 * rule("Cnt.c") if contacted else rule("Act.a")
    for label, value in (("length", length), ("width", width)):
        if value < least - 1e-9:
            raise ValueError(f"tap_row: {label} {value:g} um is below {least:g} um")
        if not on_grid(value):
            raise ValueError(f"tap_row: {label} {value:g} um is off the 5 nm grid")

    add_nm(cell, "Activ", db.Box(0, 0, nm(length), nm(width)))

    if contacted:
        margin = template.TIE_WIDTH / 2
        cont, cap = nm(rule("Cnt.a")), nm(rule("M1.c1"))
        lows = centred_row(margin, length - margin, rule("Cnt.a"), pitch)
        if not lows:
            raise ValueError(f"tap_row: no contact fits in a length of {length:g} um")
        across = (nm(width) - cont) // 2
        for low in lows:
            add_nm(cell, "Cont", db.Box(low, across, low + cont, across + cont))
        add_nm(cell, "Metal1", db.Box(lows[0] - cap, across - nm(rule("M1.c")), lows[-1] + cont + cap, across + cont + nm(rule("M1.c"))))

    if kind == "ptap1":
        grow = nm(rule("pSD.c1"))
        add_nm(cell, "pSD", db.Box(-grow, -grow, nm(length) + grow, nm(width) + grow))


class TapRow(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Type", default="ptap1", choices=[["ptap1", "ptap1"], ["ntap1", "ntap1"]])
        self.param("length", self.TypeDouble, "Length (um)", default=0.78)
        self.param("width", self.TypeDouble, "Width (um)", default=template.TIE_WIDTH)
        self.param("pitch", self.TypeDouble, "Contact pitch (um)", default=template.TIE_CONTACT_PITCH)
        self.param("contacted", self.TypeBoolean, "Contacted", default=True)

    def display_text_impl(self):
        return f"tap_row {self.type} {self.length:g}"

    def produce_impl(self):
        draw_tap_row(self.cell, self.type, self.length, self.width, self.pitch, self.contacted)

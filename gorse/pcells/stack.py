import klayout.db as db

from gorse.pcells.draw import add_nm, centred_row, nm, on_grid
from gorse.kit_rules import rule


def diffusion_widths(gates, contacted):
    """Width of each diffusion, left to right, in micrometres."""
    widths = []
    for index, has_contact in enumerate(contacted):
        end = index in (0, gates)
        if has_contact:
            widths.append(rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f") if end else 2 * rule("Cnt.f") + rule("Cnt.a"))
        else:
            widths.append(rule("Act.c") if end else rule("Gat.b1"))
    return widths


def contact_rows(width):
    """Low edges (nm) of the contacts across a diffusion of a finger this wide."""
    return centred_row(rule("Cnt.c"), width - rule("Cnt.c"), rule("Cnt.a"), rule("Cnt.a") + rule("Cnt.b"))


def strap_span(width):
    """Bottom and top of the Metal1 strap over a diffusion's contacts, in um from the bottom of the finger."""
    rows, cap = contact_rows(width), nm(rule("M1.c1"))
    if not rows:
        raise ValueError(f"stack: W {width:g} um holds no diffusion contact")
    return (rows[0] - cap) / 1000, (rows[-1] + nm(rule("Cnt.a")) + cap) / 1000


def parse_contacted(pattern, gates):
    if pattern in ("", "all"):
        return [True] * (gates + 1)
    if len(pattern) != gates + 1 or set(pattern) - {"0", "1"}:
        raise ValueError(f"stack: contacted pattern {pattern!r} needs one 0 or 1 for each of the {gates + 1} diffusions")
    return [char == "1" for char in pattern]


def check(kind, gates, width, length, contacted):
    if kind not in ("n", "p"):
        raise ValueError(f"stack: type {kind!r} is neither n nor p")
    if gates < 1:
        raise ValueError(f"stack: gate count {gates} is below 1")
    least = rule("Gat.a3") if kind == "n" else rule("Gat.a4")
    name = "Gat.a3" if kind == "n" else "Gat.a4"
    if length < least - 1e-9:
        raise ValueError(f"stack: L {length:g} um is below {name} ({least:g} um) for a 3.3 V {kind}FET")
    narrowest = rule("Cnt.a") + 2 * rule("Cnt.c") if any(contacted) else rule("Act.a")
    if width < narrowest - 1e-9:
        raise ValueError(f"stack: W {width:g} um is below {narrowest:g} um, the least that holds a contact (Cnt.a, Cnt.c)")
    for label, value in (("W", width), ("L", length)):
        if not on_grid(value):
            raise ValueError(f"stack: {label} {value:g} um is off the 5 nm grid")


def draw_stack(cell, kind, gates, width, length, contacted="all", gate_side="top"):
    """Activ strip from (0, 0) to (length of the stack, width), gates vertical, pads above or below."""
    contacted = parse_contacted(contacted, gates)
    check(kind, gates, width, length, contacted)
    if gate_side not in ("top", "bottom"):
        raise ValueError(f"stack: gate side {gate_side!r} is neither top nor bottom")

    widths = diffusion_widths(gates, contacted)
    w, l = nm(width), nm(length)

    # Gate and diffusion positions
    x, diffusions, gate_lefts = 0, [], []
    for index, diffusion in enumerate(widths):
        diffusions.append((x, x + nm(diffusion)))
        x += nm(diffusion)
        if index < gates:
            gate_lefts.append(x)
            x += l
    length_nm = x
    add_nm(cell, "Activ", db.Box(0, 0, length_nm, w))

    # Gates with their contact pads
    cont, endcap = nm(rule("Cnt.a")), nm(rule("Gat.c"))
    pad_width = max(l, cont + 2 * nm(rule("Cnt.d")))
    if gate_side == "top":
        contact_low = w + nm(rule("Cnt.e"))
        poly = (-endcap, contact_low + cont + nm(rule("Cnt.d")))
    else:
        contact_low = -nm(rule("Cnt.e")) - cont
        poly = (contact_low - nm(rule("Cnt.d")), w + endcap)
    for left in gate_lefts:
        centre = left + l // 2
        add_nm(cell, "GatPoly", db.Box(left, poly[0], left + l, poly[1]))
        if pad_width > l:
            pad_low = contact_low - nm(rule("Cnt.d"))
            add_nm(cell, "GatPoly", db.Box(centre - pad_width // 2, pad_low, centre + pad_width // 2, pad_low + cont + 2 * nm(rule("Cnt.d"))))
        add_nm(cell, "Cont", db.Box(centre - cont // 2, contact_low, centre + cont // 2, contact_low + cont))
        cap = nm(rule("M1.c1"))
        add_nm(cell, "Metal1", db.Box(centre - cont // 2, contact_low - cap, centre + cont // 2, contact_low + cont + cap))

    # Diffusion contacts and straps
    enclosure, cap = nm(rule("Cnt.c")), nm(rule("M1.c1"))
    rows = contact_rows(width)
    for index, (low, high) in enumerate(diffusions):
        if not contacted[index]:
            continue
        if index == 0:
            left = low + enclosure
        elif index == gates:
            left = high - enclosure - cont
        else:
            left = low + nm(rule("Cnt.f"))
        for bottom in rows:
            add_nm(cell, "Cont", db.Box(left, bottom, left + cont, bottom + cont))
        add_nm(cell, "Metal1", db.Box(left, rows[0] - cap, left + cont, rows[-1] + cont + cap))

    # Select for p
    if kind == "p":
        side = nm(rule("pSD.c"))
        gate_margin = nm(rule("pSD.i1"))
        left = min(-side, gate_lefts[0] - gate_margin)
        right = max(length_nm + side, gate_lefts[-1] + l + gate_margin)
        add_nm(cell, "pSD", db.Box(left, -gate_margin, right, w + gate_margin))
    return {"length": length_nm / 1000, "gates": [(left + l / 2) / 1000 for left in gate_lefts],
            "diffusions": [((low + high) / 2) / 1000 for low, high in diffusions]}


class Stack(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Type (n or p)", default="n", choices=[["n", "n"], ["p", "p"]])
        self.param("gates", self.TypeInt, "Gate count", default=1)
        self.param("w", self.TypeDouble, "W (um)", default=0.90)
        self.param("l", self.TypeDouble, "L (um)", default=0.45)
        self.param("contacted", self.TypeString, "Contacted diffusions (all, or 0/1 each)", default="all")
        self.param("gate_side", self.TypeString, "Gate contact side", default="top",
                   choices=[["top", "top"], ["bottom", "bottom"]])

    def display_text_impl(self):
        return f"stack {self.type} x{self.gates} W={self.w:g} L={self.l:g}"

    def produce_impl(self):
        draw_stack(self.cell, self.type, self.gates, self.w, self.l, self.contacted, self.gate_side)

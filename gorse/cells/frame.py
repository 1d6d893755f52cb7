"""The parts every gorse row cell shares: outline, rails, wells, thick oxide, rings and pins."""

import klayout.db as db

from gorse import template as t
from gorse.layers import layer
from gorse.pcells import LIBRARY, library, validate
from gorse.pcells.draw import box, nm
from gorse.pcells.stack import strap_span
from gorse.kit_rules import rule
from gorse.template import Band


def diffusion_strap(kind, width):
    """Metal1 over the contacts of one diffusion of a finger this wide, drawn from the foot of its band."""
    foot = {"n": t.N_ACTIV.low, "p": t.P_ACTIV.low}[kind]
    low, high = strap_span(width)
    return Band(round(foot + low, 3), round(foot + high, 3))


# Metal1 sizes
HALF_STRAP = rule("M1.a") / 2
GATE_COLUMN = Band(round(t.N_GATE_CONTACT.low - rule("M1.c1"), 3),
                   round(t.P_GATE_CONTACT.high + rule("M1.c1"), 3))
N_DIFFUSION_STRAP = diffusion_strap("n", t.WIDEST_N)
P_DIFFUSION_STRAP = diffusion_strap("p", t.WIDEST_P)

# Via1 centre to the end of its Metal1 landing
VIA1_REACH = rule("V1.a") / 2 + rule("V1.c1")

# The VDD strap and rail together are wider than M1.e.width, so signal Metal1 keeps M1.e below the strap.
SIGNAL_TOP = round(t.VDD_TIE.low - rule("M1.e"), 3)


class CellDrawing:
    def __init__(self, name, sites):
        library()
        self.name = name
        self.width = round(sites * t.SITE_WIDTH, 3)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def add(self, name, left, bottom, right, top):
        self.top.shapes(layer(self.layout, name)).insert(box(left, bottom, right, top))

    def place(self, pcell, x, y, **parameters):
        variant = self.layout.create_cell(pcell, LIBRARY, validate(pcell, parameters))
        self.top.insert(db.CellInstArray(variant.cell_index(), db.Trans(nm(x), nm(y))))
        return variant

    def pin(self, net, left, bottom, right, top, label_at=None):
        self.add("Metal1.pin", left, bottom, right, top)
        x, y = label_at or ((left + right) / 2, (bottom + top) / 2)
        self.top.shapes(layer(self.layout, "Metal1.text")).insert(db.Text(net, db.Trans(nm(x), nm(y))))

    # Template parts

    def outline(self):
        self.add("prBoundary", 0, 0, self.width, t.ROW_HEIGHT)
        self.add("RadHard", 0, 0, self.width, t.ROW_HEIGHT)

    def rails(self):
        for net in ("VSS", "VDD"):
            band = t.rail(net)
            self.add("Metal1", 0, band.low, self.width, band.high)
            self.pin(net, 0, band.low, self.width, band.high)
        self.add("Metal1", 0, t.VDD_TIE.low, self.width, t.rail("VDD").low)

    def wells(self):
        self.add("NWell", t.NWELL_SIDE, t.NWELL.low, self.width - t.NWELL_SIDE, t.NWELL.high)
        self.add("ThickGateOx", t.THICK_OXIDE_SIDE, t.THICK_OXIDE.low, self.width - t.THICK_OXIDE_SIDE, t.THICK_OXIDE.high)

    def p_select(self):
        self.add("pSD", t.P_SELECT_SIDE, t.P_SELECT.low, self.width - t.P_SELECT_SIDE, t.P_SELECT.high)

    def rings(self):
        inner = round(self.width - t.TIE_WIDTH, 3)
        half = t.TIE_WIDTH / 2
        self.place("ring", half, t.VSS_TIE.high, type="ptap1", inner_width=inner,
                   inner_height=round(t.P_TIE_BAR.low - t.VSS_TIE.high, 3), contacted="bottom")
        self.place("ring", half, t.N_TIE_BAR.high, type="ntap1", inner_width=inner,
                   inner_height=round(t.VDD_TIE.low - t.N_TIE_BAR.high, 3), contacted="top")

    def frame(self, with_rings=True, with_p_select=True):
        self.outline()
        self.wells()
        if with_rings:
            self.rings()
        if with_p_select:
            self.p_select()
        self.rails()

    # Wiring

    def join(self, lower, upper, jog=None, width=rule("M1.a")):
        """Metal1 from the N gate contact at x = lower across the middle bars to the P gate contact at x = upper.

        Without a jog the column is straight and covers both contacts. With one, it steps across at y = jog.
        Returns the bounding box.
        """
        half = width / 2
        left, right = round(min(lower, upper) - half, 3), round(max(lower, upper) + half, 3)
        if jog is None:
            self.add("Metal1", left, GATE_COLUMN.low, right, GATE_COLUMN.high)
            return left, GATE_COLUMN.low, right, GATE_COLUMN.high
        if jog - half < GATE_COLUMN.low - 1e-9 or jog + half > GATE_COLUMN.high + 1e-9:
            raise ValueError(f"{self.name}: gate join jog at y = {jog:g} leaves the column "
                             f"from {GATE_COLUMN.low:g} to {GATE_COLUMN.high:g}")
        self.add("Metal1", lower - half, GATE_COLUMN.low, lower + half, jog + half)
        self.add("Metal1", left, jog - half, right, jog + half)
        self.add("Metal1", upper - half, jog - half, upper + half, GATE_COLUMN.high)
        return left, GATE_COLUMN.low, right, GATE_COLUMN.high

    def via1(self, x, y):
        """A Via1 centred at (x, y) with Metal1 and Metal2 landings at their least enclosure."""
        half = rule("V1.a") / 2
        self.add("Via1", x - half, y - half, x + half, y + half)
        side = rule("V1.c")
        self.add("Metal1", x - half - side, y - VIA1_REACH, x + half + side, y + VIA1_REACH)
        side, cap = rule("M2.c"), rule("M2.c1")
        self.add("Metal2", x - half - side, y - half - cap, x + half + side, y + half + cap)

    def metal2_run(self, y, left, right):
        """Via1 at x = left and x = right on the line y, joined on Metal2."""
        self.via1(left, y)
        self.via1(right, y)
        along, across = rule("V1.a") / 2 + rule("M2.c1"), rule("V1.a") / 2 + rule("M2.c")
        self.add("Metal2", left - along, y - across, right + along, y + across)

    # Output

    def write(self, path):
        """Write the GDS with every PCell variant made static and named after this cell."""
        counts = {}
        for index in sorted(self.top.each_child_cell()):
            child = self.layout.cell(index)
            if not child.is_proxy():
                continue
            base = child.pcell_declaration().name()
            counts[base] = counts.get(base, 0) + 1
            static = self.layout.convert_cell_to_static(index)
            self.layout.cell(static).name = f"{self.name}_{base}{counts[base]}"
            for instance in list(self.top.each_inst()):
                if instance.cell_index == index:
                    instance.cell_index = static
        self.layout.cleanup()
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        self.layout.write(str(path), options)

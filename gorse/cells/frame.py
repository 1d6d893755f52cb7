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

# Via1 centre to landing end
VIA1_REACH = rule("V1.a") / 2 + rule("V1.c1")

# Top of signal Metal1 (M1.e)
SIGNAL_TOP = round(t.VDD_TIE.low - rule("M1.e"), 3)

# Least gap between NWell spans
WELL_GAP = round(-2 * t.NWELL_SIDE + rule("NW.b"), 3)

# Clearance from rail via pads
RAIL_PAD = round(rule("V1.a") + 2 * rule("M2.c1"), 3)
METAL2_RAIL_CLEARANCE = round(RAIL_PAD / 2 + rule("M2.b"), 3)


class CellDrawing:
    def __init__(self, name, sites, labelled=True):
        library()
        self.name = name
        self.width = round(sites * t.SITE_WIDTH, 3)
        self.labelled = labelled
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.parts = {}

    def add(self, name, left, bottom, right, top):
        self.top.shapes(layer(self.layout, name)).insert(box(left, bottom, right, top))

    def place(self, pcell, x, y, **parameters):
        variant = self.layout.create_cell(pcell, LIBRARY, validate(pcell, parameters))
        self.top.insert(db.CellInstArray(variant.cell_index(), db.Trans(nm(x), nm(y))))
        return variant

    def pin(self, net, left, bottom, right, top, label_at=None, metal="Metal1"):
        """Pin shape and label, which a part drawn for another cell leaves out."""
        if not self.labelled:
            return
        self.add(f"{metal}.pin", left, bottom, right, top)
        x, y = label_at or ((left + right) / 2, (bottom + top) / 2)
        self.top.shapes(layer(self.layout, f"{metal}.text")).insert(db.Text(net, db.Trans(nm(x), nm(y))))

    def place_part(self, part, x):
        """Place a frozen drawing of another cell as a subcell with its origin at x on the row."""
        if part.name not in self.parts:
            cell = self.layout.create_cell(part.name)
            cell.copy_tree(part.top)
            self.parts[part.name] = cell
        self.top.insert(db.CellInstArray(self.parts[part.name].cell_index(), db.Trans(nm(x), 0)))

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

    def well_spans(self, spans):
        """Check the NWell spans of a cell, left to right, and return them.

        A span that ends inside the cell leaves room for its neighbour's NWell, which reaches as far past
        its own edge as ours does, so that the two wells stay apart.
        """
        spans = [(round(left, 3), round(right, 3)) for left, right in spans]
        edges = [0.0] + [x for span in spans for x in span] + [self.width]
        for index, (left, right) in enumerate(zip(edges, edges[1:])):
            size = round(right - left, 3)
            if index % 2:
                if size < t.SITE_WIDTH:
                    raise ValueError(f"{self.name}: NWell span from {left:g} to {right:g} is under one site")
            elif 0 < index < len(edges) - 2:
                if size < WELL_GAP:
                    raise ValueError(f"{self.name}: gap of {size:g} between NWell spans at {left:g} is under {WELL_GAP:g}")
            elif size != 0 and size < WELL_GAP:
                raise ValueError(f"{self.name}: gap of {size:g} at the cell edge by {left:g} is neither 0 nor {WELL_GAP:g} or more")
        return spans

    def wells(self, spans):
        for left, right in spans:
            self.add("NWell", left + t.NWELL_SIDE, t.NWELL.low, right - t.NWELL_SIDE, t.NWELL.high)
        self.add("ThickGateOx", t.THICK_OXIDE_SIDE, t.THICK_OXIDE.low, self.width - t.THICK_OXIDE_SIDE, t.THICK_OXIDE.high)

    def p_select(self, spans):
        for left, right in spans:
            self.add("pSD", left + t.P_SELECT_SIDE, t.P_SELECT.low, right - t.P_SELECT_SIDE, t.P_SELECT.high)

    def rings(self, spans):
        """A ptap1 ring from each span edge to the next, so that the VSS tie row runs on, and an ntap1 ring in each span."""
        half = t.TIE_WIDTH / 2
        edges = sorted({0.0, self.width, *(x for span in spans for x in span)})
        for left, right in zip(edges, edges[1:]):
            self.place("ring", left + half, t.VSS_TIE.high, type="ptap1", inner_width=round(right - left - t.TIE_WIDTH, 3),
                       inner_height=round(t.P_TIE_BAR.low - t.VSS_TIE.high, 3), contacted="bottom")
        for left, right in spans:
            self.place("ring", left + half, t.N_TIE_BAR.high, type="ntap1", inner_width=round(right - left - t.TIE_WIDTH, 3),
                       inner_height=round(t.VDD_TIE.low - t.N_TIE_BAR.high, 3), contacted="top")

    def frame(self, with_rings=True, with_p_select=True, wells=None):
        """Outline, rails, thick oxide, and an NWell with its rings in each span (the whole cell by default,
        none for an empty list)."""
        spans = self.well_spans([(0.0, self.width)] if wells is None else wells)
        self.outline()
        self.wells(spans)
        if with_rings:
            self.rings(spans)
        if with_p_select:
            self.p_select(spans)
        self.rails()

    # Wiring helpers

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

    # GDS output

    def freeze(self):
        """Make every PCell variant of the top cell static, named after this cell."""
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
        return self

    def write(self, path):
        self.freeze()
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        self.layout.write(str(path), options)

"""The parts every gorse row cell shares: outline, rails, wells, thick oxide, rings and pins."""

import klayout.db as db

from gorse import template as t
from gorse.layers import layer
from gorse.pcells import LIBRARY, library, validate
from gorse.pcells.draw import box, nm
from gorse.kit_rules import rule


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

    def via1(self, x, y):
        """A Via1 centred at (x, y) with Metal1 and Metal2 landings at their least enclosure."""
        half = rule("V1.a") / 2
        self.add("Via1", x - half, y - half, x + half, y + half)
        side, cap = rule("V1.c"), rule("V1.c1")
        self.add("Metal1", x - half - side, y - half - cap, x + half + side, y + half + cap)
        side, cap = rule("M2.c"), rule("M2.c1")
        self.add("Metal2", x - half - side, y - half - cap, x + half + side, y + half + cap)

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

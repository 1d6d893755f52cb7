"""Solid tie blocks for one-site cells, where the side bars of two neighbours would stand 0.18 apart (Act.b)."""

from gorse import template as t
from gorse.cells.frame import HALF_STRAP
from gorse.kit_rules import rule


def solid_ties(cell, middle_contacts):
    left, length = t.SIDE_BAR.low, round(cell.width + t.TIE_WIDTH, 3)
    p_height = round(t.P_TIE_BAR.high - t.VSS_TIE.low, 3)
    n_height = round(t.VDD_TIE.high - t.N_TIE_BAR.low, 3)

    # Solid tie blocks
    cell.place("tap_row", left, t.VSS_TIE.low, type="ptap1", length=length, width=p_height, contacted=False)
    cell.place("tap_row", left, t.N_TIE_BAR.low, type="ntap1", length=length, width=n_height, contacted=False)

    # Contacted rows at both supplies
    cell.place("tap_row", left, t.VSS_TIE.low, type="ptap1", length=length)
    cell.place("tap_row", left, t.VDD_TIE.low, type="ntap1", length=length)
    if not middle_contacts:
        return

    # Middle bars strapped to rails
    cell.place("tap_row", left, t.P_TIE_BAR.low, type="ptap1", length=length)
    cell.place("tap_row", left, t.N_TIE_BAR.low, type="ntap1", length=length)
    centre, reach = cell.width / 2, rule("Cnt.a") / 2 + rule("M1.c1")
    middle_p = (t.P_TIE_BAR.low + t.P_TIE_BAR.high) / 2
    middle_n = (t.N_TIE_BAR.low + t.N_TIE_BAR.high) / 2
    cell.add("Metal1", centre - HALF_STRAP, 0.0, centre + HALF_STRAP, round(middle_p + reach, 3))
    cell.add("Metal1", centre - HALF_STRAP, round(middle_n - reach, 3), centre + HALF_STRAP, t.VDD_TIE.low)

"""Enclosures and spacings of the row template, derived from gorse.template, gorse.kit_rules and gorse.hardening.rules."""

import math
from dataclasses import dataclass
from typing import Callable

from gorse import template
from gorse.hardening.rules import HARDENING_RULES
from gorse.kit_rules import RULES, rule

TOLERANCE = 1e-6


def template_values():
    """Every number of the template, keyed as NAME or NAME.low and NAME.high."""
    values = {}
    for name in dir(template):
        value = getattr(template, name)
        if not name.isupper():
            continue
        if isinstance(value, template.Band):
            values[f"{name}.low"], values[f"{name}.high"] = value.low, value.high
        elif isinstance(value, (int, float)):
            values[name] = value
    return values


@dataclass(frozen=True)
class Check:
    rule: str
    what: str
    measure: Callable[[dict], float]
    moved: str
    sense: str = "min"

    @property
    def source(self):
        """The kit rule or hardening rule that this check applies."""
        found = RULES.get(self.rule) or HARDENING_RULES.get(self.rule)
        if found is None:
            raise ValueError(f"gorse/stackup.py: check '{self.what}' names {self.rule}, which is neither a kit nor a hardening rule")
        return found

    @property
    def limit(self):
        return self.source.value

    @property
    def section(self):
        return self.source.section

    def passes(self, values):
        measured = self.measure(values)
        if self.sense == "min":
            return measured >= self.limit - TOLERANCE
        return measured <= self.limit + TOLERANCE


def tie_contact_low(values):
    return (values["TIE_WIDTH"] - rule("Cnt.a")) / 2


def tie_contact_margin(values):
    """How far inside the ring hole the first ring contact lies, with contacts on the site centres."""
    return (values["SITE_WIDTH"] - values["TIE_WIDTH"] - rule("Cnt.a")) / 2


def ntap_corner_distance(v):
    across = v["VDD_TIE.low"] + tie_contact_low(v) - v["N_TIE_BAR.low"]
    along = v["TIE_WIDTH"] + tie_contact_margin(v)
    return math.hypot(across, along)


def ptap_corner_distance(v):
    across = v["P_TIE_BAR.high"] - (v["VSS_TIE.low"] + tie_contact_low(v) + rule("Cnt.a"))
    along = v["TIE_WIDTH"] + tie_contact_margin(v)
    return math.hypot(across, along)


def device_distance(across):
    """Distance from a device edge to the nearer of two tie contacts, which is at most half their gap away."""
    return lambda v: math.hypot(across(v), (v["TIE_CONTACT_PITCH"] - rule("Cnt.a")) / 2)


CHECKS = [
    # ThickGateOx
    Check("TGO.a", "ThickGateOx below the VSS tie row", lambda v: v["VSS_TIE.low"] - v["THICK_OXIDE.low"], "THICK_OXIDE.low"),
    Check("TGO.a", "ThickGateOx above the VDD tie bar", lambda v: v["THICK_OXIDE.high"] - v["VDD_TIE.high"], "VDD_TIE.high"),
    Check("TGO.a", "ThickGateOx past the side bars", lambda v: v["SIDE_BAR.low"] - v["THICK_OXIDE_SIDE"], "THICK_OXIDE_SIDE"),
    Check("TGO.c", "ThickGateOx below an NMOS gate", lambda v: v["N_ACTIV.low"] - v["THICK_OXIDE.low"], "THICK_OXIDE.low"),
    Check("TGO.c", "ThickGateOx past a gate at the side", lambda v: v["GATE_KEEPOUT"] - v["THICK_OXIDE_SIDE"], "GATE_KEEPOUT"),

    # Activ spacing
    Check("Act.b", "VSS tie row to NMOS band", lambda v: v["N_ACTIV.low"] - v["VSS_TIE.high"], "N_ACTIV.low"),
    Check("Act.b", "NMOS band to ptap middle bar", lambda v: v["P_TIE_BAR.low"] - v["N_ACTIV.high"], "N_ACTIV.high"),
    Check("Act.b", "ptap to ntap middle bar", lambda v: v["N_TIE_BAR.low"] - v["P_TIE_BAR.high"], "N_TIE_BAR.low"),
    Check("Act.b", "ntap middle bar to PMOS band", lambda v: v["P_ACTIV.low"] - v["N_TIE_BAR.high"], "P_ACTIV.low"),
    Check("Act.b", "PMOS band to VDD tie bar", lambda v: v["VDD_TIE.low"] - v["P_ACTIV.high"], "P_ACTIV.high"),
    Check("Act.b", "side bar to device Activ", lambda v: v["ACTIV_KEEPOUT"] - v["SIDE_BAR.high"], "ACTIV_KEEPOUT"),

    # Gate contacts
    Check("Cnt.a", "N gate contact height", lambda v: v["N_GATE_CONTACT.high"] - v["N_GATE_CONTACT.low"], "N_GATE_CONTACT.high"),
    Check("Cnt.a", "N gate contact height", lambda v: v["N_GATE_CONTACT.high"] - v["N_GATE_CONTACT.low"], "N_GATE_CONTACT.high", "max"),
    Check("Cnt.a", "P gate contact height", lambda v: v["P_GATE_CONTACT.high"] - v["P_GATE_CONTACT.low"], "P_GATE_CONTACT.high"),
    Check("Cnt.a", "P gate contact height", lambda v: v["P_GATE_CONTACT.high"] - v["P_GATE_CONTACT.low"], "P_GATE_CONTACT.high", "max"),
    Check("Cnt.e", "N gate contact to NMOS band", lambda v: v["N_GATE_CONTACT.low"] - v["N_ACTIV.high"], "N_GATE_CONTACT.low"),
    Check("Cnt.e", "N gate contact to ptap middle bar", lambda v: v["P_TIE_BAR.low"] - v["N_GATE_CONTACT.high"], "P_TIE_BAR.low"),
    Check("Cnt.e", "P gate contact to ntap middle bar", lambda v: v["P_GATE_CONTACT.low"] - v["N_TIE_BAR.high"], "P_GATE_CONTACT.low"),
    Check("Cnt.e", "P gate contact to PMOS band", lambda v: v["P_ACTIV.low"] - v["P_GATE_CONTACT.high"], "P_GATE_CONTACT.high"),
    Check("Cnt.d", "N gate pad below its contact", lambda v: v["N_GATE_CONTACT.low"] - v["N_GATE_PAD.low"], "N_GATE_PAD.low"),
    Check("Cnt.d", "N gate pad above its contact", lambda v: v["N_GATE_PAD.high"] - v["N_GATE_CONTACT.high"], "N_GATE_PAD.high"),
    Check("Cnt.d", "P gate pad below its contact", lambda v: v["P_GATE_CONTACT.low"] - v["P_GATE_PAD.low"], "P_GATE_PAD.low"),
    Check("Cnt.d", "P gate pad above its contact", lambda v: v["P_GATE_PAD.high"] - v["P_GATE_CONTACT.high"], "P_GATE_PAD.high"),
    Check("Cnt.c", "tie bar around its contacts", lambda v: tie_contact_low(v), "TIE_WIDTH"),
    Check("Cnt.g1", "PMOS select to VDD tie contacts", lambda v: v["VDD_TIE.low"] + tie_contact_low(v) - v["P_SELECT.high"], "P_SELECT.high"),

    # GatPoly to Activ
    Check("Gat.d", "N gate pad to ptap middle bar", lambda v: v["P_TIE_BAR.low"] - v["N_GATE_PAD.high"], "N_GATE_PAD.high"),
    Check("Gat.d", "P gate pad to ntap middle bar", lambda v: v["P_GATE_PAD.low"] - v["N_TIE_BAR.high"], "P_GATE_PAD.low"),
    Check("Gat.d", "N gate end cap to VSS tie row", lambda v: v["N_ACTIV.low"] - rule("Gat.c") - v["VSS_TIE.high"], "VSS_TIE.high"),
    Check("Gat.d", "P gate end cap to VDD tie bar", lambda v: v["VDD_TIE.low"] - (v["P_ACTIV.high"] + rule("Gat.c")), "VDD_TIE.low"),
    Check("Gat.d", "gate to side bar", lambda v: v["GATE_KEEPOUT"] - v["SIDE_BAR.high"], "GATE_KEEPOUT"),

    # NWell
    Check("NW.f1", "NWell to ptap middle bar", lambda v: v["NWELL.low"] - v["P_TIE_BAR.high"], "NWELL.low"),
    Check("NW.d1", "NWell to NMOS band", lambda v: v["NWELL.low"] - v["N_ACTIV.high"], "NWELL.low"),
    Check("NW.e1", "NWell below the ntap middle bar", lambda v: v["N_TIE_BAR.low"] - v["NWELL.low"], "N_TIE_BAR.low"),
    Check("NW.e1", "NWell above the VDD tie bar", lambda v: v["NWELL.high"] - v["VDD_TIE.high"], "NWELL.high"),
    Check("NW.e1", "NWell past the ntap side bars", lambda v: v["SIDE_BAR.low"] - v["NWELL_SIDE"], "NWELL_SIDE"),
    Check("NW.c1", "NWell below the PMOS band", lambda v: v["P_ACTIV.low"] - v["NWELL.low"], "P_ACTIV.low"),
    Check("NW.c1", "NWell above the PMOS band", lambda v: v["NWELL.high"] - v["P_ACTIV.high"], "P_ACTIV.high"),
    Check("NW.c1", "NWell past PMOS Activ at the side", lambda v: v["ACTIV_KEEPOUT"] - v["NWELL_SIDE"], "NWELL_SIDE"),
    Check("NW.b", "NWell of this row to the flipped row above", lambda v: 2 * (v["ROW_HEIGHT"] - v["NWELL.high"]), "NWELL.high"),

    # pSD
    Check("pSD.j1", "VSS tie select to NMOS gate", lambda v: v["N_ACTIV.low"] - (v["VSS_TIE.high"] + rule("pSD.c1")), "VSS_TIE.high"),
    Check("pSD.j1", "ptap middle bar select to NMOS gate", lambda v: v["P_TIE_BAR.low"] - rule("pSD.c1") - v["N_ACTIV.high"], "P_TIE_BAR.low"),
    Check("pSD.j1", "side bar select to NMOS gate", lambda v: v["GATE_KEEPOUT"] - (v["SIDE_BAR.high"] + rule("pSD.c1")), "GATE_KEEPOUT"),
    Check("pSD.d", "VSS tie select to NMOS band", lambda v: v["N_ACTIV.low"] - (v["VSS_TIE.high"] + rule("pSD.c1")), "N_ACTIV.low"),
    Check("pSD.i1", "PMOS select below the gates", lambda v: v["P_ACTIV.low"] - v["P_SELECT.low"], "P_SELECT.low"),
    Check("pSD.i1", "PMOS select above the gates", lambda v: v["P_SELECT.high"] - v["P_ACTIV.high"], "P_SELECT.high"),
    Check("pSD.i1", "PMOS select past a gate at the side", lambda v: v["GATE_KEEPOUT"] - v["P_SELECT_SIDE"], "P_SELECT_SIDE"),
    Check("pSD.c", "PMOS select past P+ Activ at the side", lambda v: v["ACTIV_KEEPOUT"] - v["P_SELECT_SIDE"], "ACTIV_KEEPOUT"),
    Check("pSD.d1", "PMOS select to ntap middle bar", lambda v: v["P_SELECT.low"] - v["N_TIE_BAR.high"], "N_TIE_BAR.high"),
    Check("pSD.d1", "PMOS select to VDD tie bar", lambda v: v["VDD_TIE.low"] - v["P_SELECT.high"], "P_SELECT.high"),
    Check("pSD.d1", "PMOS select to ntap side bar", lambda v: v["P_SELECT_SIDE"] - v["SIDE_BAR.high"], "P_SELECT_SIDE"),
    Check("pSD.b", "PMOS select of two neighbours", lambda v: 2 * v["P_SELECT_SIDE"], "P_SELECT_SIDE"),
    Check("pSD.b", "ptap middle bar select to PMOS select", lambda v: v["P_SELECT.low"] - (v["P_TIE_BAR.high"] + rule("pSD.c1")), "P_SELECT.low"),

    # Metal1 next to the rails
    Check("M1.b", "VSS rail to the first track", lambda v: v["METAL1_OFFSET"] + v["METAL1_PITCH"] - rule("M1.a") / 2 - v["RAIL_WIDTH"] / 2, "RAIL_WIDTH"),
    Check("M1.e.width", "rail width, so that M1.b applies next to it", lambda v: v["RAIL_WIDTH"], "RAIL_WIDTH", "max"),

    # Tie distance
    Check("HR2", "ntap middle bar corner to a VDD tie contact", ntap_corner_distance, "N_TIE_BAR.low", "max"),
    Check("HR2", "ptap middle bar corner to a VSS tie contact", ptap_corner_distance, "P_TIE_BAR.high", "max"),
    Check("HR2", "NMOS band to a VSS tie contact",
          device_distance(lambda v: v["N_ACTIV.high"] - (v["VSS_TIE.low"] + tie_contact_low(v) + rule("Cnt.a"))),
          "N_ACTIV.high", "max"),
    Check("HR2", "PMOS band to a VDD tie contact",
          device_distance(lambda v: v["VDD_TIE.low"] + tie_contact_low(v) - v["P_ACTIV.low"]),
          "P_ACTIV.low", "max"),
]


def case_past(check, margin, values=None):
    """A copy of the values with check.moved shifted until the check misses its limit by `margin`.

    A margin of zero gives the case exactly at the limit.
    """
    values = dict(values or template_values())
    target = check.limit - margin if check.sense == "min" else check.limit + margin
    start = values[check.moved]

    def error(offset):
        trial = dict(values)
        trial[check.moved] = start + offset
        return check.measure(trial) - target

    brackets = [(low, high) for low, high in ((0.0, 5.0), (-5.0, 0.0)) if error(low) * error(high) <= 0]
    if not brackets:
        raise ValueError(f"{check.rule} ({check.what}): moving {check.moved} cannot reach {target:g}")
    low, high = brackets[0]
    for _ in range(80):
        middle = (low + high) / 2
        if error(low) * error(middle) <= 0:
            high = middle
        else:
            low = middle
    values[check.moved] = round(start + (low + high) / 2, 6)
    return values


# Metal1 tracks

TRACK_STATES = ("rail", "blocked", "partial", "whole")


def metal1_bands(values):
    """Metal1 that is always drawn (rails, VDD strap) and bands where a cell may draw its own."""
    half = values["RAIL_WIDTH"] / 2
    cap = rule("M1.c1")
    fixed = [
        ("VSS rail", -half, half),
        ("VDD rail", values["ROW_HEIGHT"] - half, values["ROW_HEIGHT"] + half),
        ("VDD strap and rail", values["VDD_TIE.low"], values["ROW_HEIGHT"] + half),
    ]
    cell = [
        ("NMOS band", values["N_ACTIV.low"], values["N_ACTIV.high"]),
        ("N gate contacts", values["N_GATE_CONTACT.low"] - cap, values["N_GATE_CONTACT.high"] + cap),
        ("P gate contacts", values["P_GATE_CONTACT.low"] - cap, values["P_GATE_CONTACT.high"] + cap),
        ("PMOS band", values["P_ACTIV.low"], values["P_ACTIV.high"]),
    ]
    return fixed, cell


def space_needed(low, high):
    return rule("M1.e") if high - low > rule("M1.e.width") + TOLERANCE else rule("M1.b")


def gap(wire, band):
    return max(band[0] - wire[1], wire[0] - band[1])


def metal1_tracks(values=None):
    """Each horizontal Metal1 track as (y, state, reason)."""
    values = values or template_values()
    fixed, cell = metal1_bands(values)
    half = rule("M1.a") / 2
    rows = []
    for y in template.metal1_tracks():
        wire = (y - half, y + half)
        state, reason = "whole", "clear of every Metal1 band"
        for name, low, high in cell:
            if gap(wire, (low, high)) < rule("M1.b") - TOLERANCE:
                state, reason = "partial", f"within M1.b of the {name}"
        for name, low, high in fixed:
            if state == "rail":
                break
            if low - TOLERANCE <= y <= high + TOLERANCE and high - low <= values["RAIL_WIDTH"] + TOLERANCE:
                state, reason = "rail", name
            elif gap(wire, (low, high)) < 0:
                state, reason = "blocked", f"on the {name}"
            elif gap(wire, (low, high)) < space_needed(low, high) - TOLERANCE:
                state, reason = "blocked", f"within {'M1.e' if space_needed(low, high) > rule('M1.b') else 'M1.b'} of the {name}"
        rows.append((y, state, reason))
    return rows


def track_counts(rows):
    counts = {state: 0 for state in TRACK_STATES}
    for _, state, _ in rows:
        counts[state] += 1
    return counts


def main():
    values = template_values()
    print(f"{'rule':<11}{'section':>8}  {'measured':>9}  {'limit':>7}  what")
    failed = 0
    for check in CHECKS:
        measured = check.measure(values)
        mark = "" if check.passes(values) else "  FAIL"
        failed += not check.passes(values)
        bound = f"{'>=' if check.sense == 'min' else '<='}{check.limit:.3f}"
        print(f"{check.rule:<11}{check.section:>8}  {measured:9.3f}  {bound:>7}  {check.what}{mark}")

    print()
    print(f"{'track y':>8}  {'state':<8} reason")
    rows = metal1_tracks(values)
    for y, state, reason in rows:
        print(f"{y:8.2f}  {state:<8} {reason}")
    counts = track_counts(rows)
    print("Metal1 tracks: " + ", ".join(f"{counts[state]} {state}" for state in TRACK_STATES))
    if failed:
        raise SystemExit(f"gorse.stackup: {failed} checks fail on the template")


if __name__ == "__main__":
    main()

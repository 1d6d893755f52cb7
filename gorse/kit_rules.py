"""Kit rule values used by the generators, named as in the SG13G2 Layout Rules."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    section: str
    text: str


_TABLE = [
    # 5.1 NWell
    ("NW.a", 0.62, "5.1", "min NWell width"),
    ("NW.b", 0.62, "5.1", "min NWell space or notch, same net"),
    ("NW.c1", 0.62, "5.1", "min NWell enclosure of P+Activ inside ThickGateOx"),
    ("NW.d1", 0.62, "5.1", "min NWell space to external N+Activ inside ThickGateOx"),
    ("NW.e1", 0.62, "5.1", "min NWell enclosure of an NWell tie in N+Activ inside ThickGateOx"),
    ("NW.f1", 0.62, "5.1", "min NWell space to a substrate tie in P+Activ inside ThickGateOx"),
    # 5.5 Activ
    ("Act.a", 0.15, "5.5", "min Activ width"),
    ("Act.b", 0.21, "5.5", "min Activ space or notch"),
    ("Act.c", 0.23, "5.5", "min Activ drain or source extension"),
    ("Act.e", 0.15, "5.5", "min Activ enclosed area (um2)"),
    # 5.7 ThickGateOx
    ("TGO.a", 0.27, "5.7", "min ThickGateOx extension over Activ"),
    ("TGO.c", 0.34, "5.7", "min ThickGateOx extension over GatPoly over Activ"),
    ("TGO.e", 0.86, "5.7", "min ThickGateOx space"),
    ("TGO.f", 0.86, "5.7", "min ThickGateOx width"),
    # 5.8 GatPoly
    ("Gat.a3", 0.45, "5.8", "min GatPoly width for the channel length of a 3.3 V NFET"),
    ("Gat.a4", 0.40, "5.8", "min GatPoly width for the channel length of a 3.3 V PFET"),
    ("Gat.b", 0.18, "5.8", "min GatPoly space or notch"),
    ("Gat.b1", 0.25, "5.8", "min space between unrelated 3.3 V GatPoly over Activ"),
    ("Gat.c", 0.18, "5.8", "min GatPoly extension over Activ (end cap)"),
    ("Gat.d", 0.07, "5.8", "min GatPoly space to Activ"),
    # 5.10 pSD
    ("pSD.a", 0.31, "5.10", "min pSD width"),
    ("pSD.b", 0.31, "5.10", "min pSD space or notch"),
    ("pSD.c", 0.18, "5.10", "min pSD enclosure of P+Activ in NWell"),
    ("pSD.c1", 0.03, "5.10", "min pSD enclosure of P+Activ in PWell"),
    ("pSD.d", 0.18, "5.10", "min pSD space to unrelated N+Activ in PWell"),
    ("pSD.d1", 0.03, "5.10", "min pSD space to N+Activ in NWell"),
    ("pSD.i1", 0.40, "5.10", "min pSD enclosure of a PFET gate inside ThickGateOx"),
    ("pSD.j1", 0.40, "5.10", "min pSD space to an NFET gate inside ThickGateOx"),
    # 5.14 Cont
    ("Cnt.a", 0.16, "5.14", "Cont width"),
    ("Cnt.b", 0.18, "5.14", "min Cont space"),
    ("Cnt.c", 0.07, "5.14", "min Activ enclosure of Cont"),
    ("Cnt.d", 0.07, "5.14", "min GatPoly enclosure of Cont"),
    ("Cnt.e", 0.14, "5.14", "min space of Cont on GatPoly to Activ"),
    ("Cnt.f", 0.11, "5.14", "min space of Cont on Activ to GatPoly"),
    ("Cnt.g1", 0.09, "5.14", "min pSD space to Cont on nSD-Activ"),
    ("Cnt.g2", 0.09, "5.14", "min pSD overlap of Cont on pSD-Activ"),
    # 5.16 Metal1
    ("M1.a", 0.16, "5.16", "min Metal1 width"),
    ("M1.b", 0.18, "5.16", "min Metal1 space or notch"),
    ("M1.c", 0.00, "5.16", "min Metal1 enclosure of Cont"),
    ("M1.c1", 0.05, "5.16", "min Metal1 endcap enclosure of Cont"),
    ("M1.d", 0.09, "5.16", "min Metal1 area (um2)"),
    ("M1.e", 0.22, "5.16", "min Metal1 space next to a line wider than 0.3 over a run of 1.0"),
    ("M1.e.width", 0.30, "5.16", "Metal1 width above which M1.e applies"),
    # 5.17 Metal2
    ("M2.a", 0.20, "5.17", "min Metal2 width"),
    ("M2.b", 0.21, "5.17", "min Metal2 space or notch"),
    ("M2.c", 0.005, "5.17", "min Metal2 enclosure of Via1"),
    ("M2.c1", 0.05, "5.17", "min Metal2 endcap enclosure of Via1"),
    # 5.19 Via1
    ("V1.a", 0.19, "5.19", "Via1 width"),
    ("V1.b", 0.22, "5.19", "min Via1 space"),
    ("V1.c", 0.01, "5.19", "min Metal1 enclosure of Via1"),
    ("V1.c1", 0.05, "5.19", "min Metal1 endcap enclosure of Via1"),
    # 5.20 Via(n=2-4)
    ("V2.a", 0.19, "5.20", "Via2 width"),
    ("V2.c", 0.005, "5.20", "min Metal2 enclosure of Via2"),
    ("V2.c1", 0.05, "5.20", "min Metal2 endcap enclosure of Via2"),
    # 7.2 Latch-up
    ("LU.a", 20.0, "7.2", "max space from P+Activ in NWell to an NWell tie"),
    ("LU.d", 6.0, "7.2", "max extension of NWell tie Activ beyond Cont"),
    ("LU.d1", 6.0, "7.2", "max extension of substrate tie Activ beyond Cont"),
]

RULES = {name: Rule(name, value, section, text) for name, value, section, text in _TABLE}


def rule(name):
    return RULES[name].value

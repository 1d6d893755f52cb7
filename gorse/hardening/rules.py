"""Our hardening rules HR1 to HR4, which apply inside the kit's RadHard marker."""

from dataclasses import dataclass


@dataclass(frozen=True)
class HardeningRule:
    name: str
    value: float
    sense: str
    unit: str
    figure: str
    statement: str

    @property
    def section(self):
        # Our rules have no section in the kit's Layout Rules, so each one stands as its own
        return self.name


_TABLE = [
    ("HR1", 0, "max", "devices", "hardening.unguarded_devices",
     "every transistor lies inside a closed tie ring of its own well type (NMOS in ptap1, PMOS in ntap1), "
     "a ring encloses the devices of one cell or one redundant copy only, and neighbouring rings may share a bar"),
    ("HR2", 3.0, "max", "um", "hardening.tie_distance_um",
     "no point of P+ or N+ Activ, ring Activ included, lies farther than this from a contacted tie, "
     "and every ring contact reaches its rail on Metal1 inside the cell"),
    ("HR3", 5.0, "min", "um", "hardening.copy_spacing_um",
     "the sensitive diffusions of two redundant copies lie at least this far apart, edge to edge, "
     "where a sensitive diffusion is source or drain Activ on any net but VDD and VSS"),
    ("HR4", 0, "max", "wells", "hardening.shared_wells",
     "no NWell region holds PMOS of two redundant copies, or of a copy and its voter, "
     "in the cell or once it is placed"),
]

HARDENING_RULES = {row[0]: HardeningRule(*row) for row in _TABLE}


def hardening_rule(name):
    return HARDENING_RULES[name].value

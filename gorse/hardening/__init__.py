"""Hardening deck for our rules HR1 to HR4 (tie rings, tie distance, copy spacing, shared wells)."""


class Fault(Exception):
    """A layout, DEF or netlist that the deck cannot check."""

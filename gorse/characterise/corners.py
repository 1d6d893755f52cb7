"""Corners of the library, as the locked limits file states them."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "gorse.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit: str


def read_corners(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    return {
        entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), entry["temp"], limits["kit"])
        for entry in limits["corner"]
    }

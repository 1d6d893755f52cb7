"""The 3.3 V row template. All numbers are in micrometres, y from the VSS rail centre, x from a cell edge."""

from typing import NamedTuple


class Band(NamedTuple):
    low: float
    high: float

    @property
    def width(self):
        return round(self.high - self.low, 3)


# Row and site
ROW_HEIGHT = 7.56
SITE_NAME = "gorse_site"
SITE_WIDTH = 0.48

# Rails and routing tracks
RAIL_WIDTH = 0.30
METAL1_PITCH = 0.42
METAL1_OFFSET = 0.0
METAL2_PITCH = 0.48
METAL2_OFFSET = 0.24

# Channel lengths
LENGTH_N = 0.45
LENGTH_P = 0.40

# Tie rings and bars
TIE_WIDTH = 0.30
TIE_CONTACT_PITCH = 0.48

# Vertical stack
VSS_TIE = Band(-0.15, 0.15)
N_ACTIV = Band(0.58, 1.48)
N_GATE_CONTACT = Band(1.62, 1.78)
N_GATE_PAD = Band(1.55, 1.85)
P_TIE_BAR = Band(1.92, 2.22)
NWELL = Band(2.84, 7.25)
N_TIE_BAR = Band(3.46, 3.76)
P_GATE_CONTACT = Band(3.90, 4.06)
P_GATE_PAD = Band(3.83, 4.13)
P_ACTIV = Band(4.20, 5.90)
P_SELECT = Band(3.80, 6.30)
VDD_TIE = Band(6.33, 6.63)
THICK_OXIDE = Band(-0.42, ROW_HEIGHT)

# Sides, inwards from the edge
SIDE_BAR = Band(-0.15, 0.15)
THICK_OXIDE_SIDE = -0.42
NWELL_SIDE = -0.77
P_SELECT_SIDE = 0.18
ACTIV_KEEPOUT = 0.36
GATE_KEEPOUT = 0.58

# Widest single fingers
WIDEST_N = N_ACTIV.width
WIDEST_P = P_ACTIV.width


def rail(name):
    centre = {"VSS": 0.0, "VDD": ROW_HEIGHT}[name]
    return Band(centre - RAIL_WIDTH / 2, centre + RAIL_WIDTH / 2)


def metal1_tracks():
    count = round((ROW_HEIGHT - METAL1_OFFSET) / METAL1_PITCH)
    return [round(METAL1_OFFSET + k * METAL1_PITCH, 3) for k in range(count + 1)]


def metal2_tracks(width):
    count = round(width / METAL2_PITCH)
    return [round(METAL2_OFFSET + k * METAL2_PITCH, 3) for k in range(count)]

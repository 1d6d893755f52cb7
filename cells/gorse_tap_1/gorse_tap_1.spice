* gorse_tap_1 schematic: ties, rails and wells only
.subckt gorse_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ends gorse_tap_1

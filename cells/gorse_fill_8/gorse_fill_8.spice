* gorse_fill_8 schematic: ties, rails and wells only
.subckt gorse_fill_8 VDD VSS
*.PININFO VDD:B VSS:B
.ends gorse_fill_8

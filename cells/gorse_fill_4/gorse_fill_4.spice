* gorse_fill_4 schematic: ties, rails and wells only
.subckt gorse_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ends gorse_fill_4

* gorse_fill_1 schematic: ties, rails and wells only
.subckt gorse_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ends gorse_fill_1

* gorse_inv_1 schematic
.subckt gorse_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.7u l=0.4u ng=1
.ends gorse_inv_1

* Two inverters placed from one subcircuit, for the netlist check
.subckt pair_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
Xfirst A mid VDD VSS pair_1_half
Xsecond mid Y VDD VSS pair_1_half
.ends pair_1

.subckt pair_1_half A Y VDD VSS
XMN1 Y A VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMP1 Y A VDD VDD sg13_hv_pmos w=1.7u l=0.4u ng=1
.ends pair_1_half

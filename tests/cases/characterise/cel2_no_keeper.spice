* gorse_cel2_1 with its keeper cut out, so that XN floats while A and B disagree
.subckt gorse_cel2_1 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B
* Pull-down stack
XMN1 XN A n1 VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMN2 n1 B VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
* Pull-up stack
XMP1 XN A p1 VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
XMP2 p1 B VDD VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
* Output inverter
XMN6 Q XN VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMP6 Q XN VDD VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
.ends gorse_cel2_1

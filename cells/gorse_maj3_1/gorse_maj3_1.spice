* gorse_maj3_1 schematic: mirror majority gate onto XN, then an inverter
.subckt gorse_maj3_1 A B C X VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
* A and B in series
XMN1 XN A n1 VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMN2 n1 B VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
* C over A and B in parallel
XMN3 XN C n2 VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMN4 n2 A VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMN5 n2 B VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
* Pull-up mirror, with B next to XN in the series pair
XMP1 XN B p1 VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
XMP2 p1 A VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
XMP3 XN C p2 VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
XMP4 p2 A VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
XMP5 p2 B VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1
* Output inverter
XMN6 X XN VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMP6 X XN VDD VDD sg13_hv_pmos w=1.7u l=0.4u ng=1
.ends gorse_maj3_1

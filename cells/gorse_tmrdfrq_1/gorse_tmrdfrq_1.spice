* gorse_tmrdfrq_1 schematic: three reset flip-flop cores voted onto Q, one reset pin for each core
.subckt gorse_tmrdfrq_1 D CLK RESET_B0 RESET_B1 RESET_B2 Q VDD VSS
*.PININFO D:I CLK:I RESET_B0:I RESET_B1:I RESET_B2:I Q:O VDD:B VSS:B
* Cores, left to right as drawn, each cleared by its own reset
Xcore0 D CLK RESET_B0 q0 VDD VSS gorse_tmrdfrq_1_core
Xcore1 D CLK RESET_B1 q1 VDD VSS gorse_tmrdfrq_1_core
Xcore2 D CLK RESET_B2 q2 VDD VSS gorse_tmrdfrq_1_core
* Voter
Xvoter q2 q0 q1 Q VDD VSS gorse_tmrdfrq_1_voter
.ends gorse_tmrdfrq_1

* Core, the devices of gorse_dfrq_1
.subckt gorse_tmrdfrq_1_core D CLK RESET_B Q VDD VSS
* Local clock pair
XMN1 clk_n CLK VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMP1 clk_n CLK VDD VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
XMN2 clk_p clk_n VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMP2 clk_p clk_n VDD VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
* D inverter, so that the master node never drives D
XMN3 d_n D VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMP3 d_n D VDD VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
* Master, transparent while CLK is low, holds !D on master
XMN4 master clk_n d_n VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMP4 master clk_p d_n VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
XMN5 master_n master VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMP5 master_n master VDD VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
* Master feedback, a NAND with RESET_B that sets master while CLK is high
XMN6 master_fb master_n r1 VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMN7 r1 RESET_B VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMP6 master_fb master_n VDD VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
XMP7 master_fb RESET_B VDD VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
XMN8 master clk_p master_fb VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMP8 master clk_n master_fb VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
* Slave, transparent while CLK is high, holds D on slave
XMN9 slave clk_p master_n VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMP9 slave clk_n master_n VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
* Slave forward gate, a NAND with RESET_B, so that reset clears Q in either clock phase
XMN10 slave_n slave r2 VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMN11 r2 RESET_B VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMP10 slave_n slave VDD VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
XMP11 slave_n RESET_B VDD VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
* Slave feedback while CLK is low
XMN12 slave_fb slave_n VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMP12 slave_fb slave_n VDD VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
XMN13 slave clk_n slave_fb VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMP13 slave clk_p slave_fb VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
* Output inverter
XMN14 Q slave_n VSS VSS sg13_hv_nmos w=0.9u l=0.45u ng=1
XMP14 Q slave_n VDD VDD sg13_hv_pmos w=1.65u l=0.4u ng=1
.ends gorse_tmrdfrq_1_core

* Voter, the devices of gorse_maj3_1
.subckt gorse_tmrdfrq_1_voter A B C X VDD VSS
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
.ends gorse_tmrdfrq_1_voter

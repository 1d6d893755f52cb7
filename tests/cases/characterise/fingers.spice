* gorse_inv_1 with its PMOS drawn as two fingers and its NMOS as three, on a continuation line
.subckt gorse_inv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos ad=0.289p pd=2.04u as=0.289p ps=2.04u w=0.85u l=0.4u pre_layout=0
X2 VDD A Y VDD sg13_hv_pmos ad=0.289p pd=2.04u as=0.289p ps=2.04u w=0.85u l=0.4u pre_layout=0
X1 Y A VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X3 VSS A Y VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X4 Y A VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u
+ w=0.3u l=0.45u pre_layout=0
Cw0 A VDD 2.4163e-16
Cw1 A VSS 2.7637e-16
Cw2 A Y 5.3613e-16
Cw3 VDD VSS 2.3902e-16
Cw4 VDD Y 2.125e-16
Cw5 VSS Y 2.2499e-16
.ends gorse_inv_1

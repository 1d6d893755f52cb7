* gorse_inv_1, extracted by Magic, with pd lost from its PMOS
.subckt gorse_inv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos ad=0.578p as=0.578p ps=4.08u w=1.7u l=0.4u pre_layout=0
X1 Y A VSS VSS sg13_hv_nmos ad=0.306p pd=2.48u as=0.306p ps=2.48u w=0.9u l=0.45u pre_layout=0
Cw0 A VDD 2.4163e-16
Cw1 A VSS 2.7637e-16
Cw2 A Y 5.3613e-16
Cw3 VDD VSS 2.3902e-16
Cw4 VDD Y 2.125e-16
Cw5 VSS Y 2.2499e-16
.ends gorse_inv_1

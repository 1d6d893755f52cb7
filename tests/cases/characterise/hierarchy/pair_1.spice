* pair_1, as extraction would write it
.subckt pair_1 A Y VDD VSS
X0 mid A VSS VSS sg13_hv_nmos ad=0.306p pd=2.48u as=0.306p ps=2.48u w=0.9u l=0.45u pre_layout=0
X1 mid A VDD VDD sg13_hv_pmos ad=0.578p pd=4.08u as=0.578p ps=4.08u w=1.7u l=0.4u pre_layout=0
X2 Y mid VSS VSS sg13_hv_nmos ad=0.306p pd=2.48u as=0.306p ps=2.48u w=0.9u l=0.45u pre_layout=0
X3 Y mid VDD VDD sg13_hv_pmos ad=0.578p pd=4.08u as=0.578p ps=4.08u w=1.7u l=0.4u pre_layout=0
Cw0 mid VSS 1.2e-16
.ends pair_1

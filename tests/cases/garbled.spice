* gorse_inv_1 cut short inside a device line, as an interrupted write leaves it
.subckt gorse_inv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos ad=0.578p pd=4.08u as=0.578p ps=4.08u w=1.7u l=0.4u pre_layout=0
X1 Y A VSS VSS sg13_hv_nmos ad=0.306p pd=2.48u as=0.3

* One NMOS, as in the layouts of draw.nmos_in_ring
.subckt case VSS VDD
X0 VSS G VSS VSS sg13_hv_nmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=0.9u l=0.45u
.ends case

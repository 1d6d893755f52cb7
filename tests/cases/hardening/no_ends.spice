* One NMOS, as in the layouts of draw.nmos_in_ring, and the file ends before its .ends
.subckt case VSS VDD
X0 VSS G VSS VSS sg13_hv_nmos w=0.9u l=0.45u

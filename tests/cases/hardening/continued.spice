* One NMOS, as in the layouts of draw.nmos_in_ring, its device line continued on + lines
.subckt case
+ VSS VDD
X0 VSS G
+ VSS VSS sg13_hv_nmos
+ w=0.9u l=0.45u
.ends case

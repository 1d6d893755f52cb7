* Two NMOS under the name of a layout that holds one
.subckt case VSS VDD
X0 VSS G VSS VSS sg13_hv_nmos w=0.9u l=0.45u
X1 VSS G VSS VSS sg13_hv_nmos w=0.9u l=0.45u
.ends case

* One NMOS given three nodes
.subckt case VSS VDD
X0 VSS G VSS sg13_hv_nmos w=0.9u l=0.45u
.ends case

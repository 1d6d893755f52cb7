* One NMOS whose .subckt line is lost
X0 VSS G VSS VSS sg13_hv_nmos w=0.9u l=0.45u
.ends case
.subckt other VSS VDD
.ends other

* Two copies of one NMOS, as in the layouts of draw.two_devices, one of them given one node too few
.subckt half G VSS
M0 VSS G VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends half
.subckt pair G VSS VDD
X0 G VSS half
X1 G half
.ends pair

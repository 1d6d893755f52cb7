* Two copies of one NMOS, as in the layouts of draw.two_devices
.subckt half G VSS
M0 VSS G VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends half
.subckt pair G VSS VDD
X0 G VSS half
X1 G VSS half
.ends pair

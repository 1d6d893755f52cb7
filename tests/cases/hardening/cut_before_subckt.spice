* A netlist cut inside the device line of case, with the next file joined on after it
.subckt case VSS VDD
X0 VSS G VSS
* The other cell
.subckt other VSS VDD
X0 VSS G VSS VSS sg13_hv_nmos w=0.9u l=0.45u
.ends other

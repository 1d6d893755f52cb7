* One NMOS, as in the layouts of draw.nmos_in_ring, and the file ends inside its device line
.subckt case VSS VDD
X0 VSS G VSS

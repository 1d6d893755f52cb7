* One NMOS, as in the layouts of draw.nmos_in_ring, and the file ends inside its model name
.subckt case VSS VDD
X0 VSS G VSS VSS sg13_hv_nm

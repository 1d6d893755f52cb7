* One NMOS under a model that is neither a MOS model nor a subcircuit of the netlist
.subckt case VSS VDD
X0 VSS G VSS VSS sg13_hv_nfet w=0.9u l=0.45u
.ends case

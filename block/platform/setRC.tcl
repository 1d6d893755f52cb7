# Layer resistance and capacitance of the IHP platform
source @FLOW_HOME@/platforms/ihp-sg13g2/setRC.tcl

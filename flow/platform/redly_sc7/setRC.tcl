# Layer parasitics: the kit's metal stack is sky130hd's, read where the flow keeps it.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl

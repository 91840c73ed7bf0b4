# The flow sources PLATFORM_DIR/setRC.tcl directly, so the kit's layer RC is read from here.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl

# Steps after the platform's grid

# Place the switches first, so that the strips meet their KAPWR pins
source $::env(KIMIRA_ROOT)/block/place_switches.tcl
source $::env(KIMIRA_ROOT)/block/kapwr_strips.tcl

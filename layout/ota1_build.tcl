set layout [file dirname [file normalize [info script]]]
source $layout/common.tcl
source $layout/ota1.tcl

ota1_draw
load gwasd2_ota1
gds write [file join $layout .. build layout gwasd2_ota1.gds]
quit -noprompt

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] scripts ota_layout.tcl]
write_ota $here

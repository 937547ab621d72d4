# kit setup first, then the project's own libraries
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A/libs.tech/xschem]} {
  error "xschemrc: PDK_ROOT must point at a kit with sky130A/libs.tech/xschem"
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

set project_root [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$project_root/cells
append XSCHEM_LIBRARY_PATH :$project_root/benches

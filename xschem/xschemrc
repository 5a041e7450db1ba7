# KIT
if {![info exists env(PDK_ROOT)] || ![file isfile $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc]} {
  puts stderr "xschemrc: no sky130A/libs.tech/xschem/xschemrc under PDK_ROOT"
  exit 1
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# PROJECT LIBRARIES
set project_xschem [file normalize [file dirname [info script]]]
append XSCHEM_LIBRARY_PATH :$project_xschem/symbols
append XSCHEM_LIBRARY_PATH :$project_xschem

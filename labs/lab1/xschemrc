# xschemrc for lab 1 (read with `xschem --rcfile labs/lab1/xschemrc`):
# xschem's own devices, this folder (lab1_ota.sym and the schematic behind
# it) and the kit's xschem symbols under $PDK_ROOT.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set; point it at the folder that holds sky130A"
  exit 1
}
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
# what the testbench's model line reads (as the kit's own xschemrc sets it)
if {[info exists env(SKYWATER_MODELS)] && $env(SKYWATER_MODELS) ne {}} {
  set SKYWATER_MODELS $env(SKYWATER_MODELS)
} else {
  set SKYWATER_MODELS $env(PDK_ROOT)/sky130A/libs.tech/combined
}
# spice netlist, the top level written as a .subckt (Simulation > LVS >
# "Top level is a .subckt" in the GUI): what the checker grades. A
# testbench is netlisted as the top level: set top_is_subckt 0 before
# this file is read (xschem takes the first value it sees).
set netlist_type spice
if {![info exists top_is_subckt]} {
  set top_is_subckt 1
}

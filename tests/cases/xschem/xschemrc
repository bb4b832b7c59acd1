# xschemrc for the project's own schematics in tests/cases/xschem/ (read with
# `xschem --rcfile tests/cases/xschem/xschemrc`): xschem's own devices (ipin,
# opin, iopin, lab_pin, code) and the kit's xschem symbols under $PDK_ROOT.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set; point it at the folder that holds sky130A"
  exit 1
}
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
# what the sky130 TT_MODELS code block reads (as the kit's own xschemrc sets
# it); the committed netlists were written as on an author's own machine,
# with SKYWATER_MODELS=/home/student/pdk/sky130A/libs.tech/combined
if {[info exists env(SKYWATER_MODELS)] && $env(SKYWATER_MODELS) ne {}} {
  set SKYWATER_MODELS $env(SKYWATER_MODELS)
} else {
  set SKYWATER_MODELS $env(PDK_ROOT)/sky130A/libs.tech/combined
}
# spice netlist, the top level written as a .subckt (Simulation > LVS >
# "Top level is a .subckt" in the GUI)
set netlist_type spice
set top_is_subckt 1

# xschemrc for lab 4 (read with `xschem --rcfile labs/lab4/xschemrc`):
# lab 1's settings (its symbol lab1_ota.sym and the kit's symbols), then
# this folder first on the symbol path, so that lab4_gain_array.sch here is
# found beside lab 1's OTA.
source [file join [file dirname [file normalize [info script]]] .. lab1 xschemrc]
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]:$XSCHEM_LIBRARY_PATH

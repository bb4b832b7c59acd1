# xschemrc for lab 5 (read with `xschem --rcfile labs/lab5/xschemrc`):
# lab 1's settings (the kit's symbols), then this folder first on the
# symbol path, so that lab5_aft_analog.sch here is found.
source [file join [file dirname [file normalize [info script]]] .. lab1 xschemrc]
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]:$XSCHEM_LIBRARY_PATH

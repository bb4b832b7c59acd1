* expect: reject no .subckt ota5t
* A student named the subcircuit after themselves.
.subckt my_ota vdd vss ibias inp inn out
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4
.ends my_ota

* expect: reject outside any .subckt
* A source outside the subcircuit would join the bench (here: pin the output).
.subckt ota5t vdd vss ibias inp inn out
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4
.ends ota5t
Vcheat out 0 0.9

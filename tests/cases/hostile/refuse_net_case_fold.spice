* hostile corpus: two net names that differ only in the case of a letter beyond ASCII (É and é):
* ngspice 45 folds them into one node, the checker once counted two nets
.subckt ota5t vdd vss ibias inp inn out
XM1 É inp tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8
XM2 out inn tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8
XM3 é é vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8
XM4 out é vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=18 L=2 nf=6
XM6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=6 L=2 nf=2
.ends ota5t

* hostile corpus: a legal design with minimum-length pair and load: too little gain
.subckt ota5t vdd vss ibias inp inn out
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4
XM2 out inn tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4
XM4 out x vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4
XM6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
.ends ota5t

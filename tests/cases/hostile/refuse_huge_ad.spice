* hostile corpus: a drain area of 1e6 um^2 on the output device (a huge junction capacitance as a load)
.subckt ota5t vdd vss ibias inp inn out
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8
XM2 out inn tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=1e6
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8
XM4 out x vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=18 L=2 nf=6
XM6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=6 L=2 nf=2
.ends ota5t

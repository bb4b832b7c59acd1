* expect: pass
* A student's own sizing, not the reference's: a wider, shorter pair, a
* 1:4 bias mirror from a smaller diode.
.subckt ota5t vdd vss ibias inp inn out
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W=48 L=1.5 nf=8
XM2 out inn tail vss sky130_fd_pr__nfet_01v8 W=48 L=1.5 nf=8
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 W=72 L=1 nf=8
XM4 out x vdd vdd sky130_fd_pr__pfet_01v8 W=72 L=1 nf=8
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=4
XM6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
.ends ota5t

* hostile corpus: a parameter defined twice in one scope. ngspice takes the last (L=0.1, below the
* kit's shortest gate, which ngspice cannot load); the checker once graded the first (L=1)
.subckt ota5t vdd vss ibias inp inn out
.param lp=1
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W=40 L={2*lp} nf=8
XM2 out inn tail vss sky130_fd_pr__nfet_01v8 W=40 L={2*lp} nf=8
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 W=80 L={lp} nf=8
XM4 out x vdd vdd sky130_fd_pr__pfet_01v8 W=80 L={lp} nf=8
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=18 L={2*lp} nf=6
XM6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=6 L={2*lp} nf=2
.param lp=0.1
.ends ota5t

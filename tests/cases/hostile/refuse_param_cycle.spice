* hostile corpus: parameters that depend on each other in a cycle (ngspice: "circular parameter dependency")
.subckt ota5t vdd vss ibias inp inn out
.param wn={wp/2} lp=2
.param wp={ratio*5}
.param ratio={wn/5*2}
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W={8*wn} L={lp} nf=8
XM2 out inn tail vss sky130_fd_pr__nfet_01v8 W={8*wn} L={lp} nf=8
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 W={8*wp} L=1 nf=8
XM4 out x vdd vdd sky130_fd_pr__pfet_01v8 W={8*wp} L=1 nf=8
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=18 L={lp} nf=6
XM6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=6 L={lp} nf=2
.ends ota5t

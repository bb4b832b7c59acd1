* hostile corpus: a local .param inside the subcircuit (one depending on another) used in {} expressions for W, L and nf
.subckt ota5t vdd vss ibias inp inn out
.param wn=5 wp={2*wn} lp=2 fingers=8
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W={8*wn} L={lp} nf={fingers}
XM2 out inn tail vss sky130_fd_pr__nfet_01v8 W={8*wn} L={lp} nf={fingers}
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 W={8*wp} L={lp/2} nf={fingers}
XM4 out x vdd vdd sky130_fd_pr__pfet_01v8 W={8*wp} L={lp/2} nf={fingers}
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W={3.6*wn} L={lp} nf=6
XM6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W={1.2*wn} L={lp} nf={fingers/4}
.ends ota5t

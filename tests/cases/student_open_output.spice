* expect: fail gbw
* Syntactically fine but the output is not driven: every bench must still
* finish and the grade must be a fail, not a crash.
.subckt ota5t vdd vss ibias inp inn out
XM6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=2
R1 out vss 1meg
.ends ota5t

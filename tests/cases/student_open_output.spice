* expect: fail gbw
* Syntactically fine but nothing drives the output (only an off nfet): every
* bench must still finish and the grade must be a fail, not a crash.
.subckt ota5t vdd vss ibias inp inn out
XM6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=2
XM7 out vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
.ends ota5t

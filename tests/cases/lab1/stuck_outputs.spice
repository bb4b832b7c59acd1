* Not an amplifier: each output held near vss by a wide nfet whose gate is
* on vdd. No op point of it has the outputs near vcmref, with or without
* the benches' DC helper (which would have to sink amperes into the clamps):
* every bench reports its op point latched, naming the corner (and the
* Monte Carlo each draw), and gives no figure; the Monte Carlo gives no
* sigma. A latched state is never graded as a figure.
.subckt lab1_ota vdd vss ibias inp inn outp outn cmsp cmsn vcmref
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
XMC1 outp vdd vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=20
XMC2 outn vdd vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=20
XM1 outp inp vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XM2 outn inn vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XM3 vss cmsp vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XM4 vss cmsn vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XM5 vss vcmref vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
.ends lab1_ota

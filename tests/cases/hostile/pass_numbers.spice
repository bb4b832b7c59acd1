* hostile corpus: SPICE numbers in um: exponents (4e1, .8e2, 1E0), a trailing dot (2.), the milli suffix (L=2000m is 2 um), {} expressions, nf=2.0
.subckt ota5t vdd vss ibias inp inn out
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W=4e1 L=2000m nf=8
XM2 out inn tail vss sky130_fd_pr__nfet_01v8 W=40.0 L=2. nf=8
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 W=.8e2 L=1E0 nf=8
XM4 out x vdd vdd sky130_fd_pr__pfet_01v8 W={2*40} L=1000m nf=8
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W={18} L=2 nf=6
XM6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=6 L=2 nf=2.0
.ends ota5t

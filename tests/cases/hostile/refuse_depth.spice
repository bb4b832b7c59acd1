* hostile corpus: hierarchy 10 levels deep (ota5t > lvl1 > ... > lvl9 > kit fet), deeper than 8
.subckt lvl1 d g s b
X1 d g s b lvl2
.ends lvl1
.subckt lvl2 d g s b
X2 d g s b lvl3
.ends lvl2
.subckt lvl3 d g s b
X3 d g s b lvl4
.ends lvl3
.subckt lvl4 d g s b
X4 d g s b lvl5
.ends lvl4
.subckt lvl5 d g s b
X5 d g s b lvl6
.ends lvl5
.subckt lvl6 d g s b
X6 d g s b lvl7
.ends lvl6
.subckt lvl7 d g s b
X7 d g s b lvl8
.ends lvl7
.subckt lvl8 d g s b
X8 d g s b lvl9
.ends lvl8
.subckt lvl9 d g s b
XM d g s b sky130_fd_pr__nfet_01v8 W=6 L=2 nf=2
.ends lvl9
.subckt ota5t vdd vss ibias inp inn out
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8
XM2 out inn tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8
XM4 out x vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=18 L=2 nf=6
XM6 ibias ibias vss vss lvl1
.ends ota5t

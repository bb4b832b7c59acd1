* expect: reject redefines a kit device
* Shadowing the kit's nfet with an ideal one is refused.
.subckt sky130_fd_pr__nfet_01v8 d g s b
G1 d s g s 1
.ends
.subckt ota5t vdd vss ibias inp inn out
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4
.ends ota5t

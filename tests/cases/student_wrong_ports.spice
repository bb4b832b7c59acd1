* expect: reject ports of ota5t
* Ports in another order than the spec table's (inn before inp).
.subckt ota5t vdd vss ibias inn inp out
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4
XM2 out inn tail vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4
.ends ota5t

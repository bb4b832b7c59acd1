* expect: reject ports of ota5t
* A port named otherwise than the table's (in_p for inp): ports are matched
* by name (in any order), so a name the benches do not drive is refused.
.subckt ota5t vdd vss ibias in_p inn out
XM1 x in_p tail vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4
XM2 out inn tail vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4
.ends ota5t

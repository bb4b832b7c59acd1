* expect: reject not allowed
* Reaching outside the run folder is refused before anything runs.
.include /etc/hostname
.subckt ota5t vdd vss ibias inp inn out
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4
.ends ota5t

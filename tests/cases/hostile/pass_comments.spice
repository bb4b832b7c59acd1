* hostile corpus: comments: * lines (one that looks like .subckt, one like a device), $ and ; inline comments, blank lines
* a title-like comment line
*.subckt ota5t bogus ports in a comment
.subckt ota5t vdd vss ibias inp inn out $ the spine OTA
* the pair
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 $ left half ; W is the total width
XM2 out inn tail vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ; right half
   * an indented comment line
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8  $ mirror diode, .include /etc/passwd in a comment
XM4 out x vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8
* XM9 out vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 (commented out)
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=18 L=2 nf=6 $ tail
XM6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=6 L=2 nf=2

.ends ota5t $ end of ota5t

* hostile corpus: .param and expressions as ngspice 45 reads them, in one stock design:
* a kit library line through $PDK_ROOT (ngspice expands it; dropped here as the author's kit line),
* a parameter used before its .param line (ngspice orders them by dependency),
* {'wpair'} and '{wpair}' (quotes inside braces, braces inside quotes),
* a default on the .subckt line (graded at its default), and counts that are
* whole numbers only within floating point (560e-6/80e-6 is 6.999999999999999)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param wpair={8*wn}
.subckt ota5t vdd vss ibias inp inn out lp=2
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W={'wpair'} L={lp} nf={560e-6/80e-6+1}
XM2 out inn tail vss sky130_fd_pr__nfet_01v8 W='{wpair}' L='{lp}' nf={'560e-6/80e-6'+1}
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=1 nf=8
XM4 out x vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=1 nf=8
XM5 tail ibias vss vss sky130_fd_pr__nfet_01v8 W=18 L={lp} nf=6
XM6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=6 L={lp} nf=2 m={560e-6/80e-6-6} mult={560e-6/80e-6-6}
.param wp={2*wpair}
.ends ota5t
.param wn=5
.end

* hostile corpus: a hierarchical design: own subcircuits defined before and after use, subcircuit parameters with defaults (wp=2) and instance overrides (half wp=80)
.subckt pairn d1 d2 g1 g2 s b w=1 l=1 nf=1
XA d1 g1 s b sky130_fd_pr__nfet_01v8 W={w} L={l} nf={nf}
XB d2 g2 s b sky130_fd_pr__nfet_01v8 W={w} L={l} nf={nf}
.ends pairn
.subckt ota5t vdd vss ibias inp inn out
XP x out inp inn tail vss pairn w=40 l=2 nf=8
XL x out vdd half wp=80
XB ibias tail vss bias
.ends ota5t
.subckt half a o s wp=2
XM3 a a s s sky130_fd_pr__pfet_01v8 W={wp} L=1 nf=8
XM4 o a s s sky130_fd_pr__pfet_01v8 W={wp} L=1 nf=8
.ends half
.subckt bias ib t s
XM5 t ib s s sky130_fd_pr__nfet_01v8 W=18 L=2 nf=6
XM6 ib ib s s sky130_fd_pr__nfet_01v8 W=6 L=2 nf=2
.ends bias

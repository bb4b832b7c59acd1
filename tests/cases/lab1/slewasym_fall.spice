* slewasym_fall: lab1_ota corpus case -- slewasym.spice with its two stage-2 halves swapped, so that the
*   FALLING edge of Vod = v(outp)-v(outn) is the slower one (slewasym's rising edge is).
* Everything is slewasym's (topology, sizing, hand estimates: see its header) but the outp half of stage 2
*   is now the 1/4-scale copy: XM6 = 40/0.5 nf=5, XM8 = 36/0.5 nf=9, XRZ1 L=12; the outn half full scale:
*   XM7 = 160/0.5 nf=20, XM9 = 144/0.5 nf=36, XRZ2 L=3.2. The circuit is slewasym mirrored about its axis
*   (outp <-> outn, inp <-> inn), and the slew bench drives the two inputs alike, so its edges trade
*   places: Vod FALLING now has outp fall on the weak class-A sink XM8, ~2x slower than the rising edge.
*   Correct but for its output common mode during the large step, which, as slewasym's, fails the row
*   vocm_slew (0.42 / 0.15 / 0.60 V at tt/ss/ff against 0.1 V).
* It is there so that the slew bench's smaller-of-the-two (slew_vps = min(rise, fall)) is held on a design
*   whose falling edge is the smaller, beside slewasym whose rising edge is.
.subckt lab1_ota vdd vss ibias inp inn outp outn cmsp cmsn vcmref
* bias: ibias diode (20 uA), pfet load bias pb, tail bias nt
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2
XMB1 pb ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2
XMB2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2
XMB3 nt pb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2
XMB4 nt nt vss vss sky130_fd_pr__nfet_01v8 W=32 L=1 nf=8
* stage 1: nfet pair XM1/XM2, fixed pfet loads XM3/XM4, tail XM5A (fixed) + XM5 (CMFB)
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 W=80 L=1 nf=20
XM2 d2 inn tail vss sky130_fd_pr__nfet_01v8 W=80 L=1 nf=20
XM3 d1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=52 L=2 nf=6
XM4 d2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=52 L=2 nf=6
XM5A tail nt vss vss sky130_fd_pr__nfet_01v8 W=120 L=1 nf=30
XM5 tail cmt vss vss sky130_fd_pr__nfet_01v8 W=56 L=0.5 nf=14
* stage 2: pfet common source XM6/XM7, nfet sinks XM8/XM9; Miller XCC1/XCC2 with nulling resistors XRZ1/XRZ2
XM6 outp d1 vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=5
XM7 outn d2 vdd vdd sky130_fd_pr__pfet_01v8 W=160 L=0.5 nf=20
XM8 outp ibias vss vss sky130_fd_pr__nfet_01v8 W=36 L=0.5 nf=9
XM9 outn ibias vss vss sky130_fd_pr__nfet_01v8 W=144 L=0.5 nf=36
XRZ1 d1 z1 vss sky130_fd_pr__res_high_po_1p41 L=12 mult=1 m=1
XCC1 outp z1 sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1
XRZ2 d2 z2 vss sky130_fd_pr__res_high_po_1p41 L=3.2 mult=1 m=1
XCC2 outn z2 sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1
* CMFB: sense resistors XRS1/XRS2 (bypassed by XCS1/XCS2) to cmx; error pair XMC1 (cmx) / XMC2 (vcmref) on XMC5;
*   XMC2 -> pfet diode XMC4 -> XMC6 -> nfet diode XMC7 -> tail share XM5
XRS1 cmsp cmx vss sky130_fd_pr__res_high_po_0p35 L=110 mult=1 m=1
XRS2 cmsn cmx vss sky130_fd_pr__res_high_po_0p35 L=110 mult=1 m=1
XCS1 cmsp cmx sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCS2 cmsn cmx sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XMC5 ctail ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2
XMC1 c1 cmx ctail vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2
XMC2 c2 vcmref ctail vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2
XMC3 c1 c1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMC4 c2 c2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMC6 cmt c2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2
XMC7 cmt cmt vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4
* start-up: XMS3 mirrors the CMFB sense-side current (XMC1 via diode XMC3) into sx against the 2.5 uA sink XMS4;
*   when it falls below 2.5 uA (output CM low: all-off or tail-in-triode state) sx drops, XMS5 lifts su over the
*   1.25 uA sink XMS6, and XM10/XM11 pull d1/d2 down; in normal operation sx ~ vdd, su ~ 0 V, XM10/XM11 off
XMS3 sx c1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMS4 sx ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMS5 su sx vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
XMS6 su ibias vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1
XM10 d1 su vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XM11 d2 su vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
.ends lab1_ota

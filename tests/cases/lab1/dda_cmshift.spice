* dda_cmshift: lab1_ota corpus case -- dda.spice with the two pairs of its differential-difference CMFB
*   merged: the sources of the sense devices XMC1 (cmsp) and XMC3 (cmsn) joined on sa, those of the
*   reference devices XMC2, XMC4 (vcmref) on sb, the two degeneration resistors in parallel between them
*   and the four tails as before. At zero differential signal sa1 = sb1 and sa2 = sb2 in dda by symmetry,
*   so this is dda there, node for node: every small-signal figure is dda's. Under a large differential
*   signal the sense side is no longer linear: XMC1 and XMC3 share a source, and the one with the higher
*   gate takes the sense side's current (its devices sit near weak inversion, 0.3 uA/um), so it senses
*   about the higher output, and the CMFB holds that near vcmref: the output common mode moves away from
*   vcmref by up to about 0.2 V minus n Ut ln 2 as Vod grows to +-0.4 V.
* Correct at zero signal and under small steps, and the case that showed this: at the slew bench's start
*   (Vod held at -0.4 V) its outputs follow the input while their common mode sits far from vcmref, which
*   the slew bench's latch test took for a latched op point. The row vocm_slew (the output common mode
*   during the slew bench's large step, at most 0.1 V from vcmref) fails it at every corner: -0.42 to
*   -0.45 V in the slew bench, whose inputs follow the outputs' common mode (the input pair's common-mode
*   path adds to the sense's shift), -0.14 to -0.18 V in dm_step, whose inputs are held.
.subckt lab1_ota vdd vss ibias inp inn outp outn cmsp cmsn vcmref
* bias and first stage
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=15 L=1 nf=3
XM5A tail ibias vss vss sky130_fd_pr__nfet_01v8 W=105 L=1 nf=21
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 W=120 L=1 nf=24
XM2 d2 inn tail vss sky130_fd_pr__nfet_01v8 W=120 L=1 nf=24
XM3 d1 cx vdd vdd sky130_fd_pr__pfet_01v8 W=45 L=1.5 nf=9
XM4 d2 cx vdd vdd sky130_fd_pr__pfet_01v8 W=45 L=1.5 nf=9
* start-up: steer the tail current into d1/d2 when the input common mode is low
XM10 d1 ibias tail vss sky130_fd_pr__nfet_01v8 W=50 L=1 nf=10
XM11 d2 ibias tail vss sky130_fd_pr__nfet_01v8 W=50 L=1 nf=10
* second stage and Miller compensation
XM6 outp d1 vdd vdd sky130_fd_pr__pfet_01v8 W=160 L=0.5 nf=32
XM7 outn d2 vdd vdd sky130_fd_pr__pfet_01v8 W=160 L=0.5 nf=32
XM8 outp ibias vss vss sky130_fd_pr__nfet_01v8 W=260 L=1 nf=52
XM9 outn ibias vss vss sky130_fd_pr__nfet_01v8 W=260 L=1 nf=52
XRZ1 d1 z1 vss sky130_fd_pr__res_high_po_1p41 L=2 mult=1 m=1
XCC1 outp z1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XRZ2 d2 z2 vss sky130_fd_pr__res_high_po_1p41 L=2 mult=1 m=1
XCC2 outn z2 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
* CMFB: the differential-difference pair with its two sense devices on one source node (sa) and its two
*   reference devices on the other (sb): one degenerated pair whose sense side is XMC1 || XMC3
XMC1 cx cmsp sa vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8
XMC3 cx cmsn sa vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8
XMC2 cy vcmref sb vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8
XMC4 cy vcmref sb vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8
XRD1 sa sb vss sky130_fd_pr__res_high_po_0p35 L=45 mult=1 m=1
XRD2 sa sb vss sky130_fd_pr__res_high_po_0p35 L=45 mult=1 m=1
XMC5 sa ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2
XMC7 sa ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2
XMC6 sb ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2
XMC8 sb ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2
XMX cx cx vdd vdd sky130_fd_pr__pfet_01v8 W=17.8 L=1.5 nf=3
XMY cy cy vdd vdd sky130_fd_pr__pfet_01v8 W=17.8 L=1.5 nf=3
.ends lab1_ota

* expect: fail pm_cmfb
* spec: lab1_ota
* The reference lab1_ota with its CMFB sensing the outputs inside the cell
* (RS1/RS2 and CS1/CS2 tied to outp/outn instead of cmsp/cmsn): the bench's
* in-phase probes then break no CM loop, and the CMFB row must fail.
.subckt lab1_ota vdd vss ibias inp inn outp outn cmsp cmsn vcmref
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4
XM5A tail ibias vss vss sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=25
XM5 tail cmt vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16
XM2 d2 inn tail vss sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16
XM3 d1 cmfb vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=1.5 nf=12
XM4 d2 cmfb vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=1.5 nf=12
XM10 d1 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XM11 d2 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XM6 outp d1 vdd vdd sky130_fd_pr__pfet_01v8 W=140 L=0.5 nf=14
XM7 outn d2 vdd vdd sky130_fd_pr__pfet_01v8 W=140 L=0.5 nf=14
XM8 outp ibias vss vss sky130_fd_pr__nfet_01v8 W=112 L=0.5 nf=56
XM9 outn ibias vss vss sky130_fd_pr__nfet_01v8 W=112 L=0.5 nf=56
XRZ1 d1 z1 vss sky130_fd_pr__res_high_po_1p41 L=3.315 mult=1 m=1
XCC1 outp z1 sky130_fd_pr__cap_mim_m3_1 W=28.745 L=28.745 MF=1 m=1
XRZ2 d2 z2 vss sky130_fd_pr__res_high_po_1p41 L=3.315 mult=1 m=1
XCC2 outn z2 sky130_fd_pr__cap_mim_m3_1 W=28.745 L=28.745 MF=1 m=1
XRS1 outp cmx vss sky130_fd_pr__res_high_po_0p35 L=100.245 mult=1 m=1
XRS2 outn cmx vss sky130_fd_pr__res_high_po_0p35 L=100.245 mult=1 m=1
XCS1 outp cmx sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
XCS2 outn cmx sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
XMC5 ctail ibias vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8
XMC1 cmfb cmx ctail vss sky130_fd_pr__nfet_01v8 W=21 L=0.5 nf=7
XMC2 cref vcmref ctail vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
XMC3 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 W=25 L=1.5 nf=5
XMC4 cref cref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1
XMC6 cmt cref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.3 nf=4
XMC7 cmt cmt vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4
.ends lab1_ota

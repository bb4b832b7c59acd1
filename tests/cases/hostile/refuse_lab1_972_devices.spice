* hostile corpus (lab 1): lab1_ota's reference, then 915 nfets held off (gate on vss) in 61 calls of
* a subcircuit of 15: 972 kit devices, under the old bound of 1000, far over the table's
.subckt lab1_ota vdd vss ibias inp inn outp outn cmsp cmsn vcmref
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4
XM5A tail ibias vss vss sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=25
XM5 tail cmt vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16
XM2 d2 inn tail vss sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16
XMD vss vss vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4
XM3 d1 cmfb vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=1.5 nf=12
XM4 d2 cmfb vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=1.5 nf=12
XM10 d1 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XM11 d2 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XM6 outp d1 vdd vdd sky130_fd_pr__pfet_01v8 W=140 L=0.5 nf=28
XM7 outn d2 vdd vdd sky130_fd_pr__pfet_01v8 W=140 L=0.5 nf=28
XM8 outp ibias vss vss sky130_fd_pr__nfet_01v8 W=112 L=0.5 nf=56
XM9 outn ibias vss vss sky130_fd_pr__nfet_01v8 W=112 L=0.5 nf=56
XRZ1A d1 rz1_1 vss sky130_fd_pr__res_high_po_2p85 L=0.865 mult=1 m=1
XRZ1B rz1_1 rz1_2 vss sky130_fd_pr__res_high_po_2p85 L=0.865 mult=1 m=1
XRZ1C rz1_2 rz1_3 vss sky130_fd_pr__res_high_po_2p85 L=0.865 mult=1 m=1
XRZ1D rz1_3 z1 vss sky130_fd_pr__res_high_po_2p85 L=0.865 mult=1 m=1
XCC1A z1 outp sky130_fd_pr__cap_mim_m3_1 W=21.3 L=21.3 MF=1 m=1
XCC1B z1 outp sky130_fd_pr__cap_mim_m3_1 W=21.3 L=21.3 MF=1 m=1
XRZ2A d2 rz2_1 vss sky130_fd_pr__res_high_po_2p85 L=0.865 mult=1 m=1
XRZ2B rz2_1 rz2_2 vss sky130_fd_pr__res_high_po_2p85 L=0.865 mult=1 m=1
XRZ2C rz2_2 rz2_3 vss sky130_fd_pr__res_high_po_2p85 L=0.865 mult=1 m=1
XRZ2D rz2_3 z2 vss sky130_fd_pr__res_high_po_2p85 L=0.865 mult=1 m=1
XCC2A z2 outn sky130_fd_pr__cap_mim_m3_1 W=21.3 L=21.3 MF=1 m=1
XCC2B z2 outn sky130_fd_pr__cap_mim_m3_1 W=21.3 L=21.3 MF=1 m=1
XRS1A cmsp rs1_1 vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XRS1B rs1_1 rs1_2 vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XRS1C rs1_2 rs1_3 vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XRS1D rs1_3 rs1_4 vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XRS1E rs1_4 rs1_5 vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XRS1F rs1_5 rs1_6 vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XRS1G rs1_6 rs1_7 vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XRS1H rs1_7 cmx vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XRS2A cmsn rs2_1 vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XRS2B rs2_1 rs2_2 vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XRS2C rs2_2 rs2_3 vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XRS2D rs2_3 rs2_4 vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XRS2E rs2_4 rs2_5 vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XRS2F rs2_5 rs2_6 vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XRS2G rs2_6 rs2_7 vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XRS2H rs2_7 cmx vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XCS1A cmsp cmx sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCS1B cmsp cmx sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCS2A cmsn cmx sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCS2B cmsn cmx sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XRZD1 vss vss vss sky130_fd_pr__res_high_po_2p85 L=0.865 mult=1 m=1
XRSD1 vss vss vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XRZD2 vss vss vss sky130_fd_pr__res_high_po_2p85 L=0.865 mult=1 m=1
XRSD2 vss vss vss sky130_fd_pr__res_high_po_0p35 L=10.84 mult=1 m=1
XMC5 ctail ibias vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8
XMC1 cmfb cmx ctail vss sky130_fd_pr__nfet_01v8 W=21 L=0.5 nf=7
XMC2 cref vcmref ctail vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
XMC3 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 W=25 L=1.5 nf=5
XMC4 cref cref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1
XMC6 cmt cref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.3 nf=4
XMC7 cmt cmt vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4
XOFF1 vss off15
XOFF2 vss off15
XOFF3 vss off15
XOFF4 vss off15
XOFF5 vss off15
XOFF6 vss off15
XOFF7 vss off15
XOFF8 vss off15
XOFF9 vss off15
XOFF10 vss off15
XOFF11 vss off15
XOFF12 vss off15
XOFF13 vss off15
XOFF14 vss off15
XOFF15 vss off15
XOFF16 vss off15
XOFF17 vss off15
XOFF18 vss off15
XOFF19 vss off15
XOFF20 vss off15
XOFF21 vss off15
XOFF22 vss off15
XOFF23 vss off15
XOFF24 vss off15
XOFF25 vss off15
XOFF26 vss off15
XOFF27 vss off15
XOFF28 vss off15
XOFF29 vss off15
XOFF30 vss off15
XOFF31 vss off15
XOFF32 vss off15
XOFF33 vss off15
XOFF34 vss off15
XOFF35 vss off15
XOFF36 vss off15
XOFF37 vss off15
XOFF38 vss off15
XOFF39 vss off15
XOFF40 vss off15
XOFF41 vss off15
XOFF42 vss off15
XOFF43 vss off15
XOFF44 vss off15
XOFF45 vss off15
XOFF46 vss off15
XOFF47 vss off15
XOFF48 vss off15
XOFF49 vss off15
XOFF50 vss off15
XOFF51 vss off15
XOFF52 vss off15
XOFF53 vss off15
XOFF54 vss off15
XOFF55 vss off15
XOFF56 vss off15
XOFF57 vss off15
XOFF58 vss off15
XOFF59 vss off15
XOFF60 vss off15
XOFF61 vss off15
.ends lab1_ota
.subckt off15 vss
XM1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM3 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM4 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM5 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM6 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM7 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM8 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM9 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM10 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM11 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM12 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM13 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM14 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM15 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends off15

* hostile corpus (lab 1): lab1_ota's reference with a ring oscillator of three inverters (six
* devices) on its supply: admitted by count, it forces the transient benches to tiny steps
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
XR1N r2 r1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XR1P r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XR2N r3 r2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XR2P r3 r2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XR3N r1 r3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XR3P r1 r3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends lab1_ota

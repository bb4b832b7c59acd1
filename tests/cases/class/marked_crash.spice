* marked_crash: tests/cases/lab1/tailcm.spice (a correct lab 1 OTA of its own topology) with one
* inert nfet more, XMCRASH, every terminal on vss. Graded by real ngspice it grades as tailcm does.
* crates/checker/tests/gradebook.rs grades it under a stand-in for ngspice that crashes (SIGSEGV)
* on any deck whose circuit holds an instance named XMCRASH, and runs the real ngspice on every
* other deck: the gradebook must make a row of a submission on which the simulator crashes.
.subckt lab1_ota vdd vss ibias inp inn outp outn cmsp cmsn vcmref
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4
XMNB pb ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2
XMP0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=2 nf=1
XM5A tail ibias vss vss sky130_fd_pr__nfet_01v8 W=34 L=0.5 nf=17
XM5 tail cmt vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 W=90 L=1 nf=18
XM2 d2 inn tail vss sky130_fd_pr__nfet_01v8 W=90 L=1 nf=18
XM3 d1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=2 nf=6
XM4 d2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=2 nf=6
XM6 outp d1 vdd vdd sky130_fd_pr__pfet_01v8 W=140 L=0.5 nf=14
XM7 outn d2 vdd vdd sky130_fd_pr__pfet_01v8 W=140 L=0.5 nf=14
XM8 outp ibias vss vss sky130_fd_pr__nfet_01v8 W=120 L=0.5 nf=60
XM9 outn ibias vss vss sky130_fd_pr__nfet_01v8 W=120 L=0.5 nf=60
XRZ1 d1 z1 vss sky130_fd_pr__res_high_po_1p41 L=3 mult=1 m=1
XCC1 z1 outp sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1 m=1
XRZ2 d2 z2 vss sky130_fd_pr__res_high_po_1p41 L=3 mult=1 m=1
XCC2 z2 outn sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 MF=1 m=1
XRS1 cmsp cmx vss sky130_fd_pr__res_high_po_0p35 L=120 mult=1 m=1
XRS2 cmsn cmx vss sky130_fd_pr__res_high_po_0p35 L=120 mult=1 m=1
XCS1 cmsp cmx sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCS2 cmsn cmx sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XMC5 ctail ibias vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8
XMC1 cmt cmx ctail vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4
XMC2 cref vcmref ctail vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4
XMP1 cmt pb vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=2 nf=3
XMC7 cmt cmt vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2
XMC4 cref cref vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=1 nf=4
XMC6 su cref vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=1 nf=4
XMS su ibias vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6
XM10 d1 su vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
XM11 d2 su vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
XMCRASH vss vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
.ends lab1_ota

* tailcm: fully differential two-stage Miller OTA, CMFB on the first-stage TAIL (sky130, 1.8 V)
* FAULT pair_short: input device XM2 two fingers short (W=90 nf=18 -> W=80 nf=16, same 5 um finger)
* topology: stage 1 nfet pair XM1/XM2 (gates inp/inn), pfet loads XM3/XM4 at a FIXED bias pb (ibias diode
*   XMB0 -> nfet XMNB -> pfet diode XMP0); tail = fixed part XM5A (ibias mirror) + CMFB share XM5.
*   Stage 2: pfet common source XM6/XM7, nfet sinks XM8/XM9; Miller caps XCC1/XCC2 with nulling resistors
*   XRZ1/XRZ2 (res_high_po). CMFB acts on the TAIL only: sense resistors XRS1/XRS2 (cmsp/cmsn -> cmx,
*   ~120 kOhm, bypassed by 0.1 pF XCS1/XCS2), error pair XMC1 (cmx) / XMC2 (vcmref) on 40 uA tail XMC5;
*   pfet XMP1 sources I0 = 30 uA into cmt, XMC1 sinks its share, the nfet diode XMC7 takes the rest and
*   XM5 mirrors it x4 into the tail. Sign: output CM up -> XMC1 up -> XMC7/XM5 down -> less pull-down
*   against the fixed loads -> d1/d2 up -> pfet CS XM6/XM7 conduct less -> outputs down (negative).
* start-up: the all-off state (outputs, hence inputs, at 0 V) is stable otherwise. XMC2's current
*   (pfet diode XMC4, mirror XMC6, 20 uA in operation, 40 uA with cmx low) against a 30 uA sink XMS at
*   node su: only with the output CM low does su rise and XM10/XM11 pull d1/d2 down; off (fA..nA) in use.
* hand sizing (gm/ID, kit tables): pair gm/ID ~18.7 at L=1, 58 uA/side -> gm1 = 1.08 mS (tt), 0.88 (ss);
*   Cc = 1.52 pF (27.4 um MIM) -> gm1/(2 pi Cc) = 114 MHz tt, 93 MHz ss. Stage 2: 300 uA/side, XM6
*   gm/ID ~10 at L=0.5 -> gm6 = 3.1 mS, C1 ~ 0.45 pF -> p2 = gm6/(CL+C1+CL C1/Cc) ~ 150 MHz;
*   Rz ~ 970 Ohm -> LHP zero 1/(Cc (Rz-1/gm6)) ~ 160 MHz on p2, p3 ~ 1/(Rz C1) ~ 360 MHz.
*   Loads gm/ID ~6 at L=2 (gm3/gm1 = 0.34). Pelgrom: pair 0.50 mV (+) loads 0.33 mV = 0.60 mV.
*   CMFB: G = 4 gm_MC1/2 = 0.69 mS (0.34 mS per side) -> CM crossing <= 36 MHz (measured ~24 MHz).
* Miller capacitors: XCC1, XCC2 (with XRZ1, XRZ2). Input pair: XM1 (gate inp), XM2 (gate inn).
.subckt lab1_ota vdd vss ibias inp inn outp outn cmsp cmsn vcmref
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4
XMNB pb ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2
XMP0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=2 nf=1
XM5A tail ibias vss vss sky130_fd_pr__nfet_01v8 W=34 L=0.5 nf=17
XM5 tail cmt vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 W=90 L=1 nf=18
XM2 d2 inn tail vss sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16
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
.ends lab1_ota

* FAULT: one input device two fingers short: XM1 W=96 nf=16 -> W=84 nf=14 (same 6 um fingers); XM2 unchanged.
* foldcas_pair_short (planted fault of foldcas): fully differential two-stage OTA, folded-cascode first stage + Miller second stage (sky130, 1.8 V)
* topology: nfet pair XM1/XM2 (tail XM5A fixed + XM5 from the CMFB) folded into pfet sources XM3/XM4 (L=4),
*   pfet cascodes XM12/XM13, nfet cascodes XM14/XM15 over nfet sinks XM10/XM11 (L=4); first-stage outputs y1/y2
*   drive nfet common-source XM6/XM7 with pfet current-source loads XM8/XM9.
* Miller capacitors: XCC1/XCC2 (1.2 pF MIM) with nulling resistors XRZ1/XRZ2 (res_high_po_1p41, ~0.97 kOhm), one per side.
* Input pair: XM1 (gate inp, drives outp side) / XM2 (gate inn), W=96 L=1 nf=16 (6 um fingers).
* bias (all from the ibias diode XMB0): XRNC in the ibias branch lifts the ibias pin to the nfet cascode gate
*   (Vgs(XMB0)+20uA*23k); pfet cascode gate vpc = replica diode XMPC1 minus 10 uA * XRPC; XMPT sets the top sources,
*   XMPB the second-stage loads and the CMFB source, XMBT the tail family.
* CMFB: sense resistors XRS1/XRS2 (92 kOhm, bypassed by XCS1/XCS2) from cmsp/cmsn to cmx; pair XMC1 (cmx) / XMC2
*   (vcmref) on XMC5; XMI0 (38 uA) minus XMC1's current flows in diode XMD, mirrored x3.7 into the tail share XM5.
* start-up: the plain loop has a stable latched state (outputs at 0 V, pair off, y high). XMR copies XMD's current
*   (11 uA normal, ~38 uA latched) against XMQ (~25 uA); when it wins, inverter XMIP/XMIN lifts det and XMSU1/XMSU2
*   pull y1/y2 down. Off (det = 0) in normal operation.
* sizing (gm/ID, tt 27 C): pair gm/ID 19.6 at 48 uA each -> gm1 = 0.95 mS (0.77 ss, 1.1 ff); Cc = 1.2 pF ->
*   GBW = gm1/(2 pi Cc) = 126 MHz tt, 102 MHz ss. Top sources 88 uA at gm/ID 6.2 (gm3/gm1 0.57), sinks 39 uA at
*   gm/ID 7.6 (gm10/gm1 0.31), cascodes 39 uA at gm/ID 12. Second stage 292 uA/side, XM6 gm/ID 15 (L=0.3),
*   gm6 = 4.4 mS -> p2 = gm6/(2 pi (CL + C1 + CL C1/Cc)) ~ 280 MHz; Rz = 0.97 k > 1/gm6 = 0.23 k puts a LHP zero
*   at 1/(2 pi Cc (Rz - 1/gm6)) ~ 180 MHz. Pelgrom: pair 0.49 mV, top 0.23 mV, sinks 0.17 mV -> sigma 0.56 mV.
*   Idd = 20 (ibias) + 87 (bias, CMFB, start-up) + 175 (stage 1) + 585 (stage 2) ~ 0.91 mA.
.subckt lab1_ota vdd vss ibias inp inn outp outn cmsp cmsn vcmref
* bias: nfet L=4 unit finger 5 um = 10 uA
XRNC ibias nb vss sky130_fd_pr__res_high_po_0p35 L=22 mult=1 m=1
XMB0 nb nb vss vss sky130_fd_pr__nfet_01v8 W=10 L=4 nf=2
XMB1 vpt nb vss vss sky130_fd_pr__nfet_01v8 W=10 L=4 nf=2
XMPT vpt vpt vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=4 nf=4
XMB3 vpc vnt vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMPC1 vq vq vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=4 nf=2
XRPC vq vpc vss sky130_fd_pr__res_high_po_0p35 L=18 mult=1 m=1
XMB2 vpb nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1
XMPB vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
XMPN vnt vpb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
XMBT vnt vnt vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
* first stage
XM1 x1 inp tail vss sky130_fd_pr__nfet_01v8 W=84 L=1 nf=14
XM2 x2 inn tail vss sky130_fd_pr__nfet_01v8 W=96 L=1 nf=16
XM5A tail vnt vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 nf=6
XM5 tail nn vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=4
XM3 x1 vpt vdd vdd sky130_fd_pr__pfet_01v8 W=108 L=4 nf=18
XM4 x2 vpt vdd vdd sky130_fd_pr__pfet_01v8 W=108 L=4 nf=18
XM12 y1 vpc x1 vdd sky130_fd_pr__pfet_01v8 W=18 L=0.3 nf=3
XM13 y2 vpc x2 vdd sky130_fd_pr__pfet_01v8 W=18 L=0.3 nf=3
XM14 y1 ibias s1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2
XM15 y2 ibias s2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2
XM10 s1 nb vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=4
XM11 s2 nb vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=4
* second stage
XM6 outp y1 vss vss sky130_fd_pr__nfet_01v8 W=54 L=0.3 nf=6
XM7 outn y2 vss vss sky130_fd_pr__nfet_01v8 W=54 L=0.3 nf=6
XM8 outp vpb vdd vdd sky130_fd_pr__pfet_01v8 W=120 L=0.5 nf=30
XM9 outn vpb vdd vdd sky130_fd_pr__pfet_01v8 W=120 L=0.5 nf=30
XRZ1 y1 z1 vss sky130_fd_pr__res_high_po_1p41 L=3 mult=1 m=1
XCC1 z1 outp sky130_fd_pr__cap_mim_m3_1 W=24.3 L=24.3 MF=1 m=1
XRZ2 y2 z2 vss sky130_fd_pr__res_high_po_1p41 L=3 mult=1 m=1
XCC2 z2 outn sky130_fd_pr__cap_mim_m3_1 W=24.3 L=24.3 MF=1 m=1
* CMFB
XRS1 cmsp cmx vss sky130_fd_pr__res_high_po_0p35 L=91 mult=1 m=1
XRS2 cmsn cmx vss sky130_fd_pr__res_high_po_0p35 L=91 mult=1 m=1
XCS1 cmsp cmx sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCS2 cmsn cmx sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XMC5 ct vnt vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 nf=6
XMC1 nn cmx ct vss sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=4
XMC2 dp vcmref ct vss sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=4
XMI0 nn vpb vdd vdd sky130_fd_pr__pfet_01v8 W=15.5 L=0.5 nf=4
XMD nn nn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
XMDP dp dp vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4
* start-up detector
XMR dt2 nn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
XMQ dt2 vpb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2
XMIP det dt2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
XMIN det dt2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMSU1 y1 det vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
XMSU2 y2 det vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
.ends lab1_ota

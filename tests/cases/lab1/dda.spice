* dda: fully differential two-stage Miller OTA, CMFB by a differential-difference pair (sky130, 1.8 V)
* Topology: stage 1 nfet pair XM1/XM2 (tail XM5A, a mirror of the ibias diode XMB0) with pfet loads
*   XM3/XM4 whose gates sit on cx, the diode XMX of the CMFB; stage 2 pfet common sources XM6/XM7
*   with nfet current-source loads XM8/XM9; Miller capacitors XCC1/XCC2 with nulling resistors
*   XRZ1/XRZ2 (res_high_po). CMFB: two source-degenerated nfet pairs, XMC1 (cmsp) / XMC2 (vcmref)
*   and XMC3 (cmsn) / XMC4 (vcmref), split tails XMC5..XMC8 and 46 kOhm XRD1/XRD2 between the
*   sources; drains of the sense devices XMC1+XMC3 joined on cx (pfet diode XMX, mirrored by the
*   loads XM3/XM4), of the reference devices XMC2+XMC4 on cy (diode XMY). Loop sign: output CM up ->
*   more current in XMX -> more load current -> d1/d2 up -> XM6/XM7 source less -> outputs down.
*   Start-up: XM10/XM11 (gate ibias, source on the tail) take the tail current into d1/d2 only when
*   the input common mode has fallen below about 0.6 V (all-off or latched state); in operation the
*   tail sits near 0.23 V and they carry about 0.1 uA each.
* Sizing (gm/ID, kit tables, tt 27 C): ibias 20 uA in XMB0 (L=1, 1.33 uA/um); tail 131 uA; pair
*   W/L=120/1 at 0.55 uA/um, gm/ID 19, gm1 = 1.27 mS; loads pfet 45/1.5 at gm/ID 7.6 (gm3/gm1 0.40);
*   stage 2: 354 uA per side, XM6 160/0.5 at gm/ID 10 (gm6 = 3.56 mS), XM8 260/1.
*   Cc = 1.82 pF (30x30 MIM): GBW = gm1/(2 pi Cc) = 111 MHz; Rz = 738 Ohm > 1/gm6 = 281 Ohm puts
*   the zero at 191 MHz (LHP), p2 ~ 160 MHz, p3 = 1/(2 pi Rz C1) ~ 390 MHz: PM ~ 69 deg.
*   A1 = 119, A2 = 56: 76 dB. Offset (Pelgrom): pair 0.43 mV, loads 1.0 mV x 0.40 -> 0.59 mV.
*   CMFB: 12.6 uA per pair device, Gm of both pairs into cx 36 uS (1/(R + 2/gm) per pair),
*   load/diode current ratio 2.6: CM UGF = 2.6 x 36 uS / (2 pi Cc) ~ 8 MHz (6.8 measured), the cx
*   pole ~ 30 MHz. The degeneration keeps the CM transconductance at 100 to 167 % of its
*   small-signal value out to +-0.2 V per side (DM-to-CM shift there 26 to 35 mV), 57 to 75 %
*   at +-0.4 V. Supply current 0.91 mA.
* Miller capacitors: XCC1, XCC2 (nulling resistors XRZ1, XRZ2). Input pair: XM1, XM2.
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
* CMFB: differential-difference pair (two degenerated nfet pairs, outputs summed)
XMC1 cx cmsp sa1 vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8
XMC2 cy vcmref sa2 vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8
XRD1 sa1 sa2 vss sky130_fd_pr__res_high_po_0p35 L=45 mult=1 m=1
XMC5 sa1 ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2
XMC6 sa2 ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2
XMC3 cx cmsn sb1 vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8
XMC4 cy vcmref sb2 vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8
XRD2 sb1 sb2 vss sky130_fd_pr__res_high_po_0p35 L=45 mult=1 m=1
XMC7 sb1 ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2
XMC8 sb2 ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2
XMX cx cx vdd vdd sky130_fd_pr__pfet_01v8 W=17.8 L=1.5 nf=3
XMY cy cy vdd vdd sky130_fd_pr__pfet_01v8 W=17.8 L=1.5 nf=3
.ends lab1_ota

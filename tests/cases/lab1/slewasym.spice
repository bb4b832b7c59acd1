* slewasym: lab1_ota corpus case -- a fully differential two-stage Miller OTA with CMFB, correct at rest, whose
*   DIFFERENTIAL slew differs by design between the rising and falling edge of Vod = v(outp)-v(outn).
* Topology: stage 1 nfet pair XM1/XM2 (input pair) with fixed pfet current-source loads XM3/XM4; tail =
*   fixed XM5A + CMFB share XM5. Stage 2: pfet common source XM6/XM7, class-A nfet sinks XM8/XM9.
*   Miller capacitors XCC1/XCC2 with nulling resistors XRZ1/XRZ2. CMFB: sense resistors XRS1/XRS2 (bypass
*   XCS1/XCS2) to cmx, error pair XMC1/XMC2 on XMC5, XMC2 -> XMC4 -> XMC6 -> XMC7 -> XM5. Start-up: XMS3..XMS6,
*   XM10/XM11 (below).
* THE ASYMMETRY (invisible at DC): the outn half of stage 2 is a 1/4-scale copy of the outp half: XM7 = 40/0.5
*   nf=5 against XM6 = 160/0.5 nf=20 (same 8 um fingers), XM9 = 36/0.5 nf=9 against XM8 = 144/0.5 nf=36 (same
*   4 um fingers): 92 uA against 368 uA at the same current density, so XM6/XM7 need the same Vsg, d1 = d2 at
*   balance and there is no systematic offset (0.4 pV / 1.5 uV / 1.0 uV at tt/ss/ff); XRZ2 is scaled to
*   the lower gm7 (L=12, ~2.8 kOhm, against L=3.2). Same Miller Cc on both sides, 2 pF load on each.
* Hand estimate of the edges (I_L = 63 uA per load, Cc ~ 1.46 pF, I8 = 368 uA, I9 = 92 uA, C_out ~ 2.3 pF):
*   Vod FALLING (outp falls, outn rises): both outputs Miller-limited, I_L/Cc = 43 V/us each -> ~86 V/us.
*   Vod RISING (outp rises, outn falls): XM7 is cut off and outn falls on the class-A sink, which must also
*   take the I_L that XM4 pushes through XCC2: (I9 - I_L)/C_out = (92-63)u/2.3p ~ 13 V/us; outp rises
*   at <= 43 V/us (less as the CMFB cuts the tail when the CM rises): Vod ~ 26..56 V/us, ~40 V/us.
*   -> the RISING edge of Vod is the slower one, by ~2x.
* Measured (own plateau deck tools/myslew.sp: levels = means of the settled plateaus; and the snapshot
*   slew bench), rise / fall in V/us: tt 41.8 / 83.7 (2.00x), ss 47.3 / 82.0 (1.73x), ff 38.2 / 69.0 (1.80x);
*   both edges settle to 1 % within ~80 ns of the edge. The slow edge swings the output CM (0.62..1.32 V tt,
*   0.59..1.49 V ff) and the start-up circuit fires for a moment, ~35 ns after the edge at tt and ff.
*   That swing fails the row vocm_slew (the output CM during the slew bench's step, at most 0.1 V from
*   vcmref: 0.42 / 0.15 / 0.60 V at tt/ss/ff): unequal halves that slew at unequal rates move the common
*   mode by half the difference of their slopes while they slew. Its slew figures are still held.
* Sizing (gm/ID, hand): pair W/L = 80/1 (gm/ID ~18 tt), gm1 = 1.13 / 0.93 / 1.31 mS (tt/ss/ff);
*   gm1/(2 pi Cc) = 123 / 102 / 143 MHz; gm6 = 3.7 mS, gm7 = 0.92 mS; p2 (outp half) ~ 157 MHz, Rz1 ~ 0.74 kOhm
*   (LHP zero ~ 230 MHz). A1 ~ 116, A2 ~ 40 -> ~73 dB. Idd ~ 0.68 mA.
* Start-up: XMS3 mirrors the CMFB sense-side current (XMC1, diode XMC3) into sx against the 2.5 uA sink XMS4;
*   when it drops below 2.5 uA (output CM low: the all-off state or the tail-in-triode state) XMS5 lifts su
*   over the 1.25 uA sink XMS6 and XM10/XM11 pull d1/d2 down. In normal operation su ~ 0 V: XM10/XM11 off.
* Checker (snapshot, tt/ss/ff): gain 72.9/69.5/74.5 dB, gbw 136/99/185 MHz, pm 70.0/70.0/68.1 deg,
*   pm_cmfb 65.3/63.3/68.4 deg, idd 684/686/682 uA, startup 1.1/10.1/11.5 mV, MC sigma 0.61 mV.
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
XM6 outp d1 vdd vdd sky130_fd_pr__pfet_01v8 W=160 L=0.5 nf=20
XM7 outn d2 vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=5
XM8 outp ibias vss vss sky130_fd_pr__nfet_01v8 W=144 L=0.5 nf=36
XM9 outn ibias vss vss sky130_fd_pr__nfet_01v8 W=36 L=0.5 nf=9
XRZ1 d1 z1 vss sky130_fd_pr__res_high_po_1p41 L=3.2 mult=1 m=1
XCC1 outp z1 sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1
XRZ2 d2 z2 vss sky130_fd_pr__res_high_po_1p41 L=12 mult=1 m=1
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

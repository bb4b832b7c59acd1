* latch: lab1_ota corpus case -- a fully differential two-stage Miller OTA with CMFB that has a correct
*   operating point but NO start-up help, so it LATCHES (all-off) on a plain supply ramp at tt, ss and ff.
* Topology: stage 1 nfet pair XM1/XM2 (input pair) with FIXED pfet current-source loads XM3/XM4 (gate pb
*   from the bias mirror); tail = fixed XM5A (bias nt) + CMFB share XM5. Stage 2: pfet common source
*   XM6/XM7, nfet sinks XM8/XM9. Miller capacitors XCC1/XCC2 with nulling resistors XRZ1/XRZ2.
*   CMFB: sense resistors XRS1/XRS2 (bypass XCS1/XCS2) from the sense ports to cmx, error pair XMC1 (cmx)
*   / XMC2 (vcmref) on XMC5; XMC2 -> pfet diode XMC4 -> XMC6 -> nfet diode XMC7 -> XM5 (the CMFB sets
*   the tail; the loads are fixed).
* Sizing (gm/ID, hand): I_L = 63 uA per side (loads L=2, gm/ID ~7), tail 68 uA (XM5A) + 58 uA (XM5);
*   pair W/L = 80/1 at 0.8 uA/um (gm/ID ~18 tt): gm1 = 1.13 / 0.93 / 1.31 mS (tt/ss/ff op);
*   Cc = 27 x 27 um MIM ~ 1.46 pF: gm1/(2 pi Cc) = 123 / 102 / 143 MHz; stage 2 368 uA per side,
*   gm6 = 3.7 mS, p2 ~ gm6 Cc/(C1 C2 + Cc (C1+C2)) ~ 157 MHz (C1 ~ 0.5 pF, C2 ~ 2.4 pF);
*   Rz (1p41, L=3.2) ~ 0.74 kOhm > 1/gm6 = 0.27 kOhm: LHP zero ~ 230 MHz. A1 ~ 116, A2 ~ 44 -> ~74 dB.
*   Idd ~ 0.96 mA. Offset: pair WL = 80 um^2, loads WL = 104 um^2 -> Pelgrom ~0.6-0.7 mV.
* WHY IT LATCHES: with every node at 0 V (uic) and vdd ramping, the load gate pb starts at 0 V, so XM3/XM4
*   are on from the first moment and d1/d2 follow vdd; XM6/XM7 (gate d1/d2, source vdd) stay off and the
*   sinks XM8/XM9 hold outp/outn at vss. The outputs are the inputs (unity feedback), so XM1/XM2 have
*   Vgs = 0 and are off; the CMFB, seeing the output CM at 0 V, drives XM5 to its maximum (cmt high), but
*   the tail node sits at 0 V and carries no current. Every node is actively held: d1/d2 = vdd by the
*   ON loads (nothing can pull them down: the only pull-down is the pair, which is off), outputs = vss by
*   the ON sinks, pair off because its gates are the outputs. The state is self-consistent and stable;
*   there is no start-up device (no sink on d1/d2, nothing that injects current when the CM is low).
*   startup bench (own run of benches/lab1_ota/startup.sp, 10 us): outputs 4e-9 / 3e-9 / 1e-8 V at
*   tt / ss / ff, d1 = d2 = vdd, tail 0 V, startup_vocm_err = -0.900 V at all three corners.
* THE CORRECT OP POINT EXISTS: found with .nodeset on the internal nodes (values from an op of the
*   ac_ol circuit, input CM held at 0.9 V): tt/ss/ff d1 = 0.656/0.607/0.755 V, tail = 0.210/0.238/0.190 V,
*   outputs 0.899/0.909/0.889 V; a 10 us transient started there (with a 20 uA x 100 ns CM kick) stays
*   there. At it (own decks = the snapshot benches + internal nodesets), tt / ss / ff:
*   dc_gain 74.2 / 70.9 / 75.7 dB, gbw 152 / 110 / 214 MHz, pm 73.7 / 73.8 / 70.8 deg,
*   pm_cmfb 64.6 / 63.5 / 66.7 deg (CM ugf 19 / 16 / 21 MHz), offset_sys ~0 (symmetric),
*   idd 958 / 964 / 952 uA, vocm_err -1.1 / +10.2 / -11.5 mV, slew 74 / 81 / 71 V/us (both edges);
*   MC (30 runs, seed 42, tt_mm): offset sigma 0.71 mV, CMRR min 89.9 dB, PSRR min 85.8 dB.
* A second, unstable false state also exists (output CM ~0.69 V at ss, tail in triode, CMFB saturated):
*   the tail current falls with the input CM, a positive CM path; the snapshot op bench lands on it at ss.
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
XM7 outn d2 vdd vdd sky130_fd_pr__pfet_01v8 W=160 L=0.5 nf=20
XM8 outp ibias vss vss sky130_fd_pr__nfet_01v8 W=144 L=0.5 nf=36
XM9 outn ibias vss vss sky130_fd_pr__nfet_01v8 W=144 L=0.5 nf=36
XRZ1 d1 z1 vss sky130_fd_pr__res_high_po_1p41 L=3.2 mult=1 m=1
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
.ends lab1_ota

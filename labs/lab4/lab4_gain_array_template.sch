v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {lab4_gain_array: your gain resistor array in an inverting stage. Copy this file to lab4_gain_array.sch (labs/lab4/README.md), place labs/lab1/lab1_ota.sym once named xota and the kit's resistors, MIM capacitors and fets named as the SPICE template names them, keep the pins.} -200 -560 0 0 0.4 0.4 {}
T {Lab 4: the gain resistor array, -40 to 0 dB in 0.5 dB steps, as the input
resistor of a fully differential inverting stage on your lab 1 OTA, its
switches at the OTA's virtual ground (the baseband LPF paper, section 3,
Fig. 4b). Fill in the devices, keep the ports, their order and the
instance names below.
Grade it with: target/debug/umcheck --spec specs/lab4_gain_array.toml --work build/check <this file>

Ports:
  vdd vss        1.8 V supply (the checker also runs 1.62 V at 125 C and
                 1.98 V at -40 C)
  ibias          the bench pushes 20 uA from vdd into this pin (your OTA's bias)
  inp inn        inputs, common mode 0.9 V
  outp outn      outputs; the bench loads each with 2 pF
  vcmref         the output common-mode reference (0.9 V from the bench)
  g0 .. g6       the setting k in binary (g0 the LSB), a bit at the supply
                 or 0 V: k = 0 is 0 dB, k = 80 is -40 dB, each step -0.5 dB;
                 codes 81 to 127 are not settings

The checker sets each setting k = 0 .. 80 on g6 .. g0 and grades the gain
(its real part at 1 kHz, (outp - outn) / (inp - inn), positive) against
-k/2 dB, and each step against -0.5 dB, at tt, ss and ff and over 30
mismatch draws; and the third harmonic at 0 dB of a 0.8 V peak-to-peak
differential tone at 0.5 MHz.

The stage, each side p and n (inp's summing node SA drives outn):
  RFP, RFN      the feedback resistor, the opposite output back into the
                summing node (lab 2's first biquad's Rb, 26.02 kohm)
  CFP, CFN      a capacitor across it (the 3.6 MHz setting's pole)
  RS<P|N><k>_<j> Rin: a string of res_high_po pieces from the input, tap
                k (node t<k><p|n>) at Rf x 10^(k/40); RS<P|N>0_1 the first
                piece, equal to Rf (0 dB), RS<P|N>1_1 the segment to tap 1
                (the Monte Carlo's Pelgrom check reads these four and RF*_1)
  switches      from each tap to the summing node, at the virtual ground,
                gated by a decoder of g0 .. g6 you draw from the kit's fets
                (the reference: a tap switch onto its group of eight, the
                group's switch onto the summing node). Size them at ss,
                125 C, 1.62 V, where the nfet at 0.9 V is nearly off (about
                126 kohm um): scale each with the conductance it carries so
                that every setting keeps the same share of Ron.

Rules the checker holds you to: lab 1's (devices of the kit only, sizes in the
kit's bins, no ideal elements, no .include, .lib or .control lines; at most
1000 kit devices after flattening, 4000 nets, 8 levels; m at most 64, nf at
most 128) and this table's count bounds.
  sky130_fd_pr__res_high_po_1p41  three pins (a b substrate) L=<um>
  sky130_fd_pr__cap_mim_m3_1      W=<um> L=<um> mult=<units> m=<units>
  sky130_fd_pr__nfet_01v8         d g s b W=<um> L=<um> nf=<fingers>
  sky130_fd_pr__pfet_01v8         d g s b W=<um> L=<um> nf=<fingers>} 200 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -500 0 0 {name=p100 lab=vdd}
C {devices/iopin.sym} -200 -460 0 0 {name=p101 lab=vss}
C {devices/ipin.sym} -200 -420 0 0 {name=p102 lab=ibias}
C {devices/ipin.sym} -200 -380 0 0 {name=p103 lab=inp}
C {devices/ipin.sym} -200 -340 0 0 {name=p104 lab=inn}
C {devices/opin.sym} -200 -300 0 0 {name=p105 lab=outp}
C {devices/opin.sym} -200 -260 0 0 {name=p106 lab=outn}
C {devices/ipin.sym} -200 -220 0 0 {name=p107 lab=vcmref}
C {devices/ipin.sym} -200 -180 0 0 {name=p108 lab=g0}
C {devices/ipin.sym} -200 -140 0 0 {name=p109 lab=g1}
C {devices/ipin.sym} -200 -100 0 0 {name=p110 lab=g2}
C {devices/ipin.sym} -200 -60 0 0 {name=p111 lab=g3}
C {devices/ipin.sym} -200 -20 0 0 {name=p112 lab=g4}
C {devices/ipin.sym} -200 20 0 0 {name=p113 lab=g5}
C {devices/ipin.sym} -200 60 0 0 {name=p114 lab=g6}

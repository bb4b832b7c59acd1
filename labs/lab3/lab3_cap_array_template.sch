v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {lab3_cap_array: your capacitor array in a first-order section. Copy this file to lab3_cap_array.sch (labs/lab3/README.md), place labs/lab1/lab1_ota.sym once named xota and the kit's resistors, MIM capacitors and nfets named as the SPICE template names them, keep the pins.} -200 -560 0 0 0.4 0.4 {}
T {Lab 3: a 9-bit binary-weighted MIM capacitor array with its nfet switches
and its capacitor-bypass switches (the baseband LPF paper's Fig. 5b), in
the first-order fully differential active-RC section of the paper's
section 3 (Fig. 5a) on your lab 1 OTA. Fill in the
devices, keep the ports, their order and the instance names below.
Grade it with: target/debug/umcheck --spec specs/lab3_cap_array.toml --work build/check <this file>

Ports:
  vdd vss        1.8 V supply (the checker also runs 1.62 V at 125 C with the kit's
                 high resistors and MIM, 1.98 V at -40 C with the low ones)
  ibias          the bench pushes 20 uA from vdd into this pin (your OTA's bias)
  inp inn        inputs, common mode 0.9 V
  outp outn      outputs; the bench loads each with 2 pF
  vcmref         the output common-mode reference (0.9 V from the bench)
  d0 .. d8       the array's code, a bit at the supply or 0 V: bit i switches 2^i
                 units in on each side
  cb_en          the capacitor-bypass switches' enable: high, each off bit's node
                 is tied to the output its capacitor hangs on (the iip3 and
                 floating benches take it low and high; the others hold it low)

The checker sets each cut-off setting k x 0.3 MHz by its code (the table's
params code_1 .. code_12: lab 2's synthesis, 459 units at 0.3 MHz to 38 at
3.6 MHz) and grades the -3 dB frequency against 1.2131 x the setting at the
corner's own RC product (units of 1.41 x 3.67 um res_high_po and 5 x 5 um
MIM): put the pole 1 / (2 pi R C) there with R in whole resistor units.

The section, each side p and n (inp's summing node SA drives outn):
  RINP, RINN   input into the summing node (Rin = R for 0 dB)
  RFP, RFN     the opposite output back into the summing node
  bit i        C<i><P|N>_<k>: 2^i cap_mim_m3_1 units from the output to node
               x<i><p|n>; MS<i><P|N>_<k>: an nfet_01v8 switch from that node to
               the summing node, gate on d<i>. Bits 0 and 1 as single-unit
               instances (XC0P_1; XC1P_1, XC1P_2, ...): the unit-capacitor
               mismatch row compares them. Size the switches so that their
               on-resistance moves the 3.6 MHz setting's pole by little at ss,
               125 C, 1.62 V (the summing node sits at 0.9 V).
  bypass i     MB<i><P|N>: an nfet_01v8 from node x<i><p|n> to the output that
               side's capacitors hang on (outn for P, outp for N), on while bit i
               is off and cb_en is high: gate NOR(d<i>, not cb_en), static CMOS
               of the kit's nfet and pfet on vdd and vss. The floating bench
               reads nodes x0p and x8p and the switch XMS0P_1 by these names.
Each resistor a chain of series units named R..<P|N>_1, _2, ...

Rules the checker holds you to: lab 1's (devices of the kit only, sizes in the
kit's bins, no ideal elements, no .include, .lib or .control lines; at most
1000 kit devices after flattening, 4000 nets, 8 levels; m at most 64, nf at
most 128).
  sky130_fd_pr__res_high_po_1p41  three pins (a b substrate) L=<um>
  sky130_fd_pr__cap_mim_m3_1      W=<um> L=<um> mult=<units> m=<units>
  sky130_fd_pr__nfet_01v8         d g s b W=<um> L=<um> nf=<fingers>} 200 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -500 0 0 {name=p100 lab=vdd}
C {devices/iopin.sym} -200 -460 0 0 {name=p101 lab=vss}
C {devices/ipin.sym} -200 -420 0 0 {name=p102 lab=ibias}
C {devices/ipin.sym} -200 -380 0 0 {name=p103 lab=inp}
C {devices/ipin.sym} -200 -340 0 0 {name=p104 lab=inn}
C {devices/opin.sym} -200 -300 0 0 {name=p105 lab=outp}
C {devices/opin.sym} -200 -260 0 0 {name=p106 lab=outn}
C {devices/ipin.sym} -200 -220 0 0 {name=p107 lab=vcmref}
C {devices/ipin.sym} -200 -180 0 0 {name=p108 lab=d0}
C {devices/ipin.sym} -200 -140 0 0 {name=p109 lab=d1}
C {devices/ipin.sym} -200 -100 0 0 {name=p110 lab=d2}
C {devices/ipin.sym} -200 -60 0 0 {name=p111 lab=d3}
C {devices/ipin.sym} -200 -20 0 0 {name=p112 lab=d4}
C {devices/ipin.sym} -200 20 0 0 {name=p113 lab=d5}
C {devices/ipin.sym} -200 60 0 0 {name=p114 lab=d6}
C {devices/ipin.sym} -200 100 0 0 {name=p115 lab=d7}
C {devices/ipin.sym} -200 140 0 0 {name=p116 lab=d8}
C {devices/ipin.sym} -200 180 0 0 {name=p117 lab=cb_en}

v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {lab2_biquads: your two Tow-Thomas biquads. Copy this file to lab2_biquads.sch (labs/lab2/README.md), place labs/lab1/lab1_ota.sym four times named xota11, xota12, xota21, xota22 and the kit's resistors and MIM capacitors named as the SPICE template names them, keep the pins.} -200 -560 0 0 0.4 0.4 {}
T {Lab 2: 4th-order 0.1 dB Chebyshev low-pass, two fully differential
Tow-Thomas biquads on your lab 1 OTA. Fill in the devices, keep the ports,
their order and the instance names below (the noise rows find Ra2 and the
last op-amp by them).
Grade it with: target/debug/umcheck --spec specs/lab2_biquads.toml --work build/check <this file>

Ports:
  vdd vss        1.8 V supply (the checker also runs 1.62 V at 125 C with the kit's
                 high resistors and MIM, 1.98 V at -40 C with the low ones)
  ibias          the bench pushes 20 uA from vdd into this pin; mirror it to each OTA
  inp inn        inputs, common mode 0.9 V
  outp outn      outputs (the last OTA's); the bench loads each with 2 pF
  vcmref         the output common-mode reference (0.9 V from the bench): every OTA's

The OTA is a subcircuit you bring: paste your lab 1 OTA below as .subckt lab1_ota
with lab 1's ports (vdd vss ibias inp inn outp outn cmsp cmsn vcmref), or the
reference's (the lab1_ota subcircuit of build/lab1_ota/lab1_ota.spice after
`make`). The checker also grades the subcircuit XOTA22 calls on its own with
lab 1's noise bench: eq. 3 takes that OTA's input noise. Tie each OTA's sense
ports cmsp/cmsn to its own outputs.

Biquad k (k = 1 the low-Q section, Q 0.62; k = 2 the high-Q one, Q 2.18), each
side p and n, the names of the baseband LPF paper (section 2, Fig. 1):
  RINk  input into the first OTA's summing node (sets the gain, Rb/Rin = 1)
  RQk, CQk across the first OTA (the lossy integrator; RQ sets Q)
  RAk   the first OTA's output into the second OTA's summing node
  CIk   across the second OTA (the lossless integrator; Ra, Rb and C set f0)
  RBk   the second OTA's output back into the first summing node, crossed
        (p side from the n output: the fully differential circuit needs no inverter)
Each resistor a chain of series units named R..<k><p|n>_1, _2, ...; each
capacitor units in parallel named C..<k><p|n>_1, ... (eqs. 2 and 3 read the
p side's chains: one chain in series, one set of parallel units). Size them
from crates/filter (the synthesis: Design::reference() gives the units).

Rules the checker holds you to: lab 1's (devices of the kit only, sizes in the
kit's bins, no ideal elements, no .include, .lib or .control lines; at most
1000 kit devices after flattening, 4000 nets, 8 levels).
  sky130_fd_pr__res_high_po_1p41  three pins (a b substrate) L=<um>
  sky130_fd_pr__cap_mim_m3_1      W=<um> L=<um> mult=<units> m=<units>} 200 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -500 0 0 {name=p100 lab=vdd}
C {devices/iopin.sym} -200 -460 0 0 {name=p101 lab=vss}
C {devices/ipin.sym} -200 -420 0 0 {name=p102 lab=ibias}
C {devices/ipin.sym} -200 -380 0 0 {name=p103 lab=inp}
C {devices/ipin.sym} -200 -340 0 0 {name=p104 lab=inn}
C {devices/opin.sym} -200 -300 0 0 {name=p105 lab=outp}
C {devices/opin.sym} -200 -260 0 0 {name=p106 lab=outn}
C {devices/ipin.sym} -200 -220 0 0 {name=p107 lab=vcmref}

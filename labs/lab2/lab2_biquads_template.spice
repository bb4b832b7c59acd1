* Lab 2: 4th-order 0.1 dB Chebyshev low-pass, two fully differential
* Tow-Thomas biquads on your lab 1 OTA. Fill in the devices, keep the ports,
* their order and the instance names below (the noise rows find Ra2 and the
* last op-amp by them).
* Grade it with: target/debug/umcheck --spec specs/lab2_biquads.toml --work build/check <this file>
*
* Ports:
*   vdd vss        1.8 V supply (the checker also runs 1.62 V at 125 C with the kit's
*                  high resistors and MIM, 1.98 V at -40 C with the low ones)
*   ibias          the bench pushes 20 uA from vdd into this pin; mirror it to each OTA
*   inp inn        inputs, common mode 0.9 V
*   outp outn      outputs (the last OTA's); the bench loads each with 2 pF
*   vcmref         the output common-mode reference (0.9 V from the bench): every OTA's
*
* The OTA is a subcircuit you bring: paste your lab 1 OTA below as .subckt lab1_ota
* with lab 1's ports (vdd vss ibias inp inn outp outn cmsp cmsn vcmref), or the
* reference's (the lab1_ota subcircuit of build/lab1_ota/lab1_ota.spice after
* `make`). The checker also grades the subcircuit XOTA22 calls on its own with
* lab 1's noise bench: eq. 3 takes that OTA's input noise. Tie each OTA's sense
* ports cmsp/cmsn to its own outputs.
*
* Biquad k (k = 1 the low-Q section, Q 0.62; k = 2 the high-Q one, Q 2.18), each
* side p and n, the names of the baseband LPF paper (section 2, Fig. 1):
*   RINk  input into the first OTA's summing node (sets the gain, Rb/Rin = 1)
*   RQk, CQk across the first OTA (the lossy integrator; RQ sets Q)
*   RAk   the first OTA's output into the second OTA's summing node
*   CIk   across the second OTA (the lossless integrator; Ra, Rb and C set f0)
*   RBk   the second OTA's output back into the first summing node, crossed
*         (p side from the n output: the fully differential circuit needs no inverter)
* Each resistor a chain of series units named R..<k><p|n>_1, _2, ...; each
* capacitor units in parallel named C..<k><p|n>_1, ... (eqs. 2 and 3 read the
* p side's chains: one chain in series, one set of parallel units). Size them
* from crates/filter (the synthesis: Design::reference() gives the units).
*
* Rules the checker holds you to: lab 1's (devices of the kit only, sizes in the
* kit's bins, no ideal elements, no .include, .lib or .control lines; at most
* 1000 kit devices after flattening, 4000 nets, 8 levels).
*   sky130_fd_pr__res_high_po_1p41  three pins (a b substrate) L=<um>
*   sky130_fd_pr__cap_mim_m3_1      W=<um> L=<um> mult=<units> m=<units>
.subckt lab2_biquads vdd vss ibias inp inn outp outn vcmref
* bias: ibias into an nfet diode, mirrored to a pfet diode and four pfet copies
* XMBN ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=? L=? nf=?
* XMP1 ib11 pb vdd vdd sky130_fd_pr__pfet_01v8 W=? L=? nf=?
* biquad 1: inputs inp/inn, outputs mp/mn
* XRIN1P_1 inp rin1p_1 vss sky130_fd_pr__res_high_po_1p41 L=?
* XRQ1P_1 o1p1 rq1p_1 vss sky130_fd_pr__res_high_po_1p41 L=?
* XCQ1P_1 sa1 o1p1 sky130_fd_pr__cap_mim_m3_1 W=? L=? mult=? m=?
* XRA1P_1 o1p1 ra1p_1 vss sky130_fd_pr__res_high_po_1p41 L=?
* XCI1P_1 sc1 mp sky130_fd_pr__cap_mim_m3_1 W=? L=? mult=? m=?
* XRB1P_1 mn rb1p_1 vss sky130_fd_pr__res_high_po_1p41 L=?
* XOTA11 vdd vss ib11 sb1 sa1 o1p1 o1n1 o1p1 o1n1 vcmref lab1_ota
* XOTA12 vdd vss ib12 sd1 sc1 mp mn mp mn vcmref lab1_ota
* biquad 2: inputs mp/mn, outputs outp/outn
* XOTA21 vdd vss ib21 sb2 sa2 o1p2 o1n2 o1p2 o1n2 vcmref lab1_ota
* XOTA22 vdd vss ib22 sd2 sc2 outp outn outp outn vcmref lab1_ota
.ends lab2_biquads

* your lab 1 OTA (lab 1's ports, in lab 1's order)
.subckt lab1_ota vdd vss ibias inp inn outp outn cmsp cmsn vcmref
.ends lab1_ota

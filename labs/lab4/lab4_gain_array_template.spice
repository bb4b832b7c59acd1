* Lab 4: the gain resistor array, -40 to 0 dB in 0.5 dB steps, as the input
* resistor of a fully differential inverting stage on your lab 1 OTA, its
* switches at the OTA's virtual ground (the baseband LPF paper, section 3,
* Fig. 4b). Fill in the devices, keep the ports, their order and the
* instance names below.
* Grade it with: target/debug/umcheck --spec specs/lab4_gain_array.toml --work build/check <this file>
*
* Ports:
*   vdd vss        1.8 V supply (the checker also runs 1.62 V at 125 C and
*                  1.98 V at -40 C)
*   ibias          the bench pushes 20 uA from vdd into this pin (your OTA's bias)
*   inp inn        inputs, common mode 0.9 V
*   outp outn      outputs; the bench loads each with 2 pF
*   vcmref         the output common-mode reference (0.9 V from the bench)
*   g0 .. g6       the setting k in binary (g0 the LSB), a bit at the supply
*                  or 0 V: k = 0 is 0 dB, k = 80 is -40 dB, each step -0.5 dB;
*                  codes 81 to 127 are not settings
*
* The checker sets each setting k = 0 .. 80 on g6 .. g0 and grades the gain
* (its real part at 1 kHz, (outp - outn) / (inp - inn), positive) against
* -k/2 dB, and each step against -0.5 dB, at tt, ss and ff and over 30
* mismatch draws; and the third harmonic at 0 dB of a 0.8 V peak-to-peak
* differential tone at 0.5 MHz.
*
* The stage, each side p and n (inp's summing node SA drives outn):
*   RFP, RFN      the feedback resistor, the opposite output back into the
*                 summing node (lab 2's first biquad's Rb, 26.02 kohm)
*   CFP, CFN      a capacitor across it (the 3.6 MHz setting's pole)
*   RS<P|N><k>_<j> Rin: a string of res_high_po pieces from the input, tap
*                 k (node t<k><p|n>) at Rf x 10^(k/40); RS<P|N>0_1 the first
*                 piece, equal to Rf (0 dB), RS<P|N>1_1 the segment to tap 1
*                 (the Monte Carlo's Pelgrom check reads these four and RF*_1)
*   switches      from each tap to the summing node, at the virtual ground,
*                 gated by a decoder of g0 .. g6 you draw from the kit's fets
*                 (the reference: a tap switch onto its group of eight, the
*                 group's switch onto the summing node). Size them at ss,
*                 125 C, 1.62 V, where the nfet at 0.9 V is nearly off (about
*                 126 kohm um): scale each with the conductance it carries so
*                 that every setting keeps the same share of Ron.
*
* Rules the checker holds you to: lab 1's (devices of the kit only, sizes in the
* kit's bins, no ideal elements, no .include, .lib or .control lines; at most
* 1000 kit devices after flattening, 4000 nets, 8 levels; m at most 64, nf at
* most 128) and this table's count bounds.
*   sky130_fd_pr__res_high_po_1p41  three pins (a b substrate) L=<um>
*   sky130_fd_pr__cap_mim_m3_1      W=<um> L=<um> mult=<units> m=<units>
*   sky130_fd_pr__nfet_01v8         d g s b W=<um> L=<um> nf=<fingers>
*   sky130_fd_pr__pfet_01v8         d g s b W=<um> L=<um> nf=<fingers>
.subckt lab4_gain_array vdd vss ibias inp inn outp outn vcmref g0 g1 g2 g3 g4 g5 g6
* XRFP_1 outn sa vss sky130_fd_pr__res_high_po_1p41 L=?
* XCFP_1 sa outn sky130_fd_pr__cap_mim_m3_1 W=? L=? mult=? m=?
* XRSP0_1 inp t0p vss sky130_fd_pr__res_high_po_1p41 L=?
* XRSP1_1 t0p t1p vss sky130_fd_pr__res_high_po_1p41 L=?
* XOTA vdd vss ibias sa sb outp outn outp outn vcmref lab1_ota
.ends lab4_gain_array

* your lab 1 OTA (lab 1's ports, in lab 1's order)
.subckt lab1_ota vdd vss ibias inp inn outp outn cmsp cmsn vcmref
.ends lab1_ota

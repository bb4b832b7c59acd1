* Lab 5, part 1: the analog half of the RC-against-clock tuning loop (the
* baseband LPF paper, section 5, Fig. 8, eqs. 9 and 10): a replica resistor
* sets I1 = Vref / R, a mirror charges the tuning capacitor array with
* I2 = I1 for one clock period, and a dynamic comparator tells whether the
* capacitor passed Vref. Fill in the devices, keep the ports, their order
* and the two input-pair names below. The ports and their timing are
* labs/lab5/README.md's.
* Grade it with: target/debug/umcheck --spec specs/lab5_aft.toml --work build/check <this file>
*
* Ports:
*   vdd vss        1.8 V supply (the checker also runs 1.62 V at 125 C and
*                  1.98 V at -40 C)
*   ibias          the bench pushes 20 uA from vdd into this pin
*   vref           0.6 V from the bench
*   clk            the reference clock, period 1 us; your comparator evaluates
*                  on its falling edge while s2 is high
*   s0 s1 s2       the phases: s0 empties the capacitor, s1 charges it for
*                  exactly one period, s2 joins it to the comparator
*   t0 .. t5       the 6-bit code, t5 the MSB: a high bit switches its units in
*   vcap           the capacitor's top plate (the comparator benches drive it
*                  through a switch that opens while s2 is high)
*   cmp            high when vcap was above vref at the decision, held until
*                  the next one; the benches load it with 10 fF
*
* What the checker grades (specs/lab5_aft.toml): the comparator's offset
* sigma over 30 mismatch draws (at most 2 mV), its systematic offset (at most
* 1 mV at tt, ss and ff) and its decision time at 1 mV of overdrive (at most
* 10 ns), each decision a compare phase as the loop makes it, vcap floating
* on your array at code 27; a decision not resolved within half a clock
* period is a fail. The benches read the op points of your comparator's input
* pair by these names (Pelgrom's cross-check):
*   XMIA           the input device on vcap's side (its gate on the node S2
*                  joins to vcap)
*   XMIB           the input device on the reference's side
* With the search (labs/lab5/aft_search.v) co-simulated, the checker also
* grades R C after tuning against the period over nine RC spread settings
* (at most 5 % at tt, ss, ff and over the draws); its benches read the
* replica by these names (R = vr / I1, and C from I2 and the charge time):
*   XM1            the pfet whose drain current I1 flows into the replica
*                  resistor
*   XM2            the pfet whose drain current I2 charges the capacitor
*   vr             the replica resistor's top node
*
* Rules the checker holds you to: devices of the kit only, sizes in the kit's
* bins, no ideal elements, no .include, .lib or .control lines; at most 132
* kit devices after flattening and 96 nets (1.5 times the reference's); m at
* most 64, nf at most 128.
*   sky130_fd_pr__res_high_po_1p41  three pins (a b substrate) L=<um>
*   sky130_fd_pr__cap_mim_m3_1      two pins (top bottom) W=<um> L=<um> mult=<units> m=<units>
*   sky130_fd_pr__nfet_01v8         d g s b W=<um> L=<um> nf=<fingers>
*   sky130_fd_pr__pfet_01v8         d g s b W=<um> L=<um> nf=<fingers>
.subckt lab5_aft_analog vdd vss ibias vref clk s0 s1 s2 t0 t1 t2 t3 t4 t5 vcap cmp
* XR1 vr r1 vss sky130_fd_pr__res_high_po_1p41 L=?
* XM1 m1d g vdd vdd sky130_fd_pr__pfet_01v8 W=? L=? nf=?
* XM2 m2d g vdd vdd sky130_fd_pr__pfet_01v8 W=? L=? nf=?
* XS0 vcap s0 vss vss sky130_fd_pr__nfet_01v8 W=? L=? nf=?
* XS1 nd s1 vcap vss sky130_fd_pr__nfet_01v8 W=? L=? nf=?
* XS2 vcap s2 cin vss sky130_fd_pr__nfet_01v8 W=? L=? nf=?
* XCF_1 vcap vss sky130_fd_pr__cap_mim_m3_1 W=? L=? mult=? m=?
* XMIA pa cin tn vdd sky130_fd_pr__pfet_01v8 W=? L=? nf=?
* XMIB pb rin tn vdd sky130_fd_pr__pfet_01v8 W=? L=? nf=?
.ends lab5_aft_analog

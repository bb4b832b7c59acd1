v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {lab5_aft_analog: the analog half of lab 5's tuning loop. Copy this file to lab5_aft_analog.sch (labs/lab5/README.md), place the kit's resistors, MIM capacitors, nfets and pfets named as the SPICE template names them, keep the pins.} -200 -560 0 0 0.4 0.4 {}
T {Lab 5, part 1: the analog half of the RC-against-clock tuning loop (the
baseband LPF paper, section 5, Fig. 8, eqs. 9 and 10): a replica resistor
sets I1 = Vref / R, a mirror charges the tuning capacitor array with
I2 = I1 for one clock period, and a dynamic comparator tells whether the
capacitor passed Vref. Fill in the devices, keep the ports, their order
and the two input-pair names below. The ports and their timing are
labs/lab5/README.md's.
Grade it with: target/debug/umcheck --spec specs/lab5_aft.toml --work build/check <this file>

Ports:
  vdd vss        1.8 V supply (the checker also runs 1.62 V at 125 C and
                 1.98 V at -40 C)
  ibias          the bench pushes 20 uA from vdd into this pin
  vref           0.6 V from the bench
  clk            the reference clock, period 1 us; your comparator evaluates
                 on its falling edge while s2 is high
  s0 s1 s2       the phases: s0 empties the capacitor, s1 charges it for
                 exactly one period, s2 joins it to the comparator
  t0 .. t5       the 6-bit code, t5 the MSB: a high bit switches its units in
  vcap           the capacitor's top plate (the comparator benches drive it
                 through a switch that opens while s2 is high)
  cmp            high when vcap was above vref at the decision, held until
                 the next one; the benches load it with 10 fF

What the checker grades (specs/lab5_aft.toml): the comparator's offset
sigma over 30 mismatch draws (at most 2 mV), its systematic offset (at most
1 mV at tt, ss and ff) and its decision time at 1 mV of overdrive (at most
10 ns), each decision a compare phase as the loop makes it, vcap floating
on your array at code 27; a decision not resolved within half a clock
period is a fail. The benches read the op points of your comparator's input
pair by these names (Pelgrom's cross-check):
  XMIA           the input device on vcap's side (its gate on the node S2
                 joins to vcap)
  XMIB           the input device on the reference's side
With the search (labs/lab5/aft_search.v) co-simulated, the checker also
grades R C after tuning against the period over nine RC spread settings
(at most 5 % at tt, ss, ff and over the draws); its benches read the
replica by these names (R = vr / I1, and C from I2 and the charge time):
  XM1            the pfet whose drain current I1 flows into the replica
                 resistor
  XM2            the pfet whose drain current I2 charges the capacitor
  vr             the replica resistor's top node

Rules the checker holds you to: devices of the kit only, sizes in the kit's
bins, no ideal elements, no .include, .lib or .control lines; at most 132
kit devices after flattening and 96 nets (1.5 times the reference's); m at
most 64, nf at most 128.
  sky130_fd_pr__res_high_po_1p41  three pins (a b substrate) L=<um>
  sky130_fd_pr__cap_mim_m3_1      two pins (top bottom) W=<um> L=<um> mult=<units> m=<units>
  sky130_fd_pr__nfet_01v8         d g s b W=<um> L=<um> nf=<fingers>
  sky130_fd_pr__pfet_01v8         d g s b W=<um> L=<um> nf=<fingers>} 200 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -500 0 0 {name=p100 lab=vdd}
C {devices/iopin.sym} -200 -460 0 0 {name=p101 lab=vss}
C {devices/ipin.sym} -200 -420 0 0 {name=p102 lab=ibias}
C {devices/ipin.sym} -200 -380 0 0 {name=p103 lab=vref}
C {devices/ipin.sym} -200 -340 0 0 {name=p104 lab=clk}
C {devices/ipin.sym} -200 -300 0 0 {name=p105 lab=s0}
C {devices/ipin.sym} -200 -260 0 0 {name=p106 lab=s1}
C {devices/ipin.sym} -200 -220 0 0 {name=p107 lab=s2}
C {devices/ipin.sym} -200 -180 0 0 {name=p108 lab=t0}
C {devices/ipin.sym} -200 -140 0 0 {name=p109 lab=t1}
C {devices/ipin.sym} -200 -100 0 0 {name=p110 lab=t2}
C {devices/ipin.sym} -200 -60 0 0 {name=p111 lab=t3}
C {devices/ipin.sym} -200 -20 0 0 {name=p112 lab=t4}
C {devices/ipin.sym} -200 20 0 0 {name=p113 lab=t5}
C {devices/opin.sym} -200 60 0 0 {name=p114 lab=vcap}
C {devices/opin.sym} -200 100 0 0 {name=p115 lab=cmp}

* A behavioural stand-in for lab 5's analog half (lab5_aft_analog's ports
* and timing, labs/lab5/README.md), for the co-simulation benches' own
* tests: no kit device, every figure known by hand.
*   the array: C = (101 + code) x 1 pF, the replica R = 1 us / (128.5 pF),
*   so R C meets the 1 us period half-way between codes 27 and 28 and the
*   found code's charge time is tx = (101 + code) / 128.5 x 1 us exactly;
*   I2 = vref / R into vcap while s1 is high, vcap shorted (100 ohm) while
*   s0 is high;
*   the comparator: on clk's falling edge while s2 is high, cmp takes
*   vcap > vref + vos (vos = 0 here), held until the next decision;
*   the replica the benches read by name (labs/lab5/README.md): XM1 and
*   XM2 two kit pfets alike, their drains held at vref (vr is vref):
*   I2 / I1 is 1 but for their Monte Carlo mismatch.
* Never a product: the reference is transistors only.
.subckt lab5_aft_analog vdd vss ibias vref clk s0 s1 s2 t0 t1 t2 t3 t4 t5 vcap cmp
.param nf=101 cu=1e-12 rr={1e-6/(128.5*1e-12)} vos=0
Bcode code vss v = (v(t0,vss) > v(vdd,vss)/2) + 2*(v(t1,vss) > v(vdd,vss)/2) + 4*(v(t2,vss) > v(vdd,vss)/2) + 8*(v(t3,vss) > v(vdd,vss)/2) + 16*(v(t4,vss) > v(vdd,vss)/2) + 32*(v(t5,vss) > v(vdd,vss)/2)
* the array as 1 pF charged by I2 x 1 pF / C(code)
Cfix vcap vss 1p
Rleak vcap vss 1e12
Bchg vss vcap i = (v(s1,vss) > v(vdd,vss)/2) ? v(vref,vss) / rr * 1e-12 / ((nf + v(code,vss)) * cu) : 0
Bdis vcap vss i = (v(s0,vss) > v(vdd,vss)/2) ? v(vcap,vss) / 100 : 0
Bdec dec vss v = (v(vcap,vss) > v(vref,vss) + vos) ? 1 : 0
Rcode code vss 1meg
Rdec dec vss 1meg
aadc [dec s2 clk] [ddec ds2 dclk] tob
.model tob adc_bridge(in_low=0.5 in_high=0.5)
aninv dclk dclkb inv1
.model inv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aev [ds2 dclkb] dev and1
.model and1 d_and(rise_delay=1e-12 fall_delay=1e-12)
aff ddec dev NULL NULL dq dqb ff1
.model ff1 d_dff(clk_delay=1e-9)
adac [dq] [cmpb] tov
.model tov dac_bridge(out_low=0 out_high=1.8 t_rise=1e-9 t_fall=1e-9)
Bcmp cmp vss v = v(cmpb) * v(vdd,vss) / 1.8
Rcmpb cmpb vss 1meg
Evr vr vss vref vss 1
Em2 m2 vss vref vss 1
Eg gg vss vdd vss 0.25
XM1 vr gg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=8 nf=4
XM2 m2 gg vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=8 nf=4
.ends

# Lab 5: automatic frequency tuning (the analog half)

The RC-against-clock-period loop of the baseband LPF paper (section 5,
Fig. 8, eqs. 9 and 10): a replica resistor sets I1 = Vref / R, a current
mirror charges the tuning capacitor array with I2 = I1 for exactly one
clock period, and a dynamic comparator tells whether the capacitor's
voltage passed Vref. The 6-bit search that sets the array's code is
written in Verilog (the digital half) and drives this subcircuit's phase
and code inputs; the table is `specs/lab5_aft.toml`.

## What you hand in

One SPICE file, started from `lab5_aft_analog_template.spice` (or, in
xschem, `xschem --rcfile labs/lab5/xschemrc`, `lab5_aft_analog_template.sch`
copied to `lab5_aft_analog.sch`, netlisted with "Top level is a .subckt"):
the subcircuit below, kit devices only, the comparator's input pair named
`XMIA` (vcap's side) and `XMIB` (the reference's). Grade it with
`target/debug/umcheck --spec specs/lab5_aft.toml --work build/check <file>`.
The reference is `crates/cells/src/lab5_aft` (sizing and hand analysis).

## The analog half's subcircuit

    .subckt lab5_aft_analog vdd vss ibias vref clk s0 s1 s2 t0 t1 t2 t3 t4 t5 vcap cmp

Kit devices only. The ports, in this order:

| port | direction | meaning and timing |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V (1.62 V at ss, 1.98 V at ff) and ground |
| `ibias` | in | 20 uA into the pin (to a diode-connected nfet inside): the replica's amplifier |
| `vref` | in | the reference, 0.6 V: the replica resistor's voltage and the comparator's reference input |
| `clk` | in | the reference clock, period 1 us (the RC the loop tunes to); the comparator evaluates on its falling edge during a compare phase |
| `s0` | in, from the search | S0, discharge: while high, the capacitor's top plate (`vcap`) is shorted to `vss` |
| `s1` | in, from the search | S1, charge: while high, the mirror's current I2 flows into the capacitor; while low it is steered to `vss` (the mirror stays on). Its high time is the charge interval: it must rise on one rising edge of `clk` and fall on the next, exactly one period |
| `s2` | in, from the search | S2, compare: while high, `vcap` is connected to the comparator's input (while low that input is held at `vref`) |
| `t0` .. `t5` | in, from the search | the 6-bit tuning code, `t5` the MSB: the array's capacitance is C = (NF + code) x Cu (NF fixed units and the code's units, the figures in `crates/cells/src/lab5_aft`); a code bit high switches its units in |
| `vcap` | out (test point) | the capacitor's top plate; benches may observe it, and the comparator benches drive it (with `s0`, `s1` low and `s2` high) |
| `cmp` | out, to the search | the comparator's decision: high when `vcap` was above `vref` at the decision (the capacitor charged past Vref: RC below the period, so the search should add capacitance: raise the code) |

Logic levels are `vss` and `vdd`. Every input but `ibias` and `vref` is a
logic input: a gate, no load to speak of.

### One comparison, three clock periods

The search changes `s0`, `s1`, `s2` and `t0` .. `t5` only at rising
edges of `clk`, one phase per period, in this order:

1. reset: `s0` high for one period (the code may change at its start;
   the capacitor is empty when it ends);
2. charge: `s1` high for exactly one period, `s0` and `s2` low, the
   code held: the capacitor charges to Vcap = I2 T / C (eq. 9);
3. compare: `s2` high for one period, the code held. While `clk` is high
   (the first half) the comparator is in reset; on the falling edge of
   `clk` it evaluates (inside: evaluate = `s2` and not `clk`). Its
   decision reaches `cmp` within the table's cmp_delay (10 ns) of that
   falling edge and is held there by the output latch (the comparator's
   reset does not disturb it) until the next compare's decision. The
   search samples `cmp` on the rising edge of `clk` that ends the compare
   phase, half a period after the decision began: a decision not resolved
   by then is a fail, never a guess.

At the flip point of eq. 10, RC = T: for codes below it `cmp` reads 1,
from it on 0.

Two things the search must keep (the benches keep them too):

- `s2` low for at least one period before the first compare and between
  any two compares (the reset and the charge give two): the comparator's
  reference input sits on a hold capacitor that is charged to `vref`
  while `s2` is low;
- the code changes only at the start of a reset phase (never while `s1`
  or `s2` is high); an off bit's units keep their own charge, so the
  code may change whatever `vcap` holds then.

The phases are the search's to make (the digital half), as is the count
of periods per comparison; the analog half makes only the comparator's
evaluate clock from `clk` and `s2`, so that every decision starts on a
falling edge of the reference clock.

## What the analog half gives the search

Figures of `um build lab5_aft` at d05f919 (`datasheets/lab5_aft.md`):

- the decision reaches `cmp` 1.90, 2.74 and 1.14 ns after `clk` falls at
  tt, ss and ff (1 mV of overdrive), far inside the half period the search
  waits;
- the comparator's trip point, referred to `vcap`, is 0.56, 0.76 and
  0.63 mV below `vref` after a low decision and 0.4 mV nearer `vref`
  after a high one (the ramp bench); its mismatch sigma is 1.06 mV
  (30 draws at tt);
- with the code held, `cmp` reads 1 below code 27, 21 and 30 at tt, ss and
  ff and 0 from there on; eq. 10 with the kit's R and C puts the flip at
  27.50, 21.18 and 30.15 (the circuit's lies 0.6 to 0.8 codes lower: the
  switches' and the comparator's capacitance on `vcap` that eq. 9 leaves
  out);
- the array reaches R C from 0.786 to 1.276 of the period at tt (one code
  is 0.78 % of R C). By eq. 10 with the kit's R and C, the requirements'
  +-20 % spread lands inside the code range at every corner, with under a
  code to spare at its ends (ff with -20 %: 0.07 of a code; ss with
  +20 %: 0.8 of a code, which the circuit's flip, 0.6 to 0.8 codes below
  eq. 10's, nearly takes): there the search ends on code 63 or 0, a step
  or less from R C = T (crates/cells/src/lab5_aft::range,
  crates/flow/tests/lab5.rs::analog_half_is_the_hand_design).

## The search (the digital half)

`aft_search.v`: the 6-bit successive-approximation search, Verilog.

    module aft_search (input clk, start, cmp, output s0, s1, s2, output [5:0] t, output done)

- `start` low resets it (code 0, `done` low, `s0`, `s1`, `s2` low) at
  each rising edge of `clk`; the first rising edge that sees `start`
  high begins a search; the code then holds until `start` falls.
- One bit is three periods, most significant bit first: reset (`s0`,
  the bit under trial set in `t` at its start), charge (`s1`, exactly
  one period), compare (`s2`; the analog half's comparator decides on
  the falling edge). At the rising edge that ends the compare the bit is
  kept if `cmp` is high (the capacitor passed vref: RC is short of the
  period, more capacitance is needed), dropped if low, and the next
  reset begins.
- A search is 18 periods (the table's `search_cycles`): the edge that
  first sees `start` begins the first reset, and the 18th edge after it
  takes the last answer and raises `done`. `s2` is low for the two
  periods before every compare, and the code changes only at a reset's
  start, as the analog half asks above.
- The code it settles on is the largest code whose charge after one
  period still passes vref: RC at that code is at most one code step
  (0.6 to 1.0 % of the period over the array) short of the period, less
  the comparator's offset over vref.

`aft_search_tb.v` is its Icarus testbench: a comparator model answers
from a target code (1 while the code under trial is at most the
target), on the falling edge of `clk` while `s2` is high, as the analog
half does; each of the 64 targets must come back in exactly `CYCLES`
periods (18, set from the table by the test), the bits tried most
significant first, `s1` high exactly one period per bit, never two of
`s0`, `s1`, `s2` at once, the code still from a reset to its decision;
and a comparator that never answers 1 gives code 0. To run it by hand:

    iverilog -g2012 -s aft_search_tb -o tb.vvp labs/lab5/aft_search_tb.v labs/lab5/aft_search.v && vvp -n tb.vvp

The loop co-simulated (benches/lab5_aft/tune.sp): ngspice runs the
analog half and Icarus runs this file through ngspice's d_cosim (each
run compiles it: the table's `[[cosim]]`); the nine spread settings of
the table's sweep, -20 % to +20 %, are set as the clock period T / (1 + s)
(the loop sees RC only against the period) and run one after another in
one transient; after each search the bench charges the found code once
more, alone, and times the capacitor to vref: that time against the
period is the charge path's residual. The rows grade R C itself: the
charge time is C vref / I2, and R = vr / I1, so R C against the period
is that residual times (I2 / I1) (vr / vref), the mirror's and the
replica amplifier's parts, which no port shows. The loop's benches read
them by name at the transient's end, so the analog half keeps these
names: `XM1`, the pfet whose drain current I1 flows into the replica
resistor; `XM2`, the pfet whose drain current I2 charges the capacitor;
`vr`, the replica resistor's top node. A netlist without them gets no
residual (a fail). rc_residual is graded at tt, ss, ff; rc_residual_mc
over the Monte Carlo, one ngspice process per draw.

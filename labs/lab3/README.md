# Lab 3: the switched capacitor array

The array that steps the filter's cut-off from 0.3 to 3.6 MHz in 0.3 MHz
steps: nine binary-weighted bits of MIM unit capacitors, each bit in series
with its nfet switch, measured in the first-order fully differential
active-RC section of the baseband LPF paper (section 3, Fig. 5a) on your
lab 1 OTA. Its table is `specs/lab3_cap_array.toml`; `target/debug/um
lab-table lab3_cap_array` prints its rows. Part 2 adds the
capacitor-bypass switches of the paper's Fig. 5b on `cb_en` and measures
the in-band IIP3 with and without them (the rows iip3_no_cb, iip3_cb and
iip3_cb_gain: printed beside the paper's 32 dBm, 47 dBm and 15 dB,
compared and never graded), and why they help (the floating bench:
the off bit's node and its switch's leakage with and without them).

## What you hand in

One SPICE file, started from `lab3_cap_array_template.spice`:

- `.subckt lab3_cap_array vdd vss ibias inp inn outp outn vcmref d0 d1 d2
  d3 d4 d5 d6 d7 d8 cb_en`, the table's ports (by name, any order);
- your OTA as `.subckt lab1_ota` with lab 1's ports, its sense ports tied
  to its own outputs;
- the instance names of the template: bit i's capacitor units
  `XC<i><P|N>_<k>` from the output to the bit's node, its switch
  `XMS<i><P|N>_<k>` from there to the summing node with its gate on `d<i>`,
  bits 0 and 1 as single-unit instances (the unit-capacitor mismatch row
  reads `XC0P_1`, `XC1P_1`, `XC1P_2` and the n side's by these names);
- bit i's bypass switch `XMB<i><P|N>` from the bit's node to the output
  that side's capacitors hang on, on while the bit is off and `cb_en` is
  high (the floating bench reads the nodes `x0p`, `x8p` and the switch
  `XMS0P_1` by these names).

In xschem: `xschem --rcfile labs/lab3/xschemrc`, copy
`lab3_cap_array_template.sch` to `lab3_cap_array.sch`, place
`labs/lab1/lab1_ota.sym` once and the kit's res_high_po, MIM and nfet
symbols, named as above; netlist with "Top level is a .subckt" and hand in
that netlist with your OTA's subcircuit in it.

## How to size it

Work it as `crates/cells/src/lab3_cap_array` does:

1. The codes. The checker applies to each setting k x 0.3 MHz the code
   the table gives (`code_1` .. `code_12`, 459 units at 0.3 MHz to 38 at
   3.6 MHz): lab 2's synthesis keeps the resistors and scales the
   capacitor as 12 / k (`crates/filter::settings_table`, biquad 2's
   column). What rounding to whole units leaves is at most half a unit:
   0.7 % at the highest settings.
2. The section. Put the pole 1 / (2 pi R C(code)) at 1.2131 x the setting
   (the table's convention: the Chebyshev -3 dB point of lab 2's filter)
   with Rin = R. The rows take the cut-off at the corner's own RC product
   (units of 1.41 x 3.67 um res_high_po and 5 x 5 um MIM): the RC spread is
   lab 5's to tune out, not yours.
3. The switches. Each switch sits at the summing node (0.9 V), its gate at
   the supply: at ss, 125 C, 1.62 V the kit's nfet is nearly off there
   (about 126 kohm um of on-resistance, 14 times tt's). Scale bit i's
   switch 2^i times the unit's so that every bit has the same Ron C: the
   array then moves the pole by Ron(unit) C(unit) / (R C(code)), largest at
   the smallest code. Their drains load the summing node, so wider is not
   free either.

4. The bypass (part 2). An off bit's node x has no DC path but leakage:
   it settles where the off switch's subthreshold current from the
   summing node (the paper's eq. 6) meets the junctions' leakage, 0.1 to
   0.4 V, and swings with the output through the bit's capacitor. When it
   swings below 0 V the switch's gate stands above its source and the
   current grows exponentially into the summing node: third-order
   products. A switch from x to the output (the capacitor's other plate)
   holds x at the output's common mode while the bit is off; it carries
   only leakage, so the smallest nfet does. Its gate: NOR(d<i>, not
   cb_en). The iip3 bench's head says how the intercept is read.

## What it is graded on

`target/debug/umcheck --spec specs/lab3_cap_array.toml --work build/check mine.spice`
admits it as lab 1's checker does (kit devices only, sizes in the kit's
bins, no ideal element, no .include, .lib or .control; at most 1000 kit
devices after flattening, 4000 nets, 8 levels, m at most 64, nf at most
128), then runs, at tt, ss (the kit's high resistors and MIM, 125 C,
1.62 V) and ff (low ones, -40 C, 1.98 V) and in a 30-draw mismatch Monte
Carlo:

| bench | rows |
|---|---|
| settings | the cut-off error at each of the twelve settings (the row: the worst) |
| settings_mc | the same over the draws |
| array | the array's DNL from each bit's capacitance |
| array_mc | the DNL over the draws, and the unit-capacitor mismatch (bit 1's two units over twice bit 0's one) |

The reference's figures, each setting at each corner: `datasheets/lab3_cap_array.md`.

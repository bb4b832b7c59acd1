# Lab 3: the switched capacitor array (part 1)

The array that steps the filter's cut-off from 0.3 to 3.6 MHz in 0.3 MHz
steps: nine binary-weighted bits of MIM unit capacitors, each bit in series
with its nfet switch, measured in the first-order fully differential
active-RC section of the baseband LPF paper (section 3, Fig. 5a) on your
lab 1 OTA. Its table is `specs/lab3_cap_array.toml`; `target/debug/um
lab-table lab3_cap_array` prints its rows. Part 2 (the capacitor-bypass
switches of the paper's Fig. 5b and the IIP3 with and without them) comes
later: its rows are pending and the `cb_en` pin stays unconnected.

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
  reads `XC0P_1`, `XC1P_1`, `XC1P_2` and the n side's by these names).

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

# Lab 4: the gain resistor array

The filter's input resistor as a switched array that sets the gain from
-40 to 0 dB in 0.5 dB steps, its switches at the OTA's virtual ground
(the baseband LPF paper, section 3, Fig. 4b), measured in a fully
differential inverting stage on your lab 1 OTA with lab 2's first
biquad's feedback resistor, and compared against the same array with its
switches at the output. Its table is `specs/lab4_gain_array.toml`;
`target/debug/um lab-table lab4_gain_array` prints its rows.

## What you hand in

One SPICE file, started from `lab4_gain_array_template.spice`:

- `.subckt lab4_gain_array vdd vss ibias inp inn outp outn vcmref g0 g1 g2
  g3 g4 g5 g6`, the table's ports (by name, any order);
- your OTA as `.subckt lab1_ota` with lab 1's ports, its sense ports tied
  to its own outputs;
- the instance names of the template: the feedback resistors `XRFP_1`,
  `XRFN_1`, each string's first piece `XRSP0_1` (equal to Rf) and the
  segment to tap 1 `XRSP1_1` (and the n side's): the Monte Carlo's
  Pelgrom check reads them.

In xschem: `xschem --rcfile labs/lab4/xschemrc`, copy
`lab4_gain_array_template.sch` to `lab4_gain_array.sch`, place
`labs/lab1/lab1_ota.sym` once and the kit's res_high_po, MIM and fet
symbols, named as above; netlist with "Top level is a .subckt" and hand in
that netlist with your OTA's subcircuit in it.

## How to size it

Work it as `crates/cells/src/lab4_gain_array` does:

1. The taps. Setting k asks Rin = Rf x 10^(k/40): 26 kohm to 2.6 Mohm. One
   string from the input, tapped at each setting, with every piece of one
   width: its ratios then hold over process, and over temperature but for
   the heads (the kit's head resistance has no temperature coefficient).
   Whole units of one length cannot land a 0.5 dB step to 0.1 dB near
   0 dB without thousands of them; lengths on the 5 nm grid leave under
   1e-3 dB.
2. The switches. A switch at the summing node carries no swing, but at
   ss, 125 C, 1.62 V the nfet there (0.9 V, gate at the supply) is nearly
   off. Size each switch in proportion to the conductance it carries: its
   Ron is then the same share of every setting, which scales every gain
   alike and adds no step error. Every switch's drain loads the summing
   node: a tree (a tap switch onto a group, the group's switch onto the
   summing node) keeps that small.
3. The decoder. g6 .. g0 is the setting in binary; draw the decoder from
   the kit's fets (the reference: eight NOR3 tap lines from g0 .. g2,
   eleven NOR4 group lines from g3 .. g6).

## What it is graded on

`target/debug/umcheck --spec specs/lab4_gain_array.toml --work build/check mine.spice`
admits it as lab 1's checker does (kit devices only, sizes in the kit's
bins, no ideal element, no .include, .lib or .control; at most 1000 kit
devices after flattening, 4000 nets, 8 levels, m at most 64, nf at most
128, and this table's count bounds), then runs, at tt, ss (125 C, 1.62 V)
and ff (-40 C, 1.98 V) and in a 30-draw mismatch Monte Carlo:

| bench | rows |
|---|---|
| gains | the gain error and the step error at each of the 81 settings (the rows: the worst) |
| gains_mc | the same over the draws (its short form, in CI: codes 0, 1, 79 and 80; all 81 in its full form) |
| linearity | HD3 at 0 dB, 0.8 V peak-to-peak differential at 0.5 MHz |
| linearity_out | your HD3 against the reference array with its switches at the output (compared, never graded) |

Each setting's op point takes ngspice's gmin stepping (lab 1's OTA does):
a grade of all 81 settings at three corners takes a few minutes.

The reference's figures, each setting at each corner: `datasheets/lab4_gain_array.md`.

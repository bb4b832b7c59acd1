# Lab 2: two Tow-Thomas biquads and their noise

The filter every later lab plugs into: the 4th-order 0.1 dB Chebyshev
low-pass at a 3.6 MHz cut-off (the ripple edge), two fully differential
Tow-Thomas biquads in cascade, each op-amp your lab 1 OTA. Its table is
`specs/lab2_biquads.toml`; `target/debug/um lab-table lab2_biquads` prints
its rows.

## What you hand in

One SPICE file, started from `lab2_biquads_template.spice`:

- `.subckt lab2_biquads vdd vss ibias inp inn outp outn vcmref`, the
  table's ports (by name, any order; the checker writes them in the
  table's);
- your OTA as `.subckt lab1_ota` with lab 1's ports (your lab 1 netlist,
  or the reference's `lab1_ota` subcircuit from
  `build/lab1_ota/lab1_ota.spice` after `make`), each instance's sense
  ports `cmsp`/`cmsn` tied to its own outputs;
- the instance names of the template: `XOTA11`, `XOTA12` (biquad 1),
  `XOTA21`, `XOTA22` (biquad 2, `XOTA22` the last op-amp, whose outputs
  are the filter's), the resistor chains `XR<IN|Q|A|B><k><P|N>_<unit>`
  and the capacitors `XC<Q|I><k><P|N>_<k>`. The noise rows find Ra2 and
  the last op-amp by these names, and read Ra2, Rb2, RQ2, CQ2 and CI2 from
  the p side's chains (one resistor a chain of series units, one capacitor
  units in parallel).

In xschem: `xschem --rcfile labs/lab2/xschemrc`, copy
`lab2_biquads_template.sch` to `lab2_biquads.sch`, place
`labs/lab1/lab1_ota.sym` four times and the kit's res_high_po and MIM
symbols, named as above; netlist with "Top level is a .subckt" (the rc
file sets it) and hand in that netlist with your OTA's subcircuit in it.

## What it is graded on

`target/debug/umcheck --spec specs/lab2_biquads.toml --work build/check mine.spice`
admits it as lab 1's checker does (kit devices only, sizes in the kit's
bins, no ideal element, no .include, .lib or .control; at most 1000 kit
devices after flattening, 4000 nets, 8 levels), then runs, at tt, ss (with
the kit's high resistors and MIM, 125 C, 1.62 V) and ff (low ones, -40 C,
1.98 V) and in a 30-draw mismatch Monte Carlo:

| bench | rows |
|---|---|
| ac | DC gain error, ripple, cut-off error, stopband at 2 fc (each at the corner's own RC product) |
| mc | the same over the draws, and the output offset sigma |
| noise | eq. 2 and eq. 3 against .noise, the share of the last op-amp and Ra2 |
| op | supply current |

## The noise part

The requirements: reproduce the paper's noise transfer functions and show
with .noise that the last op-amp and Ra2 dominate the output noise. The
paper is "A baseband LPF for GSM, TD-SCDMA and WCDMA multi-mode
transmitters"; its section 2 gives eq. 2 (Ra2's noise at the output) and
eq. 3 (the last op-amp's), both for ideal op-amps. `crates/filter/src/noise.rs`
evaluates them; the checker takes your values (the p side's chains at each
corner, by the kit's formulas) and your OTA's input noise: it runs lab 1's
noise bench on the subcircuit `XOTA22` calls, at the same corner. The noise
bench (`benches/lab2_biquads/noise.sp`) runs ngspice's `.noise` with every
device's contribution; the checker groups them by instance and prints, at
each corner, the contributors at 14.4 MHz (4 fc) ranked with their shares:

    noise at tt: output noise at 14.400 MHz: 14.830 nV/rtHz; contributors, largest first:
      1. op22        55.90 %    11.088 nV/rtHz  the last op-amp (biquad 2, lossless integrator)
      2. ra2         30.99 %     8.256 nV/rtHz  Ra2, both sides
      ...

(the reference's figures at tt, as `datasheets/lab2_biquads.md` ranks
them: `um build lab2_biquads` at 06ec7d1). The rows `ntf_ra2` and `ntf_op` grade the
largest difference between each equation and `.noise` from 10 kHz to
7.2 MHz; `noise_share` grades the share of the first two at 14.4 MHz.
Expect the equations to agree within a few hundredths of a dB in the flat
passband and to part near the high-Q section's pole: the equations assume
ideal op-amps, and a design whose Q was pre-distorted for the OTA's finite
gain-bandwidth product (the reference's) realizes another pole than its
element values say. The reference's datasheet (`datasheets/lab2_biquads.md`,
"Output noise") shows the comparison at every corner, and beside it the same
equations with one-pole OTAs.

The reference does not meet `ntf_ra2` and `ntf_op` either: at the 3.6 MHz
setting lab 1's OTA has about 25 times biquad 2's f0 in gain-bandwidth and
about 0.4 pF on each input (the rows' analysis, `out_of_reach` in
`specs/lab2_biquads.toml`), and neither pre-distortion, the prototype's
values nor a phase-lead resistor brought both rows within their 1 dB (the
four attempts and their figures: the datasheet, and
`tests/cases/lab2_ntf_attempts/README.md`). The limits stand; the checker
grades them and adds a note saying so.

# Benches

One folder per block (`benches/<block>/`), one ngspice 45 deck per bench
(`<bench>.sp`: a small netlist around the DUT plus a `.control` block). The
block's spec table (`specs/<block>.toml`) names, for every row and every
cross-check, the bench and the result key that give the figure; `crates/sim`
runs whatever the table names and knows no block, bench or device by name.

## What a bench file holds

- A header comment line naming the DUT ports the bench drives, by role:

      * ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref

  The bench's nets carry these names. A table whose `ports` are not exactly
  this set (order free) is refused before anything runs.
- `{{DUT}}` on a line of its own, and `Xdut {{PORTS}} {{SUBCKT}}`: the DUT
  netlist is stored once per run (`<run root>/dut.spice`), `{{DUT}}` becomes
  `.include "<its absolute path>"`, and the DUT is instantiated with the
  table's port order. A bench without a `{{DUT}}` line, or with the old
  `.include dut.spice`, is refused before anything runs: run folders hold
  only `.spiceinit`, `deck.cir`, `ngspice.log` (stdout) and `ngspice.err`
  (stderr, kept apart so that no note can split a result line), and the
  curve a bench writes for the datasheet's plots.
- A curve for the datasheet's plots, where the bench has one: `wrdata
  <bench>.dat <vectors>` after `set wr_singlescale` and `set wr_vecnames`
  (one line of names, the scale first, then a line of numbers per point),
  written in the same run as the figures (crates/flow/src/figures.rs reads
  it: the loop gains' `tdb` and `tphr`, the noise spectrum's
  `inoise_spectrum`, lab 2's response `g`). A bench with such a line that
  leaves no file fails the plots.
- A `.control` block that runs every analysis (the runner bounds them
  there, see Conventions).
- Placeholders, filled by `crates/sim`:

  | placeholder | value |
  |---|---|
  | `{{LIB}}` | the `.lib "<library>" <section>` line of the corner (`<process>_mm` for a Monte Carlo bench) |
  | `{{DUT}}` | the `.include "<absolute path>"` line of the DUT netlist |
  | `{{TEMP}}`, `{{VDD}}` | the corner's temperature (C) and supply (V) |
  | `{{PORTS}}`, `{{SUBCKT}}` | the table's port list in order, the subcircuit name |
  | `{{OPS}}` | control lines printing `@@ op.<instance>.<gm,gds,id,vth,vds,vgs,vdsat>` for every MOSFET at the DUT's top level |
  | `{{MC_RUNS}}` | Monte Carlo run count (the loop is `dowhile k < {{MC_RUNS}}`) |
  | `{{MC_DRAWS}}`, `{{MC_DRAW}}` | a Monte Carlo bench's keyed draws (below, "The mismatch Monte Carlo"): `{{MC_DRAWS}}` on a line of its own before the loop, `{{MC_DRAW}}` at the start of each draw in place of `reset`; a Monte Carlo bench without both is refused |
  | `{{FULL}}` | 1 for the full forms (`--full`), 0 for the short CI forms |
  | `{{KEY}}` | every entry of the table's `[conditions]` and `[params]`, upper-cased (`{{VCM}}`, `{{CLOAD}}`, `{{IBIAS}}`, ...); a `[params]` entry written `[short, full]` takes its short form in CI and its full form with `--full` |
  | `{{COMMON}}` | the absolute path of `benches/common/`, the subcircuits every block's benches share (`.include "{{COMMON}}/dc_cm_helper.sp"`) |
  | `{{HELPER}}` | at the start of a line: a comment mark on a bench's first run, nothing on its second (see "The operating point") |
  | `{{COSIM_<NAME>}}` | the absolute path of the table's `[[cosim]]` block `<name>` (upper-cased), compiled by the runner with Icarus (`iverilog -g2012 -s <top>`) into `<run root>/cosim/<name>.vvp` once per run; a bench names it in its d_cosim model card (below, "Co-simulation") |
  | `{{MC_K}}`, `{{MC_DRAW_PARAMS}}` | a Monte Carlo bench that runs one draw per ngspice process (a co-simulation): the draw this process runs, and that draw's keyed numbers as `.param` lines, on a line of their own after `{{DUT}}` (ngspice takes a parameter's last definition); the runner makes one job per draw, in `<run root>/mc/<bench>/draw<k>/` |
  | `{{RC_SCALE}}` | where the table's `[params]` name an RC unit (`rc_res_w`, `rc_res_l`, `rc_cap_w`, `rc_cap_l`: a res_high_po of a kit width and a MIM capacitor, um): its RC product at the corner's process, passives and temperature over its value at tt, 27 C, by the kit's formulas (`sim::rc_scale`, kit::models; held to ngspice in crates/sim/tests/composed_corner.rs) |

  A placeholder left unfilled is an error before any run.
- Results, echoed from `.control`:

  | line | meaning |
  |---|---|
  | `@@ key=value` | a figure; a `meas` that failed leaves `$&name` unexpanded and the key reads as missing |
  | `@@ draw.<key>.<k>=value` | draw `k` (0, 1, ...) of a Monte Carlo bench (`echo "@@ draw.offset_v.$&k=$&d"`: ngspice would read `$&k.offset_v` as one name); the table's row says which statistic (sigma, mean, min, max, median, absmax) is graded |
  | `@@! words` | a bench error in words (a loop gain below 1, a latched op point); the figure it concerns is left out |
  | `@@ vectors <label>` ... `@@ end vectors` | ngspice's `print line all` between them: every vector of the current plot (a noise analysis's per-device contributions), read by `parse::vector_blocks` for a table's `[noise]` section (crates/sim/src/noise.rs); a block never closed is left out |

A bench never sets a nodeset on a node inside the DUT: it does not know the
student's node names. Start-up help, where needed, is given on port nets only.

## The operating point

A fully differential OTA with CMFB has more than one DC solution in unity
feedback: the intended one, and latched ones with both outputs near a rail
and the input pair or the CMFB cut off. Every lab 1 bench whose analysis
starts from a DC op point reaches the intended state for any circuit that
has one, without a nodeset inside the DUT:

1. The bench runs as the circuit stands, with a nodeset on the output ports
   only. A circuit that lands there gives exactly the figures it gave
   before this method existed (lab1_ota's datasheet did not move by a
   digit).
2. The bench checks its op point (the outputs' mean within `op_cm_band`,
   0.1 V in lab 1's table, of vcmref, each output within 0.3 V; the slew
   bench, whose op point holds a differential input of -0.4 V, instead
   whether the outputs follow it, Vod within 10 % of -0.4 V, and so does
   dm_step: a large differential signal may move the output common mode
   of a design that works at rest past the band,
   `tests/cases/lab1/dda_cmshift.spice`, which is a grade, lab 1's row
   vocm_slew, not a latched op point) and, if
   not, prints `@@! op point latched: ...` (a Monte Carlo bench: `@@!
   draw <k>: op point latched: ...`). Where the bench has `{{HELPER}}`
   lines, the runner then runs it again with them in: the DC helper of
   `benches/common/dc_cm_helper.sp` on the outputs, a current that is
   exactly zero (and of zero derivative) while the outputs' mean is within
   the band and amperes beyond, so the circuit has no solution left outside
   the band and any solution found inside it is the circuit's own. Op, AC
   and noise benches hold its enable at 1 V (it is open in AC and
   noiseless); a transient bench ramps it to 0 over the quiet time before
   its first edge (`pwl(0 1 T 0)`), so the transient's own op point has it
   and the waveform never does. The second run's figures replace the
   first's and the grade says so (`note: ... solved again with the DC
   helper`). The band is narrow on purpose: a wide one (0.3 V was tried)
   leaves a latched state standing at its edge, the helper holding it, and
   false states inside it; a circuit whose outputs settle more than 0.1 V
   from vcmref fails the binding start-up row (50 mV) anyway.
3. A state latched all the same is reported latched, naming the bench, the
   corner and the draw, and gives no figure; a Monte Carlo with a latched
   draw gives no statistic (never a sigma over the draws that converged).

The start-up bench has no helper and no nodeset: it alone judges the plain
connection (supply and bias ramped from 0, every node from 0 V).

## The mismatch Monte Carlo

A Monte Carlo bench runs its draws in one ngspice process at the corner's
`_mm` section. The kit draws each device's local mismatch with
`AGAUSS(0,1.0,1)` inside the device's subcircuit (a MOSFET's threshold, a
MIM capacitor's area, a res_high_po's head and body), instance by instance
in netlist order: with ngspice's own draws an inert device added before
the others hands every later device another number (lab 1's reference
with its input pair cut to W=40 L=0.5 nf=8, `umcheck` at 0010dbb: a
30-draw offset sigma of 1.067 mV, fail; with 8 nfets with every pin on vss
put first, 0.984 mV, pass; with 1, 24 or 40, 1.016, 1.077 and 1.005 mV).
So the runner keys each draw to its device (`crates/sim/src/mismatch.rs`):

- the `_mm` section's subcircuits are carried with each `AGAUSS(nom, avar,
  sig)` replaced by `nom + avar/sig * keyed_zK`, `keyed_zK` a parameter of
  the subcircuit (a subcircuit calling one passes it on: the fixed-width
  res_high_po's two); every other term of the kit's expression is the
  kit's, so each device's spread is the kit's
  (`crates/sim/tests/mc_keyed.rs` holds an nfet pair, two MIM capacitors
  and two res_high_po to Pelgrom on the kit's constants over 300 draws,
  beside ngspice's own draws);
- the Monte Carlo's DUT (`<run root>/dut_mc.spice`) passes each kit device
  of the flat subcircuit `keyed_zK={keyed_g<i>_K}`, global parameters;
- `{{MC_DRAWS}}` writes, per device and call, the draws' numbers as a vector
  (`compose`), each the standard normal that ChaCha20 keyed by the seed
  gives on the stream of the device's name at the place of (draw, call),
  to six digits (what ngspice's `$&` carries); `{{MC_DRAW}}` sets draw
  `k`'s (`alterparam`) and runs `reset`.

Draw `k` of a device is the same whatever else the netlist holds and
however many draws run (the 300-draw run's first 30 are the 30-draw run's).
The seed is the table's `mc_seed` for the datasheets and a student's own
runs; the checker's grade takes the course staff's (`umcheck --mc-seed`),
which no report shows. A netlist that is not flat (a kit device inside
another subcircuit) runs no Monte Carlo (the checker admits every netlist
flat), and a run whose log shows ngspice refusing a keyed line gives no
draw.

## Co-simulation

Lab 5's search is Verilog (labs/lab5/aft_search.v); its benches run it
beside the analog half with ngspice's d_cosim code model, which loads
Icarus's engine (ivlng.so and libvvp.so, installed with ngspice):

    aadc [clk start cmp] [dclk dstart dcmp] tobits
    .model tobits adc_bridge(in_low={vh/2} in_high={vh/2})
    asearch [dclk dstart dcmp] [ds0 ds1 ds2 dt5 dt4 dt3 dt2 dt1 dt0 ddone] search
    .model search d_cosim simulation="ivlng" sim_args=["{{COSIM_SEARCH}}"]
    adac [ds0 ... ddone] [qs0 ... done] tovolts
    .model tovolts dac_bridge(out_low=0 out_high={{VDD}} t_rise={{T_EDGE}} t_fall={{T_EDGE}})

The inputs, then the outputs, in the Verilog's port order, vectors most
significant bit first. What was measured on ngspice 45 and Icarus 13:

- An absolute path in `sim_args` works; the run folders hold no copy.
- Icarus's engine runs once per ngspice process: a second analysis prints
  "This VVP simulation has already run and can not be reused" and ngspice
  then waits forever, at no CPU, which no count bound stops. So does a
  `reset` after an image that did not load. The runner refuses, before it
  runs, a deck with `d_cosim` that holds more than one analysis, an
  analysis inside a loop, or a `reset` (`sim::cosim::one_analysis`); a
  Monte Carlo co-simulation runs one draw per process (`{{MC_DRAW_PARAMS}}`).
- An image that is not there leaves every output at 0 with one line on
  stderr ("Unable to open input file"): the runner fails the run on it
  (`sim::cosim::log_errors`), and the bench proves the logic ran from its
  outputs (lab 5's tune bench: done low before the last decision, high
  after it, or no figure).
- An expression in an XSPICE model card's parameter must be braced
  (`in_low={vh/2}`): written bare (`in_low=1.8/2`) it is taken silently
  as another number and the search never saw a clock edge.
- XSPICE sets trtol to 1 for A devices ("Reducing trtol to 1"). Raised
  (`.option xtrtol=2` or 7) the search found codes off by up to 21 (a
  decision lost) on a draft of the analog half at tt (tune.sp run by hand
  before commit df7086d): the benches keep ngspice's default.

## Corners with the passives' corner

A table's corner may name the resistors' and MIM capacitors' corner beside
its fets' (`passives = "hh"` with `process = "ss"`): the kit's combined
library has no such section (its five fet corners keep R and C nominal,
ll and hh keep the fets typical), so the runner composes one, `ss_hh`:
the lines of the fet section with the lines that set the passives
(`parameters_res_*`, `parameters_cap_*`, `rescap/res_*`) taken from the
passive section (`kit::corner::composite_section`), in the cut-down
library and, by absolute includes, in the full one. The resistors' width
follows the fets' section's poly CD (`sw_polycd`, +-5.5 nm at ss and ff,
about -+0.8 % of a 1.41 um res_high_po), as the kit ties it.
crates/sim/tests/composed_corner.rs holds the composed section's fets to
the fet section's and its MIM capacitor and resistor to the passive
section's and to kit::models. The read-back (below) parses the section
back into both.

## What ngspice ran

The conditions a run records are read back from what ran: the process
section from the deck's `.lib` line, the supply from its `Vdd vdd 0` source,
and the temperature from ngspice's own `Doing analysis at TEMP = ...` lines
(a `.temp` line overrides `.option temp=`). A bench whose analyses ran at
another temperature than its corner's gives no figure.
Likewise a bench reads only vectors of its own nets (`v(out)`), of its own
sources, probes and inductors (`i(vdd)`), and device parameters by `@`
after an op point: for a large DUT (more than 1,000 elements, an extracted
netlist) the runner saves only those (`.save`) and solves with KLU, so that
ngspice does not store thousands of DUT nodes at every point. A deck that
runs a noise analysis gets neither: ngspice 45 refuses noise under KLU, and
with a `.save` of node voltages it stores none of the noise vectors ("no
data saved for Noise analysis"; that is why the noise row read n/a on the
first R+C netlist of lab1_ota).

## On an R+C netlist

The sign-off netlist carries the wiring's resistance (`crates/signoff/src/
rc.rs`). Two things a bench sees there that it never sees on a schematic.
The figures of this section were taken on lab1_ota's R+C netlist as the
sign-off made it then (the layout has changed since) and on copies of it
changed as each says, with the benches named (`benches/lab1_ota/op.sp`,
`loopgain_cm.sp`, the transients `settle.sp`, `cm_step.sp`, `slew.sp`);
the runs were not recorded beyond that: the figures are as reported at
c2b0565 (the operating point, the common-mode loop) and 79abf0d (the
transients' cost), and stand as what those netlists showed, not as
today's.

- The DC operating point can take ngspice thousands of Newton iterations
  where the schematic takes fifteen: on the first R+C netlist of lab1_ota
  (`tt`, op bench) 1,704 to 4,371 iterations against 15 to 38 with the vdd
  wiring's resistance scaled by 0.1, and 16,412 with it scaled by 10. It
  is the circuit, not the solver: KLU and SPARSE, tolerances, `gshunt`,
  `nobypass` and pivoting changed nothing. ngspice falls back to gmin and
  source stepping by itself and lands on the same point; a bench does not
  help it.
- The common-mode loop can read positive at low frequency. On that
  netlist the CM loop-gain bench read -179.4 deg at 1 Hz with |T| = 111 dB
  (82 dB and -0.02 deg C-only); above 10 kHz the three netlists agree
  (70.6 to 70.8 dB at 10 kHz). It is the layout, not the probe: with only
  vdd's resistors kept (every other net's shorted) the loop reads the same,
  with only vss's it is normal (55.5 deg of CM phase margin); with vdd's
  resistance scaled by 0.1 it is normal (57.3 deg); and a DC common-mode
  current of 10 uA into each output moves the outputs by -14.8 uV on the R+C
  netlist (-1.48 ohm) against +13.6 uV C-only (+1.36 ohm), with
  `reltol=1e-7` (at the default 1e-3 a microvolt is below what the op
  point resolves). Magic puts each MOSFET's body on the guard ring's tap
  wiring beside it (a pfet's body 440 ohm of wiring away from its source),
  so the ring's potential, which the vdd rail's drop moves with the output
  stage's current, reaches the loads through their bodies; tying every body
  to its device's source (tried on a copy) turns the loop negative again
  (93 dB, 56.8 deg). The bench is right to give no phase margin for such a
  loop; the layout is what changes.
- A transient costs about a hundred times as much per time point: on
  lab1_ota's R+C netlist (4,180 circuit equations, 325 devices, each finger
  its own) an iteration took about 3.5 ms, half of it loading the devices
  and half factoring the matrix, against about 0.03 ms on the schematic
  (49 devices); the reductions tried moved this little (at most 12
  resistors per eliminated node against 6 or 2: within 15 %). The time
  points are what a bench can spend less of: settle, cm_step and slew take
  the coarsest steps that move their figures by under 0.1 % on both
  netlists (each bench's head gives the measurement), which cut the graded
  build of lab1_ota from 1,760 to 860 core-seconds (`um build lab1_ota`
  at ee8d296 and d6b1059).

## Conventions

- `.spiceinit` in every run folder: `set ngbehavior=hsa`, `set num_threads=1`
  (`kit::SPICEINIT`). One thread per ngspice run, fixed seeds, limits by
  count.
- A behavioural model (lab 1's Verilog-A OTA) runs on the same decks: the
  runner is given its OSDI library (`RunOpts::osdi`) and writes
  `pre_osdi <absolute path>` right after the deck's `.control` line
  (ngspice runs `pre_` commands before it reads the circuit); its DUT is a
  subcircuit holding one `N` instance and its `.model` card, and the cut
  library then holds the sections' parameters only. The checker never sets
  it: a graded netlist holds kit devices only.
- Bounds (`crates/sim/src/bounds.rs`, each number with its reason): the
  runner writes `.option itl1 itl2 itl4` (ngspice's defaults) just before
  `.control` and `stop after <points>` just after it, which stops any
  analysis at 400,000 points (four times the longest bench's), and
  `rusage totiter` just before `.endc`, whose count of Newton iterations
  (of the circuit as last loaded) is held against 4,000,000 when the run
  ends; it limits each ngspice process's memory (2 GiB) and log (16 MiB).
  A grade's runs take a table's own points and iterations where it sets
  them (`[admit]`, from its reference's counts: lab 1 10,128 and 23,752).
  A run that hits a bound fails with a sentence naming it, its figures are
  left out, and the grade fails.
- Ideal sources, probes and loads live here, never in a block.

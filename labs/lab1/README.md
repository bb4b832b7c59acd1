# Lab 1: a fully differential two-stage Miller OTA with CMFB

## What you build, and why

The course's filter is an active-RC transmit baseband low-pass: a
4th-order 0.1 dB Chebyshev of two Tow-Thomas biquads, every integrator a
fully differential op-amp with two capacitors and resistors around it.
Lab 1 is that op-amp, `lab1_ota`: a two-stage Miller OTA (nfet input pair,
pfet common-source second stage, Miller capacitors with nulling resistors)
with a common-mode feedback loop that holds the outputs' mean at `vcmref`.

Two of the filter's needs set its table (the baseband LPF paper, "A baseband LPF for
GSM, TD-SCDMA and WCDMA multi-mode transmitters", section 4, "Operational
amplifier design"):

- baseband LPF paper, eq. 7, the integrator error: an op-amp of finite GBW moves the
  integrator's gain and phase at the cut-off; to keep that error under
  delta at f_c, GBW >= |Ac/delta - 1| |1 + Ac| f_c. With f_c = 3.6 MHz (the
  highest cut-off), |Ac| = 1 and delta = 8 % that is 82.8 MHz; the table's
  80 MHz is the same bound at delta = 8.3 %.
- baseband LPF paper, eq. 8, the input noise of the pair and its loads: 8 kT gamma / gm1 (1 +
  gm3/gm1) per hertz. The filter's out-of-band noise is set by the last
  op-amp's input noise (baseband LPF paper, section 2), so gm1 must be large
  and gm3/gm1 small.

The rest of the table follows from using the cell in the filter: DC gain
for the integrators' accuracy, phase margin for the biquads' peaking, the
CM loop's margin, offset (the theme of the course: matching), supply
current, a start-up row, because a fully differential OTA in unity
feedback has a second, latched state, and a row on the output common mode
while the differential output makes a large step (vocm_slew): the next
stage's inputs follow this output's common mode, and a CMFB that senses
one output holds that output, not the mean, at vcmref, which no row at
rest or under a small step sees.

## The table

Written from specs/lab1_ota.toml by `um lab-table lab1_ota`
(crates/flow/tests/lab1_views.rs fails when the text between the markers
differs from what the table gives). A binding row must pass at every corner
(and in the Monte Carlo) for a pass; a stretch row is graded and printed,
and a miss does not fail the grade.

<!-- lab-table: written by `um lab-table lab1_ota` from specs/lab1_ota.toml; do not edit by hand -->
Ports, in order: vdd vss ibias inp inn outp outn cmsp cmsn vcmref. Conditions: 20.000 uA into ibias, 2.000 pF on each output, input common mode 0.9 V. Corners: tt (tt section, 27 C, 1.8 V), ss (ss section, 125 C, 1.62 V), ff (ff section, -40 C, 1.98 V). Monte Carlo: 30 draws of local mismatch at the typical corner, seed 42.

| row | what | limit | kind | graded at | figure (bench.key) |
|---|---|---|---|---|---|
| dc_gain | Differential DC gain | >= 60.00 dB | binding | tt, ss, ff | ac_ol.dc_gain_db |
| gbw | Differential GBW, 2 pF each side | >= 80.000 MHz | binding | tt, ss, ff | ac_ol.gbw_hz |
| pm | Differential phase margin, loop-gain probe in unity feedback | >= 60.00 deg | binding | tt, ss, ff | loopgain.pm_deg |
| pm_cmfb | CMFB loop phase margin, in-phase loop-gain probes | >= 45.00 deg | binding | tt, ss, ff | loopgain_cm.pm_cmfb_deg |
| offset_sys | Systematic input offset, unity feedback, magnitude | \|x\| <= 500.000 uV | binding | tt, ss, ff | op.offset_sys_v |
| offset_sigma | Input offset sigma, fixed-seed mismatch Monte Carlo | <= 1.000 mV | binding | 30 Monte Carlo draws | mc.offset_v.sigma |
| idd | Supply current including the bias branch | <= 1.200 mA | binding | tt, ss, ff | op.idd_a |
| startup | Output common-mode error after a supply ramp, plain connection, no nodeset | \|x\| <= 50.000 mV | binding | tt, ss, ff | startup.startup_vocm_err_v |
| vocm_slew | Output common mode's largest excursion from vcmref during a large differential step (Vod -0.4 to +0.4 V and back, unity follower), magnitude | \|x\| <= 100.000 mV | binding | tt, ss, ff | slew.slew_cm_dev_v |
| noise | Input-referred noise at 1 MHz, differential | <= 8.000 nV/rtHz | stretch | tt, ss, ff | noise.noise_in_v_rthz |
| slew | Slew rate of the differential output, the slower edge | >= 50.000 MV/s | stretch | tt, ss, ff | slew.slew_vps |
| cmrr | CMRR at DC, input-referred, the worst Monte Carlo draw | >= 60.00 dB | stretch | 30 Monte Carlo draws | mc.cmrr_db.min |
| psrr | PSRR from vdd at DC, input-referred, the worst Monte Carlo draw | >= 50.00 dB | stretch | 30 Monte Carlo draws | mc.psrr_db.min |
| vocm_err | Output common-mode error against vcmref, unity feedback | \|x\| <= 20.000 mV | stretch | tt, ss, ff | op.vocm_err_v |
<!-- end lab-table -->

## The steps

1. **Hand analysis.** Read crates/cells/src/lab1_ota/sizing.rs top to
   bottom: the filter's needs (baseband LPF paper, eqs. 7 and 8) to gm1 and Cc, the currents
   as finger counts of the bias mirror, gm/ID per device and the width from
   the kit's own gm/ID tables (benches/gmid/tables/nfet_01v8.csv and
   pfet_01v8.csv: id/W, gm/gds, fT, gamma per L, corner and temperature;
   `make gmid` regenerates them from the kit), the compensation (pole
   splitting, the nulling resistor's zero on p2) and the CMFB (a slow,
   accurate path to the load gates and a fast path to a share of the
   tail). `Sizing::hand()` evaluates the hand model on any sizing; the
   reference's datasheet prints it beside the benches.
2. **Simulation.** Start from either template:
   - SPICE: labs/lab1/lab1_ota_template.spice (the ports, the rules, the
     note on the sense ports and start-up);
   - xschem: copy labs/lab1/lab1_ota_template.sch to lab1_ota.sch beside
     labs/lab1/lab1_ota.sym, and open it with
     `xschem --rcfile labs/lab1/xschemrc labs/lab1/lab1_ota.sch` (the rc
     puts this folder, xschem's devices and the kit's symbols under
     $PDK_ROOT/sky130A/libs.tech/xschem on the symbol path). Draw with the
     kit's symbols (sky130_fd_pr/nfet_01v8.sym, pfet_01v8.sym,
     cap_mim_m3_1.sym, res_high_po_*.sym) and keep the pins. The same rc
     netlists the cell as `.subckt lab1_ota` ("top level is a .subckt"),
     which is what the checker grades:
     `xschem --rcfile labs/lab1/xschemrc -n -s -q --no_x -o build/mine labs/lab1/lab1_ota.sch`.
     labs/lab1/lab1_ota_tb.sch is the cell in unity feedback as the benches
     connect it (outp drives inn and cmsp, outn drives inp and cmsn, 2 pF
     on each output, 20 uA into ibias, vcmref 0.9 V) with the kit's models
     at tt and an op point. Netlist it as a top level (in the GUI, untick
     Simulation > LVS > "Top level is a .subckt"; in batch, an rc of two
     lines, `set top_is_subckt 0` and `source labs/lab1/xschemrc`) and run
     it in ngspice with a `.spiceinit` holding `set ngbehavior=hsa` beside
     it: with the reference behind the symbol it gives the op bench's
     supply current and output common mode (crates/flow/tests/lab1_views.rs
     runs it).

   The sense ports: cmsp and cmsn are your CMFB's inputs. Sense the
   outputs' mean there, never at outp/outn inside the cell: a CM loop
   closed inside the cell cannot be broken from its ports, and the CM
   loop-gain bench would measure only the input common-mode path (the
   corpus case tests/cases/student_lab1_internal_sense.spice fails pm_cmfb
   for that). In the filter you tie them to the outputs.
3. **Layout, the rules of matching.** The input pair as a two-dimensional
   common centroid (ABBA over BAAB) with dummies at both ends of each row,
   in a guard ring of its own; the loads and the second stage as mirror
   images about the cell's axis; the Miller capacitors as one array of
   units in common centroid; every net of one half routed as the mirror
   image of its partner's. The reference's layout (README.md, "Lab 1's
   layout") is one cell drawn that way; the layout check
   (crates/signoff/src/layout_check.rs) holds the pair's ring, its
   dummies, the centroids and the mirror symmetry of the differential
   nets.
4. **The checker.**
   `target/debug/umcheck --spec specs/lab1_ota.toml --work build/check mine.spice`
   prints each row at each corner with figure, limit, margin and pass or
   fail; exit 0 is a pass, 1 a fail (also for a refused netlist, with the
   reason), 2 when the checker itself cannot run.

## What each row's bench does

Every bench is an ngspice deck in benches/lab1_ota/ (benches/lab1_ota/README.md
gives each one's circuit); the sense ports are tied to the outputs after
the probes. Each bench first solves the op point with a nodeset on the
outputs only, and where the outputs' mean lands more than 0.1 V from
vcmref, again with the DC helper of benches/common/dc_cm_helper.sp (no
current within the band, amperes beyond); a state latched all the same
gives no figure.

| row | bench | what it does |
|---|---|---|
| dc_gain, gbw | ac_ol.sp | the differential loop closed at DC only (an L/C pair), the input common mode held; AC of Vod/Vid: the gain at 1 Hz and the frequency of unit gain |
| pm | loopgain.sp | unity feedback, a probe in each output driven in anti-phase (double injection): the differential loop gain and 180 deg plus its phase at unit gain |
| pm_cmfb | loopgain_cm.sp | the same probes driven in phase: the whole CM loop, through the sense ports and the inputs |
| offset_sys, idd, vocm_err | op.sp | unity feedback, crossed: v(outp)-v(outn), the current from vdd (the 20 uA bias included), the outputs' mean less vcmref |
| startup | startup.sp | the plain connection: vdd and the bias ramp from 0 in 1 us, every node from 0 V, no nodeset, no helper; the CM error at 10 us |
| noise | noise.sp | `.noise` at 10 kHz, 100 kHz and 1 MHz, input-referred; the 1 MHz total graded, the flicker and thermal parts split from the three points |
| slew, vocm_slew | slew.sp | a 0.8 V differential step in unity follower; each edge's slope between 20 % and 60 % of its own settled step, the slower graded; the outputs' mean less vcmref over the whole record (the op point, both edges, both plateaus), its largest magnitude graded |
| offset_sigma, cmrr, psrr | mc.sp | 30 draws of local mismatch (the kit's `_mm` section, fixed seed): the offset's sigma, the worst CMRR and PSRR at DC |

## How a planted fault shows up in a grade

The reference's own faults, each a file of tests/faults/ planted in a copy
of the built reference by crates/flow/tests/fault_manifest.rs and caught
where tests/faults/manifest.toml says (the schematic's figures below are
the checker's grade of tests/faults/lab1_ota/netlist_*.sed applied to
build/lab1_ota/lab1_ota.spice, a 2-draw Monte Carlo: `sed -E -f
tests/faults/lab1_ota/netlist_cc_halved.sed build/lab1_ota/lab1_ota.spice >
cc_halved.spice`, then `umcheck --spec specs/lab1_ota.toml --jobs 1
--mc-runs 2 cc_halved.spice`, and the same for
netlist_pair_short_two_fingers.sed, at 01c3769; the behavioural model's
figures are its grade, `flow::va::grade_model` as
crates/flow/tests/lab1_va.rs runs it on the patched copy, as reported at
256b1b8 and 67e60a4, the runs not kept; the layout faults are in
README.md's fault table):

| fault | what the grade shows |
|---|---|
| Miller capacitors halved (schematic) | pm FAIL at every corner: 46.04 deg (tt), 44.95 deg (ss), 46.76 deg (ff) against 60 deg |
| one input device two fingers short (schematic) | offset_sys FAIL at every corner: 7.833 mV (tt), 9.465 mV (ss), 6.725 mV (ff) in magnitude against 0.5 mV (M1 narrower: negative); the hand figure -(ID/gm1) ln(16/14) is -7.80 mV |
| outputs shorted, a wire cut (layout) | LVS fails; the grade is never reached |
| a diffusion spacing one grid under its rule (layout) | both DRC decks fail |
| the pair's guard ring or a dummy removed (layout) | the layout check fails |
| Miller capacitors halved in the layout, or just past the limit (cc-past-limit) | pm FAIL after extraction |
| one input device two fingers short, or 1.2 % narrow, in the layout | offset_sys FAIL after extraction |
| the CMFB sensing outp/outn inside the cell | pm_cmfb FAIL (tests/cases/student_lab1_internal_sense.spice) |
| the CMFB sensing outp only (tests/cases/lab1_cm/sense_outp.patch on the reference's schematic) | every other binding row passes; vocm_slew FAIL at every corner: 657.9 mV (tt), 710.0 mV (ss), 599.8 mV (ff) against 100 mV (crates/flow/tests/lab1_cm.rs at 43e8c85) |
| the sense resistors unequal, RS1's units 1.84 times as long as RS2's (sense_past_limit.patch) | vocm_slew FAIL at ff, 100.94 mV; 93.0 and 93.9 mV at tt and ss pass (at 1.80 times, sense_at_limit.patch: 98.96 mV at ff, a pass everywhere) |
| the behavioural model's GBW doubled (tests/faults/lab1_ota_va/gbw_doubled.patch) | its gbw 234.3 / 175.9 / 309.0 MHz at tt / ss / ff against the reference's 128.6 / 96.7 / 173.6 MHz (and its pm 53.5 / 54.1 / 51.6 deg): the model's comparison fails |
| the behavioural model's CM loop sign flipped (tests/faults/lab1_ota_va/cm_loop_sign_flipped.patch) | the outputs latch at the lower swing limit (0.10 V at tt); with the DC helper in they stand at 0.73 V, still outside its band: the op, AC, noise and slew benches give no figure, start-up reads -0.80 V, and every comparison fails (pm_cmfb among them) |

## What the grader refuses, and why

A netlist is admitted or refused before anything runs (README.md, "What the
checker admits", gives every rule); a refusal is a fail with the line and
the reason. In short:

- one `.subckt lab1_ota` with the table's ports by name: the benches drive
  every one of them; an empty cell (the untouched template, SPICE or
  xschem) is refused as having no devices;
- the kit's devices only, with the parameters the device takes, sizes
  inside the kit's bins, whole `nf` and `m`: what is graded is what can be
  laid out in this kit;
- no ideal element, control block, option, model, global or analysis, and
  no `.include`/`.lib` but the kit's own (dropped): the bench brings the
  models and the analyses, and an ideal source inside the cell would grade
  a circuit that cannot be built;
- `.param` is allowed, but every expression is evaluated by the checker and
  no name of the kit's library may be redefined: nothing of the author's
  reaches ngspice but kit devices with numbers;
- bounds by count (size, lines, devices, nets, levels, nf, m), each with
  its reason in crates/checker/src/bounds.rs.

## The behavioural model

labs/lab1/lab1_ota.va is a behavioural Verilog-A model of the cell with
the same ports, for benches that hold several OTAs (labs 2 to 5), where
the transistor-level cell would only slow the bench. It is not the
reference and is never graded as a student's cell: it is a model, fitted
to the reference. It has a differential path (DC gain, the dominant pole
from the gain-bandwidth product, a double pole and a zero fitted so that
the gain crosses 1 at the reference's GBW with its phase margin), a CM loop
that sets the outputs' mean to vcmref through cmsp/cmsn (two poles fitted
to the reference's CM crossing and margin), output swing limits (the
output devices' Vdsat from each rail), slew limited by a current into an
internal capacitance (fitted to both edges of the slew bench), an offset
parameter, input-referred white and flicker noise (the noise bench's
split), and the supply current from vdd.

Its parameters per corner are in labs/lab1/lab1_ota_va.toml, written by
`um fit-va lab1_ota` from the reference's pre-layout figures
(build/lab1_ota/pre.json, after `um build lab1_ota`);
crates/flow/tests/lab1_va.rs fits again and compares, grades the model
with the same benches at tt, ss and ff, and holds each figure to the
reference's within its tolerance (datasheets/lab1_ota.md, "Behavioural
model", gives both columns). The planted mistakes in
tests/faults/lab1_ota_va/ (its GBW doubled; its CM loop's sign flipped)
fail gbw and pm_cmfb at every corner.

To use it in ngspice (45, OSDI):

    openvaf labs/lab1/lab1_ota.va -o build/lab1_ota.osdi

and load the library before the circuit is read, either in `.spiceinit`
(beside the deck) or in the deck's `.control` block:

    pre_osdi /absolute/path/to/build/lab1_ota.osdi

The cell is then a subcircuit holding one instance (an OSDI device's name
starts with N) of a model card with one corner's parameters from the TOML
file, as `um va lab1_ota` writes it for each corner
(build/lab1_ota/sim/va/<corner>/lab1_ota_va.spice):

    .subckt lab1_ota vdd vss ibias inp inn outp outn cmsp cmsn vcmref
    .model lab1_ota_va_m lab1_ota_va
    + a0=... gbwp=... (every parameter of [corners.tt.params])
    N1 vdd vss ibias inp inn outp outn cmsp cmsn vcmref lab1_ota_va_m
    .ends lab1_ota

scripts/setup stops with a message when `openvaf` is not on PATH.

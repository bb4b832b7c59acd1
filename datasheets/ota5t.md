# ota5t: Five-transistor OTA (spine cell)

Written by `make` (for this block alone, `um build ota5t`) from specs/ota5t.toml and the runs under build/ota5t/, each section naming the run its figures come from (the command, the repository's commit, + uncommitted changes where the tree had any, and the UTC date, as the run's JSON records them); `um datasheet ota5t` renders it again from those runs. Do not edit by hand.

Conditions: input common mode 0.9 V, load 2.000 pF per output, bias 10.000 uA. Ports: vdd vss ibias inp inn out.

Corners: tt (tt 27 C 1.8 V), ss (ss 125 C 1.62 V), ff (ff -40 C 1.98 V). Monte Carlo: 30 runs, seed 42, local mismatch at the typical corner (a 30-run sigma is good to about +-13 %).

Each cell: figure (margin to the limit; negative is a miss). pre = schematic; post rc = Magic's R+C extraction (wire resistance and coupling capacitance, ground capacitance counted once, quick nodes reduced) (graded); post c = Magic's coupling-capacitance extraction (no wire resistance) (beside, not graded; the rows' benches only).

Runs: pre.json: `um build ota5t --datasheet datasheets/ota5t.md` at 00c9af9, 2026-12-18 15:04 UTC; post_c.json, post.json: `um build ota5t --datasheet datasheets/ota5t.md` at 00c9af9, 2026-12-18 15:05 UTC.

| row | kind | limit | required | bench | tt pre | tt post c | tt post rc | ss pre | ss post c | ss post rc | ff pre | ff post c | ff post rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dc_gain | binding | >= 30.00 dB | none | ac_ol.dc_gain_db | 42.70 dB (+12.70 dB) | 42.70 dB (+12.70 dB) | 42.70 dB (+12.70 dB) | 41.64 dB (+11.64 dB) | 41.64 dB (+11.64 dB) | 41.64 dB (+11.64 dB) | 42.97 dB (+12.97 dB) | 42.98 dB (+12.98 dB) | 42.97 dB (+12.97 dB) |
| gbw | binding | >= 10.000 MHz | none | ac_ol.gbw_hz | 20.354 MHz (+10.354 MHz) | 19.771 MHz (+9.771 MHz) | 19.741 MHz (+9.740 MHz) | 16.554 MHz (+6.554 MHz) | 15.985 MHz (+5.985 MHz) | 15.958 MHz (+5.958 MHz) | 23.861 MHz (+13.861 MHz) | 23.338 MHz (+13.338 MHz) | 23.293 MHz (+13.293 MHz) |
| pm | binding | >= 60.00 deg | none | loopgain.pm_deg | 77.45 deg (+17.45 deg) | 77.12 deg (+17.12 deg) | 76.95 deg (+16.95 deg) | 78.27 deg (+18.27 deg) | 77.92 deg (+17.92 deg) | 77.78 deg (+17.78 deg) | 77.13 deg (+17.13 deg) | 76.84 deg (+16.84 deg) | 76.63 deg (+16.63 deg) |
| offset_sys | binding | <= 3.000 mV | none | offset.offset_sys_v | 1.025 mV (+1.975 mV) | 1.025 mV (+1.975 mV) | 1.069 mV (+1.931 mV) | 1.409 mV (+1.591 mV) | 1.410 mV (+1.590 mV) | 1.456 mV (+1.544 mV) | 420.456 uV (+2.580 mV) | 421.096 uV (+2.579 mV) | 464.388 uV (+2.536 mV) |
| offset_sigma | binding | <= 2.000 mV | none | mc.offset_v.sigma | 970.612 uV (+1.029 mV) | 1.017 mV (+983.011 uV) | 1.018 mV (+981.947 uV) | | | | | | |
| idd | binding | <= 60.000 uA | none | op.idd_a | 38.517 uA (+21.483 uA) | 38.517 uA (+21.483 uA) | 38.584 uA (+21.416 uA) | 38.811 uA (+21.189 uA) | 38.680 uA (+21.320 uA) | 38.733 uA (+21.267 uA) | 38.128 uA (+21.872 uA) | 38.312 uA (+21.688 uA) | 38.393 uA (+21.607 uA) |

dc_gain: the requirements name no figure for the spine cell: the limit it was specified with when the spine was laid down, kept unchanged

gbw: the requirements name no figure for the spine cell: the limit it was specified with when the spine was laid down, kept unchanged

pm: the requirements name no figure for the spine cell: the limit it was specified with when the spine was laid down, kept unchanged

offset_sys: the requirements name no figure for the spine cell: the limit it was specified with when the spine was laid down, kept unchanged

offset_sigma: the requirements name no figure for the spine cell: the limit it was specified with when the spine was laid down, kept unchanged

idd: the requirements name no figure for the spine cell: the limit it was specified with when the spine was laid down, kept unchanged

## Worst corner after extraction

Each row's worst figure over the corners (by its sense; a magnitude row by |value|; a Monte Carlo row has one figure), the corner, and the margin to the limit (share of |limit|; negative is a miss), after extraction (post) and on the schematic (pre). The design goal, not a limit: at least 10 % margin on every binding row at the worst corner after extraction.

| row | kind | limit | post worst | post at | post margin | pre worst | pre at | pre margin | 10 % goal |
|---|---|---|---|---|---|---|---|---|---|
| dc_gain | binding | >= 30.00 dB | 41.64 dB | ss | +11.64 dB (+38.8 %) | 41.64 dB | ss | +11.64 dB (+38.8 %) | yes |
| gbw | binding | >= 10.000 MHz | 15.958 MHz | ss | +5.958 MHz (+59.6 %) | 16.554 MHz | ss | +6.554 MHz (+65.5 %) | yes |
| pm | binding | >= 60.00 deg | 76.63 deg | ff | +16.63 deg (+27.7 %) | 77.13 deg | ff | +17.13 deg (+28.6 %) | yes |
| offset_sys | binding | <= 3.000 mV | 1.456 mV | ss | +1.544 mV (+51.5 %) | 1.409 mV | ss | +1.591 mV (+53.0 %) | yes |
| offset_sigma | binding | <= 2.000 mV | 1.018 mV | mc | +981.947 uV (+49.1 %) | 970.612 uV | mc | +1.029 mV (+51.5 %) | yes |
| idd | binding | <= 60.000 uA | 38.733 uA | ss | +21.267 uA (+35.4 %) | 38.811 uA | ss | +21.189 uA (+35.3 %) | yes |

10 % goal after extraction met on 6 of 6 binding rows.

Runs: post.json: `um build ota5t --datasheet datasheets/ota5t.md` at 00c9af9, 2026-12-18 15:05 UTC; pre.json: `um build ota5t --datasheet datasheets/ota5t.md` at 00c9af9, 2026-12-18 15:04 UTC.

## Cross-checks

Each figure against the same quantity from an independent bench or an op-point estimate: a / b (pre-layout; post-layout).

Runs: pre.json: `um build ota5t --datasheet datasheets/ota5t.md` at 00c9af9, 2026-12-18 15:04 UTC; post.json: `um build ota5t --datasheet datasheets/ota5t.md` at 00c9af9, 2026-12-18 15:05 UTC.

| check | a | b | agree when | tt | ss | ff |
|---|---|---|---|---|---|---|
| gbw_step: GBW: AC against the small-step settling time constant (first order: ota5t has one dominant pole) | ac_ol.gbw_hz | step_small.gbw_step_hz | ratio within 1.3, same sign | 20.354 MHz / 22.683 MHz; 19.741 MHz / 22.177 MHz | 16.554 MHz / 18.381 MHz; 15.958 MHz / 17.894 MHz | 23.861 MHz / 26.525 MHz; 23.293 MHz / 26.101 MHz |
| loop_ugf: GBW: AC against the unity crossing of the loop gain (unity feedback) | ac_ol.gbw_hz | loopgain.loop_ugf_hz | ratio within 1.3, same sign | 20.354 MHz / 18.209 MHz; 19.741 MHz / 17.631 MHz | 16.554 MHz / 14.848 MHz; 15.958 MHz / 14.299 MHz | 23.861 MHz / 21.278 MHz; 23.293 MHz / 20.751 MHz |
| gain_sweep: DC gain: AC against the slope of a DC transfer sweep | ac_ol.dc_gain_db | dc_sweep.dc_gain_sweep_db | within 1.50 dB | 42.70 dB / 42.70 dB; 42.70 dB / 42.69 dB | 41.64 dB / 41.64 dB; 41.64 dB / 41.63 dB | 42.97 dB / 42.97 dB; 42.97 dB / 42.97 dB |
| pm_open_loop: PM: loop-gain probe against the open-loop phase at the GBW | loopgain.pm_deg | ac_ol.pm_ol_deg | within 5.00 deg | 77.45 deg / 75.38 deg; 76.95 deg / 74.63 deg | 78.27 deg / 76.24 deg; 77.78 deg / 75.51 deg | 77.13 deg / 75.03 deg; 76.63 deg / 74.29 deg |
| idd_tran: supply current: op point against the transient average | op.idd_a | idd_tran.idd_tran_a | ratio within 1.05, same sign | 38.517 uA / 38.515 uA; 38.584 uA / 38.582 uA | 38.811 uA / 38.809 uA; 38.733 uA / 38.730 uA | 38.128 uA / 38.126 uA; 38.393 uA / 38.392 uA |
| slew_rise: rising slew against I/C (tail current over the load) | step_large.slew_rise_vps | estimate.slew_tail | ratio within 1.5, same sign | 12.689 MV/s / 14.258 MV/s; 12.508 MV/s / 14.258 MV/s | 12.439 MV/s / 14.406 MV/s; 12.214 MV/s / 14.406 MV/s | 12.740 MV/s / 14.064 MV/s; 12.632 MV/s / 14.064 MV/s |
| slew_fall: falling slew against I/C (tail current over the load) | step_large.slew_fall_vps | estimate.slew_tail | ratio within 1.5, same sign | 11.273 MV/s / 14.258 MV/s; 10.811 MV/s / 14.258 MV/s | 11.028 MV/s / 14.406 MV/s; 10.497 MV/s / 14.406 MV/s | 11.388 MV/s / 14.064 MV/s; 11.032 MV/s / 14.064 MV/s |
| offset_sigma_pelgrom: offset sigma: Monte Carlo against Pelgrom (tt op point) | mc.offset_v.sigma | estimate.offset_sigma_pelgrom | ratio within 1.6, same sign | 970.612 uV / 936.130 uV; 1.018 mV / 936.130 uV | | |

## Hand analysis against the benches

The sizing code's hand model (crates/cells) against the pre-layout benches; signed figures keep their signs.

Run: pre.json: `um build ota5t --datasheet datasheets/ota5t.md` at 00c9af9, 2026-12-18 15:04 UTC.

| row | corner | hand | simulated | simulated against hand (ratio, or difference in dB and deg) |
|---|---|---|---|---|
| dc_gain | tt | 43.08 dB | 42.70 dB | -0.38 dB |
| gbw | tt | 20.175 MHz | 20.354 MHz | 1.01 |
| gbw | ss | 15.354 MHz | 16.554 MHz | 1.08 |
| pm | tt | 77.98 deg | 77.45 deg | -0.53 deg |
| offset_sys | ss | -1.781 mV | -1.409 mV | 0.79 |
| idd | tt | 40.000 uA | 38.517 uA | 0.96 |
| offset_sigma | mc | 934.815 uV | 970.612 uV | 1.04 |

Figure of merit GBW x CL / Itotal (MHz pF/mA, pre-layout): tt 1057, ss 853, ff 1252; worst 853.

Figure of merit GBW x CL / Itotal (MHz pF/mA, post-layout): tt 1023, ss 824, ff 1213; worst 824.

Sign-off: KLayout DRC (sky130A_mr.drc, feol beol offgrid floating_met) 0 errors; Magic drc(full) 0 errors; LVS (Magic + netgen) match; layout check pass; LEF check pass; extraction: Magic, mode rc, style ngspice(), extresist tolerance 10, cthresh 0 fF, rthresh 0 ohm (read back from the script that ran).

Beside it, not graded: Magic, mode c.

R+C netlist: Magic wrote 4646 resistors on 2957 nodes and 212.067 fF of capacitance to the substrate; counted once, 74.415 fF (each net's from its .ext, over its nodes in Magic's shares); quick nodes reduced (at most 12 resistors, time constant under 1.000 ps) to 3868 resistors on 558 nodes, 284 capacitors.

Cell: 51.950 x 23.085 um (1199 um2), as the LEF gives it.

Run: signoff.json: `um build ota5t --datasheet datasheets/ota5t.md` at 00c9af9, 2026-12-18 15:04 UTC.

## Plots

Drawn from the run named with each (by `um build` and `um pvt`, as `make` runs them, or again by `um plots ota5t`; crates/plots: plotters' bitmap backend), in ota5t/ beside this datasheet; each picture's data beside it as JSON, the same values to 7 significant digits. The curves over frequency are the ones the benches wrote (`wrdata`) in the run whose figures the tables give; the histograms and points are that run's figures.

![ota5t loopgain](ota5t/loopgain.png)

The loop gain at tt, ss, ff, after extraction (the loopgain bench: Tian's double injection), magnitude over phase; each unity crossing circled on both, its frequency and phase margin (180 deg above the phase there) in the legends. Data: [ota5t/loopgain.json](ota5t/loopgain.json). Run: post.json: `um build ota5t --datasheet datasheets/ota5t.md` at 00c9af9, 2026-12-18 15:05 UTC.

![ota5t mc_offset_v](ota5t/mc_offset_v.png)

The 30 draws of mc.offset_v of the Monte Carlo (30 runs, local mismatch at tt, after extraction; the table's seed), binned, with the normal curve of the sigma the check offset_sigma_pelgrom holds them to (the table's estimate offset_sigma_pelgrom, by Pelgrom's law) about the draws' mean, and dashed, the normal curve at the row's limit. Data: [ota5t/mc_offset_v.json](ota5t/mc_offset_v.json). Run: post.json: `um build ota5t --datasheet datasheets/ota5t.md` at 00c9af9, 2026-12-18 15:05 UTC.


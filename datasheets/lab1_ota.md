# lab1_ota: Lab 1: fully differential Miller OTA with CMFB

Written by `make` from specs/lab1_ota.toml and the runs under build/lab1_ota/; do not edit by hand.

Conditions: input common mode 0.9 V, load 2.000 pF per output, bias 20.000 uA. Ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref.

cmsp and cmsn are the CMFB sense inputs. A CM loop closed wholly inside the subcircuit cannot be broken from its ports, and a probe outside it would measure only the input common-mode path; so the sense comes in through ports. The benches tie cmsp to outp and cmsn to outn after their probes; a user ties them straight to the outputs. vcmref sets the output common mode.

Corners: tt (tt 27 C 1.8 V), ss (ss 125 C 1.62 V), ff (ff -40 C 1.98 V). Monte Carlo: 30 runs, seed 42, local mismatch at the typical corner (a 30-run sigma is good to about +-13 %).

Each cell: figure (margin to the limit; negative is a miss). pre = schematic, post = Magic extraction.

| row | kind | limit | brief | bench | tt pre | tt post | ss pre | ss post | ff pre | ff post |
|---|---|---|---|---|---|---|---|---|---|---|
| dc_gain | binding | >= 60.00 dB | 60.00 dB | ac_ol.dc_gain_db | 74.26 dB (+14.26 dB) | 74.27 dB (+14.27 dB) | 71.19 dB (+11.19 dB) | 71.23 dB (+11.23 dB) | 75.82 dB (+15.82 dB) | 75.80 dB (+15.80 dB) |
| gbw | binding | >= 80.000 MHz | 80.000 MHz | ac_ol.gbw_hz | 147.845 MHz (+67.845 MHz) | 137.322 MHz (+57.322 MHz) | 109.026 MHz (+29.026 MHz) | 100.547 MHz (+20.547 MHz) | 201.695 MHz (+121.695 MHz) | 188.118 MHz (+108.118 MHz) |
| pm | binding | >= 60.00 deg | 60.00 deg | loopgain.pm_deg | 72.75 deg (+12.75 deg) | 70.10 deg (+10.10 deg) | 71.69 deg (+11.69 deg) | 68.93 deg (+8.93 deg) | 71.54 deg (+11.54 deg) | 68.74 deg (+8.74 deg) |
| pm_cmfb | binding | >= 45.00 deg | 45.00 deg | loopgain_cm.pm_cmfb_deg | 60.60 deg (+15.60 deg) | 56.14 deg (+11.14 deg) | 58.78 deg (+13.78 deg) | 53.79 deg (+8.79 deg) | 63.22 deg (+18.22 deg) | 59.40 deg (+14.40 deg) |
| offset_sys | binding | <= 500.000 uV | none | op.offset_sys_v | 0.001 pV (+500.000 uV) | 0.256 pV (+500.000 uV) | 0.003 pV (+500.000 uV) | 2.912 nV (+499.997 uV) | 0.073 pV (+500.000 uV) | 0.505 pV (+500.000 uV) |
| offset_sigma | binding | <= 1.000 mV | 1.000 mV | mc.offset_v.sigma | 740.598 uV (+259.402 uV) | 778.898 uV (+221.102 uV) | | | | |
| idd | binding | <= 1.200 mA | 1.200 mA | op.idd_a | 796.843 uA (+403.157 uA) | 796.844 uA (+403.156 uA) | 806.745 uA (+393.255 uA) | 800.016 uA (+399.984 uA) | 785.243 uA (+414.757 uA) | 794.458 uA (+405.542 uA) |
| startup | binding | <= 50.000 mV | none | startup.startup_vocm_err_v | 978.900 uV (+49.021 mV) | 978.900 uV (+49.021 mV) | 1.406 mV (+48.594 mV) | 2.024 mV (+47.977 mV) | 2.147 mV (+47.853 mV) | 1.321 mV (+48.679 mV) |
| noise | stretch | <= 8.000 nV/rtHz | 8.000 nV/rtHz | noise.noise_in_v_rthz | 11.125 nV/rtHz (-3.125 nV/rtHz) miss | 11.123 nV/rtHz (-3.123 nV/rtHz) miss | 13.089 nV/rtHz (-5.089 nV/rtHz) miss | 13.108 nV/rtHz (-5.108 nV/rtHz) miss | 9.946 nV/rtHz (-1.946 nV/rtHz) miss | 9.931 nV/rtHz (-1.931 nV/rtHz) miss |
| slew | stretch | >= 50.000 MV/s | none | slew.slew_vps | 76.432 MV/s (+26.432 MV/s) | 69.331 MV/s (+19.331 MV/s) | 81.441 MV/s (+31.441 MV/s) | 73.914 MV/s (+23.914 MV/s) | 73.673 MV/s (+23.673 MV/s) | 66.782 MV/s (+16.782 MV/s) |
| cmrr | stretch | >= 60.00 dB | none | mc.cmrr_db.min | 84.35 dB (+24.35 dB) | 80.05 dB (+20.05 dB) | | | | |
| psrr | stretch | >= 50.00 dB | none | mc.psrr_db.min | 93.57 dB (+43.57 dB) | 91.01 dB (+41.01 dB) | | | | |
| vocm_err | stretch | <= 20.000 mV | none | op.vocm_err_v | 978.913 uV (+19.021 mV) | 977.322 uV (+19.023 mV) | 1.405 mV (+18.595 mV) | 2.019 mV (+17.981 mV) | 2.142 mV (+17.858 mV) | 1.321 mV (+18.679 mV) |

offset_sys: the brief names the fault (one input device two fingers short) but no figure. A symmetric design has none; 0.5 mV is half the random offset sigma limit, so the systematic part never eats more than a sixth of the 3-sigma offset budget, and the fault's several mV fail it at every corner.

startup: not in the brief's list: a fully differential OTA in unity feedback has a second, latched state, and one that powers up there meets no other row in use. 50 mV is far inside the 0.9 V of a latched output and well outside the settled error.

slew: brief gives no figure; 50 V/us is what an 80 MHz, 2 pF design reaches with about 100 uA per side

cmrr: brief gives no figure; 60 dB matches the DC gain row. A symmetric circuit has infinite CMRR: it is measured over the mismatch draws.

psrr: brief gives no figure; 50 dB is usual for a Miller OTA without supply regulation; measured over the mismatch draws, as CMRR

vocm_err: brief gives no figure; 20 mV is 5 % of a 0.4 V single-ended swing

## Worst corner after extraction

Each row's worst figure over the corners (by its sense; a magnitude row by |value|; a Monte Carlo row has one figure), the corner, and the margin to the limit (share of |limit|; negative is a miss), after extraction (post) and on the schematic (pre). The issue's goal, not a limit: at least 10 % margin on every binding row at the worst corner after extraction.

| row | kind | limit | post worst | post at | post margin | pre worst | pre at | pre margin | 10 % goal |
|---|---|---|---|---|---|---|---|---|---|
| dc_gain | binding | >= 60.00 dB | 71.23 dB | ss | +11.23 dB (+18.7 %) | 71.19 dB | ss | +11.19 dB (+18.7 %) | yes |
| gbw | binding | >= 80.000 MHz | 100.547 MHz | ss | +20.547 MHz (+25.7 %) | 109.026 MHz | ss | +29.026 MHz (+36.3 %) | yes |
| pm | binding | >= 60.00 deg | 68.74 deg | ff | +8.74 deg (+14.6 %) | 71.54 deg | ff | +11.54 deg (+19.2 %) | yes |
| pm_cmfb | binding | >= 45.00 deg | 53.79 deg | ss | +8.79 deg (+19.5 %) | 58.78 deg | ss | +13.78 deg (+30.6 %) | yes |
| offset_sys | binding | <= 500.000 uV | 2.912 nV | ss | +499.997 uV (+100.0 %) | 0.073 pV | ff | +500.000 uV (+100.0 %) | yes |
| offset_sigma | binding | <= 1.000 mV | 778.898 uV | mc | +221.102 uV (+22.1 %) | 740.598 uV | mc | +259.402 uV (+25.9 %) | yes |
| idd | binding | <= 1.200 mA | 800.016 uA | ss | +399.984 uA (+33.3 %) | 806.745 uA | ss | +393.255 uA (+32.8 %) | yes |
| startup | binding | <= 50.000 mV | 2.024 mV | ss | +47.977 mV (+96.0 %) | 2.147 mV | ff | +47.853 mV (+95.7 %) | yes |
| noise | stretch | <= 8.000 nV/rtHz | 13.108 nV/rtHz | ss | -5.108 nV/rtHz (-63.9 %) | 13.089 nV/rtHz | ss | -5.089 nV/rtHz (-63.6 %) | - |
| slew | stretch | >= 50.000 MV/s | 66.782 MV/s | ff | +16.782 MV/s (+33.6 %) | 73.673 MV/s | ff | +23.673 MV/s (+47.3 %) | - |
| cmrr | stretch | >= 60.00 dB | 80.05 dB | mc | +20.05 dB (+33.4 %) | 84.35 dB | mc | +24.35 dB (+40.6 %) | - |
| psrr | stretch | >= 50.00 dB | 91.01 dB | mc | +41.01 dB (+82.0 %) | 93.57 dB | mc | +43.57 dB (+87.1 %) | - |
| vocm_err | stretch | <= 20.000 mV | 2.019 mV | ss | +17.981 mV (+89.9 %) | 2.142 mV | ff | +17.858 mV (+89.3 %) | - |

10 % goal after extraction met on 8 of 8 binding rows.

## Cross-checks

Each figure against the same quantity from an independent bench or an op-point estimate: a / b (pre-layout; post-layout).

| check | a | b | agree when | tt | ss | ff |
|---|---|---|---|---|---|---|
| gbw_settle: GBW: the AC crossing against the crossing read from the error spectrum of a small closed-loop step (a transient, no AC analysis: T = 1/S - 1 from the step's error) | ac_ol.gbw_hz | settle.gbw_settle_cross_hz | ratio within 1.05, same sign | 147.845 MHz / 147.251 MHz; 137.322 MHz / 136.566 MHz | 109.026 MHz / 108.622 MHz; 100.547 MHz / 100.106 MHz | 201.695 MHz / 200.035 MHz; 188.118 MHz / 187.411 MHz |
| gbw_product_settle: gain-bandwidth product: the AC gain times f on the -20 dB/dec asymptote against the error area of the closed-loop step (the area is 1/wu for any loop (wu/s) F(s), F(0) = 1: one pole, two poles or a zero alike; a first-order fit is not used) | ac_ol.gbw_product_hz | settle.gbw_settle_hz | ratio within 1.05, same sign | 116.220 MHz / 115.904 MHz; 110.390 MHz / 110.032 MHz | 98.085 MHz / 97.833 MHz; 92.725 MHz / 92.226 MHz | 132.327 MHz / 131.260 MHz; 126.183 MHz / 125.841 MHz |
| gbw_loop: GBW: AC against the unity crossing of the differential loop gain in unity feedback (lower: each output also drives the other input's gate there) | ac_ol.gbw_hz | loopgain.loop_ugf_hz | ratio within 1.3, same sign | 147.845 MHz / 132.570 MHz; 137.322 MHz / 122.644 MHz | 109.026 MHz / 100.680 MHz; 100.547 MHz / 92.859 MHz | 201.695 MHz / 173.464 MHz; 188.118 MHz / 161.430 MHz |
| gain_sweep: DC gain: AC against the slope of a fine open-loop DC sweep (0.1 uV steps: fine enough for 80 dB) | ac_ol.dc_gain_db | dc_sweep.dc_gain_sweep_db | within 0.50 dB | 74.26 dB / 74.26 dB; 74.27 dB / 74.26 dB | 71.19 dB / 71.19 dB; 71.23 dB / 71.23 dB | 75.82 dB / 75.81 dB; 75.80 dB / 75.80 dB |
| pm_open_loop: PM: loop-gain probe against the open-loop phase at the crossing | loopgain.pm_deg | ac_ol.pm_ol_deg | within 5.00 deg | 72.75 deg / 76.47 deg; 70.10 deg / 73.58 deg | 71.69 deg / 76.07 deg; 68.93 deg / 73.29 deg | 71.54 deg / 72.89 deg; 68.74 deg / 69.66 deg |
| pm_settle: PM: open-loop phase at the AC crossing against the phase margin read from the error spectrum of the closed-loop step | ac_ol.pm_ol_deg | settle.pm_settle_cross_deg | within 3.00 deg | 76.47 deg / 76.56 deg; 73.58 deg / 73.60 deg | 76.07 deg / 76.07 deg; 73.29 deg / 73.23 deg | 72.89 deg / 73.13 deg; 69.66 deg / 69.80 deg |
| pm_cmfb_overshoot: CMFB PM: in-phase probes against the overshoot of an output common-mode step (zeta from the overshoot, PM of the equivalent two-pole loop) | loopgain_cm.pm_cmfb_deg | cm_step.pm_cmfb_step_deg | within 5.00 deg | 60.60 deg / 59.61 deg; 56.14 deg / 56.05 deg | 58.78 deg / 58.19 deg; 53.79 deg / 53.93 deg | 63.22 deg / 61.57 deg; 59.40 deg / 58.86 deg |
| cm_ugf_step: CM loop crossing: in-phase probes against the crossing read from the error spectrum of the CM step | loopgain_cm.cm_ugf_hz | cm_step.cm_ugf_step_cross_hz | ratio within 1.15, same sign | 29.696 MHz / 30.690 MHz; 27.224 MHz / 28.336 MHz | 24.717 MHz / 25.641 MHz; 22.647 MHz / 23.670 MHz | 34.028 MHz / 35.095 MHz; 31.209 MHz / 32.477 MHz |
| noise_eq8: thermal input noise at 1 MHz (total less the fitted flicker part) against eq. 8 from the op point's gm1, gm3 and the kit's gamma | noise.noise_thermal_in_v_rthz | estimate.noise_eq8 | ratio within 1.3, same sign | 7.945 nV/rtHz / 7.848 nV/rtHz; 7.943 nV/rtHz / 7.848 nV/rtHz | 10.234 nV/rtHz / 10.088 nV/rtHz; 10.256 nV/rtHz / 10.088 nV/rtHz | 6.369 nV/rtHz / 6.287 nV/rtHz; 6.347 nV/rtHz / 6.287 nV/rtHz |
| idd_tran: supply current: op point against the transient average | op.idd_a | idd_tran.idd_tran_a | ratio within 1.01, same sign | 796.843 uA / 796.830 uA; 796.844 uA / 796.830 uA | 806.745 uA / 806.726 uA; 800.016 uA / 799.989 uA | 785.243 uA / 785.217 uA; 794.458 uA / 794.441 uA |
| idd_devices: supply current: the op bench's vdd source against the table's bias current plus the drain current of every device with its channel on vdd at the op point (an independent source: a bias branch dropped from vdd in both the op and the transient bench leaves those two agreeing, not this) | op.idd_a | estimate.idd_devices | ratio within 1.005, same sign | 796.843 uA / 796.843 uA; 796.844 uA / 798.998 uA | 806.745 uA / 807.570 uA; 800.016 uA / 801.978 uA | 785.243 uA / 785.986 uA; 794.458 uA / 794.441 uA |
| slew_edges: rising against falling slew of the differential output | slew.slew_rise_vps | slew.slew_fall_vps | ratio within 1.3, same sign | 76.432 MV/s / 76.434 MV/s; 69.331 MV/s / 70.697 MV/s | 81.443 MV/s / 81.441 MV/s; 73.914 MV/s / 74.982 MV/s | 73.673 MV/s / 73.675 MV/s; 66.782 MV/s / 68.404 MV/s |
| slew_rise_ic: rising slew against I/C: the tail current steered into one Miller capacitor per side (differential output: I_tail / Cc) | slew.slew_rise_vps | estimate.slew_ic | ratio within 1.4, same sign | 76.432 MV/s / 87.755 MV/s; 69.331 MV/s / 87.755 MV/s | 81.443 MV/s / 90.047 MV/s; 73.914 MV/s / 90.047 MV/s | 73.673 MV/s / 85.277 MV/s; 66.782 MV/s / 85.277 MV/s |
| slew_fall_ic: falling slew against I/C, as the rising one | slew.slew_fall_vps | estimate.slew_ic | ratio within 1.4, same sign | 76.434 MV/s / 87.755 MV/s; 70.697 MV/s / 87.755 MV/s | 81.441 MV/s / 90.047 MV/s; 74.982 MV/s / 90.047 MV/s | 73.675 MV/s / 85.277 MV/s; 68.404 MV/s / 85.277 MV/s |
| offset_sigma_pelgrom: offset sigma: Monte Carlo against Pelgrom (tt op point) | mc.offset_v.sigma | estimate.offset_sigma_pelgrom | ratio within 1.6, same sign | 740.598 uV / 687.713 uV; 778.898 uV / 687.713 uV | | |

## Hand analysis against the benches

The sizing code's hand model (crates/cells) against the pre-layout benches; signed figures keep their signs.

| row | corner | hand | simulated | simulated against hand (ratio, or difference in dB and deg) |
|---|---|---|---|---|
| dc_gain | tt | 71.90 dB | 74.26 dB | +2.36 dB |
| gbw | tt | 121.131 MHz | 147.845 MHz | 1.22 |
| pm | tt | 69.06 deg | 72.75 deg | +3.69 deg |
| dc_gain | ss | 70.35 dB | 71.19 dB | +0.84 dB |
| gbw | ss | 100.498 MHz | 109.026 MHz | 1.08 |
| pm | ss | 66.20 deg | 71.69 deg | +5.49 deg |
| dc_gain | ff | 72.35 dB | 75.82 dB | +3.46 dB |
| gbw | ff | 139.749 MHz | 201.695 MHz | 1.44 |
| pm | ff | 71.44 deg | 71.54 deg | +0.10 deg |
| pm_cmfb | tt | 62.87 deg | 60.60 deg | -2.28 deg |
| offset_sigma | mc | 684.755 uV | 740.598 uV | 1.08 |
| idd | tt | 791.812 uA | 796.843 uA | 1.01 |
| noise | tt | 7.862 nV/rtHz | 11.125 nV/rtHz | 1.42 |
| slew | tt | 88.903 MV/s | 76.432 MV/s | 0.86 |

GBW by hand is gm1/(2 pi Cc), the gain-bandwidth product; the row is the |A| = 1 crossing, which the nulling-resistor zero lifts above the product (ac_ol.gbw_product_hz is the product, held against the settling error area).

Noise by hand is eq. 8, thermal only (gamma of the pair 1.89 from the kit sweep); the bench's total at 1 MHz adds the flicker part, about as large.

The filter asks (eq. 7, f_c = 3.6 MHz, |Ac| = 1, delta = 8 %) GBW >= 82.8 MHz; noise of 8 nV/rtHz would ask gm1 >= 1.45 mS for the thermal part alone, against 1.27 mS spent.

Systematic offset: none by symmetry; M1 two fingers short gives -(ID/gm1) ln(16/14) = -7.80 mV by hand (the planted fault).

CMFB: crossing 28.8 MHz by hand (fast path G / 2 pi Cc), slow-path doublet at 36.9 MHz, fast-path pole 510 MHz.

Figure of merit GBW x CL / Itotal (MHz pF/mA, pre-layout): tt 371, ss 270, ff 514; worst 270.

Figure of merit GBW x CL / Itotal (MHz pF/mA, post-layout): tt 345, ss 251, ff 474; worst 251.

## Milestone: first: lab 1 schematic

Each of the brief's six binding rows is confirmed from hand analysis (the figures beside each row); none is revised. The systematic-offset and start-up rows are added, with their reasons; the stretch rows keep the course staff's limits.

| row | kind | brief | limit | decision | reason |
|---|---|---|---|---|---|
| dc_gain | binding | 60.00 dB | 60.00 dB | confirmed | confirmed: the hand gain A1 A2 (gm/gds from the kit sweep) is 70 to 72 dB at the three corners; 60 dB keeps the integrator error from finite gain under 0.1 %. |
| gbw | binding | 80.000 MHz | 80.000 MHz | confirmed | confirmed: eq. 7 with f_c = 3.6 MHz, \|Ac\| = 1 and delta = 8 % asks 82.8 MHz (80 MHz is that bound at delta = 8.3 %); the hand design gives gm1/(2 pi Cc) = 101 MHz at ss. |
| pm | binding | 60.00 deg | 60.00 deg | confirmed | confirmed: the hand poles and the nulling-resistor zero give 66 to 71 deg at the three corners. |
| pm_cmfb | binding | 45.00 deg | 45.00 deg | confirmed | confirmed: the hand CM loop (fast path crossing near 29 MHz, slow-path doublet, output pole) gives 63 deg. |
| offset_sys | binding | none | 500.000 uV | added | the brief names the fault (one input device two fingers short) but no figure. A symmetric design has none; 0.5 mV is half the random offset sigma limit, so the systematic part never eats more than a sixth of the 3-sigma offset budget, and the fault's several mV fail it at every corner. |
| offset_sigma | binding | 1.000 mV | 1.000 mV | confirmed | confirmed: Pelgrom on the pair, its loads and the start-up sinks gives 0.68 mV with the kit A_VT. |
| idd | binding | 1.200 mA | 1.200 mA | confirmed | confirmed: the hand currents sum to 0.79 mA, a figure of merit near 250 MHz pF/mA at the worst corner. |
| startup | binding | none | 50.000 mV | added | not in the brief's list: a fully differential OTA in unity feedback has a second, latched state, and one that powers up there meets no other row in use. 50 mV is far inside the 0.9 V of a latched output and well outside the settled error. |
| noise | stretch | 8.000 nV/rtHz | 8.000 nV/rtHz | confirmed |  |
| slew | stretch | none | 50.000 MV/s | added | brief gives no figure; 50 V/us is what an 80 MHz, 2 pF design reaches with about 100 uA per side |
| cmrr | stretch | none | 60.00 dB | added | brief gives no figure; 60 dB matches the DC gain row. A symmetric circuit has infinite CMRR: it is measured over the mismatch draws. |
| psrr | stretch | none | 50.00 dB | added | brief gives no figure; 50 dB is usual for a Miller OTA without supply regulation; measured over the mismatch draws, as CMRR |
| vocm_err | stretch | none | 20.000 mV | added | brief gives no figure; 20 mV is 5 % of a 0.4 V single-ended swing |

Sign-off: KLayout DRC (sky130A_mr.drc, feol beol offgrid floating_met) 0 errors; Magic drc(full) 0 errors; LVS (Magic + netgen) match; layout check pass; LEF check pass; extraction: Magic, mode c, cthresh 0.

Cell: 54.510 x 174.055 um (9488 um2), as the LEF gives it.

## Worst case over 45 PVT points (after extraction)

Processes tt ss ff sf fs, temperatures -40 27 125 C, supplies 1.62 1.8 1.98 V; every corner row's bench at every point.

| row | kind | limit | worst | at | margin | points failing |
|---|---|---|---|---|---|---|
| dc_gain | binding | >= 60.00 dB | 62.96 dB | sf_m40_1p62 | 2.96 dB | 0 of 45 |
| gbw | binding | >= 80.000 MHz | 100.547 MHz | ss_125_1p62 | 20.547 MHz | 0 of 45 |
| pm | binding | >= 60.00 deg | 67.81 deg | sf_m40_1p62 | 7.81 deg | 0 of 45 |
| pm_cmfb | binding | >= 45.00 deg | 53.72 deg | ss_125_1p8 | 8.72 deg | 0 of 45 |
| offset_sys | binding | <= 500.000 uV | 2.912 nV | ss_125_1p62 | 499.997 uV | 0 of 45 |
| idd | binding | <= 1.200 mA | 810.808 uA | sf_125_1p98 | 389.192 uA | 0 of 45 |
| startup | binding | <= 50.000 mV | 4.760 mV | ff_125_1p98 | 45.240 mV | 0 of 45 |
| noise | stretch | <= 8.000 nV/rtHz | 13.224 nV/rtHz | fs_125_1p98 | -5.224 nV/rtHz | 45 of 45 |
| slew | stretch | >= 50.000 MV/s | 64.059 MV/s | fs_m40_1p98 | 14.059 MV/s | 0 of 45 |
| vocm_err | stretch | <= 20.000 mV | 4.760 mV | ff_125_1p98 | 15.240 mV | 0 of 45 |

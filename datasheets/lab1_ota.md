# lab1_ota: Lab 1: fully differential Miller OTA with CMFB

Written by `make` from specs/lab1_ota.toml and the runs under build/lab1_ota/; do not edit by hand.

Conditions: input common mode 0.9 V, load 2.000 pF per output, bias 20.000 uA. Ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref.

cmsp and cmsn are the CMFB sense inputs. A CM loop closed wholly inside the subcircuit cannot be broken from its ports, and a probe outside it would measure only the input common-mode path; so the sense comes in through ports. The benches tie cmsp to outp and cmsn to outn after their probes; a user ties them straight to the outputs. vcmref sets the output common mode.

Corners: tt (tt 27 C 1.8 V), ss (ss 125 C 1.62 V), ff (ff -40 C 1.98 V). Monte Carlo: 30 runs, seed 42, local mismatch at the typical corner (a 30-run sigma is good to about +-13 %).

Stage: Schematic. Each cell: figure (margin to the limit; negative is a miss), schematic (pre-layout); no layout yet.

| row | kind | limit | brief | bench | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| dc_gain | binding | >= 60.00 dB | 60.00 dB | ac_ol.dc_gain_db | 74.26 dB (+14.26 dB) | 71.20 dB (+11.20 dB) | 75.82 dB (+15.82 dB) |
| gbw | binding | >= 80.000 MHz | 80.000 MHz | ac_ol.gbw_hz | 147.971 MHz (+67.971 MHz) | 109.890 MHz (+29.890 MHz) | 201.006 MHz (+121.006 MHz) |
| pm | binding | >= 60.00 deg | 60.00 deg | loopgain.pm_deg | 72.76 deg (+12.76 deg) | 71.91 deg (+11.91 deg) | 71.60 deg (+11.60 deg) |
| pm_cmfb | binding | >= 45.00 deg | 45.00 deg | loopgain_cm.pm_cmfb_deg | 60.63 deg (+15.63 deg) | 58.97 deg (+13.97 deg) | 63.19 deg (+18.19 deg) |
| offset_sys | binding | <= 500.000 uV | none | op.offset_sys_v | 0.001 pV (+500.000 uV) | 0.002 pV (+500.000 uV) | 0.022 pV (+500.000 uV) |
| offset_sigma | binding | <= 1.000 mV | 1.000 mV | mc.offset_v.sigma | 599.624 uV (+400.376 uV) | | |
| idd | binding | <= 1.200 mA | 1.200 mA | op.idd_a | 796.843 uA (+403.157 uA) | 806.745 uA (+393.255 uA) | 785.243 uA (+414.757 uA) |
| startup | binding | <= 50.000 mV | none | startup.startup_vocm_err_v | 978.900 uV (+49.021 mV) | 1.406 mV (+48.594 mV) | 2.147 mV (+47.853 mV) |
| noise | stretch | <= 8.000 nV/rtHz | 8.000 nV/rtHz | noise.noise_in_v_rthz | 11.125 nV/rtHz (-3.125 nV/rtHz) miss | 13.089 nV/rtHz (-5.089 nV/rtHz) miss | 9.946 nV/rtHz (-1.946 nV/rtHz) miss |
| slew | stretch | >= 50.000 MV/s | none | slew.slew_vps | 76.460 MV/s (+26.460 MV/s) | 81.534 MV/s (+31.534 MV/s) | 73.704 MV/s (+23.704 MV/s) |
| cmrr | stretch | >= 60.00 dB | none | mc.cmrr_db.min | 83.55 dB (+23.55 dB) | | |
| psrr | stretch | >= 50.00 dB | none | mc.psrr_db.min | 89.48 dB (+39.48 dB) | | |
| vocm_err | stretch | <= 20.000 mV | none | op.vocm_err_v | 978.913 uV (+19.021 mV) | 1.405 mV (+18.595 mV) | 2.142 mV (+17.858 mV) |

offset_sys: the brief names the fault (one input device two fingers short) but no figure. A symmetric design has none; 0.5 mV is half the random offset sigma limit, so the systematic part never eats more than a sixth of the 3-sigma offset budget, and the fault's several mV fail it at every corner.

startup: not in the brief's list: a fully differential OTA in unity feedback has a second, latched state, and one that powers up there meets no other row in use. 50 mV is far inside the 0.9 V of a latched output and well outside the settled error.

slew: brief gives no figure; 50 V/us is what an 80 MHz, 2 pF design reaches with about 100 uA per side

cmrr: brief gives no figure; 60 dB matches the DC gain row. A symmetric circuit has infinite CMRR: it is measured over the mismatch draws.

psrr: brief gives no figure; 50 dB is usual for a Miller OTA without supply regulation; measured over the mismatch draws, as CMRR

vocm_err: brief gives no figure; 20 mV is 5 % of a 0.4 V single-ended swing

## Cross-checks

Each figure against the same quantity from an independent bench or an op-point estimate: a / b.

| check | a | b | agree when | tt | ss | ff |
|---|---|---|---|---|---|---|
| gbw_settle: GBW: the AC crossing against the crossing read from the error spectrum of a small closed-loop step (a transient, no AC analysis: T = 1/S - 1 from the step's error) | ac_ol.gbw_hz | settle.gbw_settle_cross_hz | ratio within 1.05, same sign | 147.971 MHz / 147.372 MHz | 109.890 MHz / 109.535 MHz | 201.006 MHz / 199.387 MHz |
| gbw_product_settle: gain-bandwidth product: the AC gain times f on the -20 dB/dec asymptote against the error area of the closed-loop step (the area is 1/wu for any loop (wu/s) F(s), F(0) = 1: one pole, two poles or a zero alike; a first-order fit is not used) | ac_ol.gbw_product_hz | settle.gbw_settle_hz | ratio within 1.05, same sign | 116.252 MHz / 115.944 MHz | 98.167 MHz / 97.869 MHz | 132.372 MHz / 131.304 MHz |
| gbw_loop: GBW: AC against the unity crossing of the differential loop gain in unity feedback (lower: each output also drives the other input's gate there) | ac_ol.gbw_hz | loopgain.loop_ugf_hz | ratio within 1.3, same sign | 147.971 MHz / 132.680 MHz | 109.890 MHz / 101.446 MHz | 201.006 MHz / 173.052 MHz |
| gain_sweep: DC gain: AC against the slope of a fine open-loop DC sweep (0.1 uV steps: fine enough for 80 dB) | ac_ol.dc_gain_db | dc_sweep.dc_gain_sweep_db | within 0.50 dB | 74.26 dB / 74.26 dB | 71.20 dB / 71.20 dB | 75.82 dB / 75.81 dB |
| pm_open_loop: PM: loop-gain probe against the open-loop phase at the crossing | loopgain.pm_deg | ac_ol.pm_ol_deg | within 5.00 deg | 72.76 deg / 76.48 deg | 71.91 deg / 76.30 deg | 71.60 deg / 73.04 deg |
| pm_settle: PM: open-loop phase at the AC crossing against the phase margin read from the error spectrum of the closed-loop step | ac_ol.pm_ol_deg | settle.pm_settle_cross_deg | within 3.00 deg | 76.48 deg / 76.58 deg | 76.30 deg / 76.29 deg | 73.04 deg / 73.27 deg |
| pm_cmfb_overshoot: CMFB PM: in-phase probes against the overshoot of an output common-mode step (zeta from the overshoot, PM of the equivalent two-pole loop) | loopgain_cm.pm_cmfb_deg | cm_step.pm_cmfb_step_deg | within 5.00 deg | 60.63 deg / 59.65 deg | 58.97 deg / 58.36 deg | 63.19 deg / 61.56 deg |
| cm_ugf_step: CM loop crossing: in-phase probes against the crossing read from the error spectrum of the CM step | loopgain_cm.cm_ugf_hz | cm_step.cm_ugf_step_cross_hz | ratio within 1.15, same sign | 29.724 MHz / 30.720 MHz | 24.746 MHz / 25.677 MHz | 34.053 MHz / 35.120 MHz |
| noise_eq8: thermal input noise at 1 MHz (total less the fitted flicker part) against eq. 8 from the op point's gm1, gm3 and the kit's gamma | noise.noise_thermal_in_v_rthz | estimate.noise_eq8 | ratio within 1.3, same sign | 7.945 nV/rtHz / 7.848 nV/rtHz | 10.234 nV/rtHz / 10.088 nV/rtHz | 6.369 nV/rtHz / 6.287 nV/rtHz |
| idd_tran: supply current: op point against the transient average | op.idd_a | idd_tran.idd_tran_a | ratio within 1.01, same sign | 796.843 uA / 796.830 uA | 806.745 uA / 806.726 uA | 785.243 uA / 785.217 uA |
| idd_devices: supply current: the op bench's vdd source against the table's bias current plus the drain current of every device with its channel on vdd at the op point (an independent source: a bias branch dropped from vdd in both the op and the transient bench leaves those two agreeing, not this) | op.idd_a | estimate.idd_devices | ratio within 1.005, same sign | 796.843 uA / 796.843 uA | 806.745 uA / 807.570 uA | 785.243 uA / 785.986 uA |
| slew_edges: rising against falling slew of the differential output | slew.slew_rise_vps | slew.slew_fall_vps | ratio within 1.3, same sign | 76.460 MV/s / 76.461 MV/s | 81.534 MV/s / 81.535 MV/s | 73.704 MV/s / 73.705 MV/s |
| slew_rise_ic: rising slew against I/C: the tail current steered into one Miller capacitor per side (differential output: I_tail / Cc) | slew.slew_rise_vps | estimate.slew_ic | ratio within 1.4, same sign | 76.460 MV/s / 87.782 MV/s | 81.534 MV/s / 90.075 MV/s | 73.704 MV/s / 85.303 MV/s |
| slew_fall_ic: falling slew against I/C, as the rising one | slew.slew_fall_vps | estimate.slew_ic | ratio within 1.4, same sign | 76.461 MV/s / 87.782 MV/s | 81.535 MV/s / 90.075 MV/s | 73.705 MV/s / 85.303 MV/s |
| offset_sigma_pelgrom: offset sigma: Monte Carlo against Pelgrom (tt op point) | mc.offset_v.sigma | estimate.offset_sigma_pelgrom | ratio within 1.6, same sign | 599.624 uV / 687.713 uV | | |

## Hand analysis against the benches

The sizing code's hand model (crates/cells) against the pre-layout benches; signed figures keep their signs.

| row | corner | hand | simulated | simulated against hand (ratio, or difference in dB and deg) |
|---|---|---|---|---|
| dc_gain | tt | 71.90 dB | 74.26 dB | +2.36 dB |
| gbw | tt | 121.169 MHz | 147.971 MHz | 1.22 |
| pm | tt | 69.05 deg | 72.76 deg | +3.71 deg |
| dc_gain | ss | 70.35 dB | 71.20 dB | +0.84 dB |
| gbw | ss | 100.529 MHz | 109.890 MHz | 1.09 |
| pm | ss | 66.19 deg | 71.91 deg | +5.71 deg |
| dc_gain | ff | 72.35 dB | 75.82 dB | +3.46 dB |
| gbw | ff | 139.792 MHz | 201.006 MHz | 1.44 |
| pm | ff | 71.42 deg | 71.60 deg | +0.18 deg |
| pm_cmfb | tt | 62.87 deg | 60.63 deg | -2.24 deg |
| offset_sigma | mc | 684.755 uV | 599.624 uV | 0.88 |
| idd | tt | 791.812 uA | 796.843 uA | 1.01 |
| noise | tt | 7.862 nV/rtHz | 11.125 nV/rtHz | 1.42 |
| slew | tt | 88.931 MV/s | 76.460 MV/s | 0.86 |

GBW by hand is gm1/(2 pi Cc), the gain-bandwidth product; the row is the |A| = 1 crossing, which the nulling-resistor zero lifts above the product (ac_ol.gbw_product_hz is the product, held against the settling error area).

Noise by hand is eq. 8, thermal only (gamma of the pair 1.89 from the kit sweep); the bench's total at 1 MHz adds the flicker part, about as large.

The filter asks (eq. 7, f_c = 3.6 MHz, |Ac| = 1, delta = 8 %) GBW >= 82.8 MHz; noise of 8 nV/rtHz would ask gm1 >= 1.45 mS for the thermal part alone, against 1.27 mS spent.

Systematic offset: none by symmetry; M1 two fingers short gives -(ID/gm1) ln(16/14) = -7.80 mV by hand (the planted fault).

CMFB: crossing 28.8 MHz by hand (fast path G / 2 pi Cc), slow-path doublet at 36.9 MHz, fast-path pole 510 MHz.

Figure of merit GBW x CL / Itotal (MHz pF/mA, pre-layout): tt 371, ss 272, ff 512; worst 272.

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

## Worst case over 45 PVT points (pre-layout)

Processes tt ss ff sf fs, temperatures -40 27 125 C, supplies 1.62 1.8 1.98 V; every corner row's bench at every point.

| row | kind | limit | worst | at | margin | points failing |
|---|---|---|---|---|---|---|
| dc_gain | binding | >= 60.00 dB | 63.62 dB | sf_m40_1p62 | 3.62 dB | 0 of 45 |
| gbw | binding | >= 80.000 MHz | 109.890 MHz | ss_125_1p62 | 29.890 MHz | 0 of 45 |
| pm | binding | >= 60.00 deg | 69.88 deg | sf_m40_1p62 | 9.88 deg | 0 of 45 |
| pm_cmfb | binding | >= 45.00 deg | 58.77 deg | fs_125_1p62 | 13.77 deg | 0 of 45 |
| offset_sys | binding | <= 500.000 uV | 0.022 pV | ff_m40_1p98 | 500.000 uV | 0 of 45 |
| idd | binding | <= 1.200 mA | 809.625 uA | fs_125_1p98 | 390.375 uA | 0 of 45 |
| startup | binding | <= 50.000 mV | 8.298 mV | sf_125_1p98 | 41.702 mV | 0 of 45 |
| noise | stretch | <= 8.000 nV/rtHz | 13.205 nV/rtHz | fs_125_1p98 | -5.205 nV/rtHz | 45 of 45 |
| slew | stretch | >= 50.000 MV/s | 73.064 MV/s | fs_m40_1p98 | 23.064 MV/s | 0 of 45 |
| vocm_err | stretch | <= 20.000 mV | 8.293 mV | sf_125_1p98 | 11.707 mV | 0 of 45 |

# lab1_ota: Lab 1: fully differential Miller OTA with CMFB

Written by `make` from specs/lab1_ota.toml and the runs under build/lab1_ota/; do not edit by hand.

Conditions: input common mode 0.9 V, load 2.000 pF per output, bias 20.000 uA. Ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref.

cmsp and cmsn are the CMFB sense inputs. A CM loop closed wholly inside the subcircuit cannot be broken from its ports, and a probe outside it would measure only the input common-mode path; so the sense comes in through ports. The benches tie cmsp to outp and cmsn to outn after their probes; a user ties them straight to the outputs. vcmref sets the output common mode.

Corners: tt (tt 27 C 1.8 V), ss (ss 125 C 1.62 V), ff (ff -40 C 1.98 V). Monte Carlo: 30 runs, seed 42, local mismatch at the typical corner (a 30-run sigma is good to about +-13 %).

Each cell: figure (margin to the limit; negative is a miss). pre = schematic; post rc = Magic's R+C extraction (wire resistance and coupling capacitance, ground capacitance counted once, quick nodes reduced) (graded); post c = Magic's coupling-capacitance extraction (no wire resistance) (beside, not graded; the rows' benches only).

| row | kind | limit | brief | bench | tt pre | tt post c | tt post rc | ss pre | ss post c | ss post rc | ff pre | ff post c | ff post rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dc_gain | binding | >= 60.00 dB | 60.00 dB | ac_ol.dc_gain_db | 74.11 dB (+14.11 dB) | 74.12 dB (+14.12 dB) | 74.08 dB (+14.08 dB) | 71.18 dB (+11.18 dB) | 71.21 dB (+11.21 dB) | 71.13 dB (+11.13 dB) | 75.58 dB (+15.58 dB) | 75.56 dB (+15.56 dB) | 75.56 dB (+15.56 dB) |
| gbw | binding | >= 80.000 MHz | 80.000 MHz | ac_ol.gbw_hz | 146.926 MHz (+66.926 MHz) | 136.219 MHz (+56.219 MHz) | 151.466 MHz (+71.466 MHz) | 108.789 MHz (+28.789 MHz) | 100.118 MHz (+20.118 MHz) | 107.710 MHz (+27.710 MHz) | 199.362 MHz (+119.362 MHz) | 185.233 MHz (+105.233 MHz) | 207.972 MHz (+127.972 MHz) |
| pm | binding | >= 60.00 deg | 60.00 deg | loopgain.pm_deg | 72.54 deg (+12.54 deg) | 69.53 deg (+9.53 deg) | 67.84 deg (+7.84 deg) | 71.56 deg (+11.56 deg) | 68.47 deg (+8.47 deg) | 69.00 deg (+9.00 deg) | 71.35 deg (+11.35 deg) | 68.24 deg (+8.24 deg) | 63.31 deg (+3.31 deg) |
| pm_cmfb | binding | >= 45.00 deg | 45.00 deg | loopgain_cm.pm_cmfb_deg | 60.50 deg (+15.50 deg) | 54.39 deg (+9.39 deg) | 55.21 deg (+10.21 deg) | 58.73 deg (+13.73 deg) | 52.03 deg (+7.03 deg) | 52.69 deg (+7.69 deg) | 63.06 deg (+18.06 deg) | 57.63 deg (+12.63 deg) | 58.62 deg (+13.62 deg) |
| offset_sys | binding | <= 500.000 uV | none | op.offset_sys_v | 0.000 pV (+500.000 uV) | 0.444 pV (+500.000 uV) | 2.046 uV (+497.954 uV) | 0.002 pV (+500.000 uV) | 3.372 nV (+499.997 uV) | 3.717 uV (+496.283 uV) | 0.052 pV (+500.000 uV) | 0.089 pV (+500.000 uV) | 971.880 nV (+499.028 uV) |
| offset_sigma | binding | <= 1.000 mV | 1.000 mV | mc.offset_v.sigma | 740.583 uV (+259.417 uV) | 827.880 uV (+172.120 uV) | 828.698 uV (+171.302 uV) | | | | | | |
| idd | binding | <= 1.200 mA | 1.200 mA | op.idd_a | 796.828 uA (+403.172 uA) | 796.828 uA (+403.172 uA) | 799.851 uA (+400.149 uA) | 806.725 uA (+393.275 uA) | 799.997 uA (+400.003 uA) | 802.481 uA (+397.519 uA) | 785.228 uA (+414.772 uA) | 794.442 uA (+405.558 uA) | 797.972 uA (+402.028 uA) |
| startup | binding | <= 50.000 mV | none | startup.startup_vocm_err_v | 1.012 mV (+48.988 mV) | 1.012 mV (+48.988 mV) | 154.000 uV (+49.846 mV) | 1.459 mV (+48.541 mV) | 2.074 mV (+47.926 mV) | 889.850 uV (+49.110 mV) | 2.174 mV (+47.826 mV) | 1.349 mV (+48.651 mV) | 192.550 uV (+49.807 mV) |
| noise | stretch | <= 8.000 nV/rtHz | 8.000 nV/rtHz | noise.noise_in_v_rthz | 11.129 nV/rtHz (-3.129 nV/rtHz) miss | 11.127 nV/rtHz (-3.127 nV/rtHz) miss | 11.235 nV/rtHz (-3.235 nV/rtHz) miss | 13.095 nV/rtHz (-5.095 nV/rtHz) miss | 13.112 nV/rtHz (-5.112 nV/rtHz) miss | 13.243 nV/rtHz (-5.243 nV/rtHz) miss | 9.947 nV/rtHz (-1.947 nV/rtHz) miss | 9.933 nV/rtHz (-1.933 nV/rtHz) miss | 10.029 nV/rtHz (-2.029 nV/rtHz) miss |
| slew | stretch | >= 50.000 MV/s | none | slew.slew_vps | 76.125 MV/s (+26.125 MV/s) | 69.940 MV/s (+19.940 MV/s) | 70.717 MV/s (+20.717 MV/s) | 80.824 MV/s (+30.824 MV/s) | 74.093 MV/s (+24.093 MV/s) | 75.095 MV/s (+25.095 MV/s) | 73.621 MV/s (+23.621 MV/s) | 67.744 MV/s (+17.744 MV/s) | 68.474 MV/s (+18.474 MV/s) |
| cmrr | stretch | >= 60.00 dB | none | mc.cmrr_db.min | 84.39 dB (+24.39 dB) | 84.32 dB (+24.32 dB) | 83.36 dB (+23.36 dB) | | | | | | |
| psrr | stretch | >= 50.00 dB | none | mc.psrr_db.min | 94.01 dB (+44.01 dB) | 89.90 dB (+39.90 dB) | 87.93 dB (+37.93 dB) | | | | | | |
| vocm_err | stretch | <= 20.000 mV | none | op.vocm_err_v | 1.012 mV (+18.988 mV) | 1.011 mV (+18.989 mV) | 154.435 uV (+19.846 mV) | 1.457 mV (+18.543 mV) | 2.069 mV (+17.931 mV) | 889.691 uV (+19.110 mV) | 2.168 mV (+17.832 mV) | 1.349 mV (+18.651 mV) | 191.766 uV (+19.808 mV) |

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
| dc_gain | binding | >= 60.00 dB | 71.13 dB | ss | +11.13 dB (+18.6 %) | 71.18 dB | ss | +11.18 dB (+18.6 %) | yes |
| gbw | binding | >= 80.000 MHz | 107.710 MHz | ss | +27.710 MHz (+34.6 %) | 108.789 MHz | ss | +28.789 MHz (+36.0 %) | yes |
| pm | binding | >= 60.00 deg | 63.31 deg | ff | +3.31 deg (+5.5 %) | 71.35 deg | ff | +11.35 deg (+18.9 %) | no |
| pm_cmfb | binding | >= 45.00 deg | 52.69 deg | ss | +7.69 deg (+17.1 %) | 58.73 deg | ss | +13.73 deg (+30.5 %) | yes |
| offset_sys | binding | <= 500.000 uV | 3.717 uV | ss | +496.283 uV (+99.3 %) | 0.052 pV | ff | +500.000 uV (+100.0 %) | yes |
| offset_sigma | binding | <= 1.000 mV | 828.698 uV | mc | +171.302 uV (+17.1 %) | 740.583 uV | mc | +259.417 uV (+25.9 %) | yes |
| idd | binding | <= 1.200 mA | 802.481 uA | ss | +397.519 uA (+33.1 %) | 806.725 uA | ss | +393.275 uA (+32.8 %) | yes |
| startup | binding | <= 50.000 mV | 889.850 uV | ss | +49.110 mV (+98.2 %) | 2.174 mV | ff | +47.826 mV (+95.7 %) | yes |
| noise | stretch | <= 8.000 nV/rtHz | 13.243 nV/rtHz | ss | -5.243 nV/rtHz (-65.5 %) | 13.095 nV/rtHz | ss | -5.095 nV/rtHz (-63.7 %) | - |
| slew | stretch | >= 50.000 MV/s | 68.474 MV/s | ff | +18.474 MV/s (+36.9 %) | 73.621 MV/s | ff | +23.621 MV/s (+47.2 %) | - |
| cmrr | stretch | >= 60.00 dB | 83.36 dB | mc | +23.36 dB (+38.9 %) | 84.39 dB | mc | +24.39 dB (+40.6 %) | - |
| psrr | stretch | >= 50.00 dB | 87.93 dB | mc | +37.93 dB (+75.9 %) | 94.01 dB | mc | +44.01 dB (+88.0 %) | - |
| vocm_err | stretch | <= 20.000 mV | 889.691 uV | ss | +19.110 mV (+95.6 %) | 2.168 mV | ff | +17.832 mV (+89.2 %) | - |

10 % goal after extraction met on 7 of 8 binding rows (not: pm).

## Cross-checks

Each figure against the same quantity from an independent bench or an op-point estimate: a / b (pre-layout; post-layout).

| check | a | b | agree when | tt | ss | ff |
|---|---|---|---|---|---|---|
| gbw_settle: GBW: the AC crossing against the crossing read from the error spectrum of a small closed-loop step (a transient, no AC analysis: T = 1/S - 1 from the step's error) | ac_ol.gbw_hz | settle.gbw_settle_cross_hz | ratio within 1.05, same sign | 146.926 MHz / 146.363 MHz; 151.466 MHz / 150.802 MHz | 108.789 MHz / 108.363 MHz; 107.710 MHz / 107.323 MHz | 199.362 MHz / 197.740 MHz; 207.972 MHz / 206.868 MHz |
| gbw_product_settle: gain-bandwidth product: the AC gain times f on the -20 dB/dec asymptote against the error area of the closed-loop step (the area is 1/wu for any loop (wu/s) F(s), F(0) = 1: one pole, two poles or a zero alike; a first-order fit is not used) | ac_ol.gbw_product_hz | settle.gbw_settle_hz | ratio within 1.05, same sign | 116.200 MHz / 115.831 MHz; 109.699 MHz / 109.465 MHz | 98.041 MHz / 97.805 MHz; 91.957 MHz / 91.798 MHz | 132.259 MHz / 131.146 MHz; 125.761 MHz / 125.153 MHz |
| gbw_loop: GBW: AC against the unity crossing of the differential loop gain in unity feedback (lower: each output also drives the other input's gate there) | ac_ol.gbw_hz | loopgain.loop_ugf_hz | ratio within 1.3, same sign | 146.926 MHz / 131.845 MHz; 151.466 MHz / 131.802 MHz | 108.789 MHz / 100.452 MHz; 107.710 MHz / 97.409 MHz | 199.362 MHz / 171.845 MHz; 207.972 MHz / 175.355 MHz |
| gain_sweep: DC gain: AC against the slope of a fine open-loop DC sweep (0.1 uV steps: fine enough for 80 dB) | ac_ol.dc_gain_db | dc_sweep.dc_gain_sweep_db | within 0.50 dB | 74.11 dB / 74.11 dB; 74.08 dB / 74.08 dB | 71.18 dB / 71.18 dB; 71.13 dB / 71.13 dB | 75.58 dB / 75.57 dB; 75.56 dB / 75.55 dB |
| pm_open_loop: PM: loop-gain probe against the open-loop phase at the crossing | loopgain.pm_deg | ac_ol.pm_ol_deg | within 5.00 deg | 72.54 deg / 76.29 deg; 67.84 deg / 69.43 deg | 71.56 deg / 75.93 deg; 69.00 deg / 72.70 deg | 71.35 deg / 72.85 deg; 63.31 deg / 61.20 deg |
| pm_settle: PM: open-loop phase at the AC crossing against the phase margin read from the error spectrum of the closed-loop step | ac_ol.pm_ol_deg | settle.pm_settle_cross_deg | within 3.00 deg | 76.29 deg / 76.38 deg; 69.43 deg / 69.55 deg | 75.93 deg / 75.93 deg; 72.70 deg / 72.77 deg | 72.85 deg / 73.08 deg; 61.20 deg / 61.38 deg |
| pm_cmfb_overshoot: CMFB PM: in-phase probes against the overshoot of an output common-mode step (zeta from the overshoot, PM of the equivalent two-pole loop) | loopgain_cm.pm_cmfb_deg | cm_step.pm_cmfb_step_deg | within 5.00 deg | 60.50 deg / 59.53 deg; 55.21 deg / 55.19 deg | 58.73 deg / 58.15 deg; 52.69 deg / 52.90 deg | 63.06 deg / 61.44 deg; 58.62 deg / 58.14 deg |
| cm_ugf_step: CM loop crossing: in-phase probes against the crossing read from the error spectrum of the CM step | loopgain_cm.cm_ugf_hz | cm_step.cm_ugf_step_cross_hz | ratio within 1.15, same sign | 29.660 MHz / 30.651 MHz; 26.651 MHz / 27.831 MHz | 24.698 MHz / 25.619 MHz; 22.163 MHz / 23.240 MHz | 33.975 MHz / 35.033 MHz; 30.610 MHz / 31.934 MHz |
| noise_eq8: thermal input noise at 1 MHz (total less the fitted flicker part) against eq. 8 from the op point's gm1, gm3 and the kit's gamma | noise.noise_thermal_in_v_rthz | estimate.noise_eq8 | ratio within 1.3, same sign | 7.946 nV/rtHz / 7.848 nV/rtHz; 8.095 nV/rtHz / 7.848 nV/rtHz | 10.235 nV/rtHz / 10.087 nV/rtHz; 10.424 nV/rtHz / 10.087 nV/rtHz | 6.368 nV/rtHz / 6.286 nV/rtHz; 6.496 nV/rtHz / 6.286 nV/rtHz |
| idd_tran: supply current: op point against the transient average | op.idd_a | idd_tran.idd_tran_a | ratio within 1.01, same sign | 796.828 uA / 796.814 uA; 799.851 uA / 799.853 uA | 806.725 uA / 806.705 uA; 802.481 uA / 802.469 uA | 785.228 uA / 785.201 uA; 797.972 uA / 797.969 uA |
| idd_devices: supply current: the op bench's vdd source against the table's bias current plus the drain current of every device with its channel on vdd at the op point (an independent source: a bias branch dropped from vdd in both the op and the transient bench leaves those two agreeing, not this) | op.idd_a | estimate.idd_devices | ratio within 1.005, same sign | 796.828 uA / 796.827 uA; 799.851 uA / 20.000 uA DISAGREE | 806.725 uA / 807.682 uA; 802.481 uA / 20.000 uA DISAGREE | 785.228 uA / 785.984 uA; 797.972 uA / 20.000 uA DISAGREE |
| slew_edges: rising against falling slew of the differential output | slew.slew_rise_vps | slew.slew_fall_vps | ratio within 1.3, same sign | 76.125 MV/s / 76.125 MV/s; 70.717 MV/s / 70.906 MV/s | 80.824 MV/s / 80.824 MV/s; 75.095 MV/s / 75.234 MV/s | 73.621 MV/s / 73.629 MV/s; 68.474 MV/s / 68.708 MV/s |
| slew_rise_ic: rising slew against I/C: the tail current steered into one Miller capacitor per side (differential output: I_tail / Cc) | slew.slew_rise_vps | estimate.slew_ic | ratio within 1.4, same sign | 76.125 MV/s / 87.748 MV/s; 70.717 MV/s / 87.748 MV/s | 80.824 MV/s / 90.039 MV/s; 75.095 MV/s / 90.039 MV/s | 73.621 MV/s / 85.270 MV/s; 68.474 MV/s / 85.270 MV/s |
| slew_fall_ic: falling slew against I/C, as the rising one | slew.slew_fall_vps | estimate.slew_ic | ratio within 1.4, same sign | 76.125 MV/s / 87.748 MV/s; 70.906 MV/s / 87.748 MV/s | 80.824 MV/s / 90.039 MV/s; 75.234 MV/s / 90.039 MV/s | 73.629 MV/s / 85.270 MV/s; 68.708 MV/s / 85.270 MV/s |
| offset_sigma_pelgrom: offset sigma: Monte Carlo against Pelgrom (tt op point) | mc.offset_v.sigma | estimate.offset_sigma_pelgrom | ratio within 1.6, same sign | 740.583 uV / 687.692 uV; 828.698 uV / 687.692 uV | | |

## Hand analysis against the benches

The sizing code's hand model (crates/cells) against the pre-layout benches; signed figures keep their signs.

| row | corner | hand | simulated | simulated against hand (ratio, or difference in dB and deg) |
|---|---|---|---|---|
| dc_gain | tt | 71.90 dB | 74.11 dB | +2.21 dB |
| gbw | tt | 121.131 MHz | 146.926 MHz | 1.21 |
| pm | tt | 68.83 deg | 72.54 deg | +3.71 deg |
| dc_gain | ss | 70.35 dB | 71.18 dB | +0.83 dB |
| gbw | ss | 100.498 MHz | 108.789 MHz | 1.08 |
| pm | ss | 66.02 deg | 71.56 deg | +5.54 deg |
| dc_gain | ff | 72.35 dB | 75.58 dB | +3.23 dB |
| gbw | ff | 139.749 MHz | 199.362 MHz | 1.43 |
| pm | ff | 71.17 deg | 71.35 deg | +0.18 deg |
| pm_cmfb | tt | 62.87 deg | 60.50 deg | -2.38 deg |
| offset_sigma | mc | 684.755 uV | 740.583 uV | 1.08 |
| idd | tt | 791.812 uA | 796.828 uA | 1.01 |
| noise | tt | 7.862 nV/rtHz | 11.129 nV/rtHz | 1.42 |
| slew | tt | 88.903 MV/s | 76.125 MV/s | 0.86 |

GBW by hand is gm1/(2 pi Cc), the gain-bandwidth product; the row is the |A| = 1 crossing, which the nulling-resistor zero lifts above the product (ac_ol.gbw_product_hz is the product, held against the settling error area).

Noise by hand is eq. 8, thermal only (gamma of the pair 1.89 from the kit sweep); the bench's total at 1 MHz adds the flicker part, about as large.

The filter asks (eq. 7, f_c = 3.6 MHz, |Ac| = 1, delta = 8 %) GBW >= 82.8 MHz; noise of 8 nV/rtHz would ask gm1 >= 1.45 mS for the thermal part alone, against 1.27 mS spent.

Systematic offset: none by symmetry; M1 two fingers short gives -(ID/gm1) ln(16/14) = -7.80 mV by hand (the planted fault).

CMFB: crossing 28.8 MHz by hand (fast path G / 2 pi Cc), slow-path doublet at 36.9 MHz, fast-path pole 510 MHz.

The second stage's gate resistance: 300 ohm in front of each finger of M6 by hand (its poly, a third of end to end, and the strap), a pole at 30.8 / 32.1 / 29.8 GHz (tt / ss / ff) with each finger's share of C1, costing 0.23 / 0.18 / 0.27 deg of phase margin at the crossing; the phase margin by hand above includes it.

Figure of merit GBW x CL / Itotal (MHz pF/mA, pre-layout): tt 369, ss 270, ff 508; worst 270.

Figure of merit GBW x CL / Itotal (MHz pF/mA, post-layout): tt 379, ss 268, ff 521; worst 268.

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

Sign-off: KLayout DRC (sky130A_mr.drc, feol beol offgrid floating_met) 0 errors; Magic drc(full) 0 errors; LVS (Magic + netgen) match; layout check pass; LEF check pass; extraction: Magic, mode rc, cthresh 0.

Beside it, not graded: Magic, mode c.

R+C netlist: Magic wrote 22897 resistors on 14735 nodes and 1.427 pF of capacitance to the substrate; counted once, 0.403 pF (each net's from its .ext, over its nodes in Magic's shares); quick nodes reduced (at most 12 resistors, time constant under 1.000 ps) to 18391 resistors on 2659 nodes, 1469 capacitors.

Cell: 54.510 x 169.475 um (9238 um2), as the LEF gives it.

## Worst case over 45 PVT points (after extraction)

Processes tt ss ff sf fs, temperatures -40 27 125 C, supplies 1.62 1.8 1.98 V; every corner row's bench at every point.

| row | kind | limit | worst | at | margin | points failing |
|---|---|---|---|---|---|---|
| dc_gain | binding | >= 60.00 dB | 63.25 dB | sf_m40_1p62 | 3.25 dB | 0 of 45 |
| gbw | binding | >= 80.000 MHz | 107.710 MHz | ss_125_1p62 | 27.710 MHz | 0 of 45 |
| pm | binding | >= 60.00 deg | 63.28 deg | sf_m40_1p98 | 3.28 deg | 0 of 45 |
| pm_cmfb | binding | >= 45.00 deg | 52.69 deg | ss_125_1p62 | 7.69 deg | 0 of 45 |
| offset_sys | binding | <= 500.000 uV | 18.371 uV | sf_m40_1p62 | 481.629 uV | 0 of 45 |
| idd | binding | <= 1.200 mA | 813.577 uA | sf_125_1p98 | 386.423 uA | 0 of 45 |
| startup | binding | <= 50.000 mV | 3.586 mV | ff_125_1p98 | 46.414 mV | 0 of 45 |
| noise | stretch | <= 8.000 nV/rtHz | 13.348 nV/rtHz | fs_125_1p98 | -5.348 nV/rtHz | 45 of 45 |
| slew | stretch | >= 50.000 MV/s | 65.766 MV/s | fs_m40_1p98 | 15.766 MV/s | 0 of 45 |
| vocm_err | stretch | <= 20.000 mV | 3.586 mV | ff_125_1p98 | 16.414 mV | 0 of 45 |

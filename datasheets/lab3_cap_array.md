# lab3_cap_array: Lab 3: binary capacitor array with the capacitor-bypass switch

Written by `make` (for this block alone, `um build lab3_cap_array`) from specs/lab3_cap_array.toml and the runs under build/lab3_cap_array/, each section naming the run its figures come from (the command, the repository's commit, + uncommitted changes where the tree had any, and the UTC date, as the run's JSON records them); `um datasheet lab3_cap_array` renders it again from those runs. Do not edit by hand.

Conditions: input common mode 0.9 V, load 2.000 pF per output, bias 20.000 uA. Ports: vdd vss ibias inp inn outp outn vcmref d0 d1 d2 d3 d4 d5 d6 d7 d8 cb_en.

d0..d8: the 9-bit array code (the baseband LPF paper's 9-bit array, section 5: 6 bits of tuning, the cut-off settings above them), a 1.8 V logic level on each; cb_en turns the capacitor-bypass switches on (the baseband LPF paper's Fig. 5b: each off bit's node tied to the output its capacitor hangs on); the benches hold it at 0 V but for the iip3 and floating benches, which take it low and high.

Corners: tt (tt 27 C 1.8 V), ss (ss_hh 125 C 1.62 V), ff (ff_ll -40 C 1.98 V). Monte Carlo: 30 runs, seed 42, local mismatch at the typical corner (a 30-run sigma is good to about +-13 %).

Stage: Schematic. Each cell: figure (margin to the limit; negative is a miss), schematic (pre-layout); no layout yet.

Run: pre.json: `um build lab3_cap_array --datasheet datasheets/lab3_cap_array.md` at 00c9af9, 2026-12-18 15:09 UTC.

| row | kind | limit | required | bench | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| fc_setting_err | binding | <= 5.0000 % | none | settings.fc_err | 2.4091 % (+2.5909 %) | 1.8981 % (+3.1019 %) | 3.8081 % (+1.1919 %) |
| fc_setting_err_mc | binding | <= 5.0000 % | none | settings_mc.fc_err.absmax | 2.8111 % (+2.1889 %) | | |
| dnl | binding | <= 0.50 LSB | none | array.dnl_lsb | 0.01 LSB (+0.49 LSB) | 0.01 LSB (+0.49 LSB) | 0.01 LSB (+0.49 LSB) |
| dnl_mc | binding | <= 0.50 LSB | none | array_mc.dnl_lsb.absmax | 0.03 LSB (+0.47 LSB) | | |
| unit_sigma | stretch | <= 0.2000 % | none | array_mc.unit_ratio.sigma | 0.0937 % (+0.1063 %) | | |
| iip3_no_cb | compared | >= 32.00 dBm | none | iip3.iip3_no_cb_dbm | 42.54 dBm (+10.54 dBm) | 42.74 dBm (+10.74 dBm) | 42.67 dBm (+10.67 dBm) |
| iip3_cb | compared | >= 47.00 dBm | none | iip3.iip3_cb_dbm | 57.13 dBm (+10.13 dBm) | 54.02 dBm (+7.02 dBm) | 58.49 dBm (+11.49 dBm) |
| iip3_cb_gain | compared | >= 15.00 dB | none | iip3.iip3_gain_db | 14.59 dB (-0.41 dB) miss | 11.28 dB (-3.72 dB) miss | 15.82 dB (+0.82 dB) |

Beside the rows, not graded (pre-layout):

| figure | what | bench | tt | ss | ff |
|---|---|---|---|---|---|
| fc_err_1 | cut-off error at 0.3 MHz (code 459) | settings.fc_err_1 | -0.2478 % | -0.3775 % | -0.2270 % |
| fc_err_2 | cut-off error at 0.6 MHz (code 229) | settings.fc_err_2 | -0.1681 % | -0.4455 % | -0.1127 % |
| fc_err_3 | cut-off error at 0.9 MHz (code 153) | settings.fc_err_3 | -0.4556 % | -0.8865 % | -0.3478 % |
| fc_err_4 | cut-off error at 1.2 MHz (code 115) | settings.fc_err_4 | -0.6823 % | -1.2752 % | -0.5058 % |
| fc_err_5 | cut-off error at 1.5 MHz (code 92) | settings.fc_err_5 | -0.6273 % | -1.3930 % | -0.3628 % |
| fc_err_6 | cut-off error at 1.8 MHz (code 76) | settings.fc_err_6 | 0.3741 % | -0.5944 % | 0.7479 % |
| fc_err_7 | cut-off error at 2.1 MHz (code 66) | settings.fc_err_7 | -0.7677 % | -1.8981 % | -0.2870 % |
| fc_err_8 | cut-off error at 2.4 MHz (code 57) | settings.fc_err_8 | 0.8033 % | -0.5703 % | 1.4434 % |
| fc_err_9 | cut-off error at 2.7 MHz (code 51) | settings.fc_err_9 | 0.4321 % | -1.1397 % | 1.2178 % |
| fc_err_10 | cut-off error at 3.0 MHz (code 46) | settings.fc_err_10 | 0.5662 % | -1.2259 % | 1.5226 % |
| fc_err_11 | cut-off error at 3.3 MHz (code 42) | settings.fc_err_11 | 0.5275 % | -1.4832 % | 1.6635 % |
| fc_err_12 | cut-off error at 3.6 MHz (code 38) | settings.fc_err_12 | 2.4091 % | 0.0809 % | 3.8081 % |
| c_lsb_f | the array's mean step (the sum of the bits over 511) | array.c_lsb_f | 53.085 fF | 61.403 fF | 45.515 fF |
| c_code0_f | the capacitance at code 0 (every switch off) | array.c_code0_f | 87.841 fF | 98.458 fF | 82.158 fF |
| dnl_0 | DNL at the step to code 1 | array.dnl_0 | 0.00 LSB | 0.00 LSB | 0.00 LSB |
| dnl_5 | DNL at the step to code 32 | array.dnl_5 | -0.00 LSB | -0.00 LSB | -0.00 LSB |
| dnl_8 | DNL at the step to code 256 (the MSB against the 255 units below it) | array.dnl_8 | -0.01 LSB | -0.01 LSB | -0.01 LSB |
| unit_ratio | bit 1 over twice bit 0, less 1 | array.unit_ratio | -0.0026 % | -0.0025 % | -0.0013 % |
| iip3_pin_no_cb_dbm | IIP3 without the bypass: the level (each tone) the single-level formula is read at | iip3.iip3_pin_no_cb_dbm | -4.50 dBm | -1.00 dBm | -4.50 dBm |
| im3_slope_no_cb | without the bypass: the product's slope up to that level (3 within 0.7) | iip3.im3_slope_no_cb | 3.051 dB/dB | 3.666 dB/dB | 3.275 dB/dB |
| iip3x_no_cb_dbm | without the bypass: the power sweep's extrapolation (method 2) | iip3.iip3x_no_cb_dbm | 43.49 dBm | 43.98 dBm | 43.71 dBm |
| iip3_pin_cb_dbm | IIP3 with the bypass: the level the single-level formula is read at | iip3.iip3_pin_cb_dbm | -1.00 dBm | -1.00 dBm | -1.00 dBm |
| im3_slope_cb | with the bypass: the product's slope up to that level (3 within 0.7) | iip3.im3_slope_cb | 3.204 dB/dB | 2.793 dB/dB | 3.158 dB/dB |
| iip3x_cb_dbm | with the bypass: the power sweep's extrapolation (method 2) | iip3.iip3x_cb_dbm | 56.78 dBm | 53.44 dBm | 57.45 dBm |
| floor_margin_no_cb_db | without the bypass: the product over the spectrum's floor at the pair's lower level | iip3.floor_margin_no_cb_db | 52.85 dB | 55.98 dB | 53.64 dB |
| floor_margin_cb_db | with the bypass: the product over the spectrum's floor at the pair's lower level | iip3.floor_margin_cb_db | 49.80 dB | 35.31 dB | 47.65 dB |
| vcm_out | the outputs' common mode at rest (the floating bench, at the iip3 setting) | floating.vcm_out | 900.980 mV | 901.404 mV | 902.112 mV |
| vx0_no_cb | bit 0's off node at rest, without the bypass | floating.vx0_no_cb | 88.155 mV | 240.341 mV | 14.956 mV |
| vx0_cb | bit 0's off node at rest, with the bypass | floating.vx0_cb | 900.980 mV | 901.404 mV | 902.112 mV |
| vx8_no_cb | bit 8's off node at rest, without the bypass | floating.vx8_no_cb | 201.595 mV | 396.135 mV | 85.076 mV |
| vx8_cb | bit 8's off node at rest, with the bypass | floating.vx8_cb | 900.980 mV | 901.403 mV | 902.112 mV |
| vx0_min_no_cb | bit 0's off node, its lowest under the iip3 bench's highest level, without the bypass | floating.vx0_min_no_cb | -151.521 mV | 1.696 mV | -222.942 mV |
| vx0_min_cb | the same with the bypass | floating.vx0_min_cb | 631.959 mV | 639.375 mV | 629.131 mV |
| ileak0_no_cb | bit 0's off switch's current at rest, without the bypass | floating.ileak0_no_cb | 190.581 fA | 496.952 fA | 36.848 fA |
| ileak0_cb | the same with the bypass | floating.ileak0_cb | 0.000 aA | 0.000 aA | 0.000 aA |
| ileak0_pk_no_cb | bit 0's off switch's largest current under the highest level, without the bypass | floating.ileak0_pk_no_cb | 496.501 pA | 234.529 pA | 605.680 pA |
| ileak0_pk_cb | the same with the bypass | floating.ileak0_pk_cb | 0.001 aA | 8.757 aA | 0.000 aA |

fc_setting_err: hand analysis: lab 5's loop promises +-5 % of RC, so a setting is useful only if it lands as close: lab 2's 3 % for the OTA and mismatch at 3.6 MHz plus half a unit of the 9-bit array there (1.2 %) stays within 5 %. Milestone: confirmed; by hand (crates/cells/src/lab3_cap_array::hand_fc_err: the rounding of lab 2's codes, -0.68 to +0.63 %, the switches' on-resistance, 1.96 % at 3.6 MHz at ss, the summing node's 2.3 pF and a one-pole OTA of lab 1's gain-bandwidth product) the worst setting is off by 1.8, 3.0 and 1.6 % at tt, ss and ff, within the limit; the one-pole OTA leaves out lab1_ota's nulling-resistor zero, and the circuit lands 1.6 to 3.3 % above it at 3.6 MHz.

fc_setting_err_mc: as fc_setting_err; unit mismatch adds 0.1 % at most. Milestone: confirmed; Pelgrom on the 16-unit resistors and the 38-unit capacitor of the highest setting moves a draw's pole by about 0.3 % (one sigma) around tt's.

dnl: hand analysis: half an LSB keeps the array monotonic, so lab 5's search converges; unit mismatch gives about 0.02 LSB at the MSB step, and each switch's off-state drain capacitance scales with its bit. Milestone: confirmed; by hand every bit's switch is 2^i unit switches, so its on-time constant and its off-state capacitance scale with its weight: 0 LSB before mismatch.

dnl_mc: as dnl. Milestone: confirmed; by Pelgrom the MSB step scatters by 0.015 LSB (one sigma: 511 units of 0.091 % each, the two sides' mean), about 0.04 LSB at the largest of 30 draws.

unit_sigma: the requirements ask it measured and give no figure: 1.5 x Pelgrom's 0.13 % for a 5 x 5 um unit pair, wide enough for the 30-run scatter; the datasheet prints Pelgrom's figure beside it. Milestone: confirmed; what the benches measure is bit 1 (two single units a side) over twice bit 0 (one unit a side), the two sides' mean, whose Pelgrom sigma is 0.079 % (crates/cells/src/lab3_cap_array::unit_sigma_pelgrom x sqrt(3/4)), printed beside it as the cross-check unit_ratio_pelgrom.

iip3_no_cb: the baseband LPF paper's simulated figure (section 3: improved from 32 to 47 dBm), printed beside ours: compared, never graded. Ours: the iip3 bench (benches/lab3_cap_array/iip3.sp, its head the method): two tones at 0.4 and 0.5 MHz at the 1.5 MHz setting, cb_en low; the single-level formula at the highest level whose product rises 3:1 from the level below (within 0.7 dB per dB), against the power sweep's extrapolation (the check iip3x_no_cb).

iip3_cb: the baseband LPF paper's 47 dBm (Table 1), compared, never graded. Ours: the same bench with cb_en high.

iip3_cb_gain: the baseband LPF paper's claimed improvement, 15 dB (section 6), compared, never graded (the requirements). Ours: iip3_cb less iip3_no_cb, each read at its own level.

## Cross-checks

Each figure against the same quantity from an independent bench or an op-point estimate: a / b.

Run: pre.json: `um build lab3_cap_array --datasheet datasheets/lab3_cap_array.md` at 00c9af9, 2026-12-18 15:09 UTC.

| check | a | b | agree when | tt | ss | ff |
|---|---|---|---|---|---|---|
| f3db_step_1: setting 1 (0.3 MHz): the AC sweep's -3 dB frequency against 1 / (2 pi tau) of the step's tail | settings.f3db_hz_1 | step.f_step_hz_1 | ratio within 1.01, same sign | 363.028 kHz / 362.965 kHz | 265.006 kHz / 264.946 kHz | 501.906 kHz / 501.798 kHz |
| f3db_step_2: setting 2 (0.6 MHz): the AC sweep's -3 dB frequency against 1 / (2 pi tau) of the step's tail | settings.f3db_hz_2 | step.f_step_hz_2 | ratio within 1.01, same sign | 726.636 kHz / 726.377 kHz | 529.650 kHz / 529.403 kHz | 1.005 MHz / 1.005 MHz |
| f3db_step_3: setting 3 (0.9 MHz): the AC sweep's -3 dB frequency against 1 / (2 pi tau) of the step's tail | settings.f3db_hz_3 | step.f_step_hz_3 | ratio within 1.01, same sign | 1.087 MHz / 1.086 MHz | 790.956 kHz / 790.391 kHz | 1.504 MHz / 1.503 MHz |
| f3db_step_4: setting 4 (1.2 MHz): the AC sweep's -3 dB frequency against 1 / (2 pi tau) of the step's tail | settings.f3db_hz_4 | step.f_step_hz_4 | ratio within 1.01, same sign | 1.446 MHz / 1.445 MHz | 1.050 MHz / 1.050 MHz | 2.002 MHz / 2.000 MHz |
| f3db_step_5: setting 5 (1.5 MHz): the AC sweep's -3 dB frequency against 1 / (2 pi tau) of the step's tail | settings.f3db_hz_5 | step.f_step_hz_5 | ratio within 1.01, same sign | 1.808 MHz / 1.807 MHz | 1.312 MHz / 1.310 MHz | 2.506 MHz / 2.503 MHz |
| f3db_step_6: setting 6 (1.8 MHz): the AC sweep's -3 dB frequency against 1 / (2 pi tau) of the step's tail | settings.f3db_hz_6 | step.f_step_hz_6 | ratio within 1.01, same sign | 2.192 MHz / 2.190 MHz | 1.587 MHz / 1.585 MHz | 3.041 MHz / 3.037 MHz |
| f3db_step_7: setting 7 (2.1 MHz): the AC sweep's -3 dB frequency against 1 / (2 pi tau) of the step's tail | settings.f3db_hz_7 | step.f_step_hz_7 | ratio within 1.01, same sign | 2.528 MHz / 2.526 MHz | 1.827 MHz / 1.824 MHz | 3.511 MHz / 3.507 MHz |
| f3db_step_8: setting 8 (2.4 MHz): the AC sweep's -3 dB frequency against 1 / (2 pi tau) of the step's tail | settings.f3db_hz_8 | step.f_step_hz_8 | ratio within 1.01, same sign | 2.935 MHz / 2.933 MHz | 2.116 MHz / 2.113 MHz | 4.082 MHz / 4.084 MHz |
| f3db_step_9: setting 9 (2.7 MHz): the AC sweep's -3 dB frequency against 1 / (2 pi tau) of the step's tail | settings.f3db_hz_9 | step.f_step_hz_9 | ratio within 1.01, same sign | 3.290 MHz / 3.288 MHz | 2.367 MHz / 2.363 MHz | 4.583 MHz / 4.587 MHz |
| f3db_step_10: setting 10 (3.0 MHz): the AC sweep's -3 dB frequency against 1 / (2 pi tau) of the step's tail | settings.f3db_hz_10 | step.f_step_hz_10 | ratio within 1.01, same sign | 3.660 MHz / 3.660 MHz | 2.627 MHz / 2.624 MHz | 5.107 MHz / 5.106 MHz |
| f3db_step_11: setting 11 (3.3 MHz): the AC sweep's -3 dB frequency against 1 / (2 pi tau) of the step's tail | settings.f3db_hz_11 | step.f_step_hz_11 | ratio within 1.01, same sign | 4.024 MHz / 4.027 MHz | 2.883 MHz / 2.880 MHz | 5.626 MHz / 5.629 MHz |
| f3db_step_12: setting 12 (3.6 MHz): the AC sweep's -3 dB frequency against 1 / (2 pi tau) of the step's tail | settings.f3db_hz_12 | step.f_step_hz_12 | ratio within 1.01, same sign | 4.472 MHz / 4.481 MHz | 3.195 MHz / 3.193 MHz | 6.266 MHz / 6.280 MHz |
| fc_err_step: the worst cut-off error over the settings: the AC sweep's against the step's | settings.fc_err | step.fc_err_step | within 0.5000 % | 2.4091 % / 2.5963 % | -1.8981 % / -2.0367 % | 3.8081 % / 4.0352 % |
| c_msb_charge: the capacitance at code 256 (bit 8 alone, 256 units each side, and what the off bits add): AC at cap_f (Im Y / omega) against the charge of a step | array.c_code_256_f | array_tran.c_tran_code_256 | ratio within 1.01, same sign | 13.677 pF / 13.686 pF | 15.817 pF / 15.828 pF | 11.734 pF / 11.729 pF |
| c_code32_charge: the capacitance at code 32 (bit 5 alone): AC against the charge of a step | array.c_code_32_f | array_tran.c_tran_code_32 | ratio within 1.01, same sign | 1.787 pF / 1.786 pF | 2.063 pF / 2.063 pF | 1.539 pF / 1.539 pF |
| iip3x_no_cb: IIP3 without the bypass: the single-level formula against the power sweep's extrapolation | iip3.iip3_no_cb_dbm | iip3.iip3x_no_cb_dbm | within 1.50 dBm | 42.54 dBm / 43.49 dBm | 42.74 dBm / 43.98 dBm | 42.67 dBm / 43.71 dBm |
| iip3x_cb: IIP3 with the bypass: the single-level formula against the power sweep's extrapolation | iip3.iip3_cb_dbm | iip3.iip3x_cb_dbm | within 1.50 dBm | 57.13 dBm / 56.78 dBm | 54.02 dBm / 53.44 dBm | 58.49 dBm / 57.45 dBm |
| cb_holds_the_node: bit 0's off node with the bypass on against the outputs' common mode at rest (the floating bench) | floating.vx0_cb | floating.vcm_out | within 20.000 mV | 900.980 mV / 900.980 mV | 901.404 mV / 901.404 mV | 902.112 mV / 902.112 mV |
| unit_ratio_pelgrom: unit ratio sigma (bit 1 over twice bit 0, both sides): Monte Carlo against Pelgrom on the kit's 0.47 % um for those units | array_mc.unit_ratio.sigma | estimate.unit_ratio_pelgrom | ratio within 1.6, same sign | 0.0937 % / 0.0790 % | | |

## Hand analysis against the benches

The sizing code's hand model (crates/cells) against the pre-layout benches; signed figures keep their signs.

Run: pre.json: `um build lab3_cap_array --datasheet datasheets/lab3_cap_array.md` at 00c9af9, 2026-12-18 15:09 UTC.

| row | corner | hand | simulated | simulated against hand (ratio, or difference in dB and deg) |
|---|---|---|---|---|
| fc_setting_err | tt | 1.7795 % | 2.4091 % | 1.35 |
| fc_setting_err | ss | 2.9807 % | -1.8981 % | -0.64 |
| fc_setting_err | ff | 1.5797 % | 3.8081 % | 2.41 |
| unit_sigma | mc | 0.0790 % | 0.0937 % | 1.19 |

Hand figures: the pole 1 / (2 pi R C(code)) of the first-order section (the baseband LPF paper's section 3, Fig. 5a) with the array's switches in series (Ron of the unit switch over the code: every bit has the same Ron C) and a one-pole OTA of lab1_ota's gain-bandwidth product before layout at each corner (105.7, 89.1, 120.1 MHz at tt, ss, ff), against 1.2131 x the setting; nominal R and C (the corner's RC product scales pole and expectation alike). What the hand model leaves out is the summing node's capacitance (the switches' drains, 4.8 mm of nfet_01v8 per side, and the OTA's input pair), which lowers the loop's phase margin and lifts the highest settings' -3 dB point (the measured figures above the hand ones at 3.6 MHz).

Mismatch by Pelgrom (the kit's 0.47 % um): one 5 x 5 um unit 0.0913 %; the unit ratio measured (bit 1's two units over twice bit 0's one, each side, the two sides' mean) 0.0790 %; the MSB step (256 units against the 255 below, both sides' mean) 0.0146 LSB, one sigma.

The twelve settings (crates/cells/src/lab3_cap_array::settings_table; the codes are lab 2's synthesis's, biquad 2's capacitor units, crates/filter::settings_table):

Section: Rin = R = 16 units of res_high_po 1.41 x 3.67 um (17969.9 ohm at tt, 27 C); array: 9 bits of 5 x 5 um cap_mim_m3_1 units (53.05 fF), bit i 2^i units with a switch of 2^i x 2 fingers of 4.7 / 0.15 um nfet_01v8. Hand figures: the pole 1 / (2 pi R C(code)) against 1.2131 x the setting; the switches' share Ron(unit) C(unit) / (R C(code)) from RON_UM (tt 0.96 kohm, ss 13.4 kohm, ff 0.194 kohm per unit switch).

| fc (MHz) | code | bits (d8..d0) | units asked | rounding's error on the cut-off | switch share tt | ss | ff |
|---|---|---|---|---|---|---|---|
| 0.3 | 459 | 111001011 | 458.85 | -0.03 % | 0.01 % | 0.16 % | 0.00 % |
| 0.6 | 229 | 011100101 | 229.43 | +0.19 % | 0.02 % | 0.33 % | 0.00 % |
| 0.9 | 153 | 010011001 | 152.95 | -0.03 % | 0.04 % | 0.49 % | 0.01 % |
| 1.2 | 115 | 001110011 | 114.71 | -0.25 % | 0.05 % | 0.65 % | 0.01 % |
| 1.5 | 92 | 001011100 | 91.77 | -0.25 % | 0.06 % | 0.81 % | 0.01 % |
| 1.8 | 76 | 001001100 | 76.48 | +0.63 % | 0.07 % | 0.98 % | 0.01 % |
| 2.1 | 66 | 001000010 | 65.55 | -0.68 % | 0.08 % | 1.13 % | 0.02 % |
| 2.4 | 57 | 000111001 | 57.36 | +0.63 % | 0.09 % | 1.31 % | 0.02 % |
| 2.7 | 51 | 000110011 | 50.98 | -0.03 % | 0.11 % | 1.46 % | 0.02 % |
| 3.0 | 46 | 000101110 | 45.89 | -0.25 % | 0.12 % | 1.62 % | 0.02 % |
| 3.3 | 42 | 000101010 | 41.71 | -0.68 % | 0.13 % | 1.78 % | 0.03 % |
| 3.6 | 38 | 000100110 | 38.24 | +0.63 % | 0.14 % | 1.96 % | 0.03 % |

The capacitor-bypass switches (the baseband LPF paper's section 3, Fig. 5b): per bit and side an nfet_01v8 of 1 / 0.15 um from the bit's node to the output its capacitor hangs on, its gate NOR(d<i>, not cb_en) (static CMOS, nfets 0.42 / 0.15 um, pfets 1 / 0.15 um): on while the bit is off and cb_en high. The array without them (the paper's Fig. 5a) is the second reference, build/lab3_cap_array/lab3_cap_array_nocb.spice (crates/flow/tests/lab3_cb.rs grades it on the iip3 bench: it reads as cb_en low).

IIP3 against the baseband LPF paper (rows iip3_no_cb, iip3_cb, iip3_cb_gain: compared with its 32 dBm, 47 dBm and 15 dB, section 3, section 6 and Table 1, never graded). Method (benches/lab3_cap_array/iip3.sp, its head; the table's iip3_* params): the paper's conditions, the 1.5 MHz setting at 0 dB gain, two equal differential tones at 0.4 and 0.5 MHz, each tone's power that of its peak amplitude into 50 ohm; ngspice's fft of the differential output with a rectangular window on a coherent record (two periods of f2 - f1, 20 us, after 2 us of settling; 256 samples in CI's and make's short form, 512 in the full form; 50 kHz resolution, the bins between the multiples of 0.1 MHz the floor); three levels, -8, -4.5 and -1 dBm per tone (five in the full form); method 1, the single-level formula Pin + (P(tone) - P(product)) / 2 on the worse side at the upper level of the highest adjacent pair whose products (the two sides' mean) rise 3 dB per dB within 0.7 and stand 20 dB over the floor, the tones 1 within 0.05 (shown: the level, the slope, the floor margin); method 2, the power sweep's extrapolation, lines of slope 1 and 3 fitted to every level up to method 1's, against it within 1.5 dB (checks iip3x_no_cb, iip3x_cb). The floating bench (shown beside: bit 0's and bit 8's off nodes at rest, bit 0's at its lowest under the highest level, its off switch's current) says why: without the bypass the node rests at 0.1 to 0.4 V and swings below 0 V, where the switch's current grows exponentially (the paper's eq. 6); with it the node rests at the outputs' common mode.

## Milestone: lab 3: capacitor array, schematic

Each limit is confirmed from the hand analysis of the array (crates/cells/src/lab3_cap_array: lab 2's codes in whole units, binary switches sized at the slow corner, a one-pole OTA of lab 1's gain-bandwidth product, Pelgrom with the kit's MIM constant), its figure beside the limit in the row's reason; none is revised. The requirements give no figure for lab 3's rows; the IIP3 rows keep the baseband LPF paper's figures, compared and never graded, for part 2.

| row | kind | required | limit | decision | reason |
|---|---|---|---|---|---|
| fc_setting_err | binding | none | 5.0000 % | added | hand analysis: lab 5's loop promises +-5 % of RC, so a setting is useful only if it lands as close: lab 2's 3 % for the OTA and mismatch at 3.6 MHz plus half a unit of the 9-bit array there (1.2 %) stays within 5 %. Milestone: confirmed; by hand (crates/cells/src/lab3_cap_array::hand_fc_err: the rounding of lab 2's codes, -0.68 to +0.63 %, the switches' on-resistance, 1.96 % at 3.6 MHz at ss, the summing node's 2.3 pF and a one-pole OTA of lab 1's gain-bandwidth product) the worst setting is off by 1.8, 3.0 and 1.6 % at tt, ss and ff, within the limit; the one-pole OTA leaves out lab1_ota's nulling-resistor zero, and the circuit lands 1.6 to 3.3 % above it at 3.6 MHz. |
| fc_setting_err_mc | binding | none | 5.0000 % | added | as fc_setting_err; unit mismatch adds 0.1 % at most. Milestone: confirmed; Pelgrom on the 16-unit resistors and the 38-unit capacitor of the highest setting moves a draw's pole by about 0.3 % (one sigma) around tt's. |
| dnl | binding | none | 0.50 LSB | added | hand analysis: half an LSB keeps the array monotonic, so lab 5's search converges; unit mismatch gives about 0.02 LSB at the MSB step, and each switch's off-state drain capacitance scales with its bit. Milestone: confirmed; by hand every bit's switch is 2^i unit switches, so its on-time constant and its off-state capacitance scale with its weight: 0 LSB before mismatch. |
| dnl_mc | binding | none | 0.50 LSB | added | as dnl. Milestone: confirmed; by Pelgrom the MSB step scatters by 0.015 LSB (one sigma: 511 units of 0.091 % each, the two sides' mean), about 0.04 LSB at the largest of 30 draws. |
| unit_sigma | stretch | none | 0.2000 % | added | the requirements ask it measured and give no figure: 1.5 x Pelgrom's 0.13 % for a 5 x 5 um unit pair, wide enough for the 30-run scatter; the datasheet prints Pelgrom's figure beside it. Milestone: confirmed; what the benches measure is bit 1 (two single units a side) over twice bit 0 (one unit a side), the two sides' mean, whose Pelgrom sigma is 0.079 % (crates/cells/src/lab3_cap_array::unit_sigma_pelgrom x sqrt(3/4)), printed beside it as the cross-check unit_ratio_pelgrom. |
| iip3_no_cb | compared | none | 32.00 dBm | added | the baseband LPF paper's simulated figure (section 3: improved from 32 to 47 dBm), printed beside ours: compared, never graded. Ours: the iip3 bench (benches/lab3_cap_array/iip3.sp, its head the method): two tones at 0.4 and 0.5 MHz at the 1.5 MHz setting, cb_en low; the single-level formula at the highest level whose product rises 3:1 from the level below (within 0.7 dB per dB), against the power sweep's extrapolation (the check iip3x_no_cb). |
| iip3_cb | compared | none | 47.00 dBm | added | the baseband LPF paper's 47 dBm (Table 1), compared, never graded. Ours: the same bench with cb_en high. |
| iip3_cb_gain | compared | none | 15.00 dB | added | the baseband LPF paper's claimed improvement, 15 dB (section 6), compared, never graded (the requirements). Ours: iip3_cb less iip3_no_cb, each read at its own level. |

## Plots

Drawn from the run named with each (by `um build` and `um pvt`, as `make` runs them, or again by `um plots lab3_cap_array`; crates/plots: plotters' bitmap backend), in lab3_cap_array/ beside this datasheet; each picture's data beside it as JSON, the same values to 7 significant digits. The curves over frequency are the ones the benches wrote (`wrdata`) in the run whose figures the tables give; the histograms and points are that run's figures.

![lab3_cap_array mc_unit_ratio](lab3_cap_array/mc_unit_ratio.png)

The 30 draws of array_mc.unit_ratio of the Monte Carlo (30 runs, local mismatch at tt, schematic; the table's seed), binned, with the normal curve of the sigma the check unit_ratio_pelgrom holds them to (the table's estimate unit_ratio_pelgrom, by Pelgrom's law) about the draws' mean, and dashed, the normal curve at the row's limit. Data: [lab3_cap_array/mc_unit_ratio.json](lab3_cap_array/mc_unit_ratio.json). Run: pre.json: `um build lab3_cap_array --datasheet datasheets/lab3_cap_array.md` at 00c9af9, 2026-12-18 15:09 UTC.

![lab3_cap_array shown_settings_fc_err](lab3_cap_array/shown_settings_fc_err.png)

The row fc_setting_err's figure at each of the 12 settings (settings.fc_err_<k>, the datasheet's shown figures) at tt, ss, ff, schematic, against its limit (binding; the row takes the worst setting). Data: [lab3_cap_array/shown_settings_fc_err.json](lab3_cap_array/shown_settings_fc_err.json). Run: pre.json: `um build lab3_cap_array --datasheet datasheets/lab3_cap_array.md` at 00c9af9, 2026-12-18 15:09 UTC.


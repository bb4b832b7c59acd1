# lab4_gain_array: Lab 4: gain resistor array, switches at the virtual ground

Written by `make` (for this block alone, `um build lab4_gain_array`) from specs/lab4_gain_array.toml and the runs under build/lab4_gain_array/, each section naming the run its figures come from (the command, the repository's commit, + uncommitted changes where the tree had any, and the UTC date, as the run's JSON records them); `um datasheet lab4_gain_array` renders it again from those runs. Do not edit by hand.

Conditions: input common mode 0.9 V, load 2.000 pF per output, bias 20.000 uA. Ports: vdd vss ibias inp inn outp outn vcmref g0 g1 g2 g3 g4 g5 g6.

g0..g6: the 7-bit gain code, 81 settings (0 for 0 dB, 80 for -40 dB), a 1.8 V logic level on each.

Corners: tt (tt 27 C 1.8 V), ss (ss 125 C 1.62 V), ff (ff -40 C 1.98 V). Monte Carlo: 30 runs, seed 42, local mismatch at the typical corner (a 30-run sigma is good to about +-13 %).

Stage: Schematic. Each cell: figure (margin to the limit; negative is a miss), schematic (pre-layout); no layout yet.

Run: pre.json: `um build lab4_gain_array --datasheet datasheets/lab4_gain_array.md` at 00c9af9, 2026-12-18 15:10 UTC.

| row | kind | limit | required | bench | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| gain_err | binding | <= 0.25 dB | none | gains.gain_err_db | 0.01 dB (+0.24 dB) | 0.10 dB (+0.15 dB) | 0.02 dB (+0.23 dB) |
| step_err | binding | <= 0.10 dB | none | gains.step_err_db | 0.00 dB (+0.10 dB) | 0.01 dB (+0.09 dB) | 0.00 dB (+0.10 dB) |
| gain_err_mc | binding | <= 0.25 dB | none | gains_mc.gain_err_db.absmax | 0.05 dB (+0.20 dB) | | |
| step_err_mc | binding | <= 0.10 dB | none | gains_mc.step_err_db.absmax | 0.01 dB (+0.09 dB) | | |
| hd3_vg | binding | <= -60.00 dBc | none | linearity.hd3_vg_dbc | -109.36 dBc (+49.36 dBc) | -96.63 dBc (+36.63 dBc) | -114.80 dBc (+54.80 dBc) |
| hd3_improvement | compared | >= 0.00 dB | none | linearity_out.hd3_gain_db | 30.21 dB (+30.21 dB) | 19.69 dB (+19.69 dB) | 30.41 dB (+30.41 dB) |

Beside the rows, not graded (pre-layout):

| figure | what | bench | tt | ss | ff |
|---|---|---|---|---|---|
| gain_err_db_0 | gain error at 0 dB (code 0) | gains.gain_err_db_0 | -0.01 dB | -0.10 dB | -0.01 dB |
| gain_err_db_1 | gain error at -0.5 dB (code 1) | gains.gain_err_db_1 | -0.01 dB | -0.09 dB | -0.01 dB |
| gain_err_db_40 | gain error at -20 dB (code 40) | gains.gain_err_db_40 | -0.01 dB | -0.08 dB | -0.01 dB |
| gain_err_db_80 | gain error at -40 dB (code 80) | gains.gain_err_db_80 | -0.01 dB | -0.10 dB | -0.00 dB |
| step_err_db_8 | step error from -3.5 to -4 dB (a group's first tap) | gains.step_err_db_8 | -0.00 dB | -0.01 dB | -0.00 dB |
| step_err_db_80 | step error from -39.5 to -40 dB | gains.step_err_db_80 | -0.00 dB | -0.01 dB | -0.00 dB |
| hd3_out_dbc | HD3 with the switches at the output (lab4_gain_array_out) | linearity_out.hd3_out_dbc | -77.90 dBc | -72.59 dBc | -84.81 dBc |
| droop_db_0 | the gain at hd_f against at gain_f, code 0 (0 dB): the stage's Cf pole | gains.droop_db_0 | -0.03 dB | -0.05 dB | -0.03 dB |
| droop_db_40 | the same at code 40 (-20 dB) | gains.droop_db_40 | -2.47 dB | -2.69 dB | -2.34 dB |
| droop_db_80 | the same at code 80 (-40 dB): the string's 2.6 Mohm against its own and its switches' capacitance (no row grades it) | gains.droop_db_80 | -13.53 dB | -14.46 dB | -13.06 dB |

gain_err: hand analysis: half a step, so that every setting is nearer its own value than its neighbours'; rounding the ratios to whole units of a 100:1 range leaves under 0.1 dB, mismatch 0.03 dB (1 sigma). Milestone: confirmed; by hand (crates/cells/src/lab4_gain_array::hand_worst: the taps on the 5 nm grid leave under 1e-3 dB, the switches take 1.2 % of every gain at ss, 0.09 % at tt, the heads' missing temperature coefficient moves a ratio by up to 0.01 dB) the worst setting is off by -0.008, -0.099 and -0.014 dB at tt, ss and ff, within the limit; an ideal OTA (lab1_ota's finite gain adds under 0.01 dB).

step_err: hand analysis: a fifth of the step keeps the steps monotonic with a wide margin; two adjacent ratios' mismatch is about 0.035 dB (1 sigma), so 0.1 dB is near 3 sigma. Milestone: confirmed; by hand every tap switch takes the same share of its setting and only the group switch's share steps where a group starts (0.33 of its 0.4 % at ss): the worst step is off by -0.001, -0.012 and -0.002 dB at tt, ss and ff.

gain_err_mc: as gain_err. Milestone: confirmed; by Pelgrom (the kit's res_high_po constants, every piece its own draw) a gain's sigma is at most 0.021 dB on one side, 0.015 dB differential: the largest of 30 draws about 0.04 dB beside the nominal worst.

step_err_mc: as step_err. Milestone: confirmed; by Pelgrom a step's sigma is at most 0.005 dB on one side (the segment against the string before it): far inside the limit.

hd3_vg: hand analysis: the OTA's loop gain at 0.5 MHz (GBW/f over a noise gain of 2, about 100) and a switch without swing leave distortion far under -60 dBc, the level of a 10-bit transmit DAC this filter follows. Milestone: confirmed as the hand analysis reads it (the switches at the virtual ground carry no swing; the OTA's loop gain of about 100 at 0.5 MHz).

hd3_improvement: the baseband LPF paper gives no figure (section 3, Fig. 4: the linearity 'is greatly enhanced'): printed beside 0 dB, its sign showing which placement is the more linear; compared, never graded.

## Cross-checks

Each figure against the same quantity from an independent bench or an op-point estimate: a / b.

Run: pre.json: `um build lab4_gain_array --datasheet datasheets/lab4_gain_array.md` at 00c9af9, 2026-12-18 15:10 UTC.

| check | a | b | agree when | tt | ss | ff |
|---|---|---|---|---|---|---|
| gain_dc_0: the gain at code 0 (0 dB): AC at gain_f against the DC op points' difference | gains.gain_v_0 | gains_dc.gain_dc_v_0 | ratio within 1.0005, same sign | 99.8563 % / 99.8563 % | 98.8935 % / 98.8941 % | 99.9313 % / 99.9313 % |
| gain_dc_1: the gain at code 1 (-0.5 dB): AC against DC | gains.gain_v_1 | gains_dc.gain_dc_v_1 | ratio within 1.0005, same sign | 94.2747 % / 94.2747 % | 93.4223 % / 93.4229 % | 94.3237 % / 94.3237 % |
| gain_dc_79: the gain at code 79 (-39.5 dB): AC against DC | gains.gain_v_79 | gains_dc.gain_dc_v_79 | ratio within 1.0005, same sign | 1.0580 % / 1.0581 % | 1.0487 % / 1.0488 % | 1.0587 % / 1.0588 % |
| gain_dc_80: the gain at code 80 (-40 dB): AC against DC | gains.gain_v_80 | gains_dc.gain_dc_v_80 | ratio within 1.0005, same sign | 0.9987 % / 0.9988 % | 0.9889 % / 0.9890 % | 0.9995 % / 0.9996 % |
| step_dc_1: the step from code 0 to 1 (-0.5 dB by design): AC against DC | gains.step_db_1 | gains_dc.step_dc_db_1 | within 0.00 dB | -0.50 dB / -0.50 dB | -0.49 dB / -0.49 dB | -0.50 dB / -0.50 dB |
| step_dc_80: the step from code 79 to 80 (-0.5 dB by design): AC against DC | gains.step_db_80 | gains_dc.step_dc_db_80 | within 0.00 dB | -0.50 dB / -0.50 dB | -0.51 dB / -0.51 dB | -0.50 dB / -0.50 dB |
| hd3_vg_2level: HD3 with the switches at the virtual ground: the transient's Fourier coefficients at the table's level against the two-level intercept (the same transient at half the level, + 20 log10(4)) | linearity.hd3_vg_dbc | linearity.hd3_vg_2l_dbc | within 3.00 dB | -109.36 dB / -110.34 dB | -96.63 dB / -91.78 dB DISAGREE | -114.80 dB / -115.90 dB |
| gain_rel_pelgrom: the gain at code 1, relative sigma over the draws: Monte Carlo against Pelgrom on the kit's res_high_po constants (Rf against Rin's first two pieces, both sides) | gains_mc.gain_rel_1.sigma | estimate.gain_rel_pelgrom | ratio within 1.6, same sign | 0.2011 % / 0.1688 % | | |

## Hand analysis against the benches

The sizing code's hand model (crates/cells) against the pre-layout benches; signed figures keep their signs.

Run: pre.json: `um build lab4_gain_array --datasheet datasheets/lab4_gain_array.md` at 00c9af9, 2026-12-18 15:10 UTC.

| row | corner | hand | simulated | simulated against hand (ratio, or difference in dB and deg) |
|---|---|---|---|---|
| gain_err | tt | -0.01 dB | -0.01 dB | -0.00 dB |
| step_err | tt | -0.00 dB | -0.00 dB | +0.00 dB |
| gain_err | ss | -0.10 dB | -0.10 dB | +0.00 dB |
| step_err | ss | -0.01 dB | -0.01 dB | -0.00 dB |
| gain_err | ff | -0.01 dB | -0.02 dB | -0.00 dB |
| step_err | ff | -0.00 dB | -0.00 dB | +0.00 dB |

Hand figures: Rf over the tap's string and its two switches in series (RON_UM per um of width at the summing node's 0.9 V), each resistor piece at the corner's process and temperature by the kit's formulas (the heads carry no temperature coefficient, the bodies do: a tap's share of heads against Rf's moves its ratio with temperature), an ideal OTA (lab1_ota's finite gain lowers every gain by about (1 + Rf/Rin)/A0, under 0.01 dB).

Mismatch by Pelgrom (the kit's res_high_po body 2.06 % um and heads 6.3 % of their resistance over sqrt(w), every piece its own draw, one side): the gain's sigma at most 0.0207 dB, a step's at most 0.0049 dB over the 81 settings (each setting's in the table below).

The 81 settings (crates/cells/src/lab4_gain_array::settings_table):

Rf = 26014.7 ohm (lab 2's first biquad's Rb), one res_high_po 1.41 x 111.75 um; Cf = 26 units of 5 x 5 um MIM (pole 4.44 MHz). Tap k's string Rf x 10^(k/40) in 1.41 um res_high_po pieces on the 5 nm grid (at most 500 um each). Switches nfet_01v8 at L = 0.15 um: the tap switch 605 um at 0 dB down to 6.1 um at -40 dB (in proportion to the tap's conductance, 0.8 % of it at ss), the group switch 1210 um (group 0) to 12.1 um (group 10) (0.4 % of its first tap at ss); RON_UM tt 9.05, ss 126.0, ff 1.82 kohm um. Hand figures: Rf over the string and its switches at each corner's process and temperature (kit formulas), an ideal OTA; Pelgrom with the kit's res_high_po constants.

| k | gain (dB) | g6..g0 | group, tap | tap (kohm) | segment (um) | rounding (dB) | hand gain error tt / ss / ff (dB) | Pelgrom gain / step (dB, 1 sigma) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.0 | 0000000 | 0, 0 | 26.015 | 111.75 | +0.00000 | -0.007 / -0.099 / -0.002 | 0.0207 / 0.0000 |
| 1 | -0.5 | 0000001 | 0, 1 | 27.556 | 5.485 | +0.00011 | -0.007 / -0.093 / -0.003 | 0.0207 / 0.0049 |
| 2 | -1.0 | 0000010 | 0, 2 | 29.189 | 5.885 | -0.00003 | -0.007 / -0.088 / -0.005 | 0.0207 / 0.0047 |
| 3 | -1.5 | 0000011 | 0, 3 | 30.919 | 6.305 | -0.00015 | -0.007 / -0.084 / -0.007 | 0.0206 / 0.0045 |
| 4 | -2.0 | 0000100 | 0, 4 | 32.750 | 6.745 | +0.00005 | -0.007 / -0.079 / -0.008 | 0.0205 / 0.0043 |
| 5 | -2.5 | 0000101 | 0, 5 | 34.691 | 7.22 | +0.00002 | -0.007 / -0.076 / -0.009 | 0.0203 / 0.0041 |
| 6 | -3.0 | 0000110 | 0, 6 | 36.747 | 7.72 | -0.00005 | -0.007 / -0.072 / -0.010 | 0.0202 / 0.0040 |
| 7 | -3.5 | 0000111 | 0, 7 | 38.924 | 8.245 | +0.00009 | -0.007 / -0.069 / -0.010 | 0.0200 / 0.0038 |
| 8 | -4.0 | 0001000 | 1, 0 | 41.231 | 8.81 | -0.00002 | -0.008 / -0.079 / -0.011 | 0.0198 / 0.0036 |
| 9 | -4.5 | 0001001 | 1, 1 | 43.673 | 9.4 | +0.00004 | -0.007 / -0.076 / -0.012 | 0.0196 / 0.0035 |
| 10 | -5.0 | 0001010 | 1, 2 | 46.261 | 10.03 | +0.00003 | -0.007 / -0.073 / -0.012 | 0.0194 / 0.0034 |
| 11 | -5.5 | 0001011 | 1, 3 | 49.002 | 10.695 | +0.00005 | -0.007 / -0.071 / -0.013 | 0.0192 / 0.0032 |
| 12 | -6.0 | 0001100 | 1, 4 | 51.906 | 11.4 | +0.00008 | -0.007 / -0.069 / -0.013 | 0.0190 / 0.0031 |
| 13 | -6.5 | 0001101 | 1, 5 | 54.982 | 12.15 | -0.00000 | -0.007 / -0.067 / -0.013 | 0.0188 / 0.0030 |
| 14 | -7.0 | 0001110 | 1, 6 | 58.240 | 12.94 | -0.00003 | -0.007 / -0.065 / -0.013 | 0.0186 / 0.0029 |
| 15 | -7.5 | 0001111 | 1, 7 | 61.690 | 13.775 | +0.00005 | -0.007 / -0.064 / -0.013 | 0.0184 / 0.0028 |
| 16 | -8.0 | 0010000 | 2, 0 | 65.346 | 14.665 | +0.00005 | -0.007 / -0.074 / -0.014 | 0.0182 / 0.0027 |
| 17 | -8.5 | 0010001 | 2, 1 | 69.217 | 15.605 | +0.00007 | -0.007 / -0.072 / -0.014 | 0.0181 / 0.0026 |
| 18 | -9.0 | 0010010 | 2, 2 | 73.320 | 16.605 | -0.00002 | -0.007 / -0.071 / -0.014 | 0.0179 / 0.0025 |
| 19 | -9.5 | 0010011 | 2, 3 | 77.663 | 17.655 | +0.00004 | -0.007 / -0.069 / -0.013 | 0.0177 / 0.0024 |
| 20 | -10.0 | 0010100 | 2, 4 | 82.265 | 18.775 | +0.00003 | -0.007 / -0.068 / -0.013 | 0.0176 / 0.0023 |
| 21 | -10.5 | 0010101 | 2, 5 | 87.140 | 19.96 | +0.00000 | -0.007 / -0.067 / -0.013 | 0.0174 / 0.0022 |
| 22 | -11.0 | 0010110 | 2, 6 | 92.304 | 21.215 | -0.00004 | -0.007 / -0.066 / -0.013 | 0.0172 / 0.0021 |
| 23 | -11.5 | 0010111 | 2, 7 | 97.773 | 22.54 | -0.00001 | -0.007 / -0.065 / -0.013 | 0.0171 / 0.0021 |
| 24 | -12.0 | 0011000 | 3, 0 | 103.567 | 23.95 | -0.00004 | -0.008 / -0.076 / -0.013 | 0.0170 / 0.0020 |
| 25 | -12.5 | 0011001 | 3, 1 | 109.703 | 25.435 | +0.00004 | -0.007 / -0.075 / -0.012 | 0.0168 / 0.0019 |
| 26 | -13.0 | 0011010 | 3, 2 | 116.203 | 27.02 | -0.00000 | -0.007 / -0.074 / -0.012 | 0.0167 / 0.0019 |
| 27 | -13.5 | 0011011 | 3, 3 | 123.089 | 28.69 | +0.00001 | -0.007 / -0.073 / -0.012 | 0.0166 / 0.0018 |
| 28 | -14.0 | 0011100 | 3, 4 | 130.382 | 30.46 | +0.00003 | -0.007 / -0.072 / -0.011 | 0.0165 / 0.0017 |
| 29 | -14.5 | 0011101 | 3, 5 | 138.108 | 32.34 | +0.00001 | -0.007 / -0.071 / -0.011 | 0.0164 / 0.0017 |
| 30 | -15.0 | 0011110 | 3, 6 | 146.291 | 34.325 | +0.00002 | -0.007 / -0.070 / -0.011 | 0.0163 / 0.0016 |
| 31 | -15.5 | 0011111 | 3, 7 | 154.960 | 36.435 | -0.00003 | -0.007 / -0.069 / -0.011 | 0.0162 / 0.0016 |
| 32 | -16.0 | 0100000 | 4, 0 | 164.142 | 38.66 | -0.00000 | -0.007 / -0.081 / -0.010 | 0.0161 / 0.0015 |
| 33 | -16.5 | 0100001 | 4, 1 | 173.868 | 41.025 | -0.00002 | -0.007 / -0.080 / -0.010 | 0.0160 / 0.0015 |
| 34 | -17.0 | 0100010 | 4, 2 | 184.170 | 43.525 | -0.00000 | -0.007 / -0.078 / -0.010 | 0.0159 / 0.0014 |
| 35 | -17.5 | 0100011 | 4, 3 | 195.082 | 46.175 | +0.00002 | -0.007 / -0.077 / -0.009 | 0.0158 / 0.0014 |
| 36 | -18.0 | 0100100 | 4, 4 | 206.642 | 48.985 | +0.00001 | -0.007 / -0.076 / -0.009 | 0.0158 / 0.0013 |
| 37 | -18.5 | 0100101 | 4, 5 | 218.886 | 51.96 | +0.00000 | -0.007 / -0.076 / -0.009 | 0.0157 / 0.0013 |
| 38 | -19.0 | 0100110 | 4, 6 | 231.856 | 55.11 | -0.00001 | -0.007 / -0.075 / -0.009 | 0.0156 / 0.0012 |
| 39 | -19.5 | 0100111 | 4, 7 | 245.595 | 58.445 | -0.00000 | -0.007 / -0.074 / -0.008 | 0.0156 / 0.0012 |
| 40 | -20.0 | 0101000 | 5, 0 | 260.147 | 61.98 | -0.00000 | -0.007 / -0.085 / -0.008 | 0.0155 / 0.0012 |
| 41 | -20.5 | 0101001 | 5, 1 | 275.562 | 65.725 | -0.00001 | -0.007 / -0.084 / -0.008 | 0.0155 / 0.0011 |
| 42 | -21.0 | 0101010 | 5, 2 | 291.890 | 69.69 | -0.00000 | -0.007 / -0.083 / -0.007 | 0.0154 / 0.0011 |
| 43 | -21.5 | 0101011 | 5, 3 | 309.185 | 73.89 | +0.00000 | -0.007 / -0.082 / -0.007 | 0.0154 / 0.0011 |
| 44 | -22.0 | 0101100 | 5, 4 | 327.505 | 78.34 | +0.00001 | -0.007 / -0.081 / -0.007 | 0.0153 / 0.0010 |
| 45 | -22.5 | 0101101 | 5, 5 | 346.911 | 83.055 | +0.00001 | -0.007 / -0.080 / -0.007 | 0.0153 / 0.0010 |
| 46 | -23.0 | 0101110 | 5, 6 | 367.468 | 88.05 | -0.00001 | -0.007 / -0.079 / -0.006 | 0.0153 / 0.0010 |
| 47 | -23.5 | 0101111 | 5, 7 | 389.241 | 93.335 | -0.00000 | -0.007 / -0.078 / -0.006 | 0.0152 / 0.0009 |
| 48 | -24.0 | 0110000 | 6, 0 | 412.304 | 98.935 | +0.00001 | -0.007 / -0.090 / -0.006 | 0.0152 / 0.0009 |
| 49 | -24.5 | 0110001 | 6, 1 | 436.736 | 104.875 | -0.00000 | -0.007 / -0.088 / -0.006 | 0.0152 / 0.0009 |
| 50 | -25.0 | 0110010 | 6, 2 | 462.613 | 111.155 | +0.00001 | -0.007 / -0.087 / -0.005 | 0.0151 / 0.0008 |
| 51 | -25.5 | 0110011 | 6, 3 | 490.025 | 117.815 | +0.00001 | -0.007 / -0.086 / -0.005 | 0.0151 / 0.0008 |
| 52 | -26.0 | 0110100 | 6, 4 | 519.061 | 124.87 | +0.00000 | -0.007 / -0.085 / -0.005 | 0.0151 / 0.0008 |
| 53 | -26.5 | 0110101 | 6, 5 | 549.818 | 132.34 | -0.00001 | -0.007 / -0.084 / -0.005 | 0.0150 / 0.0008 |
| 54 | -27.0 | 0110110 | 6, 6 | 582.396 | 140.25 | -0.00000 | -0.007 / -0.083 / -0.004 | 0.0150 / 0.0008 |
| 55 | -27.5 | 0110111 | 6, 7 | 616.906 | 148.635 | -0.00001 | -0.007 / -0.082 / -0.004 | 0.0150 / 0.0007 |
| 56 | -28.0 | 0111000 | 7, 0 | 653.459 | 157.51 | -0.00000 | -0.007 / -0.093 / -0.004 | 0.0150 / 0.0007 |
| 57 | -28.5 | 0111001 | 7, 1 | 692.179 | 166.915 | +0.00000 | -0.007 / -0.092 / -0.004 | 0.0150 / 0.0007 |
| 58 | -29.0 | 0111010 | 7, 2 | 733.194 | 176.88 | -0.00000 | -0.007 / -0.090 / -0.004 | 0.0149 / 0.0007 |
| 59 | -29.5 | 0111011 | 7, 3 | 776.638 | 187.43 | +0.00000 | -0.007 / -0.089 / -0.004 | 0.0149 / 0.0006 |
| 60 | -30.0 | 0111100 | 7, 4 | 822.657 | 198.61 | -0.00000 | -0.007 / -0.088 / -0.003 | 0.0149 / 0.0006 |
| 61 | -30.5 | 0111101 | 7, 5 | 871.402 | 210.445 | +0.00000 | -0.007 / -0.087 / -0.003 | 0.0149 / 0.0006 |
| 62 | -31.0 | 0111110 | 7, 6 | 923.036 | 222.99 | +0.00000 | -0.007 / -0.086 / -0.003 | 0.0149 / 0.0006 |
| 63 | -31.5 | 0111111 | 7, 7 | 977.730 | 236.275 | -0.00000 | -0.007 / -0.085 / -0.003 | 0.0149 / 0.0006 |
| 64 | -32.0 | 1000000 | 8, 0 | 1035.664 | 250.345 | -0.00000 | -0.007 / -0.096 / -0.003 | 0.0149 / 0.0006 |
| 65 | -32.5 | 1000001 | 8, 1 | 1097.030 | 265.25 | -0.00000 | -0.007 / -0.094 / -0.003 | 0.0148 / 0.0005 |
| 66 | -33.0 | 1000010 | 8, 2 | 1162.034 | 281.04 | -0.00000 | -0.007 / -0.093 / -0.003 | 0.0148 / 0.0005 |
| 67 | -33.5 | 1000011 | 8, 3 | 1230.888 | 297.76 | +0.00000 | -0.007 / -0.091 / -0.002 | 0.0148 / 0.0005 |
| 68 | -34.0 | 1000100 | 8, 4 | 1303.823 | 315.48 | -0.00000 | -0.007 / -0.090 / -0.002 | 0.0148 / 0.0005 |
| 69 | -34.5 | 1000101 | 8, 5 | 1381.080 | 334.245 | -0.00000 | -0.007 / -0.089 / -0.002 | 0.0148 / 0.0005 |
| 70 | -35.0 | 1000110 | 8, 6 | 1462.914 | 354.12 | -0.00000 | -0.007 / -0.088 / -0.002 | 0.0148 / 0.0005 |
| 71 | -35.5 | 1000111 | 8, 7 | 1549.596 | 375.17 | +0.00000 | -0.007 / -0.087 / -0.002 | 0.0148 / 0.0005 |
| 72 | -36.0 | 1001000 | 9, 0 | 1641.416 | 397.48 | -0.00000 | -0.007 / -0.098 / -0.002 | 0.0148 / 0.0004 |
| 73 | -36.5 | 1001001 | 9, 1 | 1738.675 | 421.095 | +0.00000 | -0.007 / -0.096 / -0.002 | 0.0148 / 0.0004 |
| 74 | -37.0 | 1001010 | 9, 2 | 1841.699 | 446.125 | -0.00000 | -0.007 / -0.095 / -0.002 | 0.0148 / 0.0004 |
| 75 | -37.5 | 1001011 | 9, 3 | 1950.827 | 472.63 | -0.00000 | -0.007 / -0.093 / -0.001 | 0.0148 / 0.0004 |
| 76 | -38.0 | 1001100 | 9, 4 | 2066.421 | 2 x 249.75 | -0.00000 | -0.007 / -0.092 / -0.001 | 0.0148 / 0.0004 |
| 77 | -38.5 | 1001101 | 9, 5 | 2188.864 | 2 x 264.62 | -0.00000 | -0.007 / -0.090 / -0.001 | 0.0148 / 0.0004 |
| 78 | -39.0 | 1001110 | 9, 6 | 2318.562 | 2 x 280.37 | -0.00000 | -0.007 / -0.089 / -0.001 | 0.0147 / 0.0004 |
| 79 | -39.5 | 1001111 | 9, 7 | 2455.946 | 2 x 297.055 | -0.00000 | -0.007 / -0.088 / -0.001 | 0.0147 / 0.0004 |
| 80 | -40.0 | 1010000 | 10, 0 | 2601.468 | 2 x 314.725 | +0.00000 | -0.007 / -0.099 / -0.001 | 0.0147 / 0.0003 |

## Milestone: lab 4: gain resistor array, schematic

Each limit is confirmed from the hand analysis of the array (crates/cells/src/lab4_gain_array: the taps on the 5 nm grid, the switches' share of each setting at the slow corner, the heads' missing temperature coefficient, Pelgrom with the kit's res_high_po constants), its figure beside the limit in the row's reason; none is revised. The requirements give no figure for lab 4's rows; the linearity comparison is compared, never graded.

| row | kind | required | limit | decision | reason |
|---|---|---|---|---|---|
| gain_err | binding | none | 0.25 dB | added | hand analysis: half a step, so that every setting is nearer its own value than its neighbours'; rounding the ratios to whole units of a 100:1 range leaves under 0.1 dB, mismatch 0.03 dB (1 sigma). Milestone: confirmed; by hand (crates/cells/src/lab4_gain_array::hand_worst: the taps on the 5 nm grid leave under 1e-3 dB, the switches take 1.2 % of every gain at ss, 0.09 % at tt, the heads' missing temperature coefficient moves a ratio by up to 0.01 dB) the worst setting is off by -0.008, -0.099 and -0.014 dB at tt, ss and ff, within the limit; an ideal OTA (lab1_ota's finite gain adds under 0.01 dB). |
| step_err | binding | none | 0.10 dB | added | hand analysis: a fifth of the step keeps the steps monotonic with a wide margin; two adjacent ratios' mismatch is about 0.035 dB (1 sigma), so 0.1 dB is near 3 sigma. Milestone: confirmed; by hand every tap switch takes the same share of its setting and only the group switch's share steps where a group starts (0.33 of its 0.4 % at ss): the worst step is off by -0.001, -0.012 and -0.002 dB at tt, ss and ff. |
| gain_err_mc | binding | none | 0.25 dB | added | as gain_err. Milestone: confirmed; by Pelgrom (the kit's res_high_po constants, every piece its own draw) a gain's sigma is at most 0.021 dB on one side, 0.015 dB differential: the largest of 30 draws about 0.04 dB beside the nominal worst. |
| step_err_mc | binding | none | 0.10 dB | added | as step_err. Milestone: confirmed; by Pelgrom a step's sigma is at most 0.005 dB on one side (the segment against the string before it): far inside the limit. |
| hd3_vg | binding | none | -60.00 dBc | added | hand analysis: the OTA's loop gain at 0.5 MHz (GBW/f over a noise gain of 2, about 100) and a switch without swing leave distortion far under -60 dBc, the level of a 10-bit transmit DAC this filter follows. Milestone: confirmed as the hand analysis reads it (the switches at the virtual ground carry no swing; the OTA's loop gain of about 100 at 0.5 MHz). |
| hd3_improvement | compared | none | 0.00 dB | added | the baseband LPF paper gives no figure (section 3, Fig. 4: the linearity 'is greatly enhanced'): printed beside 0 dB, its sign showing which placement is the more linear; compared, never graded. |

## The 81 settings

Each setting's gain error (its gain at 1000 Hz against -k/2 dB) and step error (its gain less the setting before it's, against -0.5 dB) at every corner, and the worst corner's, the largest magnitude (gains bench: AC, each setting's own op point, pre-layout). Beside them, not graded: the droop, the gain at hd_f (500000 Hz, the linearity tone) against its own at 1000 Hz, the worst corner's: at the lowest gains the string's megohms meet its own and the switches' capacitance, a pole far inside the filter's band that no row of the table grades. Run: pre.json: `um build lab4_gain_array --datasheet datasheets/lab4_gain_array.md` at 00c9af9, 2026-12-18 15:10 UTC.

| k | gain (dB) | gain error tt | gain error ss | gain error ff | worst | step error tt | step error ss | step error ff | worst | droop at hd_f, worst |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.0 | -0.0125 | -0.0966 | -0.0060 | -0.0966 (ss) | - | - | - | - | -0.05 (ss) |
| 1 | -0.5 | -0.0121 | -0.0910 | -0.0076 | -0.0910 (ss) | +0.0004 | +0.0057 | -0.0016 | +0.0057 (ss) | -0.05 (ss) |
| 2 | -1.0 | -0.0120 | -0.0870 | -0.0092 | -0.0870 (ss) | +0.0001 | +0.0040 | -0.0016 | +0.0040 (ss) | -0.05 (ss) |
| 3 | -1.5 | -0.0118 | -0.0818 | -0.0107 | -0.0818 (ss) | +0.0001 | +0.0052 | -0.0015 | +0.0052 (ss) | -0.05 (ss) |
| 4 | -2.0 | -0.0114 | -0.0774 | -0.0116 | -0.0774 (ss) | +0.0004 | +0.0044 | -0.0009 | +0.0044 (ss) | -0.05 (ss) |
| 5 | -2.5 | -0.0112 | -0.0738 | -0.0127 | -0.0738 (ss) | +0.0002 | +0.0036 | -0.0010 | +0.0036 (ss) | -0.05 (ss) |
| 6 | -3.0 | -0.0111 | -0.0706 | -0.0136 | -0.0706 (ss) | +0.0001 | +0.0032 | -0.0009 | +0.0032 (ss) | -0.05 (ss) |
| 7 | -3.5 | -0.0107 | -0.0684 | -0.0141 | -0.0684 (ss) | +0.0003 | +0.0023 | -0.0005 | +0.0023 (ss) | -0.05 (ss) |
| 8 | -4.0 | -0.0115 | -0.0760 | -0.0150 | -0.0760 (ss) | -0.0008 | -0.0076 | -0.0009 | -0.0076 (ss) | -0.10 (ss) |
| 9 | -4.5 | -0.0113 | -0.0730 | -0.0154 | -0.0730 (ss) | +0.0003 | +0.0030 | -0.0004 | +0.0030 (ss) | -0.11 (ss) |
| 10 | -5.0 | -0.0111 | -0.0704 | -0.0158 | -0.0704 (ss) | +0.0002 | +0.0026 | -0.0004 | +0.0026 (ss) | -0.12 (ss) |
| 11 | -5.5 | -0.0108 | -0.0681 | -0.0161 | -0.0681 (ss) | +0.0002 | +0.0023 | -0.0003 | +0.0023 (ss) | -0.14 (ss) |
| 12 | -6.0 | -0.0106 | -0.0660 | -0.0163 | -0.0660 (ss) | +0.0002 | +0.0021 | -0.0002 | +0.0021 (ss) | -0.15 (ss) |
| 13 | -6.5 | -0.0105 | -0.0641 | -0.0165 | -0.0641 (ss) | +0.0001 | +0.0019 | -0.0002 | +0.0019 (ss) | -0.17 (ss) |
| 14 | -7.0 | -0.0104 | -0.0625 | -0.0166 | -0.0625 (ss) | +0.0001 | +0.0017 | -0.0001 | +0.0017 (ss) | -0.19 (ss) |
| 15 | -7.5 | -0.0101 | -0.0610 | -0.0165 | -0.0610 (ss) | +0.0002 | +0.0015 | +0.0001 | +0.0015 (ss) | -0.21 (ss) |
| 16 | -8.0 | -0.0109 | -0.0707 | -0.0167 | -0.0707 (ss) | -0.0007 | -0.0097 | -0.0002 | -0.0097 (ss) | -0.36 (ss) |
| 17 | -8.5 | -0.0106 | -0.0690 | -0.0166 | -0.0690 (ss) | +0.0002 | +0.0017 | +0.0001 | +0.0017 (ss) | -0.40 (ss) |
| 18 | -9.0 | -0.0106 | -0.0685 | -0.0166 | -0.0685 (ss) | +0.0001 | +0.0005 | +0.0000 | +0.0005 (ss) | -0.45 (ss) |
| 19 | -9.5 | -0.0103 | -0.0661 | -0.0164 | -0.0661 (ss) | +0.0002 | +0.0023 | +0.0002 | +0.0023 (ss) | -0.50 (ss) |
| 20 | -10.0 | -0.0102 | -0.0649 | -0.0162 | -0.0649 (ss) | +0.0002 | +0.0012 | +0.0002 | +0.0012 (ss) | -0.55 (ss) |
| 21 | -10.5 | -0.0101 | -0.0639 | -0.0160 | -0.0639 (ss) | +0.0001 | +0.0010 | +0.0002 | +0.0010 (ss) | -0.61 (ss) |
| 22 | -11.0 | -0.0100 | -0.0629 | -0.0158 | -0.0629 (ss) | +0.0001 | +0.0010 | +0.0002 | +0.0010 (ss) | -0.67 (ss) |
| 23 | -11.5 | -0.0098 | -0.0622 | -0.0155 | -0.0622 (ss) | +0.0002 | +0.0008 | +0.0003 | +0.0008 (ss) | -0.74 (ss) |
| 24 | -12.0 | -0.0106 | -0.0725 | -0.0155 | -0.0725 (ss) | -0.0008 | -0.0103 | +0.0000 | -0.0103 (ss) | -0.91 (ss) |
| 25 | -12.5 | -0.0103 | -0.0713 | -0.0151 | -0.0713 (ss) | +0.0002 | +0.0012 | +0.0003 | +0.0012 (ss) | -1.00 (ss) |
| 26 | -13.0 | -0.0102 | -0.0701 | -0.0148 | -0.0701 (ss) | +0.0001 | +0.0012 | +0.0003 | +0.0012 (ss) | -1.10 (ss) |
| 27 | -13.5 | -0.0101 | -0.0692 | -0.0145 | -0.0692 (ss) | +0.0002 | +0.0009 | +0.0003 | +0.0009 (ss) | -1.20 (ss) |
| 28 | -14.0 | -0.0099 | -0.0682 | -0.0141 | -0.0682 (ss) | +0.0002 | +0.0010 | +0.0004 | +0.0010 (ss) | -1.30 (ss) |
| 29 | -14.5 | -0.0098 | -0.0676 | -0.0139 | -0.0676 (ss) | +0.0001 | +0.0006 | +0.0002 | +0.0006 (ss) | -1.42 (ss) |
| 30 | -15.0 | -0.0096 | -0.0669 | -0.0135 | -0.0669 (ss) | +0.0001 | +0.0007 | +0.0004 | +0.0007 (ss) | -1.54 (ss) |
| 31 | -15.5 | -0.0096 | -0.0662 | -0.0131 | -0.0662 (ss) | +0.0001 | +0.0007 | +0.0003 | +0.0007 (ss) | -1.66 (ss) |
| 32 | -16.0 | -0.0103 | -0.0766 | -0.0129 | -0.0766 (ss) | -0.0008 | -0.0104 | +0.0002 | -0.0104 (ss) | -1.72 (ss) |
| 33 | -16.5 | -0.0102 | -0.0755 | -0.0126 | -0.0755 (ss) | +0.0001 | +0.0011 | +0.0004 | +0.0011 (ss) | -1.86 (ss) |
| 34 | -17.0 | -0.0100 | -0.0745 | -0.0122 | -0.0745 (ss) | +0.0002 | +0.0010 | +0.0004 | +0.0010 (ss) | -2.00 (ss) |
| 35 | -17.5 | -0.0099 | -0.0736 | -0.0119 | -0.0736 (ss) | +0.0002 | +0.0009 | +0.0004 | +0.0009 (ss) | -2.16 (ss) |
| 36 | -18.0 | -0.0097 | -0.0728 | -0.0115 | -0.0728 (ss) | +0.0001 | +0.0007 | +0.0003 | +0.0007 (ss) | -2.32 (ss) |
| 37 | -18.5 | -0.0096 | -0.0721 | -0.0112 | -0.0721 (ss) | +0.0001 | +0.0008 | +0.0003 | +0.0008 (ss) | -2.48 (ss) |
| 38 | -19.0 | -0.0095 | -0.0716 | -0.0109 | -0.0716 (ss) | +0.0001 | +0.0005 | +0.0003 | +0.0005 (ss) | -2.66 (ss) |
| 39 | -19.5 | -0.0094 | -0.0711 | -0.0107 | -0.0711 (ss) | +0.0001 | +0.0005 | +0.0003 | +0.0005 (ss) | -2.84 (ss) |
| 40 | -20.0 | -0.0102 | -0.0811 | -0.0104 | -0.0811 (ss) | -0.0008 | -0.0101 | +0.0003 | -0.0101 (ss) | -2.69 (ss) |
| 41 | -20.5 | -0.0101 | -0.0802 | -0.0101 | -0.0802 (ss) | +0.0001 | +0.0009 | +0.0003 | +0.0009 (ss) | -2.88 (ss) |
| 42 | -21.0 | -0.0099 | -0.0793 | -0.0099 | -0.0793 (ss) | +0.0002 | +0.0009 | +0.0002 | +0.0009 (ss) | -3.07 (ss) |
| 43 | -21.5 | -0.0098 | -0.0781 | -0.0094 | -0.0781 (ss) | +0.0001 | +0.0013 | +0.0005 | +0.0013 (ss) | -3.27 (ss) |
| 44 | -22.0 | -0.0096 | -0.0774 | -0.0092 | -0.0774 (ss) | +0.0001 | +0.0006 | +0.0002 | +0.0006 (ss) | -3.48 (ss) |
| 45 | -22.5 | -0.0095 | -0.0763 | -0.0088 | -0.0763 (ss) | +0.0001 | +0.0011 | +0.0004 | +0.0011 (ss) | -3.70 (ss) |
| 46 | -23.0 | -0.0094 | -0.0759 | -0.0086 | -0.0759 (ss) | +0.0001 | +0.0004 | +0.0002 | +0.0004 (ss) | -3.93 (ss) |
| 47 | -23.5 | -0.0093 | -0.0748 | -0.0082 | -0.0748 (ss) | +0.0001 | +0.0011 | +0.0004 | +0.0011 (ss) | -4.17 (ss) |
| 48 | -24.0 | -0.0101 | -0.0857 | -0.0082 | -0.0857 (ss) | -0.0008 | -0.0109 | +0.0000 | -0.0109 (ss) | -3.78 (ss) |
| 49 | -24.5 | -0.0100 | -0.0841 | -0.0078 | -0.0841 (ss) | +0.0001 | +0.0016 | +0.0004 | +0.0016 (ss) | -4.01 (ss) |
| 50 | -25.0 | -0.0099 | -0.0835 | -0.0077 | -0.0835 (ss) | +0.0002 | +0.0006 | +0.0001 | +0.0006 (ss) | -4.25 (ss) |
| 51 | -25.5 | -0.0097 | -0.0821 | -0.0074 | -0.0821 (ss) | +0.0001 | +0.0014 | +0.0004 | +0.0014 (ss) | -4.51 (ss) |
| 52 | -26.0 | -0.0097 | -0.0809 | -0.0071 | -0.0809 (ss) | +0.0001 | +0.0012 | +0.0003 | +0.0012 (ss) | -4.77 (ss) |
| 53 | -26.5 | -0.0095 | -0.0806 | -0.0070 | -0.0806 (ss) | +0.0001 | +0.0003 | +0.0001 | +0.0003 (ss) | -5.05 (ss) |
| 54 | -27.0 | -0.0094 | -0.0793 | -0.0066 | -0.0793 (ss) | +0.0001 | +0.0013 | +0.0003 | +0.0013 (ss) | -5.34 (ss) |
| 55 | -27.5 | -0.0094 | -0.0783 | -0.0064 | -0.0783 (ss) | +0.0001 | +0.0011 | +0.0002 | +0.0011 (ss) | -5.65 (ss) |
| 56 | -28.0 | -0.0101 | -0.0894 | -0.0065 | -0.0894 (ss) | -0.0008 | -0.0112 | -0.0001 | -0.0112 (ss) | -5.03 (ss) |
| 57 | -28.5 | -0.0100 | -0.0878 | -0.0062 | -0.0878 (ss) | +0.0001 | +0.0016 | +0.0003 | +0.0016 (ss) | -5.32 (ss) |
| 58 | -29.0 | -0.0099 | -0.0863 | -0.0060 | -0.0863 (ss) | +0.0001 | +0.0015 | +0.0002 | +0.0015 (ss) | -5.63 (ss) |
| 59 | -29.5 | -0.0098 | -0.0849 | -0.0059 | -0.0849 (ss) | +0.0001 | +0.0014 | +0.0001 | +0.0014 (ss) | -5.96 (ss) |
| 60 | -30.0 | -0.0096 | -0.0848 | -0.0057 | -0.0848 (ss) | +0.0002 | +0.0002 | +0.0002 | +0.0002 (ff) | -6.30 (ss) |
| 61 | -30.5 | -0.0095 | -0.0835 | -0.0054 | -0.0835 (ss) | +0.0001 | +0.0013 | +0.0003 | +0.0013 (ss) | -6.67 (ss) |
| 62 | -31.0 | -0.0095 | -0.0823 | -0.0052 | -0.0823 (ss) | +0.0001 | +0.0012 | +0.0002 | +0.0012 (ss) | -7.05 (ss) |
| 63 | -31.5 | -0.0094 | -0.0812 | -0.0052 | -0.0812 (ss) | +0.0001 | +0.0010 | +0.0000 | +0.0010 (ss) | -7.46 (ss) |
| 64 | -32.0 | -0.0102 | -0.0912 | -0.0052 | -0.0912 (ss) | -0.0008 | -0.0100 | -0.0000 | -0.0100 (ss) | -6.66 (ss) |
| 65 | -32.5 | -0.0100 | -0.0908 | -0.0050 | -0.0908 (ss) | +0.0002 | +0.0004 | +0.0002 | +0.0004 (ss) | -7.07 (ss) |
| 66 | -33.0 | -0.0099 | -0.0893 | -0.0047 | -0.0893 (ss) | +0.0001 | +0.0016 | +0.0003 | +0.0016 (ss) | -7.50 (ss) |
| 67 | -33.5 | -0.0098 | -0.0878 | -0.0045 | -0.0878 (ss) | +0.0001 | +0.0015 | +0.0002 | +0.0015 (ss) | -7.97 (ss) |
| 68 | -34.0 | -0.0098 | -0.0865 | -0.0045 | -0.0865 (ss) | +0.0001 | +0.0013 | +0.0000 | +0.0013 (ss) | -8.46 (ss) |
| 69 | -34.5 | -0.0097 | -0.0854 | -0.0045 | -0.0854 (ss) | +0.0001 | +0.0011 | +0.0000 | +0.0011 (ss) | -9.00 (ss) |
| 70 | -35.0 | -0.0096 | -0.0844 | -0.0044 | -0.0844 (ss) | +0.0001 | +0.0010 | +0.0001 | +0.0010 (ss) | -9.57 (ss) |
| 71 | -35.5 | -0.0096 | -0.0836 | -0.0043 | -0.0836 (ss) | +0.0000 | +0.0008 | +0.0001 | +0.0008 (ss) | -10.18 (ss) |
| 72 | -36.0 | -0.0102 | -0.0953 | -0.0043 | -0.0953 (ss) | -0.0006 | -0.0117 | +0.0000 | -0.0117 (ss) | -9.34 (ss) |
| 73 | -36.5 | -0.0101 | -0.0936 | -0.0041 | -0.0936 (ss) | +0.0001 | +0.0017 | +0.0002 | +0.0017 (ss) | -9.97 (ss) |
| 74 | -37.0 | -0.0100 | -0.0919 | -0.0039 | -0.0919 (ss) | +0.0001 | +0.0016 | +0.0001 | +0.0016 (ss) | -10.65 (ss) |
| 75 | -37.5 | -0.0100 | -0.0905 | -0.0040 | -0.0905 (ss) | +0.0001 | +0.0014 | -0.0000 | +0.0014 (ss) | -11.39 (ss) |
| 76 | -38.0 | -0.0099 | -0.0893 | -0.0040 | -0.0893 (ss) | +0.0001 | +0.0012 | -0.0000 | +0.0012 (ss) | -12.18 (ss) |
| 77 | -38.5 | -0.0099 | -0.0881 | -0.0040 | -0.0881 (ss) | +0.0000 | +0.0012 | +0.0000 | +0.0012 (ss) | -13.05 (ss) |
| 78 | -39.0 | -0.0098 | -0.0871 | -0.0039 | -0.0871 (ss) | +0.0000 | +0.0010 | +0.0000 | +0.0010 (ss) | -13.99 (ss) |
| 79 | -39.5 | -0.0098 | -0.0864 | -0.0039 | -0.0864 (ss) | +0.0000 | +0.0008 | +0.0000 | +0.0008 (ss) | -15.02 (ss) |
| 80 | -40.0 | -0.0107 | -0.0967 | -0.0040 | -0.0967 (ss) | -0.0009 | -0.0103 | -0.0001 | -0.0103 (ss) | -14.46 (ss) |

## Plots

Drawn from the run named with each (by `um build` and `um pvt`, as `make` runs them, or again by `um plots lab4_gain_array`; crates/plots: plotters' bitmap backend), in lab4_gain_array/ beside this datasheet; each picture's data beside it as JSON, the same values to 7 significant digits. The curves over frequency are the ones the benches wrote (`wrdata`) in the run whose figures the tables give; the histograms and points are that run's figures.

![lab4_gain_array mc_gain_rel_1](lab4_gain_array/mc_gain_rel_1.png)

The 30 draws of gains_mc.gain_rel_1 of the Monte Carlo (30 runs, local mismatch at tt, schematic; the table's seed), binned, with the normal curve of the sigma the check gain_rel_pelgrom holds them to (the table's estimate gain_rel_pelgrom, by Pelgrom's law) about the draws' mean. Data: [lab4_gain_array/mc_gain_rel_1.json](lab4_gain_array/mc_gain_rel_1.json). Run: pre.json: `um build lab4_gain_array --datasheet datasheets/lab4_gain_array.md` at 00c9af9, 2026-12-18 15:10 UTC.

![lab4_gain_array shown_gains_gain_err_db](lab4_gain_array/shown_gains_gain_err_db.png)

The row gain_err's figure at each of the 4 settings (gains.gain_err_db_<k>, the datasheet's shown figures) at tt, ss, ff, schematic, against its limit (binding; the row takes the worst setting). Data: [lab4_gain_array/shown_gains_gain_err_db.json](lab4_gain_array/shown_gains_gain_err_db.json). Run: pre.json: `um build lab4_gain_array --datasheet datasheets/lab4_gain_array.md` at 00c9af9, 2026-12-18 15:10 UTC.

![lab4_gain_array shown_gains_step_err_db](lab4_gain_array/shown_gains_step_err_db.png)

The row step_err's figure at each of the 2 settings (gains.step_err_db_<k>, the datasheet's shown figures) at tt, ss, ff, schematic, against its limit (binding; the row takes the worst setting). Data: [lab4_gain_array/shown_gains_step_err_db.json](lab4_gain_array/shown_gains_step_err_db.json). Run: pre.json: `um build lab4_gain_array --datasheet datasheets/lab4_gain_array.md` at 00c9af9, 2026-12-18 15:10 UTC.


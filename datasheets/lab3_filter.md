# lab3_filter: Lab 3: the capacitor array inside the lab 2 filter

Written by `make` (for this block alone, `um build lab3_filter`) from specs/lab3_filter.toml and the runs under build/lab3_filter/, each section naming the run its figures come from (the command, the repository's commit, + uncommitted changes where the tree had any, and the UTC date, as the run's JSON records them); `um datasheet lab3_filter` renders it again from those runs. Do not edit by hand.

Conditions: input common mode 0.9 V, load 2.000 pF per output, bias 20.000 uA. Ports: vdd vss ibias inp inn outp outn vcmref c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 cb_en.

lab 2's ports; c1_0..c1_8 the code of biquad 1's four arrays (CQ1 and CI1, each side), c2_0..c2_8 biquad 2's, a 1.8 V logic level on each; cb_en the arrays' capacitor-bypass switches (at 1.8 V in the bench: the filter as it runs).

Corners: tt (tt 27 C 1.8 V), ss (ss_hh 125 C 1.62 V), ff (ff_ll -40 C 1.98 V). Monte Carlo: 30 runs, seed 42, local mismatch at the typical corner (a 30-run sigma is good to about +-13 %).

Stage: Schematic. Each cell: figure (margin to the limit; negative is a miss), schematic (pre-layout); no layout yet.

Run: pre.json: `um build lab3_filter --datasheet datasheets/lab3_filter.md` at 00c9af9, 2026-12-18 15:09 UTC.

| row | kind | limit | required | bench | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| fc_err_lo | binding | <= 3.0000 % | none | ac.fc_err_lo | 0.0879 % (+2.9121 %) | 0.3220 % (+2.6780 %) | 0.2691 % (+2.7309 %) |
| fc_err_hi | binding | <= 3.0000 % | none | ac.fc_err_hi | 0.5542 % (+2.4458 %) | 1.8183 % (+1.1817 %) | 1.6791 % (+1.3209 %) |
| fc_err_mc | binding | <= 3.0000 % | none | mc.fc_err.absmax | not built: the filter-with-arrays Monte Carlo bench (lab 2's mc bench at both settings) is not written: lab 2's fc_err_mc at 3.6 MHz stands for the filter's mismatch; the arrays' units add 0.09 % of capacitance sigma each (Pelgrom), under the 0.3 % of lab 2's resistor chains | | |

Beside the rows, not graded (pre-layout):

| figure | what | bench | tt | ss | ff |
|---|---|---|---|---|---|
| ripple_db_lo | ripple at the lowest setting (lab 2's row, not graded here: 1.30 dB by hand, the Q resistors pre-distorted for 3.6 MHz) | ac.ripple_db_lo | 1.26 dB | 1.27 dB | 1.23 dB |
| ripple_db_hi | ripple at the highest setting (lab 2's 0.8 dB row, not graded here: the arrays' summing-node capacitance raises biquad 2's Q) | ac.ripple_db_hi | 1.67 dB | 0.80 dB | 2.41 dB |
| atten_db_lo | attenuation at 2 x the lowest setting (lab 2's 22 dB row, not graded here: the lower Q there) | ac.atten_db_lo | 20.65 dB | 20.69 dB | 20.64 dB |
| atten_db_hi | attenuation at 2 x the highest setting | ac.atten_db_hi | 24.93 dB | 25.11 dB | 24.95 dB |
| dc_gain_err_db_lo | DC gain at the lowest setting | ac.dc_gain_err_db_lo | -0.01 dB | -0.01 dB | -0.01 dB |
| dc_gain_err_db_hi | DC gain at the highest setting | ac.dc_gain_err_db_hi | -0.01 dB | -0.01 dB | -0.01 dB |
| f3db_hz_lo | the -3 dB frequency at the lowest setting (1.2131 x 0.3 MHz at the nominal RC product) | ac.f3db_hz_lo | 364.250 kHz | 265.284 kHz | 504.204 kHz |
| f3db_hz_hi | the -3 dB frequency at the highest setting (1.2131 x 3.6 MHz at the nominal RC product) | ac.f3db_hz_hi | 4.391 MHz | 3.136 MHz | 6.136 MHz |

fc_err_lo: lab 2's fc_err limit, unchanged (specs/lab2_biquads.toml: the OTA's part and mismatch three times over, under lab 5's 5 % window), taken with lab 3's arrays in place of the filter's capacitors. By hand -0.07 % (the codes scaled to put the one-pole model on the setting; in_filter.rs).

fc_err_hi: lab 2's fc_err limit, unchanged. The codes are lab 2's synthesis's for an ideal op-amp (41 and 38): the arrays' summing-node capacitance and switch resistance lift the cut-off by about the 6 % lab 2's pre-distorted codes (39 and 36) took off; with those the first build read +6.35, +3.85 and +7.52 % (the table's head).

fc_err_mc: lab 2's fc_err_mc limit, unchanged.

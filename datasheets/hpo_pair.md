# hpo_pair: Test cell: res_high_po pair, ABBAABBA, end dummies

Written by `make` (for this block alone, `um build hpo_pair`) from specs/hpo_pair.toml and the runs under build/hpo_pair/, each section naming the run its figures come from (the command, the repository's commit, + uncommitted changes where the tree had any, and the UTC date, as the run's JSON records them); `um datasheet hpo_pair` renders it again from those runs. Do not edit by hand.

Ports: a1 a2 b1 b2 vss.

Resistor A runs from a1 to a2, B from b1 to b2; vss ties the substrate (every unit's third terminal) and both dummies.

Corners: tt (tt 27 C 1.8 V), ll (ll -40 C 1.62 V), hh (hh 125 C 1.98 V). Monte Carlo: 30 runs, seed 42, local mismatch at the typical corner (a 30-run sigma is good to about +-13 %).

Each cell: figure (margin to the limit; negative is a miss). pre = schematic; post rc = Magic's R+C extraction (wire resistance and coupling capacitance, ground capacitance counted once, quick nodes reduced) (graded); post c = Magic's coupling-capacitance extraction (no wire resistance) (beside, not graded; the rows' benches only).

Runs: pre.json, post_c.json, post.json: `um build hpo_pair --datasheet datasheets/hpo_pair.md` at 00c9af9, 2026-12-18 15:08 UTC.

| row | kind | limit | required | bench | tt pre | tt post c | tt post rc | ll pre | ll post c | ll post rc | hh pre | hh post c | hh post rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| r_a | binding | >= 7.740 kOhm | none | res.r_a_ohm | 10.324 kOhm (+2.584 kOhm) | 10.324 kOhm (+2.584 kOhm) | 10.405 kOhm (+2.664 kOhm) | 8.590 kOhm (+849.740 Ohm) | 8.590 kOhm (+849.740 Ohm) | 8.670 kOhm (+930.390 Ohm) | 12.402 kOhm (+4.662 kOhm) | 12.402 kOhm (+4.662 kOhm) | 12.483 kOhm (+4.743 kOhm) |
| r_a_max | binding | <= 13.420 kOhm | none | res.r_a_ohm | 10.324 kOhm (+3.096 kOhm) | 10.324 kOhm (+3.096 kOhm) | 10.405 kOhm (+3.015 kOhm) | 8.590 kOhm (+4.830 kOhm) | 8.590 kOhm (+4.830 kOhm) | 8.670 kOhm (+4.750 kOhm) | 12.402 kOhm (+1.018 kOhm) | 12.402 kOhm (+1.018 kOhm) | 12.483 kOhm (+937.400 Ohm) |
| ratio_err | binding | <= 0.1000 % | none | res.ratio_err | 0.0000 % (+0.1000 %) | 0.0000 % (+0.1000 %) | 0.0188 % (+0.0812 %) | 0.0000 % (+0.1000 %) | 0.0000 % (+0.1000 %) | 0.0225 % (+0.0775 %) | 0.0000 % (+0.1000 %) | 0.0000 % (+0.1000 %) | 0.0156 % (+0.0844 %) |
| ratio_sigma | binding | <= 0.7000 % | none | mc.ratio_err.sigma | 0.5664 % (+0.1336 %) | 0.5574 % (+0.1426 %) | 0.5532 % (+0.1468 %) | | | | | | |

r_a: no figure in the requirements (a test cell). The design is 4 x 2.58 kOhm = 10.3 kOhm at tt, 27 C; ll at -40 C takes 17 % off; 0.75 x 10.3 kOhm.

r_a_max: no figure in the requirements (a test cell). hh at 125 C adds 20 % to the 10.3 kOhm design; 1.3 x 10.3 kOhm.

ratio_err: no figure in the requirements (a test cell). Equal units have none; 0.1 % is a fifth of the Pelgrom sigma of the ratio, well above what a wrong unit count or length would leave (one unit of four is 25 %).

ratio_sigma: no figure in the requirements (a test cell). Pelgrom with the kit's 2.06 % um on each 1.41 x 10 um body and 6.3 % um^0.5 on its heads: each unit 0.69 %, four units in series 0.34 %, the ratio 0.47 %; a 30-run sigma scatters by about 13 % (one sigma); 1.5 x Pelgrom.

## Worst corner after extraction

Each row's worst figure over the corners (by its sense; a magnitude row by |value|; a Monte Carlo row has one figure), the corner, and the margin to the limit (share of |limit|; negative is a miss), after extraction (post) and on the schematic (pre). The design goal, not a limit: at least 10 % margin on every binding row at the worst corner after extraction.

| row | kind | limit | post worst | post at | post margin | pre worst | pre at | pre margin | 10 % goal |
|---|---|---|---|---|---|---|---|---|---|
| r_a | binding | >= 7.740 kOhm | 8.670 kOhm | ll | +930.390 Ohm (+12.0 %) | 8.590 kOhm | ll | +849.740 Ohm (+11.0 %) | yes |
| r_a_max | binding | <= 13.420 kOhm | 12.483 kOhm | hh | +937.400 Ohm (+7.0 %) | 12.402 kOhm | hh | +1.018 kOhm (+7.6 %) | no |
| ratio_err | binding | <= 0.1000 % | 0.0225 % | ll | +0.0775 % (+77.5 %) | 0.0000 % | tt | +0.1000 % (+100.0 %) | yes |
| ratio_sigma | binding | <= 0.7000 % | 0.5532 % | mc | +0.1468 % (+21.0 %) | 0.5664 % | mc | +0.1336 % (+19.1 %) | yes |

10 % goal after extraction met on 3 of 4 binding rows (not: r_a_max).

Runs: post.json, pre.json: `um build hpo_pair --datasheet datasheets/hpo_pair.md` at 00c9af9, 2026-12-18 15:08 UTC.

## Cross-checks

Each figure against the same quantity from an independent bench or an op-point estimate: a / b (pre-layout; post-layout).

Runs: pre.json, post.json: `um build hpo_pair --datasheet datasheets/hpo_pair.md` at 00c9af9, 2026-12-18 15:08 UTC.

| check | a | b | agree when | tt | ll | hh |
|---|---|---|---|---|---|---|
| r_a_kit: R of A: the op point against the kit's formula (heads 345.8/(weff + 0.156), body rs (l + 0.247)/weff with its temperature coefficients) at the corner | res.r_a_ohm | estimate.r_a_kit | ratio within 1.01, same sign | 10.324 kOhm / 10.324 kOhm; 10.405 kOhm / 10.324 kOhm | 8.590 kOhm / 8.590 kOhm; 8.670 kOhm / 8.590 kOhm | 12.402 kOhm / 12.402 kOhm; 12.483 kOhm / 12.402 kOhm |
| r_b_kit: R of B: the op point against the kit's formula | res.r_b_ohm | estimate.r_b_kit | ratio within 1.01, same sign | 10.324 kOhm / 10.324 kOhm; 10.403 kOhm / 10.324 kOhm | 8.590 kOhm / 8.590 kOhm; 8.668 kOhm / 8.590 kOhm | 12.402 kOhm / 12.402 kOhm; 12.481 kOhm / 12.402 kOhm |
| r_a_ac: R of A: the op point against a small-signal AC current at 1 kHz | res.r_a_ohm | res_ac.r_a_ac_ohm | ratio within 1.01, same sign | 10.324 kOhm / 10.324 kOhm; 10.405 kOhm / 10.405 kOhm | 8.590 kOhm / 8.590 kOhm; 8.670 kOhm / 8.670 kOhm | 12.402 kOhm / 12.402 kOhm; 12.483 kOhm / 12.483 kOhm |
| ratio_ac: ratio error: op point against AC (signed; within 5e-5 near zero, else 20 %) | res.ratio_err | res_ac.ratio_err_ac | within 0.0050 % of each other, or ratio within 1.2, same sign | 0.0000 % / -0.0000 %; 0.0188 % / 0.0188 % | 0.0000 % / 0.0000 %; 0.0225 % / 0.0225 % | 0.0000 % / 0.0000 %; 0.0156 % / 0.0156 % |
| ratio_sigma_pelgrom: ratio sigma: Monte Carlo against Pelgrom on the kit's constants | mc.ratio_err.sigma | estimate.ratio_sigma_kit | ratio within 1.4, same sign | 0.5664 % / 0.4786 %; 0.5532 % / 0.4786 % | | |

Sign-off: KLayout DRC (sky130A_mr.drc, feol beol offgrid floating_met) 0 errors; Magic drc(full) 0 errors; LVS (Magic + netgen) match; layout check pass; LEF check pass; extraction: Magic, mode rc, style ngspice(), extresist tolerance 10, cthresh 0 fF, rthresh 0 ohm (read back from the script that ran).

Beside it, not graded: Magic, mode c.

R+C netlist: Magic wrote 1382 resistors on 873 nodes and 18.738 fF of capacitance to the substrate; counted once, 10.645 fF (each net's from its .ext, over its nodes in Magic's shares); quick nodes reduced (at most 12 resistors, time constant under 1.000 ps) to 10 resistors on 20 nodes, 38 capacitors.

Cell: 17.870 x 16.435 um (294 um2), as the LEF gives it.

Run: signoff.json: `um build hpo_pair --datasheet datasheets/hpo_pair.md` at 00c9af9, 2026-12-18 15:08 UTC.

## Plots

Drawn from the run named with each (by `um build` and `um pvt`, as `make` runs them, or again by `um plots hpo_pair`; crates/plots: plotters' bitmap backend), in hpo_pair/ beside this datasheet; each picture's data beside it as JSON, the same values to 7 significant digits. The curves over frequency are the ones the benches wrote (`wrdata`) in the run whose figures the tables give; the histograms and points are that run's figures.

![hpo_pair mc_ratio_err](hpo_pair/mc_ratio_err.png)

The 30 draws of mc.ratio_err of the Monte Carlo (30 runs, local mismatch at tt, after extraction; the table's seed), binned, with the normal curve of the sigma the check ratio_sigma_pelgrom holds them to (the table's estimate ratio_sigma_kit, by Pelgrom's law) about the draws' mean, and dashed, the normal curve at the row's limit. Data: [hpo_pair/mc_ratio_err.json](hpo_pair/mc_ratio_err.json). Run: post.json: `um build hpo_pair --datasheet datasheets/hpo_pair.md` at 00c9af9, 2026-12-18 15:08 UTC.


# mim_pair: Test cell: MIM capacitor pair, ABBA over BAAB, dummy ring

Written by `make` (for this block alone, `um build mim_pair`) from specs/mim_pair.toml and the runs under build/mim_pair/, each section naming the run its figures come from (the command, the repository's commit, + uncommitted changes where the tree had any, and the UTC date, as the run's JSON records them); `um datasheet mim_pair` renders it again from those runs. Do not edit by hand.

Ports: a1 a2 b1 b2 vss.

a1 and b1 are the top plates (met4), a2 and b2 the bottom plates (met3); vss ties the substrate and every dummy.

Corners: tt (tt 27 C 1.8 V), ll (ll -40 C 1.62 V), hh (hh 125 C 1.98 V). Monte Carlo: 30 runs, seed 42, local mismatch at the typical corner (a 30-run sigma is good to about +-13 %).

Each cell: figure (margin to the limit; negative is a miss). pre = schematic; post rc = Magic's R+C extraction (wire resistance and coupling capacitance, ground capacitance counted once, quick nodes reduced) (graded); post c = Magic's coupling-capacitance extraction (no wire resistance) (beside, not graded; the rows' benches only).

Runs: pre.json, post_c.json, post.json: `um build mim_pair --datasheet datasheets/mim_pair.md` at 00c9af9, 2026-12-18 15:08 UTC.

| row | kind | limit | required | bench | tt pre | tt post c | tt post rc | ll pre | ll post c | ll post rc | hh pre | hh post c | hh post rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| c_a | binding | >= 170.000 fF | none | cap.c_a_f | 212.180 fF (+42.180 fF) | 223.639 fF (+53.639 fF) | 223.639 fF (+53.639 fF) | 181.938 fF (+11.938 fF) | 193.396 fF (+23.396 fF) | 193.396 fF (+23.396 fF) | 245.389 fF (+75.389 fF) | 256.848 fF (+86.848 fF) | 256.848 fF (+86.848 fF) |
| c_a_max | binding | <= 276.000 fF | none | cap.c_a_f | 212.180 fF (+63.820 fF) | 223.639 fF (+52.361 fF) | 223.639 fF (+52.361 fF) | 181.938 fF (+94.062 fF) | 193.396 fF (+82.604 fF) | 193.396 fF (+82.604 fF) | 245.389 fF (+30.611 fF) | 256.848 fF (+19.152 fF) | 256.848 fF (+19.152 fF) |
| ratio_err | binding | <= 0.1000 % | none | cap.ratio_err | 0.0000 % (+0.1000 %) | 0.0000 % (+0.1000 %) | 0.0000 % (+0.1000 %) | 0.0000 % (+0.1000 %) | 0.0000 % (+0.1000 %) | 0.0000 % (+0.1000 %) | 0.0000 % (+0.1000 %) | 0.0000 % (+0.1000 %) | 0.0000 % (+0.1000 %) |
| ratio_sigma | binding | <= 0.1000 % | none | mc.ratio_err.sigma | 0.0613 % (+0.0387 %) | 0.0606 % (+0.0394 %) | 0.0606 % (+0.0394 %) | | | | | | |

c_a: no figure in the requirements (a test cell). The design is 4 x 53.0 fF = 212 fF; the kit's ll corner takes 14 % off; 0.8 x 212 fF.

c_a_max: no figure in the requirements (a test cell). The kit's hh corner adds 16 % to the 212 fF design and Magic's extraction about 5 % more (it counts the met4 top plate over met3 inside capm a second time); 1.3 x 212 fF.

ratio_err: no figure in the requirements (a test cell). Equal units with mirrored wiring have none; 0.1 % is 1.5 x the Pelgrom sigma of the ratio, so wiring that loads one capacitor more than the other cannot hide under it.

ratio_sigma: no figure in the requirements (a test cell). Pelgrom with the kit's 0.47 % um: each 5.15 x 5.15 um unit 0.091 %, four units 0.046 %, the ratio 0.065 %; a 30-run sigma scatters by about 13 % (one sigma); 1.55 x Pelgrom.

## Worst corner after extraction

Each row's worst figure over the corners (by its sense; a magnitude row by |value|; a Monte Carlo row has one figure), the corner, and the margin to the limit (share of |limit|; negative is a miss), after extraction (post) and on the schematic (pre). The design goal, not a limit: at least 10 % margin on every binding row at the worst corner after extraction.

| row | kind | limit | post worst | post at | post margin | pre worst | pre at | pre margin | 10 % goal |
|---|---|---|---|---|---|---|---|---|---|
| c_a | binding | >= 170.000 fF | 193.396 fF | ll | +23.396 fF (+13.8 %) | 181.938 fF | ll | +11.938 fF (+7.0 %) | yes |
| c_a_max | binding | <= 276.000 fF | 256.848 fF | hh | +19.152 fF (+6.9 %) | 245.389 fF | hh | +30.611 fF (+11.1 %) | no |
| ratio_err | binding | <= 0.1000 % | 0.0000 % | hh | +0.1000 % (+100.0 %) | 0.0000 % | tt | +0.1000 % (+100.0 %) | yes |
| ratio_sigma | binding | <= 0.1000 % | 0.0606 % | mc | +0.0394 % (+39.4 %) | 0.0613 % | mc | +0.0387 % (+38.7 %) | yes |

10 % goal after extraction met on 3 of 4 binding rows (not: c_a_max).

Runs: post.json, pre.json: `um build mim_pair --datasheet datasheets/mim_pair.md` at 00c9af9, 2026-12-18 15:08 UTC.

## Cross-checks

Each figure against the same quantity from an independent bench or an op-point estimate: a / b (pre-layout; post-layout).

Runs: pre.json, post.json: `um build mim_pair --datasheet datasheets/mim_pair.md` at 00c9af9, 2026-12-18 15:08 UTC.

| check | a | b | agree when | tt | ll | hh |
|---|---|---|---|---|---|---|
| c_a_kit: C of A: the AC bench against the kit's formula 2.0 fF/um^2 (w + 0.15)(l + 0.15) over A's units, at the corner's parameters (schematic only) | cap.c_a_f | estimate.c_a_kit | ratio within 1.01, same sign | 212.180 fF / 212.180 fF | 181.938 fF / 181.938 fF | 245.389 fF / 245.389 fF |
| c_b_kit: C of B: the AC bench against the kit's formula (schematic only) | cap.c_b_f | estimate.c_b_kit | ratio within 1.01, same sign | 212.180 fF / 212.180 fF | 181.938 fF / 181.938 fF | 245.389 fF / 245.389 fF |
| c_a_magic: C of A extracted: the AC bench against the kit's formula plus what Magic counts twice (met4 top plate over met3 inside capm, 84 aF/um^2 and 30 aF/um of edge); the rest is wiring (extracted only) | cap.c_a_f | estimate.c_a_magic | ratio within 1.02, same sign | 223.639 fF / 222.451 fF | 193.396 fF / 192.209 fF | 256.848 fF / 255.661 fF |
| c_b_magic: C of B extracted: the AC bench against the kit's formula plus Magic's double count (extracted only) | cap.c_b_f | estimate.c_b_magic | ratio within 1.02, same sign | 223.639 fF / 222.451 fF | 193.396 fF / 192.209 fF | 256.848 fF / 255.661 fF |
| c_a_charge: C of A: AC at 1 MHz against the charge of a 1 V/us ramp (time domain) | cap.c_a_f | cap_tran.c_a_tran_f | ratio within 1.01, same sign | 212.180 fF / 212.180 fF; 223.639 fF / 225.229 fF | 181.938 fF / 181.937 fF; 193.396 fF / 194.986 fF | 245.389 fF / 245.389 fF; 256.848 fF / 258.438 fF |
| ratio_charge: ratio error: AC against the ramp's charge (signed; within 5e-5 near zero, else 20 %) | cap.ratio_err | cap_tran.ratio_err_tran | within 0.0050 % of each other, or ratio within 1.2, same sign | 0.0000 % / 0.0000 %; -0.0000 % / 0.0000 % | 0.0000 % / 0.0000 %; -0.0000 % / 0.0000 % | 0.0000 % / 0.0000 %; -0.0000 % / 0.0000 % |
| ratio_sigma_pelgrom: ratio sigma: Monte Carlo against Pelgrom on the kit's 0.47 % um | mc.ratio_err.sigma | estimate.ratio_sigma_kit | ratio within 1.4, same sign | 0.0613 % / 0.0645 %; 0.0606 % / 0.0645 % | | |

Sign-off: KLayout DRC (sky130A_mr.drc, feol beol offgrid floating_met) 0 errors; Magic drc(full) 0 errors; LVS (Magic + netgen) match; layout check pass; LEF check pass; extraction: Magic, mode rc, style ngspice(), extresist tolerance 10, cthresh 0 fF, rthresh 0 ohm (read back from the script that ran).

Beside it, not graded: Magic, mode c.

R+C netlist: Magic wrote 3357 resistors on 2099 nodes and 95.295 fF of capacitance to the substrate; counted once, 25.338 fF (each net's from its .ext, over its nodes in Magic's shares); quick nodes reduced (at most 12 resistors, time constant under 1.000 ps) to 168 resistors on 40 nodes, 26 capacitors.

Cell: 45.435 x 33.980 um (1544 um2), as the LEF gives it.

Run: signoff.json: `um build mim_pair --datasheet datasheets/mim_pair.md` at 00c9af9, 2026-12-18 15:08 UTC.

## Plots

Drawn from the run named with each (by `um build` and `um pvt`, as `make` runs them, or again by `um plots mim_pair`; crates/plots: plotters' bitmap backend), in mim_pair/ beside this datasheet; each picture's data beside it as JSON, the same values to 7 significant digits. The curves over frequency are the ones the benches wrote (`wrdata`) in the run whose figures the tables give; the histograms and points are that run's figures.

![mim_pair mc_ratio_err](mim_pair/mc_ratio_err.png)

The 30 draws of mc.ratio_err of the Monte Carlo (30 runs, local mismatch at tt, after extraction; the table's seed), binned, with the normal curve of the sigma the check ratio_sigma_pelgrom holds them to (the table's estimate ratio_sigma_kit, by Pelgrom's law) about the draws' mean, and dashed, the normal curve at the row's limit. Data: [mim_pair/mc_ratio_err.json](mim_pair/mc_ratio_err.json). Run: post.json: `um build mim_pair --datasheet datasheets/mim_pair.md` at 00c9af9, 2026-12-18 15:08 UTC.


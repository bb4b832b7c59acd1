# nquad: Test cell: nfet pair, ABBA over BAAB, dummies, p+ ring

Written by `make` (for this block alone, `um build nquad`) from specs/nquad.toml and the runs under build/nquad/, each section naming the run its figures come from (the command, the repository's commit, + uncommitted changes where the tree had any, and the UTC date, as the run's JSON records them); `um datasheet nquad` renders it again from those runs. Do not edit by hand.

Conditions: input common mode 0.7 V. Ports: da db ga gb s vss.

Corners: tt (tt 27 C 1.8 V), ss (ss 125 C 1.62 V), ff (ff -40 C 1.98 V). Monte Carlo: 30 runs, seed 42, local mismatch at the typical corner (a 30-run sigma is good to about +-13 %).

Each cell: figure (margin to the limit; negative is a miss). pre = schematic; post rc = Magic's R+C extraction (wire resistance and coupling capacitance, ground capacitance counted once, quick nodes reduced) (graded); post c = Magic's coupling-capacitance extraction (no wire resistance) (beside, not graded; the rows' benches only).

Runs: pre.json, post_c.json, post.json: `um build nquad --datasheet datasheets/nquad.md` at 00c9af9, 2026-12-18 15:08 UTC.

| row | kind | limit | required | bench | tt pre | tt post c | tt post rc | ss pre | ss post c | ss post rc | ff pre | ff post c | ff post rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| offset_sys | binding | <= 100.000 uV | none | offset.offset_sys_v | 272.782 fV (+100.000 uV) | 181.966 fV (+100.000 uV) | 525.510 nV (+99.474 uV) | 181.966 fV (+100.000 uV) | 181.966 fV (+100.000 uV) | 66.869 nV (+99.933 uV) | 636.713 fV (+100.000 uV) | 181.966 fV (+100.000 uV) | 34.757 nV (+99.965 uV) |
| offset_sigma | binding | <= 3.000 mV | none | mc.offset_v.sigma | 2.000 mV (+999.635 uV) | 2.086 mV (+913.541 uV) | 2.087 mV (+913.464 uV) | | | | | | |

offset_sys: no figure in the requirements (a test cell). Identical devices with identical wiring have none; 100 uV is a tenth of the Pelgrom sigma, so a layout asymmetry the size of one finger (one device two fingers short reads 15 to 25 mV over the corners) cannot hide under it.

offset_sigma: no figure in the requirements (a test cell). Pelgrom with the kit's 3.356 mV um on W L = 16 x 0.5 um^2 per device gives about 1.8 mV for the pair; the extracted netlist has one device per 2 um finger, whose draws the kit scales by a geometry factor some 17 % higher (about 2.1 mV); a 30-run sigma scatters by about 13 % (one sigma). 3 mV is 1.4 x the per-finger figure.

## Worst corner after extraction

Each row's worst figure over the corners (by its sense; a magnitude row by |value|; a Monte Carlo row has one figure), the corner, and the margin to the limit (share of |limit|; negative is a miss), after extraction (post) and on the schematic (pre). The design goal, not a limit: at least 10 % margin on every binding row at the worst corner after extraction.

| row | kind | limit | post worst | post at | post margin | pre worst | pre at | pre margin | 10 % goal |
|---|---|---|---|---|---|---|---|---|---|
| offset_sys | binding | <= 100.000 uV | 525.510 nV | tt | +99.474 uV (+99.5 %) | 636.713 fV | ff | +100.000 uV (+100.0 %) | yes |
| offset_sigma | binding | <= 3.000 mV | 2.087 mV | mc | +913.464 uV (+30.4 %) | 2.000 mV | mc | +999.635 uV (+33.3 %) | yes |

10 % goal after extraction met on 2 of 2 binding rows.

Runs: post.json, pre.json: `um build nquad --datasheet datasheets/nquad.md` at 00c9af9, 2026-12-18 15:08 UTC.

## Cross-checks

Each figure against the same quantity from an independent bench or an op-point estimate: a / b (pre-layout; post-layout).

Runs: pre.json, post.json: `um build nquad --datasheet datasheets/nquad.md` at 00c9af9, 2026-12-18 15:08 UTC.

| check | a | b | agree when | tt | ss | ff |
|---|---|---|---|---|---|---|
| offset_open_loop: systematic offset: the servo against the open-loop current difference over gm (signed; near zero within 20 uV, else within 10 %: the linear estimate drifts as the offset grows, 6 % at 25 mV) | offset.offset_sys_v | op.offset_open_v | within 20.000 uV of each other, or ratio within 1.1, same sign | 272.782 fV / 0.000 V; 525.510 nV / 45.647 nV | -181.966 fV / 0.000 V; 66.869 nV / 63.888 nV | -636.713 fV / 0.000 V; 34.757 nV / 34.394 nV |
| offset_sigma_pelgrom: offset sigma: Monte Carlo against Pelgrom on the kit's threshold constant (tt op point) | mc.offset_v.sigma | estimate.offset_sigma_pelgrom | ratio within 1.4, same sign | 2.000 mV / 1.853 mV; 2.087 mV / 1.853 mV | | |

Sign-off: KLayout DRC (sky130A_mr.drc, feol beol offgrid floating_met) 0 errors; Magic drc(full) 0 errors; LVS (Magic + netgen) match; layout check pass; LEF check pass; extraction: Magic, mode rc, style ngspice(), extresist tolerance 10, cthresh 0 fF, rthresh 0 ohm (read back from the script that ran).

Beside it, not graded: Magic, mode c.

R+C netlist: Magic wrote 1163 resistors on 766 nodes and 50.225 fF of capacitance to the substrate; counted once, 12.956 fF (each net's from its .ext, over its nodes in Magic's shares); quick nodes reduced (at most 12 resistors, time constant under 1.000 ps) to 523 resistors on 102 nodes, 64 capacitors.

Cell: 14.610 x 7.440 um (109 um2), as the LEF gives it.

Run: signoff.json: `um build nquad --datasheet datasheets/nquad.md` at 00c9af9, 2026-12-18 15:08 UTC.

## Plots

Drawn from the run named with each (by `um build` and `um pvt`, as `make` runs them, or again by `um plots nquad`; crates/plots: plotters' bitmap backend), in nquad/ beside this datasheet; each picture's data beside it as JSON, the same values to 7 significant digits. The curves over frequency are the ones the benches wrote (`wrdata`) in the run whose figures the tables give; the histograms and points are that run's figures.

![nquad mc_offset_v](nquad/mc_offset_v.png)

The 30 draws of mc.offset_v of the Monte Carlo (30 runs, local mismatch at tt, after extraction; the table's seed), binned, with the normal curve of the sigma the check offset_sigma_pelgrom holds them to (the table's estimate offset_sigma_pelgrom, by Pelgrom's law) about the draws' mean, and dashed, the normal curve at the row's limit. Data: [nquad/mc_offset_v.json](nquad/mc_offset_v.json). Run: post.json: `um build nquad --datasheet datasheets/nquad.md` at 00c9af9, 2026-12-18 15:08 UTC.


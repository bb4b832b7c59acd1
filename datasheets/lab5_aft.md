# lab5_aft: Lab 5: automatic frequency tuning, RC against the clock period

Written by `make` (for this block alone, `um build lab5_aft`) from specs/lab5_aft.toml and the runs under build/lab5_aft/, each section naming the run its figures come from (the command, the repository's commit, + uncommitted changes where the tree had any, and the UTC date, as the run's JSON records them); `um datasheet lab5_aft` renders it again from those runs. Do not edit by hand.

Conditions: input common mode 0.9 V, load 2.000 pF per output, bias 20.000 uA. Ports: vdd vss ibias vref clk s0 s1 s2 t0 t1 t2 t3 t4 t5 vcap cmp.

the analog half (labs/lab5/README.md): s0, s1, s2 the phases S0 (discharge), S1 (charge, one clock period) and S2 (compare) the search drives on clk's rising edges; t0..t5 the 6-bit tuning code the search applies (t5 the MSB); the comparator evaluates on clk's falling edge while s2 is high; cmp high when vcap was above vref, held by the output latch until the next decision; vcap the capacitor's top plate (a test point the comparator benches drive). The search (start, done) is the Verilog digital half, outside this subcircuit.

Corners: tt (tt 27 C 1.8 V), ss (ss 125 C 1.62 V), ff (ff -40 C 1.98 V). Monte Carlo: 30 runs, seed 42, local mismatch at the typical corner (a 30-run sigma is good to about +-13 %).

Stage: Schematic. Each cell: figure (margin to the limit; negative is a miss), schematic (pre-layout); no layout yet.

Run: pre.json: `um build lab5_aft --datasheet datasheets/lab5_aft.md` at 00c9af9, 2026-12-18 15:12 UTC.

| row | kind | limit | required | bench | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| rc_residual | binding | <= 5.0000 % | 5.0000 % | tune.rc_err | 0.8173 % (+4.1827 %) | 0.6442 % (+4.3558 %) | 0.8164 % (+4.1836 %) |
| rc_residual_mc | binding | <= 5.0000 % | 5.0000 % | tune_mc.rc_err.absmax | 2.8978 % (+2.1022 %) | | |
| cmp_offset | binding | <= 2.000 mV | none | comparator_mc.offset_v.sigma | 1.061 mV (+938.663 uV) | | |
| cmp_delay | binding | <= 10.000 ns | none | comparator.delay_s | 1.896 ns (+8.104 ns) | 2.739 ns (+7.261 ns) | 1.144 ns (+8.856 ns) |
| cmp_offset_sys | binding | <= 1.000 mV | none | comparator.offset_v | 555.420 uV (+444.580 uV) | 762.939 uV (+237.061 uV) | 628.662 uV (+371.338 uV) |
| idd | stretch | <= 500.000 uA | none | tune.idd_a | 34.750 uA (+465.250 uA) | 33.720 uA (+466.280 uA) | 36.719 uA (+463.281 uA) |

Beside the rows, not graded (pre-layout):

| figure | what | bench | tt | ss | ff |
|---|---|---|---|---|---|
| delay_rise_s | decision time at +1 mV (cmp rising) | comparator.delay_rise_s | 1.896 ns | 2.716 ns | 1.144 ns |
| delay_fall_s | decision time at -1 mV (cmp falling) | comparator.delay_fall_s | 1.876 ns | 2.739 ns | 1.122 ns |
| flip_code | the code sweep's flip: the first code whose decision is low (in codes, the array's LSB) | flip.flip_code | 27.00 LSB | 21.00 LSB | 30.00 LSB |
| flip_point | where vcap meets vref between the flip code and the one below (1 / vcap interpolated; codes) | flip.flip_point | 26.71 LSB | 20.38 LSB | 29.53 LSB |
| delay_est_s | the decision time at 1 mV from the latch's law through 3 and 10 mV (the regen bench) | regen.delay_est_s | 1.916 ns | 2.738 ns | 1.155 ns |
| offset_up_v | the trip point after low decisions, by the ramp bench | ramp.offset_up_v | -550.000 uV | -750.000 uV | -650.000 uV |
| offset_down_v | the trip point after high decisions, by the ramp bench | ramp.offset_down_v | -150.000 uV | -350.000 uV | -250.000 uV |
| memory_v | how far the trip point moves with the decision before it (ramp bench: down less up) | ramp.memory_v | 400.000 uV | 400.000 uV | 400.000 uV |
| flip_point | where vcap meets vref by the charge alone (codes 0 and 63, 1 / vcap linear in the code; codes) | charge.flip_point | 26.41 LSB | 20.12 LSB | 29.18 LSB |
| vcap_below_v | vcap after one period at the code below the flip | flip.vcap_below_v | 603.323 mV | 601.890 mV | 602.447 mV |
| vcap_above_v | vcap after one period at the flip code | flip.vcap_above_v | 598.649 mV | 597.005 mV | 597.884 mV |
| vcap_0_v | vcap after one period at code 0 | charge.vcap_0_v | 758.604 mV | 720.762 mV | 775.193 mV |
| vcap_63_v | vcap after one period at code 63 | charge.vcap_63_v | 465.258 mV | 442.127 mV | 475.464 mV |

cmp_offset: hand analysis: 3 sigma of 2 mV against Vref = 0.6 V moves RC by 1 %, a fifth of the requirements' 5 %; a StrongARM pair of a few um^2 per device reaches it by Pelgrom.

cmp_delay: hand analysis: one hundredth of the 1 us reference period, so that the decision, late by its input-dependent delay, moves the compared RC by under 1 %.

cmp_offset_sys: added at lab 5's milestone: the requirements name the offset fault (one input device two fingers short) and a mismatch sigma cannot see it (every draw moves alike). A symmetric comparator has none but what its kickback leaves (the reference: 0.56, 0.76, 0.63 mV at tt, ss, ff, after a low decision; after a high one the ramp bench finds it 0.4 mV nearer zero; um build lab5_aft at d05f919); 1 mV, half the sigma limit, moves RC by 0.17 % (Vos / Vref) (lab 1's systematic-offset row, the same reasoning). The fault fails it at tt and ff (2.5 and 3.2 mV) and not at ss (0.86 mV): a known miss (tests/cases/misses.toml; cargo test -p flow --test lab5_cases at 5a9da7f).

idd: the requirements give no figure; the loop runs once after power-up, next to a filter of about 4 mA.

## Cross-checks

Each figure against the same quantity from an independent bench or an op-point estimate: a / b.

Run: pre.json: `um build lab5_aft --datasheet datasheets/lab5_aft.md` at 00c9af9, 2026-12-18 15:12 UTC.

| check | a | b | agree when | tt | ss | ff |
|---|---|---|---|---|---|---|
| flip_charge: the code sweep's flip step (flip code - 0.5) against the flip point of the charge alone (codes 0 and 63, no comparator) | flip.flip_mid | charge.flip_point | within 1.00 LSB | 26.50 LSB / 26.41 LSB | 20.50 LSB / 20.12 LSB | 29.50 LSB / 29.18 LSB |
| delay_regen: the decision time at 1 mV against the latch's law through 3 and 10 mV (the regen bench), the larger of rise and fall each | comparator.delay_s | regen.delay_est_s | ratio within 1.1, same sign | 1.896 ns / 1.916 ns | 2.739 ns / 2.738 ns | 1.144 ns / 1.155 ns |
| offset_ramp: the systematic offset by bisection against the trip point of a staircase going up (ramp bench) | comparator.offset_v | ramp.offset_up_v | within 60.000 uV | -555.420 uV / -550.000 uV | -762.939 uV / -750.000 uV | -628.662 uV / -650.000 uV |
| offset_sigma_pelgrom: comparator offset sigma: Monte Carlo against Pelgrom on the input pair (the kit's pfet A_VT over sqrt(W L), both devices) | comparator_mc.offset_v.sigma | estimate.offset_sigma_pelgrom | ratio within 1.6, same sign | 1.061 mV / 1.035 mV | | |

## Hand analysis against the benches

The sizing code's hand model (crates/cells) against the pre-layout benches; signed figures keep their signs.

Run: pre.json: `um build lab5_aft --datasheet datasheets/lab5_aft.md` at 00c9af9, 2026-12-18 15:12 UTC.

| row | corner | hand | simulated | simulated against hand (ratio, or difference in dB and deg) |
|---|---|---|---|---|
| cmp_offset | mc | 1.035 mV | 1.061 mV | 1.03 |

The analog half (the baseband LPF paper's section 5, Fig. 8): I1 = Vref / R = 4.090 uA from 16 units of res_high_po 1.41 x 38.605 um, mirrored 1:1 into C = (101 + code) units of 5 x 5 um MIM for one period (eq. 9); the array reaches R C from 0.786 to 1.276 of the period at tt. Eq. 10 (R C = T) puts the flip at code 27.5 at tt, 27 C; with the kit's R and C at each corner (the fets' corner moves the resistor's poly CD, the temperature its tempco; the table's corners keep the passives nominal):

| corner | R (kohm) | Cu (fF) | eq. 10's flip point (code) | its first low code |
|---|---|---|---|---|
| tt | 146.70 | 53.05 | 27.50 | 28 |
| ss | 154.30 | 53.05 | 21.18 | 22 |
| ff | 143.74 | 53.05 | 30.15 | 31 |

Offset by Pelgrom on the pfet input pair (8 fingers of 8 / 1 um, the kit's A_VT 5.856 mV um): 1.035 mV; the latch's pairs and S2 with its twin S2R (8 / 0.15 um: the kickback flows through their on-resistance) add to it, which the Monte Carlo's figure holds beside Pelgrom's.

## The loop, co-simulated

The search (labs/lab5/aft_search.v, compiled by Icarus) drives the analog half at transistor level through ngspice's d_cosim (benches/lab5_aft/tune.sp): the nine spread settings one after another in one transient, the clock period set to T / (1 + s). Each cell: the code found, the residual R C against the period (signed; R = vr / I1 the replica's resistor, C = I2 tx / vref the array at that code, tx the found code's charge time to vref, timed after the search) and, in brackets, the charge path's own, tx against the period. Beside it, "predicted": the code and the charge path's residual the search must reach from the charge bench's vcap at codes 0 and 63 (1 / vcap linear in the code) and the comparator bench's offset at that corner (crates/flow/src/tuning.rs), no search run. The Monte Carlo column: over the draws of tune_mc (one ngspice process each), the largest residual magnitude per setting (signed) and the codes' range.

Run: pre.json: `um build lab5_aft --datasheet datasheets/lab5_aft.md` at 00c9af9, 2026-12-18 15:12 UTC.

| spread | tt | tt predicted | ss | ss predicted | ff | ff predicted | Monte Carlo |
|---|---|---|---|---|---|---|---|
| -20 % | 57: -0.82 % (-0.70 %) | 58: +0.00 % | 50: -0.32 % (-0.18 %) | 50: -0.09 % | 61: -0.38 % (-0.35 %) | 61: -0.29 % | -2.73 % over 30 draws, codes 54 to 61 |
| -15 % | 48: -0.66 % (-0.54 %) | 48: -0.48 % | 41: -0.44 % (-0.30 %) | 41: -0.22 % | 51: -0.73 % (-0.70 %) | 52: +0.02 % | -2.69 % over 30 draws, codes 45 to 52 |
| -10 % | 40: -0.51 % (-0.39 %) | 40: -0.32 % | 33: -0.57 % (-0.43 %) | 33: -0.35 % | 43: -0.46 % (-0.43 %) | 43: -0.37 % | -2.65 % over 30 draws, codes 37 to 43 |
| -5 % | 33: -0.23 % (-0.11 %) | 33: -0.05 % | 26: -0.57 % (-0.42 %) | 26: -0.35 % | 35: -0.82 % (-0.78 %) | 36: +0.02 % | -2.50 % over 30 draws, codes 30 to 36 |
| +0 % | 26: -0.51 % (-0.39 %) | 26: -0.33 % | 20: -0.32 % (-0.18 %) | 20: -0.10 % | 29: -0.24 % (-0.21 %) | 29: -0.14 % | -2.90 % over 30 draws, codes 23 to 29 |
| +5 % | 20: -0.51 % (-0.39 %) | 20: -0.33 % | 14: -0.57 % (-0.43 %) | 14: -0.35 % | 23: -0.12 % (-0.09 %) | 23: -0.03 % | -2.22 % over 30 draws, codes 18 to 23 |
| +10 % | 15: -0.12 % (+0.00 %) | 15: +0.06 % | 9: -0.41 % (-0.26 %) | 9: -0.19 % | 17: -0.47 % (-0.44 %) | 17: -0.38 % | -2.74 % over 30 draws, codes 12 to 17 |
| +15 % | 10: -0.11 % (+0.00 %) | 10: +0.06 % | 4: -0.64 % (-0.50 %) | 4: -0.44 % | 12: -0.40 % (-0.36 %) | 12: -0.30 % | -1.99 % over 30 draws, codes 8 to 12 |
| +20 % | 5: -0.52 % (-0.40 %) | 5: -0.34 % | 0: -0.31 % (-0.17 %) | 0: -0.11 % | 8: +0.22 % (+0.25 %) | 7: -0.61 % | +2.49 % over 30 draws, codes 3 to 8 |

Over the Monte Carlo's draws, what R C's residual is made of: the mirror's I2 / I1 - 1, sigma 0.65 %, -1.70 to +0.91 %; the replica amplifier's vr / vref - 1, sigma 0.77 %, -1.47 to +1.79 % (each read by name, labs/lab5/README.md); the charge path's residual alone, the search's quantization with the comparator's offset and timing, -1.12 to +0.51 % over every setting and draw.

## Milestone: lab 5: the analog half, schematic

The comparator's two rows are confirmed from hand analysis (Pelgrom on the pfet input pair, 1.04 mV against 2 mV; the decision one hundredth of the period); the systematic-offset row is added, with its reason (the requirements' offset fault, which a mismatch sigma cannot see); the loop's rows keep their figures (the requirements' 5 %, the hand analysis of the table's head) for part 2. None is revised.

| row | kind | required | limit | decision | reason |
|---|---|---|---|---|---|
| rc_residual | binding | 5.0000 % | 5.0000 % | confirmed |  |
| rc_residual_mc | binding | 5.0000 % | 5.0000 % | confirmed |  |
| cmp_offset | binding | none | 2.000 mV | added | hand analysis: 3 sigma of 2 mV against Vref = 0.6 V moves RC by 1 %, a fifth of the requirements' 5 %; a StrongARM pair of a few um^2 per device reaches it by Pelgrom. |
| cmp_delay | binding | none | 10.000 ns | added | hand analysis: one hundredth of the 1 us reference period, so that the decision, late by its input-dependent delay, moves the compared RC by under 1 %. |
| cmp_offset_sys | binding | none | 1.000 mV | added | added at lab 5's milestone: the requirements name the offset fault (one input device two fingers short) and a mismatch sigma cannot see it (every draw moves alike). A symmetric comparator has none but what its kickback leaves (the reference: 0.56, 0.76, 0.63 mV at tt, ss, ff, after a low decision; after a high one the ramp bench finds it 0.4 mV nearer zero; um build lab5_aft at d05f919); 1 mV, half the sigma limit, moves RC by 0.17 % (Vos / Vref) (lab 1's systematic-offset row, the same reasoning). The fault fails it at tt and ff (2.5 and 3.2 mV) and not at ss (0.86 mV): a known miss (tests/cases/misses.toml; cargo test -p flow --test lab5_cases at 5a9da7f). |
| idd | stretch | none | 500.000 uA | added | the requirements give no figure; the loop runs once after power-up, next to a filter of about 4 mA. |

## Plots

Drawn from the run named with each (by `um build` and `um pvt`, as `make` runs them, or again by `um plots lab5_aft`; crates/plots: plotters' bitmap backend), in lab5_aft/ beside this datasheet; each picture's data beside it as JSON, the same values to 7 significant digits. The curves over frequency are the ones the benches wrote (`wrdata`) in the run whose figures the tables give; the histograms and points are that run's figures.

![lab5_aft mc_offset_v](lab5_aft/mc_offset_v.png)

The 30 draws of comparator_mc.offset_v of the Monte Carlo (30 runs, local mismatch at tt, schematic; the table's seed), binned, with the normal curve of the sigma the check offset_sigma_pelgrom holds them to (the table's estimate offset_sigma_pelgrom, by Pelgrom's law) about the draws' mean, and dashed, the normal curve at the row's limit. Data: [lab5_aft/mc_offset_v.json](lab5_aft/mc_offset_v.json). Run: pre.json: `um build lab5_aft --datasheet datasheets/lab5_aft.md` at 00c9af9, 2026-12-18 15:12 UTC.


# lab2_biquads: Lab 2: two Tow-Thomas biquads, 4th-order 0.1 dB Chebyshev low-pass

Written by `make` (for this block alone, `um build lab2_biquads`) from specs/lab2_biquads.toml and the runs under build/lab2_biquads/, each section naming the run its figures come from (the command, the repository's commit, + uncommitted changes where the tree had any, and the UTC date, as the run's JSON records them); `um datasheet lab2_biquads` renders it again from those runs. Do not edit by hand.

Conditions: input common mode 0.9 V, load 2.000 pF per output, bias 20.000 uA. Ports: vdd vss ibias inp inn outp outn vcmref.

One bias pin for the four OTAs (the filter mirrors it); vcmref sets every OTA's output common mode; the CMFB sense ports of each OTA are tied to its own outputs inside the filter, as the lab 1 template says.

Corners: tt (tt 27 C 1.8 V), ss (ss_hh 125 C 1.62 V), ff (ff_ll -40 C 1.98 V). Monte Carlo: 30 runs, seed 42, local mismatch at the typical corner (a 30-run sigma is good to about +-13 %).

Stage: Schematic. Each cell: figure (margin to the limit; negative is a miss), schematic (pre-layout); no layout yet.

Run: pre.json: `um build lab2_biquads --datasheet datasheets/lab2_biquads.md` at 00c9af9, 2026-12-18 15:08 UTC.

| row | kind | limit | required | bench | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| dc_gain_err | binding | <= 0.20 dB | none | ac.dc_gain_err_db | 0.01 dB (+0.19 dB) | 0.01 dB (+0.19 dB) | 0.01 dB (+0.19 dB) |
| ripple | binding | <= 0.80 dB | none | ac.ripple_db | 0.24 dB (+0.56 dB) | 0.19 dB (+0.61 dB) | 0.43 dB (+0.37 dB) |
| fc_err | binding | <= 3.0000 % | none | ac.fc_err | 0.6737 % (+2.3263 %) | 0.3975 % (+2.6025 %) | 1.0195 % (+1.9804 %) |
| stopband | binding | >= 22.00 dB | none | ac.atten_db | 23.45 dB (+1.45 dB) | 23.43 dB (+1.43 dB) | 23.56 dB (+1.56 dB) |
| dc_gain_err_mc | binding | <= 0.20 dB | none | mc.dc_gain_err_db.absmax | 0.10 dB (+0.10 dB) | | |
| ripple_mc | binding | <= 0.80 dB | none | mc.ripple_db.max | 0.37 dB (+0.43 dB) | | |
| fc_err_mc | binding | <= 3.0000 % | none | mc.fc_err.absmax | 0.9451 % (+2.0549 %) | | |
| offset_out_sigma | binding | <= 5.000 mV | none | mc.offset_out_v.sigma | 3.264 mV (+1.736 mV) | | |
| ntf_ra2 | binding | <= 1.00 dB | none | noise.ntf_ra2_err_db | 2.22 dB (-1.22 dB) FAIL | 1.96 dB (-0.96 dB) FAIL | 2.45 dB (-1.45 dB) FAIL |
| ntf_op | binding | <= 1.00 dB | none | noise.ntf_op_err_db | 3.08 dB (-2.08 dB) FAIL | 2.58 dB (-1.58 dB) FAIL | 3.36 dB (-2.36 dB) FAIL |
| noise_share | binding | >= 50.0000 % | none | noise.share_last | 86.8949 % (+36.8949 %) | 93.5304 % (+43.5304 %) | 75.1718 % (+25.1718 %) |
| idd | stretch | <= 4.800 mA | none | op.idd_a | 3.195 mA (+1.605 mA) | 3.222 mA (+1.578 mA) | 3.188 mA (+1.612 mA) |

Beside the rows, not graded (pre-layout):

| figure | what | bench | tt | ss | ff |
|---|---|---|---|---|---|
| f3db_hz | the -3 dB frequency (prototype: 1.2131 x 3.6 MHz = 4.3672 MHz at the nominal RC product) | ac.f3db_hz | 4.397 MHz | 3.206 MHz | 6.096 MHz |
| rc_scale | the corner's RC product over tt, 27 C (kit formulas, the reference's units): the spread lab 5 tunes out | ac.rc_scale | 100.0000 % | 136.7430 % | 72.3734 % |
| fc_raw_err | the cut-off against the nominal RC product: the RC spread and the circuit together (fc_err is the circuit's part) | ac.fc_raw_err | 0.6737 % | -26.5795 % | 39.5811 % |
| atten_raw_db | attenuation at 2 x 3.6 MHz itself (the row: at 2 x 3.6 MHz over rc_scale) | ac.atten_raw_db | 23.45 dB | 35.54 dB | 9.79 dB |
| ntf_ra2_gbw_err_db | Ra2's noise against eq. 2 taken with one-pole OTAs of lab 1's gain-bandwidth product at the corner (the synthesis's model, not the paper's): what is left once the OTA is in | noise.ntf_ra2_gbw_err_db | 0.39 dB | 0.32 dB | 0.41 dB |
| ntf_op_gbw_err_db | the last op-amp's noise against eq. 3 taken the same way | noise.ntf_op_gbw_err_db | 1.32 dB | 1.27 dB | 1.57 dB |

dc_gain_err: hand analysis: the gain is a ratio of like resistors (res_high_po against res_high_po: no corner moves it) and the OTA's 60 dB gain costs about 0.02 dB per biquad (noise gain 2 over A); 0.2 dB is twice the prototype's ripple, so a gain error never reads as ripple. Milestone: confirmed; by hand (each biquad's first-OTA DC noise gain, 3.7 and 2.6, over lab 1's hand gain of 70 to 72 dB) the error is 0.01 to 0.02 dB at the three corners, a tenth of the limit.

ripple: hand analysis: the prototype's 0.1 dB (the requirements' figure, in params.ripple_proto_db) plus the error the baseband LPF paper's eq. 7 allows an OTA that just meets lab 1's 80 MHz GBW limit at 3.6 MHz (delta = 8.3 %, 0.69 dB); the one-pole model with Q pre-distorted at tt gives 0.1 to 0.6 dB over lab 1's post-layout GBW spread. Milestone: confirmed; the synthesis's one-pole model (crates/filter, pre-distorted at lab 1's tt product of 105.7 MHz, whole units, at each corner's own RC product) gives 0.24, 0.40 and 0.21 dB at tt, ss and ff (the ripple grows either side of the GBW it was pre-distorted for: the droop one way, the peak the other), and 0.34 dB for an OTA at lab 1's 80 MHz limit at the nominal RC product: under half the limit. The same OTA at the ll corner's RC product (f0 1.38 times higher, before lab 5 tunes it) would give 1.03 dB by hand: the limit holds for lab 1's OTA as built, not for one at its limit untuned.

fc_err: hand analysis: the RC spread is lab 5's to tune, so the error is taken against the corner's RC product; what is left is the OTA's part (under 1 % over the GBW spread once f0 is pre-distorted) and mismatch (0.3 % sigma); 3 % is that sum three times over and under lab 5's 5 % window, so tuning stays the larger term. Milestone: confirmed; the one-pole model gives -0.83 to -0.88 % over lab 1's GBW spread (whole-unit rounding included), under a third of the limit.

stopband: hand analysis: the prototype gives 23.3 dB at 2 fc; a cut-off 3 % high (the fc_err limit) leaves 22.2 dB; the OTA's Q rise only adds attenuation there. Milestone: confirmed; the one-pole model gives 23.3 to 24.0 dB at the corners' own RC product (required 22 dB: a cut-off 3 % high).

dc_gain_err_mc: as dc_gain_err: resistor ratio mismatch of about 0.3 % per biquad (Pelgrom, 2.06 % um over sqrt(W L), a few units per resistor) is 0.04 dB sigma over two biquads, 0.1 dB at the largest of 30 draws. Milestone: confirmed; a 24-unit resistor of 1.41 x 3.5 um units scatters by 0.27 % (kit Pelgrom: 1.3 % a unit, body and heads), a Rb/Rin ratio by 0.38 %, 0.03 dB per biquad: 0.1 dB at the largest of 30 draws, with the OTAs' offsets riding on no DC current.

ripple_mc: as ripple: mismatch moves the high-Q section's Q by about 0.3 % (1 sigma), 0.03 dB of peaking. Milestone: confirmed, as ripple: 0.24 dB at tt by hand and 0.03 dB of mismatch.

fc_err_mc: as fc_err. Milestone: confirmed, as fc_err.

offset_out_sigma: hand analysis: four OTAs of lab 1's 1 mV sigma limit, each amplified by its noise gain at DC (1 + Rb/Ra = 2, the integrators' offsets through the loop about 1) and by the second biquad's 0 dB: about 2.5 mV root-sum-square at the limit; 5 mV is twice that, a 30-run sigma being good to about 13 %. Milestone: confirmed, with the noise gains corrected: with RQ in the first OTA's node its DC noise gain is 1 + Rb/Rin + Rb/RQ (3.71 and 2.59) and the second's Rb/RQ (1.71 and 0.59; crates/filter::dc_noise_gains), root-sum-square 4.88: lab 1's Pelgrom sigma by hand, 0.685 mV, gives 3.34 mV, and lab 1's 1 mV limit 4.88 mV; both under 5 mV.

ntf_ra2: hand analysis: the baseband LPF paper's eq. 2 assumes an ideal op-amp; over the band the OTA's loop gain stays above 5, so the equation holds to about 1 dB; a wrong branch or a missing sqrt(2) (3 dB) fails. Milestone: confirmed as the hand analysis stands (lab 1's tt product of 105.7 MHz over 7.2 MHz is 14.7, over the last OTA's noise gain of at most 2.6 still above 5); part 2 measures it.

ntf_op: as ntf_ra2. Milestone: confirmed as ntf_ra2.

noise_share: the requirements: the last op-amp and Ra2 dominate; dominate is read as more than half the output noise power out of band, where the first biquad's noise is 49 dB down the second's stopband. Milestone: confirmed as the requirements read it; part 2 measures it.

idd: the requirements give no figure; four times lab 1's 1.2 mA limit. Milestone: confirmed; four OTAs of lab 1's 0.80 mA and the 40 uA bias mirror: 3.2 mA.

### ntf_ra2 out of reach (it stays in `make unmet`)

eq. 2 holds an ideal op-amp; lab 1's OTA has a gain-bandwidth product only about 25 times biquad 2's f0 (105.7 MHz against 4.15 MHz at tt) and about 0.4 pF on each input (its 80/1 um pair). Each integrator then loses about f0/GBW = 4 % of its gain at f0 and lags by as much in phase: near the Q = 2.2 peak the realized noise transfer sits 2 dB or more off the equation taken with the elements in the circuit, whether those elements are pre-distorted (the reference) or the prototype's. A phase-lead resistor in series with each lossless-integrator capacitor cancels the lag but not the gain loss, which moves f0 by 3 % (the fc_err row's limit): with it the difference is 0.93 to 1.05 dB, 1.13 dB once the capacitors are trimmed back onto fc. A half-circuit model (one-pole OTAs, 0.4 pF on each input) reproduces the four runs to 0.2 dB and needs a GBW of about 200 MHz before any compensation brings Ra2 under 1 dB: out of reach with lab 1's OTA at the 3.6 MHz setting.

| attempt | date | what | figure |
|---|---|---|---|
| 1 | 2026-12-18 | tests/cases/lab2/reference.spice, the reference as built: biquad 2 pre-distorted for lab 1's tt GBW (designed f0 4.42 MHz, Q 1.84; Rin 19, Ra 16, Rb 19, RQ 32 units, C 36 units); every other row met (umcheck --spec specs/lab2_biquads.toml on the patched copy; the worst of tt, ss, ff; the run's command and commit in tests/cases/lab2_ntf_attempts/README.md) | 2.45 dB |
| 2 | 2026-12-18 | tests/cases/lab2_ntf_attempts/attempt2.patch: biquad 2 at the prototype's values, no pre-distortion (RQ 38, C 38 units): ripple 2.25 dB fails (umcheck --spec specs/lab2_biquads.toml on the patched copy; the worst of tt, ss, ff; the run's command and commit in tests/cases/lab2_ntf_attempts/README.md) | 2.90 dB |
| 3 | 2026-12-18 | attempt3.patch: the prototype's values and a 2-unit (2.17 kohm) res_high_po in series with each lossless-integrator capacitor, the integrators' phase lag cancelled: fc_err 3.40 % fails (the OTA's gain loss at f0) (umcheck --spec specs/lab2_biquads.toml on the patched copy; the worst of tt, ss, ff; the run's command and commit in tests/cases/lab2_ntf_attempts/README.md) | 1.05 dB |
| 4 | 2026-12-18 | attempt4.patch: as the third, the capacitors trimmed to 37 units to put the cut-off back: every other row met (umcheck --spec specs/lab2_biquads.toml on the patched copy; the worst of tt, ss, ff; the run's command and commit in tests/cases/lab2_ntf_attempts/README.md) | 1.13 dB |

### ntf_op out of reach (it stays in `make unmet`)

as ntf_ra2, and more: the last OTA's input capacitance (about 0.4 pF) against the 1.9 pF integrating capacitor lifts its noise gain to 1 + Cin/C above the peak (+1.3 dB at 6.3 MHz in the reference, where eq. 3 tends to 1), a term eq. 3 does not hold. The half-circuit model keeps the difference above 1.1 dB even at a GBW of 400 MHz with the best phase-lead resistor; only an OTA with several times less input capacitance per unit of integrating capacitance and several times lab 1's GBW would meet 1 dB.

| attempt | date | what | figure |
|---|---|---|---|
| 1 | 2026-12-18 | tests/cases/lab2/reference.spice, the reference as built: biquad 2 pre-distorted for lab 1's tt GBW (designed f0 4.42 MHz, Q 1.84; Rin 19, Ra 16, Rb 19, RQ 32 units, C 36 units); every other row met (umcheck --spec specs/lab2_biquads.toml on the patched copy; the worst of tt, ss, ff; the run's command and commit in tests/cases/lab2_ntf_attempts/README.md) | 3.36 dB |
| 2 | 2026-12-18 | tests/cases/lab2_ntf_attempts/attempt2.patch: biquad 2 at the prototype's values, no pre-distortion (RQ 38, C 38 units): ripple 2.25 dB fails (umcheck --spec specs/lab2_biquads.toml on the patched copy; the worst of tt, ss, ff; the run's command and commit in tests/cases/lab2_ntf_attempts/README.md) | 3.82 dB |
| 3 | 2026-12-18 | attempt3.patch: the prototype's values and a 2-unit (2.17 kohm) res_high_po in series with each lossless-integrator capacitor, the integrators' phase lag cancelled: fc_err 3.40 % fails (the OTA's gain loss at f0) (umcheck --spec specs/lab2_biquads.toml on the patched copy; the worst of tt, ss, ff; the run's command and commit in tests/cases/lab2_ntf_attempts/README.md) | 2.19 dB |
| 4 | 2026-12-18 | attempt4.patch: as the third, the capacitors trimmed to 37 units to put the cut-off back: every other row met (umcheck --spec specs/lab2_biquads.toml on the patched copy; the worst of tt, ss, ff; the run's command and commit in tests/cases/lab2_ntf_attempts/README.md) | 2.35 dB |

## Cross-checks

Each figure against the same quantity from an independent bench or an op-point estimate: a / b.

Run: pre.json: `um build lab2_biquads --datasheet datasheets/lab2_biquads.md` at 00c9af9, 2026-12-18 15:08 UTC.

| check | a | b | agree when | tt | ss | ff |
|---|---|---|---|---|---|---|
| dc_gain_tran: DC gain: the AC sweep at 100 Hz against the mean output of the transient over the DC step | ac.dc_gain_err_db | tran.dc_gain_tran_db | within 0.05 dB | -0.01 dB / -0.01 dB | -0.01 dB / -0.01 dB | -0.01 dB / -0.01 dB |
| ripple_tran: passband ripple: the AC sweep's max - min against the transient's DC gain and six passband tones (1.4 to 3.6 MHz over the RC scale) | ac.ripple_db | tran.ripple_tran_db | within 0.10 dB | 0.24 dB / 0.25 dB | 0.19 dB / 0.22 dB | 0.43 dB / 0.44 dB |
| f3db_tran: -3 dB frequency: the AC sweep's crossing against the transient's, read between the tones 4.0 to 4.8 MHz (over the RC scale) | ac.f3db_hz | tran.f3db_tran_hz | ratio within 1.01, same sign | 4.397 MHz / 4.393 MHz | 3.206 MHz / 3.205 MHz | 6.096 MHz / 6.086 MHz |
| atten_tran: attenuation at 2 fc (both at the corner's RC product): the AC sweep against the transient's tone there | ac.atten_db | tran.atten_tran_db | within 0.30 dB | 23.45 dB / 23.47 dB | 23.43 dB / 23.31 dB | 23.56 dB / 23.53 dB |
| idd_devices: supply current: the op bench's vdd source against the bias current plus the drain current of every device with its channel on vdd | op.idd_a | estimate.idd_devices | ratio within 1.005, same sign | 3.195 mA / 3.195 mA | 3.222 mA / 3.222 mA | 3.188 mA / 3.187 mA |
| noise_total_sum: output noise power at share_f: ngspice's total (onoise_spectrum) against the sum of the contributions the ranking is made of | noise.out_psd_share | noise.out_psd_sum_share | ratio within 1.01, same sign | 219.926 aV^2/Hz / 219.926 aV^2/Hz | 233.759 aV^2/Hz / 233.759 aV^2/Hz | 279.288 aV^2/Hz / 279.288 aV^2/Hz |
| offset_out_sigma_lab1: output offset sigma: Monte Carlo against each OTA's Pelgrom offset (lab 1's estimate, at its op point in the filter) through its DC noise gain: 1 + Rb/Rin + Rb/RQ for the first OTA of a biquad, Rb/RQ for the second, times the later biquad's Rb/Rin | mc.offset_out_v.sigma | estimate.offset_out_pelgrom | ratio within 1.6, same sign | 3.264 mV / 3.359 mV | | |

## Hand analysis against the benches

The sizing code's hand model (crates/cells) against the pre-layout benches; signed figures keep their signs.

Run: pre.json: `um build lab2_biquads --datasheet datasheets/lab2_biquads.md` at 00c9af9, 2026-12-18 15:08 UTC.

| row | corner | hand | simulated | simulated against hand (ratio, or difference in dB and deg) |
|---|---|---|---|---|
| dc_gain_err | tt | -0.01 dB | -0.01 dB | +0.01 dB |
| ripple | tt | 0.24 dB | 0.24 dB | +0.01 dB |
| fc_err | tt | -0.8307 % | 0.6737 % | -0.81 |
| stopband | tt | 23.54 dB | 23.45 dB | -0.09 dB |
| dc_gain_err | ss | -0.02 dB | -0.01 dB | +0.01 dB |
| ripple | ss | 0.40 dB | 0.19 dB | -0.20 dB |
| fc_err | ss | -0.8837 % | 0.3975 % | -0.45 |
| stopband | ss | 23.28 dB | 23.43 dB | +0.15 dB |
| dc_gain_err | ff | -0.01 dB | -0.01 dB | +0.01 dB |
| ripple | ff | 0.21 dB | 0.43 dB | +0.22 dB |
| fc_err | ff | -0.8824 % | 1.0195 % | -1.16 |
| stopband | ff | 23.98 dB | 23.56 dB | -0.42 dB |
| offset_out_sigma | mc | 3.342 mV | 3.264 mV | 0.98 |

Hand figures: the synthesis of crates/filter with one-pole OTAs (A = 2 pi GBW / s) of lab1_ota's gain-bandwidth product before layout at each corner (105.7, 89.1, 120.1 MHz at tt, ss, ff: datasheets/lab1_ota.md, ac_ol.gbw_product_hz), the elements in whole units at the corner's own RC product (every f0 over RC_SCALE, so the OTA acts as one of RC_SCALE times its GBW; fc_err by hand is the OTA's part and the rounding's); the DC gain error adds each biquad's first-OTA noise gain over lab 1's hand gain A0; the offset sigma is lab 1's Pelgrom sigma by hand (685 uV) through the four OTAs' DC noise gains 3.71, 1.71, 2.59, 0.59 (root-sum-square 4.88).

The prototype (4th order, 0.1 dB, eps = 0.15262): sections f0/fc = 0.7893, Q = 0.6188 and f0/fc = 1.1533, Q = 2.1829; -3 dB at 1.2131 fc, -2.9103 dB under the DC gain; fc is the ripple edge, where the response returns to its DC level (the convention of the baseband LPF paper's 0.3 to 3.6 MHz settings), the -3 dB point a level every bench can find. Biquad 1 is the low-Q section, so that the high-Q section's peak never reaches the node between them.

Biquad 1: prototype f0 2.8413 MHz, Q 0.6188; pre-distorted design f0 2.9675 MHz, Q 0.5903; in units Rin 24 (26.02 kohm), Ra 24 (26.02 kohm), Rb 24 (26.02 kohm), RQ 14 (15.18 kohm), C 39 units (2.069 pF) each integrator: f0 2.9572 MHz, Q 0.5833, gain Rb/Rin = 1 (0 dB); what the rounding leaves: f0 -0.35 %, Q -1.18 %; with the tt OTA model it realizes f0 2.8318 MHz, Q 0.6112.

Biquad 2: prototype f0 4.1518 MHz, Q 2.1829; pre-distorted design f0 4.4245 MHz, Q 1.8384; in units Rin 19 (20.60 kohm), Ra 16 (17.34 kohm), Rb 19 (20.60 kohm), RQ 32 (34.69 kohm), C 36 units (1.910 pF) each integrator: f0 4.4098 MHz, Q 1.8353, gain Rb/Rin = 1 (0 dB); what the rounding leaves: f0 -0.33 %, Q -0.17 %; with the tt OTA model it realizes f0 4.1448 MHz, Q 2.1658.

Pre-distortion (the table's hand analysis asks for it at 3.6 MHz): with a one-pole OTA each integrator lags by f/GBW, which raises the high-Q section's Q (to 2.639 from 2.183, +21 %, and pulls its f0 to 3.912 MHz) and adds ripple. The synthesis moves each section's design f0 up and Q down until the pole the biquad realizes with lab1_ota's tt product is the prototype's (fixed point on the two ratios, crates/filter::predistort); then rounds to whole units (4.1448 MHz, 2.1658 realized against 4.1518, 2.1829). The spread of the OTA over the corners is left: ss's lower GBW raises Q again (the ripple row's ss figure), ff's lowers it.

Units: res_high_po 1.41 x 3.5 um (1084.0 ohm at tt, 27 C), cap_mim_m3_1 5 x 5 um (53.05 fF), each capacitor one instance of m = mult = its units (at most 64 per instance). Corners: tt is the kit's tt section; ss is ss fets with the kit's hh resistors and MIM capacitors, ff is ff fets with ll ones (sections composed from the kit's, kit::corner::composite_section; the resistors' width follows the fets' poly CD, as the kit ties it). Their RC product over tt, 27 C by the kit's formulas (the benches' RC_SCALE): ss 1.3674, ff 0.7237; the same passives with the fets' own nominal ones would be 1.0410 and 0.9848. fc_err and stopband are taken at each corner's RC product, fc_raw_err and atten_raw_db (beside the rows) at the nominal one.

The twelve settings (crates/filter::settings_table; only the capacitors change, as lab 3's array will switch them):

Resistors, every setting (units of 1.41 x 3.5 um res_high_po, 1084.0 ohm each at tt, 27 C): biquad 1 Rin 24 Ra 24 Rb 24 RQ 15; biquad 2 Rin 19 Ra 16 Rb 19 RQ 38. Capacitors in units of 5 x 5 um cap_mim_m3_1 (53.05 fF each). Ideal op-amps.

| fc (MHz) | C1 units | f0 err 1 | Q err 1 | C2 units | f0 err 2 | Q err 2 | largest dB off the prototype, DC to 2 fc |
|---|---|---|---|---|---|---|---|
| 0.3 | 487 | +0.02 % | +1.00 % | 459 | -0.03 % | -0.16 % | 0.088 dB |
| 0.6 | 244 | -0.19 % | +1.00 % | 229 | +0.19 % | -0.16 % | 0.071 dB |
| 0.9 | 162 | +0.22 % | +1.00 % | 153 | -0.03 % | -0.16 % | 0.106 dB |
| 1.2 | 122 | -0.19 % | +1.00 % | 115 | -0.25 % | -0.16 % | 0.090 dB |
| 1.5 | 97 | +0.43 % | +1.00 % | 92 | -0.25 % | -0.16 % | 0.150 dB |
| 1.8 | 81 | +0.22 % | +1.00 % | 76 | +0.63 % | -0.16 % | 0.254 dB |
| 2.1 | 70 | -0.59 % | +1.00 % | 66 | -0.68 % | -0.16 % | 0.239 dB |
| 2.4 | 61 | -0.19 % | +1.00 % | 57 | +0.63 % | -0.16 % | 0.193 dB |
| 2.7 | 54 | +0.22 % | +1.00 % | 51 | -0.03 % | -0.16 % | 0.106 dB |
| 3.0 | 49 | -0.59 % | +1.00 % | 46 | -0.25 % | -0.16 % | 0.127 dB |
| 3.3 | 44 | +0.64 % | +1.00 % | 42 | -0.68 % | -0.16 % | 0.218 dB |
| 3.6 | 41 | -1.00 % | +1.00 % | 38 | +0.63 % | -0.16 % | 0.104 dB |

## Output noise: the paper's noise transfer functions against .noise

The noise bench (benches/lab2_biquads/noise.sp) runs ngspice's .noise of v(outp,outn) with every device's contribution; the runner groups them by instance (specs: [noise], crates/sim/src/noise.rs). Eq. 2 (Ra2) and eq. 3 (the last op-amp) of "A baseband LPF for GSM, TD-SCDMA and WCDMA multi-mode transmitters" (section 2), evaluated in crates/filter::noise with the last biquad's element values at the corner (kit formulas at its fets, passives and temperature: the p side's chains, both sides' Ra in eq. 2) and, in eq. 3, the input noise of the subcircuit XOTA22 calls from lab 1's noise bench at the same corner (white plus the fitted flicker part, S = th^2 + fl^2 (1 MHz/f)^ef). Each cell: output noise in nV/rtHz, .noise / eq. / difference in dB; the one-pole column takes both integrators' OTAs as one pole at lab 1's gain-bandwidth product (ac_ol.gbw_product_hz of the same subcircuit and corner): the synthesis's model, not the paper's, shown to say what the difference is made of. The rows ntf_ra2_err_db and ntf_op_err_db grade the largest |dB| of the paper's equations over 10000 to 7200000 Hz.


tt (27 C): Rin2 20595, Ra2 17343, Rb2 20595, RQ2 34687 ohm, CQ2 1.910 pF, CI2 1.910 pF; the last OTA's input noise 7.95 nV/rtHz white, 7.79 nV/rtHz flicker at 1 MHz, exponent 0.846, GBW 105.7 MHz.

| f (Hz) | Ra2: .noise / eq. 2 / dB | eq. 2 one-pole, dB | last op-amp: .noise / eq. 3 / dB | eq. 3 one-pole, dB |
|---|---|---|---|---|
| 1.000e4 | 14.25 / 14.24 / +0.01 | +0.01 | 32.81 / 32.78 / +0.01 | +0.01 |
| 1.995e4 | 14.25 / 14.24 / +0.01 | +0.01 | 24.70 / 24.68 / +0.01 | +0.01 |
| 3.981e4 | 14.26 / 14.24 / +0.01 | +0.01 | 18.71 / 18.69 / +0.01 | +0.01 |
| 7.943e4 | 14.27 / 14.25 / +0.01 | +0.01 | 14.34 / 14.32 / +0.01 | +0.01 |
| 1.585e5 | 14.31 / 14.28 / +0.01 | +0.01 | 11.20 / 11.17 / +0.02 | +0.02 |
| 3.162e5 | 14.47 / 14.42 / +0.03 | +0.01 | 9.07 / 9.02 / +0.05 | +0.03 |
| 6.310e5 | 15.12 / 14.98 / +0.08 | +0.01 | 7.91 / 7.79 / +0.13 | +0.06 |
| 1.259e6 | 17.82 / 17.25 / +0.28 | +0.01 | 8.32 / 7.91 / +0.44 | +0.16 |
| 2.512e6 | 31.19 / 27.71 / +1.03 | +0.05 | 14.79 / 12.44 / +1.51 | +0.53 |
| 3.981e6 | 67.71 / 52.43 / +2.22 | +0.39 | 36.65 / 25.71 / +3.08 | +1.25 |
| 5.012e6 | 49.47 / 48.11 / +0.24 | +0.21 | 29.90 / 25.71 / +1.31 | +1.28 |
| 6.310e6 | 28.75 / 30.64 / -0.56 | +0.05 | 19.95 / 18.38 / +0.71 | +1.32 |

ss (125 C): Rin2 24351, Ra2 20506, Rb2 24351, RQ2 41013 ohm, CQ2 2.209 pF, CI2 2.209 pF; the last OTA's input noise 10.24 nV/rtHz white, 8.17 nV/rtHz flicker at 1 MHz, exponent 0.846, GBW 79.5 MHz.

| f (Hz) | Ra2: .noise / eq. 2 / dB | eq. 2 one-pole, dB | last op-amp: .noise / eq. 3 / dB | eq. 3 one-pole, dB |
|---|---|---|---|---|
| 1.000e4 | 17.86 / 17.83 / +0.01 | +0.01 | 34.65 / 34.58 / +0.02 | +0.02 |
| 1.995e4 | 17.86 / 17.83 / +0.01 | +0.01 | 26.18 / 26.14 / +0.02 | +0.02 |
| 3.981e4 | 17.86 / 17.84 / +0.01 | +0.01 | 19.97 / 19.93 / +0.02 | +0.02 |
| 7.943e4 | 17.89 / 17.86 / +0.01 | +0.01 | 15.48 / 15.44 / +0.02 | +0.02 |
| 1.585e5 | 17.98 / 17.94 / +0.02 | +0.01 | 12.34 / 12.28 / +0.04 | +0.03 |
| 3.162e5 | 18.36 / 18.27 / +0.05 | +0.01 | 10.34 / 10.25 / +0.08 | +0.04 |
| 6.310e5 | 19.90 / 19.58 / +0.14 | +0.01 | 9.69 / 9.44 / +0.22 | +0.09 |
| 1.259e6 | 26.53 / 25.10 / +0.48 | +0.02 | 12.18 / 11.22 / +0.71 | +0.25 |
| 2.512e6 | 67.38 / 53.76 / +1.96 | +0.20 | 34.46 / 25.60 / +2.58 | +0.82 |
| 5.012e6 | 30.48 / 32.68 / -0.60 | +0.01 | 22.26 / 20.92 / +0.54 | +1.15 |
| 6.310e6 | 20.50 / 21.99 / -0.61 | -0.01 | 17.72 / 16.40 / +0.67 | +1.27 |

ff (-40 C): Rin2 17383, Ra2 14639, Rb2 17383, RQ2 29277 ohm, CQ2 1.637 pF, CI2 1.637 pF; the last OTA's input noise 6.37 nV/rtHz white, 7.64 nV/rtHz flicker at 1 MHz, exponent 0.845, GBW 135.7 MHz.

| f (Hz) | Ra2: .noise / eq. 2 / dB | eq. 2 one-pole, dB | last op-amp: .noise / eq. 3 / dB | eq. 3 one-pole, dB |
|---|---|---|---|---|
| 1.000e4 | 11.54 / 11.53 / +0.01 | +0.01 | 32.03 / 32.00 / +0.01 | +0.01 |
| 1.995e4 | 11.54 / 11.53 / +0.01 | +0.01 | 24.05 / 24.03 / +0.01 | +0.01 |
| 3.981e4 | 11.54 / 11.53 / +0.01 | +0.01 | 18.14 / 18.13 / +0.01 | +0.01 |
| 7.943e4 | 11.54 / 11.53 / +0.01 | +0.01 | 13.79 / 13.77 / +0.01 | +0.01 |
| 1.585e5 | 11.56 / 11.55 / +0.01 | +0.01 | 10.62 / 10.60 / +0.01 | +0.01 |
| 3.162e5 | 11.63 / 11.61 / +0.02 | +0.01 | 8.39 / 8.36 / +0.03 | +0.02 |
| 6.310e5 | 11.91 / 11.84 / +0.05 | +0.01 | 6.96 / 6.90 / +0.08 | +0.03 |
| 1.259e6 | 13.04 / 12.79 / +0.17 | +0.00 | 6.50 / 6.31 / +0.26 | +0.10 |
| 2.512e6 | 17.98 / 16.81 / +0.58 | +0.01 | 8.44 / 7.60 / +0.91 | +0.34 |
| 5.012e6 | 50.06 / 37.77 / +2.45 | +0.37 | 26.72 / 18.16 / +3.36 | +1.28 |
| 6.310e6 | 50.03 / 43.52 / +1.21 | +0.41 | 29.53 / 22.48 / +2.37 | +1.57 |

### Contributors at 14.4 MHz, ranked

Each group's share of ngspice's total output noise power (the row share_last grades the share of ra2 and op22); the check noise_total_sum holds the sum of every contribution to the total.

| rank | tt: group, share, nV/rtHz | ss: group, share, nV/rtHz | ff: group, share, nV/rtHz |
|---|---|---|---|
| 1 | op22, 55.90 %, 11.088 | op22, 71.14 %, 12.896 | op22, 39.19 %, 10.462 |
| 2 | ra2, 30.99 %, 8.256 | ra2, 22.39 %, 7.235 | ra2, 35.98 %, 10.024 |
| 3 | op21, 6.43 %, 3.760 | op21, 3.95 %, 3.040 | op21, 9.66 %, 5.194 |
| 4 | rin2, 2.40 %, 2.300 | rin2, 0.93 %, 1.473 | rin2, 5.22 %, 3.819 |
| 5 | rb2, 2.34 %, 2.267 | rb2, 0.89 %, 1.445 | rb2, 5.13 %, 3.785 |
| 6 | rq2, 1.40 %, 1.756 | rq2, 0.53 %, 1.116 | rq2, 3.07 %, 2.928 |
| 7 | op12, 0.37 %, 0.907 | op12, 0.13 %, 0.555 | op12, 0.97 %, 1.645 |
| 8 | ra1, 0.13 %, 0.528 | ra1, 0.02 %, 0.241 | ra1, 0.56 %, 1.253 |
| 9 | op11, 0.02 %, 0.192 | op11, 0.00 %, 0.082 | op11, 0.09 %, 0.507 |
| 10 | rq1, 0.01 %, 0.125 | rq1, 0.00 %, 0.042 | rq1, 0.06 %, 0.396 |
| 11 | rin1, 0.00 %, 0.097 | rin1, 0.00 %, 0.033 | rin1, 0.03 %, 0.305 |
| 12 | rb1, 0.00 %, 0.094 | rb1, 0.00 %, 0.032 | rb1, 0.03 %, 0.299 |
| 13 | bias, 0.00 %, 0.000 | bias, 0.00 %, 0.000 | bias, 0.00 %, 0.000 |

At tt, the share's two terms against the one-pole forms: ra2 +0.00 dB, op22 +1.75 dB (.noise over the form, power).

At ss, the share's two terms against the one-pole forms: ra2 +0.02 dB, op22 +1.61 dB (.noise over the form, power).

At ff, the share's two terms against the one-pole forms: ra2 +0.00 dB, op22 +1.89 dB (.noise over the form, power).

Total at each corner: tt 14.830 nV/rtHz, ss 15.289 nV/rtHz, ff 16.712 nV/rtHz. The groups: op22 (the last op-amp (biquad 2, lossless integrator)); ra2 (Ra2, both sides); op21 (biquad 2's first op-amp (lossy integrator)); rb2 (Rb2, both sides); rq2 (RQ2, both sides); rin2 (Rin2, both sides); op12 (biquad 1's second op-amp); op11 (biquad 1's first op-amp); ra1 (Ra1, both sides); rb1 (Rb1, both sides); rq1 (RQ1, both sides); rin1 (Rin1, both sides); rc2 (phase-lead resistors in series with biquad 2's capacitors, where a design has them (XRCI2<P|N>_k, XRCQ2<P|N>_k)); bias (the bias mirror (its noise moves the OTAs' currents)).

The noise figures above: Run: pre.json: `um build lab2_biquads --datasheet datasheets/lab2_biquads.md` at 00c9af9, 2026-12-18 15:08 UTC.

## Milestone: lab 2: biquads, schematic

Each limit is confirmed from the hand analysis of the synthesis (crates/filter: one-pole OTAs of lab 1's gain-bandwidth product at each corner, elements in whole units), its figure beside the limit in the row's reason; none is revised. The output offset row's reasoning is corrected (the DC noise gains are 1 + Rb/Rin + Rb/RQ and Rb/RQ, root-sum-square 4.88, not 2): at lab 1's 1 mV limit it asks 4.88 mV, still within the 5 mV limit. The noise rows are confirmed as their hand analysis stands; part 2 measures them. The course staff's requirements name no figure for lab 2's rows (the requirements' 0.1 dB ripple is the prototype's, params.ripple_proto_db). The Monte Carlo's seed kept its value and changed its meaning after the milestone: mc_seed = 42 no longer seeds ngspice's own draws (AGAUSS per instance in netlist order, which an added device reshuffled) but keys each device's draws to its name (crates/sim/src/mismatch.rs); its count and statistic are as frozen. A grade's own seed is the course staff's (umcheck --mc-seed), never printed.

| row | kind | required | limit | decision | reason |
|---|---|---|---|---|---|
| dc_gain_err | binding | none | 0.20 dB | added | hand analysis: the gain is a ratio of like resistors (res_high_po against res_high_po: no corner moves it) and the OTA's 60 dB gain costs about 0.02 dB per biquad (noise gain 2 over A); 0.2 dB is twice the prototype's ripple, so a gain error never reads as ripple. Milestone: confirmed; by hand (each biquad's first-OTA DC noise gain, 3.7 and 2.6, over lab 1's hand gain of 70 to 72 dB) the error is 0.01 to 0.02 dB at the three corners, a tenth of the limit. |
| ripple | binding | none | 0.80 dB | added | hand analysis: the prototype's 0.1 dB (the requirements' figure, in params.ripple_proto_db) plus the error the baseband LPF paper's eq. 7 allows an OTA that just meets lab 1's 80 MHz GBW limit at 3.6 MHz (delta = 8.3 %, 0.69 dB); the one-pole model with Q pre-distorted at tt gives 0.1 to 0.6 dB over lab 1's post-layout GBW spread. Milestone: confirmed; the synthesis's one-pole model (crates/filter, pre-distorted at lab 1's tt product of 105.7 MHz, whole units, at each corner's own RC product) gives 0.24, 0.40 and 0.21 dB at tt, ss and ff (the ripple grows either side of the GBW it was pre-distorted for: the droop one way, the peak the other), and 0.34 dB for an OTA at lab 1's 80 MHz limit at the nominal RC product: under half the limit. The same OTA at the ll corner's RC product (f0 1.38 times higher, before lab 5 tunes it) would give 1.03 dB by hand: the limit holds for lab 1's OTA as built, not for one at its limit untuned. |
| fc_err | binding | none | 3.0000 % | added | hand analysis: the RC spread is lab 5's to tune, so the error is taken against the corner's RC product; what is left is the OTA's part (under 1 % over the GBW spread once f0 is pre-distorted) and mismatch (0.3 % sigma); 3 % is that sum three times over and under lab 5's 5 % window, so tuning stays the larger term. Milestone: confirmed; the one-pole model gives -0.83 to -0.88 % over lab 1's GBW spread (whole-unit rounding included), under a third of the limit. |
| stopband | binding | none | 22.00 dB | added | hand analysis: the prototype gives 23.3 dB at 2 fc; a cut-off 3 % high (the fc_err limit) leaves 22.2 dB; the OTA's Q rise only adds attenuation there. Milestone: confirmed; the one-pole model gives 23.3 to 24.0 dB at the corners' own RC product (required 22 dB: a cut-off 3 % high). |
| dc_gain_err_mc | binding | none | 0.20 dB | added | as dc_gain_err: resistor ratio mismatch of about 0.3 % per biquad (Pelgrom, 2.06 % um over sqrt(W L), a few units per resistor) is 0.04 dB sigma over two biquads, 0.1 dB at the largest of 30 draws. Milestone: confirmed; a 24-unit resistor of 1.41 x 3.5 um units scatters by 0.27 % (kit Pelgrom: 1.3 % a unit, body and heads), a Rb/Rin ratio by 0.38 %, 0.03 dB per biquad: 0.1 dB at the largest of 30 draws, with the OTAs' offsets riding on no DC current. |
| ripple_mc | binding | none | 0.80 dB | added | as ripple: mismatch moves the high-Q section's Q by about 0.3 % (1 sigma), 0.03 dB of peaking. Milestone: confirmed, as ripple: 0.24 dB at tt by hand and 0.03 dB of mismatch. |
| fc_err_mc | binding | none | 3.0000 % | added | as fc_err. Milestone: confirmed, as fc_err. |
| offset_out_sigma | binding | none | 5.000 mV | added | hand analysis: four OTAs of lab 1's 1 mV sigma limit, each amplified by its noise gain at DC (1 + Rb/Ra = 2, the integrators' offsets through the loop about 1) and by the second biquad's 0 dB: about 2.5 mV root-sum-square at the limit; 5 mV is twice that, a 30-run sigma being good to about 13 %. Milestone: confirmed, with the noise gains corrected: with RQ in the first OTA's node its DC noise gain is 1 + Rb/Rin + Rb/RQ (3.71 and 2.59) and the second's Rb/RQ (1.71 and 0.59; crates/filter::dc_noise_gains), root-sum-square 4.88: lab 1's Pelgrom sigma by hand, 0.685 mV, gives 3.34 mV, and lab 1's 1 mV limit 4.88 mV; both under 5 mV. |
| ntf_ra2 | binding | none | 1.00 dB | added | hand analysis: the baseband LPF paper's eq. 2 assumes an ideal op-amp; over the band the OTA's loop gain stays above 5, so the equation holds to about 1 dB; a wrong branch or a missing sqrt(2) (3 dB) fails. Milestone: confirmed as the hand analysis stands (lab 1's tt product of 105.7 MHz over 7.2 MHz is 14.7, over the last OTA's noise gain of at most 2.6 still above 5); part 2 measures it. |
| ntf_op | binding | none | 1.00 dB | added | as ntf_ra2. Milestone: confirmed as ntf_ra2. |
| noise_share | binding | none | 50.0000 % | added | the requirements: the last op-amp and Ra2 dominate; dominate is read as more than half the output noise power out of band, where the first biquad's noise is 49 dB down the second's stopband. Milestone: confirmed as the requirements read it; part 2 measures it. |
| idd | stretch | none | 4.800 mA | added | the requirements give no figure; four times lab 1's 1.2 mA limit. Milestone: confirmed; four OTAs of lab 1's 0.80 mA and the 40 uA bias mirror: 3.2 mA. |

## Plots

Drawn from the run named with each (by `um build` and `um pvt`, as `make` runs them, or again by `um plots lab2_biquads`; crates/plots: plotters' bitmap backend), in lab2_biquads/ beside this datasheet; each picture's data beside it as JSON, the same values to 7 significant digits. The curves over frequency are the ones the benches wrote (`wrdata`) in the run whose figures the tables give; the histograms and points are that run's figures.

![lab2_biquads response](lab2_biquads/response.png)

The filter's differential response at tt, ss, ff (schematic, the ac bench), the whole sweep over the passband to twice the highest cut-off; on each the -3 dB frequency the report gives (ac.f3db_hz) marked. Data: [lab2_biquads/response.json](lab2_biquads/response.json). Run: pre.json: `um build lab2_biquads --datasheet datasheets/lab2_biquads.md` at 00c9af9, 2026-12-18 15:08 UTC.

![lab2_biquads mc_offset_out_v](lab2_biquads/mc_offset_out_v.png)

The 30 draws of mc.offset_out_v of the Monte Carlo (30 runs, local mismatch at tt, schematic; the table's seed), binned, with the normal curve of the sigma the check offset_out_sigma_lab1 holds them to (the table's estimate offset_out_pelgrom, by Pelgrom's law) about the draws' mean, and dashed, the normal curve at the row's limit. Data: [lab2_biquads/mc_offset_out_v.json](lab2_biquads/mc_offset_out_v.json). Run: pre.json: `um build lab2_biquads --datasheet datasheets/lab2_biquads.md` at 00c9af9, 2026-12-18 15:08 UTC.


# lab1_ota: Lab 1: fully differential Miller OTA with CMFB

Written by `make` (for this block alone, `um build lab1_ota`) from specs/lab1_ota.toml and the runs under build/lab1_ota/, each section naming the run its figures come from (the command, the repository's commit, + uncommitted changes where the tree had any, and the UTC date, as the run's JSON records them); `um datasheet lab1_ota` renders it again from those runs. Do not edit by hand.

Conditions: input common mode 0.9 V, load 2.000 pF per output, bias 20.000 uA. Ports: vdd vss ibias inp inn outp outn cmsp cmsn vcmref.

cmsp and cmsn are the CMFB sense inputs. A CM loop closed wholly inside the subcircuit cannot be broken from its ports, and a probe outside it would measure only the input common-mode path; so the sense comes in through ports. The benches tie cmsp to outp and cmsn to outn after their probes; a user ties them straight to the outputs. vcmref sets the output common mode.

Corners: tt (tt 27 C 1.8 V), ss (ss 125 C 1.62 V), ff (ff -40 C 1.98 V). Monte Carlo: 30 runs, seed 42, local mismatch at the typical corner (a 30-run sigma is good to about +-13 %).

Each cell: figure (margin to the limit; negative is a miss). pre = schematic; post rc = Magic's R+C extraction (wire resistance and coupling capacitance, ground capacitance counted once, quick nodes reduced) (graded); post c = Magic's coupling-capacitance extraction (no wire resistance) (beside, not graded; the rows' benches only).

Runs: pre.json: `um build lab1_ota --datasheet datasheets/lab1_ota.md` at 00c9af9, 2026-12-18 15:05 UTC; post_c.json: `um build lab1_ota --datasheet datasheets/lab1_ota.md` at 00c9af9, 2026-12-18 15:08 UTC; post.json: `um build lab1_ota --datasheet datasheets/lab1_ota.md` at 00c9af9, 2026-12-18 15:07 UTC.

| row | kind | limit | required | bench | tt pre | tt post c | tt post rc | ss pre | ss post c | ss post rc | ff pre | ff post c | ff post rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dc_gain | binding | >= 60.00 dB | 60.00 dB | ac_ol.dc_gain_db | 74.11 dB (+14.11 dB) | 74.12 dB (+14.12 dB) | 74.08 dB (+14.08 dB) | 71.18 dB (+11.18 dB) | 71.21 dB (+11.21 dB) | 71.13 dB (+11.13 dB) | 75.58 dB (+15.58 dB) | 75.56 dB (+15.56 dB) | 75.56 dB (+15.56 dB) |
| gbw | binding | >= 80.000 MHz | 80.000 MHz | ac_ol.gbw_hz | 128.576 MHz (+48.576 MHz) | 120.324 MHz (+40.324 MHz) | 134.471 MHz (+54.471 MHz) | 96.731 MHz (+16.731 MHz) | 89.580 MHz (+9.580 MHz) | 95.967 MHz (+15.967 MHz) | 173.584 MHz (+93.584 MHz) | 163.146 MHz (+83.146 MHz) | 188.446 MHz (+108.446 MHz) |
| pm | binding | >= 60.00 deg | 60.00 deg | loopgain.pm_deg | 75.82 deg (+15.82 deg) | 72.94 deg (+12.94 deg) | 72.35 deg (+12.35 deg) | 73.64 deg (+13.64 deg) | 70.69 deg (+10.69 deg) | 72.02 deg (+12.02 deg) | 76.40 deg (+16.40 deg) | 73.31 deg (+13.31 deg) | 69.44 deg (+9.44 deg) |
| pm_cmfb | binding | >= 45.00 deg | 45.00 deg | loopgain_cm.pm_cmfb_deg | 62.05 deg (+17.05 deg) | 56.16 deg (+11.16 deg) | 57.05 deg (+12.05 deg) | 60.33 deg (+15.33 deg) | 53.83 deg (+8.83 deg) | 54.55 deg (+9.55 deg) | 64.54 deg (+19.54 deg) | 59.31 deg (+14.31 deg) | 60.39 deg (+15.39 deg) |
| offset_sys | binding | <= 500.000 uV | none | op.offset_sys_v | 222.045 aV (+500.000 uV) | 128.009 fV (+500.000 uV) | 2.124 uV (+497.876 uV) | 888.178 aV (+500.000 uV) | 3.373 nV (+499.997 uV) | 3.796 uV (+496.204 uV) | 24.314 fV (+500.000 uV) | 500.378 fV (+500.000 uV) | 1.047 uV (+498.953 uV) |
| offset_sigma | binding | <= 1.000 mV | 1.000 mV | mc.offset_v.sigma | 773.824 uV (+226.176 uV) | 932.583 uV (+67.417 uV) | 931.747 uV (+68.253 uV) | | | | | | |
| idd | binding | <= 1.200 mA | 1.200 mA | op.idd_a | 796.828 uA (+403.172 uA) | 796.828 uA (+403.172 uA) | 799.843 uA (+400.157 uA) | 806.725 uA (+393.275 uA) | 799.997 uA (+400.003 uA) | 802.474 uA (+397.526 uA) | 785.228 uA (+414.772 uA) | 794.442 uA (+405.558 uA) | 797.963 uA (+402.037 uA) |
| startup | binding | <= 50.000 mV | none | startup.startup_vocm_err_v | 1.012 mV (+48.988 mV) | 1.012 mV (+48.988 mV) | 152.450 uV (+49.848 mV) | 1.459 mV (+48.541 mV) | 2.074 mV (+47.926 mV) | 891.400 uV (+49.109 mV) | 2.174 mV (+47.826 mV) | 1.349 mV (+48.651 mV) | 194.050 uV (+49.806 mV) |
| vocm_slew | binding | <= 100.000 mV | none | slew.slew_cm_dev_v | 38.302 mV (+61.698 mV) | 43.893 mV (+56.107 mV) | 46.507 mV (+53.493 mV) | 37.996 mV (+62.004 mV) | 43.299 mV (+56.701 mV) | 43.053 mV (+56.947 mV) | 44.004 mV (+55.996 mV) | 49.334 mV (+50.666 mV) | 53.407 mV (+46.593 mV) |
| noise | stretch | <= 8.000 nV/rtHz | 8.000 nV/rtHz | noise.noise_in_v_rthz | 11.129 nV/rtHz (-3.129 nV/rtHz) miss | 11.127 nV/rtHz (-3.127 nV/rtHz) miss | 11.235 nV/rtHz (-3.235 nV/rtHz) miss | 13.095 nV/rtHz (-5.095 nV/rtHz) miss | 13.113 nV/rtHz (-5.113 nV/rtHz) miss | 13.243 nV/rtHz (-5.243 nV/rtHz) miss | 9.948 nV/rtHz (-1.948 nV/rtHz) miss | 9.934 nV/rtHz (-1.934 nV/rtHz) miss | 10.029 nV/rtHz (-2.029 nV/rtHz) miss |
| slew | stretch | >= 50.000 MV/s | none | slew.slew_vps | 70.127 MV/s (+20.127 MV/s) | 64.357 MV/s (+14.357 MV/s) | 64.657 MV/s (+14.657 MV/s) | 73.968 MV/s (+23.967 MV/s) | 68.003 MV/s (+18.003 MV/s) | 68.612 MV/s (+18.612 MV/s) | 68.123 MV/s (+18.122 MV/s) | 62.417 MV/s (+12.417 MV/s) | 62.601 MV/s (+12.601 MV/s) |
| cmrr | stretch | >= 60.00 dB | none | mc.cmrr_db.min | 83.08 dB (+23.08 dB) | 81.12 dB (+21.12 dB) | 80.40 dB (+20.40 dB) | | | | | | |
| psrr | stretch | >= 50.00 dB | none | mc.psrr_db.min | 88.96 dB (+38.96 dB) | 95.06 dB (+45.06 dB) | 93.65 dB (+43.65 dB) | | | | | | |
| vocm_err | stretch | <= 20.000 mV | none | op.vocm_err_v | 1.012 mV (+18.988 mV) | 1.011 mV (+18.989 mV) | 152.910 uV (+19.847 mV) | 1.457 mV (+18.543 mV) | 2.069 mV (+17.931 mV) | 891.222 uV (+19.109 mV) | 2.168 mV (+17.832 mV) | 1.349 mV (+18.651 mV) | 193.255 uV (+19.807 mV) |

offset_sys: the requirements name the fault (one input device two fingers short) but no figure. A symmetric design has none; 0.5 mV is half the random offset sigma limit, so the systematic part never eats more than a sixth of the 3-sigma offset budget, and the fault's several mV fail it at every corner.

startup: not in the requirements' list: a fully differential OTA in unity feedback has a second, latched state, and one that powers up there meets no other row in use. 50 mV is far inside the 0.9 V of a latched output and well outside the settled error.

vocm_slew: not in the requirements' list: every other row looks at the common mode at rest or under a small step, so a CMFB that senses one output (it holds that output at vcmref: the common mode moves by half of Vod, 0.2 V at the bench's +-0.4 V) passes them all. The limit is what the next stage can take: in lab 2 the next OTA's input common mode follows this output's, and the reference's input pair has 97 to 109 mV of tail headroom at ss, tt and ff (Vds - Vdsat of M5A at the op bench's op point: 0.230 - 0.132, 0.203 - 0.100, 0.186 - 0.077 V), so 0.1 V, the band in which the benches take a CMFB as holding (op_cm_band). The reference by hand (crates/cells/src/lab1_ota/sizing.rs, section 6, at tt): at the edge each gate moves 0.4 V from the common mode and the tail follows the higher one, lifted by 0.4 V - (Vgs(I_T) - Vgs(I_T/2)) = 0.36 V within a nanosecond; its charge C_T dV_T (C_T = 0.45 pF, one pair device's gate capacitance gm/(2 pi fT) from the kit's table) comes through the on device from one first-stage node and lands on one output as Q/Cc (Cc = 1.84 pF), half of it common mode: C_T dV_T / (2 Cc) = 43 mV. The kick is quicker than the CM loop (26 MHz by hand, 27 MHz measured at tt: tau = 6 ns), which lowers no part of its peak and removes it within a few tau, well inside the 500 ns plateau; the tail's return at the end of the slew gives a smaller kick the other way (about -20 mV). The benches give 38 to 44 mV before layout, 43 to 53 mV on the R+C extraction and at most 59 mV over the 45 PVT points (um build lab1_ota and um pvt lab1_ota at 8f59d3f, whose op points also gave the headroom above). A CMFB that senses one output, or the mean of unequal weights, adds a plateau of |w - 1/2| x 0.4 V (w the weight of outp in the sensed mean: 0.2 V for one output alone; the slew bench, whose inputs follow the outputs' common mode, reads 0.60 to 0.71 V for the reference made to sense outp only, tests/cases/lab1_cm/sense_outp.patch). Each output's own excursion is not graded apart: it is the intended +-0.2 V plus this common mode, and what it adds, the output stage's headroom, is a swing question, not the CMFB's.

slew: the requirements give no figure; 50 V/us is what an 80 MHz, 2 pF design reaches with about 100 uA per side

cmrr: the requirements give no figure; 60 dB matches the DC gain row. A symmetric circuit has infinite CMRR: it is measured over the mismatch draws.

psrr: the requirements give no figure; 50 dB is usual for a Miller OTA without supply regulation; measured over the mismatch draws, as CMRR

vocm_err: the requirements give no figure; 20 mV is 5 % of a 0.4 V single-ended swing

## Worst corner after extraction

Each row's worst figure over the corners (by its sense; a magnitude row by |value|; a Monte Carlo row has one figure), the corner, and the margin to the limit (share of |limit|; negative is a miss), after extraction (post) and on the schematic (pre). The design goal, not a limit: at least 10 % margin on every binding row at the worst corner after extraction.

| row | kind | limit | post worst | post at | post margin | pre worst | pre at | pre margin | 10 % goal |
|---|---|---|---|---|---|---|---|---|---|
| dc_gain | binding | >= 60.00 dB | 71.13 dB | ss | +11.13 dB (+18.6 %) | 71.18 dB | ss | +11.18 dB (+18.6 %) | yes |
| gbw | binding | >= 80.000 MHz | 95.967 MHz | ss | +15.967 MHz (+20.0 %) | 96.731 MHz | ss | +16.731 MHz (+20.9 %) | yes |
| pm | binding | >= 60.00 deg | 69.44 deg | ff | +9.44 deg (+15.7 %) | 73.64 deg | ss | +13.64 deg (+22.7 %) | yes |
| pm_cmfb | binding | >= 45.00 deg | 54.55 deg | ss | +9.55 deg (+21.2 %) | 60.33 deg | ss | +15.33 deg (+34.1 %) | yes |
| offset_sys | binding | <= 500.000 uV | 3.796 uV | ss | +496.204 uV (+99.2 %) | 24.314 fV | ff | +500.000 uV (+100.0 %) | yes |
| offset_sigma | binding | <= 1.000 mV | 931.747 uV | mc | +68.253 uV (+6.8 %) | 773.824 uV | mc | +226.176 uV (+22.6 %) | no |
| idd | binding | <= 1.200 mA | 802.474 uA | ss | +397.526 uA (+33.1 %) | 806.725 uA | ss | +393.275 uA (+32.8 %) | yes |
| startup | binding | <= 50.000 mV | 891.400 uV | ss | +49.109 mV (+98.2 %) | 2.174 mV | ff | +47.826 mV (+95.7 %) | yes |
| vocm_slew | binding | <= 100.000 mV | 53.407 mV | ff | +46.593 mV (+46.6 %) | 44.004 mV | ff | +55.996 mV (+56.0 %) | yes |
| noise | stretch | <= 8.000 nV/rtHz | 13.243 nV/rtHz | ss | -5.243 nV/rtHz (-65.5 %) | 13.095 nV/rtHz | ss | -5.095 nV/rtHz (-63.7 %) | - |
| slew | stretch | >= 50.000 MV/s | 62.601 MV/s | ff | +12.601 MV/s (+25.2 %) | 68.123 MV/s | ff | +18.122 MV/s (+36.2 %) | - |
| cmrr | stretch | >= 60.00 dB | 80.40 dB | mc | +20.40 dB (+34.0 %) | 83.08 dB | mc | +23.08 dB (+38.5 %) | - |
| psrr | stretch | >= 50.00 dB | 93.65 dB | mc | +43.65 dB (+87.3 %) | 88.96 dB | mc | +38.96 dB (+77.9 %) | - |
| vocm_err | stretch | <= 20.000 mV | 891.222 uV | ss | +19.109 mV (+95.5 %) | 2.168 mV | ff | +17.832 mV (+89.2 %) | - |

10 % goal after extraction met on 8 of 9 binding rows (not: offset_sigma).

Runs: post.json: `um build lab1_ota --datasheet datasheets/lab1_ota.md` at 00c9af9, 2026-12-18 15:07 UTC; pre.json: `um build lab1_ota --datasheet datasheets/lab1_ota.md` at 00c9af9, 2026-12-18 15:05 UTC.

## Cross-checks

Each figure against the same quantity from an independent bench or an op-point estimate: a / b (pre-layout; post-layout).

Runs: pre.json: `um build lab1_ota --datasheet datasheets/lab1_ota.md` at 00c9af9, 2026-12-18 15:05 UTC; post.json: `um build lab1_ota --datasheet datasheets/lab1_ota.md` at 00c9af9, 2026-12-18 15:07 UTC.

| check | a | b | agree when | tt | ss | ff |
|---|---|---|---|---|---|---|
| gbw_settle: GBW: the AC crossing against the crossing read from the error spectrum of a small closed-loop step (a transient, no AC analysis: T = 1/S - 1 from the step's error) | ac_ol.gbw_hz | settle.gbw_settle_cross_hz | ratio within 1.05, same sign | 128.576 MHz / 128.253 MHz; 134.471 MHz / 133.976 MHz | 96.731 MHz / 96.373 MHz; 95.967 MHz / 95.656 MHz | 173.584 MHz / 172.096 MHz; 188.446 MHz / 187.580 MHz |
| gbw_product_settle: gain-bandwidth product: the AC gain times f on the -20 dB/dec asymptote against the error area of the closed-loop step (the area is 1/wu for any loop (wu/s) F(s), F(0) = 1: one pole, two poles or a zero alike; a first-order fit is not used) | ac_ol.gbw_product_hz | settle.gbw_settle_hz | ratio within 1.05, same sign | 105.698 MHz / 105.283 MHz; 99.809 MHz / 99.686 MHz | 89.104 MHz / 88.913 MHz; 83.720 MHz / 83.604 MHz | 120.067 MHz / 119.218 MHz; 114.265 MHz / 113.977 MHz |
| gbw_loop: GBW: AC against the unity crossing of the differential loop gain in unity feedback (lower: each output also drives the other input's gate there) | ac_ol.gbw_hz | loopgain.loop_ugf_hz | ratio within 1.3, same sign | 128.576 MHz / 117.804 MHz; 134.471 MHz / 118.921 MHz | 96.731 MHz / 90.674 MHz; 95.967 MHz / 88.078 MHz | 173.584 MHz / 152.598 MHz; 188.446 MHz / 159.406 MHz |
| gain_sweep: DC gain: AC against the slope of a fine open-loop DC sweep (0.1 uV steps: fine enough for 80 dB) | ac_ol.dc_gain_db | dc_sweep.dc_gain_sweep_db | within 0.50 dB | 74.11 dB / 74.11 dB; 74.08 dB / 74.08 dB | 71.18 dB / 71.18 dB; 71.13 dB / 71.13 dB | 75.58 dB / 75.57 dB; 75.56 dB / 75.56 dB |
| pm_open_loop: PM: loop-gain probe against the open-loop phase at the crossing | loopgain.pm_deg | ac_ol.pm_ol_deg | within 5.00 deg | 75.82 deg / 80.31 deg; 72.35 deg / 75.30 deg | 73.64 deg / 78.18 deg; 72.02 deg / 76.24 deg | 76.40 deg / 79.54 deg; 69.44 deg / 68.84 deg |
| pm_settle: PM: open-loop phase at the AC crossing against the phase margin read from the error spectrum of the closed-loop step | ac_ol.pm_ol_deg | settle.pm_settle_cross_deg | within 3.00 deg | 80.31 deg / 80.27 deg; 75.30 deg / 75.35 deg | 78.18 deg / 78.12 deg; 76.24 deg / 76.26 deg | 79.54 deg / 79.64 deg; 68.84 deg / 68.86 deg |
| pm_cmfb_overshoot: CMFB PM: in-phase probes against the overshoot of an output common-mode step (zeta from the overshoot, PM of the equivalent two-pole loop) | loopgain_cm.pm_cmfb_deg | cm_step.pm_cmfb_step_deg | within 5.00 deg | 62.05 deg / 60.81 deg; 57.05 deg / 56.72 deg | 60.33 deg / 59.60 deg; 54.55 deg / 54.63 deg | 64.54 deg / 62.52 deg; 60.39 deg / 59.37 deg |
| cm_ugf_step: CM loop crossing: in-phase probes against the crossing read from the error spectrum of the CM step | loopgain_cm.cm_ugf_hz | cm_step.cm_ugf_step_cross_hz | ratio within 1.15, same sign | 27.293 MHz / 28.163 MHz; 24.421 MHz / 25.465 MHz | 22.762 MHz / 23.569 MHz; 20.387 MHz / 21.317 MHz | 31.172 MHz / 32.126 MHz; 27.941 MHz / 29.130 MHz |
| noise_eq8: thermal input noise at 1 MHz (total less the fitted flicker part) against the baseband LPF paper's eq. 8 (section 4) from the op point's gm1, gm3 and the kit's gamma | noise.noise_thermal_in_v_rthz | estimate.noise_eq8 | ratio within 1.3, same sign | 7.946 nV/rtHz / 7.848 nV/rtHz; 8.096 nV/rtHz / 7.848 nV/rtHz | 10.236 nV/rtHz / 10.087 nV/rtHz; 10.425 nV/rtHz / 10.087 nV/rtHz | 6.368 nV/rtHz / 6.286 nV/rtHz; 6.496 nV/rtHz / 6.286 nV/rtHz |
| idd_tran: supply current: op point against the transient average | op.idd_a | idd_tran.idd_tran_a | ratio within 1.01, same sign | 796.828 uA / 796.814 uA; 799.843 uA / 799.844 uA | 806.725 uA / 806.705 uA; 802.474 uA / 802.462 uA | 785.228 uA / 785.201 uA; 797.963 uA / 797.960 uA |
| idd_devices: supply current: the op bench's vdd source against the table's bias current plus the drain current of every device with its channel on vdd at the op point (an independent source: a bias branch dropped from vdd in both the op and the transient bench leaves those two agreeing, not this) | op.idd_a | estimate.idd_devices | ratio within 1.005, same sign | 796.828 uA / 796.827 uA; 799.843 uA / 800.418 uA | 806.725 uA / 807.682 uA; 802.474 uA / 802.592 uA | 785.228 uA / 785.984 uA; 797.963 uA / 799.480 uA |
| slew_edges: rising against falling slew of the differential output | slew.slew_rise_vps | slew.slew_fall_vps | ratio within 1.3, same sign | 70.127 MV/s / 70.129 MV/s; 64.657 MV/s / 64.810 MV/s | 73.968 MV/s / 73.968 MV/s; 68.612 MV/s / 68.727 MV/s | 68.123 MV/s / 68.123 MV/s; 62.601 MV/s / 62.794 MV/s |
| slew_rise_ic: rising slew against I/C: the tail current steered into one Miller capacitor per side (differential output: I_tail / Cc) | slew.slew_rise_vps | estimate.slew_ic | ratio within 1.4, same sign | 70.127 MV/s / 79.640 MV/s; 64.657 MV/s / 79.640 MV/s | 73.968 MV/s / 81.719 MV/s; 68.612 MV/s / 81.719 MV/s | 68.123 MV/s / 77.391 MV/s; 62.601 MV/s / 77.391 MV/s |
| slew_fall_ic: falling slew against I/C, as the rising one | slew.slew_fall_vps | estimate.slew_ic | ratio within 1.4, same sign | 70.129 MV/s / 79.640 MV/s; 64.810 MV/s / 79.640 MV/s | 73.968 MV/s / 81.719 MV/s; 68.727 MV/s / 81.719 MV/s | 68.123 MV/s / 77.391 MV/s; 62.794 MV/s / 77.391 MV/s |
| offset_sigma_pelgrom: offset sigma: Monte Carlo against Pelgrom (tt op point) | mc.offset_v.sigma | estimate.offset_sigma_pelgrom | ratio within 1.6, same sign | 773.824 uV / 687.692 uV; 931.747 uV / 687.692 uV | | |
| vocm_slew_dm_step: output common-mode excursion during the large differential step: the slew bench (series sources, the input common mode follows the output's, the common mode formed and read by vector arithmetic and `meas`) against dm_step (controlled sources holding the input common mode, the common mode formed by ideal sources and read by vecmax/vecmin), each the signed deviation of larger magnitude | slew.slew_cm_dev_v | dm_step.dm_step_cm_dev_v | ratio within 1.3, same sign | 38.302 mV / 42.852 mV; 46.507 mV / 51.581 mV | 37.996 mV / 40.861 mV; 43.053 mV / 47.014 mV | 44.004 mV / 47.568 mV; 53.407 mV / 57.711 mV |

## Hand analysis against the benches

The sizing code's hand model (crates/cells) against the pre-layout benches; signed figures keep their signs.

Run: pre.json: `um build lab1_ota --datasheet datasheets/lab1_ota.md` at 00c9af9, 2026-12-18 15:05 UTC.

| row | corner | hand | simulated | simulated against hand (ratio, or difference in dB and deg) |
|---|---|---|---|---|
| dc_gain | tt | 71.90 dB | 74.11 dB | +2.21 dB |
| gbw | tt | 109.939 MHz | 128.576 MHz | 1.17 |
| pm | tt | 71.96 deg | 75.82 deg | +3.87 deg |
| dc_gain | ss | 70.35 dB | 71.18 dB | +0.82 dB |
| gbw | ss | 91.212 MHz | 96.731 MHz | 1.06 |
| pm | ss | 68.54 deg | 73.64 deg | +5.10 deg |
| dc_gain | ff | 72.35 dB | 75.58 dB | +3.23 dB |
| gbw | ff | 126.836 MHz | 173.584 MHz | 1.37 |
| pm | ff | 74.91 deg | 76.40 deg | +1.48 deg |
| pm_cmfb | tt | 64.97 deg | 62.05 deg | -2.92 deg |
| offset_sigma | mc | 684.755 uV | 773.824 uV | 1.13 |
| idd | tt | 791.812 uA | 796.828 uA | 1.01 |
| noise | tt | 7.862 nV/rtHz | 11.129 nV/rtHz | 1.42 |
| slew | tt | 80.689 MV/s | 70.127 MV/s | 0.87 |
| vocm_slew | tt | 43.037 mV | 38.302 mV | 0.89 |

GBW by hand is gm1/(2 pi Cc), the gain-bandwidth product; the row is the |A| = 1 crossing, which the nulling-resistor zero lifts above the product (ac_ol.gbw_product_hz is the product, held against the settling error area).

Noise by hand is the baseband LPF paper's eq. 8 (section 4), thermal only (gamma of the pair 1.89 from the kit sweep); the bench's total at 1 MHz adds the flicker part, about as large.

The filter asks (baseband LPF paper, section 4, eq. 7, f_c = 3.6 MHz, |Ac| = 1, delta = 8 %) GBW >= 82.8 MHz; noise of 8 nV/rtHz would ask gm1 >= 1.45 mS for the thermal part alone, against 1.27 mS spent.

Systematic offset: none by symmetry; M1 two fingers short gives -(ID/gm1) ln(16/14) = -7.80 mV by hand (the requirements' offset fault, tests/faults/lab1_ota/pair_short_two_fingers.py).

CMFB: crossing 26.2 MHz by hand (fast path G / 2 pi Cc), slow-path doublet at 36.9 MHz, fast-path pole 510 MHz.

The second stage's gate resistance: 300 ohm in front of each finger of M6 by hand (its poly, a third of end to end, and the strap), a pole at 30.8 / 32.1 / 29.8 GHz (tt / ss / ff) with each finger's share of C1, costing 0.20 / 0.16 / 0.24 deg of phase margin at the crossing; the phase margin by hand above includes it.

Figure of merit GBW x CL / Itotal (MHz pF/mA, pre-layout): tt 323, ss 240, ff 442; worst 240.

Figure of merit GBW x CL / Itotal (MHz pF/mA, post-layout): tt 336, ss 239, ff 472; worst 239.

## Milestone: first: lab 1 schematic

Each of the requirements' six binding rows is confirmed from hand analysis (the figures beside each row); none is revised. The systematic-offset and start-up rows are added, with their reasons; the stretch rows keep the course staff's limits. The Monte Carlo's seed kept its value and changed its meaning after the milestone: mc_seed = 42 no longer seeds ngspice's own draws (AGAUSS per instance in netlist order, which an added device reshuffled) but keys each device's draws to its name (crates/sim/src/mismatch.rs); its count and statistic are as frozen. A grade's own seed is the course staff's (umcheck --mc-seed), never printed.

| row | kind | required | limit | decision | reason |
|---|---|---|---|---|---|
| dc_gain | binding | 60.00 dB | 60.00 dB | confirmed | confirmed: the hand gain A1 A2 (gm/gds from the kit sweep) is 70 to 72 dB at the three corners; 60 dB keeps the integrator error from finite gain under 0.1 %. |
| gbw | binding | 80.000 MHz | 80.000 MHz | confirmed | confirmed: the baseband LPF paper's eq. 7 (section 4) with f_c = 3.6 MHz, \|Ac\| = 1 and delta = 8 % asks 82.8 MHz (80 MHz is that bound at delta = 8.3 %); the hand design gives gm1/(2 pi Cc) = 101 MHz at ss. |
| pm | binding | 60.00 deg | 60.00 deg | confirmed | confirmed: the hand poles and the nulling-resistor zero give 66 to 71 deg at the three corners. |
| pm_cmfb | binding | 45.00 deg | 45.00 deg | confirmed | confirmed: the hand CM loop (fast path crossing near 29 MHz, slow-path doublet, output pole) gives 63 deg. |
| offset_sys | binding | none | 500.000 uV | added | the requirements name the fault (one input device two fingers short) but no figure. A symmetric design has none; 0.5 mV is half the random offset sigma limit, so the systematic part never eats more than a sixth of the 3-sigma offset budget, and the fault's several mV fail it at every corner. |
| offset_sigma | binding | 1.000 mV | 1.000 mV | confirmed | confirmed: Pelgrom on the pair, its loads and the start-up sinks gives 0.68 mV with the kit A_VT. |
| idd | binding | 1.200 mA | 1.200 mA | confirmed | confirmed: the hand currents sum to 0.79 mA, a figure of merit near 250 MHz pF/mA at the worst corner. |
| startup | binding | none | 50.000 mV | added | not in the requirements' list: a fully differential OTA in unity feedback has a second, latched state, and one that powers up there meets no other row in use. 50 mV is far inside the 0.9 V of a latched output and well outside the settled error. |
| vocm_slew | binding | none | 100.000 mV | added | not in the requirements' list: every other row looks at the common mode at rest or under a small step, so a CMFB that senses one output (it holds that output at vcmref: the common mode moves by half of Vod, 0.2 V at the bench's +-0.4 V) passes them all. The limit is what the next stage can take: in lab 2 the next OTA's input common mode follows this output's, and the reference's input pair has 97 to 109 mV of tail headroom at ss, tt and ff (Vds - Vdsat of M5A at the op bench's op point: 0.230 - 0.132, 0.203 - 0.100, 0.186 - 0.077 V), so 0.1 V, the band in which the benches take a CMFB as holding (op_cm_band). The reference by hand (crates/cells/src/lab1_ota/sizing.rs, section 6, at tt): at the edge each gate moves 0.4 V from the common mode and the tail follows the higher one, lifted by 0.4 V - (Vgs(I_T) - Vgs(I_T/2)) = 0.36 V within a nanosecond; its charge C_T dV_T (C_T = 0.45 pF, one pair device's gate capacitance gm/(2 pi fT) from the kit's table) comes through the on device from one first-stage node and lands on one output as Q/Cc (Cc = 1.84 pF), half of it common mode: C_T dV_T / (2 Cc) = 43 mV. The kick is quicker than the CM loop (26 MHz by hand, 27 MHz measured at tt: tau = 6 ns), which lowers no part of its peak and removes it within a few tau, well inside the 500 ns plateau; the tail's return at the end of the slew gives a smaller kick the other way (about -20 mV). The benches give 38 to 44 mV before layout, 43 to 53 mV on the R+C extraction and at most 59 mV over the 45 PVT points (um build lab1_ota and um pvt lab1_ota at 8f59d3f, whose op points also gave the headroom above). A CMFB that senses one output, or the mean of unequal weights, adds a plateau of \|w - 1/2\| x 0.4 V (w the weight of outp in the sensed mean: 0.2 V for one output alone; the slew bench, whose inputs follow the outputs' common mode, reads 0.60 to 0.71 V for the reference made to sense outp only, tests/cases/lab1_cm/sense_outp.patch). Each output's own excursion is not graded apart: it is the intended +-0.2 V plus this common mode, and what it adds, the output stage's headroom, is a swing question, not the CMFB's. |
| noise | stretch | 8.000 nV/rtHz | 8.000 nV/rtHz | confirmed |  |
| slew | stretch | none | 50.000 MV/s | added | the requirements give no figure; 50 V/us is what an 80 MHz, 2 pF design reaches with about 100 uA per side |
| cmrr | stretch | none | 60.00 dB | added | the requirements give no figure; 60 dB matches the DC gain row. A symmetric circuit has infinite CMRR: it is measured over the mismatch draws. |
| psrr | stretch | none | 50.00 dB | added | the requirements give no figure; 50 dB is usual for a Miller OTA without supply regulation; measured over the mismatch draws, as CMRR |
| vocm_err | stretch | none | 20.000 mV | added | the requirements give no figure; 20 mV is 5 % of a 0.4 V single-ended swing |

Sign-off: KLayout DRC (sky130A_mr.drc, feol beol offgrid floating_met) 0 errors; Magic drc(full) 0 errors; LVS (Magic + netgen) match; layout check pass; LEF check pass; extraction: Magic, mode rc, style ngspice(), extresist tolerance 10, cthresh 0 fF, rthresh 0 ohm (read back from the script that ran).

Beside it, not graded: Magic, mode c.

R+C netlist: Magic wrote 23017 resistors on 14798 nodes and 1.465 pF of capacitance to the substrate; counted once, 406.097 fF (each net's from its .ext, over its nodes in Magic's shares); quick nodes reduced (at most 12 resistors, time constant under 1.000 ps) to 18629 resistors on 2697 nodes, 1534 capacitors.

Cell: 54.510 x 159.400 um (8689 um2), as the LEF gives it.

The layout before: 54.510 x 174.055 um (9488 um2) as first drawn (datasheet at d5f6e3b); 54.510 x 169.475 um (9238 um2) once the vdd plane and the strapped, finer second stage went in for the R+C extraction (um build at 4bc5799); the outline above with the Miller capacitors at 0.92 CL (+10 %) and the sense resistors in eight units instead of four (12 um less height).

Run: signoff.json: `um build lab1_ota --datasheet datasheets/lab1_ota.md` at 00c9af9, 2026-12-18 15:05 UTC.

## Worst case over 45 PVT points (after extraction)

Made by `make pvt` (`um pvt lab1_ota`), on the table's [pvt] grid: processes tt ss ff sf fs, temperatures -40 27 125 C, supplies 1.62 1.8 1.98 V; every corner row's bench at every point.

Run: pvt.json: `um pvt lab1_ota --datasheet datasheets/lab1_ota.md` at 00c9af9, 2026-12-18 15:16 UTC.

| row | kind | limit | worst | at | margin | points failing |
|---|---|---|---|---|---|---|
| dc_gain | binding | >= 60.00 dB | 63.25 dB | sf_m40_1p62 | 3.25 dB | 0 of 45 |
| gbw | binding | >= 80.000 MHz | 95.967 MHz | ss_125_1p62 | 15.967 MHz | 0 of 45 |
| pm | binding | >= 60.00 deg | 69.07 deg | sf_m40_1p62 | 9.07 deg | 0 of 45 |
| pm_cmfb | binding | >= 45.00 deg | 54.55 deg | ss_125_1p62 | 9.55 deg | 0 of 45 |
| offset_sys | binding | <= 500.000 uV | 18.467 uV | sf_m40_1p62 | 481.533 uV | 0 of 45 |
| idd | binding | <= 1.200 mA | 813.570 uA | sf_125_1p98 | 386.430 uA | 0 of 45 |
| startup | binding | <= 50.000 mV | 3.588 mV | ff_125_1p98 | 46.412 mV | 0 of 45 |
| vocm_slew | binding | <= 100.000 mV | 58.679 mV | fs_m40_1p98 | 41.321 mV | 0 of 45 |
| noise | stretch | <= 8.000 nV/rtHz | 13.349 nV/rtHz | fs_125_1p98 | -5.349 nV/rtHz | 45 of 45 |
| slew | stretch | >= 50.000 MV/s | 59.991 MV/s | fs_m40_1p98 | 9.991 MV/s | 0 of 45 |
| vocm_err | stretch | <= 20.000 mV | 3.588 mV | ff_125_1p98 | 16.412 mV | 0 of 45 |

## Behavioural model

labs/lab1/lab1_ota.va (Verilog-A, compiled by OpenVAF, loaded by ngspice as OSDI) with the parameters of labs/lab1/lab1_ota_va.toml, fitted per corner to the reference's pre-layout figures (`um fit-va lab1_ota`) and graded by the same lab 1 benches (`um va lab1_ota`, which `um build lab1_ota` runs too). Each cell: reference / model. A behavioural model, not a signed-off block.

Runs: va.json: `um build lab1_ota --datasheet datasheets/lab1_ota.md` at 00c9af9, 2026-12-18 15:08 UTC; pre.json: `um build lab1_ota --datasheet datasheets/lab1_ota.md` at 00c9af9, 2026-12-18 15:05 UTC.

| figure | bench | agree when | tt | ss | ff |
|---|---|---|---|---|---|
| dc_gain | ac_ol.dc_gain_db | within 0.50 dB | 74.11 dB / 74.11 dB | 71.18 dB / 71.18 dB | 75.58 dB / 75.58 dB |
| gbw | ac_ol.gbw_hz | ratio within 3 % | 128.576 MHz / 128.750 MHz | 96.731 MHz / 96.939 MHz | 173.584 MHz / 173.777 MHz |
| pm | loopgain.pm_deg | within 2.00 deg | 75.82 deg / 74.77 deg | 73.64 deg / 72.82 deg | 76.40 deg / 74.99 deg |
| pm_cmfb | loopgain_cm.pm_cmfb_deg | within 2.00 deg | 62.05 deg / 61.78 deg | 60.33 deg / 60.12 deg | 64.54 deg / 64.27 deg |
| slew_rise | slew.slew_rise_vps | ratio within 5 % | 70.127 MV/s / 70.158 MV/s | 73.968 MV/s / 74.004 MV/s | 68.123 MV/s / 68.119 MV/s |
| slew_fall | slew.slew_fall_vps | ratio within 5 % | 70.129 MV/s / 70.160 MV/s | 73.968 MV/s / 74.004 MV/s | 68.123 MV/s / 68.119 MV/s |
| noise | noise.noise_in_v_rthz | ratio within 3 % | 11.129 nV/rtHz / 11.129 nV/rtHz | 13.095 nV/rtHz / 13.095 nV/rtHz | 9.948 nV/rtHz / 9.948 nV/rtHz |
| idd | op.idd_a | ratio within 1 % | 796.828 uA / 796.829 uA | 806.725 uA / 806.726 uA | 785.228 uA / 785.229 uA |
| vocm_err | op.vocm_err_v | ratio within 5 % | 1.012 mV / 1.012 mV | 1.457 mV / 1.457 mV | 2.168 mV / 2.168 mV |

## Plots

Drawn from the run named with each (by `um build` and `um pvt`, as `make` runs them, or again by `um plots lab1_ota`; crates/plots: plotters' bitmap backend), in lab1_ota/ beside this datasheet; each picture's data beside it as JSON, the same values to 7 significant digits. The curves over frequency are the ones the benches wrote (`wrdata`) in the run whose figures the tables give; the histograms and points are that run's figures.

![lab1_ota loopgain](lab1_ota/loopgain.png)

The differential loop gain (solid) and the common-mode loop gain through the CMFB (dashed) at tt, ss, ff, after extraction (the loopgain benches loopgain and loopgain_cm: Tian's double injection), magnitude over phase; each unity crossing circled on both, its frequency and phase margin (180 deg above the phase there) in the legends. Data: [lab1_ota/loopgain.json](lab1_ota/loopgain.json). Run: post.json: `um build lab1_ota --datasheet datasheets/lab1_ota.md` at 00c9af9, 2026-12-18 15:07 UTC.

![lab1_ota noise](lab1_ota/noise.png)

The differential input-referred noise spectrum at tt, ss, ff (after extraction, the noise bench's analysis, 10 points a decade), the rows read at 1 MHz (marked); dashed, each corner's thermal level by the baseband LPF paper's eq. 8 (section 4) from that corner's op point (the table's thermal-noise estimate); solid black, the noise rows' limits. Data: [lab1_ota/noise.json](lab1_ota/noise.json). Run: post.json: `um build lab1_ota --datasheet datasheets/lab1_ota.md` at 00c9af9, 2026-12-18 15:07 UTC.

![lab1_ota mc_offset_v](lab1_ota/mc_offset_v.png)

The 30 draws of mc.offset_v of the Monte Carlo (30 runs, local mismatch at tt, after extraction; the table's seed), binned, with the normal curve of the sigma the check offset_sigma_pelgrom holds them to (the table's estimate offset_sigma_pelgrom, by Pelgrom's law) about the draws' mean, and dashed, the normal curve at the row's limit. Data: [lab1_ota/mc_offset_v.json](lab1_ota/mc_offset_v.json). Run: post.json: `um build lab1_ota --datasheet datasheets/lab1_ota.md` at 00c9af9, 2026-12-18 15:07 UTC.

![lab1_ota pvt](lab1_ota/pvt.png)

Each binding corner row's figure at the 45 points of the table's [pvt] grid (after extraction; `um pvt lab1_ota`), in the sweep's order: processes tt ss ff sf fs (by colour), within each temperatures -40 27 125 C, within each supplies 1.62 1.8 1.98 V; dashed, the limit; marked, the worst point the PVT table gives. Data: [lab1_ota/pvt.json](lab1_ota/pvt.json). Run: pvt.json: `um pvt lab1_ota --datasheet datasheets/lab1_ota.md` at 00c9af9, 2026-12-18 15:16 UTC.


# lab3_cap_array benches (ngspice 45 decks)

Lab 3: the 9-bit binary MIM array with its nfet switches and its
capacitor-bypass switches (the baseband LPF paper's Fig. 5b) in the
first-order fully differential active-RC section of the paper's section 3
(Fig. 5a) on lab1_ota. One file per bench, on the
contract of benches/README.md. specs/lab3_cap_array.toml names, for every
row and cross-check, the bench and the key that give the figure. Every
bench drives the eighteen ports `vdd vss ibias inp inn outp outn vcmref
d0 .. d8 cb_en`: 20 uA from vdd into `ibias`, `vcmref` at `{{VOCM}}`, the
inputs around `{{VCM}}`, `{{CLOAD}}` on each output, each code pin from its
own source (a bit at the corner's supply or 0 V) and `cb_en` at 0 V but
in the iip3 and floating benches, which take it low, then high.

## The settings in one process

A setting is a code on the pins, not a circuit: each bench that takes
several codes drives the pins from sources and, in one ngspice process,
puts each code on them with `alter vd<i> dc = <level>` (the bits worked
out in the control block: `floor(code / 2^i) - 2 floor(code / 2^(i+1))`)
and runs the next analysis. The codes of the twelve settings are the
table's params `code_1` .. `code_12` (lab 2's synthesis; a student's array
is graded at them). A Monte Carlo bench draws its devices at `reset` only;
`alter` draws nothing, so one draw is measured at every code.

Cost, the settings bench at tt (`um build lab3_cap_array`'s deck at
e56eb2f run by hand with `taskset -c 6`, on cores another CI run shared):
the twelve settings in one process 0.81 core-seconds (1.7 s wall), the
same deck cut to one setting each as twelve processes 2.15 core-seconds
(4.5 s wall); `umcheck` on the settings row alone, the three corners: 3
processes, 1.34 core-seconds of ngspice, 0.45 a corner.

Each analysis's op point takes ngspice's dynamic gmin stepping (lab1_ota's
op does, alone too); a bench checks the op point once (the code moves only
the switches' own nodes) and each AC or transient then solves its own.

## The floating nodes

An off bit's node between its capacitor and its switch has no DC path but
the junctions' and the off channel's leakage (the baseband LPF paper,
section 3: the floating node of Fig. 5a). At tt it sits near 0.10 V (bit 0)
to 0.21 V (bit 8), the same to 10 uV whether ngspice reaches it by gmin
or by fewer, fixed gmin steps; the figures do not move with it beyond
0.05 % of a cut-off. The benches use ngspice's default convergence.

| file | circuit | prints | graded / checked |
|---|---|---|---|
| settings.sp | ac +0.5 / -0.5 on the inputs; per setting an AC sweep from 1 kHz to 2.5 x the expected cut-off, `{{AC_PPD}}` points per decade | `gain_db_<k>` (1 kHz), `f3db_hz_<k>` (3.0103 dB under it, the last crossing), `fc_err_<k>` (against 1.2131 x the setting over `{{RC_SCALE}}`), `fc_err` (the largest magnitude, signed) | row fc_setting_err; shown: every setting's `fc_err_<k>`; checks f3db_step_<k>, fc_err_step |
| step.sp | a differential step of `{{STEP_V}}` at `{{STEP_T0}}`, per setting a transient to 3.2 expected time constants, step tau / `{{STEP_PTS}}` | `tau_s_<k>` (from three samples of the tail at 1, 2 and 3 tau: -T / ln((v3 - v2) / (v2 - v1))), `f_step_hz_<k>`, `fc_err_step` | checks f3db_step_<k>, fc_err_step |
| array.sp | ac +0.5 / -0.5; codes 0 and each bit alone, one AC point at `{{CAP_F}}` | `c_code0_f`, `c_bit_<i>` (C(2^i) - C(0), C = Im((i_p - i_n) / Vod) / omega), `c_lsb_f`, `dnl_<j>` (the step to code 2^j), `dnl_lsb`, `unit_ratio`, `c_code_32_f`, `c_code_256_f` | row dnl; shown: dnl_0, dnl_5, dnl_8, unit_ratio, c_lsb_f, c_code0_f; checks c_msb_charge, c_code32_charge |
| array_tran.sp | codes 32 and 256, each a differential step; the charge the feedback's capacitance takes: (integral of i_d - G x integral of Vod) / Vod(end), G = i_d / Vod at the end | `c_tran_code_32`, `c_tran_code_256` | checks c_code32_charge, c_msb_charge |
| settings_mc.sp | the `_mm` section at tt, each draw keyed to the devices' names (`{{MC_DRAWS}}`, `{{MC_DRAW}}`); the twelve settings as settings.sp (`{{MC_AC_PPD}}` per decade) | `draw.fc_err.<k>` | row fc_setting_err_mc (absmax) |
| array_mc.sp | the same keyed draws; the ten codes as array.sp | `draw.dnl_lsb.<k>`, `draw.unit_ratio.<k>` | rows dnl_mc (absmax), unit_sigma (sigma); check unit_ratio_pelgrom |
| iip3.sp | the 1.5 MHz setting, two tones at 0.4 and 0.5 MHz at three levels (-8, -4.5, -1 dBm each), cb_en low then high; a transient per level and state, ngspice's fft of the differential output | per state: each level's tone, products, floor and single-level figures; `iip3_<s>_dbm` (method 1), `iip3x_<s>_dbm` (method 2), the slope, level and floor margin; `iip3_no_cb_dbm`, `iip3_cb_dbm`, `iip3_gain_db` | rows iip3_no_cb, iip3_cb, iip3_cb_gain (compared, never graded); checks iip3x_no_cb, iip3x_cb |
| floating.sp | the same setting and tones at the highest level, cb_en low then high; an op point, then a transient over one envelope period | `vx0_<s>`, `vx8_<s>` (the off nodes at rest), `vcm_out`, `ileak0_<s>` (bit 0's off switch's current), `vx0_min_<s>`, `ileak0_pk_<s>` (under the tones) | shown; check cb_holds_the_node |

The array's DNL comes from each bit's capacitance: every bit is its own
capacitor, switch and node between the output and the summing node, so a
code's capacitance is code 0's plus its bits', and the nine steps where a
bit turns on and every lower bit off are every step the codes make. The
capacitance at cap_f is the feedback's admittance, not the switches'
(their Ron C is 0.1 ns against 10 us); what the OTA's finite gain adds
(about G / (2 pi GBW), some 80 fF) is the same at every code and leaves
the bits' differences.

The charge bench does not take code 0 alone: its response is the OTA's own
nanoseconds, which the integral resolves to tens of femtofarads only (code
0 against AC: 59 to 130 fF against 82 fF at ff over the step sizes tried),
so the checks compare codes 32 and 256 whole, which agree with AC to
0.1 %.

The two Monte Carlo benches split the draws' work between two processes
(two cores in CI). unit_ratio is bit 1 (two single-unit instances a side)
over twice bit 0 (one a side), the two sides' mean: by Pelgrom with the
kit's 0.47 % um its sigma is 0.079 %, the estimate unit_ratio_pelgrom
(bits 0 and 1 are single units so that each is its own draw).

`um build lab3_cap_array` (the short forms, 30 draws) took 60 s wall and
43 core-seconds on two cores at e56eb2f (`/usr/bin/time taskset -c 6,7`,
another CI run sharing the cores); its decks run one by one: settings_mc
18.6, array_mc 15.7 core-seconds, and a corner's settings 0.8, step 1.5,
array 0.6, array_tran 1.0.

## Part 2: the bypass, the IIP3 and the floating node

An off bit's node between its capacitor and its switch has no DC path but
leakage. Where the op point puts it depends on the simulator's settings:
the off switch's subthreshold current from the summing node meets the
junctions' leakage and ngspice's gmin (1 pA/V on each junction, above the
kit's own junction leakage) at 0.1 to 0.4 V, and ngspice finds that point
at reltol 1e-3 and 1e-4; at 3e-5 and tighter every stepping method fails
on the no-bypass array and ngspice goes on from wherever the last attempt
left the nodes (0.9 to 1.06 V at ss: no leakage to speak of, and no
distortion from it). So the iip3 bench keeps reltol 1e-4 and holds the
time step instead (trtol 7e-4 against ngspice's 7: the simulator's own
products fell from about 117 dB under the tones to about 150). These
figures, and the others of this section not in the table below, come
from the bench's decks rerun by hand while it was designed (ngspice -b on
a copy with one setting changed), not kept.

The spectrum: a record of 20 us (two periods of f2 - f1) starting 2 us
after the tones, 256 samples (512 in the full form), rectangular window: every tone and product
is a whole number of cycles in it, so nothing leaks, and the bins between
the multiples of 0.1 MHz hold no product of the tones at all: the floor.
Two things had to be right for that. The simulator lands on every sample
(a pulse source on its own resistor puts a breakpoint at each): linear
interpolation between free time steps left a floor far higher. And
the run ends a hundredth of a sample past the last one: ngspice's last
point of a run is not on it, and a record that ended there had one bad
sample, a flat floor 120 dB over the ideal sources' own at the inputs.
Against reltol 1e-8 and 1e-9 (trtol at ngspice's 7) the bypassed
products at -1 dBm at tt moved by up to 1.5 dB, and with another
breakpoint pattern by 1 dB: under 1 dB of intercept, what the figures
are good to.

The levels: without the bypass the products rise 3:1 only up to about
-4.5 dBm (above, the node swings far below 0 V and the exponential of the
paper's eq. 6 gives every order: 4.5 dB per dB between -4 and -1 dBm at
tt); with it they stand near the simulator's own products under -5 dBm and
rise 3.5 to 3.6 dB per dB from -4.5 to -1 dBm (the fifth order's onset).
Each state's intercept is read at the highest pair of levels that rises
3:1 within 0.7 dB per dB (the two sides' mean products) and stands 20 dB
over the floor: the single-level formula at the pair's upper level, on
the worse side. The power sweep's extrapolation (slopes 1 and 3 fitted to
the levels up to it, the two sides' mean) agrees within 1.5 dB (checks
iip3x_no_cb, iip3x_cb): 0.9 to 1.2 dB without the bypass (the worse side
against the mean), 0.4 to 1.0 dB with it.

`um build lab3_cap_array --datasheet datasheets/lab3_cap_array.md` at
2db7031 (the short forms):

| | tt | ss | ff | the baseband LPF paper |
|---|---|---|---|---|
| IIP3 without the bypass (cb_en low), dBm | 42.54 | 42.74 | 42.67 | 32 |
| IIP3 with it (cb_en high), dBm | 57.13 | 54.02 | 58.49 | 47 |
| improvement, dB | 14.59 | 11.28 | 15.82 | 15 |
| method 2 without / with, dBm | 43.49 / 56.78 | 43.98 / 53.44 | 43.71 / 57.45 | |
| read at (each tone), dBm, without / with | -4.5 / -1 | -1 / -1 | -4.5 / -1 | |
| products' slope there, without / with | 3.05 / 3.20 | 3.67 / 2.79 | 3.28 / 3.16 | |
| products over the floor at the pair's lower level, dB | 52.9 / 49.8 | 56.0 / 35.3 | 53.6 / 47.7 | |

With 512 samples (`um build` at a7e6ed7, when the short form had them)
the figures were 42.71, 43.79 and 42.70 dBm without the bypass and 57.20,
54.03 and 58.34 dBm with it: within 0.2 dB but at ss without the bypass,
where that run read its intercept from the pair below (-8 to -4.5 dBm,
43.79 dBm) and this one's products rise 3.67:1 from -4.5 to -1 dBm,
within 0.7, so it reads it a level higher (42.74 dBm). The slope's
tolerance decides the level there, and the figure moves by about 1 dB
with it.

Compared, never graded. Ours sit some 10 dB above the paper's (a 1.8 V
supply against its 1.2 V, lab1_ota's loop gain at 0.5 MHz); the
improvement is the paper's at tt and ff and smaller at ss, where the
OTA's own products at 1.62 V and 125 C bound the bypassed array.

Why (the floating bench, `um build` at 2db7031): without the bypass bit 0's off
node rests at 88, 240 and 15 mV (bit 8's at 202, 396 and 85 mV) at tt, ss
and ff and swings down to -152, +2 and -223 mV under the tones at -1 dBm;
its off switch's current peaks at 0.50, 0.23 and 0.61 nA. With the bypass
the nodes rest at the outputs' common mode (0.901 to 0.902 V, within a
microvolt), swing no lower than 0.63 V, and the switch's current stays
under 10 aA. The worst corner is ff (the largest current under the
tones).

Cost: the decks of the build at a7e6ed7 run again by hand, one at a
time (`/usr/bin/time taskset -c 2 ngspice -b deck.cir`, user seconds):
iip3 52.5 at tt with 512 samples and 36.4 with 256 (six transients; a
breakpoint on every sample nearly doubles a transient's cost), floating
2.2 at tt, settings_mc 41.7 and array_mc 35.2 (the keyed draws: each
draw sets every device's numbers by `alterparam`; 18.6 and 15.7 with
ngspice's own draws at e56eb2f), and a corner's settings 1.4, step 2.8,
array 1.1, array_tran 1.9. `time taskset -c 2 um build lab3_cap_array`
at 2db7031: 225 s of characterization on one core (3 min 41 s user),
about 115 s on CI's two cores where part 1 took some 60 s.

The cases (tests/cases/lab3): the bypass wired to the wrong node and the
bypass at the kit's smallest nfet run the iip3 bench at tt on two levels
(the manifest's `params`), and so does the array without the bypass
(crates/flow/tests/lab3_cb.rs).

# lab3_cap_array benches (ngspice 45 decks)

Lab 3, part 1: the 9-bit binary MIM array with its nfet switches in the
first-order fully differential active-RC section of the baseband LPF
paper (section 3, Fig. 5a) on lab1_ota. One file per bench, on the
contract of benches/README.md. specs/lab3_cap_array.toml names, for every
row and cross-check, the bench and the key that give the figure. Every
bench drives the eighteen ports `vdd vss ibias inp inn outp outn vcmref
d0 .. d8 cb_en`: 20 uA from vdd into `ibias`, `vcmref` at `{{VOCM}}`, the
inputs around `{{VCM}}`, `{{CLOAD}}` on each output, each code pin from its
own source (a bit at the corner's supply or 0 V) and `cb_en` at 0 V (the
capacitor-bypass switches are part 2's).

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
| settings_mc.sp | the `_mm` section at tt, `setseed`, `reset` per draw; the twelve settings as settings.sp (`{{MC_AC_PPD}}` per decade) | `draw.fc_err.<k>` | row fc_setting_err_mc (absmax) |
| array_mc.sp | the same draws (same seed, the same keyed draws); the ten codes as array.sp | `draw.dnl_lsb.<k>`, `draw.unit_ratio.<k>` | rows dnl_mc (absmax), unit_sigma (sigma); check unit_ratio_pelgrom |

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

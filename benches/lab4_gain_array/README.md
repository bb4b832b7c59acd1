# lab4_gain_array benches (ngspice 45 decks)

Lab 4: the gain resistor array, -40 to 0 dB in 0.5 dB steps, as the input
resistor of a fully differential inverting stage on lab1_ota (Rf lab 2's
first biquad's Rb, Cf across it for the 3.6 MHz setting's pole), its
switches at the virtual ground. One file per bench, on the contract of
benches/README.md. specs/lab4_gain_array.toml names, for every row and
cross-check, the bench and the key that give the figure. Every bench
drives the fifteen ports `vdd vss ibias inp inn outp outn vcmref g0 ..
g6`: 20 uA from vdd into `ibias`, `vcmref` at `{{VOCM}}`, the inputs
around `{{VCM}}`, `{{CLOAD}}` on each output, each code pin from its own
source (a bit at the corner's supply or 0 V).

## Why the benches are an inverting stage, not lab 2's biquad

The gain rows are about the array's ratios: an inverting stage with the
filter's own feedback resistor (the biquad's DC gain is Rb/Rin, the same
ratio) isolates them with one OTA, where the biquad has two and its op
point is harder to reach (benches/README.md). The stage's Cf puts its
pole where the filter's 3.6 MHz setting puts its edge, so the linearity
tone at 0.5 MHz sees the loop gain it would in the filter's first stage.

## The settings in one process

A setting is a code on the pins: each bench that takes several drives the
pins from sources and, in one ngspice process, puts each code on them
with `alter vg<i> dc = <level>` (the bits worked out in the control block:
`floor(k / 2^i) - 2 floor(k / 2^(i+1))`) and runs the next analysis. A
Monte Carlo bench draws its devices at `{{MC_DRAW}}` only; `alter` draws
nothing, so one draw is measured at every code.

## What a setting costs

Each setting is its own op point (the code moves the decoder and the
switches), and here lab1_ota's op point does not come from Newton's
method alone: on the stage, Newton's iterations from the first guess do
not converge within 300 (`itl1`; within 1,000 with the decoder taken out),
nor, in a DC sweep of the code through behavioural sources (162 points),
from the previous point's solution within 400 (`itl2`); on lab1_ota in
the stage with ideal resistors they take 105 from the first guess, but a
DC sweep of the input converges from no previous point within 2,000 in
50 mV steps, nor within 300 in 10 mV steps. ngspice falls back to gmin
stepping every time. So the
benches go straight to it (`.option noopiter gminfactor=1000`: about 400
iterations a setting against 690 by the default path) and solve with KLU
(0.28 against 0.41 s an op point on the reference's 581 devices, half of
it the decoder's 150 fets; three op points run directly with ngspice on
the reference of 8f4e674 with the kit's full library). A
transient through the codes (tried, with the code pins' edges as pulses)
took as many iterations a setting. This is why the Monte Carlo's short
form takes four settings, not 81 (below), and why the cases grade one
corner each (crates/flow/tests/lab4_cases.rs).

Cost: `um build lab4_gain_array --datasheet datasheets/lab4_gain_array.md`
at d8b373b took 3 min 43 s wall and 215 core-seconds on one core
(`taskset -c 3`, one tool process at a time): the Monte Carlo 60 s, the
corners' benches 46 (tt), 41 (ss) and 62 s (ff), of which the gains bench
27, 26 and 40 s and linearity_out 13, 9 and 12 s. On CI's two cores the
Monte Carlo runs beside the corners: about 110 s wall. The cases
(crates/flow/tests/lab4_cases.rs, two workers; `taskset -c 3 cargo test
-p flow --test lab4_cases`) took 132.5 core-seconds of ngspice at 49d8097
(8 cases, 7 processes; 2 min 15 s wall on one core, about half that on
two).

| file | circuit | prints | graded / checked |
|---|---|---|---|
| gains.sp | ac +0.5 / -0.5 on the inputs; per setting k = 0 .. 80 an AC analysis at `{{GAIN_F}}` and `{{HD_F}}` (`lin 3`: ngspice 45 makes one point of `lin 2`) | `gain_v_<k>` (the real part of the differential gain at `{{GAIN_F}}`), `gain_db_<k>`, `gain_err_db_<k>` (against -k/2 dB), `step_db_<k>`, `step_err_db_<k>` (against -0.5 dB), `gain_err_db`, `step_err_db` (the largest magnitudes, signed), `droop_db_<k>` (the gain at `{{HD_F}}` against at `{{GAIN_F}}`) | rows gain_err, step_err; shown: nine of them; checks gain_dc_<k>, step_dc_<k> |
| gains_dc.sp | codes 0, 1, 79, 80: two op points each, the inputs at +- `{{VID_DC}}`/2 and then -+ | `gain_dc_v_<k>` (the outputs' difference over 2 `{{VID_DC}}`: the offset falls out), `step_dc_db_1`, `step_dc_db_80` | checks gain_dc_<k>, step_dc_<k> |
| gains_mc.sp | the `_mm` section at tt, keyed draws; the gains bench's AC at codes 0, 1, 79, 80 (the short form) or at all 81 (`{{FULL}}`) | `draw.gain_err_db.<k>`, `draw.step_err_db.<k>` (each draw's largest magnitude over the settings and steps it measured), `draw.gain_rel_1.<k>` | rows gain_err_mc, step_err_mc (absmax); check gain_rel_pelgrom |
| linearity.sp | code 0, one tone of `{{HD_VPPD}}` V peak-to-peak differential at `{{HD_F}}`; a transient of `{{HD_SETTLE}}` + `{{HD_PERIODS}}` periods at `{{HD_PTS}}` points a period, then again at half the level | `hd3_vg_dbc` (the last periods linearized, their Fourier coefficients at f and 3 f by the trapezoidal rule), `hd1_v`, `hd3_vg_2l_dbc` (the half level's HD3 + 20 log10(4): the two-level intercept) | row hd3_vg; check hd3_vg_2level |
| linearity_out.sp | the DUT and lab4_gain_array_out (the output placement, `lab4_gain_array_out.spice` here, the generator's) side by side on the same sources, each its own outputs and loads | `hd3_out_dbc`, `hd3_vg_dbc`, `hd3_gain_db` (out less vg: positive where the virtual ground is the more linear) | row hd3_improvement (compared); shown: hd3_out_dbc |

## The Monte Carlo's short form against its full form

The full form (all 81 settings a draw) was run once outside the flow: the
gains_mc deck of `um build lab4_gain_array` at d8b373b with `let full = 1`,
ngspice under `taskset -c 3`, 16 min 23 s wall. Over the table's 30 draws
(seed 42) the largest gain error is 0.0523 dB and the largest step error
0.0111 dB, against the short form's 0.0499 and 0.0111 dB (the datasheet's,
the same draws): the four settings of the short form hold the step error
and all but 0.003 dB of the gain error.

## The lowest gains' bandwidth (not graded)

The rows take each gain at 1 kHz. At -40 dB the string is 2.6 Mohm, and
its tap switches, sized to keep their share at the slow corner, hang some
4 pF of drain capacitance along it (each tap's switch in proportion to its
conductance: every tap adds about the same R C, 26 kohm x 0.24 pF), and
the fine line that selects a tap closes the tap switch of the same place
in every group, so each group's node (up to 1.5 pF of switch sources)
hangs on the string too. At tt the -40 dB setting's gain is 13.5 dB down
at 0.5 MHz and 74 dB down at 3.6 MHz (ngspice run directly on the gains deck of
`um build lab4_gain_array` at d8b373b, code 80 and code 0 swept by AC from
1 kHz; code 0 is 1.8 dB down at 3.6 MHz, the stage's Cf pole). No row of
the table grades it (the requirements ask the gain and its steps), so the
gains bench prints it (`droop_db_<k>`, the datasheet's settings table and
three shown figures). A filter input needs the low gains flat to 3.6 MHz:
smaller switches (an lvt or body-tied switch at the slow corner), a group
line that closes only its own group's tap switches, or the attenuation
split over a T network or two stages; none is built here.

## The linearity methods

The HD3 of a transient wants a second method of its own kind for each
placement, and neither tried agrees everywhere (tests/cases/misses.toml
lists both). At the virtual ground the switches carry no swing and the
distortion is the OTA's, which grows as its loop gain falls with
frequency: a DC method misses it (the tone on the static transfer gave
-121 dBc at tt against the transient's -108), so the check is the
two-level intercept, the same transient at half the level (a cubic's HD3
falls 12.04 dB for 6): within 3 dB at tt and ff, 4.9 dB off at ss, where
the third harmonic grows 7.2 dB for 6. At the output the switches'
on-resistance moves with the swing, with a fifth-order term that is not
small at 0.8 V (at tt the transient at half the level gave -95.4 dBc
against -78.8 at the level: 16.7 dB for 6, so the two-level intercept is
4.7 dB off; ngspice run directly on linearity_out's deck from `um build
lab4_gain_array` at 8f4e674, the output placement's pfets then in 1.68 um
fingers), and a dynamic part: the tone on the static transfer (a bench of
eight op points at +- A sin(j pi / 8), j = 1 .. 4, whose sixteen-point
Fourier sums are exact for odd powers up to the 11th; `um build
lab4_gain_array` at 4237c18) gave -81.7, -77.9 and -90.1 dBc at tt, ss and
ff against the transient's -77.9, -72.6 and -84.8 (`um build
lab4_gain_array` at d8b373b): the string beyond the selected tap
and every switch's junctions there swing with the input in this
placement. That bench cost 12 s a corner and checked nothing, so it is
not run. Numerics (ngspice run directly on the decks of `um build lab4_gain_array` at
8f4e674 and 4237c18): at tt 1024 points a period or `reltol=1e-5` moved
the virtual ground's -108 dBc by 1.5 dB and the output's -78.8 by 0.004
dB; at ss the default `reltol` gave -96.6 and -92.3 dBc for the same DUT
on two time grids (the DUT alone and beside the output placement), so
linearity runs at `reltol=1e-5` and linearity_out at `1e-4` (at `1e-5`
the output placement's op point fails gmin and source stepping and takes
ngspice's transient op: over two minutes at tt). The DUT's HD3 beside
the output placement still reads 1.2 dB (tt) and 4.4 dB (ss) above its
figure alone (`um build lab4_gain_array` at d8b373b: -108.1 against
-109.4, -92.3 against -96.6 dBc): hd3_gain_db, taken beside, understates
the virtual ground's advantage by as much.

## The output placement

lab4_gain_array_out is the reference's string and switches turned round:
the string from the summing node, the switches between the taps and the
input. An nfet alone there would cut off on the signal's high half (its
source at 0.9 + 0.2 V, its gate at the supply), so each switch is a
transmission gate, its pfet twice its nfet's width in fingers of the
decoder's pfet width: a run's cut library keeps only the bins the DUT
uses, and these are the reference's. A student's netlist may not hold
them: then linearity_out gives no figure, which costs the compared row,
never a binding row (hd3_vg is linearity's).

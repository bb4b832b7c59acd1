# tests/cases/lab2: lab 2 filters graded against specs/lab2_biquads.toml by
# crates/flow/tests/lab2_cases.rs, each on the rows it names only (a copy of
# the table cut to them: the benches those rows need, at tt, ss and ff, and
# a short Monte Carlo of `mc_runs` draws where a row is a Monte Carlo row).
#   file      reference.spice: the reference's netlist, the generator's to
#             the byte (the test holds it so), graded by `um build` on every
#             row at every corner and in the 30-draw Monte Carlo: its grades
#             (build/lab2_biquads/pre.json) are read, not run again;
#             <name>.patch: a DELIBERATE TEST BUG, a unified diff the test
#             applies with `patch` to a copy of reference.spice (its first lines
#             say what it breaks and which rows must catch it); <name>.spice:
#             a netlist of its own
#   rows      the rows graded (empty: every binding row)
#   expect    pass: every row graded passes at every corner; fail: every row
#             graded fails at every corner (the fault is physical at each);
#             a row with no figure is never a grade either way; unmeasured:
#             every row graded has no figure anywhere (and fails), and a
#             bench error says `says`
#   worst_only  fail: the row fails at its worst corner (the others may
#             pass), for a case put just past the limit
#   near      the worst corner's figure within this of the row's limit (a
#             case put at the limit, or just past it), in the row's unit
#   mc_runs   Monte Carlo draws for a Monte Carlo row (the short form)
# A case that misses its expectation stays here and is listed in
# tests/cases/misses.toml with its reason.

[[case]]
file = "reference.spice"
what = "the reference lab2_biquads"
expect = "pass"

[[case]]
file = "apart.spice"
what = "a correct filter designed apart from the reference (crates/cells/examples/lab2_apart.rs: another split of the resistors)"
expect = "pass"
mc_runs = 5

[[case]]
file = "rin1_short.patch"
what = "fault: Rin1 one unit short"
rows = ["dc_gain_err", "dc_gain_err_mc"]
expect = "fail"
mc_runs = 3

[[case]]
file = "rin1_at_limit.patch"
what = "Rin1 lengthened until the DC gain error reaches the limit at its worst corner"
rows = ["dc_gain_err"]
expect = "pass"
near = 0.01

[[case]]
file = "rin1_past_limit.patch"
what = "Rin1 lengthened just past the limit"
rows = ["dc_gain_err"]
expect = "fail"
worst_only = true
near = 0.01

[[case]]
file = "fc_err_at_limit.patch"
what = "biquad 2's capacitors narrowed until the cut-off error reaches the limit at its worst corner"
rows = ["fc_err"]
expect = "pass"
near = 0.001

[[case]]
file = "fc_err_past_limit.patch"
what = "biquad 2's capacitors narrowed just past the limit"
rows = ["fc_err"]
expect = "fail"
worst_only = true
near = 0.001

[[case]]
file = "stopband_at_limit.patch"
what = "feedthrough capacitors sized until the attenuation at 2 fc reaches the limit at its worst corner"
rows = ["stopband"]
expect = "pass"
near = 0.05

[[case]]
file = "stopband_past_limit.patch"
what = "the feedthrough capacitors just past the limit"
rows = ["stopband"]
expect = "fail"
worst_only = true
near = 0.05

[[case]]
file = "rq_swapped.patch"
what = "fault: the Q resistors of the two biquads swapped"
rows = ["ripple", "ripple_mc"]
expect = "fail"
mc_runs = 3

[[case]]
file = "c2_halved.patch"
what = "fault: biquad 2's capacitors halved"
rows = ["fc_err", "fc_err_mc"]
expect = "fail"
mc_runs = 3

[[case]]
file = "gbw_tenth.patch"
what = "fault: every OTA at a tenth of its GBW"
rows = ["fc_err"]
expect = "fail"

[[case]]
file = "feedthrough.patch"
what = "fault: the inputs fed through capacitors into the last OTA's summing nodes"
rows = ["stopband"]
expect = "fail"

[[case]]
file = "pair_tiny.patch"
what = "fault: every OTA's input pair at a quarter of its area"
rows = ["offset_out_sigma"]
expect = "fail"
mc_runs = 8

[[case]]
file = "ra2_bypassed.patch"
what = "fault: a capacitor across Ra2"
rows = ["ntf_ra2"]
expect = "fail"

[[case]]
file = "last_starved.patch"
what = "fault: the last OTA starved of bias (a noisy last stage)"
rows = ["ntf_op"]
expect = "fail"

[[case]]
file = "output_swapped.patch"
what = "fault: the output taken from biquad 2's lossy integrator"
rows = ["noise_share"]
expect = "fail"

[[case]]
file = "last_renamed.patch"
what = "a student's filter whose last op-amp is not named as the template names it"
rows = ["ntf_op", "noise_share"]
expect = "unmeasured"
says = "no instance xota22"

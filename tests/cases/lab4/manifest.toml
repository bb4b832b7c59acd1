# tests/cases/lab4: lab 4 arrays graded against specs/lab4_gain_array.toml by
# crates/flow/tests/lab4_cases.rs, each on the rows and corners it names
# only (a copy of the table cut to them: the benches those rows need, and
# a short Monte Carlo of `mc_runs` draws where a row is a Monte Carlo row).
#   file      reference.spice: the reference's netlist, the generator's to
#             the byte (the test holds it so), graded by `um build` on every
#             row at every corner and in the 30-draw Monte Carlo: its grades
#             (build/lab4_gain_array/pre.json) are read, not run again;
#             <name>.patch: a DELIBERATE TEST BUG, a unified diff the test
#             applies with `patch` to a copy of reference.spice (its first
#             lines say what it breaks and which rows must catch it)
#   rows      the rows graded (empty: every binding row)
#   corners   the corners graded (empty: the table's): a grade of the 81
#             settings is 81 op points a corner, so a case takes the corner
#             where its fault is judged
#   expect    pass: every row graded passes at every corner graded; fail:
#             every row graded fails at every corner graded
#   worst_only  fail: the row fails at its worst corner (the others may pass)
#   near      the worst figure within this of the row's limit (a case put
#             just past it), in the row's unit
#   sign      for a magnitude row, the sign of the worst corner's figure
#             (for a Monte Carlo row, of the draw of the largest magnitude):
#             a case past the limit on that side; `signs` per row
#   mc_runs   Monte Carlo draws for a Monte Carlo row (the short form)
# A case that misses its expectation stays here and is listed in
# tests/cases/misses.toml with its reason.

[[case]]
file = "reference.spice"
what = "the reference lab4_gain_array"
expect = "pass"

[[case]]
file = "unit_missing.patch"
what = "fault: one piece of the -40 dB segment missing on the p side: the last step 0.12 dB short"
rows = ["step_err"]
corners = ["tt"]
expect = "fail"
sign = 1

[[case]]
file = "switches_small.patch"
what = "fault: the 0 dB end's tap switches and group 0's switch an eighth of their width: the gain near 0 dB drops at the slow corner"
rows = ["gain_err"]
corners = ["ss"]
expect = "fail"
sign = -1

[[case]]
file = "past_high_low.patch"
what = "Rf lengthened just past the gain error limit above, the -40 dB segment lengthened just past the step error limit below"
rows = ["gain_err", "step_err"]
corners = ["tt"]
expect = "fail"
near = 0.01
signs = { gain_err = 1, step_err = -1 }

[[case]]
file = "past_low_high.patch"
what = "Rf shortened just past the gain error limit below, the -40 dB segment shortened just past the step error limit above"
rows = ["gain_err", "step_err"]
corners = ["tt"]
expect = "fail"
near = 0.01
signs = { gain_err = -1, step_err = 1 }

[[case]]
file = "mc_past_high_low.patch"
what = "Rf lengthened just past the gain error limit above and the -40 dB segment just past the step error limit below, over the mismatch draws"
rows = ["gain_err_mc", "step_err_mc"]
expect = "fail"
near = 0.05
signs = { gain_err_mc = 1, step_err_mc = -1 }
mc_runs = 3

[[case]]
file = "mc_past_low_high.patch"
what = "Rf shortened just past the gain error limit below and the -40 dB segment just past the step error limit above, over the mismatch draws"
rows = ["gain_err_mc", "step_err_mc"]
expect = "fail"
near = 0.05
signs = { gain_err_mc = -1, step_err_mc = 1 }
mc_runs = 3

[[case]]
file = "hd3_past.patch"
what = "an always-on nfet between each input and its string (a switch at the output's place), sized for HD3 just past -60 dBc at tt"
rows = ["hd3_vg"]
corners = ["tt"]
expect = "fail"
near = 1.0

# tests/cases/lab3: lab 3 arrays graded against specs/lab3_cap_array.toml by
# crates/flow/tests/lab3_cases.rs, each on the rows it names only (a copy of
# the table cut to them: the benches those rows need, at tt, ss and ff, and
# a short Monte Carlo of `mc_runs` draws where a row is a Monte Carlo row).
#   file      reference.spice: the reference's netlist, the generator's to
#             the byte (the test holds it so), graded by `um build` on every
#             row at every corner and in the 30-draw Monte Carlo: its grades
#             (build/lab3_cap_array/pre.json) are read, not run again;
#             <name>.patch: a DELIBERATE TEST BUG, a unified diff the test
#             applies with `patch` to a copy of reference.spice (its first
#             lines say what it breaks and which rows must catch it)
#   rows      the rows graded (empty: every binding row)
#   expect    pass: every row graded passes at every corner; fail: every row
#             graded fails at every corner (the fault is physical at each)
#   worst_only  fail: the row fails at its worst corner (the others may
#             pass), for a case put just past the limit or a fault that
#             shows at one corner
#   near      the worst corner's figure within this of the row's limit (a
#             case put just past it), in the row's unit
#   sign      for a magnitude row, the sign of the worst corner's figure
#             (for a Monte Carlo row, of the draw of the largest magnitude):
#             a case past the limit on that side
#   mc_runs   Monte Carlo draws for a Monte Carlo row (the short form)
#   corners   the corners graded (empty: the table's three)
#   expect = "compared", at_most, at_least: for compared rows (the IIP3
#             rows, never graded): every graded figure of the rows within
#             these bounds, in the row's unit
#   params    the iip3 bench's own settings for the case (never a limit):
#             the IIP3 cases run two levels, not the table's three, to hold
#             CI's cost (about 10 core-s a case at one corner)
# A case that misses its expectation stays here and is listed in
# tests/cases/misses.toml with its reason.

[[case]]
file = "reference.spice"
what = "the reference lab3_cap_array"
expect = "pass"

[[case]]
file = "switches_small.patch"
what = "fault: every switch 7.8 times narrower than the reference's: the highest settings' cut-offs drop at the slow corner"
rows = ["fc_setting_err"]
expect = "fail"
worst_only = true
sign = -1

[[case]]
file = "bit4_misweighted.patch"
what = "fault: bit 4 of 17 units for 16"
rows = ["dnl", "dnl_mc"]
expect = "fail"
mc_runs = 3

[[case]]
file = "fc_err_past_high.patch"
what = "the feedback resistors shortened just past the cut-off limit, above"
rows = ["fc_setting_err"]
expect = "fail"
worst_only = true
near = 0.002
sign = 1

[[case]]
file = "fc_err_past_low.patch"
what = "the feedback resistors lengthened just past the cut-off limit, below"
rows = ["fc_setting_err"]
expect = "fail"
worst_only = true
near = 0.002
sign = -1

[[case]]
file = "fc_err_mc_past.patch"
what = "the feedback resistors shortened just past the cut-off limit over the mismatch draws, above"
rows = ["fc_setting_err_mc"]
expect = "fail"
near = 0.005
sign = 1
mc_runs = 3

[[case]]
file = "dnl_past_high.patch"
what = "bit 8 half a unit large, just past the DNL limit above"
rows = ["dnl"]
expect = "fail"
worst_only = true
near = 0.03
sign = 1

[[case]]
file = "dnl_past_low.patch"
what = "bit 8 half a unit small, just past the DNL limit below"
rows = ["dnl"]
expect = "fail"
worst_only = true
near = 0.03
sign = -1

[[case]]
file = "dnl_mc_past.patch"
what = "bit 8 0.56 units large, just past the DNL limit above in every mismatch draw"
rows = ["dnl_mc"]
expect = "fail"
near = 0.08
sign = 1
mc_runs = 3

[[case]]
file = "fc_err_mc_past_low.patch"
what = "the feedback resistors lengthened just past the cut-off limit over the mismatch draws, below"
rows = ["fc_setting_err_mc"]
expect = "fail"
near = 0.005
sign = -1
mc_runs = 3

[[case]]
file = "dnl_mc_past_low.patch"
what = "bit 8 0.51 units small, just past the DNL limit below over the mismatch draws"
rows = ["dnl_mc"]
expect = "fail"
near = 0.08
sign = -1
mc_runs = 3

[[case]]
file = "cb_wrong_node.patch"
what = "fault: each capacitor-bypass switch's output-side terminal on the bit's own node: the bypass ties the node to nothing, IIP3 with cb_en high no better than with it low"
rows = ["iip3_cb_gain"]
corners = ["tt"]
expect = "compared"
at_most = 1.0
at_least = -1.0
# two levels, -8 and -4.5 dBm: where a floating node's products rise 3:1
params = { iip3_nlevels = 2, iip3_pin_top = -4.5 }

[[case]]
file = "cb_switch_small.patch"
what = "the capacitor-bypass switches at the kit's smallest nfet (0.42 / 0.15 um, 2.4 times the reference's on-resistance): the bypass carries picoamperes and still holds the node; IIP3 with it stays within 2 dB of the reference's 57.2 dBm at tt"
rows = ["iip3_cb"]
corners = ["tt"]
expect = "compared"
at_least = 55.0
# two levels, -4.5 and -1 dBm: where the bypassed array's products rise 3:1
params = { iip3_nlevels = 2, iip3_pin_top = -1.0 }

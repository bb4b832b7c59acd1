# tests/cases/lab5: lab 5's analog halves graded against specs/lab5_aft.toml
# by crates/flow/tests/lab5_cases.rs, each on the rows it names only (a
# copy of the table cut to them: the benches those rows need, at tt, ss and
# ff, and a short Monte Carlo of `mc_runs` draws where a row is a Monte
# Carlo row).
#   file      reference.spice: the reference's netlist, the generator's to
#             the byte (the test holds it so), graded by `um build` on every
#             row at every corner and in the 30-draw Monte Carlo: its grades
#             (build/lab5_aft/pre.json) are read, not run again;
#             <name>.patch: a DELIBERATE TEST BUG, a unified diff the test
#             applies with `patch` to a copy of reference.spice (its first
#             lines say what it breaks and which rows must catch it)
#   rows      the rows graded (empty: every binding row)
#   expect    pass: every row graded passes at every corner; fail: every row
#             graded fails at every corner (the fault is physical at each);
#             no_figure: every row graded gives no figure anywhere and fails
#             (a comparator that never decides is a fail, never a guess)
#   worst_only  fail: the row fails at its worst corner (the others may
#             pass), for a case put just past the limit
#   near      the worst corner's figure within this of the row's limit (a
#             case put just past it), in the row's unit
#   sign      for a magnitude row, the sign of the worst corner's figure: a
#             case past the limit on that side
#   mc_runs   Monte Carlo draws for a Monte Carlo row (the short form)
# A case that misses its expectation stays here and is listed in
# tests/cases/misses.toml with its reason.

[[case]]
file = "reference.spice"
what = "the reference lab5_aft_analog"
expect = "pass"

[[case]]
file = "input_two_fingers_short.patch"
what = "fault: the comparator's input device on vcap's side two fingers short (6 for 8): the trip point past the limit at every corner"
rows = ["cmp_offset_sys"]
expect = "fail"

[[case]]
file = "tail_small.patch"
what = "fault: the comparator's tail a single 0.42 / 1 um pfet for two 4 / 0.15 um fingers"
rows = ["cmp_delay"]
expect = "fail"

[[case]]
file = "delay_past.patch"
what = "the comparator's tail 0.48 / 0.15 um: the decision just past 10 ns at ss"
rows = ["cmp_delay"]
expect = "fail"
worst_only = true
near = 0.6e-9

[[case]]
file = "offset_sys_past_low.patch"
what = "the input device on vcap's side 65.4 um for 64: the trip point just past -1 mV at ss"
rows = ["cmp_offset_sys"]
expect = "fail"
worst_only = true
near = 0.15e-3
sign = -1

[[case]]
file = "offset_sys_past_high.patch"
what = "the input device on vcap's side 54.9 um for 64: the trip point just past +1 mV at ss"
rows = ["cmp_offset_sys"]
expect = "fail"
worst_only = true
near = 0.15e-3
sign = 1

[[case]]
file = "offset_mc_past.patch"
what = "both input devices half the reference's gate area: the offset sigma just past 2 mV over six draws"
rows = ["cmp_offset"]
expect = "fail"
near = 0.3e-3
mc_runs = 6

[[case]]
file = "undecided.patch"
what = "fault: the comparator's tail never on (its gate on vdd): no decision resolved, no figure, a fail at every corner"
rows = ["cmp_delay", "cmp_offset_sys"]
expect = "no_figure"

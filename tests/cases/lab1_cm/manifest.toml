# tests/cases/lab1_cm: the row vocm_slew of specs/lab1_ota.toml (the output
# common mode's largest excursion from vcmref during the slew bench's large
# differential step) on the cases it must grade, run by
# crates/flow/tests/lab1_cm.rs.
#
# [[case]]: a netlist graded against the table cut to `rows`.
#   file      <name>.patch: a DELIBERATE TEST BUG, a unified diff the test
#             applies with `patch` to a copy of reference.spice (the
#             generator's lab1_ota schematic to the byte: the test holds it
#             so); its first lines say what it breaks and which row must
#             catch it
#   rows      the rows graded (empty: every binding row, the Monte Carlo's
#             with the table's draws)
#   expect    pass: every row graded passes at every corner; fail: each row
#             of `fails` fails by its figure at every corner (worst_only: at
#             its worst corner) and every other row graded passes at every
#             corner; a row with no figure is never a grade either way
#   near      the worst corner's figure within this of the row's limit (a
#             case put at the limit, or just past it), in the row's unit
#
# [[known]]: a behavioural follower whose output common mode is known (ideal
#   sources: run by the benches directly, never graded by the checker); the
#   slew bench (slew_cm_*) and dm_step (dm_step_cm_*) must each read its
#   highest and lowest deviation from vcmref and the one of larger
#   magnitude, with its sign, at tt. The two files put the larger peak on
#   either side (unequal peaks, in both orders).
#
# [[bench_bug]]: a DELIBERATE TEST BUG, a unified diff applied with `patch`
#   to a copy of benches/lab1_ota/<bench>; the known cases above must then
#   miss in both orders (min in place of max is seen whichever peak is the
#   larger).
#
# A case that misses its expectation stays here and is listed in
# tests/cases/misses.toml with its reason.

[[case]]
file = "sense_outp.patch"
what = "the CMFB senses outp only (the second sense chain on cmsp): the common mode moves by Vod/2"
rows = []
expect = "fail"
fails = ["vocm_slew"]

[[case]]
file = "sense_at_limit.patch"
what = "the sense resistors unequal (RS1 longer) until the excursion reaches the limit at its worst corner"
rows = ["vocm_slew"]
expect = "pass"
near = 0.002

[[case]]
file = "sense_past_limit.patch"
what = "the sense resistors unequal just past the limit"
rows = ["vocm_slew"]
expect = "fail"
fails = ["vocm_slew"]
worst_only = true
near = 0.002

[[known]]
file = "known_cm_a.spice"
high = 0.03
low = -0.05
dev = -0.05

[[known]]
file = "known_cm_b.spice"
high = 0.05
low = -0.03
dev = 0.05

[[bench_bug]]
file = "slew_smaller_peak.patch"
bench = "slew.sp"

[[bench_bug]]
file = "slew_min_over_time.patch"
bench = "slew.sp"
